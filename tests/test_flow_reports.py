# ==============================================================================
# test_flow_reports.py : slack and route figures from flow reports
# ==============================================================================

import json

import pytest

from measure import flow_reports
from measure.flow_reports import FlowReportError, figures

DRC_REPORT = """violation type: Short
\tsrcs: net12 net14
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net3 PIN/VPWR
\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met2
"""


def write_run(folder, setup=0.42, hold=0.17, drc=0, antenna=0, report=""):
    logs, reports = folder / "logs", folder / "reports"
    logs.mkdir()
    reports.mkdir()
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold, "finish__timing__setup__tns": 0}))
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors__iter:0": 7, "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna}))
    (reports / "5_route_drc.rpt").write_text(report)
    return logs, reports


def test_clean_run(tmp_path):
    found = figures(*write_run(tmp_path, setup=0.42, hold=0.17))
    assert found == {"setup_slack_ns": 0.42, "hold_slack_ns": 0.17, "route_violations": 0}


def test_negative_slack_keeps_its_sign(tmp_path):
    found = figures(*write_run(tmp_path, setup=-1.1, hold=-0.05))
    assert found["setup_slack_ns"] == -1.1
    assert found["hold_slack_ns"] == -0.05


def test_violations_worst_of_metric_and_report(tmp_path):
    (tmp_path / "a").mkdir()
    assert figures(*write_run(tmp_path / "a", drc=0, report=DRC_REPORT))["route_violations"] == 2
    (tmp_path / "b").mkdir()
    assert figures(*write_run(tmp_path / "b", drc=5, report=DRC_REPORT))["route_violations"] == 5
    (tmp_path / "c").mkdir()
    assert figures(*write_run(tmp_path / "c", drc=1, antenna=3))["route_violations"] == 4


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json"])
def test_missing_metrics_fail(tmp_path, name):
    logs, reports = write_run(tmp_path)
    (logs / name).unlink()
    with pytest.raises(FlowReportError, match="no such file"):
        figures(logs, reports)


def test_missing_drc_report_fails(tmp_path):
    logs, reports = write_run(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(FlowReportError, match="no such file"):
        figures(logs, reports)


@pytest.mark.parametrize("text, message", [
    ("{broken", "Expecting"),
    ('{"finish__timing__hold__ws": 0.1}', "no finish__timing__setup__ws"),
    ('{"finish__timing__setup__ws": "N/A", "finish__timing__hold__ws": 0.1}', "not a number"),
    ('{"finish__timing__setup__ws": NaN, "finish__timing__hold__ws": 0.1}', "not a number"),
])
def test_garbled_metrics_fail(tmp_path, text, message):
    logs, reports = write_run(tmp_path)
    (logs / "6_report.json").write_text(text)
    with pytest.raises(FlowReportError, match=message):
        figures(logs, reports)


def test_garbled_drc_report_fails(tmp_path):
    logs, reports = write_run(tmp_path, report="something went wrong\n")
    with pytest.raises(FlowReportError, match="lists no violation"):
        figures(logs, reports)


def test_cli(tmp_path, capsys):
    logs, reports = write_run(tmp_path, setup=0.5, hold=0.25)
    assert flow_reports.main([str(logs), str(reports)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.5", "hold_slack_ns = 0.25", "route_violations = 0"]
    assert flow_reports.main([str(tmp_path / "none"), str(reports)]) == 1
