# ==============================================================================
# spectrum.py : coherent tone, ideal back end and SNDR
# ==============================================================================

import math

import numpy as np


class SpectrumError(ValueError):
    """A record or a tone does not allow a coherent spectrum."""


# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------

def coherent_cycles(points, fraction=0.5):
    """Largest odd cycle count below fraction * points, so the tone lands on
    one bin and every sample sees a new phase."""
    if points < 8 or points & (points - 1):
        raise SpectrumError(f"{points} points is not a power of two of at least 8")
    cycles = int(fraction * points)
    if cycles % 2 == 0:
        cycles -= 1
    if cycles < 1:
        raise SpectrumError(f"no odd cycle count below {fraction} of {points} points")
    return cycles


def tone(points, cycles, amplitude, phase=0.0):
    """Value, slope and curvature per sample period of a sine, sample k at
    time k. Slopes are per sample period and per sample period squared."""
    k = np.arange(points)
    omega = 2 * math.pi * cycles / points
    angle = omega * k + phase
    return (amplitude * np.sin(angle), amplitude * omega * np.cos(angle),
            -amplitude * omega ** 2 * np.sin(angle))


# ------------------------------------------------------------------------------
# Ideal back end
# ------------------------------------------------------------------------------

def quantise(values, bits, full_scale):
    """Mid-rise quantiser over -full_scale/2 .. +full_scale/2, clipped at
    the end codes. Returns the reconstructed values at the code centres."""
    values = np.asarray(values, dtype=float)
    if bits < 1 or full_scale <= 0:
        raise SpectrumError("bits and full scale must be positive")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("a value to quantise is not finite")
    levels = 2 ** bits
    step = full_scale / levels
    codes = np.clip(np.floor(values / step + levels / 2), 0, levels - 1)
    return (codes - levels / 2 + 0.5) * step


def reconstruct(decisions, residues, vref, gain, bits, full_scale):
    """Input estimate of the stage and its ideal back end: the back end
    quantises the residue, which is added to D Vref and divided by the gain."""
    decisions = np.asarray(decisions, dtype=float)
    residues = np.asarray(residues, dtype=float)
    if decisions.shape != residues.shape:
        raise SpectrumError("decisions and residues differ in length")
    return (decisions * vref + quantise(residues, bits, full_scale)) / gain


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

def sndr_db(samples, cycles):
    """Signal over noise and distortion of a coherent record, in dB. The tone
    is bin cycles alone, DC is left out and every other bin counts."""
    samples = np.asarray(samples, dtype=float)
    points = len(samples)
    if samples.ndim != 1 or points < 8:
        raise SpectrumError("need a one-dimensional record of at least 8 points")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("a sample is not finite")
    if not 0 < cycles < points / 2 or math.gcd(int(cycles), points) != 1:
        raise SpectrumError(f"{cycles} cycles in {points} points is not coherent")
    # one-sided power: every bin but DC and Nyquist stands for two
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:-1] *= 2
    signal = power[cycles]
    rest = np.sum(power[1:]) - signal
    if signal <= 0:
        raise SpectrumError("the tone bin is empty")
    if rest <= 0:
        raise SpectrumError("no noise or distortion at all, the record is not a converter's")
    return 10 * math.log10(signal / rest)
