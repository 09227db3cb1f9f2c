"""Tests of the flow bench's report reading"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from flow_bench import (FlowError, check_against_metric, read_corner_slacks,  # noqa: E402
                        read_metric, read_period, read_route_violations, worst_slack)

CASES = Path(__file__).resolve().parent / "cases"


def report(lines):
    return "".join(f"worst_slack {corner} {check} {value}\n" for corner, check, value in lines)


def test_known_report():
    slacks = read_corner_slacks((CASES / "flow_6_report_tail.log").read_text())
    assert slacks[("slow", "setup")] == pytest.approx(4.9989)
    assert worst_slack(slacks, "setup") == pytest.approx(4.9989)
    assert worst_slack(slacks, "hold") == pytest.approx(0.1629)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    values = {"slow": ("-0.2500", "0.4000"), "fast": ("1.7500", "-0.0300")}
    lines = []
    for corner in order:
        setup, hold = values[corner]
        lines += [(corner, "setup", setup), (corner, "hold", hold)]
    slacks = read_corner_slacks(report(lines))
    assert worst_slack(slacks, "setup") == pytest.approx(-0.25)
    assert worst_slack(slacks, "hold") == pytest.approx(-0.03)


def test_missing_corner_fails():
    text = report([("slow", "setup", "1.0"), ("slow", "hold", "0.2"), ("fast", "setup", "2.0")])
    with pytest.raises(FlowError, match="hold slack of fast missing"):
        read_corner_slacks(text)


@pytest.mark.parametrize("value, message", [("nan", "nothing timed"), ("1e+30", "nothing timed"),
                                            ("4.99.8", "is '4.99.8'")])
def test_garbled_slack_fails(value, message):
    text = report([("slow", "setup", value), ("slow", "hold", "0.2"),
                   ("fast", "setup", "2.0"), ("fast", "hold", "0.1")])
    with pytest.raises(FlowError, match=message):
        read_corner_slacks(text)


def test_repeated_slack_fails():
    text = report([("slow", "setup", "1.0"), ("slow", "setup", "1.1")])
    with pytest.raises(FlowError, match="printed twice"):
        read_corner_slacks(text)


def test_metric_disagreement_fails():
    check_against_metric(4.9989, 4.99894, "setup")
    with pytest.raises(FlowError, match="differs"):
        check_against_metric(4.9989, 5.2, "setup")


def test_period_read():
    assert read_period((CASES / "flow_final_sdc_one_clock.sdc").read_text()) == pytest.approx(10.417)


@pytest.mark.parametrize("text", ["current_design sulcus_sinc3\n",
                                  "create_clock -name a -period 5 [get_ports a]\n"
                                  "create_clock -name b -period 7 [get_ports b]\n"])
def test_period_needs_one_clock(text):
    with pytest.raises(FlowError, match="clocks, expected 1"):
        read_period(text)


def test_route_violations_read():
    metrics = (CASES / "flow_route_two.json").read_text()
    assert read_route_violations(metrics, (CASES / "flow_route_two.rpt").read_text()) == 2
    assert read_route_violations(metrics.replace(": 2,", ": 0,"), "") == 0


def test_route_report_disagreement_fails():
    with pytest.raises(FlowError, match="metric gives 2 violations, its report 0"):
        read_route_violations((CASES / "flow_route_two.json").read_text(), "")


@pytest.mark.parametrize("text, message", [('{"detailedroute__route__net": 10}', "missing"),
                                           ('{"detailedroute__route__drc_errors": "N/A"}', "is 'N/A'"),
                                           ('{"detailedroute__route__drc', "no JSON")])
def test_bad_route_metrics_fail(text, message):
    with pytest.raises(FlowError, match=message):
        read_route_violations(text, "")


def test_metric_read():
    assert read_metric('{"finish__timing__hold__ws": 0.16292}', "finish__timing__hold__ws") == 0.16292
