from pathlib import Path

import pytest

from elvquad import flow

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_slack_of_one_report():
    assert flow.slack_ns(read("flow_setup_slow.rpt")) == pytest.approx(0.3165921)


def test_worst_setup_is_the_slow_corner():
    slow, fast = read("flow_setup_slow.rpt"), read("flow_setup_fast.rpt")
    assert flow.worst_slack_ns([slow, fast]) == pytest.approx(0.3165921)
    assert flow.worst_slack_ns([fast, slow]) == pytest.approx(0.3165921)


def test_worst_hold_is_the_fast_corner():
    slow, fast = read("flow_hold_slow.rpt"), read("flow_hold_fast.rpt")
    assert flow.worst_slack_ns([slow, fast]) == pytest.approx(0.0213)
    assert flow.worst_slack_ns([fast, slow]) == pytest.approx(0.0213)


def test_negative_slack_stays_negative():
    violated = read("flow_setup_violated.rpt")
    assert flow.slack_ns(violated) == pytest.approx(-0.0825)
    assert flow.worst_slack_ns([read("flow_setup_fast.rpt"), violated]) == pytest.approx(-0.0825)


@pytest.mark.parametrize("text", ["", read("flow_garbled.rpt"), read("flow_setup_slow.rpt").replace(" time 1ps\n", "")])
def test_missing_or_garbled_report_raises(text):
    with pytest.raises(flow.ReportError):
        flow.slack_ns(text)


def test_no_reports_raise():
    with pytest.raises(flow.ReportError):
        flow.worst_slack_ns([])


def test_route_violations():
    assert flow.route_violations(read("flow_route.log")) == 3


def test_unfinished_route_raises():
    log = read("flow_route.log")
    with pytest.raises(flow.ReportError):
        flow.route_violations(log[:log.index("Complete detail routing")])
    with pytest.raises(flow.ReportError):
        flow.route_violations("")


def test_derate_read_back():
    assert flow.derate_pct(read("flow_derate.sdc")) == 5


def test_derate_on_cells_alone_raises():
    with pytest.raises(flow.ReportError):
        flow.derate_pct(read("flow_derate_cells_only.sdc"))
    with pytest.raises(flow.ReportError):
        flow.derate_pct(read("flow_derate.sdc").replace("set_timing_derate -late 1.0500\n", ""))
