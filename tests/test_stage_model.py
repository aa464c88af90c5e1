# ==============================================================================
# test_stage_model.py : stage model in Icarus and Verilator, residue reader
# ==============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model_params, stage_model
from measure.stage_model import BenchError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/lysca_stage_model.sv", ROOT / "model/lysca_model_tb.sv"]

# an exact stage: no delay, no overshoot, settled fine phase, ideal thresholds
EXACT = {"vdd": 1.8, "vref": 0.5,
         "track_level_low": 0.65, "track_level_mid": 0.9, "track_level_high": 1.15,
         "track_delay_low": 0.0, "track_delay_mid": 0.0, "track_delay_high": 0.0,
         "threshold_0": -0.3125, "threshold_1": -0.1875, "threshold_2": -0.0625,
         "threshold_3": 0.0625, "threshold_4": 0.1875, "threshold_5": 0.3125,
         "strobe_skew": 0.0, "c1": 1.2e-12, "c2": 0.4e-12, "c_vx": 0.0,
         "c_cls": 1.2e-12, "c_ramp": 2.4e-12, "i0_p": 6e-4, "r_out_p": 2e5,
         "i0_n": 6e-4, "r_out_n": 2e5, "zcd_delay": 0.0, "opamp_gain": 1e12,
         "tau_closed": 1e-9, "window": 1e-8, "noise_rms": 0.0, "seed": 5}


@pytest.fixture(scope="module")
def simulators(tmp_path_factory):
    """Icarus and Verilator builds of the model testbench."""
    folder = tmp_path_factory.mktemp("model")
    for tool in ("iverilog", "vvp", "verilator"):
        assert shutil.which(tool), f"{tool} is not installed"
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp")] + [str(s) for s in SOURCES],
                   check=True, capture_output=True)
    built = ROOT / stage_model.MODEL
    if not built.is_file():
        subprocess.run(["verilator", "--binary", "-Wno-fatal", "-Wno-BLKSEQ", "--top-module", "lysca_model_tb",
                        "--Mdir", str(folder / "obj"), "-o", str(folder / "lysca_model")]
                       + [str(s) for s in SOURCES], check=True, capture_output=True)
        built = folder / "lysca_model"
    return {"icarus": ["vvp", "-n", str(folder / "tb.vvp")], "verilator": [str(built)]}


def simulate(command, params, inputs, folder):
    folder.mkdir(parents=True, exist_ok=True)
    model_params.write(params, folder / "p.txt")
    np.savetxt(folder / "in.txt", np.asarray(inputs, dtype=float))
    result = subprocess.run(command + [f"+params={folder / 'p.txt'}", f"+inputs={folder / 'in.txt'}",
                                       f"+residues={folder / 'out.txt'}"], capture_output=True, text=True)
    return result, folder / "out.txt"


def both(simulators, params, inputs, tmp_path):
    tables = []
    for name, command in simulators.items():
        result, out = simulate(command, params, inputs, tmp_path / name)
        assert result.returncode == 0, result.stdout + result.stderr
        tables.append(stage_model.read_residues(out, len(inputs)))
    for first, second in zip(*tables):
        assert np.array_equal(first, second)
    return tables[0]


LEVELS = [-0.5, -0.23, -0.145, 0.02, 0.27, 0.5]


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def test_exact_stage(simulators, tmp_path):
    decisions, sampled, coarse, residues = both(simulators, EXACT, stage_model.static_inputs(LEVELS), tmp_path)
    assert list(decisions) == [-3, -2, -1, 0, 2, 3]
    assert residues == pytest.approx(4 * np.array(LEVELS) - decisions * 0.5, abs=1e-9)


def test_overshoot_and_fine_phase(simulators, tmp_path):
    # at 0 V both sides travel 0.9 V from their rails: 2 (0.6 mA - 4.5 uA)
    # over 2.4 pF for 0.4 ns is 198.0 mV of overshoot; beta = 0.25, gamma =
    # 0.5, A = 800 makes A K = 100, and e^-5 of the rest is left
    params = dict(EXACT, zcd_delay=0.4e-9, opamp_gain=800.0, tau_closed=2e-9)
    _, _, coarse, residues = both(simulators, params, stage_model.static_inputs([0.02]), tmp_path)
    overshoot = 0.4e-9 / 2.4e-12 * 2 * (6e-4 - (1.8 + 0.08) / 2 / 2e5)
    left = 1 / 101 + 100 / 101 * math.exp(-5)
    assert coarse[0] - 0.08 == pytest.approx(overshoot, rel=1e-9)
    assert residues[0] - 0.08 == pytest.approx(overshoot * left, rel=1e-9)


