"""Stepped walk and band change tests"""

import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import step_lib  # noqa: E402
from corner import MeasureError  # noqa: E402
from model import control  # noqa: E402

VDD = 1.2
F_VCO = 3.3e9
STEP = 5e-12
T_REF = step_lib.T_REF
DWELL = control.DWELL_CYCLES
CLOCK_DELAY = 60e-12


def wave_of(start, stop, amp_ok_low=None, amplitude=2.0, envelope=None):
    """A tank oscillation with the buffered reference clock and amp_ok.

    amp_ok is high from the first edge and low from amp_ok_low on, as the
    clocked comparator leaves it about 0.3 ns after an edge. envelope(time)
    scales the amplitude where given.
    """
    time_ = np.arange(start, stop + STEP / 2, STEP)
    swing = amplitude * (envelope(time_) if envelope else np.ones(time_.size))
    phase = 2 * np.pi * F_VCO * time_
    clock_phase = (time_ - step_lib.FIRST_EDGE - CLOCK_DELAY) % T_REF
    clock = np.where(clock_phase < T_REF / 2, VDD, 0.0)
    amp_ok = np.full(time_.size, VDD)
    if amp_ok_low is not None:
        amp_ok[time_ >= amp_ok_low] = 0.0
    return {"time": time_, "outp": VDD + swing / 2 * np.sin(phase), "outn": VDD - swing / 2 * np.sin(phase),
            "itank": np.full(time_.size, 2.2e-3), "icore": np.full(time_.size, 0.3e-3), "amp_ok": amp_ok,
            "vgate": np.full(time_.size, 0.7), "ref_clk": clock}


def after_edge(edge):
    """When the comparator's output moves after reference edge number edge."""
    return step_lib.edge_time(edge) + CLOCK_DELAY + 0.3e-9


def stopped(wave, end):
    """The wave up to the first sample at or after end, as a run stopped there writes it."""
    last = int(np.searchsorted(wave["time"], end)) + 1
    return {key: value[:last] for key, value in wave.items()}


# Logic outputs through buffers

def pwl_points(lines, name):
    text = next(line for line in lines if line.startswith(f"v{name} "))
    if "pwl" not in text:
        return [(0.0, float(text.split()[-1]))]
    values = [float(value) for value in re.search(r"pwl\(([^)]*)\)", text).group(1).split()]
    return list(zip(values[::2], values[1::2]))


def test_bus_moves_every_bit_at_its_edge():
    print("ladder 8 to 7 at edge 8 flips all four bits 0.2 ns after the edge")
    lines = step_lib.bus_lines("ladder", [(None, 8), (8, 7)], 4, VDD)
    at = step_lib.edge_time(8) + step_lib.REGISTER_DELAY
    assert pwl_points(lines, "ladder3") == [(0.0, VDD), (pytest.approx(at), VDD),
                                            (pytest.approx(at + step_lib.BIT_EDGE), 0.0)]
    assert pwl_points(lines, "ladder0")[-1] == (pytest.approx(at + step_lib.BIT_EDGE), VDD)
    assert "xbufladder2 ladder2 ladderin2 vdd 0 sg13g2_buf_1" in lines
    print("a bit that keeps its level gets no edge")
    lines = step_lib.bus_lines("band", [(None, 7), (19, 3)], 3, VDD)
    assert pwl_points(lines, "band0") == [(0.0, VDD)]
    assert pwl_points(lines, "band2")[-1][1] == 0.0


def test_bus_refuses_no_start_value_or_edges_out_of_order():
    with pytest.raises(MeasureError):
        step_lib.bus_lines("band", [(3, 7)], 3, VDD)
    with pytest.raises(MeasureError):
        step_lib.bus_lines("ladder", [(None, 8), (10, 7), (9, 8)], 4, VDD)


# Walk schedule

def test_walk_steps_a_code_each_dwell_to_the_floor():
    walk = step_lib.Walk(8, 0.576, floor=5)
    print(f"steps {walk.steps()}")
    assert walk.steps() == [(8, 7), (8 + DWELL, 6), (8 + 2 * DWELL, 5)]
    assert [walk.code_after(edge) for edge in (0, 7, 8, 8 + DWELL - 1, 8 + DWELL, 200)] == [8, 8, 7, 7, 6, 5]
    assert walk.stop == pytest.approx(step_lib.edge_time(8 + 3 * DWELL) + step_lib.REGISTER_DELAY)
    for start in (control.STARTUP_CODE, 4):
        with pytest.raises(MeasureError):
            step_lib.Walk(start, 0.576, floor=5).steps()


