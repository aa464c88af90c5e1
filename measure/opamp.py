# ==============================================================================
# opamp.py : open-loop figures of the op-amp bench
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.signal import SignalError, crossings, mean_between, settle_time, slope, value_at
from measure.spice_data import SpiceDataError, read_wrdata

SWING = 0.72          # differential op-amp output at the end of the fine phase, V
TOLERANCE = 0.01      # turn-on band, share of the final current
SETTLED = 9e-9        # start of the final-current window after FINE rises, s
WINDOW = 3e-9         # its length, s
RESIDUE_LEAD = 1.5625e-9  # PHI2E falls half a tick before FINE


# ------------------------------------------------------------------------------
# DC transfer
# ------------------------------------------------------------------------------

def incremental_gain(sweep, vod, verr):
    """Differential gain d(vod)/d(verr) at every point of a DC sweep."""
    dvod = slope(sweep, vod)
    dverr = slope(sweep, verr)
    if np.any(dverr <= 0):
        raise SignalError("input error does not rise with the sweep")
    return dvod / dverr


def chord_to(vod, verr, end):
    """Chord from zero output to a differential output of end: the change of
    output over the change of input error."""
    vod = np.asarray(vod, dtype=float)
    verr = np.asarray(verr, dtype=float)
    if end == 0:
        raise SignalError("a chord needs an end away from zero output")
    error = value_at(vod, verr, end) - value_at(vod, verr, 0.0)
    if end * error <= 0:
        raise SignalError(f"input error does not follow the output to {end:+g} V")
    return end / error


def chord_gain(vod, verr, swing=SWING):
    """Worse of the two chords from zero output to +-swing."""
    return min(chord_to(vod, verr, end) for end in (-swing, swing))


def gain_range(gain, single):
    """Single-ended output at both ends of the stretch around the peak where
    the incremental gain stays within 6 dB of it, interpolated between sweep
    points. A stretch that reaches the end of the sweep stops there."""
    peak = int(np.argmax(gain))
    level = gain[peak] / 2
    ends = []
    for step in (-1, 1):
        k = peak
        while 0 <= k + step < len(gain) and gain[k + step] >= level:
            k += step
        if 0 <= k + step < len(gain):
            share = (gain[k] - level) / (gain[k] - gain[k + step])
            ends.append(float(single[k] + share * (single[k + step] - single[k])))
        else:
            ends.append(float(single[k]))
    return min(ends), max(ends)


def dc_figures(sweep, vod, verr, vcmo, swing=SWING):
    gain = incremental_gain(sweep, vod, verr)
    vod = np.asarray(vod, dtype=float)
    if np.any(np.diff(vod) <= 0):
        raise SignalError("output does not rise with the sweep")
    if not (vod[0] < -swing and swing < vod[-1]):
        raise SignalError(f"sweep covers {vod[0]:g} .. {vod[-1]:g} V, not +-{swing:g} V")
    low, high = gain_range(gain, np.asarray(vcmo) + vod / 2)

    return {
        "dc_gain_db": 20 * math.log10(value_at(vod, gain, 0.0)),
        "gain_swing_db": 20 * math.log10(min(value_at(vod, gain, -swing), value_at(vod, gain, swing))),
        "chord_gain_db": 20 * math.log10(chord_gain(vod, verr, swing)),
        "out_low_v": low,
        "out_high_v": high,
    }


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

def ac_figures(frequency, real, imag):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(real, dtype=float) + 1j * np.asarray(imag, dtype=float)
    magnitude = 20 * np.log10(np.abs(response))
    if magnitude[0] <= 0:
        raise SignalError("gain is below unity at the lowest frequency")
    logf = np.log10(frequency)
    unity = crossings(logf, magnitude, 0.0, "fall")
    if not unity:
        raise SignalError("gain never falls through unity")
    phase = np.degrees(np.unwrap(np.angle(response)))
    phase -= 360 * round(phase[0] / 360)
    f_u = 10 ** unity[0]
    gain = 10 ** (magnitude[0] / 20)
    return {
        "ac_gain_db": float(magnitude[0]),
        "fu_mhz": f_u / 1e6,
        "pm_unity_deg": 180 + value_at(logf, phase, unity[0]),
        "tau_ol_ns": gain / (2 * math.pi * f_u) * 1e9,
    }


# ------------------------------------------------------------------------------
# Turn-on and supply current
# ------------------------------------------------------------------------------

def tran_figures(time, current, supply, fine, output_cm, vcm):
    time = np.asarray(time, dtype=float)
    level = float(np.max(fine)) / 2
    rises = crossings(time, fine, level, "rise")
    falls = crossings(time, fine, level, "fall")
    if len(rises) < 2 or len(falls) < 1 or not rises[0] < falls[0] < rises[1]:
        raise SignalError("need FINE to rise, fall and rise again")
    rise = rises[1]
    period = rises[1] - rises[0]
    on_time = falls[0] - rises[0]
    fall = falls[1] if len(falls) > 1 else rise + on_time

    on = mean_between(time, current, rise + SETTLED, rise + SETTLED + WINDOW)
    off = mean_between(time, current, falls[0] + (rise - falls[0]) / 2, rise - 0.5e-9)
    turn_on = settle_time(time, current, rise, rise + SETTLED + WINDOW, on, TOLERANCE * on)
    volts = mean_between(time, supply, rises[0], rise)
    sample = fall - RESIDUE_LEAD
    return {
        "turn_on_ns": turn_on * 1e9,
        "i_on_ua": on * 1e6,
        "i_off_ua": off * 1e6,
        "power_mw": volts * (on * on_time + off * (period - on_time)) / period * 1e3,
        "cm_error_mv": (value_at(time, output_cm, sample) - value_at(time, vcm, sample)) * 1e3,
    }


# ------------------------------------------------------------------------------
# Bench post-processing
# ------------------------------------------------------------------------------

def main(folder, open_loop=False):
    folder = Path(folder)
    dc = read_wrdata(folder / "opamp_dc.txt", ["vod", "verr", "vcmo"])
    ac = read_wrdata(folder / "opamp_ac.txt", ["gr", "gi"])
    sweep = dc[next(iter(dc))]

    figures = {}
    figures.update(dc_figures(sweep, dc["vod"], dc["verr"], dc["vcmo"]))
    figures.update(ac_figures(ac["frequency"], ac["gr"], ac["gi"]))
    if not open_loop:
        tran = read_wrdata(folder / "opamp_tran.txt", ["iop", "vsup", "fine", "vcmo", "vcm"])
        figures.update(tran_figures(tran["time"], tran["iop"], tran["vsup"], tran["fine"],
                                    tran["vcmo"], tran["vcm"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Figures of the op-amp bench")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--open-loop", action="store_true",
                        help="the short bench: DC sweep and AC run only")
    args = parser.parse_args()
    if not args.folder:
        sys.exit("opamp: no run folder (SIGNOFF_DIR or an argument)")
    try:
        main(args.folder, args.open_loop)
    except (SignalError, SpiceDataError) as error:
        sys.exit(f"opamp: {error}")
