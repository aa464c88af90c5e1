# ==============================================================================
# stage.py : residue fit of the stage and gain benches
# ==============================================================================

import argparse
import os
import sys

import numpy as np

from measure.spice_data import SpiceDataError, read_wrdata

VREF = 0.5
GAIN_FLOOR = 1e-6     # fitted gains at or below this are taken as no gain
READ_AHEAD = 1e-9     # s, input read before the fall of PHI1E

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
# Report
# ------------------------------------------------------------------------------

def report(data, vdd, warmup, kind):
    records = conversions(data, vdd, warmup)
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
        figures.update({
            "ripple_mv": 1e3 * settled,
            "coarse_ripple_mv": 1e3 * np.ptp(coarse),
            "rejection": np.ptp(coarse) / settled,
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
    parser = argparse.ArgumentParser(description="Residue fit of a stage or gain run")
    parser.add_argument("kind", choices=["stage", "gain", "ripple"])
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
    for index, (record, miss) in enumerate(zip(records, error)):
        print(f"# level {index:2d} vin {1e3 * record['vin']:+9.3f} mV  D {record['decision']:+d}"
              f"  residue {1e3 * record['residue']:+9.3f} mV  error {1e3 * miss:+7.3f} mV")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
