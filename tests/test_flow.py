import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def read(name):
    return (CASES / name).read_text()


# ROUTE VIOLATIONS

def test_route_takes_last_pass():
    assert flow.route_violations(read("flow_route_two_passes.log")) == 3


def test_route_unfinished_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(read("flow_route_unfinished.log"))


def test_route_empty_log_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("")


# SLACK

def test_slack_known_answer_keeps_sign():
    setup, hold = flow.corner_slacks(read("flow_sta_setup_worse.log"))
    assert setup == pytest.approx(-0.412)
    assert hold == pytest.approx(0.825)


def test_worst_slack_in_both_orders():
    setup, hold = flow.corner_slacks(read("flow_sta_setup_worse.log"))
    assert flow.worst_slack(setup, hold) == pytest.approx(-0.412)
    setup, hold = flow.corner_slacks(read("flow_sta_hold_worse.log"))
    assert flow.worst_slack(setup, hold) == pytest.approx(0.271)


@pytest.mark.parametrize("name", ["flow_sta_garbled.log", "flow_sta_unconstrained.log"])
def test_slack_bad_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(read(name))


def test_slack_missing_hold_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks("setup_slack_ns 8.3000\n")


# DERATE

def test_derate_known_answer():
    assert flow.derate_pct(read("flow_derate_5.sdc")) == pytest.approx(5.0)


def test_derate_takes_smaller_side_in_both_orders():
    assert flow.derate_pct(read("flow_derate_uneven.sdc")) == pytest.approx(3.0)
    swapped = "set_timing_derate -late 1.1\nset_timing_derate -early 0.97\n"
    assert flow.derate_pct(swapped) == pytest.approx(3.0)


def test_derate_one_side_fails():
    with pytest.raises(flow.FlowError):
        flow.derate_pct(read("flow_derate_late_only.sdc"))


# WHOLE BENCH

def test_missing_outputs_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path, CASES / "flow_derate_5.sdc")
