# ==============================================================================
# strobed_runs.py : synthetic strobed comparator runs for the tests
# ==============================================================================

import numpy as np

VDD = 1.8
PERIOD = 50e-9
STROBE_AT = 19e-9
STROBE_WIDTH = 28e-9
EDGE = 100e-12
STEP = 0.1e-9


def strobed_run(levels, thresholds, delays=(1e-9, 1e-9), kicks=None):
    """Time series of a comparator run: one strobe a period, the differential
    input stepping to levels[c] at the start of cycle c, and output k going
    high (after delays[0]) or low (after delays[1]) as levels[c] is above or
    below thresholds[k]. kicks = (charge_p, charge_n, dip) adds a 1 ns current
    of those charges through 50 ohm after each strobe and a dip of the
    positive input."""
    levels = np.asarray(levels, dtype=float)
    time = np.arange(0.0, len(levels) * PERIOD, STEP)
    cycle = np.minimum((time / PERIOD).astype(int), len(levels) - 1)
    phase = time - cycle * PERIOD

    rise = (phase - STROBE_AT) / EDGE
    fall = (STROBE_AT + STROBE_WIDTH - phase) / EDGE
    strobe = VDD * np.clip(np.minimum(rise, fall), 0.0, 1.0)

    difference = levels[cycle]
    data = {"time": time, "inp": 0.9 + difference / 2, "inn": 0.9 - difference / 2, "strobe": strobe}

    for index, threshold in enumerate(thresholds):
        decisions = (levels > threshold).astype(float)
        previous = np.concatenate(([0.0], decisions[:-1]))
        delay = np.where(decisions > previous, delays[0], delays[1])
        settled = phase >= STROBE_AT + EDGE / 2 + delay[cycle]
        data[f"d{index}"] = VDD * np.where(settled, decisions[cycle], previous[cycle])

    data["source_p"] = data["inp"].copy()
    data["source_n"] = data["inn"].copy()
    if kicks is not None:
        charge_p, charge_n, dip = kicks
        pulse = (phase >= STROBE_AT) & (phase < STROBE_AT + 1e-9)
        data["source_p"] += np.where(pulse, 50.0 * charge_p / 1e-9, 0.0)
        data["source_n"] += np.where(pulse, 50.0 * charge_n / 1e-9, 0.0)
        data["inp"] -= np.where(pulse, dip, 0.0)
        data["source_p"] -= np.where(pulse, dip, 0.0)
    return data


def write_wrdata(path, data, names):
    columns = [data["time"]] + [data[name] for name in names]
    header = " time " + " ".join(f"v({name})" for name in names)
    rows = np.column_stack(columns)
    np.savetxt(path, rows, header=header, comments="", fmt="%.9e")
