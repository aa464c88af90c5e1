# ==============================================================================
# stage_model.py : model agreement and SNDR benches of the stage
# ==============================================================================

import argparse
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import model_params, spectrum, stage
from measure.decks import DeckError
from measure.spice_data import SpiceDataError, read_wrdata

MODEL = Path("build/model/lysca_model")
SAMPLE_RATE = 20e6        # conversions per second
TONE_POINTS = 4096
TONE_AMPLITUDE = 0.5      # V, differential peak of a 1.0 V pp tone
BACK_END_BITS = 8
BACK_END_SCALE = 1.0      # V, differential full scale of the back end
STAGE_GAIN = 4.0
WARMUP = 2
NOISE_SEED = 1            # noise draw of runs without a mismatch sample


class BenchError(RuntimeError):
    """A model or transistor run failed or gave an unusable answer."""


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def run_model(params, inputs, folder, name, model=MODEL):
    """Run the compiled model on rows of (vinp, slope, curvature, vinn, slope,
    curvature), slopes in V/s. Returns decisions, sampled input, coarse
    output and residue of each row."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / f"{name}_params.txt"
    inputs_path = folder / f"{name}_inputs.txt"
    residues_path = folder / f"{name}_residues.txt"
    model_params.write(params, params_path)
    np.savetxt(inputs_path, np.asarray(inputs, dtype=float), fmt="%.12e")
    if not Path(model).is_file():
        raise BenchError(f"{model} is not built (make build)")
    result = subprocess.run([str(Path(model).resolve()), f"+params={params_path}",
                             f"+inputs={inputs_path}", f"+residues={residues_path}"],
                            capture_output=True, text=True)
    (folder / f"{name}_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return read_residues(residues_path, len(inputs))


def read_residues(path, rows):
    """Decision, sampled input, coarse output and residue of each conversion."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if table.shape != (rows, 4):
        raise BenchError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, expected {rows} of 4")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not finite")
    decisions = table[:, 0]
    if np.any(decisions != np.round(decisions)) or np.any(np.abs(decisions) > 3):
        raise BenchError(f"{path}: a decision is not an integer from -3 to 3")
    return decisions.astype(int), table[:, 1], table[:, 2], table[:, 3]


def largest_difference(model, transistor):
    """Largest |model - transistor| of two residue lists, in volts."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.size == 0:
        raise BenchError(f"{model.size} model residues against {transistor.size} of the stage")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise BenchError("a residue is not finite")
    return float(np.max(np.abs(model - transistor)))


def static_inputs(levels, common=0.9):
    levels = np.asarray(levels, dtype=float)
    zeros = np.zeros_like(levels)
    return np.column_stack([common + levels / 2, zeros, zeros, common - levels / 2, zeros, zeros])


# ------------------------------------------------------------------------------
# Transistor stage
# ------------------------------------------------------------------------------

def staircase():
    path = Path(__file__).resolve().parent.parent / "scripts" / "staircase.py"
    spec = importlib.util.spec_from_file_location("staircase", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def stage_levels(corner, vdd):
    """The stage at the model bench's levels: their inputs and the residue
    and decision of each conversion after the warm-up."""
    steps = staircase()
    values = steps.levels("model")
    end = steps.FIRST + len(values) * steps.PERIOD + 12.5
    body = [".include bench/include/stage_fixture.sp",
            ".include bench/include/sequencer_cosim.sp",
            ".param reset_release=10n",
            "XSEQ DVDD 0 RST_N SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE SCLSA SLATCH",
            "+ lysca_sequencer_cosim",
            "VAVDD AVDD_SRC 0 {vdd}"]
    body += steps.input_lines(values)
    body += ["RVINP VINP_SRC VINP 50",
             "RVINN VINN_SRC VINN 50",
             f".tran 100p {end:.1f}n 0 200p",
             ".include bench/include/residue_run.sp",
             ".end"]
    work, _ = corner.deck("stage", "model_levels", body=body)
    data = read_wrdata(work / "residue.txt", stage.COLUMNS)
    records = stage.conversions(data, vdd, WARMUP)
    levels = values[WARMUP:]
    if len(records) != len(levels):
        raise BenchError(f"the stage gave {len(records)} conversions for {len(levels)} levels")
    return (np.array(levels), np.array([r["decision"] for r in records]),
            np.array([r["residue"] for r in records]), np.array([r["coarse"] for r in records]))


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def agreement(corner, params, folder):
    levels, decisions, residues, coarse = stage_levels(corner, params["vdd"])

    # the transistor run is noiseless, so the model's noise draw is left out
    quiet = dict(params, noise_rms=0.0)
    model_decisions, _, model_coarse, model_residues = run_model(quiet, static_inputs(levels), folder, "agreement")
    for k, level in enumerate(levels):
        print(f"# level {1e3 * level:+8.1f} mV  D {decisions[k]:+d}/{model_decisions[k]:+d}"
              f"  stage {1e3 * residues[k]:+9.3f}  model {1e3 * model_residues[k]:+9.3f}"
              f"  coarse {1e3 * coarse[k]:+9.3f}/{1e3 * model_coarse[k]:+9.3f} mV")
    return {"agreement_mv": 1e3 * largest_difference(model_residues, residues),
            "decision_misses": int(np.sum(model_decisions != decisions)),
            "model_offset_mv": 1e3 * float(np.mean(model_residues - residues))}


def sndr(params, folder):
    cycles = spectrum.coherent_cycles(TONE_POINTS)
    value, slope, curve = spectrum.tone(TONE_POINTS, cycles, TONE_AMPLITUDE / 2)
    inputs = np.column_stack([0.9 + value, slope * SAMPLE_RATE, curve * SAMPLE_RATE ** 2,
                              0.9 - value, -slope * SAMPLE_RATE, -curve * SAMPLE_RATE ** 2])
    decisions, _, _, residues = run_model(params, inputs, folder, "tone")
    output = spectrum.reconstruct(decisions, residues, params["vref"], STAGE_GAIN,
                                  BACK_END_BITS, BACK_END_SCALE)
    return {"sndr_db": spectrum.sndr_db(output, cycles),
            "tone_mhz": cycles / TONE_POINTS * SAMPLE_RATE / 1e6,
            "residue_peak_mv": 1e3 * float(np.max(np.abs(residues)))}


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    seed = int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else NOISE_SEED
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
            float(os.environ["SIGNOFF_VDD"]), seed)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model agreement or SNDR at one corner")
    parser.add_argument("bench", choices=["agreement", "sndr"])
    args = parser.parse_args(argv)
    try:
        header, netlist, folder, vdd, seed = environment()
        corner = model_params.Corner(header, netlist, folder / "blocks")
        params = model_params.collect(corner, vdd, seed)
        for name in model_params.ORDER:
            print(f"# {name:18s} {params[name]:.6g}")
        if args.bench == "agreement":
            found = agreement(corner, params, folder)
        else:
            found = sndr(params, folder)
    except (BenchError, DeckError, model_params.ParameterError, SpiceDataError, ValueError) as error:
        print(f"stage_model: {error}", file=sys.stderr)
        return 1
    print(f"input_noise_uv = {1e6 * params['noise_rms']:.6g}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
