"""VCO start-up measurement tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import hold_lib  # noqa: E402
import startup_walk  # noqa: E402
import vco_startup as bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2
F_VCO = 3.3e9
STEP = 1 / (F_VCO * 50)


def hold_wave(amplitude=lambda time: np.full(time.size, 2.0), current=3.0e-3, stop=40e-9, amp_ok=None,
              vgate=None):
    """Tank, current, amp_ok and vgate traces of an oscillation with a given envelope."""
    time = np.arange(0.0, stop, STEP)
    envelope = amplitude(time)
    phase = 2 * np.pi * F_VCO * time
    return {
        "time": time,
        "outp": VDD + envelope / 2 * np.sin(phase),
        "outn": VDD - envelope / 2 * np.sin(phase),
        "itank": 0.9 * current * (1 + 0.5 * np.cos(2 * phase)),
        "icore": np.full(time.size, 0.1 * current),
        "amp_ok": np.full(time.size, VDD) if amp_ok is None else amp_ok(time),
        "vgate": np.full(time.size, 0.6) if vgate is None else vgate(time),
    }


# Waveform files

def test_read_wave_good():
    wave = hold_lib.read_wave(os.path.join(CASES, "startup_wave_ok.txt"))
    assert wave["time"].size == 12
    assert wave["outp"][0] == pytest.approx(1.2)
    assert wave["icore"][3] == pytest.approx(2.0e-4)
    assert wave["vgate"][-1] == pytest.approx(0.75)


def test_read_wave_garbled():
    with pytest.raises(bench.MeasureError):
        hold_lib.read_wave(os.path.join(CASES, "startup_wave_garbled.txt"))


def test_read_wave_missing(tmp_path):
    with pytest.raises(bench.MeasureError):
        hold_lib.read_wave(tmp_path / "none.txt")


# Cycles and envelope

def test_crossings_ignore_noise():
    time = np.arange(0, 20e-9, STEP)
    wave = np.where(time < 5e-9, 1e-3 * np.sin(2 * np.pi * 50e9 * time), np.sin(2 * np.pi * F_VCO * time))
    crossings = hold_lib.rising_crossings(time, wave)
    assert crossings[0] > 5e-9
    assert np.mean(np.diff(crossings)) == pytest.approx(1 / F_VCO, rel=1e-3)


def test_window_figures_known_wave():
    wave = hold_wave()
    figures = hold_lib.window_figures(wave, 10e-9, 30e-9)
    assert figures["amplitude"] == pytest.approx(2.0, rel=2e-3)
    assert figures["current"] == pytest.approx(3.0e-3, rel=1e-3)
    assert figures["freq"] == pytest.approx(F_VCO, rel=1e-3)
    assert figures["cycles"] > 60


def test_window_figures_too_few_cycles():
    with pytest.raises(bench.MeasureError):
        hold_lib.window_figures(hold_wave(), 10e-9, 12e-9)


def test_window_figures_no_oscillation():
    wave = hold_wave(amplitude=lambda time: np.zeros(time.size))
    with pytest.raises(bench.MeasureError):
        hold_lib.window_figures(wave, 10e-9, 30e-9)


# Held judgement

def test_held_steady():
    verdict, reason = hold_lib.held(hold_wave(), 20e-9, 30e-9, VDD)
    assert verdict
    assert float(reason.split()[1]) == pytest.approx(2.0, rel=5e-3)


def test_held_decaying():
    wave = hold_wave(amplitude=lambda time: 2.0 * np.exp(-time / 100e-9))
    verdict, reason = hold_lib.held(wave, 20e-9, 30e-9, VDD)
    assert not verdict
    assert "moves" in reason


def test_judge_drifting_and_lost():
    drifting = hold_wave(amplitude=lambda time: 2.0 * np.exp(-time / 100e-9))
    assert hold_lib.judge(drifting, 20e-9, 30e-9, VDD)[0] == "drifting"
    collapsed = hold_wave(amplitude=lambda time: 2.0 * np.exp(-np.maximum(time - 20e-9, 0) / 2e-9))
    assert hold_lib.judge(collapsed, 20e-9, 30e-9, VDD)[0] == "lost"
    assert hold_lib.judge(hold_wave(), 20e-9, 30e-9, VDD)[0] == "held"


def test_judge_code_reruns_drifting():
    settles = []

    def run(code, settle):
        settles.append(settle)
        stop = hold_lib.T_BUILD + settle + hold_lib.T_JUDGE + 1e-9
        if settle == hold_lib.T_SETTLE:
            return hold_wave(amplitude=lambda time: 2.0 * np.exp(-time / 100e-9), stop=stop)
        return hold_wave(stop=stop)

    assert hold_lib.judge_code(run, VDD, 5)[0]
    assert settles == list(hold_lib.SETTLES[:2])


def test_judge_code_still_drifting_fails():
    def run(code, settle):
        stop = hold_lib.T_BUILD + settle + hold_lib.T_JUDGE + 1e-9
        return hold_wave(amplitude=lambda time: 1.6 + 0.3 * np.sin(2 * np.pi * time / 40e-9), stop=stop)

    verdict, reason = hold_lib.judge_code(run, VDD, 5)
    assert not verdict
    assert "moves" in reason


def test_judge_code_reruns_unsettled_bias():
    settles = []

    def run(code, settle):
        settles.append(settle)
        stop = hold_lib.T_BUILD + settle + hold_lib.T_JUDGE + 1e-9
        return hold_wave(stop=stop, vgate=lambda time: 0.6 - 2e6 * time * (settle == hold_lib.T_SETTLE))

    assert hold_lib.judge_code(run, VDD, 5)[0]
    assert settles == list(hold_lib.SETTLES[:2])


def test_judge_code_never_settles():
    def run(code, settle):
        stop = hold_lib.T_BUILD + settle + hold_lib.T_JUDGE + 1e-9
        return hold_wave(stop=stop, vgate=lambda time: 0.6 - 2e6 * time)

    with pytest.raises(hold_lib.UnsettledError):
        hold_lib.judge_code(run, VDD, 5)


def test_judge_code_lost_not_rerun():
    settles = []

    def run(code, settle):
        settles.append(settle)
        stop = hold_lib.T_BUILD + settle + hold_lib.T_JUDGE + 1e-9
        return hold_wave(amplitude=lambda time: np.full(time.size, 0.3), stop=stop)

    assert not hold_lib.judge_code(run, VDD, 5)[0]
    assert settles == [hold_lib.T_SETTLE]


def test_held_slow_drift_passes():
    wave = hold_wave(amplitude=lambda time: 2.0 * (1 - 2e6 * time))
    assert hold_lib.held(wave, 20e-9, 30e-9, VDD)[0]


def test_held_below_floor():
    wave = hold_wave(amplitude=lambda time: np.full(time.size, 0.4))
    verdict, reason = hold_lib.held(wave, 20e-9, 30e-9, VDD)
    assert not verdict
    assert "below" in reason


def test_held_amp_ok_drop():
    wave = hold_wave(amp_ok=lambda time: np.where((time > 25e-9) & (time < 26e-9), 0.0, VDD))
    assert hold_lib.held(wave, 20e-9, 30e-9, VDD) == (False, "amp_ok low")


def test_held_collapsed():
    wave = hold_wave(amplitude=lambda time: np.where(time < 15e-9, 2.0, 0.0))
    assert not hold_lib.held(wave, 20e-9, 30e-9, VDD)[0]


def test_judge_wrong_mode():
    time = np.arange(0.0, 40e-9, STEP)
    swing = np.sin(2 * np.pi * 1.9e9 * time)
    wave = hold_wave()
    wave["outp"], wave["outn"] = VDD + swing, VDD - swing
    verdict, reason = hold_lib.judge(wave, 20e-9, 30e-9, VDD)
    assert verdict == "lost"
    assert "1.900 GHz" in reason


def test_held_unsettled_bias():
    wave = hold_wave(vgate=lambda time: 0.6 - 2e6 * time)
    with pytest.raises(bench.MeasureError):
        hold_lib.held(wave, 20e-9, 30e-9, VDD)


def test_held_bias_ripple_passes():
    # 9 mV peak to peak at the tank frequency on a settled vgate, as the
    # bypassed filter leaves it, is not a moving bias.
    wave = hold_wave(vgate=lambda time: 0.6 + 4.5e-3 * np.sin(2 * np.pi * 3.37e9 * time + 1.0))
    assert hold_lib.held(wave, 20e-9, 30e-9, VDD)[0]


@pytest.mark.parametrize("slope", [1e6, -1e6])
def test_held_bias_ramp_under_ripple(slope):
    # 1 mV a ns under the same ripple moves the means 8 mV, in either direction.
    wave = hold_wave(vgate=lambda time: 0.6 + slope * (time - 20e-9)
                     + 4.5e-3 * np.sin(2 * np.pi * 3.37e9 * time + 1.0))
    with pytest.raises(hold_lib.UnsettledError):
        hold_lib.held(wave, 20e-9, 30e-9, VDD)


def test_held_bias_half_slope_passes():
    # 0.5 mV a ns moves the means by 4 mV, inside the 5 mV guard; twice that fails above.
    wave = hold_wave(vgate=lambda time: 0.6 + 0.5e6 * (time - 20e-9))
    assert hold_lib.held(wave, 20e-9, 30e-9, VDD)[0]


def test_held_short_window():
    with pytest.raises(bench.MeasureError):
        hold_lib.held(hold_wave(), 22e-9, 30e-9, VDD)


def test_held_past_the_run():
    with pytest.raises(bench.MeasureError):
        hold_lib.held(hold_wave(stop=25e-9), 20e-9, 30e-9, VDD)


# Failing-code search

def search(threshold, top=13):
    probed = []

    def judge(code):
        probed.append(code)
        return code > threshold

    return hold_lib.failing_code(judge, top, 0), probed


@pytest.mark.parametrize("threshold", [-1, 0, 3, 7, 11, 12])
def test_failing_code_found(threshold):
    failing, probed = search(threshold)
    assert failing == threshold
    assert len(probed) <= 5
    assert len(set(probed)) == len(probed)


def test_failing_code_top_fails():
    with pytest.raises(bench.MeasureError):
        search(13)


def test_failing_code_empty_range():
    with pytest.raises(bench.MeasureError):
        hold_lib.failing_code(lambda code: True, -1, 0)


def test_guess_code_unknown_corner():
    assert bench.guess_code("no_such_corner") == bench.vco_lib.CLASS_C_CODE


def test_classc_of():
    assert bench.classc_of(5) == 5 + bench.CLASSC_MARGIN
    assert bench.classc_of(-1) == bench.FLOOR_CODE
    with pytest.raises(bench.MeasureError):
        bench.classc_of(bench.STARTUP_CODE - bench.CLASSC_MARGIN)


# Figures

def test_current_cut():
    assert bench.current_cut_pct(3.3e-3, 2.1e-3) == pytest.approx(36.364, abs=1e-3)
    assert bench.current_cut_pct(2.1e-3, 3.3e-3) == pytest.approx(-57.143, abs=1e-3)


def test_current_cut_from_waves():
    startup = hold_lib.window_figures(hold_wave(current=4.0e-3), 10e-9, 30e-9)
    classc = hold_lib.window_figures(hold_wave(current=2.0e-3), 10e-9, 30e-9)
    assert bench.current_cut_pct(startup["current"], classc["current"]) == pytest.approx(50.0, abs=0.1)


def test_current_cut_bad_input():
    with pytest.raises(bench.MeasureError):
        bench.current_cut_pct(0.0, 2.1e-3)
    with pytest.raises(bench.MeasureError):
        bench.current_cut_pct(3.3e-3, float("nan"))


def test_worst_both_orders():
    assert bench.worst([41.0, 36.5]) == 36.5
    assert bench.worst([36.5, 41.0]) == 36.5
    assert bench.worst([0.61, 0.72]) == 0.61
    assert bench.worst([0.72, 0.61]) == 0.61


def test_worst_bad_input():
    with pytest.raises(bench.MeasureError):
        bench.worst([])
    with pytest.raises(bench.MeasureError):
        bench.worst([36.0, float("nan")])


# Band search

def test_find_band():
    edges = [(3.45e9, 3.60e9), (3.34e9, 3.48e9), (3.25e9, 3.38e9), (3.16e9, 3.28e9), (3.08e9, 3.19e9)]
    probed = []

    def edges_of(band):
        probed.append(band)
        return edges[band]

    assert bench.find_band(3.36e9, edges_of, start=4, bands=range(5)) == 2
    assert probed == [4, 3, 2]
    assert bench.find_band(3.20e9, edges_of, start=0, bands=range(5)) == 3


def test_find_band_outside():
    edges = [(3.25e9, 3.38e9), (3.16e9, 3.28e9)]
    with pytest.raises(bench.MeasureError):
        bench.find_band(3.10e9, lambda band: edges[band], start=0, bands=range(2))
    with pytest.raises(bench.MeasureError):
        bench.find_band(3.50e9, lambda band: edges[band], start=1, bands=range(2))


def test_nearest_band_both_sides():
    edges = {0: (3.18e9, 3.30e9), 2: (3.10e9, 3.21e9), 3: (3.07e9, 3.17e9)}
    assert bench.nearest_band(3.36e9, edges) == 0
    assert bench.nearest_band(3.00e9, edges) == 3
    assert bench.nearest_band(3.20e9, edges) in (0, 2)
    with pytest.raises(bench.MeasureError):
        bench.nearest_band(3.2e9, {})


def test_find_band_inverted_edges():
    with pytest.raises(bench.MeasureError):
        bench.find_band(3.30e9, lambda band: (3.40e9, 3.20e9), start=0, bands=range(2))


# Deck

def test_deck_text(tmp_path):
    schedule = [(0.0, 14), (12e-9, 5)]
    deck = hold_lib.deck_text(tmp_path / "header.spice", tmp_path / "cells.spice", 1.14, 6, schedule, 30e-9,
                              tmp_path / "wave.txt")
    assert "xladder ladder3 ladder2 ladder1 ladder0 bypass ib_gate vgate vdd 0 gate_bias" in deck
    assert "vbypass bypasssrc 0 1.14" in deck
    assert "vladder3 ladder3src 0 pwl(0 1.14 1.2e-08 1.14 1.205e-08 0)" in deck
    assert "vladder2 ladder2src 0 pwl(0 1.14)" in deck
    assert "vladder0 ladder0src 0 pwl(0 0 1.2e-08 0 1.205e-08 1.14)" in deck
    assert "vband2 band2src 0 1.14" in deck and "vband0 band0src 0 0" in deck
    assert "set num_threads=1" in deck
    # Two time points 1 fs apart at 128 ns print alike at wrdata's default digits.
    assert "set numdgt=12" in deck
    assert " m=" not in deck


def test_deck_text_bad_schedule(tmp_path):
    for schedule in ([], [(1e-9, 14)], [(0.0, 14), (12e-9, 5), (10e-9, 6)], [(0.0, 14), (40e-9, 5)]):
        with pytest.raises(bench.MeasureError):
            hold_lib.deck_text("h", "n", 1.2, 4, schedule, 30e-9, tmp_path / "wave.txt")


def test_main_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 2


def test_main_missing_header(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert bench.main() == 1


# Start-up walk summary

def walk_wave(codes=(14, 13, 12, 11, 12, 13), drop_at=3, search=True, dwell=20e-9):
    """Walk traces that step the ladder once a dwell, drop amp_ok at one step and end in the search."""
    time_end = dwell * (len(codes) + 1)
    wave = hold_wave(stop=time_end)
    time = wave["time"]
    ladder = np.full(time.size, codes[-1])
    state = np.full(time.size, startup_walk.STATE_SEARCH if search else 9)
    for k, code in enumerate(codes):
        inside = (time >= k * dwell) & (time < (k + 1) * dwell)
        ladder[inside] = code
        state[inside] = startup_walk.STATE_WALK if k <= drop_at else 9
    wave["amp_ok"] = np.where((time > (drop_at + 0.5) * dwell) & (time < (drop_at + 1.5) * dwell), 0.0, VDD)
    for k in range(4):
        wave[f"ladder{k}"] = VDD * ((ladder >> k) & 1)
        wave[f"state{k}"] = VDD * ((state >> k) & 1)
    return wave


def test_walk_summary():
    summary = startup_walk.walk_summary(walk_wave(), VDD, 20e-9)
    assert summary["codes"] == [14, 13, 12, 11, 12, 13]
    assert summary["failing"] == 11
    assert summary["classc"] == 13
    assert summary["search_start"] == pytest.approx(120e-9, abs=2 * STEP)
    assert summary["startup"]["amplitude"] == pytest.approx(2.0, rel=5e-3)


def test_walk_summary_no_drop():
    assert startup_walk.walk_summary(walk_wave(drop_at=99), VDD, 20e-9)["failing"] == -1


def test_walk_summary_no_search():
    with pytest.raises(bench.MeasureError):
        startup_walk.walk_summary(walk_wave(search=False), VDD, 20e-9)


def test_walk_code_msb_first():
    levels = [np.array([VDD, 0.0]), np.array([VDD, 0.0]), np.array([VDD, VDD]), np.array([0.0, 0.0])]
    assert list(startup_walk.code_of(levels, VDD)) == [14, 2]
    assert list(startup_walk.code_of(levels[::-1], VDD)) == [7, 4]


def test_walk_header_matches_corner():
    text = startup_walk.header_text("ss_cold")
    assert "mos_ss" in text and "res_wcs" in text
    assert hold_lib.header_value(text, "temp") == -40
    assert hold_lib.header_value(text, "vdd") == 1.14


@pytest.mark.parametrize("slope", [1e6, -1e6])
def test_judge_lost_under_a_moving_bias(slope):
    # A tank that stopped before the window is lost, although vgate still
    # climbs back (band 1, code 1 at ff); a live tank under the same ramp raises.
    ramp = lambda time: 0.41 + slope * (time - 20e-9)
    dead = hold_wave(amplitude=lambda time: np.where(time < 12e-9, 2.0, 0.0), vgate=ramp)
    assert hold_lib.judge(dead, 20e-9, 30e-9, VDD)[0] == "lost"
    with pytest.raises(hold_lib.UnsettledError):
        hold_lib.judge(hold_wave(vgate=ramp), 20e-9, 30e-9, VDD)