# Reference edges and amp_ok samples

def test_edges_are_numbered_from_the_source():
    wave = wave_of(19e-9, 60e-9)
    edges = step_lib.numbered_edges(wave["time"], wave["ref_clk"], VDD)
    print(f"edges {sorted(edges)}")
    assert sorted(edges) == list(range(2, 7))
    assert edges[3] == pytest.approx(step_lib.edge_time(3) + CLOCK_DELAY, abs=STEP)


def test_edges_out_of_place_or_missing_fail():
    wave = wave_of(19e-9, 60e-9)
    late = dict(wave, time=wave["time"] + 3e-9)
    with pytest.raises(MeasureError):
        step_lib.numbered_edges(late["time"], late["ref_clk"], VDD)
    gap = wave["ref_clk"].copy()
    gap[(wave["time"] > 27e-9) & (wave["time"] < 30e-9)] = 0.0
    with pytest.raises(MeasureError):
        step_lib.numbered_edges(wave["time"], gap, VDD)
    with pytest.raises(MeasureError):
        step_lib.numbered_edges(wave["time"], np.zeros(wave["time"].size), VDD)


def test_samples_read_the_pin_before_each_edge():
    wave = wave_of(19e-9, 80e-9, amp_ok_low=after_edge(5))
    samples = step_lib.pin_samples(wave, VDD, 20e-9)
    print(f"samples {samples}")
    assert samples == {3: True, 4: True, 5: True, 6: False, 7: False, 8: False, 9: False, 10: False}


def test_a_run_stopped_at_the_fall_adds_the_next_edge_low():
    wave = stopped(wave_of(19e-9, 80e-9, amp_ok_low=after_edge(5)), after_edge(5) + 0.05e-9)
    samples = step_lib.pin_samples(wave, VDD, 20e-9)
    print(f"samples {samples}")
    assert samples == {3: True, 4: True, 5: True, 6: False}


# Walk result

def test_walk_marks_a_drop_inside_the_dwell_at_its_code():
    walk = step_lib.Walk(8, 0.576)
    drop = after_edge(8 + 10)
    print(f"amp_ok falls 10 cycles into code 7 at {drop * 1e9:.2f} ns")
    result = step_lib.walk_result(walk, stopped(wave_of(19e-9, walk.stop, drop), drop + 0.05e-9), VDD)
    assert (result["started"], result["failing"]) == (True, 7)


def test_walk_marks_a_drop_at_the_dwell_end_at_the_next_code():
    walk = step_lib.Walk(8, 0.576)
    print("amp_ok falls three and two edges before the next step")
    late = after_edge(8 + DWELL - 3)
    last = after_edge(8 + DWELL - 2)
    assert step_lib.walk_result(walk, stopped(wave_of(19e-9, walk.stop, late), late + 0.05e-9), VDD)["failing"] == 7
    assert step_lib.walk_result(walk, stopped(wave_of(19e-9, walk.stop, last), last + 0.05e-9), VDD)["failing"] == 6


def test_walk_reports_the_amplitude_of_each_whole_dwell():
    walk = step_lib.Walk(8, 0.576)
    drop = after_edge(8 + DWELL + 5)
    result = step_lib.walk_result(walk, stopped(wave_of(19e-9, walk.stop, drop, amplitude=1.8), drop + 0.05e-9),
                                  VDD)
    print(f"dwells {result['dwells']}")
    assert result["failing"] == 6
    assert [code for code, _, _ in result["dwells"]] == [7]
    assert result["dwells"][0][1] == pytest.approx(1.8, rel=0.01)
    assert result["dwells"][0][2] == pytest.approx(2.5e-3, rel=1e-6)


