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


def stage_loop(frequency, factor, dc_gain=1e4):
    """Op-amp gain with a 10 kHz pole, a feedback network with a 2 GHz pole
    and the high-pass that leakage at OUT gives below 10 kHz, and their
    product, the loop gain."""
    jf = 1j * np.asarray(frequency)
    amplifier = dc_gain / (1 + jf / 1e4)
    feedback = factor * (jf / 1e4) / (1 + jf / 1e4) / (1 + jf / 2e9)
    return feedback * amplifier, feedback, amplifier


def test_static_loop_gain():
    frequency = np.logspace(0, 11, 221)
    for factor in (0.1, 0.05):
        _, feedback, amplifier = stage_loop(frequency, factor)
        assert loop.static_loop_gain(frequency, feedback, amplifier) == pytest.approx(1e4 * factor, rel=0.01)


def test_static_loop_gain_needs_its_band():
    frequency = np.logspace(4, 11, 141)
    _, feedback, amplifier = stage_loop(frequency, 0.1)
    with pytest.raises(SignalError):
        loop.static_loop_gain(frequency, feedback, amplifier)


def write_runs(folder, suffix, frequency, feedback, vod=None):
    """Voltage and current runs of a break whose loop gain is
    stage_loop(feedback): in the voltage run VX is the network times the
    forward side and the return side is the op-amp gain times VX, and the
    current run sends almost nothing forward, so Tian's result is the
    voltage ratio. The end run's operating point goes beside them."""
    gain, network, amplifier = stage_loop(frequency, feedback)
    ones = np.ones_like(gain)
    runs = {"dv": [-amplifier * network, ones, ones, network],
            "di": [ones, ones, 1e-12 * ones, ones]}
    for run, columns in runs.items():
        rows = [" frequency " + " ".join(loop.NAMES)]
        for k, f in enumerate(frequency):
            values = []
            for column in columns:
                values += [column[k].real, column[k].imag]
            rows.append(f" {f:.10e} " + " ".join(f"{value:.10e}" for value in values))
        (folder / f"loop_{run}{suffix}.txt").write_text("\n".join(rows) + "\n")
    if vod is not None:
        (folder / f"loop_op{suffix}.txt").write_text(f" oap vod\n 0.5 {vod}\n")
    return gain


def write_common(folder, frequency):
    z_open = 1 / (2j * math.pi * frequency * 1e-12)
    closed = z_open / (1 + 100 / (1 + 1j * frequency / 1e6))
    for name, z in (("cmc", closed), ("cmo", z_open)):
        rows = [" frequency zr zi"] + [f" {f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(frequency, z)]
        (folder / f"loop_{name}.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("low, high", [(0.02, 0.05), (0.05, 0.02)])
def test_loop_main_takes_the_worst_end(tmp_path, capsys, low, high):
    frequency = np.logspace(0, 11, 221)
    write_runs(tmp_path, "", frequency, 0.1)
    write_runs(tmp_path, "_m", frequency, low, vod=-0.725)
    write_runs(tmp_path, "_p", frequency, high, vod=0.725)
    write_common(tmp_path, frequency)
    loop.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["loop_gain_db"]) == pytest.approx(60.0, abs=0.1)
    assert float(printed["loop_gain_min_db"]) == pytest.approx(20 * math.log10(1e4 * 0.02), abs=0.1)


@pytest.mark.parametrize("vod_m, vod_p", [(-0.5, 0.725), (0.725, -0.725), (-0.725, 0.3), (-0.71, 0.725)])
def test_loop_main_checks_the_excursion(tmp_path, vod_m, vod_p):
    frequency = np.logspace(0, 11, 221)
    write_runs(tmp_path, "", frequency, 0.1)
    write_runs(tmp_path, "_m", frequency, 0.1, vod=vod_m)
    write_runs(tmp_path, "_p", frequency, 0.1, vod=vod_p)
    write_common(tmp_path, frequency)
    with pytest.raises(SignalError):
        loop.main(tmp_path)


@pytest.mark.parametrize("shifted", ["_p", "common"])
def test_loop_main_refuses_runs_on_other_grids(tmp_path, shifted):
    frequency = np.logspace(0, 11, 221)
    other = np.logspace(0, 11, 201)
    write_runs(tmp_path, "", frequency, 0.1)
    write_runs(tmp_path, "_m", frequency, 0.1, vod=-0.725)
    write_runs(tmp_path, "_p", other if shifted == "_p" else frequency, 0.1, vod=0.725)
    write_common(tmp_path, other if shifted == "common" else frequency)
    with pytest.raises(SignalError):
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


def write_noise_runs(folder, ratio="7.5e-01", sample="1e-9"):
    band = "\n".join(f" {f:.1f} {{density}}" for f in np.linspace(0, 1e6, 11))
    (folder / "noise_ratio.txt").write_text(f" frequency island_ratio\n 1e6 {ratio}\n")
    (folder / "noise_sample.txt").write_text(" frequency density\n" + band.format(density=sample) + "\n")
    (folder / "noise_fine.txt").write_text(" frequency density\n" + band.format(density="4e-8") + "\n")


def test_noise_main(tmp_path, capsys):
    write_noise_runs(tmp_path)
    noise.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["island_ratio"]) == pytest.approx(0.75)
    assert float(printed["sampling_noise_uv"]) == pytest.approx(1.0)
    assert float(printed["fine_noise_in_uv"]) == pytest.approx(10.0)
    assert float(printed["input_noise_uv"]) == pytest.approx(math.hypot(1.0, 10.0), rel=1e-5)


def test_noise_main_garbled(tmp_path):
    write_noise_runs(tmp_path, sample="abc")
    with pytest.raises(SpiceDataError):
        noise.main(tmp_path)


def test_noise_main_needs_the_island_ratio(tmp_path):
    write_noise_runs(tmp_path)
    (tmp_path / "noise_ratio.txt").unlink()
    with pytest.raises(SpiceDataError):
        noise.main(tmp_path)


@pytest.mark.parametrize("ratio", ["0", "1.3", "-7.5e-01", "7.5e-01\n 2e6 7.5e-01"])
def test_noise_main_refuses_a_bad_island_ratio(tmp_path, ratio):
    write_noise_runs(tmp_path, ratio=ratio)
    with pytest.raises(SignalError):
        noise.main(tmp_path)
