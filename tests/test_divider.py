# Divider bench measurement tests

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import divider  # noqa: E402

CASES = os.path.join(HERE, "cases")
PERIOD = 1e-9


def square(cycles, points=40, vdd=1.2, delay=0.0):
    time = np.arange(cycles * points) * PERIOD / points
    phase = ((time - delay) / PERIOD) % 1.0
    return time, np.where(phase < 0.5, vdd, 0.0)


def edges_at(cycles):
    return np.arange(cycles) * PERIOD


# Edges
def test_rising_edges_land_on_rising_crossings():
    time = np.linspace(0, 5 * PERIOD, 5001)
    value = 0.6 + 0.6 * np.sin(2 * np.pi * time / PERIOD)
    found = divider.rising_edges(time, value, 0.6)
    expected = np.arange(1, 5) * PERIOD
    assert found.size == 4
    assert np.max(np.abs(found - expected)) < 1e-13


def test_rising_edges_ignore_falling_crossings():
    time, value = square(4)
    found = divider.rising_edges(time, value, 0.6)
    assert np.allclose(np.diff(found), PERIOD)
    distance = np.abs((found / PERIOD + 0.5) % 1.0 - 0.5)
    assert np.all(distance < 0.03)


@pytest.mark.parametrize("time, value", [
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0]), np.array([0.0])),
])
def test_rising_edges_refuse_garbled_waveforms(time, value):
    with pytest.raises(divider.MeasureError):
        divider.rising_edges(time, value, 0.5)


# Counting
def test_count_cycles_known_ratios():
    clock = edges_at(80)
    out = np.cumsum([2, 8, 9, 17, 16, 15]) * PERIOD + 0.3 * PERIOD
    assert divider.count_cycles(clock, out) == [8, 9, 17, 16, 15]


def test_count_cycles_doubles_with_a_clock_twice_as_fast():
    clock = np.arange(160) * PERIOD / 2
    out = np.cumsum([2, 8, 9]) * PERIOD + 0.3 * PERIOD
    assert divider.count_cycles(clock, out) == [16, 18]


def test_count_cycles_refuses_output_edge_on_a_clock_edge():
    clock = edges_at(40)
    out = np.array([2.3, 10.3, 19.01]) * PERIOD
    with pytest.raises(divider.MeasureError):
        divider.count_cycles(clock, out)


def test_count_cycles_refuses_output_beyond_the_clock_record():
    clock = edges_at(20)
    out = np.array([2.3, 10.3, 25.3]) * PERIOD
    with pytest.raises(divider.MeasureError):
        divider.count_cycles(clock, out)


# Reading P
def test_sample_bits_reads_lsb_first():
    time = np.array([0.0, 1.0])
    bits = [np.full(2, 1.2 * ((21 >> bit) & 1)) for bit in range(5)]
    assert divider.sample_bits(time, bits, [0.5], 0.24, 0.96) == [21]


def test_sample_bits_refuses_mid_rail():
    time = np.array([0.0, 1.0])
    bits = [np.zeros(2) for _ in range(4)] + [np.array([0.0, 1.2])]
    with pytest.raises(divider.MeasureError):
        divider.sample_bits(time, bits, [0.5], 0.24, 0.96)


# Comparison
def test_compare_finds_a_wrong_period_in_either_order():
    assert divider.compare([8, 10, 17], [8, 9, 17]) == [(1, 9, 10)]
    assert divider.compare([17, 10, 8], [17, 9, 8]) == [(1, 9, 10)]
    assert divider.compare([9, 17], [17, 9]) == [(0, 17, 9), (1, 9, 17)]


def test_compare_refuses_unequal_lengths():
    with pytest.raises(divider.MeasureError):
        divider.compare([8, 9], [8])


def test_changes_found_keeps_direction():
    assert divider.changes_found([15, 16, 9, 17], [(15, 16), (16, 15), (9, 17), (17, 9)]) == [(15, 16), (9, 17)]


def test_locate_finds_the_sequence_or_fails():
    assert divider.locate([8, 8, 8, 9, 10], [9, 10]) == 3
    with pytest.raises(divider.MeasureError):
        divider.locate([8, 9, 10], [10, 9])


# Whole records
def test_analyse_case_file():
    counts, ratios, lag = divider.analyse(os.path.join(CASES, "divider_wave.txt"), 1.2, 0)
    assert counts == [8, 9, 17, 16, 15]
    assert ratios == counts
    assert np.allclose(lag, 0.3 * PERIOD)


