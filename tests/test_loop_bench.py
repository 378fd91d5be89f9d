"""Loop bench helper tests"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import loop  # noqa: E402
import loop_lib as lib  # noqa: E402


class Curve:
    def __init__(self, vtune, freq, band=3):
        self.vtune = np.asarray(vtune)
        self.freq = np.asarray(freq)
        self.band = band


def test_behav_fit_recovers_cubic():
    v = np.array([0.30, 0.41, 0.52, 0.63, 0.74, 0.85])
    dv = v - 0.6
    freq = 3.3e9 + 230e6 * dv - 40e6 * dv ** 2 + 15e6 * dv ** 3
    fit = loop.behav_fit(Curve(v, freq), 0.6)
    assert fit["f0"] == pytest.approx(3.3e9, rel=1e-9)
    assert fit["k1"] == pytest.approx(230e6, rel=1e-6)
    assert fit["k2"] == pytest.approx(-40e6, rel=1e-5)
    assert loop.behav_frequency(fit, 0.7) == pytest.approx(3.3e9 + 23e6 - 0.4e6 + 0.015e6, rel=1e-9)


def test_behav_fit_rejects_poor_curve():
    v = np.array([0.30, 0.41, 0.52, 0.63, 0.74, 0.85])
    freq = 3.3e9 * (1 + 0.05 * np.array([0, 1, 0, 1, 0, 1]))
    with pytest.raises(lib.MeasureError):
        loop.behav_fit(Curve(v, freq), 0.6)


def test_crossings_both_ways():
    up, down = loop.crossings_15_16([13, 13, 16, 10, 15, 12])
    assert up == [1]
    assert down == [2]
    assert loop.crossings_15_16([15, 15, 14, 15]) == ([], [])
    assert loop.crossings_15_16([16, 15, 16]) == ([1], [0])


def test_mash_inputs_order():
    nodes = loop.mash_inputs(13, 409, 1920)
    assert len(nodes) == 31
    assert nodes[:4] == ["d_mclk", "d_high", "d_enable", "d_low"]
    bits = [1 if n == "d_high" else 0 for n in nodes[4:]]
    assert lib.ratio_word(bits[:5]) == 13
    assert lib.ratio_word(bits[5:16]) == 409
    assert lib.ratio_word(bits[16:]) == 1920


def test_mash_cosim_n():
    assert loop.mash_cosim_n(13, 409) == pytest.approx(13 + (409 * 512 + 1) / 2 ** 20)


def test_reference_sources_wait_for_the_script():
    lines = loop.reference_follower(1.2)
    assert "xrefmux ref_clk follow periodic sel vdd 0 sg13g2_mux2_1" in lines
    assert "rrefsrc refsrc periodic 50" in lines
    for name in ("vrefsrc", "vsel"):
        source = next(line for line in lines if line.startswith(name))
        assert source.split("pulse(")[1].split()[2] == "1"


def test_script_places_the_judged_cycles_from_the_fb_edge():
    settings = {"n_int": 13, "f_target": 3.3e9, "static_error": 1.7e-9, "v_lock": 0.55, "kvco": 250e6,
                "max_step": 6e-12}
    script = loop.judged_cycle_script(1.2, settings)
    text = "\n".join(script)
    assert f"let judged_fb = fb_edge + {26 / 3.3e9:.6e}" in text
    assert "let first_ref = judged_fb - 2.700000e-09" in text
    assert "let switch_at = judged_fb - 4.000000e-09" in text
    assert f"let finish = first_ref + {10 * 8e-9 + 4e-9 + 1e-9:.6e}" in text
    assert sum(line.startswith("stop when") for line in script) == loop.TEN_BREAKPOINTS
    assert script.index("delete all") < script.index("resume")
    assert "alter @vpump_en[pulse] = [ 0 1.2 $&switch_at 100p 100p 1 2 ]" in script
    assert "let trim_v = 0.550000 - trim_ppm * 1.320000e-05" in script
    assert script.index("alter @vfilterhold[dc] = $&trim_v") < script.index("let fb_edge = time[length(time) - 1]")


def test_trim_read_from_the_log():
    trim = loop.trimmed_level("x\nten: trimmed ppm 302.9 vtune 0.568835\n")
    assert trim["ppm"] == pytest.approx(302.9) and trim["vtune"] == pytest.approx(0.568835)
    trim = loop.trimmed_level("ten: trimmed ppm -4.1E+02 vtune 5.7E-01\n")
    assert trim["ppm"] == pytest.approx(-410) and trim["vtune"] == pytest.approx(0.57)
    for text in ("", "ten: trimmed ppm x vtune 0.5\n", "ten: trimmed ppm 3 vtune nan\n",
                 "ten: trimmed ppm 3 vtune 0.5\nten: trimmed ppm 3 vtune 0.5\n", "ten: trimmed ppm 3\n"):
        with pytest.raises(lib.MeasureError):
            loop.trimmed_level(text)


PLACED = "ten: placed fb_edge 3.2e-08 switch_at 3.6e-08 first_ref 3.73e-08 finish 1.223e-07\n"


def test_placed_times_read_from_the_log():
    times = loop.placed_times("noise\n" + PLACED + "ten: ten done\n")
    assert times["fb_edge"] == pytest.approx(32e-9)
    assert times["switch_at"] == pytest.approx(36e-9)
    assert times["first_ref"] == pytest.approx(37.3e-9)
    assert times["finish"] == pytest.approx(122.3e-9)


@pytest.mark.parametrize("text", [
    "",
    PLACED + PLACED,
    PLACED.replace("3.73e-08", "x"),
    PLACED.replace("switch_at", "switch"),
    PLACED.replace("3.6e-08", "3.8e-08"),
    PLACED.replace(" finish 1.223e-07", ""),
])
def test_placed_times_refuse_a_missing_or_garbled_line(text):
    with pytest.raises(lib.MeasureError):
        loop.placed_times(text)


def tank_table(f_before, f_after, change, stop=55e-9, step=2e-12):
    t = np.arange(0, stop, step)
    phase = np.where(t < change, f_before * t, f_before * change + f_after * (t - change))
    wave = np.sin(2 * np.pi * phase)
    return {"time": t, "outp": 1.2 + 0.5 * wave, "outn": 1.2 - 0.5 * wave}


def test_start_reads_the_two_ns_before_the_enable():
    target = 3.3e9
    table = tank_table(target * (1 + 30e-6), target * (1 + 900e-6), 44.5e-9)
    assert loop.start_ppm(table, 44e-9, target) == pytest.approx(30, abs=2)
    assert loop.start_ppm(table, 48e-9, target) == pytest.approx(900, abs=2)
    swapped = tank_table(target * (1 - 30e-6), target, 44.5e-9)
    swapped["outp"], swapped["outn"] = swapped["outn"], swapped["outp"]
    assert loop.start_ppm(swapped, 44e-9, target) == pytest.approx(-30, abs=2)


def test_start_window_before_the_engage_fails():
    table = tank_table(3.3e9, 3.3e9, 0.0)
    with pytest.raises(lib.MeasureError):
        loop.start_ppm(table, loop.TEN_RELEASE + 2.5e-9, 3.3e9)
    with pytest.raises(lib.MeasureError):
        loop.start_ppm(table, 70e-9, 3.3e9)


def test_behav_fit_three_points_is_quadratic():
    v = np.array([0.30, 0.575, 0.85])
    dv = v - 0.5
    freq = 3.28e9 + 210e6 * dv + 60e6 * dv ** 2
    fit = loop.behav_fit(Curve(v, freq), 0.5)
    assert fit["k3"] == 0
    assert fit["k1"] == pytest.approx(210e6, rel=1e-6)
    assert fit["k2"] == pytest.approx(60e6, rel=1e-5)
    with pytest.raises(lib.MeasureError):
        loop.behav_fit(Curve([0.5], [3.3e9]), 0.5)


def test_loop_refuses_missing_corner(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert loop.main(["loop.py", "loop"]) == 1
    assert "(unset)" in capsys.readouterr().err


def test_pfd_phase_pairs_by_pulse_sign():
    period = 8e-9
    assert loop.pfd_phase(3.75e-9, -150e-15, period) == pytest.approx(-4.25e-9)
    assert loop.pfd_phase(-3.9e-9, 120e-15, period) == pytest.approx(4.1e-9)
    assert loop.pfd_phase(-3.5e-9, -150e-15, period) == pytest.approx(-3.5e-9)
    assert loop.pfd_phase(1.0e-9, 30e-15, period) == pytest.approx(1.0e-9)


def test_rail_offset_reads_the_largest_distance_from_vdd():
    assert loop.rail_offset_mv([1.2, 1.201, 1.197], 1.2) == pytest.approx(3.0)
    assert loop.rail_offset_mv([1.197, 1.201, 1.2], 1.2) == pytest.approx(3.0)
    assert loop.rail_offset_mv([2.0, 2.1], 1.2) == pytest.approx(900.0)
    with pytest.raises(loop.MeasureError):
        loop.rail_offset_mv([], 1.2)
    with pytest.raises(loop.MeasureError):
        loop.rail_offset_mv([1.2, float("nan")], 1.2)


@pytest.mark.parametrize("n_int, f_target", [(12, 3.36e9), (13, 3.2e9), (13, 3.36e9)])
def test_start_window_follows_the_engage_at_every_ratio(n_int, f_target):
    script = loop.judged_cycle_script(1.2, {"n_int": n_int, "f_target": f_target, "static_error": 1.7e-9,
                                            "v_lock": 0.55, "kvco": 250e6, "max_step": 6e-12})
    arm = float(next(line for line in script if "v(fb_clk) <" in line).split("time >")[1])
    opens = loop.TEN_RELEASE + loop.vco_point.ENGAGE_EDGE + loop.TEN_START_DELAY
    earliest_enable = arm + 2 * n_int / f_target - 4e-9
    assert earliest_enable - loop.TEN_START_WINDOW >= opens - 1e-12
    assert earliest_enable - loop.TEN_START_WINDOW < opens + 0.2e-9
    trim_from = loop.TEN_ENGAGE + loop.vco_point.ENGAGE_EDGE + loop.TEN_READ_DELAY
    assert trim_from + (loop.TEN_TRIM_CYCLES + 1) / 3.2e9 < loop.TEN_TRIM_AT


def test_holds_end_before_the_engage():
    settings = {"classc": 9, "vbuf": 0.8, "v_lock": 0.55,
                "core_nets": set(loop.vco_point.AID_GATES + loop.vco_point.AID_STRING)}
    lines = loop.settle_lines(settings)
    assert any(line.startswith("shold hold xtop.xladder.vbuf") for line in lines)
    assert "sholdtune filterhold xtop.vtune filterctl 0 swtune" in lines
    ends = {line.split()[0]: float(line.split("pwl(")[1].split()[-2]) for line in lines if " pwl(0 " in line}
    assert max(ends["vholdctl"], ends["vaidctl"]) <= loop.TEN_ENGAGE
    assert ends["vholdctl"] > loop.vco_point.ENGAGE_EDGE
    assert ends["vfilterctl"] == pytest.approx(loop.TEN_RELEASE + loop.vco_point.ENGAGE_EDGE)
    assert loop.TEN_ENGAGE < loop.TEN_TRIM_AT < loop.TEN_RELEASE
    assert all("v(vgate)" not in line for line in lines)
    assert any("v(xtop.vgate)" in line for line in lines)


def test_vbuf_hold_is_open_at_the_operating_point():
    settings = {"classc": 9, "vbuf": 0.8, "v_lock": 0.55,
                "core_nets": set(loop.vco_point.AID_GATES + loop.vco_point.AID_STRING)}
    control = next(line for line in loop.settle_lines(settings) if line.startswith("vholdctl "))
    levels = control.split("pwl(")[1].rstrip(")").split()
    assert float(levels[0]) == 0 and float(levels[1]) == 0
    assert float(levels[3]) == 1


def test_stopped_run_is_repeated_at_tighter_settings(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_core a b\nr1 a b 1\n.ends\n")

    class Corner:
        pass

    corner = Corner()
    corner.netlist = netlist
    tried = []

    def stopping_pass(corner, settings):
        tried.append((settings["trtol"], settings["max_step"]))
        if len(tried) == 1:
            raise lib.MeasureError("timestep too small")
        return {"done": True}

    monkeypatch.setattr(loop, "choose_seed", lambda *args: (1920, [13] * 8))
    monkeypatch.setattr(loop, "build_cosim", lambda *args: "mash.so")
    monkeypatch.setattr(loop, "ladder_op", lambda *args: ([], 0.8))
    monkeypatch.setattr(loop, "ten_pass", stopping_pass)
    assert loop.ten_cycle_run(corner, 2, 10, 0.57, 250e6, 13, 409, 1.7e-9) == {"done": True}
    assert tried == [(7, 6e-12), (3, 3e-12)]

    monkeypatch.setattr(loop, "ten_pass", lambda *args: (_ for _ in ()).throw(lib.MeasureError("stop")))
    with pytest.raises(lib.MeasureError):
        loop.ten_cycle_run(corner, 2, 10, 0.57, 250e6, 13, 409, 1.7e-9)