def test_walk_that_holds_to_the_floor_counts_below_it():
    walk = step_lib.Walk(3, 0.576, floor=1)
    result = step_lib.walk_result(walk, wave_of(19e-9, walk.stop + STEP), VDD)
    print(f"failing {result['failing']}")
    assert result["failing"] == 0
    with pytest.raises(MeasureError):
        step_lib.walk_result(walk, stopped(wave_of(19e-9, walk.stop), 300e-9), VDD)


def test_walk_starts_higher_after_a_drop_or_a_fade_at_its_start_code():
    walk = step_lib.Walk(8, 0.576)
    early = after_edge(5)
    print("amp_ok falls before the first step")
    result = step_lib.walk_result(walk, stopped(wave_of(19e-9, walk.stop, early), early + 0.05e-9), VDD)
    assert not result["started"]
    print("the start code fades by 1% a ns over the window before the first step")
    result = step_lib.walk_result(walk, stopped(wave_of(19e-9, walk.stop, after_edge(20),
                                                        envelope=lambda t: np.exp(-1e7 * t)), after_edge(20) + 1e-10),
                                  VDD)
    assert not result["started"] and "drifting" in result["reason"]
    print("a run stopped at ARM, amp_ok already low there")
    result = step_lib.walk_result(walk, stopped(wave_of(19e-9, walk.stop, 0.0), step_lib.ARM), VDD)
    assert not result["started"] and "before the first step" in result["reason"]
    print("a drop marked at the start code itself")
    edge = 8 - control.AMP_OK_SYNC_CYCLES
    drop = after_edge(edge)
    result = step_lib.walk_result(walk, stopped(wave_of(19e-9, walk.stop, drop), drop + 0.05e-9), VDD)
    assert not result["started"]


# Band change result

def change_wave(change, low=None, envelope=None, amplitude=1.7):
    return wave_of(change.at - step_lib.CHANGE_LEAD, change.stop, low, amplitude, envelope)


def test_a_held_change_reads_its_amplitude_and_dip():
    change = step_lib.Change(10, 7, 3, 0.576)

    def dip(time_):
        return 1.0 - 0.4 * np.exp(-np.maximum(time_ - change.at, 0.0) / 10e-9) * (time_ > change.at)

    result = step_lib.change_result(change, change_wave(change, envelope=dip), VDD)
    print(f"held {result['held']}, {result['amplitude']:.3f} V, lowest {result['dip']:.3f} V")
    assert result["held"]
    assert result["amplitude"] == pytest.approx(1.7, rel=0.01)
    assert result["dip"] == pytest.approx(0.6 * 1.7, rel=0.03)


def test_a_change_with_amp_ok_low_at_an_edge_drops():
    change = step_lib.Change(10, 7, 3, 0.576)
    wave = change_wave(change)
    wave["amp_ok"][(wave["time"] > after_edge(change.edge + 3)) & (wave["time"] < after_edge(change.edge + 4))] = 0.0
    result = step_lib.change_result(change, wave, VDD)
    print(result["reason"])
    assert not result["held"] and "amp_ok low" in result["reason"]


def test_a_change_below_the_trip_or_fading_drops():
    change = step_lib.Change(10, 7, 3, 0.576)
    assert not step_lib.change_result(change, change_wave(change, amplitude=0.7), VDD)["held"]
    fading = step_lib.change_result(change, change_wave(change, envelope=lambda t: np.exp(-(t - change.at) / 60e-9)),
                                    VDD)
    print(fading["reason"])
    assert not fading["held"]


def test_a_change_run_cut_short_fails():
    change = step_lib.Change(10, 7, 3, 0.576)
    with pytest.raises(MeasureError):
        step_lib.change_result(change, stopped(change_wave(change), change.stop - 20e-9), VDD)


def test_changes_follow_the_search_trials():
    print(f"changes {step_lib.CHANGES}")
    assert step_lib.CHANGES == ((7, 3), (3, 5))
    assert step_lib.preset_vtune(1.2) == pytest.approx(0.576)
    assert step_lib.drops([{"held": True}, {"held": False}]) == 1
    with pytest.raises(MeasureError):
        step_lib.drops([])


def test_a_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text("time v(outp) v(outn)\n0 1 2\n1e-12 1 2\n")
    with pytest.raises(MeasureError):
        step_lib.read_wave(path)


# Decks

