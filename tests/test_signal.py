# ==============================================================================
# test_signal.py : crossings, slopes and averages
# ==============================================================================

import math

import numpy as np
import pytest

from measure.signal import SignalError, crossings, mean_between, settle_time, slope, value_at


def test_crossings_by_direction():
    x = np.linspace(0, 2, 2001)
    y = np.sin(math.pi * x)
    assert crossings(x, y, 0.5, "rise") == pytest.approx([1 / 6], abs=1e-5)
    assert crossings(x, y, 0.5, "fall") == pytest.approx([5 / 6], abs=1e-5)
    assert crossings(x, y, 0.5) == pytest.approx([1 / 6, 5 / 6], abs=1e-5)


def test_slope_and_value():
    x = np.linspace(0, 1, 101)
    assert slope(x, 3 * x - 1) == pytest.approx(np.full(101, 3.0))
    assert value_at(x, 3 * x - 1, 0.25) == pytest.approx(-0.25)


def test_mean_of_ramp():
    x = np.linspace(0, 10, 11)
    assert mean_between(x, x, 2.5, 7.5) == pytest.approx(5.0)
    assert mean_between(x, 2 * x, 0, 10) == pytest.approx(10.0)


def test_settle_time_of_exponential():
    tau = 1e-9
    t = np.linspace(0, 20e-9, 20001)
    y = 1 - np.exp(-(t - 2e-9).clip(0) / tau)
    assert settle_time(t, y, 2e-9, 20e-9, 1.0, 0.01) == pytest.approx(tau * math.log(100), rel=1e-3)
    assert settle_time(t, y, 2e-9, 20e-9, 1.0, 0.1) == pytest.approx(tau * math.log(10), rel=1e-3)


def test_settle_time_needs_settling():
    t = np.linspace(0, 1, 11)
    with pytest.raises(SignalError):
        settle_time(t, t, 0, 1, 0.0, 0.01)


@pytest.mark.parametrize("x, y", [([0], [1]), ([0, 0], [1, 2]), ([1, 0], [1, 2]), ([0, 1], [1])])
def test_bad_signals(x, y):
    with pytest.raises(SignalError):
        crossings(x, y, 0.5)


def test_value_outside():
    with pytest.raises(SignalError):
        value_at([0, 1], [0, 1], 2)
