from pathlib import Path

import pytest

from flow import reports

CASES = Path(__file__).parent / "cases"


def case(name):
    return reports.read_report(CASES / name)


def test_clean_route_has_no_violation():
    assert reports.route_violations(case("flow_route_drc_clean.rpt")) == 0


def test_route_violations_counted():
    assert reports.route_violations(case("flow_route_drc_two.rpt")) == 2


def test_garbled_route_report_fails():
    with pytest.raises(reports.ReportError):
        reports.route_violations(case("flow_route_drc_garbled.rpt"))


def test_missing_report_fails():
    with pytest.raises(reports.ReportError):
        reports.read_report(CASES / "flow_no_such_report.rpt")


def test_slacks_of_each_corner():
    slacks = reports.corner_slacks(case("flow_timing_slow_first.rpt"))
    assert slacks == {"slow": {"setup": 79.59, "hold": 0.4512}, "fast": {"setup": 91.2, "hold": 0.21}}


def test_worst_slack_with_slow_listed_first():
    # setup is worst at slow, hold at fast
    slacks = reports.corner_slacks(case("flow_timing_slow_first.rpt"))
    assert reports.worst_slacks(slacks, ("slow", "fast")) == (79.59, 0.21)
    assert reports.worst_slacks(slacks, ("fast", "slow")) == (79.59, 0.21)


def test_worst_slack_with_fast_listed_first():
    # setup is worst (negative) at slow, hold at fast, with the report in the other order
    slacks = reports.corner_slacks(case("flow_timing_fast_first.rpt"))
    assert reports.worst_slacks(slacks, ("slow", "fast")) == (-3.25, 0.9)
    assert reports.worst_slacks(slacks, ("fast", "slow")) == (-3.25, 0.9)


def test_garbled_slack_fails():
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(case("flow_timing_garbled.rpt"))


def test_missing_corner_fails():
    slacks = reports.corner_slacks(case("flow_timing_one_corner.rpt"))
    with pytest.raises(reports.ReportError):
        reports.worst_slacks(slacks, ("slow", "fast"))


def test_empty_timing_report_fails():
    with pytest.raises(reports.ReportError):
        reports.corner_slacks("")


def test_total_power_in_microwatts():
    assert reports.total_power_uw(case("flow_power.rpt")) == pytest.approx(2.002, rel=1e-9)


def test_garbled_power_fails():
    with pytest.raises(reports.ReportError):
        reports.total_power_uw(case("flow_power_garbled.rpt"))


def test_power_report_without_total_fails():
    with pytest.raises(reports.ReportError):
        reports.total_power_uw("Group Internal Switching Leakage Total\n")


def test_activity_count():
    assert reports.conversion_count(case("flow_activity_vvp.log")) == 112


def test_unknown_activity_count_fails():
    with pytest.raises(reports.ReportError):
        reports.conversion_count(case("flow_activity_unknown.log"))


def test_activity_run_without_count_fails():
    with pytest.raises(reports.ReportError):
        reports.conversion_count("flow/power_tb.sv:60: no DONE within 20 ms\n")


def test_route_metric():
    assert reports.route_metric(case("flow_route_metrics.json")) == 0
    assert reports.route_metric('{"detailedroute__route__drc_errors": 4}') == 4


def test_route_metric_without_final_count_fails():
    with pytest.raises(reports.ReportError):
        reports.route_metric(case("flow_route_metrics_partial.json"))
    with pytest.raises(reports.ReportError):
        reports.route_metric("Error: no metrics")
