# ==============================================================================
# test_thresholds.py : comparator thresholds from strobed sweeps
# ==============================================================================

import numpy as np
import pytest

from measure import thresholds
from measure.thresholds import (IDEAL_MV, ThresholdError, find_threshold, logic_levels, rising_edges,
                                strobed_decisions, subadc_figures)
from strobed_runs import VDD, strobed_run, write_wrdata

OUTPUTS = [f"d{index}" for index in range(6)]


# ------------------------------------------------------------------------------
# edges and levels
# ------------------------------------------------------------------------------

def test_rising_edges_only_rising():
    time = np.linspace(0.0, 4.0, 401)
    signal = np.sin(2 * np.pi * time / 2.0)
    edges = rising_edges(time, signal, 0.5)
    assert edges == pytest.approx([1 / 6, 2 + 1 / 6], abs=2e-3)


def test_logic_levels():
    assert list(logic_levels(np.array([0.0, 1.8, 0.1]), 1.8)) == [0, 1, 0]
    with pytest.raises(ThresholdError, match="no logic level"):
        logic_levels(np.array([0.0, 0.9]), 1.8)


# ------------------------------------------------------------------------------
# one threshold
# ------------------------------------------------------------------------------

def test_threshold_of_step():
    levels = np.arange(0.0, 10.0, 1.0)
    decisions = (levels > 3.4).astype(int)
    threshold, resolution, misfits = find_threshold(levels, decisions)
    assert threshold == pytest.approx(3.5)
    assert resolution == pytest.approx(0.5)
    assert misfits == 0

    order = np.random.default_rng(1).permutation(len(levels))
    assert find_threshold(levels[order], decisions[order])[0] == pytest.approx(3.5)


def test_threshold_with_one_flip():
    levels = np.arange(0.0, 10.0, 1.0)
    decisions = np.array([0, 0, 0, 0, 1, 0, 1, 1, 1, 1])
    threshold, resolution, misfits = find_threshold(levels, decisions)
    assert misfits == 1
    assert 3.5 <= threshold <= 5.5
    assert resolution > 0.5


@pytest.mark.parametrize("decisions, message", [
    ([1, 1, 1, 1, 0, 0, 0, 0], "no step"),
    ([0, 0, 0, 0, 0, 0, 0, 0], "does not cross"),
    ([1, 1, 1, 1, 1, 1, 1, 1], "does not cross"),
    ([0, 1, 0, 1, 0, 1, 0, 1], "no step"),
    ([0, 0, 0, 2, 1, 1, 1, 1], "0 or 1"),
])
def test_threshold_refused(decisions, message):
    with pytest.raises(ThresholdError, match=message):
        find_threshold(np.arange(8.0), decisions)


def test_threshold_needs_matching_lengths():
    with pytest.raises(ThresholdError):
        find_threshold([0.0, 1.0, 2.0], [0, 1])


# ------------------------------------------------------------------------------
# sub-ADC run
# ------------------------------------------------------------------------------

def sweep(errors_mv, points=8, step_mv=2.0):
    levels = []
    for ideal in IDEAL_MV:
        levels += [ideal + (index - (points - 1) / 2) * step_mv for index in range(points)]
    levels = np.array(levels) * 1e-3
    actual = (np.array(IDEAL_MV) + np.array(errors_mv)) * 1e-3
    return strobed_run(levels, actual)


@pytest.mark.parametrize("errors_mv, worst", [
    ([0.0, 3.0, 0.0, 0.0, -5.0, 0.0], 5.0),
    ([0.0, -5.0, 0.0, 0.0, 3.0, 0.0], 5.0),
    ([4.0, 0.0, 0.0, 0.0, 0.0, -0.5], 4.0),
])
def test_subadc_figures(errors_mv, worst):
    data = sweep(errors_mv)
    levels, decisions = strobed_decisions(data, OUTPUTS, VDD, read_delay=5e-9)
    figures = subadc_figures(levels, decisions)
    for index, error in enumerate(errors_mv):
        assert figures[f"threshold_error_{index}_mv"] == pytest.approx(error, abs=1.0)
    assert figures["threshold_error_mv"] == pytest.approx(worst, abs=1.0)
    assert figures["threshold_resolution_mv"] == pytest.approx(1.0, abs=0.01)


def test_subadc_swapped_outputs_fail():
    data = sweep([0.0] * 6)
    data["d2"], data["d3"] = data["d3"], data["d2"]
    levels, decisions = strobed_decisions(data, OUTPUTS, VDD, read_delay=5e-9)
    figures = subadc_figures(levels, decisions)
    assert figures["threshold_error_mv"] > 100


def test_subadc_main(tmp_path, capsys):
    path = tmp_path / "run.txt"
    write_wrdata(path, sweep([0.0, 0.0, 3.0, 0.0, 0.0, 0.0]), ["inp", "inn", "strobe"] + OUTPUTS)
    assert thresholds.main(["--data", str(path), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["threshold_error_2_mv"]) == pytest.approx(3.0, abs=1.0)
    assert float(printed["threshold_error_mv"]) == pytest.approx(3.0, abs=1.0)


def test_subadc_main_missing_input(tmp_path, capsys):
    assert thresholds.main(["--data", str(tmp_path / "none.txt"), "--vdd", "1.8"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_subadc_main_garbled_input(tmp_path, capsys):
    path = tmp_path / "run.txt"
    path.write_text(" time v(inp) v(inn)\n0 0.9 0.9\n")
    assert thresholds.main(["--data", str(path), "--vdd", "1.8"]) == 1
    assert "error:" in capsys.readouterr().err


def test_subadc_main_stuck_output(tmp_path, capsys):
    data = sweep([0.0] * 6)
    data["d4"][:] = 0.0
    path = tmp_path / "run.txt"
    write_wrdata(path, data, ["inp", "inn", "strobe"] + OUTPUTS)
    assert thresholds.main(["--data", str(path), "--vdd", str(VDD)]) == 1
    assert "does not cross" in capsys.readouterr().err
