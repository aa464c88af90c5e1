#!/usr/bin/env python3
# ==============================================================================
# plot_spectrum.py : output spectrum of the model's SNDR run
# ==============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import spectrum, stage_model


def main():
    parser = argparse.ArgumentParser(description="Plot the spectrum of the sndr bench's record")
    parser.add_argument("folder", help="run folder of the sndr bench (tone_residues.txt, tone_params.txt)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--label", default="", help="run named under the plot")
    args = parser.parse_args()

    folder = Path(args.folder)
    params = dict(line.split() for line in (folder / "tone_params.txt").read_text().splitlines() if line.strip())
    table = np.loadtxt(folder / "tone_residues.txt", ndmin=2)
    if table.shape != (stage_model.TONE_POINTS, 4):
        raise SystemExit(f"plot_spectrum: {folder}/tone_residues.txt holds {table.shape}, "
                         f"not {stage_model.TONE_POINTS} rows of 4")
    output = spectrum.reconstruct(table[:, 0], table[:, 3], float(params["vref"]), stage_model.STAGE_GAIN,
                                  stage_model.BACK_END_BITS, stage_model.BACK_END_SCALE)
    cycles = spectrum.coherent_cycles(stage_model.TONE_POINTS)
    power = np.abs(np.fft.rfft(output)) ** 2
    power[1:-1] *= 2
    decibels = 10 * np.log10(np.maximum(power / power[cycles], 1e-20))
    frequency = np.arange(len(power)) / stage_model.TONE_POINTS * stage_model.SAMPLE_RATE / 1e6

    figure, axis = plt.subplots(figsize=(6.5, 3.8))
    axis.plot(frequency[1:], decibels[1:], linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dB relative to the tone")
    axis.set_ylim(-120, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"Model into an ideal 8-bit back end: SNDR {spectrum.sndr_db(output, cycles):.1f} dB, "
                   f"{4096} points", fontsize=9)
    if args.label:
        figure.text(0.01, 0.005, args.label, fontsize=7, color="0.4")
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
