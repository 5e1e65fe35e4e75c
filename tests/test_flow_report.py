import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import flow_report  # noqa: E402

# The head of a report that flow/sar_ctrl.tcl wrote, with a hold miss typed in.
REPORT = """worst slack max 299.3552
worst slack min -0.0421
Startpoint: pd (input port clocked by clk)
Endpoint: d[5]$_DFFE_PP0P_ (recovery check against rising-edge clock clk)
Path Group: asynchronous
Path Type: max
"""


def slack_report(setup, hold):
    return f"worst slack max {setup}\nworst slack min {hold}\n"


def flow_folder(tmp_path, violations=0, slow=(299.3, 0.58), fast=(299.8, 0.11)):
    metrics = tmp_path / flow_report.METRICS
    metrics.parent.mkdir(parents=True)
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 17,
                                   flow_report.ROUTE_ERRORS: violations}))
    (tmp_path / "timing_slow.rpt").write_text(slack_report(*slow))
    (tmp_path / "timing_fast.rpt").write_text(slack_report(*fast))
    return tmp_path


def test_known_report_keeps_the_sign():
    assert flow_report.worst_slack(REPORT) == pytest.approx(-0.0421)


@pytest.mark.parametrize("setup, hold, worst", [(0.5, 0.2, 0.2), (0.2, 0.5, 0.2), (-1.5, 0.3, -1.5),
                                                (0.3, -1.5, -1.5)])
def test_worst_of_setup_and_hold_in_both_orders(setup, hold, worst):
    assert flow_report.worst_slack(slack_report(setup, hold)) == worst


@pytest.mark.parametrize("text", ["worst slack max 1.0\n", "worst slack min 1.0\n", "",
                                  slack_report("INF", 1.0), slack_report(1.0, "1.0.0"),
                                  slack_report(1.0, 2.0) + "Warning: There is 1 unconstrained endpoint.\n",
                                  slack_report(1.0, 2.0) + "worst slack min 3.0\n"])
def test_incomplete_or_garbled_report_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(text)


SYNCHRONISER = "Warning: There is 1 unconstrained endpoint.\n  start_sync[0]$_DFF_PP0_/D\n"


# Review E2: start's path into its first flip-flop is declared false, which STA lists as an
# unconstrained endpoint; any other endpoint still fails.
def test_synchroniser_input_is_the_one_unconstrained_endpoint():
    assert flow_report.worst_slack(slack_report(1.0, 2.0) + SYNCHRONISER) == 1.0


@pytest.mark.parametrize("tail", [
    "Warning: There is 1 unconstrained endpoint.\n  cycle[3]$_DFFE_PP1P_/D\n",
    "Warning: There are 2 unconstrained endpoints.\n  start_sync[0]$_DFF_PP0_/D\n  smp$_DFF_PP0_/D\n",
    "Warning: There are 2 unconstrained endpoints.\n  smp$_DFF_PP0_/D\n  start_sync[0]$_DFF_PP0_/D\n",
    "Warning: There are 2 unconstrained endpoints.\n  start_sync[0]$_DFF_PP0_/D\n",
    "Warning: There is 1 unconstrained endpoint.\n  start_sync[1]$_DFF_PP0_/D\n",
    SYNCHRONISER + "There are unconstrained endpoints.\n"])
def test_other_unconstrained_endpoints_fail(tail):
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(slack_report(1.0, 2.0) + tail)


def test_route_violations_read_the_final_count():
    assert flow_report.route_violations(json.dumps({flow_report.ROUTE_ERRORS: 3})) == 3


@pytest.mark.parametrize("text", ["", "{", json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
                                  json.dumps({flow_report.ROUTE_ERRORS: -1}),
                                  json.dumps({flow_report.ROUTE_ERRORS: "none"})])
def test_missing_or_garbled_route_count_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(text)


def test_command_prints_the_three_figures(tmp_path, capsys):
    work = flow_folder(tmp_path, violations=2, slow=(299.3, -0.25), fast=(-0.05, 0.11))
    assert flow_report.main([str(work)]) == 0
    assert capsys.readouterr().out.split("\n") == ["violations = 2", "slack_slow_ns = -0.25",
                                                   "slack_fast_ns = -0.05", ""]


def test_command_fails_without_a_corner_report(tmp_path, capsys):
    work = flow_folder(tmp_path)
    (work / "timing_fast.rpt").unlink()
    assert flow_report.main([str(work)]) == 1
    assert capsys.readouterr().out == ""


def test_command_fails_without_the_route_metrics(tmp_path, capsys):
    work = flow_folder(tmp_path)
    (work / flow_report.METRICS).unlink()
    assert flow_report.main([str(work)]) == 1
    assert capsys.readouterr().out == ""
