# ==============================================================================
# phase_timing.py : edges, pair skew and intervals of the switch phases
# ==============================================================================

import argparse
import sys

import numpy as np

from measure.spice_data import SpiceDataError, read_wrdata

SIGNALS = ["PHI1", "PHI1B", "PHI1E", "PHI1EB", "PHI2", "PHI2B", "PHI2E", "PRESET",
           "PRESETB", "RAMP", "RAMPB", "COARSE", "COARSEB", "FINE", "FINEB", "CLSA",
           "CLSAB", "STROBE"]

PAIRS = [("PHI1", "PHI1B"), ("PHI1E", "PHI1EB"), ("PHI2", "PHI2B"),
         ("PRESET", "PRESETB"), ("RAMP", "RAMPB"), ("COARSE", "COARSEB"),
         ("FINE", "FINEB"), ("CLSA", "CLSAB")]

# complements idle high
INVERTED = {low for _, low in PAIRS}

# intervals at the switch gates, from the first edge to the second
INTERVALS = {
    "fine_window":          (("CLSA", "rise"), ("PHI2E", "fall")),
    "phi1_phi2_nonoverlap": (("PHI1", "fall"), ("PHI2", "rise")),
}


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, values, level, rising):
    """Times at which values cross level upward (rising) or downward, by linear interpolation."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    start, stop = values[index], values[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


class Pulse:
    """One pulse of a phase in the window: its 50 % edges and its 10-90 % edge times."""

    def __init__(self, name, time, values, vdd):
        self.name = name
        first = "fall" if name in INVERTED else "rise"
        second = "rise" if first == "fall" else "fall"
        middle = {kind: crossings(time, values, vdd / 2, kind == "rise") for kind in ("rise", "fall")}
        for kind in ("rise", "fall"):
            if len(middle[kind]) != 1:
                raise SpiceDataError(f"{name}: {len(middle[kind])} {kind}s in the window, expected one")
        if middle[second][0] <= middle[first][0]:
            raise SpiceDataError(f"{name}: {second} before {first} in the window")
        self.at = {kind: middle[kind][0] for kind in ("rise", "fall")}
        self.edge = {kind: self._edge(time, values, vdd, kind) for kind in ("rise", "fall")}

    def _edge(self, time, values, vdd, kind):
        rising = kind == "rise"
        start = crossings(time, values, (0.1 if rising else 0.9) * vdd, rising)
        stop = crossings(time, values, (0.9 if rising else 0.1) * vdd, rising)
        middle = self.at[kind]
        start, stop = start[start <= middle], stop[stop >= middle]
        if not len(start) or not len(stop):
            raise SpiceDataError(f"{self.name}: the {kind} does not span 10 to 90 % of {vdd} V")
        return stop[0] - start[-1]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def phase_pulses(data, vdd, start, stop):
    """One Pulse of every phase between start and stop."""
    missing = [name for name in ["time", *SIGNALS] if name not in data]
    if missing:
        raise SpiceDataError(f"no waveform of {', '.join(missing)}")
    time = data["time"]
    if time[0] > start or time[-1] < stop:
        raise SpiceDataError(f"the waveforms run from {time[0]:g} to {time[-1]:g} s, not over {start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    return {name: Pulse(name, time[inside], data[name][inside], vdd) for name in SIGNALS}


def measure(data, vdd, start, stop):
    """Return the slowest 10-90 % edge and the largest skew of a complement pair,
    each as (seconds, description), over the pulses between start and stop."""
    pulses = phase_pulses(data, vdd, start, stop)

    edges = [(pulse.edge[kind], f"{name} {kind}") for name, pulse in pulses.items() for kind in ("rise", "fall")]
    skews = []
    for high, low in PAIRS:
        for kind, other in (("rise", "fall"), ("fall", "rise")):
            skew = abs(pulses[high].at[kind] - pulses[low].at[other])
            skews.append((skew, f"{high} {kind} against {low} {other}"))
    return max(edges), max(skews)


def intervals(data, vdd, start, stop):
    """Time from the first edge to the second of each of INTERVALS, in seconds.
    The sign is kept, so phases in the wrong order read negative."""
    pulses = phase_pulses(data, vdd, start, stop)
    return {name: pulses[last].at[last_kind] - pulses[first].at[first_kind]
            for name, ((first, first_kind), (last, last_kind)) in INTERVALS.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Edges, pair skew and intervals of the switch phases.")
    parser.add_argument("table", help="wrdata file of the phases, in the order of SIGNALS")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window stop, s")
    arguments = parser.parse_args(argv)

    try:
        data = read_wrdata(arguments.table, SIGNALS)
        (edge, edge_name), (skew, skew_name) = measure(data, arguments.vdd, arguments.start, arguments.stop)
        spans = intervals(data, arguments.vdd, arguments.start, arguments.stop)
    except SpiceDataError as error:
        print(f"phase_timing: {error}", file=sys.stderr)
        return 1

    print(f"slowest edge: {edge_name}")
    print(f"edge_max_ps = {edge * 1e12:.1f}")
    print(f"largest pair skew: {skew_name}")
    print(f"pair_skew_max_ps = {skew * 1e12:.1f}")
    for name, span in spans.items():
        print(f"{name}_ns = {span * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
