# ==============================================================================
# test_stage.py : residue fit, ripple, drift and memory of the stage benches
# ==============================================================================

import numpy as np
import pytest

from measure import stage
from measure.spice_data import SpiceDataError

VDD = 1.8
PERIOD = 50e-9
TICK = PERIOD / 16
THRESHOLDS = [-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125]


def pulse(time, rise, fall):
    """Logic level high from tick rise to tick fall of every conversion."""
    phase = np.mod(time, PERIOD) / TICK
    return np.where((phase >= rise) & (phase < fall), VDD, 0.0)


def waves(levels, gain=1.0, offset=0.0, bump=None, coarse_shift=0.05, shifts=None):
    """Ideal stage waveforms on a 10 ps grid, one conversion per level.
    shifts adds its volts to the residue of each conversion."""
    time = np.arange(0, PERIOD * len(levels), 10e-12)
    cycle = np.minimum((time // PERIOD).astype(int), len(levels) - 1)
    vin = np.array(levels)[cycle]
    decision = sum((vin > t).astype(int) for t in THRESHOLDS) - 3
    residue = gain * (4 * vin - decision * 0.5) + offset
    if bump is not None:
        residue = residue + np.where(cycle == bump[0], bump[1], 0.0)
    if shifts is not None:
        residue = residue + np.asarray(shifts)[cycle]
    phase = np.mod(time, PERIOD) / TICK
    # OUT holds the residue from the hand-over to tick 15.25, then jumps away,
    # so a reading on the wrong edge of PHI2E is far off
    out = np.where((phase >= 11.6) & (phase < 15.25), residue, -1.0)
    out = np.where((phase >= 9) & (phase < 11.6), residue + coarse_shift, out)
    data = {
        "time": time,
        "phi1e": pulse(time, 0, 6), "phi2e": pulse(time, 8, 15), "phi2": pulse(time, 8, 15.5),
        "clsa": pulse(time, 11.5, 15.5), "strobe": pulse(time, 6.1, 15), "ramp": pulse(time, 9, 11),
        "stop": pulse(time, 10, 11),
        "vinp": 0.9 + vin / 2, "vinn": 0.9 - vin / 2,
        "outp": 0.9 + out / 2, "outn": 0.9 - out / 2,
        "xp": np.full_like(time, 0.91), "xn": np.full_like(time, 0.88), "vcm": np.full_like(time, 0.9),
        "vrefp": np.full_like(time, 1.1498), "vrefn": np.full_like(time, 0.65),
        # VX crosses 0.3 ticks before STOP rises
        "vxp": 0.9 + np.where(phase >= 9.7, 0.01, -0.01), "vxn": np.full_like(time, 0.9),
    }
    for k, threshold in enumerate(THRESHOLDS):
        data[f"d{k}"] = np.where(vin > threshold, VDD, 0.0)
    return data


LEVELS = list(np.linspace(-0.49, 0.49, 12))


def test_exact_stage_fits_to_zero():
    figures, records, error = stage.report(waves(LEVELS), VDD, 2, "stage")
    assert figures["conversions"] == 10
    assert figures["residue_error_mv"] < 1e-6
    assert figures["fitted_gain"] == pytest.approx(4.0)
    assert figures["zcd_missed"] == 0
    assert figures["zcd_delay_min_ns"] == pytest.approx(0.3 * TICK * 1e9, abs=0.01)
    assert figures["zcd_delay_max_ns"] == pytest.approx(0.3 * TICK * 1e9, abs=0.01)
    assert figures["cls_excursion_mv"] == pytest.approx(20.0)
    assert figures["reference_error_mv"] == pytest.approx(0.2, abs=1e-6)
    assert figures["coarse_error_max_mv"] == pytest.approx(50.0, abs=1e-6)
    assert figures["release_delay_ns"] == pytest.approx(TICK / 2 * 1e9, abs=0.01)
    assert figures["strobe_lag_ns"] == pytest.approx(0.1 * TICK * 1e9, abs=0.01)


def test_one_level_off_is_seen():
    # 3 mV on one level of ten: the fit spreads it, the largest error stays near 3 mV
    figures, *_ = stage.report(waves(LEVELS, bump=(6, 3e-3)), VDD, 2, "stage")
    assert 2.0 < figures["residue_error_mv"] < 3.0


def test_gain_and_offset_are_removed():
    figures, *_ = stage.report(waves(LEVELS, gain=0.99, offset=0.004), VDD, 2, "stage")
    assert figures["residue_error_mv"] < 1e-6
    assert figures["fitted_gain"] == pytest.approx(3.96)
    assert figures["fitted_offset_mv"] == pytest.approx(4.0)


def test_gain_error_sign_and_size():
    levels = [c + d for c in (-0.25, 0.0, 0.25) for d in (-0.03, 0.03)] * 2
    low, *_ = stage.report(waves(levels, gain=0.995), VDD, 2, "gain")
    high, *_ = stage.report(waves(levels, gain=1.01), VDD, 2, "gain")
    assert low["gain_error_pct"] == pytest.approx(0.5)
    assert high["gain_error_pct"] == pytest.approx(1.0)


def test_missed_stop_is_counted():
    data = waves(LEVELS)
    data["stop"] = np.where(data["time"] > 5 * PERIOD, 0.0, data["stop"])
    figures, *_ = stage.report(data, VDD, 2, "stage")
    assert figures["zcd_missed"] == 7
    assert figures["zcd_delay_max_ns"] == pytest.approx(0.3 * TICK * 1e9, abs=0.01)


def test_no_stop_leaves_no_delay():
    data = waves(LEVELS)
    data["stop"] = np.zeros_like(data["time"])
    figures, *_ = stage.report(data, VDD, 2, "stage")
    assert figures["zcd_missed"] == 10
    assert "zcd_delay_max_ns" not in figures


def test_fit_needs_points():
    with pytest.raises(ValueError):
        stage.fit_residue([0.1, 0.2], [0, 0], [0.4, 0.8])


def test_too_few_conversions():
    with pytest.raises(SpiceDataError):
        stage.report(waves(LEVELS[:2]), VDD, 2, "stage")


def test_missing_file(tmp_path):
    assert stage.main(["stage", str(tmp_path / "none.txt"), "--vdd", "1.8"]) == 1


def test_garbled_file(tmp_path):
    path = tmp_path / "stage.txt"
    path.write_text("time " + " ".join(stage.COLUMNS) + "\n0 1 2\n")
    assert stage.main(["stage", str(path), "--vdd", "1.8"]) == 1


def test_no_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert stage.main(["stage", str(tmp_path / "none.txt")]) == 2


def test_ripple_ratio():
    data = waves([0.125] * 12)
    time = data["time"]
    ripple = 1e-3 * np.sin(2 * np.pi * 3.1e6 * time)
    phase = np.mod(time, PERIOD) / TICK
    coarse = (phase >= 9) & (phase < 11.6)
    # the coarse output carries five times the ripple of the settled residue
    shift = np.where(coarse, 5 * ripple, ripple)
    data["outp"] = data["outp"] + shift / 2
    data["outn"] = data["outn"] - shift / 2
    figures, *_ = stage.report(data, VDD, 2, "ripple")
    assert figures["rejection"] == pytest.approx(5.0, rel=0.05)
    assert 0.5 < figures["ripple_mv"] < 2.0


def test_ripple_flat_residue_fails():
    with pytest.raises(ValueError):
        stage.report(waves([0.125] * 12), VDD, 2, "ripple")


def ratio_error_residue(levels, excess):
    """Residue of a stage whose C2 is too large by the fraction excess."""
    vin = np.array(levels)
    decision = sum((vin > t).astype(int) for t in THRESHOLDS) - 3
    residue = (8 + 2 * excess) / (2 + 2 * excess) * vin - decision * 0.5 / (1 + excess)
    return vin, decision, residue


def test_even_levels_hide_a_ratio_error():
    # nine even levels over +-0.49 V see almost none of a 2% C2 error
    vin, decision, residue = ratio_error_residue(np.linspace(-0.49, 0.49, 9), 0.02)
    gain, *_ = stage.fit_residue(vin, decision, residue)
    assert abs(gain - 1) < 0.005


def test_gain_levels_see_a_ratio_error():
    # the gain bench's levels give the true gain, 8.04/2.04 = 3.941
    levels = [c + d for c in (-0.25, 0.0, 0.25) for d in (-0.03, 0.03)]
    vin, decision, residue = ratio_error_residue(levels, 0.02)
    gain, *_ = stage.fit_residue(vin, decision, residue)
    assert 4 * gain == pytest.approx(8.04 / 2.04, rel=1e-3)


# ------------------------------------------------------------------------------
# Error referred through a gain below one
# ------------------------------------------------------------------------------

def staircase_ideal(levels):
    vin = np.array(levels)
    decision = sum((vin > t).astype(int) for t in THRESHOLDS) - 3
    return vin, decision, 4 * vin - decision * 0.5


def test_flat_output_reads_the_whole_sawtooth():
    vin, decision, ideal = staircase_ideal(np.linspace(-0.5, 0.5, 33))
    gain, _, error = stage.fit_residue(vin, decision, np.full_like(vin, -1.1))
    assert abs(gain) < 1e-6
    assert np.max(np.abs(error)) == pytest.approx(0.5 + 1.1, abs=0.01)


def test_dead_stage_at_low_gain_fails():
    # the broken stage of the first cut: a gain of 0.37 and 2.07 mV left after the fit
    vin, decision, ideal = staircase_ideal(np.linspace(-0.5, 0.5, 33))
    bow = 2.07e-3 * np.cos(np.pi * vin / 0.5)
    gain, _, error = stage.fit_residue(vin, decision, 0.37 * ideal - 1.1 + bow)
    plain = np.max(np.abs(bow - np.mean(bow)))
    assert gain == pytest.approx(0.37, abs=0.01)
    assert np.max(np.abs(error)) > 2.5 * plain
    assert np.max(np.abs(error)) > 4e-3


def test_gain_above_one_keeps_the_plain_difference():
    vin, decision, ideal = staircase_ideal(np.linspace(-0.5, 0.5, 33))
    bump = np.where(np.arange(len(vin)) == 16, 3e-3, 0.0)
    for gain_true in (1.02, 0.98):
        gain, offset, error = stage.fit_residue(vin, decision, gain_true * ideal + bump)
        plain = gain_true * ideal + bump - (gain * ideal + offset)
        if gain >= 1:
            assert np.allclose(error, plain)
        else:
            assert np.allclose(error, plain / gain)
        assert np.max(np.abs(error)) >= np.max(np.abs(plain))


def test_kick_at_the_sampling_edge_stays_out_of_the_input():
    # a 5 mV kick on VINP within 0.3 ns of the fall of PHI1E, as the top-plate
    # switch gives when it opens, must not enter the input or the fit
    data = waves(LEVELS)
    phase = np.mod(data["time"], PERIOD) / TICK
    kick = (phase > 6 - 0.3e-9 / TICK) & (phase < 6 + 0.3e-9 / TICK)
    data["vinp"] = data["vinp"] + np.where(kick, 5e-3, 0.0)
    figures, records, _ = stage.report(data, VDD, 2, "stage")
    assert [r["vin"] for r in records] == pytest.approx(LEVELS[2:], abs=1e-9)
    assert figures["residue_error_mv"] < 1e-6


@pytest.mark.parametrize("order", [(4, 7), (7, 4)])
def test_opamp_excursion_and_vx_pick_the_worst_conversion(order):
    # at the residue instant one conversion leaves the plate 0.31 V low and
    # another VX 4 mV negative; the others sit 20 mV and +1 mV off
    data = waves(LEVELS)
    cycle = (data["time"] // PERIOD).astype(int)
    data["xn"] = np.where(cycle == order[0], 0.59, data["xn"])
    data["vxp"] = data["vxp"] - np.where(cycle == order[1], 0.014, 0.009)
    figures, *_ = stage.report(data, VDD, 2, "stage")
    assert figures["opamp_excursion_mv"] == pytest.approx(310.0, abs=1e-6)
    assert figures["vx_residue_mv"] == pytest.approx(-4.0, abs=1e-6)


def test_opamp_excursion_of_a_quiet_stage():
    figures, *_ = stage.report(waves(LEVELS), VDD, 2, "stage")
    assert figures["opamp_excursion_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["vx_residue_mv"] == pytest.approx(10.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Drift of the ripple record
# ------------------------------------------------------------------------------

RIPPLE_LEVELS = [0.125] * 35
RECORD = (len(RIPPLE_LEVELS) - 1) * PERIOD


def ripple_waves(drift):
    """Ripple record: 1 mV of the 3.1 MHz tone on the residue plus drift(t)."""
    instants = np.arange(len(RIPPLE_LEVELS)) * PERIOD + 15 * TICK
    shifts = 1e-3 * np.sin(2 * np.pi * 3.1e6 * instants) + drift(instants)
    return waves(RIPPLE_LEVELS, shifts=shifts), instants


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_of_a_settling_residue(sign):
    # 0.5 mV settling with 150 ns under a tone twice its size
    data, instants = ripple_waves(lambda t: sign * 0.5e-3 * np.exp(-t / 150e-9))
    figures, records, _ = stage.report(data, VDD, 3, "ripple")
    start, stop = instants[3], instants[-1]
    expected = 0.5 * (np.exp(-start / 150e-9) - np.exp(-stop / 150e-9))
    assert figures["drift_mv"] == pytest.approx(expected, rel=0.02)
    assert figures["drift_tau_ns"] == pytest.approx(150, rel=0.05)
    change, _ = stage.slow_drift([r["instant"] for r in records], [r["residue"] for r in records])
    assert np.sign(change) == -sign


def test_straight_drift_is_read_whole():
    # 0.4 mV over the whole record, of which the 31 conversions after the warm-up see 31/34
    data, _ = ripple_waves(lambda t: 0.4e-3 * t / RECORD)
    figures, *_ = stage.report(data, VDD, 3, "ripple")
    assert figures["drift_mv"] == pytest.approx(0.4 * 31 / 34, rel=0.03)


def test_tone_alone_has_no_drift():
    data, _ = ripple_waves(lambda t: 0 * t)
    figures, *_ = stage.report(data, VDD, 3, "ripple")
    assert figures["drift_mv"] < 1e-3
    assert figures["ripple_mv"] == pytest.approx(2.0, rel=0.05)


def test_drift_needs_a_record():
    with pytest.raises(ValueError):
        stage.slow_drift(np.arange(5) * PERIOD, np.zeros(5))


# ------------------------------------------------------------------------------
# Memory of the previous decision
# ------------------------------------------------------------------------------

MEMORY_LEVELS = [0.03, 0.03, 0.03, 0.5, 0.03, -0.5, 0.03, 0.03]


def memory_waves(after_top, after_bottom, slope=0.0):
    """The memory deck's sequence, the level moved by after_top after D = +3
    and after_bottom after D = -3, with a drift of slope volts per conversion."""
    shifts = slope * np.arange(len(MEMORY_LEVELS))
    shifts[4] += after_top
    shifts[6] += after_bottom
    return waves(MEMORY_LEVELS, shifts=shifts)


def test_memory_known_answer():
    # 0.25 mV per step of the previous decision: +0.75 mV after +3, -0.75 mV after -3
    figures, records, _ = stage.report(memory_waves(0.75e-3, -0.75e-3), VDD, 2, "memory")
    assert figures["memory_mv"] == pytest.approx(1.5, abs=1e-6)
    assert figures["memory_level_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["conversions"] == 6
    level, changes, _ = stage.memory(records)
    assert changes[3] == pytest.approx(0.75e-3, abs=1e-9)
    assert changes[-3] == pytest.approx(-0.75e-3, abs=1e-9)


def test_memory_drift_stays_out():
    figures, *_ = stage.report(memory_waves(0.75e-3, -0.75e-3, slope=0.1e-3), VDD, 2, "memory")
    assert figures["memory_mv"] == pytest.approx(1.5, abs=1e-6)
    assert figures["baseline_change_mv"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("after_top, after_bottom", [(0.4e-3, 0.0), (0.0, 0.4e-3),
                                                     (0.2e-3, 0.5e-3), (0.5e-3, 0.2e-3)])
def test_memory_takes_the_largest_change(after_top, after_bottom):
    figures, *_ = stage.report(memory_waves(after_top, after_bottom), VDD, 2, "memory")
    assert figures["memory_mv"] == pytest.approx(1e3 * max(after_top, after_bottom), abs=1e-6)


def test_memory_of_a_clean_stage():
    figures, *_ = stage.report(memory_waves(0.0, 0.0), VDD, 2, "memory")
    assert figures["memory_mv"] < 1e-6


def test_memory_needs_both_neighbours():
    with pytest.raises(ValueError):
        stage.report(waves([0.03] * 8), VDD, 2, "memory")
    with pytest.raises(ValueError):
        stage.report(waves([0.03, 0.03, 0.5, 0.03, -0.5, 0.03]), VDD, 2, "memory")


def test_memory_missing_file(tmp_path):
    assert stage.main(["memory", str(tmp_path / "none.txt"), "--vdd", "1.8"]) == 1


def test_memory_garbled_file(tmp_path):
    path = tmp_path / "memory.txt"
    path.write_text("time " + " ".join(stage.COLUMNS) + "\n0 1 2 x\n")
    assert stage.main(["memory", str(path), "--vdd", "1.8"]) == 1
