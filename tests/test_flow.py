from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).with_name("cases")


def text(name):
    return (CASES / name).read_text()


def test_setup_slack_is_read_with_its_sign():
    assert flow.worst_slack(text("flow_setup.rpt"), "max") == pytest.approx(23.233)
    assert flow.worst_slack("worst slack min -0.042\n", "min") == pytest.approx(-0.042)


def test_worst_of_two_slacks_in_either_order():
    assert flow.worst_slack("worst slack max 1.5\nworst slack max -0.25\n", "max") == -0.25
    assert flow.worst_slack("worst slack max -0.25\nworst slack max 1.5\n", "max") == -0.25


def test_missing_or_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="no worst min slack"):
        flow.worst_slack(text("flow_setup.rpt"), "min")
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.worst_slack("worst slack max INF?\n", "max")


def test_violations_are_those_of_the_last_pass():
    assert flow.route_violations(text("flow_route.log")) == 3


def test_unfinished_routing_fails():
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.route_violations(text("flow_route_unfinished.log"))
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_power_per_column():
    report = text("flow_power.rpt")
    assert flow.total_power(report) == pytest.approx(63e-6)
    assert flow.columns(report) == 32
    assert flow.total_power(report) / flow.columns(report) * 1e6 == pytest.approx(1.96875)


def test_power_that_does_not_add_up_fails():
    report = text("flow_power.rpt").replace("6.300000000e-05 100.0%", "1.260000000e-04 100.0%")
    with pytest.raises(flow.FlowError, match="does not add up"):
        flow.total_power(report)


def test_missing_power_rows_fail():
    with pytest.raises(flow.FlowError, match="0 total rows"):
        flow.total_power(text("flow_setup.rpt"))
    with pytest.raises(flow.FlowError, match="no column count"):
        flow.columns(text("flow_setup.rpt"))


def test_annotation_counts():
    found = flow.annotation(text("flow_power.rpt"))
    assert found == {"register_clock": (724, 704, 20), "register_output": (724, 723, 0),
                     "gate_clock": (70, 70, 0), "vcd": 6570}


def test_defaulted_clock_pins_fail():
    with pytest.raises(flow.FlowError, match="register_clock: 14 of 724 pins defaulted"):
        flow.annotation(text("flow_power_defaulted_clock.rpt"))
    with pytest.raises(flow.FlowError, match="annotation lines"):
        flow.annotation(text("flow_setup.rpt"))


def test_missing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read(CASES / "flow_nothing_here.rpt")
