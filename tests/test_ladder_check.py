"""Gate bias ladder check"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/checks"))

import ladder  # noqa: E402
import measure  # noqa: E402
import run  # noqa: E402


def op_log(vgates, supply_ua=5.0, replica=0.70, skip=None):
    """DC deck log text with one operating point a code."""
    lines = ["Circuit: * gate bias codes at their operating points"]
    for code, vgate in enumerate(vgates):
        if code == skip:
            continue
        lines += [f"ladder code {code}", f"v(vgate) = {vgate:.6e}", f"v(iref) = {replica:.6e}",
                  f"i(vgb) = {-(supply_ua - 2.0) * 1e-6:.6e}", f"i(vsense) = {2.0e-6:.6e}"]
    return "\n".join(lines)


def walk_wave(levels, tau, dwell=ladder.DWELL):
    """vgate of a walk whose code levels each settle exponentially with time constant tau."""
    codes = ladder.walk_codes()
    edges = [ladder.T_START + index * dwell for index in range(1, len(codes))]
    time = np.arange(0.0, edges[-1] + dwell, 0.1e-9)
    vgate = np.full_like(time, levels[codes[0]])
    for index, edge in enumerate(edges):
        after = time >= edge
        start = vgate[np.searchsorted(time, edge) - 1]
        vgate[after] = levels[codes[index + 1]] + (start - levels[codes[index + 1]]) * np.exp(-(time[after] - edge) / tau)
    return time, vgate, codes, edges, levels


# Codes and bits

def test_walk_visits_every_step_both_ways():
    codes = ladder.walk_codes()
    steps = list(zip(codes, codes[1:]))
    assert codes[0] == ladder.STARTUP_CODE and codes[-1] == ladder.STARTUP_CODE
    for code in range(ladder.STARTUP_CODE):
        assert (code + 1, code) in steps and (code, code + 1) in steps
    assert all(abs(a - b) == 1 for a, b in steps)


def test_bits_most_significant_first():
    assert ladder.code_bits(8) == [1, 0, 0, 0]
    assert ladder.code_bits(1) == [0, 0, 0, 1]
    assert ladder.bit_levels(6, 1.2) == [0.0, 1.2, 1.2, 0.0]
    with pytest.raises(run.CheckError):
        ladder.code_bits(16)


# Operating points

def test_parse_reads_every_code():
    vgates = [0.45 + 0.04 * code for code in range(16)]
    points = ladder.parse_codes(op_log(vgates, supply_ua=5.5))
    assert points[3]["vgate"] == pytest.approx(0.57)
    assert points[15]["supply_ua"] == pytest.approx(5.5)
    assert points[0]["replica"] == pytest.approx(0.70)


def test_parse_refuses_missing_code_and_garbled_log():
    vgates = [0.45 + 0.04 * code for code in range(16)]
    with pytest.raises(run.CheckError):
        ladder.parse_codes(op_log(vgates, skip=9))
    with pytest.raises(run.CheckError):
        ladder.parse_codes("ladder code 0\nv(vgate) = nonsense\n")
    with pytest.raises(run.CheckError):
        ladder.parse_codes("")


# Settling

def test_settle_of_exponential_steps():
    levels = [0.45 + 0.04 * code for code in range(16)]
    steps = ladder.step_settling(*walk_wave(levels, 10e-9))
    assert len(steps) == 30
    for step in steps:
        print(f"step {step['from']} to {step['to']}: {step['size_v'] * 1e3:.1f} mV in {step['settle_s'] * 1e9:.2f} ns")
        assert step["size_v"] == pytest.approx(0.04 * (step["to"] - step["from"]), rel=1e-3)
        assert step["settle_s"] == pytest.approx(10e-9 * math.log(10), rel=0.03)


def test_settle_factor_of_two_in_time_constant():
    levels = [0.45 + 0.04 * code for code in range(16)]
    fast = ladder.step_settling(*walk_wave(levels, 5e-9))
    slow = ladder.step_settling(*walk_wave(levels, 10e-9))
    assert slow[5]["settle_s"] == pytest.approx(2 * fast[5]["settle_s"], rel=0.05)


def test_unsettled_step_is_infinite():
    levels = [0.45 + 0.04 * code for code in range(16)]
    steps = ladder.step_settling(*walk_wave(levels, 60e-9))
    assert all(step["settle_s"] == float("inf") for step in steps)


def test_settle_refuses_too_few_samples():
    levels = [0.45 + 0.04 * code for code in range(16)]
    time, vgate, codes, edges, levels = walk_wave(levels, 10e-9)
    with pytest.raises(measure.MeasureError):
        ladder.step_settling(time[::2000], vgate[::2000], codes, edges, levels)


def test_settle_judged_against_the_target_code():
    levels = [0.45 + 0.04 * code for code in range(16)]
    time, vgate, codes, edges, _ = walk_wave(levels, 10e-9)
    offset = [level + 0.01 for level in levels]
    steps = ladder.step_settling(time, vgate, codes, edges, offset)
    assert all(step["settle_s"] == float("inf") for step in steps)


# Summary and judgement

def points_of(vgates, supplies):
    return {code: {"vgate": vgate, "replica": 0.70, "supply_ua": supply}
            for code, (vgate, supply) in enumerate(zip(vgates, supplies))}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_worst_in_either_order(order):
    vgates = [0.45 + 0.04 * code for code in range(16)]
    supplies = [5.0] * 16
    supplies[3 if order > 0 else 12] = 9.5
    steps = [{"from": 1, "to": 0, "size_v": -0.04, "settle_s": 20e-9},
             {"from": 7, "to": 8, "size_v": 0.04, "settle_s": 45e-9}][::order]
    figures = ladder.summarize("ss", points_of(vgates, supplies), steps)
    assert figures["supply_ua"] == 9.5
    assert figures["settle_ns_worst"] == pytest.approx(45.0)
    assert (figures["settle_worst_from"], figures["settle_worst_to"]) == (7, 8)


def test_summary_counts_codes_above_classc():
    vgates = [0.48 + 0.04 * code for code in range(15)] + [1.13]
    figures = ladder.summarize("ss", points_of(vgates, [5.0] * 16), [])
    assert figures["codes_above_classc"] == 3
    figures = ladder.summarize("ss", points_of([vgate - 0.02 for vgate in vgates], [5.0] * 16), [])
    assert figures["codes_above_classc"] == 2
    assert figures["step_mv_0_1"] == pytest.approx(40.0)
    assert "codes_above_classc" not in ladder.summarize("ss_cold", points_of(vgates, [5.0] * 16), [])


def test_judge_catches_supply_settling_and_order():
    vgates = [0.45 + 0.04 * code for code in range(16)]
    good = ladder.summarize("tt", points_of(vgates, [6.0] * 16),
                            [{"from": 1, "to": 0, "size_v": -0.04, "settle_s": 20e-9}])
    assert ladder.judge(good) == []
    high = ladder.summarize("tt", points_of(vgates, [10.5] * 16), [])
    assert any("supply" in failure for failure in ladder.judge(high))
    slow = ladder.summarize("tt", points_of(vgates, [6.0] * 16),
                            [{"from": 1, "to": 0, "size_v": -0.04, "settle_s": float("inf")}])
    assert any("settles" in failure for failure in ladder.judge(slow))
    swapped = list(vgates)
    swapped[4], swapped[5] = swapped[5], swapped[4]
    assert any("rise" in failure for failure in ladder.judge(ladder.summarize("tt", points_of(swapped, [6.0] * 16), [])))
