#!/usr/bin/env python3
# ==============================================================================
# run_flow.py : sequencer through the OpenROAD flow on sky130hd
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.flow_reports import FlowReportError, figures  # noqa: E402

WORK = ROOT / "build" / "flow"
RESULTS = "sky130hd/lysca_sequencer/base"


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    # Two cores at most, since other runs share the machine.
    cores = min(os.cpu_count() or 1, 2)
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # Yosys's abc hangs where TMPDIR is long or TERM is dumb.
    environment = dict(os.environ, TMPDIR="/tmp", TERM="xterm", NUM_CORES=str(cores))
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={cores}"]
    with open(WORK / "make.log", "w") as log:
        done = subprocess.run(command, cwd=WORK, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        print(f"run_flow: the flow stopped with code {done.returncode}; see {WORK / 'make.log'}", file=sys.stderr)
        return 1

    try:
        found = figures(WORK / "logs" / RESULTS, WORK / "reports" / RESULTS)
    except FlowReportError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
