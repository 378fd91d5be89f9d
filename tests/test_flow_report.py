"""Tests of the flow's figures."""

from pathlib import Path

import pytest

from flow.report import route_violations, worst_slack

CASES = Path(__file__).parent / "cases"


def slack_log(slow_setup, fast_setup, slow_hold, fast_hold):
    return "\n".join([
        "OpenROAD banner",
        f"corner slow setup {slow_setup}",
        f"corner slow hold {slow_hold}",
        f"corner fast setup {fast_setup}",
        f"corner fast hold {fast_hold}",
    ])


def test_counts_listed_violations():
    assert route_violations((CASES / "flow_drc_two.rpt").read_text()) == 2


def test_empty_report_has_no_violation():
    assert route_violations("") == 0


def test_worst_setup_and_hold_either_order():
    assert worst_slack(slack_log(0.8, 2.5, 0.3, 0.05)) == (0.8, 0.05)
    assert worst_slack(slack_log(2.5, 0.8, 0.05, 0.3)) == (0.8, 0.05)


def test_negative_slack_is_kept_negative():
    setup, hold = worst_slack(slack_log(-0.2, 1.0, 0.1, 0.1))
    assert setup == -0.2


def test_missing_corner_fails():
    text = "corner slow setup 1.0\ncorner slow hold 0.2\ncorner fast setup 1.0\n"
    with pytest.raises(ValueError):
        worst_slack(text)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        worst_slack(slack_log("inf-ish", 1.0, 0.1, 0.1))
