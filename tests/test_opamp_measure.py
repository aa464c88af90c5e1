# ==============================================================================
# test_opamp_measure.py : open-loop figures of the op-amp bench
# ==============================================================================

import math

import numpy as np
import pytest

from measure import opamp
from measure.signal import SignalError
from measure.spice_data import SpiceDataError


def dc_sweep(gain0=1000.0, knee=0.5):
    """Unity-feedback sweep of an amplifier whose gain falls as
    gain0 / (1 + (vod / knee)^2)."""
    vod = np.linspace(-0.9, 0.9, 181)
    gain = gain0 / (1 + (vod / knee) ** 2)
    verr = np.concatenate(([0.0], np.cumsum((1 / gain[1:] + 1 / gain[:-1]) / 2 * np.diff(vod))))
    verr -= np.interp(0.0, vod, verr)
    return vod + verr, vod, verr, np.full_like(vod, 0.9)


def test_dc_gain_and_swing():
    sweep, vod, verr, vcmo = dc_sweep()
    figures = opamp.dc_figures(sweep, vod, verr, vcmo)
    assert figures["dc_gain_db"] == pytest.approx(60.0, abs=0.05)
    expected = 20 * math.log10(1000 / (1 + (0.72 / 0.5) ** 2))
    assert figures["gain_swing_db"] == pytest.approx(expected, abs=0.05)
    # half gain where vod = +-knee, each side at 0.9 -+ knee / 2
    assert figures["out_low_v"] == pytest.approx(0.65, abs=0.002)
    assert figures["out_high_v"] == pytest.approx(1.15, abs=0.002)


def test_chord_gain():
    sweep, vod, verr, vcmo = dc_sweep()
    # verr = (vod + vod^3 / (3 knee^2)) / gain0 from zero to either end
    chord = 1000 / (1 + 0.72 ** 2 / (3 * 0.5 ** 2))
    figures = opamp.dc_figures(sweep, vod, verr, vcmo)
    assert figures["chord_gain_db"] == pytest.approx(20 * math.log10(chord), abs=0.02)
    assert figures["chord_gain_db"] > figures["gain_swing_db"] + 3


@pytest.mark.parametrize("worse", ["low", "high"])
def test_chord_takes_the_worse_side(worse):
    sweep, vod, verr, vcmo = dc_sweep()
    tilt = 1 + 0.5 * ((vod < 0) if worse == "low" else (vod > 0))
    chord = 1000 / (1 + 0.72 ** 2 / (3 * 0.5 ** 2)) / 1.5
    figures = opamp.dc_figures(sweep, vod, verr * tilt, vcmo)
    assert figures["chord_gain_db"] == pytest.approx(20 * math.log10(chord), abs=0.02)


def test_chord_refuses_a_swapped_sign():
    sweep, vod, verr, vcmo = dc_sweep()
    with pytest.raises(SignalError):
        opamp.chord_gain(vod, -verr)
    with pytest.raises(SignalError):
        opamp.dc_figures(sweep, vod, -verr, vcmo)


def test_chord_needs_the_whole_excursion():
    sweep, vod, verr, vcmo = dc_sweep()
    keep = vod < 0.7
    with pytest.raises(SignalError):
        opamp.chord_gain(vod[keep], verr[keep])


def test_range_stops_at_the_sweep_end():
    sweep, vod, verr, vcmo = dc_sweep(knee=5.0)
    figures = opamp.dc_figures(sweep, vod, verr, vcmo)
    assert figures["out_low_v"] == pytest.approx(0.45, abs=1e-6)
    assert figures["out_high_v"] == pytest.approx(1.35, abs=1e-6)


def test_swing_takes_the_worse_side():
    sweep, vod, verr, vcmo = dc_sweep()
    tilt = 1 + 0.5 * (vod > 0)
    low = opamp.dc_figures(sweep, vod, verr * tilt, vcmo)["gain_swing_db"]
    high = opamp.dc_figures(sweep, vod, verr * tilt[::-1], vcmo)["gain_swing_db"]
    expected = 20 * math.log10(1000 / (1 + (0.72 / 0.5) ** 2) / 1.5)
    assert low == pytest.approx(expected, abs=0.05)
    assert high == pytest.approx(expected, abs=0.05)


def test_dc_sweep_too_short():
    sweep, vod, verr, vcmo = dc_sweep()
    keep = np.abs(vod) < 0.5
    with pytest.raises(SignalError):
        opamp.dc_figures(sweep[keep], vod[keep], verr[keep], vcmo[keep])


