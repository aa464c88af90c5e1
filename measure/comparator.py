# ==============================================================================
# comparator.py : figures of the single-comparator bench
# ==============================================================================

import argparse
import sys

import numpy as np

from measure.spice_data import SpiceDataError, read_wrdata
from measure.thresholds import ThresholdError, find_threshold, logic_levels, rising_edges, sample

COLUMNS = ["inp", "inn", "strobe", "out", "source_p", "source_n"]


# ------------------------------------------------------------------------------
# decision time
# ------------------------------------------------------------------------------

def decision_time(time, out, strobe_time, vdd, rising, limit=10e-9):
    """Delay from strobe_time to the first crossing of vdd/2 by out in the
    expected direction, within limit."""
    window = (time >= strobe_time) & (time <= strobe_time + limit)
    signal = out[window] if rising else -out[window]
    level = 0.5 * vdd if rising else -0.5 * vdd
    edges = rising_edges(time[window], signal, level)
    if len(edges) == 0:
        direction = "rise" if rising else "fall"
        raise ThresholdError(f"output did not {direction} within {limit * 1e9:g} ns of the strobe at {strobe_time * 1e9:.3f} ns")
    return float(edges[0] - strobe_time)


# ------------------------------------------------------------------------------
# kickback
# ------------------------------------------------------------------------------

def kick(data, instant, before=0.5e-9, after=5e-9, resistance=50.0):
    """Charge into each input through its source resistor around instant, in C,
    and the largest swing of the differential input from its value before."""
    time = data["time"]
    window = (time >= instant - before) & (time <= instant + after)
    if np.count_nonzero(window) < 3:
        raise ThresholdError(f"too few timepoints around {instant * 1e9:.3f} ns")
    span = time[window]
    current_p = (data["source_p"][window] - data["inp"][window]) / resistance
    current_n = (data["source_n"][window] - data["inn"][window]) / resistance
    charge_p = np.trapezoid(current_p, span)
    charge_n = np.trapezoid(current_n, span)
    differential = data["inp"][window] - data["inn"][window]
    swing = np.max(np.abs(differential - differential[0]))
    return charge_p - charge_n, 0.5 * (charge_p + charge_n), swing


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def comparator_figures(data, vdd, threshold, tests=4, read_delay=5e-9, lead=0.5e-9):
    time = data["time"]
    rises = rising_edges(time, data["strobe"], 0.5 * vdd)
    falls = rising_edges(time, -data["strobe"], -0.5 * vdd)
    rises = rises[(rises - lead >= time[0]) & (rises + read_delay <= time[-1])]
    sweep = rises[tests:]
    if len(rises) < tests or len(sweep) < 4 or len(sweep) % 2:
        raise ThresholdError(f"{len(rises)} strobes do not make {tests} tests and two equal sweeps")

    figures = {}

    # decision time, +1 mV then -1 mV after a decision of the other sign
    rise_time = decision_time(time, data["out"], rises[1], vdd, rising=True)
    fall_time = decision_time(time, data["out"], rises[2], vdd, rising=False)
    figures["decision_rise_ns"] = rise_time * 1e9
    figures["decision_fall_ns"] = fall_time * 1e9
    figures["decision_time_ns"] = max(rise_time, fall_time) * 1e9

    # offset and hysteresis from the sweeps up and down
    levels = sample(time, data["inp"] - data["inn"], sweep - lead) - threshold
    decisions = logic_levels(sample(time, data["out"], sweep + read_delay), vdd)
    half = len(sweep) // 2
    up, down = slice(0, half), slice(half, None)
    if not np.all(np.diff(levels[up]) > 0) or not np.all(np.diff(levels[down]) < 0):
        raise ThresholdError("the sweeps are not monotonic: up first, then down")
    threshold_up, resolution_up, _ = find_threshold(levels[up], decisions[up])
    threshold_down, resolution_down, _ = find_threshold(levels[down], decisions[down])
    figures["offset_mv"] = 0.5 * (threshold_up + threshold_down) * 1e3
    figures["hysteresis_mv"] = (threshold_up - threshold_down) * 1e3
    figures["offset_resolution_mv"] = max(resolution_up, resolution_down) * 1e3

    # kickback of the test strobes, at the strobe and at the reset after it
    strobe_kicks = [kick(data, instant) for instant in rises[:tests]]
    reset_instants = [falls[falls > instant][0] for instant in rises[:tests] if np.any(falls > instant)]
    if len(reset_instants) < tests:
        raise ThresholdError("a test strobe has no falling edge")
    reset_kicks = [kick(data, instant) for instant in reset_instants]
    figures["kick_diff_fc"] = max(abs(item[0]) for item in strobe_kicks) * 1e15
    figures["kick_cm_fc"] = max(abs(item[1]) for item in strobe_kicks) * 1e15
    figures["kick_diff_mv"] = max(item[2] for item in strobe_kicks) * 1e3
    figures["kick_reset_diff_fc"] = max(abs(item[0]) for item in reset_kicks) * 1e15
    figures["kick_reset_cm_fc"] = max(abs(item[1]) for item in reset_kicks) * 1e15
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the comparator bench")
    parser.add_argument("--data", required=True, help="wrdata file: VINP VINN STROBE OUT and the two input sources")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--threshold-mv", type=float, required=True, help="ideal threshold of the taps used")
    parser.add_argument("--tests", type=int, default=4, help="test strobes before the sweeps")
    arguments = parser.parse_args(argv)

    try:
        data = read_wrdata(arguments.data, COLUMNS)
        figures = comparator_figures(data, arguments.vdd, arguments.threshold_mv * 1e-3, arguments.tests)
    except (SpiceDataError, ThresholdError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
