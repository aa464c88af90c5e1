#!/usr/bin/env python3
# ==============================================================================
# run_logic.py : cocotb bench and Icarus reset test of the sequencer
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "lysca_sequencer.sv"
GATES = ROOT / "build" / "synth" / "lysca_sequencer.v"
BENCH = ROOT / "tests" / "logic"
OUT = ROOT / "build" / "logic"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")


class CannotRun(RuntimeError):
    """A bench could not be built or run, or left no result."""


# ------------------------------------------------------------------------------
# cocotb bench
# ------------------------------------------------------------------------------

def cocotb_failures():
    """Run the cocotb tests on Icarus; return (tests, failed)."""
    try:
        from cocotb_tools.runner import get_results, get_runner
    except ImportError as error:
        raise CannotRun(f"cocotb is not installed: {error}") from None

    build = OUT / "cocotb"
    results = build / "results.xml"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="lysca_sequencer", build_dir=build, always=True,
                     timescale=("1ps", "1fs"), build_args=["-g2012"], log_file=build / "build.log")
        runner.test(hdl_toplevel="lysca_sequencer", test_module="sequencer_bench", test_dir=BENCH,
                    build_dir=build, results_xml=str(results), log_file=build / "test.log")
    except (SystemExit, Exception) as error:
        raise CannotRun(f"cocotb run failed ({error}); see {build}") from None
    if not results.is_file():
        raise CannotRun(f"cocotb wrote no {results}")
    tests, failed = get_results(results)
    if tests == 0:
        raise CannotRun("cocotb ran no test")
    return tests, failed


# ------------------------------------------------------------------------------
# Icarus reset test
# ------------------------------------------------------------------------------

def parse_reset_log(text):
    """Return (checks, unknowns) from the reset bench's output."""
    found = {}
    for name in ("reset_checks", "reset_unknowns"):
        values = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
        if len(values) != 1:
            raise CannotRun(f"the reset bench printed {name} {len(values)} times")
        found[name] = int(values[0])
    if found["reset_checks"] == 0:
        raise CannotRun("the reset bench made no check")
    return found["reset_checks"], found["reset_unknowns"]


def reset_unknowns(label, sources, defines=()):
    folder = OUT / f"reset_{label}"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    compile_command = ["iverilog", "-g2012", *defines, "-s", "sequencer_reset_tb", "-o", str(image),
                       str(BENCH / "sequencer_reset_tb.sv"), *map(str, sources)]
    for command, log in ((compile_command, "compile.log"), (["vvp", "-n", str(image)], "run.log")):
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
        (folder / log).write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise CannotRun(f"{command[0]} failed on the {label} reset bench; see {folder / log}")
    return parse_reset_log(done.stdout)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench and reset test of the sequencer.")
    parser.add_argument("--check", action="store_true", help="also exit non-zero on a failure or an unknown")
    arguments = parser.parse_args(argv)

    try:
        if not GATES.is_file():
            raise CannotRun(f"{GATES} is missing; run make synth")
        tests, failed = cocotb_failures()
        rtl_checks, rtl_unknowns = reset_unknowns("rtl", [RTL])
        gate_checks, gate_unknowns = reset_unknowns(
            "gates", [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", GATES],
            ["-DFUNCTIONAL", "-DUNIT_DELAY="])
    except CannotRun as error:
        print(f"run_logic: {error}", file=sys.stderr)
        return 1

    print(f"cocotb: {tests} tests, {failed} failed")
    print(f"reset bench: RTL {rtl_unknowns} unknown in {rtl_checks} checks, "
          f"gates {gate_unknowns} unknown in {gate_checks} checks")
    print(f"failures = {failed}")
    print(f"reset_unknowns = {rtl_unknowns + gate_unknowns}")
    return 1 if arguments.check and (failed or rtl_unknowns or gate_unknowns) else 0


if __name__ == "__main__":
    sys.exit(main())
