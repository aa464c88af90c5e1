# ==============================================================================
# stage.py : residue fit, ripple, drift and memory of the stage benches
# ==============================================================================

import argparse
import os
import sys

import numpy as np

from measure.spice_data import SpiceDataError, read_wrdata

VREF = 0.5
GAIN_FLOOR = 1e-6     # fitted gains at or below this are taken as no gain
READ_AHEAD = 1e-9     # s, input read before the fall of PHI1E
RIPPLE_HZ = 3.1e6     # supply tone of the ripple deck
SAME_LEVEL = 1e-3     # V, inputs this close are one level

# columns written by the stage and gain decks, in wrdata order
COLUMNS = ["phi1e", "phi2e", "phi2", "clsa", "strobe", "ramp", "stop",
           "vinp", "vinn", "outp", "outn", "xp", "xn", "vcm", "vrefp", "vrefn",
           "vxp", "vxn", "d0", "d1", "d2", "d3", "d4", "d5"]


# ------------------------------------------------------------------------------
# Edges and samples
# ------------------------------------------------------------------------------

def crossings(time, signal, level, falling):
    """Times where signal crosses level, linearly interpolated."""
    above = signal > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, signal, instant):
    return np.interp(instant, time, signal)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit_residue(vin, decision, residue, vref=VREF):
    """Fit residue = gain * (4 vin - D vref) + offset. Returns gain, offset and
    the error of each point, all in volts; gain is 1 for an exact stage.

    Below unity gain the error is divided by the gain, so it is read at the
    output of an exact stage and a low-gain fit cannot shrink it. A gain of
    zero or less leaves the plain difference from the exact stage."""
    vin, decision, residue = (np.asarray(x, dtype=float) for x in (vin, decision, residue))
    if len(vin) < 3:
        raise ValueError(f"{len(vin)} conversions, at least 3 are needed for a fit")
    ideal = 4 * vin - decision * vref
    matrix = np.column_stack([ideal, np.ones_like(ideal)])
    (gain, offset), *_ = np.linalg.lstsq(matrix, residue, rcond=None)
    error = residue - (gain * ideal + offset)
    # a flat output fits with a gain of rounding size, which would divide noise by noise
    if gain <= GAIN_FLOOR:
        error = residue - ideal
    elif gain < 1:
        error = error / gain
    return gain, offset, error


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------

def conversions(data, vdd, warmup):
    """One record per conversion: input just before the fall of PHI1E, decision
    and residue at the fall of PHI2E, coarse output at the rise of CLSA.

    The top-plate switch kicks the input pins as it opens, so the input is read
    READ_AHEAD before its edge, where the source alone sets it."""
    time = data["time"]
    half = vdd / 2
    samples = crossings(time, data["phi1e"], half, falling=True)
    residues = crossings(time, data["phi2e"], half, falling=True)
    handovers = crossings(time, data["clsa"], half, falling=False)
    ramp_starts = crossings(time, data["ramp"], half, falling=False)
    ramp_ends = crossings(time, data["ramp"], half, falling=True)
    stops = crossings(time, data["stop"], half, falling=False)
    vx_crossings = crossings(time, data["vxp"] - data["vxn"], 0.0, falling=False)

    records = []
    for instant in residues:
        before = samples[samples < instant]
        handover = handovers[handovers < instant]
        start = ramp_starts[ramp_starts < instant]
        if len(before) == 0 or len(handover) == 0 or len(start) == 0:
            continue
        end = ramp_ends[(ramp_ends > start[-1]) & (ramp_ends < instant)]
        if len(end) == 0:
            raise SpiceDataError(f"RAMP has no fall before the residue at {instant:.4g} s")
        sampled = before[-1]
        decision = sum(at(time, data[f"d{k}"], instant) > half for k in range(6)) - 3
        stopped = stops[(stops > start[-1]) & (stops < end[0])]
        crossed = vx_crossings[(vx_crossings > start[-1]) & (vx_crossings < end[0])]
        delay = stopped[0] - crossed[0] if len(stopped) and len(crossed) else np.nan
        window = (time >= start[-1]) & (time <= end[0])
        excursion = max(np.max(np.abs(data[side][window] - data["vcm"][window])) for side in ("xp", "xn"))
        # the CLS plates sit on the op-amp's outputs from CLSA to the residue
        amplifier = max(abs(at(time, data[side], instant) - at(time, data["vcm"], instant)) for side in ("xp", "xn"))
        records.append({
            "instant": instant,
            "vin": at(time, data["vinp"], sampled - READ_AHEAD) - at(time, data["vinn"], sampled - READ_AHEAD),
            "decision": int(decision),
            "residue": at(time, data["outp"], instant) - at(time, data["outn"], instant),
            "coarse": at(time, data["outp"], handover[-1]) - at(time, data["outn"], handover[-1]),
            "reference": at(time, data["vrefp"], instant) - at(time, data["vrefn"], instant),
            "fired": bool(len(stopped)),
            "zcd_delay": delay,
            "excursion": excursion,
            "amplifier": amplifier,
            "vx_residue": at(time, data["vxp"], instant) - at(time, data["vxn"], instant),
        })
    if len(records) <= warmup:
        raise SpiceDataError(f"{len(records)} conversions found, more than {warmup} of warm-up are needed")
    for before, record in zip(records, records[1:]):
        record["previous_vin"] = before["vin"]
        record["previous_decision"] = before["decision"]
    return records[warmup:]


