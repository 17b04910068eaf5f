import shutil
from pathlib import Path

import pytest

from rowtick import flow_report
from rowtick.flow_report import FlowReportError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def lay_out_run(work, corner_case="corner_slack_met.rpt", route_case="route_clean.log",
                output_case="output_delay.rpt"):
    # the flow's folders as run.sh leaves them
    reports = work / "reports" / flow_report.PLATFORM_PATH
    logs = work / "logs" / flow_report.PLATFORM_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if corner_case:
        shutil.copy(CASES / corner_case, reports / flow_report.CORNER_REPORT)
    if route_case:
        shutil.copy(CASES / route_case, logs / flow_report.ROUTE_LOG)
    if output_case:
        shutil.copy(CASES / output_case, reports / flow_report.OUTPUT_REPORT)


def test_known_slacks_take_setup_from_slow_and_hold_from_fast():
    assert flow_report.worst_slacks(case("corner_slack_met.rpt")) == (0.1683, 0.0952)


def test_negative_slacks_keep_their_sign_and_come_from_the_other_corners():
    assert flow_report.worst_slacks(case("corner_slack_negative.rpt")) == (-0.4312, -0.0470)


def test_corner_order_does_not_change_the_worst():
    lines = case("corner_slack_negative.rpt").splitlines()
    swapped = "\n".join(lines[2:] + lines[:2])
    assert flow_report.worst_slacks(swapped) == (-0.4312, -0.0470)


@pytest.mark.parametrize("name", ["corner_slack_garbled.rpt", "corner_slack_one_corner.rpt",
                                  "corner_slack_no_path.rpt", "corner_slack_twice.rpt"])
def test_unreadable_or_incomplete_slack_report_fails(name):
    with pytest.raises(FlowReportError):
        flow_report.worst_slacks(case(name))


def test_empty_slack_report_fails():
    with pytest.raises(FlowReportError):
        flow_report.worst_slacks("")


def test_violations_after_the_last_iteration():
    assert flow_report.route_violations(case("route_clean.log")) == 0


def test_violations_left_are_counted_before_the_end_of_routing():
    assert flow_report.route_violations(case("route_left.log")) == 2


@pytest.mark.parametrize("name", ["route_unfinished.log", "route_garbled.log"])
def test_unfinished_or_garbled_route_log_fails(name):
    with pytest.raises(FlowReportError):
        flow_report.route_violations(case(name))


def test_output_delays_take_the_latest_from_slow_and_the_earliest_from_fast():
    assert flow_report.output_delays(case("output_delay.rpt")) == (1.2068, 0.3425)


def test_output_delays_come_from_whichever_corner_holds_them():
    assert flow_report.output_delays(case("output_delay_swapped.rpt")) == (1.31, 0.25)


@pytest.mark.parametrize("name", ["output_delay_no_path.rpt", "output_delay_one_corner.rpt",
                                  "corner_slack_met.rpt"])
def test_unreadable_or_incomplete_output_report_fails(name):
    with pytest.raises(FlowReportError):
        flow_report.output_delays(case(name))


def test_bench_prints_its_five_figures(tmp_path, capsys):
    lay_out_run(tmp_path, "corner_slack_negative.rpt", "route_left.log")
    assert flow_report.main(["flow_report", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = -0.4312", "hold_slack_ns = -0.0470", "route_violations = 2",
        "output_latest_ns = 1.2068", "output_earliest_ns = 0.3425"]


@pytest.mark.parametrize("corner_case, route_case, output_case", [
    (None, "route_clean.log", "output_delay.rpt"),
    ("corner_slack_met.rpt", None, "output_delay.rpt"),
    ("corner_slack_met.rpt", "route_clean.log", None),
    ("corner_slack_garbled.rpt", "route_clean.log", "output_delay.rpt"),
    ("corner_slack_met.rpt", "route_unfinished.log", "output_delay.rpt"),
    ("corner_slack_met.rpt", "route_clean.log", "output_delay_no_path.rpt"),
])
def test_bench_fails_without_printing_a_figure(tmp_path, capsys, corner_case, route_case, output_case):
    lay_out_run(tmp_path, corner_case, route_case, output_case)
    assert flow_report.main(["flow_report", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
