"""Boost rail check"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches/checks"))

import boost  # noqa: E402
import measure  # noqa: E402
import run  # noqa: E402

START = boost.EN_RISE


def rail(tau, level=2.2, initial=1.2, stop=500e-9, ripple=0.0):
    """Rail held at initial until START, then an exponential rise to level with time constant tau."""
    time = np.arange(0.0, stop, 0.1e-9)
    wave = np.full_like(time, initial)
    after = time >= START
    wave[after] = level + (initial - level) * np.exp(-(time[after] - START) / tau)

    # Add a square ripple at the pump's 4 ns half period
    wave += ripple / 2 * np.sign(np.sin(2 * math.pi * time / 4e-9 + 0.1))
    return time, wave


# Rise time

def test_rise_of_exponential_is_tau_ln10():
    time, wave = rail(30e-9)
    level, _ = boost.settled_level(time, wave)
    rise = boost.rise_time(time, wave, START, level)
    print(f"rise {rise * 1e9:.2f} ns against {30 * math.log(10):.2f} ns")
    assert rise == pytest.approx(30e-9 * math.log(10), rel=0.01)


def test_rise_doubles_with_tau():
    fast = boost.rise_time(*rail(20e-9)[:2], START, 2.2)
    slow = boost.rise_time(*rail(40e-9)[:2], START, 2.2)
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_rise_counts_from_the_value_at_start():
    time, wave = rail(30e-9, initial=1.14, level=2.1)
    rise = boost.rise_time(time, wave, START, 2.1)
    assert rise == pytest.approx(30e-9 * math.log(10), rel=0.01)


def test_rise_never_reaching_ninety_percent_fails():
    time, wave = rail(30e-9, level=2.2)
    with pytest.raises(measure.MeasureError):
        boost.rise_time(time, wave, START, 2.2 / 0.85)
    with pytest.raises(measure.MeasureError):
        boost.rise_time(time, np.full_like(time, 1.2), START, 1.2)
    with pytest.raises(measure.MeasureError):
        boost.rise_time(time, wave, START, 1.0)


# Settled level and ripple

def test_settled_level_and_ripple():
    level, ripple = boost.settled_level(*rail(30e-9, ripple=0.02))
    print(f"level {level:.4f} V, ripple {ripple * 1e3:.2f} mV")
    assert level == pytest.approx(2.2, abs=2e-3)
    assert ripple == pytest.approx(0.02, rel=0.01)
    _, double = boost.settled_level(*rail(30e-9, ripple=0.04))
    assert double == pytest.approx(2 * ripple, rel=0.01)


def test_unsettled_rail_fails():
    with pytest.raises(measure.MeasureError):
        boost.settled_level(*rail(300e-9))
    time, wave = rail(30e-9)
    with pytest.raises(measure.MeasureError):
        boost.settled_level(time[::5000], wave[::5000])


# Off state

@pytest.mark.parametrize("order", [1, -1])
def test_off_error_keeps_the_largest_with_its_sign(order):
    time = np.linspace(0, 60e-9, 61)
    supply = np.full_like(time, 1.14)
    boost_wave = supply.copy()
    first, second = (-0.006, 0.003)[::order]
    boost_wave[25], boost_wave[35] = 1.14 + first, 1.14 + second
    assert boost.off_error(time, boost_wave, supply) == pytest.approx(-0.006)
    boost_wave[40] = 1.14 + 0.009
    assert boost.off_error(time, boost_wave, supply) == pytest.approx(0.009)
    boost_wave[55] = 1.14 + 0.5
    assert boost.off_error(time, boost_wave, supply) == pytest.approx(0.009)


def test_off_clock_swing_picks_the_moving_phase():
    time = np.linspace(0, 60e-9, 601)
    still = np.full_like(time, 1.2)
    toggling = 0.6 + 0.6 * np.sign(np.sin(2 * math.pi * time / 8e-9 + 0.1))
    assert boost.off_clock_swing(time, [still, toggling]) == pytest.approx(1.2)
    assert boost.off_clock_swing(time, [toggling, still]) == pytest.approx(1.2)
    assert boost.off_clock_swing(time, [still, still]) == 0.0


# Device stress

def stress_case(first, second):
    """Two thick devices and one thin, whose worst pairs are set by first and second."""
    devices = [
        {"name": "xboost.xmn1", "model": "sg13_hv_nmos", "d": "fly1", "g": "fly2", "s": "vdd", "b": "vdd"},
        {"name": "xboost.xmp1", "model": "sg13_hv_pmos", "d": "fly3", "g": "fly4", "s": "vboost", "b": "vboost"},
        {"name": "xboost.xphase1.xn0", "model": "sg13_lv_nmos", "d": "phase1", "g": "net1", "s": "0", "b": "0"},
    ]
    flat = np.full(5, 1.2)
    waves = {"fly1": flat.copy(), "fly2": flat.copy(), "vdd": flat.copy(), "fly3": np.full(5, 2.0),
             "fly4": np.full(5, 2.0), "vboost": np.full(5, 2.0), "phase1": np.full(5, 1.2), "net1": np.zeros(5)}
    waves["fly2"][2] = 1.2 + first
    waves["fly4"][3] = 2.0 - second
    waves["phase1"][1] = 1.35
    return devices, waves


@pytest.mark.parametrize("first,second,device", [(2.6, 2.1, "xboost.xmn1"), (2.1, 2.6, "xboost.xmp1")])
def test_stress_picks_the_worst_in_either_order(first, second, device):
    devices, waves = stress_case(first, second)
    worst = boost.device_stress(devices, waves, 5)
    print(f"thick {worst['thick']}, thin {worst['thin']}, junction {worst['junction']}")
    assert worst["thick"] == (pytest.approx(2.6), device, "gs")
    assert worst["thin"] == (pytest.approx(1.35), "xboost.xphase1.xn0", "gd")
    assert worst["junction"][0] == pytest.approx(0.0)


def test_stress_classes_are_kept_apart():
    devices = [{"name": "xboost.xmn2", "model": "sg13_hv_nmos", "d": "fly2", "g": "fly1", "s": "vdd", "b": "0"}]
    waves = {"fly2": np.array([1.2, 1.2, 2.8, 1.2]), "fly1": np.array([1.2, 1.7, 1.2, 1.2]), "vdd": np.full(4, 1.2)}
    worst = boost.device_stress(devices, waves, 4)
    assert worst["junction"] == (pytest.approx(2.8), "xboost.xmn2", "db")
    assert worst["thick"] == (pytest.approx(1.7), "xboost.xmn2", "gb")
    assert worst["thin"] == (0.0, "", "")


def test_stress_refuses_a_missing_or_bad_wave():
    devices, waves = stress_case(1.0, 1.0)
    del waves["net1"]
    with pytest.raises(measure.MeasureError):
        boost.device_stress(devices, waves, 5)
    devices, waves = stress_case(1.0, 1.0)
    waves["fly2"][1] = np.nan
    with pytest.raises(measure.MeasureError):
        boost.device_stress(devices, waves, 5)


# Netlist and waves

def test_flatten_names_nodes_as_ngspice_does():
    devices = boost.boost_devices((CASES / "boost_netlist.spice").read_text(), "")
    by_name = {device["name"]: device for device in devices}
    assert sorted(by_name) == ["xboost.xmn1", "xboost.xmp1", "xboost.xphase1.xlast.xn0", "xboost.xphase1.xlast.xp0",
                               "xboost.xphase1.xn0", "xboost.xphase1.xp0"]
    assert by_name["xboost.xmn1"] == {"name": "xboost.xmn1", "model": "sg13_hv_nmos", "d": "xboost.fly1",
                                      "g": "xboost.fly2", "s": "vdd", "b": "0"}
    assert by_name["xboost.xphase1.xlast.xn0"]["g"] == "xboost.xphase1.net1"
    assert by_name["xboost.xphase1.xlast.xn0"]["d"] == "xboost.phase1"
    assert by_name["xboost.xphase1.xp0"]["b"] == "vdd"
    nodes = boost.wave_nodes(devices)
    assert "0" not in nodes and "xboost.phase2" in nodes and "clk" in nodes


def test_flatten_refuses_bad_netlists():
    text = (CASES / "boost_netlist.spice").read_text()
    with pytest.raises(run.CheckError):
        boost.boost_devices(text.replace("sg13g2_inv_1\n.ends", "sg13g2_inv_9\n.ends"), "")
    with pytest.raises(run.CheckError):
        boost.boost_devices(text.replace("gate_boost clk en", "gate_boost clk enable"), "")
    with pytest.raises(run.CheckError):
        boost.boost_devices(text.replace(".subckt gate_boost", ".subckt other_cell"), "")
    with pytest.raises(run.CheckError):
        boost.boost_devices(text.rsplit(".ends", 1)[0], "")
    with pytest.raises(run.CheckError):
        boost.boost_devices("", "")


def test_wave_file_is_read_and_garbled_or_missing_fails():
    names = ["supply", "vboost", "vdd"]
    time, waves = measure.read_wrdata(CASES / "boost_wave_ok.txt", names)
    assert waves["vboost"][-1] == pytest.approx(1.6)
    assert waves["supply"][0] == pytest.approx(-1e-5)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "boost_wave_garbled.txt", names)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "boost_wave_missing.txt", names)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "boost_wave_ok.txt", names + ["fly1"])


# Deck and judgement

def test_deck_has_the_bench_settings():
    text = boost.deck_text("ss", ["vboost", "vdd"], "out.txt")
    assert "method=trap" in text and "set num_threads=1" in text
    assert "pulse(0 1.14 0 5e-11 5e-11 3.95e-09 8e-09)" in text
    assert "iload vboost 0 10u" in text and "cload vboost 0 0.5p" in text
    assert "tran 10p 5e-07 0 1.2e-11" in text
    assert ".temp 125" in text and "{vdd}" not in text
    assert "wrdata out.txt i(vsupply) v(vboost) v(vdd)" in text


def good_figures():
    return {"rise_ns": 120.0, "level_v": 2.1, "ripple_mv": 15.0, "power_mw": 0.05, "stress_thick_v": 2.5,
            "stress_thin_v": 1.3, "junction_v": 2.5, "off_error_mv": -5.0, "off_clock_mv": 2.0}


@pytest.mark.parametrize("key,value,name", [
    ("rise_ns", 260.0, "rise"), ("level_v", 1.7, "level"), ("level_v", 2.5, "level"), ("power_mw", 0.21, "power"),
    ("stress_thick_v", 3.05, "thick-oxide"), ("stress_thin_v", 1.65, "thin-oxide"),
    ("off_error_mv", -11.0, "off level"), ("off_error_mv", 11.0, "off level"), ("off_clock_mv", 600.0, "off clock"), ("rise_ns", float("nan"), "rise")])
def test_judge_fails_each_target(key, value, name):
    lines, failed = boost.judge(good_figures())
    assert not failed and all(line.startswith("PASS") for line in lines)
    figures = good_figures()
    figures[key] = value
    lines, failed = boost.judge(figures)
    assert failed
    assert [line for line in lines if line.startswith("FAIL")] == [line for line in lines if f"FAIL {name}" in line]
    assert len([line for line in lines if line.startswith("FAIL")]) == 1
