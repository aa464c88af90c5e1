# ==============================================================================
# test_spectrum.py : coherent tone, ideal back end and SNDR
# ==============================================================================

import math

import numpy as np
import pytest

from measure.spectrum import SpectrumError, coherent_cycles, quantise, reconstruct, sndr_db, tone


# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------

def test_cycles_near_nyquist():
    assert coherent_cycles(4096) == 2047
    assert coherent_cycles(64, 0.25) == 15


def test_cycles_need_power_of_two():
    with pytest.raises(SpectrumError):
        coherent_cycles(1000)


def test_tone_derivatives():
    value, slope, curve = tone(64, 5, 0.3, phase=0.4)
    omega = 2 * math.pi * 5 / 64
    assert value[3] == pytest.approx(0.3 * math.sin(3 * omega + 0.4))
    assert slope[3] == pytest.approx(0.3 * omega * math.cos(3 * omega + 0.4))
    assert curve[3] == pytest.approx(-omega ** 2 * value[3])


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

def test_sndr_known_noise():
    # a sine of amplitude 1 against white noise of 1e-3 rms is 20 log(0.707e3)
    points, cycles = 8192, 2047
    record = tone(points, cycles, 1.0)[0] + np.random.default_rng(3).normal(0, 1e-3, points)
    assert sndr_db(record, cycles) == pytest.approx(56.99, abs=0.2)


def test_sndr_counts_a_harmonic():
    points, cycles = 1024, 101
    signal, _, _ = tone(points, cycles, 1.0)
    third = tone(points, 3 * cycles, 0.01)[0]
    assert sndr_db(signal + third, cycles) == pytest.approx(40.0, abs=1e-6)


def test_sndr_nyquist_bin_counts_once():
    points, cycles = 256, 31
    record = tone(points, cycles, 1.0)[0] + 0.01 * (-1.0) ** np.arange(points)
    # a full-scale alternation at Nyquist carries 0.01^2 against 0.5 of the sine
    assert sndr_db(record, cycles) == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=1e-6)


def test_sndr_ideal_quantiser():
    # an ideal 8-bit quantiser on a full-scale sine gives 6.02 N + 1.76 dB
    points, cycles = 8192, 2047
    record = quantise(tone(points, cycles, 0.5 - 1e-9)[0], 8, 1.0)
    assert sndr_db(record, cycles) == pytest.approx(6.02 * 8 + 1.76, abs=0.3)


def test_sndr_refuses_garbled_records():
    record = tone(64, 5, 1.0)[0]
    with pytest.raises(SpectrumError):
        sndr_db(record, 8)
    record[7] = np.nan
    with pytest.raises(SpectrumError):
        sndr_db(record, 5)
    with pytest.raises(SpectrumError):
        sndr_db(tone(64, 5, 1.0)[0], 5)


# ------------------------------------------------------------------------------
# Back end
# ------------------------------------------------------------------------------

def test_quantise_codes_and_clipping():
    step = 1.0 / 256
    values = quantise([0.001, -0.001, 0.49999, 0.7, -0.7], 8, 1.0)
    assert values == pytest.approx([step / 2, -step / 2, 0.5 - step / 2, 0.5 - step / 2, -0.5 + step / 2])


def test_reconstruct_adds_decision_before_gain():
    # D = +2 and a residue of -0.1 V come from 4 vin - 2 Vref = -0.1, vin = 0.225
    estimate = reconstruct([2, -1], [-0.1, 0.3], 0.5, 4.0, 12, 1.0)
    assert estimate == pytest.approx([0.225, -0.05], abs=1e-4)


def test_reconstruct_refuses_unequal_lengths():
    with pytest.raises(SpectrumError):
        reconstruct([1, 2], [0.1], 0.5, 4.0, 8, 1.0)
