# ==============================================================================
# noise.py : integrated noise of the sampling and fine phases
# ==============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.signal import SignalError
from measure.spice_data import SpiceDataError, read_wrdata

STAGE_GAIN = 4.0


def integrate(frequency, density):
    """RMS value of a noise density (V/sqrt(Hz)) over its frequency grid,
    trapezoid rule on the power density."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise SignalError("frequency and density must be one-dimensional and of equal length")
    if np.any(np.diff(frequency) <= 0):
        raise SignalError("frequency must increase strictly")
    if np.any(density < 0):
        raise SignalError("noise density is negative")
    power = density ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2))


def input_referred(sampling, fine_output, gain=STAGE_GAIN):
    """Input-referred total of the sampled noise and the fine-phase output
    noise divided by the stage gain, added in power."""
    if sampling < 0 or fine_output < 0 or gain <= 0:
        raise SignalError("noise values must not be negative and the gain must be positive")
    return math.hypot(sampling, fine_output / gain)


def island_ratio(path):
    """Divider from the input to the held VX islands, the sampling capacitance
    over the island's; the deck refers the trapped charge by it."""
    ratio = read_wrdata(path, ["island_ratio"])["island_ratio"]
    if len(ratio) != 1 or not 0 < ratio[0] < 1:
        raise SignalError(f"{path}: island ratio {list(ratio)} is not one value between 0 and 1")
    return float(ratio[0])


def read_runs(folder):
    """Sampled noise at the input, fine-phase noise at the output, and the
    island ratio of the noise deck's run in folder."""
    folder = Path(folder)
    ratio = island_ratio(folder / "noise_ratio.txt")
    sampling = read_wrdata(folder / "noise_sample.txt", ["density"])
    fine = read_wrdata(folder / "noise_fine.txt", ["density"])
    return (integrate(sampling["frequency"], sampling["density"]),
            integrate(fine["frequency"], fine["density"]), ratio)


def main(folder):
    v_sampling, v_fine, ratio = read_runs(folder)
    figures = {
        "island_ratio": ratio,
        "sampling_noise_uv": v_sampling * 1e6,
        "fine_noise_out_uv": v_fine * 1e6,
        "fine_noise_in_uv": v_fine / STAGE_GAIN * 1e6,
        "input_noise_uv": input_referred(v_sampling, v_fine) * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR") or sys.argv[1])
    except (IndexError, SignalError, SpiceDataError) as error:
        sys.exit(f"noise: {error}")
