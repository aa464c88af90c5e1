# ==============================================================================
# loop.py : loop gain, phase margin and closed-loop time constant
# ==============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.signal import SignalError, crossings, value_at
from measure.spice_data import SpiceDataError, read_wrdata

BAND = (1e7, 1e8)     # where the feedback factor is read, Hz
LOW = 1e3             # top of the op-amp's DC plateau, Hz
EXCURSION = 0.72      # least |OAP - OAN| the end runs must reach, V
MARGIN_FROM = 1e4     # margins and tau above the bias paths' corners, Hz
NAMES = ["vxr", "vxi", "vyr", "vyi", "ifr", "ifi", "vir", "vii"]


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def tian(v_return, v_forward, i_forward, i_injected=1.0):
    """Loop gain from a voltage run and a current run at one break.

    The series source sits between the return side x and the forward side y
    (v_y = v_x + V). In the voltage run v_return and v_forward are v_x and
    v_y; in the current run i_injected flows into x and i_forward is the part
    that leaves through the source into y. Middlebrook's combination of the
    two one-sided ratios gives the loop gain, positive at low frequency for
    negative feedback."""
    v_return = np.asarray(v_return, dtype=complex)
    v_forward = np.asarray(v_forward, dtype=complex)
    i_forward = np.asarray(i_forward, dtype=complex)
    if np.any(v_forward == 0) or np.any(i_forward == 0):
        raise SignalError("a forward quantity is zero, the break is not in the loop")
    t_v = -v_return / v_forward
    t_i = (i_injected - i_forward) / i_forward
    return (t_v * t_i - 1) / (t_v + t_i + 2)


def blackman(z_open, z_closed):
    """Loop gain from a port impedance with the loop working and with the
    controlling node frozen, Z_closed = Z_open / (1 + T)."""
    z_open = np.asarray(z_open, dtype=complex)
    z_closed = np.asarray(z_closed, dtype=complex)
    if np.any(z_closed == 0):
        raise SignalError("closed-loop impedance is zero")
    return z_open / z_closed - 1


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def _phase(loop):
    """Unwrapped phase in degrees, on the branch that is within +-180 where
    the loop gain peaks."""
    phase = np.degrees(np.unwrap(np.angle(loop)))
    peak = int(np.argmax(np.abs(loop)))
    return phase - 360 * math.floor((phase[peak] + 180) / 360)


def margins(frequency, loop):
    """Crossover frequency and phase margin of a loop gain.

    Every crossing of unity going down is examined and the smallest margin
    is returned with its frequency."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    logf = np.log10(frequency)
    magnitude = 20 * np.log10(np.abs(loop))
    if magnitude.max() <= 0:
        raise SignalError("loop gain never exceeds unity")
    down = crossings(logf, magnitude, 0.0, "fall")
    if not down:
        raise SignalError("loop gain does not fall through unity inside the sweep")
    phase = _phase(loop)
    found = [(180 + value_at(logf, phase, x), 10 ** x) for x in down]
    margin, crossover = min(found)
    return crossover, margin


def closed_loop_tau(frequency, loop):
    """Time constant 1/(2 pi f) of the -3 dB point of T/(1+T), taken from its
    value where T peaks."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    closed = np.abs(loop / (1 + loop))
    peak = int(np.argmax(np.abs(loop)))
    level = closed[peak] / math.sqrt(2)
    logf = np.log10(frequency)
    above = crossings(logf[peak:], 20 * np.log10(closed[peak:]), 20 * math.log10(level), "fall")
    if not above:
        raise SignalError("closed-loop response does not fall 3 dB inside the sweep")
    return 1 / (2 * math.pi * 10 ** above[0])


