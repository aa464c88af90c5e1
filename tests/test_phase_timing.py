# ==============================================================================
# test_phase_timing.py : edges, pair skew and intervals of the switch phases
# ==============================================================================

import numpy as np
import pytest

from measure import phase_timing
from measure.phase_timing import INVERTED, SIGNALS, intervals, measure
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


# rise and fall in ticks of 3.125 ns after tick 0 at 1 ns; each complement
# mirrors its phase
TICK = 3.125e-9
SCHEDULE = {"PHI1": (0, 6.5), "PHI1E": (0, 6), "PHI2": (7, 15.5), "PHI2E": (7, 15),
            "PRESET": (7, 8), "RAMP": (8, 10), "COARSE": (7, 10), "FINE": (10, 15.5),
            "CLSA": (10.5, 15.5), "STROBE": (6.1, 15)}


def conversion(**ticks):
    """One conversion of the schedule, with edges moved by ticks={name: (rise, fall)}."""
    data = {"time": TIME}
    for name in SIGNALS:
        rise, fall = ticks.get(name.removesuffix("B"), SCHEDULE[name.removesuffix("B")])
        data[name] = trapezoid(1e-9 + rise * TICK, 1e-9 + fall * TICK, inverted=name in INVERTED)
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


def test_intervals_of_the_schedule():
    spans = intervals(conversion(), VDD, 0, 49.9e-9)
    assert spans["fine_window"] == pytest.approx(4.5 * TICK, abs=2e-12)
    assert spans["phi1_phi2_nonoverlap"] == pytest.approx(0.5 * TICK, abs=2e-12)


def test_intervals_keep_their_sign():
    # PHI2 rising before PHI1 falls overlaps, and CLSA rising after PHI2E falls
    # leaves no fine phase; neither may read as a positive gap
    spans = intervals(conversion(PHI1=(0, 7.2), CLSA=(15.25, 15.5)), VDD, 0, 49.9e-9)
    assert spans["phi1_phi2_nonoverlap"] == pytest.approx(-0.2 * TICK, abs=2e-12)
    assert spans["fine_window"] == pytest.approx(-0.25 * TICK, abs=2e-12)


def test_intervals_take_the_named_edges():
    # the other edge of each phase moves, the intervals do not
    spans = intervals(conversion(PHI1=(1, 6.5), PHI2=(7, 14), CLSA=(10.5, 12), PHI2E=(3, 15)),
                      VDD, 0, 49.9e-9)
    assert spans["fine_window"] == pytest.approx(4.5 * TICK, abs=2e-12)
    assert spans["phi1_phi2_nonoverlap"] == pytest.approx(0.5 * TICK, abs=2e-12)


def test_intervals_missing_phase_fails():
    data = conversion()
    del data["PHI2E"]
    with pytest.raises(SpiceDataError, match="no waveform of PHI2E"):
        intervals(data, VDD, 0, 49.9e-9)
    with pytest.raises(SpiceDataError, match="CLSA: 0 rises"):
        intervals(dict(conversion(), CLSA=np.zeros_like(TIME)), VDD, 0, 49.9e-9)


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


def test_cli_intervals(tmp_path, capsys):
    data = conversion()
    table = np.column_stack([data["time"]] + [data[name] for name in SIGNALS])[::10]
    path = tmp_path / "phases.txt"
    header = " time " + " ".join(f"v({name})" for name in SIGNALS)
    np.savetxt(path, table, header=header, comments="")
    assert phase_timing.main([str(path), "--vdd", "1.8", "--start", "0", "--stop", "49.9e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["fine_window_ns"]) == pytest.approx(14.0625, abs=0.002)
    assert float(printed["phi1_phi2_nonoverlap_ns"]) == pytest.approx(1.5625, abs=0.002)


@pytest.mark.parametrize("text", ["", " time v(PHI1)\n 0 1.8\n", " time " + "x " * 18 + "\n 0 abc\n"])
def test_cli_garbled(tmp_path, text):
    path = tmp_path / "phases.txt"
    path.write_text(text)
    assert phase_timing.main([str(path), "--vdd", "1.8", "--start", "0", "--stop", "1e-9"]) == 1


def test_cli_missing(tmp_path):
    assert phase_timing.main([str(tmp_path / "none.txt"), "--vdd", "1.8", "--start", "0", "--stop", "1e-9"]) == 1
