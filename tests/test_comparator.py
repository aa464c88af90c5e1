# ==============================================================================
# test_comparator.py : figures of the single-comparator bench
# ==============================================================================

import numpy as np
import pytest

from measure import comparator
from measure.comparator import COLUMNS, comparator_figures
from measure.thresholds import ThresholdError
from strobed_runs import VDD, strobed_run, write_wrdata

THRESHOLD = 62.5e-3


def bench_run(offset=0.3e-3, delays=(0.8e-9, 0.9e-9), kicks=(10e-15, 4e-15, 1.5e-3), points=12, step=0.25e-3):
    tests = [THRESHOLD - 20e-3, THRESHOLD + 1e-3, THRESHOLD - 1e-3, THRESHOLD + 20e-3]
    sweep = [THRESHOLD + (index - (points - 1) / 2) * step for index in range(points)]
    levels = tests + sweep + sweep[::-1]
    data = strobed_run(levels, [THRESHOLD + offset], delays=delays, kicks=kicks)
    data["out"] = data.pop("d0")
    return data


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("delays, worst", [((0.8e-9, 0.9e-9), 0.9), ((0.9e-9, 0.8e-9), 0.9), ((1.3e-9, 0.6e-9), 1.3)])
def test_decision_time(delays, worst):
    figures = comparator_figures(bench_run(delays=delays), VDD, THRESHOLD)
    assert figures["decision_rise_ns"] == pytest.approx(delays[0] * 1e9, abs=0.06)
    assert figures["decision_fall_ns"] == pytest.approx(delays[1] * 1e9, abs=0.06)
    assert figures["decision_time_ns"] == pytest.approx(worst, abs=0.06)


@pytest.mark.parametrize("offset_mv", [0.3, -0.6])
def test_offset(offset_mv):
    figures = comparator_figures(bench_run(offset=offset_mv * 1e-3), VDD, THRESHOLD)
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=0.13)
    assert figures["hysteresis_mv"] == pytest.approx(0.0, abs=0.01)


def test_kick():
    figures = comparator_figures(bench_run(), VDD, THRESHOLD)
    assert figures["kick_diff_fc"] == pytest.approx(6.0, rel=0.05)
    assert figures["kick_cm_fc"] == pytest.approx(7.0, rel=0.05)
    assert figures["kick_diff_mv"] == pytest.approx(1.5, rel=0.01)
    assert figures["kick_reset_diff_fc"] == pytest.approx(0.0, abs=0.01)


def test_kick_sign_of_sides():
    figures = comparator_figures(bench_run(kicks=(4e-15, 10e-15, 0.0)), VDD, THRESHOLD)
    assert figures["kick_diff_fc"] == pytest.approx(6.0, rel=0.05)
    assert figures["kick_cm_fc"] == pytest.approx(7.0, rel=0.05)


def test_wrong_decision_fails():
    with pytest.raises(ThresholdError, match="did not rise"):
        comparator_figures(bench_run(offset=1.5e-3), VDD, THRESHOLD)


def test_sweeps_out_of_order_fail():
    data = bench_run()
    with pytest.raises(ThresholdError):
        comparator_figures(data, VDD, THRESHOLD, tests=3)


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def test_main(tmp_path, capsys):
    path = tmp_path / "run.txt"
    write_wrdata(path, bench_run(), COLUMNS)
    assert comparator.main(["--data", str(path), "--vdd", str(VDD), "--threshold-mv", "62.5"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_mv"]) == pytest.approx(0.3, abs=0.13)
    assert float(printed["decision_time_ns"]) == pytest.approx(0.9, abs=0.06)


def test_main_missing_input(tmp_path, capsys):
    assert comparator.main(["--data", str(tmp_path / "none.txt"), "--vdd", "1.8", "--threshold-mv", "62.5"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_main_truncated_run(tmp_path, capsys):
    data = bench_run()
    keep = data["time"] < 12 * 50e-9
    path = tmp_path / "run.txt"
    write_wrdata(path, {name: values[keep] for name, values in data.items()}, COLUMNS)
    assert comparator.main(["--data", str(path), "--vdd", str(VDD), "--threshold-mv", "62.5"]) == 1
    assert "error:" in capsys.readouterr().err