def static_loop_gain(frequency, feedback, amplifier, band=BAND, low=LOW):
    """Loop gain as the op-amp's DC gain times the feedback factor.

    Leakage at OUT shunts the capacitive feedback below about 10 kHz, far
    slower than a fine phase, so |T| has no plateau of its own. The feedback
    factor (VX over the op-amp output, through the network) is the median of
    its magnitude inside band, the op-amp gain the largest |A| below low (the
    1 Gohm bias paths pull it down at the lowest frequencies), and their
    product is returned."""
    frequency = np.asarray(frequency, dtype=float)
    feedback = np.asarray(feedback, dtype=complex)
    amplifier = np.asarray(amplifier, dtype=complex)
    if frequency.shape != feedback.shape or frequency.shape != amplifier.shape:
        raise SignalError("frequency, feedback and op-amp gain differ in length")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    below = frequency <= low
    if not inside.any() or not below.any():
        raise SignalError("the sweep does not cover the feedback band and the low end")
    return float(np.max(np.abs(amplifier[below]))) * float(np.median(np.abs(feedback[inside])))


# ------------------------------------------------------------------------------
# Bench post-processing
# ------------------------------------------------------------------------------

def _complex(data, name):
    return data[name + "r"] + 1j * data[name + "i"]


def same_grid(grid, others):
    """Fail unless every frequency vector of others equals grid."""
    for other in others:
        if len(other) != len(grid) or np.any(other != grid):
            raise SignalError("the runs do not share one frequency grid")


def differential(folder, suffix, frequency=None):
    """Loop gain, feedback factor and op-amp gain of one pair of differential
    runs."""
    voltage = read_wrdata(folder / f"loop_dv{suffix}.txt", NAMES)
    current = read_wrdata(folder / f"loop_di{suffix}.txt", NAMES)
    grid = voltage["frequency"]
    same_grid(grid, [current["frequency"]] + ([frequency] if frequency is not None else []))
    loop = tian(_complex(voltage, "vx"), _complex(voltage, "vy"), _complex(current, "if"))
    feedback = _complex(voltage, "vi") / _complex(voltage, "vy")
    return grid, loop, feedback, _complex(voltage, "vx") / _complex(voltage, "vi")


def excursion(folder, suffix, sign):
    """Differential op-amp output of an end run, checked against the swing."""
    vod = read_wrdata(folder / f"loop_op{suffix}.txt", ["vod"])["vod"]
    if len(vod) != 1 or not sign * vod[0] >= EXCURSION:
        raise SignalError(f"end run {suffix} sits at {vod} V, not beyond {sign * EXCURSION:+g} V")
    return float(vod[0])


def main(folder):
    folder = Path(folder)
    frequency, middle, feedback, gain = differential(folder, "")
    closed = read_wrdata(folder / "loop_cmc.txt", ["zr", "zi"])
    frozen = read_wrdata(folder / "loop_cmo.txt", ["zr", "zi"])
    same_grid(frequency, [closed["frequency"], frozen["frequency"]])

    gains = [static_loop_gain(frequency, feedback, gain)]
    for suffix, sign in (("_m", -1), ("_p", 1)):
        excursion(folder, suffix, sign)
        _, _, end_feedback, end_gain = differential(folder, suffix, frequency)
        gains.append(static_loop_gain(frequency, end_feedback, end_gain))

    common = blackman(_complex(frozen, "z"), _complex(closed, "z"))
    upper = frequency >= MARGIN_FROM
    f_u, pm_diff = margins(frequency[upper], middle[upper])
    f_cm, pm_cm = margins(frequency[upper], common[upper])
    figures = {
        "pm_diff_deg": pm_diff,
        "f_u_mhz": f_u / 1e6,
        "tau_ns": closed_loop_tau(frequency[upper], middle[upper]) * 1e9,
        "loop_gain_db": 20 * math.log10(gains[0]),
        "loop_gain_min_db": 20 * math.log10(min(gains)),
        "pm_cm_deg": pm_cm,
        "f_cm_mhz": f_cm / 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR") or sys.argv[1])
    except (IndexError, SignalError, SpiceDataError) as error:
        sys.exit(f"loop: {error}")
