# ==============================================================================
# test_loop_noise.py : loop gain, margins and integrated noise
# ==============================================================================

import math

import numpy as np
import pytest

from measure import loop, noise
from measure.signal import SignalError
from measure.spice_data import SpiceDataError

BOLTZMANN = 1.380649e-23


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def two_port_runs(y11, y12, y21, y22):
    """Tian's two runs on a break whose sides are described by admittances:
    i_y = y11 v_y + y12 v_x into the forward side, -i_L = y21 v_y + y22 v_x
    into the return side."""
    # voltage run, v_y = v_x + 1, the source current feeds both sides
    v_x = -(y11 + y21) / (y11 + y12 + y21 + y22)
    v_y = v_x + 1
    # current run, 1 A into x, source shorted
    v = 1 / (y11 + y12 + y21 + y22)
    i_forward = (y11 + y12) * v
    return v_x, v_y, i_forward


def test_tian_unilateral():
    s = 2j * math.pi * np.logspace(4, 10, 61)
    y11, y21, y22 = s * 1e-13, 1e-3 * np.ones_like(s), 1e-6 + s * 1e-12
    v_x, v_y, i_forward = two_port_runs(y11, 0, y21, y22)
    assert loop.tian(v_x, v_y, i_forward) == pytest.approx(y21 / (y11 + y22), rel=1e-9)


def test_tian_sign():
    # positive feedback must come out negative
    v_x, v_y, i_forward = two_port_runs(1e-4, 0, -1e-3, 1e-4)
    assert loop.tian(v_x, v_y, i_forward).real == pytest.approx(-5.0)


def test_tian_break_outside_loop():
    with pytest.raises(SignalError):
        loop.tian([1.0], [0.0], [1.0])


def test_margins_of_integrator_and_pole():
    frequency = np.logspace(4, 11, 701)
    crossover = 100e6
    # K / (s (1 + s/p)) with p at the crossover: K = wc sqrt(2), margin 45
    s = 2j * math.pi * frequency
    wc = 2 * math.pi * crossover
    gain = wc * math.sqrt(2) / (s + 1e3) / (1 + s / wc)
    f_c, margin = loop.margins(frequency, gain)
    assert f_c == pytest.approx(crossover, rel=0.01)
    assert margin == pytest.approx(45.0, abs=0.5)


def test_margins_take_the_worst_crossing():
    frequency = np.logspace(4, 11, 701)
    s = 2j * math.pi * frequency
    wc = 2 * math.pi * 100e6
    good = wc / (s + 1e3)
    # a resonance that lifts the gain through unity again near 3 GHz
    w0 = 2 * math.pi * 3e9
    peaked = good * w0 ** 2 / (s ** 2 + 0.02 * w0 * s + w0 ** 2)
    assert loop.margins(frequency, good)[1] == pytest.approx(90.0, abs=0.5)
    assert loop.margins(frequency, peaked)[1] < 30


def test_margins_need_a_crossing():
    frequency = np.logspace(4, 6, 21)
    with pytest.raises(SignalError):
        loop.margins(frequency, np.full(21, 0.5 + 0j))


def test_closed_loop_tau():
    frequency = np.logspace(4, 11, 701)
    s = 2j * math.pi * frequency
    wu = 2 * math.pi * 60e6
    tau = loop.closed_loop_tau(frequency, wu / (s + 1e3))
    assert tau == pytest.approx(1 / wu, rel=0.01)


def test_blackman():
    frequency = np.logspace(4, 9, 11)
    z_open = 1 / (2j * math.pi * frequency * 1e-12)
    gain = 100 / (1 + 1j * frequency / 1e6)
    assert loop.blackman(z_open, z_open / (1 + gain)) == pytest.approx(gain)


def test_loop_main_without_files(tmp_path):
    with pytest.raises(SpiceDataError):
        loop.main(tmp_path)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_rc_gives_kt_over_c():
    temperature, resistance, capacitance = 300.0, 1e3, 1e-12
    frequency = np.logspace(0, 14, 14001)
    density = np.sqrt(4 * BOLTZMANN * temperature * resistance) / np.abs(
        1 + 2j * math.pi * frequency * resistance * capacitance)
    expected = math.sqrt(BOLTZMANN * temperature / capacitance)
    assert noise.integrate(frequency, density) == pytest.approx(expected, rel=0.005)


def test_white_band():
    frequency = np.linspace(0, 1e6, 11)
    assert noise.integrate(frequency, np.full(11, 1e-8)) == pytest.approx(1e-5)


def test_input_referred():
    assert noise.input_referred(30e-6, 160e-6) == pytest.approx(50e-6)
    assert noise.input_referred(40e-6, 120e-6) == pytest.approx(50e-6)


@pytest.mark.parametrize("frequency, density", [
    ([1.0], [1e-9]), ([1.0, 1.0], [1e-9, 1e-9]), ([2.0, 1.0], [1e-9, 1e-9]), ([1.0, 2.0], [1e-9, -1e-9]),
])
def test_bad_noise(frequency, density):
    with pytest.raises(SignalError):
        noise.integrate(frequency, density)


def test_noise_main_garbled(tmp_path):
    (tmp_path / "noise_sample.txt").write_text(" frequency density\n 1 1e-9\n 10 abc\n")
    (tmp_path / "noise_fine.txt").write_text(" frequency density\n 1 1e-9\n 10 1e-9\n")
    with pytest.raises(SpiceDataError):
        noise.main(tmp_path)