def test_single_pole_response():
    frequency = np.logspace(3, 11, 321)
    gain, pole = 1000.0, 1e6
    response = gain / (1 + 1j * frequency / pole)
    figures = opamp.ac_figures(frequency, response.real, response.imag)
    assert figures["ac_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["fu_mhz"] == pytest.approx(1000.0, rel=0.01)
    assert figures["pm_unity_deg"] == pytest.approx(90.0, abs=0.5)
    assert figures["tau_ol_ns"] == pytest.approx(1e9 / (2 * math.pi * pole), rel=0.01)


def test_two_pole_margin():
    frequency = np.logspace(3, 11, 801)
    gain, pole, second = 1000.0, 1e6, 1e9
    response = gain / ((1 + 1j * frequency / pole) * (1 + 1j * frequency / second))
    figures = opamp.ac_figures(frequency, response.real, response.imag)
    # crossing where f^2 (1 + f^2/f2^2) = (A p)^2, 786 MHz, margin 90 - atan(f/f2)
    crossing = math.sqrt((-1 + math.sqrt(1 + 4 * (gain * pole / second) ** 2)) / 2) * second
    assert figures["fu_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert figures["pm_unity_deg"] == pytest.approx(90 - math.degrees(math.atan(crossing / second)), abs=0.5)


def tran_trace(tau=0.5e-9):
    """Supply current of two fine phases that settles with tau to 400 uA and
    idles at 50 uA, FINE high from 5 to 19 ns and 55 to 69 ns."""
    time = np.linspace(0, 75e-9, 7501)
    fine = np.where(((time > 5e-9) & (time < 19e-9)) | ((time > 55e-9) & (time < 69e-9)), 1.8, 0.0)
    current = np.full_like(time, 50e-6)
    for start, stop in ((5e-9, 19e-9), (55e-9, 69e-9)):
        on = (time >= start) & (time < stop)
        current[on] = 400e-6 + 200e-6 * np.exp(-(time[on] - start) / tau)
    supply = np.full_like(time, 1.8)
    output_cm = np.full_like(time, 0.905)
    vcm = np.full_like(time, 0.9)
    return time, current, supply, fine, output_cm, vcm


def test_turn_on_and_current():
    figures = opamp.tran_figures(*tran_trace())
    # within 1% of 400 uA once 200 exp(-t/tau) < 4
    assert figures["turn_on_ns"] == pytest.approx(0.5 * math.log(50), abs=0.02)
    assert figures["i_on_ua"] == pytest.approx(400, rel=1e-3)
    assert figures["i_off_ua"] == pytest.approx(50, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(1.8 * (400e-6 * 14 + 50e-6 * 36) / 50 * 1e3, rel=0.01)
    assert figures["cm_error_mv"] == pytest.approx(5.0, abs=1e-6)


def test_turn_on_needs_two_phases():
    time, current, supply, fine, output_cm, vcm = tran_trace()
    fine[time > 40e-9] = 0
    with pytest.raises(SignalError):
        opamp.tran_figures(time, current, supply, fine, output_cm, vcm)


def test_main_without_files(tmp_path):
    with pytest.raises(SpiceDataError):
        opamp.main(tmp_path)


def write_table(path, scale_name, scale, columns):
    names = list(columns)
    rows = [" ".join(f"{value:.12e}" for value in row)
            for row in zip(scale, *(columns[name] for name in names))]
    path.write_text(" ".join([scale_name] + names) + "\n" + "\n".join(rows) + "\n")


def write_open_loop(folder):
    sweep, vod, verr, vcmo = dc_sweep()
    write_table(folder / "opamp_dc.txt", "v-sweep", sweep, {"vod": vod, "verr": verr, "vcmo": vcmo})
    frequency = np.logspace(3, 11, 321)
    response = 1000.0 / (1 + 1j * frequency / 1e6)
    write_table(folder / "opamp_ac.txt", "frequency", frequency, {"gr": response.real, "gi": response.imag})


def test_main_open_loop(tmp_path, capsys):
    write_open_loop(tmp_path)
    opamp.main(tmp_path, open_loop=True)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dc_gain_db"]) == pytest.approx(60.0, abs=0.05)
    assert float(printed["fu_mhz"]) == pytest.approx(1000.0, rel=0.01)
    assert float(printed["chord_gain_db"]) < float(printed["dc_gain_db"])
    assert "turn_on_ns" not in printed


def test_main_needs_the_transient_unless_open_loop(tmp_path):
    write_open_loop(tmp_path)
    with pytest.raises(SpiceDataError):
        opamp.main(tmp_path)


def test_main_open_loop_without_ac(tmp_path):
    write_open_loop(tmp_path)
    (tmp_path / "opamp_ac.txt").write_text("frequency gr gi\n1e3 nan 0\n")
    with pytest.raises(SpiceDataError):
        opamp.main(tmp_path, open_loop=True)
