# ==============================================================================
# test_phase_timing.py : edges and pair skew of the switch phases
# ==============================================================================

import numpy as np
import pytest

from measure import phase_timing
from measure.phase_timing import INVERTED, SIGNALS, measure
from measure.spice_data import SpiceDataError

VDD = 1.8
TIME = np.arange(0, 50e-9, 1e-12)


def trapezoid(rise_at, fall_at, rise_time=100e-12, fall_time=100e-12, inverted=False):
    """Linear edges centred on rise_at and fall_at, so 10-90 % takes 0.8 of each edge."""
    up = np.clip((TIME - rise_at) / rise_time + 0.5, 0, 1)
    down = np.clip((TIME - fall_at) / fall_time + 0.5, 0, 1)
    wave = VDD * (up - down)
    return VDD - wave if inverted else wave


def phases(**changes):
    data = {"time": TIME}
    for number, name in enumerate(SIGNALS):
        start = 2e-9 + number * 1e-9
        data[name] = trapezoid(start, start + 20e-9, inverted=name in INVERTED)
    for name, wave in changes.items():
        data[name] = wave
    return data


def test_clean_phases():
    (edge, _), (skew, _) = measure(phases(), VDD, 0, 49e-9)
    assert edge == pytest.approx(80e-12, abs=2e-12)
    # PHIxB is placed 1 ns after PHIx in the default set
    assert skew == pytest.approx(1e-9, abs=2e-12)


def test_slowest_edge_either_order():
    slow_rise = phases(PHI1=trapezoid(2e-9, 22e-9, rise_time=300e-12))
    (edge, name), _ = measure(slow_rise, VDD, 0, 49e-9)
    assert edge == pytest.approx(240e-12, abs=2e-12)
    assert name == "PHI1 rise"

    slow_fall = phases(STROBE=trapezoid(5e-9, 30e-9, fall_time=250e-12))
    (edge, name), _ = measure(slow_fall, VDD, 0, 49e-9)
    assert edge == pytest.approx(200e-12, abs=2e-12)
    assert name == "STROBE fall"


def test_largest_skew_either_order():
    data = phases()
    for number, (high, low) in enumerate(phase_timing.PAIRS):
        start = 2e-9 + number * 2e-9
        data[high] = trapezoid(start, start + 20e-9)
        data[low] = trapezoid(start + 10e-12, start + 20e-9 + 10e-12, inverted=True)
    late = dict(data, CLSAB=trapezoid(16e-9 + 50e-12, 36e-9, inverted=True))
    _, (skew, name) = measure(late, VDD, 0, 49e-9)
    assert skew == pytest.approx(50e-12, abs=1e-12)
    assert name == "CLSA rise against CLSAB fall"

    early = dict(data, PHI1B=trapezoid(2e-9, 22e-9 - 30e-12, inverted=True))
    _, (skew, name) = measure(early, VDD, 0, 49e-9)
    assert skew == pytest.approx(30e-12, abs=1e-12)
    assert name == "PHI1 fall against PHI1B rise"


def test_glitch_fails():
    glitch = trapezoid(10e-9, 20e-9) + trapezoid(30e-9, 30.2e-9)
    with pytest.raises(SpiceDataError, match="COARSE: 2 rises"):
        measure(phases(COARSE=glitch), VDD, 0, 49e-9)


def test_stuck_phase_fails():
    with pytest.raises(SpiceDataError, match="RAMP: 0 rises"):
        measure(phases(RAMP=np.zeros_like(TIME)), VDD, 0, 49e-9)


def test_short_run_fails():
    with pytest.raises(SpiceDataError, match="not over"):
        measure(phases(), VDD, 0, 60e-9)


def test_cli(tmp_path, capsys):
    data = phases()
    table = np.column_stack([data["time"]] + [data[name] for name in SIGNALS])[::10]
    path = tmp_path / "phases.txt"
    header = " time " + " ".join(f"v({name})" for name in SIGNALS)
    np.savetxt(path, table, header=header, comments="")
    assert phase_timing.main([str(path), "--vdd", "1.8", "--start", "0", "--stop", "49e-9"]) == 0
    output = capsys.readouterr().out
    assert "edge_max_ps = 80.0" in output
    assert "pair_skew_max_ps = 1000.0" in output


@pytest.mark.parametrize("text", ["", " time v(PHI1)\n 0 1.8\n", " time " + "x " * 18 + "\n 0 abc\n"])
def test_cli_garbled(tmp_path, text):
    path = tmp_path / "phases.txt"
    path.write_text(text)
    assert phase_timing.main([str(path), "--vdd", "1.8", "--start", "0", "--stop", "1e-9"]) == 1


def test_cli_missing(tmp_path):
    assert phase_timing.main([str(tmp_path / "none.txt"), "--vdd", "1.8", "--start", "0", "--stop", "1e-9"]) == 1