def setup_of(tmp_path):
    ports = ["ladder3", "ladder2", "ladder1", "ladder0", "bypass", "iref", "vgate", "vboost", "vdd", "vss"]
    nets = {port: port for port in ports}
    nets.update(iref="ibgate", vss="0", vbuf="vbuf")
    return {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "vdd": VDD,
            "split_path": tmp_path / "split.spice", "nets": nets,
            "split": {"ports": ports, "output_ports": ["bypass", "vgate", "vdd", "vss", "vbuf"]},
            "equivalents": {code: {"vth": 0.4 + 0.04 * code, "rth": 2.5e3, "viref": 0.7} for code in range(16)},
            "core_nets": {"outp", "outn", "vgate", "gate1", "gate2", "vbiasc", "vbiasa", "vbiasb", "vbank"}}


def names_of(deck):
    return [line.split()[0].lower() for line in deck.splitlines()
            if line.strip() and line[0].isalpha() and not line.startswith((".", "*"))]


def test_walk_deck_steps_the_whole_ladder_with_the_rail_on(tmp_path):
    walk = step_lib.Walk(8, 0.576)
    deck = step_lib.walk_deck(setup_of(tmp_path), walk, "wave.txt")
    names = names_of(deck.split(".control")[0])
    print(f"{len(names)} elements")
    assert len(names) == len(set(names))
    assert "xgate ladder3 ladder2 ladder1 ladder0 bypass ibgate vgate vboost vdd 0 gate_bias" in deck
    assert "xbufladder3 ladder3 ladderin3 vdd 0 sg13g2_buf_1" in deck
    assert "xbufband0 band0 bandin0 vdd 0 sg13g2_buf_1" in deck
    assert "vboost_en boost_ensrc 0 1.2" in deck and "vbypass bypasssrc 0 1.2" in deck
    assert "shold hold xgate.vbuf holdctl 0 swhold" in deck and "vhold hold 0 0.72" in deck
    assert "stop when v(amp_ok) lt 0.599 when time ge 2e-08" in deck
    assert f"tran 5e-12 {walk.stop:.6e} 1.900000e-08 5e-12" in deck
    assert "reltol" not in deck and " m=" not in deck


def test_change_deck_engages_the_filter_before_the_change(tmp_path):
    change = step_lib.Change(10, 7, 3, 0.576)
    deck = step_lib.change_deck(setup_of(tmp_path), change, "wave.txt", 1e-4)
    names = names_of(deck.split(".control")[0])
    assert len(names) == len(set(names))
    assert "vbypass bypasssrc 0 pwl(0 1.2 3.000000e-08 1.2 3.005000e-08 0)" in deck
    assert "vthev thev 0 0.8" in deck and "vtunesrc vtune 0 0.576" in deck
    at = step_lib.edge_time(change.edge) + step_lib.REGISTER_DELAY
    print(f"change at {at * 1e9:.1f} ns")
    assert f"vband2 bandsrc2 0 pwl(0 1.2 {at:.6e} 1.2 {at + step_lib.BIT_EDGE:.6e} 0)" in deck
    assert "vband0 bandsrc0 0 1.2\n" in deck
    assert "vboosten boostensrc 0 0" in deck and "stop when" not in deck
    assert ".option method=trap rshunt=1e12 reltol=0.0001" in deck


class Job:
    def __init__(self, folder, log_text, end, stop=300e-9):
        self.log = folder / "point.log"
        self.wave = folder / "point.txt"
        self.stop = stop
        self.log.write_text(log_text)
        self.wave.write_text("time v(outp)\n" + "".join(f"{t:.6e} 1.0\n" for t in np.linspace(0, end, 20)))


def test_walk_run_may_stop_only_at_its_condition(tmp_path):
    met = "condition met: stop  when v(amp_ok) < 0.599 when time >= 2e-08\ntran simulation interrupted\n"
    print("stopped at the drop, run to the end, cut short, timestep too small")
    assert step_lib.walk_reason(Job(tmp_path, met, 150e-9)) is None
    assert step_lib.walk_reason(Job(tmp_path, "", 300e-9)) is None
    assert step_lib.walk_reason(Job(tmp_path, "", 150e-9)) == "wave short of its stop"
    assert step_lib.walk_reason(Job(tmp_path, "Timestep too small\n", 150e-9)) == "timestep too small"
