# ==============================================================================
# flow_reports.py : slack and route figures from OpenROAD flow reports
# ==============================================================================

import json
import math
import re
import sys
from pathlib import Path


class FlowReportError(ValueError):
    """A flow report is missing, empty or garbled."""


def metric(path, key):
    """One number from a stage's metrics file (logs/.../N_stage.json)."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: {error}") from None
    if not isinstance(data, dict) or key not in data:
        raise FlowReportError(f"{path}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def drc_violations(path):
    """Violations listed in a detailed router's DRC report; an empty report lists none."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    count = len(re.findall(r"(?m)^\s*violation type:", text))
    if text.strip() and not count:
        raise FlowReportError(f"{path}: text that lists no violation")
    return count


def figures(logs, reports):
    """Worst setup and hold slack (ns) over the flow's corners, and violations left after routing."""
    logs, reports = Path(logs), Path(reports)
    finish = logs / "6_report.json"
    route = logs / "5_2_route.json"
    listed = drc_violations(reports / "5_route_drc.rpt")
    errors = metric(route, "detailedroute__route__drc_errors")
    antenna = metric(route, "detailedroute__antenna__violating__nets")
    return {
        "setup_slack_ns": metric(finish, "finish__timing__setup__ws"),
        "hold_slack_ns": metric(finish, "finish__timing__hold__ws"),
        "route_violations": int(max(errors, listed) + antenna),
    }


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 2:
        print("usage: python3 -m measure.flow_reports LOGS REPORTS", file=sys.stderr)
        return 2
    try:
        found = figures(*arguments)
    except FlowReportError as error:
        print(f"flow_reports: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