def gate_delays(data, vdd):
    """Worst strobe lag after PHI1E falls, and least delay from the fall of
    PHI2E to the first of PHI2 and CLSA falling, in seconds."""
    time = data["time"]
    half = vdd / 2
    sample_edges = crossings(time, data["phi1e"], half, falling=True)
    strobe_edges = crossings(time, data["strobe"], half, falling=False)
    lags = []
    for edge in sample_edges:
        after = strobe_edges[strobe_edges > edge]
        if len(after):
            lags.append(after[0] - edge)
    releases = []
    phi2_falls = crossings(time, data["phi2"], half, falling=True)
    clsa_falls = crossings(time, data["clsa"], half, falling=True)
    for edge in crossings(time, data["phi2e"], half, falling=True):
        following = np.concatenate([phi2_falls[phi2_falls > edge - 1e-9], clsa_falls[clsa_falls > edge - 1e-9]])
        if len(following):
            releases.append(np.min(following) - edge)
    if not lags or not releases:
        raise SpiceDataError("no strobe or release edges found")
    return max(lags), min(releases)


# ------------------------------------------------------------------------------
# Drift and memory
# ------------------------------------------------------------------------------

def slow_drift(instants, residue, tone_hz=RIPPLE_HZ):
    """Fit residue = a + b exp(-(t - t0) / tau) + c cos(wt) + d sin(wt) and
    return the change of the slow part a + b exp(...) from the first to the
    last conversion, with tau. tau is searched on a grid from half a
    conversion to a hundred records, so a straight drift is read as well."""
    instants, residue = np.asarray(instants, dtype=float), np.asarray(residue, dtype=float)
    if len(instants) < 6:
        raise ValueError(f"{len(instants)} conversions, at least 6 are needed to fit a drift")
    start = instants - instants[0]
    span = start[-1]
    omega = 2 * np.pi * tone_hz
    tone = [np.cos(omega * instants), np.sin(omega * instants)]
    best = None
    for tau in np.geomspace(np.min(np.diff(instants)) / 2, 100 * span, 400):
        shape = np.exp(-start / tau)
        matrix = np.column_stack(tone + [np.ones_like(start), shape])
        coefficients, *_ = np.linalg.lstsq(matrix, residue, rcond=None)
        misfit = np.sum((residue - matrix @ coefficients) ** 2)
        if best is None or misfit < best[0]:
            best = (misfit, tau, coefficients[3] * (shape[-1] - shape[0]))
    _, tau, change = best
    return change, tau


