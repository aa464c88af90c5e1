# ==============================================================================
# thresholds.py : comparator thresholds from strobed sweeps
# ==============================================================================

import argparse
import sys

import numpy as np

from measure.spice_data import SpiceDataError, read_wrdata


class ThresholdError(ValueError):
    """The decisions of a sweep do not locate a threshold."""


# ------------------------------------------------------------------------------
# strobes and decisions
# ------------------------------------------------------------------------------

def rising_edges(time, signal, level):
    """Times at which signal rises through level, linearly interpolated."""
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, instants):
    if len(instants) and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise ThresholdError("an instant lies outside the simulated time")
    return np.interp(instants, time, signal)


def logic_levels(values, vdd):
    """0 or 1 for each value, failing on any value between 10% and 90% of vdd."""
    low = values < 0.1 * vdd
    high = values > 0.9 * vdd
    if not np.all(low | high):
        bad = values[~(low | high)][0]
        raise ThresholdError(f"output at {bad:.3f} V is no logic level (vdd {vdd} V)")
    return high.astype(int)


# ------------------------------------------------------------------------------
# threshold of one comparator
# ------------------------------------------------------------------------------

def find_threshold(levels, decisions, max_misfits=2):
    """Threshold of a comparator whose decision is 1 above it.

    The cut between two neighbouring levels that leaves the fewest decisions on
    the wrong side is taken; equal cuts are averaged. Returns the threshold and
    half the gap around it, the resolution."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if levels.shape != decisions.shape or levels.size < 2:
        raise ThresholdError("need at least two levels, each with one decision")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ThresholdError("decisions must be 0 or 1")

    order = np.argsort(levels, kind="stable")
    levels = levels[order]
    decisions = decisions[order]

    # misfits of a cut after point j: ones at or below it, zeros above it
    ones_below = np.cumsum(decisions)[:-1]
    zeros_above = np.cumsum((1 - decisions)[::-1])[::-1][1:]
    misfits = ones_below + zeros_above
    gaps = np.diff(levels)
    misfits = np.where(gaps > 0, misfits, len(levels))

    least = misfits.min()
    if least > max_misfits:
        raise ThresholdError(f"decisions form no step: {least} of {len(levels)} on the wrong side")
    if decisions[0] == 1 or decisions[-1] == 0:
        raise ThresholdError("the sweep does not cross the threshold")

    best = np.nonzero(misfits == least)[0]
    middles = 0.5 * (levels[best] + levels[best + 1])
    threshold = float(middles.mean())
    resolution = float(0.5 * gaps[best].max() + (middles.max() - middles.min()) / 2)
    return threshold, resolution, int(least)


# ------------------------------------------------------------------------------
# decisions of a strobed run
# ------------------------------------------------------------------------------

def strobed_decisions(data, outputs, vdd, read_delay, lead=0.5e-9, start=None, stop=None):
    """Differential input just before each strobe and the decision of each
    output read_delay after it. Strobes from start to stop are used.

    The input is read lead ahead of the strobe, because the kickback of the
    strobe itself disturbs it and the timesteps around that are coarse."""
    time = data["time"]
    strobes = rising_edges(time, data["strobe"], 0.5 * vdd)
    if start is not None:
        strobes = strobes[strobes >= start]
    if stop is not None:
        strobes = strobes[strobes <= stop]
    strobes = strobes[(strobes + read_delay <= time[-1]) & (strobes - lead >= time[0])]
    if len(strobes) < 2:
        raise ThresholdError(f"only {len(strobes)} strobes found")
    levels = sample(time, data["inp"] - data["inn"], strobes - lead)
    decisions = {name: logic_levels(sample(time, data[name], strobes + read_delay), vdd)
                 for name in outputs}
    return levels, decisions


def read_run(path, outputs):
    return read_wrdata(path, ["inp", "inn", "strobe"] + list(outputs))


# ------------------------------------------------------------------------------
# sub-ADC figures
# ------------------------------------------------------------------------------

IDEAL_MV = (-312.5, -187.5, -62.5, 62.5, 187.5, 312.5)


def subadc_figures(levels, decisions, ideal_mv=IDEAL_MV):
    figures = {}
    errors = []
    resolutions = []
    for index, ideal in enumerate(ideal_mv):
        threshold, resolution, _ = find_threshold(levels, decisions[f"d{index}"])
        error = threshold * 1e3 - ideal
        figures[f"threshold_error_{index}_mv"] = error
        errors.append(abs(error))
        resolutions.append(resolution * 1e3)
    figures["threshold_error_mv"] = max(errors)
    figures["threshold_resolution_mv"] = max(resolutions)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="thresholds of the sub-ADC from a strobed sweep")
    parser.add_argument("--data", required=True, help="wrdata file: VINP VINN STROBE D0..D5")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--read-delay", type=float, default=5e-9, help="from strobe to reading, s")
    arguments = parser.parse_args(argv)

    outputs = [f"d{index}" for index in range(len(IDEAL_MV))]
    try:
        data = read_run(arguments.data, outputs)
        levels, decisions = strobed_decisions(data, outputs, arguments.vdd, arguments.read_delay)
        figures = subadc_figures(levels, decisions)
    except (SpiceDataError, ThresholdError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
