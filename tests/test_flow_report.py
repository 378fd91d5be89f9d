"""Tests of the flow's figures."""

from pathlib import Path

import pytest

from flow.report import child_cpu_seconds, route_violations, worst_slack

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


def test_child_cpu_adds_user_and_system_of_the_children():
    text = "0m0.012s 0m0.004s\n2m30.500s 0m9.250s\n"
    assert child_cpu_seconds(text) == pytest.approx(159.75)


def test_child_cpu_ignores_the_shell_itself():
    assert child_cpu_seconds("5m0.000s 1m0.000s\n0m1.000s 0m2.000s\n") == pytest.approx(3.0)


def test_child_cpu_with_one_line_fails():
    with pytest.raises(ValueError):
        child_cpu_seconds("0m0.012s 0m0.004s\n")


def test_child_cpu_garbled_field_fails():
    with pytest.raises(ValueError):
        child_cpu_seconds("0m0.012s 0m0.004s\n2m30.5 0m9.250s\n")
