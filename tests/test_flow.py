import pathlib

import pytest

from shodac import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def timing_report(setup, hold):
    return f"Startpoint: code[3]\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"


def test_known_route_log():
    assert flow.route_violations((CASES / "flow_route.log").read_text()) == 0


def test_last_router_iteration_counts():
    log = (CASES / "flow_route.log").read_text() + "[INFO DRT-0199]   Number of violations = 3.\n"
    assert flow.route_violations(log) == 3


def test_route_log_without_count_raises():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0194] Start detail routing.\n")


def test_garbled_route_count_raises():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0199]   Number of violations = many.\n")


def test_known_timing_report():
    worst, slacks = flow.worst_slack((CASES / "flow_sta_fast.log").read_text())
    assert slacks == {"setup": 6.266, "hold": 0.264}
    assert worst == 0.264


def test_worst_of_setup_and_hold_in_both_orders():
    assert flow.worst_slack(timing_report(0.5, 2.0))[0] == 0.5
    assert flow.worst_slack(timing_report(2.0, 0.5))[0] == 0.5
    assert flow.worst_slack(timing_report(-0.1, 3.0))[0] == -0.1
    assert flow.worst_slack(timing_report(3.0, -0.1))[0] == -0.1


@pytest.mark.parametrize("report", [
    "",
    "setup_slack_ns = 1.000\n",
    "hold_slack_ns = 1.000\n",
    timing_report("1.0", "nan ns"),
    timing_report("abc", "1.0"),
    timing_report("1e+30", "1.0"),
    timing_report("1.0", "1.0") + "hold_slack_ns = 0.5\n",
    "Warning 1650: 6_final.spef line 513, net _000_ not found.\n" + timing_report("1.0", "1.0"),
    "Error: cannot read file slow.lib.\n" + timing_report("1.0", "1.0"),
])
def test_missing_or_garbled_timing_report_raises(report):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(report)