def test_tracking_delay_and_strobe(simulators, tmp_path):
    # 1 V/us on each side; the plates hold the input 100 ps late at the low
    # level and 300 ps late at the high one, the strobe reads it 2 ns after
    params = dict(EXACT, track_delay_low=100e-12, track_delay_mid=200e-12,
                  track_delay_high=300e-12, strobe_skew=2e-9, threshold_3=0.0202)
    inputs = [[1.15, 1e6, 0.0, 0.65, -1e6, 0.0]]
    decisions, sampled, _, _ = both(simulators, params, inputs, tmp_path)
    assert sampled[0] == pytest.approx(0.5 - 300e-12 * 1e6 - 100e-12 * 1e6, abs=1e-12)
    inputs = [[0.91, 1e6, 0.0, 0.89, -1e6, 0.0]]
    decisions, _, _, _ = both(simulators, params, inputs, tmp_path)
    assert decisions[0] == 1


def test_noise_is_seeded(simulators, tmp_path):
    params = dict(EXACT, noise_rms=1e-3)
    inputs = stage_model.static_inputs([0.02] * 400)
    _, _, _, first = both(simulators, params, inputs, tmp_path / "a")
    _, _, _, again = both(simulators, params, inputs, tmp_path / "b")
    _, _, _, other = both(simulators, dict(params, seed=6), inputs, tmp_path / "c")
    noise = first - 0.08
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.std(noise) == pytest.approx(4e-3, rel=0.1)
    assert abs(np.mean(noise)) < 1e-3


def test_parameter_out_of_place_fails(simulators, tmp_path):
    for command in simulators.values():
        model_params.write(EXACT, tmp_path / "p.txt")
        text = (tmp_path / "p.txt").read_text().replace("zcd_delay", "td")
        (tmp_path / "p.txt").write_text(text)
        np.savetxt(tmp_path / "in.txt", stage_model.static_inputs([0.0]))
        result = subprocess.run(command + [f"+params={tmp_path / 'p.txt'}", f"+inputs={tmp_path / 'in.txt'}",
                                           f"+residues={tmp_path / 'out.txt'}"], capture_output=True, text=True)
        assert result.returncode != 0


# ------------------------------------------------------------------------------
# Residue reader
# ------------------------------------------------------------------------------

def test_reader_refuses_garbled_tables(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("1 0.1 0.2 0.3\n")
    with pytest.raises(BenchError):
        stage_model.read_residues(path, 2)
    path.write_text("1 0.1 0.2 nan\n")
    with pytest.raises(BenchError):
        stage_model.read_residues(path, 1)
    path.write_text("4 0.1 0.2 0.3\n")
    with pytest.raises(BenchError):
        stage_model.read_residues(path, 1)
    path.write_text("1 0.1 zero 0.3\n")
    with pytest.raises(BenchError):
        stage_model.read_residues(path, 1)
    with pytest.raises(BenchError):
        stage_model.read_residues(tmp_path / "none.txt", 1)


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def test_largest_difference_in_both_orders():
    model = [0.100, -0.200, 0.300]
    transistor = [0.1004, -0.2030, 0.3001]
    assert stage_model.largest_difference(model, transistor) == pytest.approx(3e-3)
    assert stage_model.largest_difference(model[::-1], transistor[::-1]) == pytest.approx(3e-3)
    assert stage_model.largest_difference(transistor, model) == pytest.approx(3e-3)


def test_largest_difference_refuses_garbled_runs():
    with pytest.raises(BenchError):
        stage_model.largest_difference([0.1, 0.2], [0.1])
    with pytest.raises(BenchError):
        stage_model.largest_difference([], [])
    with pytest.raises(BenchError):
        stage_model.largest_difference([0.1, np.nan], [0.1, 0.2])


def test_model_levels_keep_clear_of_thresholds():
    steps = stage_model.staircase()
    values = steps.levels("model")
    assert len(values) == 9 + stage_model.WARMUP
    assert min(values) == -0.5 and max(values) == 0.5
    inner = [v for v in values if abs(v) < 0.5]
    assert min(abs(v - t) for v in inner for t in steps.THRESHOLDS) >= 0.0425 - 1e-12