def memory(records, level=None):
    """Change of one level's residue with the decision before it.

    The level is the input met most often, unless given. Its conversions that
    follow the level itself set a baseline, a line in time through them, so a
    slow drift over the deck stays out. Returns {previous decision: mean
    change from the baseline}, and the baseline's change over the deck."""
    if level is None:
        counts = [sum(abs(r["vin"] - x["vin"]) < SAME_LEVEL for r in records) for x in records]
        level = records[int(np.argmax(counts))]["vin"]
    readings = [r for r in records if abs(r["vin"] - level) < SAME_LEVEL and "previous_vin" in r]
    repeats = [r for r in readings if abs(r["previous_vin"] - level) < SAME_LEVEL]
    others = [r for r in readings if abs(r["previous_vin"] - level) >= SAME_LEVEL]
    if not repeats or not others:
        raise ValueError(f"level {1e3 * level:+.1f} mV needs conversions after itself and after "
                         f"another level, found {len(repeats)} and {len(others)}")

    instants = np.array([r["instant"] for r in repeats])
    values = np.array([r["residue"] for r in repeats])
    if len(repeats) > 1 and np.ptp(instants) > 0:
        slope, intercept = np.polyfit(instants, values, 1)
    else:
        slope, intercept = 0.0, np.mean(values)
    change = slope * (max(r["instant"] for r in readings) - min(r["instant"] for r in readings))

    steps = {}
    for r in others:
        steps.setdefault(r["previous_decision"], []).append(r["residue"] - (slope * r["instant"] + intercept))
    changes = {decision: float(np.mean(v)) for decision, v in steps.items()}
    return level, changes, change


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(data, vdd, warmup, kind):
    records = conversions(data, vdd, warmup)
    if kind == "memory":
        level, changes, change = memory(records)
        spread = [0.0] + list(changes.values())
        figures = {
            "memory_mv": 1e3 * (max(spread) - min(spread)),
            "memory_level_mv": 1e3 * level,
            "baseline_change_mv": 1e3 * change,
            "conversions": len(records),
        }
        return figures, records, None
    vin = [r["vin"] for r in records]
    decision = [r["decision"] for r in records]
    residue = [r["residue"] for r in records]
    gain, offset, error = fit_residue(vin, decision, residue)
    figures = {}
    if kind == "stage":
        coarse = np.array([r["coarse"] for r in records]) - (4 * np.array(vin) - np.array(decision) * VREF)
        lag, release = gate_delays(data, vdd)
        figures.update({
            "residue_error_mv": 1e3 * np.max(np.abs(error)),
            "conversions": len(records),
            "fitted_gain": 4 * gain,
            "fitted_offset_mv": 1e3 * offset,
            "coarse_error_min_mv": 1e3 * np.min(coarse),
            "coarse_error_max_mv": 1e3 * np.max(coarse),
            "zcd_missed": sum(not r["fired"] for r in records),
            "cls_excursion_mv": 1e3 * max(r["excursion"] for r in records),
            "opamp_excursion_mv": 1e3 * max(r["amplifier"] for r in records),
            "vx_residue_mv": 1e3 * max((r["vx_residue"] for r in records), key=abs),
            "reference_error_mv": 1e3 * max(abs(r["reference"] - VREF) for r in records),
            "release_delay_ns": 1e9 * release,
            "strobe_lag_ns": 1e9 * lag,
        })
        # delays exist only for conversions whose ZCD fired inside RAMP
        delays = [r["zcd_delay"] for r in records if np.isfinite(r["zcd_delay"])]
        if delays:
            figures["zcd_delay_min_ns"] = 1e9 * min(delays)
            figures["zcd_delay_max_ns"] = 1e9 * max(delays)
    elif kind == "ripple":
        coarse = np.array([r["coarse"] for r in records])
        settled = np.ptp(residue)
        if settled <= 0:
            raise ValueError("the settled residue does not move, rejection is undefined")
        drift, tau = slow_drift([r["instant"] for r in records], residue)
        figures.update({
            "ripple_mv": 1e3 * settled,
            "coarse_ripple_mv": 1e3 * np.ptp(coarse),
            "rejection": np.ptp(coarse) / settled,
            "drift_mv": 1e3 * abs(drift),
            "drift_tau_ns": 1e9 * tau,
            "conversions": len(records),
        })
    else:
        figures.update({
            "gain_error_pct": 100 * abs(gain - 1),
            "gain_offset_mv": 1e3 * offset,
            "gain_fit_error_mv": 1e3 * np.max(np.abs(error)),
        })
    return figures, records, error


def main(argv=None):
    parser = argparse.ArgumentParser(description="Residue fit, ripple, drift or memory of a stage run")
    parser.add_argument("kind", choices=["stage", "gain", "ripple", "memory"])
    parser.add_argument("wave", help="wrdata table written by the deck")
    parser.add_argument("--warmup", type=int, default=2)
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        print("stage: no supply given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 2
    try:
        data = read_wrdata(args.wave, COLUMNS)
        figures, records, error = report(data, vdd, args.warmup, args.kind)
    except (SpiceDataError, ValueError) as problem:
        print(f"stage: {problem}", file=sys.stderr)
        return 1
    for index, record in enumerate(records):
        line = f"# level {index:2d} vin {1e3 * record['vin']:+9.3f} mV  D {record['decision']:+d}"
        if error is None:
            line += f"  after D {record['previous_decision']:+d}"
        line += f"  residue {1e3 * record['residue']:+9.3f} mV"
        if error is not None:
            line += f"  error {1e3 * error[index]:+7.3f} mV"
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
