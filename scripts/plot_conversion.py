#!/usr/bin/env python3
# ==============================================================================
# plot_conversion.py : settling and ripple plots of a stage or ripple run
# ==============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import stage
from measure.spice_data import read_wrdata


def settling(data, args):
    """OUT, VX and the CLS plates over one conversion, from PHI1E's fall to PHI2E's."""
    time = data["time"]
    half = args.vdd / 2
    samples = stage.crossings(time, data["phi1e"], half, falling=True)
    residues = stage.crossings(time, data["phi2e"], half, falling=True)
    start = samples[args.conversion]
    end = residues[residues > start][0]
    window = (time >= start - 2e-9) & (time <= end + 2e-9)
    t = 1e9 * (time[window] - start)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.5, 5.5), sharex=True)
    top.plot(t, data["outp"][window] - data["outn"][window], label="OUTP - OUTN")
    top.plot(t, data["xp"][window] - data["xn"][window], label="CLS plates XP - XN")
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(t, 1e3 * (data["vxp"][window] - data["vxn"][window]), label="VXP - VXN")
    bottom.set_ylim(-50, 50)
    bottom.set_ylabel("mV")
    bottom.set_xlabel("time after the sampling instant (ns)")
    bottom.grid(alpha=0.3)
    for name, falling, style in (("ramp", False, ":"), ("clsa", False, "--"), ("phi2e", True, "-")):
        edges = stage.crossings(time, data[name], half, falling=falling)
        edges = edges[(edges > start) & (edges <= end + 1e-12)]
        for axis in (top, bottom):
            for edge in edges[:1]:
                axis.axvline(1e9 * (edge - start), color="0.5", linestyle=style, linewidth=0.8)
    bottom.legend(loc="upper right", fontsize=8)
    bottom.text(0.01, 0.04, "dotted: RAMP rises, dashed: CLSA rises, solid: PHI2E falls",
                transform=bottom.transAxes, fontsize=7, color="0.4")
    return figure


def ripple(data, args):
    """Coarse output and settled residue of each conversion, less their means."""
    _, records, _ = stage.report(data, args.vdd, args.warmup, "ripple")
    coarse = 1e3 * np.array([r["coarse"] for r in records])
    residue = 1e3 * np.array([r["residue"] for r in records])
    index = np.arange(len(records))
    figure, axis = plt.subplots(figsize=(6.5, 3.8))
    axis.plot(index, coarse - coarse.mean(), "s-", markersize=3, color="0.6",
              label=f"end of coarse phase, {np.ptp(coarse):.2f} mV pp")
    axis.plot(index, residue - residue.mean(), "o-", markersize=3,
              label=f"settled residue, {np.ptp(residue):.2f} mV pp")
    axis.set_xlabel("conversion")
    axis.set_ylabel("OUTP - OUTN less its mean (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    return figure


def main():
    parser = argparse.ArgumentParser(description="Plot one conversion's settling, or a ripple record")
    parser.add_argument("kind", choices=["settling", "ripple"])
    parser.add_argument("wave", help="residue.txt written by the stage or ripple deck")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--warmup", type=int, default=3)
    parser.add_argument("--conversion", type=int, default=20, help="sampling instant to start from")
    parser.add_argument("--title", default="")
    parser.add_argument("--label", default="", help="run named under the plot")
    args = parser.parse_args()

    data = read_wrdata(args.wave, stage.COLUMNS)
    figure = settling(data, args) if args.kind == "settling" else ripple(data, args)
    if args.title:
        figure.suptitle(args.title, fontsize=10)
    if args.label:
        figure.text(0.01, 0.005, args.label, fontsize=7, color="0.4")
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
