"""Gate bias ladder check"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches/checks"))

import ladder  # noqa: E402
import measure  # noqa: E402
import run  # noqa: E402


def op_log(vgates, supply_ua=5.0, replica=0.70, skip=None, run_name="ladder", boost_ua=0.0):
    """DC deck log text with one operating point a code."""
    lines = ["Circuit: * gate bias codes at their operating points"]
    for code, vgate in enumerate(vgates):
        if code == skip:
            continue
        lines += [f"{run_name} code {code}", f"v(vgate) = {vgate:.6e}", f"v(iref) = {replica:.6e}",
                  f"i(vgb) = {-(supply_ua - 2.0) * 1e-6:.6e}", f"i(vsense) = {2.0e-6:.6e}",
                  f"i(vboostsrc) = {-boost_ua * 1e-6:.6e}"]
    return "\n".join(lines)


def stress_log(voltages_by_point):
    """DC deck log text of the stress points, voltages_by_point keyed by (rail, code)."""
    lines = []
    for (rail, code), voltages in voltages_by_point.items():
        lines.append(f"stress {rail:g} code {code}")
        lines += [f"v({node}) = {value:.6e}" for node, value in voltages.items()]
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


def test_parse_keeps_the_two_runs_apart():
    boosted = [0.45 + 0.04 * code for code in range(16)]
    railed = [0.45 + 0.04 * code for code in range(15)] + [0.93]
    text = op_log(boosted, boost_ua=18.0) + "\n" + op_log(railed, supply_ua=6.5, run_name="rail", boost_ua=0.5)
    points = ladder.parse_codes(text)
    rail = ladder.parse_codes(text, "rail")
    assert points[15]["vgate"] == pytest.approx(1.05)
    assert points[15]["boost_ua"] == pytest.approx(18.0)
    assert rail[15]["vgate"] == pytest.approx(0.93)
    assert rail[15]["supply_ua"] == pytest.approx(6.5)
    assert rail[3]["boost_ua"] == pytest.approx(0.5)
    with pytest.raises(run.CheckError):
        ladder.parse_codes(op_log(boosted), "rail")


def test_parse_refuses_missing_code_and_garbled_log():
    vgates = [0.45 + 0.04 * code for code in range(16)]
    with pytest.raises(run.CheckError):
        ladder.parse_codes(op_log(vgates, skip=9))
    with pytest.raises(run.CheckError):
        ladder.parse_codes("ladder code 0\nv(vgate) = nonsense\n")
    with pytest.raises(run.CheckError):
        ladder.parse_codes("")


# Bit sources

def test_start_sources_step_into_code_15_and_out():
    lines, codes, edges = ladder.start_sources(1.2)
    assert codes == [14, 15, 14]
    assert edges == [ladder.START_EDGE, ladder.START_EDGE + ladder.START_HOLD]
    bit0 = next(line for line in lines if line.startswith("vl0 "))
    bit3 = next(line for line in lines if line.startswith("vl3 "))
    assert bit0.startswith("vl0 l0src 0 pwl(0 0 ")
    assert f"{ladder.START_EDGE:.6g} 0 " in bit0 and f"{edges[1]:.6g} 1.2 " in bit0
    assert bit3 == "vl3 l3src 0 pwl(0 1.2)"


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


def test_settle_with_own_holds():
    levels = [0.45 + 0.04 * code for code in range(15)] + [1.35]
    codes = [14, 15, 14]
    edges = [300e-9, 1300e-9]
    time = np.arange(0.0, 1800e-9, 0.5e-9)
    vgate = np.full_like(time, levels[14])
    rise = (time >= edges[0]) & (time < edges[1])
    vgate[rise] = levels[15] + (levels[14] - levels[15]) * np.exp(-(time[rise] - edges[0]) / 60e-9)
    fall = time >= edges[1]
    vgate[fall] = levels[14] + (vgate[rise][-1] - levels[14]) * np.exp(-(time[fall] - edges[1]) / 12e-9)
    steps = ladder.step_settling(time, vgate, codes, edges, levels, holds=[1e-6, 500e-9])
    assert steps[0]["settle_s"] == pytest.approx(60e-9 * math.log(10), rel=0.03)
    assert steps[1]["settle_s"] == pytest.approx(12e-9 * math.log(10), rel=0.05)
    assert steps[0]["size_v"] == pytest.approx(1.35 - levels[14], rel=1e-3)
    short = ladder.step_settling(time, vgate, codes, edges, levels)
    assert short[0]["settle_s"] == float("inf")


def test_settle_judged_against_the_target_code():
    levels = [0.45 + 0.04 * code for code in range(16)]
    time, vgate, codes, edges, _ = walk_wave(levels, 10e-9)
    offset = [level + 0.01 for level in levels]
    steps = ladder.step_settling(time, vgate, codes, edges, offset)
    assert all(step["settle_s"] == float("inf") for step in steps)


# Summary and judgement

def points_of(vgates, supplies, boosts=None):
    boosts = boosts or [0.0] * 15 + [18.0]
    return {code: {"vgate": vgate, "replica": 0.70, "supply_ua": supply, "boost_ua": boost}
            for code, (vgate, supply, boost) in enumerate(zip(vgates, supplies, boosts))}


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


# Start level

def test_summary_of_the_start_level_and_rail():
    vgates = [0.45 + 0.04 * code for code in range(15)] + [1.36]
    rail = points_of(vgates[:15] + [0.90], [5.8] * 16, [0.0] * 14 + [3.0, 12.0])
    start_steps = [{"from": 14, "to": 15, "size_v": 0.35, "settle_s": 180e-9},
                   {"from": 15, "to": 14, "size_v": -0.35, "settle_s": 30e-9}]
    figures = ladder.summarize("ss", points_of(vgates, [5.0] * 16), [], start_steps, rail)
    assert figures["start_v"] == pytest.approx(1.36)
    assert figures["start_overdrive_v"] == pytest.approx(0.66)
    assert figures["boost_ua_start"] == pytest.approx(18.0)
    assert figures["boost_ua_idle"] == pytest.approx(0.0)
    assert figures["rail_total_ua"] == pytest.approx(8.8)
    assert figures["rail_supply_ua"] == pytest.approx(5.8)
    assert figures["rail_start_v"] == pytest.approx(0.90)
    assert figures["start_in_ns"] == pytest.approx(180.0) and figures["start_out_ns"] == pytest.approx(30.0)
    assert figures["start_in_mv"] == pytest.approx(350.0) and figures["start_out_mv"] == pytest.approx(-350.0)


def test_walk_worst_leaves_the_step_into_code_15_out():
    vgates = [0.45 + 0.04 * code for code in range(16)]
    steps = [{"from": 14, "to": 15, "size_v": 0.3, "settle_s": float("inf")},
             {"from": 15, "to": 14, "size_v": -0.3, "settle_s": 40e-9}]
    figures = ladder.summarize("tt", points_of(vgates, [5.0] * 16), steps)
    assert figures["settle_ns_worst"] == pytest.approx(40.0)
    assert (figures["settle_worst_from"], figures["settle_worst_to"]) == (15, 14)


def test_judge_catches_start_settling_and_rail_current():
    vgates = [0.45 + 0.04 * code for code in range(15)] + [1.36]
    slow = [{"from": 14, "to": 15, "size_v": 0.35, "settle_s": 260e-9}]
    figures = ladder.summarize("tt", points_of(vgates, [5.0] * 16), [], slow)
    assert any("start level settles" in failure for failure in ladder.judge(figures))
    quick = [{"from": 14, "to": 15, "size_v": 0.35, "settle_s": 240e-9}]
    assert ladder.judge(ladder.summarize("tt", points_of(vgates, [5.0] * 16), [], quick)) == []
    rail = points_of(vgates, [5.8] * 16, [4.5] * 15 + [20.0])
    figures = ladder.summarize("tt", points_of(vgates, [5.0] * 16), [], [], rail)
    assert any("rail at vdd" in failure for failure in ladder.judge(figures))


def test_start_level_limits_by_corner():
    assert ladder.judge_start("ss", {"start_v": 1.29}) != []
    assert ladder.judge_start("ss", {"start_v": 1.36}) == []
    assert ladder.judge_start("ff", {"start_v": 1.27}) != []
    assert ladder.judge_start("ff", {"start_v": 1.22}) == []
    assert ladder.judge_start("tt", {"start_v": 1.50}) == []


# Device stress

def test_cell_devices_reads_only_the_gate_bias_mos():
    ports, devices = ladder.cell_devices((CASES / "ladder_stress_cell.spice").read_text())
    assert ports[7] == "vboost" and len(ports) == 10
    assert [device["name"] for device in devices] == ["Mrep", "Mbyp2", "Meng1", "Mb7"]
    assert devices[1] == {"name": "Mbyp2", "model": "sg13_lv_pmos", "d": "vgate", "g": "start_bypn",
                          "s": "vbuf", "b": "vgate", "sizes": ["w=4u", "l=0.13u", "ng=1", "m=1"]}


def test_cell_devices_refuses_missing_cell_and_garbled_line():
    with pytest.raises(run.CheckError):
        ladder.cell_devices("* nothing here\n")
    with pytest.raises(run.CheckError):
        ladder.cell_devices(".subckt gate_bias a b\nXM1 a b sg13_lv_nmos w=1u l=0.13u\n.ends\n")


def cell_voltages(vgate=1.36, vbuf=1.14, vboost=2.0, shift_onb=0.0):
    return {"vgate": vgate, "xgb.vbuf": vbuf, "xgb.start_bypn": 1.14, "xgb.bypassb": 0.0, "xgb.vfilt": 1.14,
            "vboost": vboost, "xgb.shift_onb": shift_onb, "xgb.start_out": 1.37, "iref": 0.70}


def test_device_stress_known_answers():
    ports, devices = ladder.cell_devices((CASES / "ladder_stress_cell.spice").read_text())
    stress = {entry["name"]: entry for entry in ladder.device_stress(devices, ports, cell_voltages())}
    assert stress["Meng1"]["thin"] and stress["Meng1"]["pair"] in ("GD", "DB")
    assert stress["Meng1"]["stress_v"] == pytest.approx(1.36)
    assert stress["Mbyp2"]["forward_v"] == pytest.approx(0.0)
    assert stress["Mb7"]["stress_v"] == pytest.approx(2.0) and stress["Mb7"]["pair"] == "GB"
    assert not stress["Mb7"]["thin"] and stress["Mb7"]["junction_v"] == pytest.approx(0.64)
    assert stress["Mrep"]["stress_v"] == pytest.approx(0.70)

    # a thin PMOS whose drain rises above its well is forward biased
    stress = {entry["name"]: entry for entry in
              ladder.device_stress(devices, ports, cell_voltages(vgate=1.00, vbuf=1.14))}
    assert stress["Mbyp2"]["forward_v"] == pytest.approx(0.14)
    assert stress["Meng1"]["forward_v"] == pytest.approx(-1.00)


def test_device_stress_refuses_missing_node():
    ports, devices = ladder.cell_devices((CASES / "ladder_stress_cell.spice").read_text())
    voltages = cell_voltages()
    del voltages["xgb.start_out"]
    with pytest.raises(measure.MeasureError):
        ladder.device_stress(devices, ports, voltages)


@pytest.mark.parametrize("order", [1, -1])
def test_stress_figures_pick_worst_in_either_order(order):
    ports, devices = ladder.cell_devices((CASES / "ladder_stress_cell.spice").read_text())
    low = cell_voltages(vgate=1.30, vboost=2.0)
    high = cell_voltages(vgate=1.40, vboost=2.5)
    keys = [(2.0, 15), (2.5, 15)][::order]
    values = [low, high][::order]
    figures = ladder.stress_figures(dict(zip(keys, values)), devices, ports)
    assert figures["thin_v"] == pytest.approx(1.40)
    assert figures["thin_at"].startswith("Meng1") and "2.5 V" in figures["thin_at"]
    assert figures["thick_junction_v"] == pytest.approx(2.5 - 1.37)
    assert figures["forward_v"] == pytest.approx(0.0)

    # forward bias of a thin PMOS well
    keys = [(2.0, 14), (2.5, 14)][::order]
    values = [cell_voltages(vgate=1.00), cell_voltages(vgate=1.05, vboost=2.5)][::order]
    figures = ladder.stress_figures(dict(zip(keys, values)), devices, ports)
    assert figures["forward_v"] == pytest.approx(0.14)
    assert figures["forward_at"] == "Mbyp2 at 2 V, code 14"


def test_judge_catches_stress():
    vgates = [0.45 + 0.04 * code for code in range(16)]
    stress = {"thin_v": 1.65, "thin_at": "Meng1 DB at 2.5 V, code 15", "thick_v": 2.5, "thick_at": "Mb7",
              "forward_v": 0.0, "forward_at": "Mbyp2"}
    figures = ladder.summarize("tt", points_of(vgates, [5.0] * 16), [], stress=stress)
    assert any(failure.startswith("thin 1.650") for failure in ladder.judge(figures))
    stress.update(thin_v=1.5, thick_v=3.1)
    figures = ladder.summarize("tt", points_of(vgates, [5.0] * 16), [], stress=stress)
    assert any(failure.startswith("thick") for failure in ladder.judge(figures))
    stress.update(thick_v=2.5, forward_v=0.15)
    figures = ladder.summarize("tt", points_of(vgates, [5.0] * 16), [], stress=stress)
    assert any(failure.startswith("forward") for failure in ladder.judge(figures))


def test_parse_stress_reads_and_refuses():
    nodes = ["vgate", "xgb.start_out"]
    points = {(rail, code): {"vgate": 1.3 + 0.01 * code, "xgb.start_out": rail - 0.6}
              for rail in (ladder.BOOST_V, ladder.BOOST_HIGH_V) for code in ladder.STRESS_CODES}
    parsed = ladder.parse_stress(op_log([0.5] * 16) + "\n" + stress_log(points), nodes)
    assert parsed[(2.5, 15)]["xgb.start_out"] == pytest.approx(1.9)
    assert parsed[(2.0, 14)]["vgate"] == pytest.approx(1.44)
    del points[(2.5, 14)]
    with pytest.raises(run.CheckError):
        ladder.parse_stress(stress_log(points), nodes)
    with pytest.raises(run.CheckError):
        ladder.parse_stress(stress_log({key: {"vgate": 1.0} for key in parsed}), nodes)


# Engage switch

def test_engage_lines_map_the_switch_into_lock():
    ports, devices = ladder.cell_devices((CASES / "ladder_stress_cell.spice").read_text())
    lines = ladder.engage_lines(devices, 1.14)
    assert "veng vdd_eng 0 1.14" in lines
    assert "xengmeng1 engv vdd_eng engf 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1" in lines
    assert not any("mbyp2" in line for line in lines)
    stray = [dict(device, b="vboost") if device["name"] == "Meng1" else device for device in devices]
    with pytest.raises(run.CheckError):
        ladder.engage_lines(stray, 1.14)
    with pytest.raises(run.CheckError):
        ladder.engage_lines([device for device in devices if device["name"] != "Meng1"], 1.14)


def engage_log(currents):
    lines = []
    for level, current in currents.items():
        lines += [f"engage {level:g}", f"i(vengdiff) = {current:.6e}"]
    return "\n".join(lines)


def test_parse_engage_known_answer():
    currents = {level: -1e-3 / (1e3 * (1 + index)) for index, level in enumerate(ladder.ENGAGE_LEVELS)}
    resistance = ladder.parse_engage(engage_log(currents))
    assert resistance[ladder.ENGAGE_LEVELS[0]] == pytest.approx(1.0)
    assert resistance[ladder.ENGAGE_LEVELS[-1]] == pytest.approx(len(ladder.ENGAGE_LEVELS))
    currents[ladder.ENGAGE_LEVELS[1]] = 0.0
    assert ladder.parse_engage(engage_log(currents))[ladder.ENGAGE_LEVELS[1]] == float("inf")


def test_parse_engage_refuses_missing_level():
    currents = {level: 1e-6 for level in ladder.ENGAGE_LEVELS[1:]}
    with pytest.raises(run.CheckError):
        ladder.parse_engage(engage_log(currents))
    with pytest.raises(run.CheckError):
        ladder.parse_engage("engage 0.65\ni(vengdiff) = garbage\n")


def test_judge_catches_engage_resistance():
    vgates = [0.45 + 0.04 * code for code in range(16)]
    stress = {"thin_v": 1.4, "thin_at": "Mbyp2", "thick_v": 2.5, "thick_at": "Mb7", "forward_v": 0.0,
              "forward_at": "Mbyp2", "engage_kohm": 5.5, "engage_worst_v": 0.65}
    figures = ladder.summarize("tt", points_of(vgates, [5.0] * 16), [], stress=stress)
    assert any(failure.startswith("engage switch 5.50 kohm") for failure in ladder.judge(figures))
    stress["engage_kohm"] = 1.6
    figures = ladder.summarize("tt", points_of(vgates, [5.0] * 16), [], stress=stress)
    assert ladder.judge(figures) == []


def test_write_stress_lists_every_device(tmp_path):
    ports, devices = ladder.cell_devices((CASES / "ladder_stress_cell.spice").read_text())
    points = {(2.0, 15): cell_voltages(vgate=1.30), (2.5, 15): cell_voltages(vgate=1.40, vboost=2.5)}
    ladder.write_stress(tmp_path / "stress.txt", points, devices, ports)
    rows = (tmp_path / "stress.txt").read_text().splitlines()
    assert len(rows) == 1 + len(devices)
    meng = next(row for row in rows if row.startswith("Meng1 "))
    assert meng.startswith("Meng1 thin") and " 1.400 (2.5 V, code 15)" in meng
    mb7 = next(row for row in rows if row.startswith("Mb7 "))
    assert " 2.500 (2.5 V, code 15) 1.130 " in mb7
