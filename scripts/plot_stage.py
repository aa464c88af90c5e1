#!/usr/bin/env python3
# ==============================================================================
# plot_stage.py : transfer and residue error plots of a stage run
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


def main():
    parser = argparse.ArgumentParser(description="Plot the transfer and the residue error of a stage run")
    parser.add_argument("wave", help="residue.txt written by the stage deck")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--label", default="", help="run named under the plot")
    args = parser.parse_args()

    data = read_wrdata(args.wave, stage.COLUMNS)
    figures, records, error = stage.report(data, args.vdd, 2, "stage")
    vin = 1e3 * np.array([r["vin"] for r in records])
    residue = 1e3 * np.array([r["residue"] for r in records])
    coarse = 1e3 * np.array([r["coarse"] for r in records])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    top.plot(vin, coarse, "s", markersize=3, color="0.6", label="end of coarse phase")
    top.plot(vin, residue, "o", markersize=3, label="settled residue")
    top.set_ylabel("OUTP - OUTN (mV)")
    top.legend(loc="upper left", fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(vin, 1e3 * error, "o-", markersize=3)
    bottom.axhline(2.0, color="r", linewidth=0.8)
    bottom.axhline(-2.0, color="r", linewidth=0.8)
    bottom.set_xlabel("VINP - VINN (mV)")
    bottom.set_ylabel("error after fit (mV)")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"Lysca stage, 33 levels: {figures['residue_error_mv']:.2f} mV worst error", fontsize=10)
    if args.label:
        figure.text(0.01, 0.005, args.label, fontsize=7, color="0.4")
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