def test_analyse_refuses_garbled_file():
    with pytest.raises(divider.MeasureError):
        divider.analyse(os.path.join(CASES, "divider_wave_garbled.txt"), 1.2, 0)


def test_analyse_refuses_missing_file(tmp_path):
    with pytest.raises(divider.MeasureError):
        divider.analyse(str(tmp_path / "none.txt"), 1.2, 0)


def test_state_file_writes_msb_first_and_raises_done_two_states_past_the_list():
    lines = divider.state_file([8, 31]).splitlines()
    assert len(lines) == 8
    assert lines[0] == "0 0s 1s 0s 0s 0s 0s 0 -> 1"
    assert lines[3] == "1 1s 1s 1s 1s 1s 0s 1 -> 2"
    assert lines[4] == "2 1s 1s 1s 1s 1s 0s 0 -> 3"
    assert lines[7] == "3 1s 1s 1s 1s 1s 1s 1 -> 3"


def test_state_file_done_follows_the_last_ratio_in_either_order():
    rising = divider.state_file([9, 17]).splitlines()
    falling = divider.state_file([17, 9]).splitlines()
    assert rising[-1] == "3 1s 0s 0s 0s 1s 1s 1 -> 3"
    assert falling[-1] == "3 0s 1s 0s 0s 1s 1s 1 -> 3"


# Logs
def test_check_log_passes_a_clean_run_and_a_met_stop():
    assert divider.check_log("Note: done\n", "pattern") == "Note: done\n"
    stopped = "1 : condition met: stop  when v(done) > 0.6000\ntran simulation interrupted\n"
    assert divider.check_log(stopped, "pattern") == stopped


def test_check_log_refuses_an_error_or_an_interruption_without_its_stop():
    with pytest.raises(divider.MeasureError):
        divider.check_log("Error: no such vector\n", "pattern")
    with pytest.raises(divider.MeasureError):
        divider.check_log("tran simulation interrupted\n", "pattern")
    with pytest.raises(divider.MeasureError):
        divider.check_log("1 : condition met: stop\nSimulation interrupted due to error!\n", "pattern")


def test_pattern_deck_stops_on_done_and_restores_trtol(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".include sg13g2_stdcell.spice\n")
    netlist.write_text("")
    deck = divider.pattern_deck(str(header), str(netlist), 1.2, 1.79e9, 185e-12, [8, 9],
                                str(tmp_path / "pattern.txt")).splitlines()
    assert "stop when v(done) > 0.6000" in deck
    assert "set xtrtol=7" in deck
    assert deck.index("stop when v(done) > 0.6000") < next(i for i, line in enumerate(deck) if line.startswith("tran "))
    step = float(next(line for line in deck if line.startswith("tran ")).split()[1])
    assert step == pytest.approx(1 / 1.79e9 / 33, rel=1e-5)
    mash = divider.mash_deck(str(header), str(netlist), 1.2, 1.79e9, 185e-12, 50e-9, 100e-9)
    assert "stop when" not in mash


def test_fb_delay_deck_ends_half_a_period_past_the_edges_read(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".include sg13g2_stdcell.spice\n")
    netlist.write_text("")
    for ratio in (13, 31):
        deck = divider.fb_delay_deck(str(header), str(netlist), 1.2, ratio=ratio).splitlines()
        stop = float(next(line for line in deck if line.startswith("tran ")).split()[2])
        clock = 2 / divider.FB_DELAY_VCO_HZ
        assert stop == pytest.approx((divider.START_CYCLES + (divider.FB_DELAY_PERIODS + 0.5) * ratio) * clock)
        assert stop > (divider.START_CYCLES + divider.FB_DELAY_PERIODS * ratio) * clock


def test_mash_timing_enables_past_the_start_and_holds_the_sequence():
    enable_at, stop = divider.mash_timing(1e9)
    assert enable_at == pytest.approx((divider.START_CYCLES + 0.5) * PERIOD)
    assert stop - enable_at == pytest.approx((divider.MASH_PERIODS + 2) * (divider.MASH_INT + 1) * PERIOD)
    slow_enable, slow_stop = divider.mash_timing(0.5e9)
    assert slow_enable == pytest.approx(2 * enable_at)
    assert slow_stop == pytest.approx(2 * stop)
