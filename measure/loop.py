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


# ------------------------------------------------------------------------------
# Bench post-processing
# ------------------------------------------------------------------------------

def _complex(data, name):
    return data[name + "r"] + 1j * data[name + "i"]


def main(folder):
    folder = Path(folder)
    names = ["vxr", "vxi", "vyr", "vyi", "ifr", "ifi"]
    voltage = read_wrdata(folder / "loop_dv.txt", names)
    current = read_wrdata(folder / "loop_di.txt", names)
    closed = read_wrdata(folder / "loop_cmc.txt", ["zr", "zi"])
    frozen = read_wrdata(folder / "loop_cmo.txt", ["zr", "zi"])

    frequency = voltage["frequency"]
    for other in (current, closed, frozen):
        if len(other["frequency"]) != len(frequency) or np.any(other["frequency"] != frequency):
            raise SignalError("the runs do not share one frequency grid")

    differential = tian(_complex(voltage, "vx"), _complex(voltage, "vy"), _complex(current, "if"))
    common = blackman(_complex(frozen, "z"), _complex(closed, "z"))

    f_u, pm_diff = margins(frequency, differential)
    f_cm, pm_cm = margins(frequency, common)
    figures = {
        "pm_diff_deg": pm_diff,
        "f_u_mhz": f_u / 1e6,
        "tau_ns": closed_loop_tau(frequency, differential) * 1e9,
        "t0_diff_db": 20 * math.log10(np.abs(differential).max()),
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
