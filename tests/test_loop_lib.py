"""Loop measurement tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop_lib as lib  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
F_REF = 125e6


def vco_wave(f, stop, points_per_cycle=40, delay=0.0):
    t = np.arange(0, stop, 1 / (f * points_per_cycle))
    return t, 0.6 * np.sin(2 * np.pi * f * (t - delay))


def divided_edges(f, ratios, delay):
    """fb rising edges a fixed delay after every 2P-th VCO rising edge."""
    cycles = np.concatenate(([0], np.cumsum(2 * np.asarray(ratios))))
    return (cycles + 1) / f + delay


# Waveform files

def test_read_wrdata_good():
    table = lib.read_wrdata(os.path.join(CASES, "loop_wave_ok.txt"), ["a", "b"])
    assert table["a"][1] == pytest.approx(0.6)
    assert table["b"][2] == pytest.approx(0.0)


@pytest.mark.parametrize("name", ["loop_wave_garbled.txt", "loop_wave_short.txt", "loop_missing.txt"])
def test_read_wrdata_bad(name):
    with pytest.raises(lib.MeasureError):
        lib.read_wrdata(os.path.join(CASES, name), ["a", "b"])


def test_read_wrdata_wrong_columns():
    with pytest.raises(lib.MeasureError):
        lib.read_wrdata(os.path.join(CASES, "loop_wave_ok.txt"), ["a"])


# Edges

def test_edges_of_sine():
    f = 3.3e9
    t, v = vco_wave(f, 3e-9)
    rises = lib.edge_times(t, v, 0.0, rising=True)
    falls = lib.edge_times(t, v, 0.0, rising=False)
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, 1 / f), rel=1e-3)
    assert falls[0] == pytest.approx(0.5 / f, rel=1e-3)


def test_edges_reject_nan():
    t = np.linspace(0, 1, 5)
    with pytest.raises(lib.MeasureError):
        lib.edge_times(t, np.array([0, 1, np.nan, 0, 1]), 0.5)


# Divider counts

def test_counts_match_ratios():
    f = 3.3e9
    ratios = [13, 12, 15, 16, 15, 9, 17, 13]
    t, v = vco_wave(f, (2 * sum(ratios) + 6) / f)
    fb = divided_edges(f, ratios, delay=0.3 / f)
    counts = lib.cycle_counts(lib.edge_times(t, v, 0.0), fb)
    assert list(counts) == [2 * r for r in ratios]
    assert lib.count_errors(counts, ratios) == 0


def test_counts_catch_slip_and_factor_two():
    f = 3.3e9
    ratios = np.array([13, 12, 15, 16, 15, 13])
    wrong = ratios.copy()
    wrong[3] = 15
    t, v = vco_wave(f, (2 * ratios.sum() + 6) / f)
    counts = lib.cycle_counts(lib.edge_times(t, v, 0.0), divided_edges(f, wrong, 0.2 / f))
    assert lib.count_errors(counts, ratios) == 1
    assert lib.count_errors(counts // 2, ratios) == ratios.size


def test_counts_bad_input():
    with pytest.raises(lib.MeasureError):
        lib.cycle_counts([1e-9, 2e-9], [1.5e-9])
    with pytest.raises(lib.MeasureError):
        lib.count_errors([26, 26], [13])
    with pytest.raises(lib.MeasureError):
        lib.count_errors([6], [3])


def test_ratio_sampling():
    t = np.array([0.0, 1e-9, 2e-9])
    high = np.full(3, 1.2)
    low = np.zeros(3)
    assert lib.sample_ratios(t, [low, high, high, low, high], [1e-9], 1.2)[0] == 13
    with pytest.raises(lib.MeasureError):
        lib.sample_ratios(t, [low, np.full(3, 0.6), high, low, high], [1e-9], 1.2)


# Pump charge and phase error

def test_phase_errors_sign():
    period = 1 / F_REF
    ref = np.arange(5) * period + 1e-9
    late = lib.phase_errors(ref, ref + 0.7e-9, period)
    early = lib.phase_errors(ref, ref - 0.4e-9, period)
    assert late == pytest.approx(np.full(5, 0.7e-9))
    assert early == pytest.approx(np.full(5, -0.4e-9))


def test_phase_errors_missing_fb():
    period = 1 / F_REF
    with pytest.raises(lib.MeasureError):
        lib.phase_errors([1e-9, 9e-9], [1.2e-9], period)


def test_slipping_phase_errors():
    period = 8e-9
    ref = period * np.arange(4)
    fb = np.array([0.7e-9, period - 0.4e-9, 3 * period + 1.1e-9])
    errors = lib.slipping_phase_errors(ref, fb, period)
    assert errors[0] == pytest.approx(0.7e-9)
    assert errors[1] == pytest.approx(-0.4e-9)
    assert np.isnan(errors[2])
    assert errors[3] == pytest.approx(1.1e-9)
    with pytest.raises(lib.MeasureError):
        lib.slipping_phase_errors(ref, [], period)


def test_cycle_charge_pulse_and_offset():
    period = 1 / F_REF
    t = np.linspace(0, 3 * period, 30001)
    i_offset = -5e-6
    current = np.full_like(t, i_offset)
    width = 1.5e-9
    start = period
    current[(t >= start) & (t < start + width)] += 30e-6
    charge = lib.cycle_charge(t, current, [period + 0.5e-9], period)
    assert charge[0] == pytest.approx(30e-6 * width + i_offset * period, rel=1e-3)


def test_cycle_charge_outside():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(lib.MeasureError):
        lib.cycle_charge(t, np.zeros(11), [1e-9], 8e-9)


def test_wrong_sign_both_orders():
    errors = np.array([1.5e-9, 1.3e-9, -0.2e-9, 0.9e-9])
    right = np.array([40e-15, 35e-15, -5e-15, 20e-15])
    assert lib.wrong_sign_cycles(errors, right, 0.0, 10e-12) == (0, 4)
    assert lib.wrong_sign_cycles(errors, -right, 0.0, 10e-12) == (4, 4)
    flipped = right.copy()
    flipped[2] = -flipped[2]
    assert lib.wrong_sign_cycles(errors, flipped, 0.0, 10e-12) == (1, 4)
    assert lib.wrong_sign_cycles(errors[::-1], flipped[::-1], 0.0, 10e-12) == (1, 4)


def test_wrong_sign_static_error_and_deadband():
    errors = np.array([1.20e-9, 2.2e-9, 0.2e-9])
    charges = np.array([-1e-15, 30e-15, -30e-15])
    assert lib.wrong_sign_cycles(errors, charges, 1.2e-9, 20e-12) == (0, 2)
    with pytest.raises(lib.MeasureError):
        lib.wrong_sign_cycles(errors[:1], charges[:1], 1.2e-9, 20e-12)
    with pytest.raises(lib.MeasureError):
        lib.wrong_sign_cycles(errors, charges[:2], 1.2e-9, 20e-12)


# Frequency after settling

def mash_like(count, seed=3):
    rng = np.random.default_rng(seed)
    return 13 + rng.integers(-3, 5, size=count)


def test_settle_ppm_known_offset():
    n = 13.2
    target = 2 * n * F_REF
    ratios = mash_like(400)
    f = target * (1 + 100e-6)
    fb = divided_edges(f, ratios, delay=0.1e-9)
    assert lib.settle_ppm(fb, ratios, target, 2) == pytest.approx(100, abs=0.01)


def test_settle_ppm_worst_window_both_orders():
    target = 3.3e9
    ratios = np.full(200, 13)
    slow = divided_edges(target * (1 - 80e-6), ratios[:100], 0.0)
    fast_periods = 2 * 13 / (target * (1 + 30e-6))
    fast = slow[-1] + fast_periods * np.arange(1, 101)
    first = np.concatenate((slow, fast))
    assert lib.settle_ppm(first, ratios, target, 2) == pytest.approx(-80, abs=0.01)
    slow_periods = 2 * 13 / (target * (1 - 80e-6))
    fast = divided_edges(target * (1 + 30e-6), ratios[:100], 0.0)
    second = np.concatenate((fast, fast[-1] + slow_periods * np.arange(1, 101)))
    assert lib.settle_ppm(second, ratios, target, 2) == pytest.approx(-80, abs=0.01)


def test_settle_ppm_bad_input():
    with pytest.raises(lib.MeasureError):
        lib.settle_ppm(np.arange(5) * 8e-9, np.full(4, 13), 3.3e9, 2)
    with pytest.raises(lib.MeasureError):
        lib.mean_vco_frequency(np.arange(5) * 8e-9, np.full(5, 13))


# Supply power and duty

def test_mean_power():
    t = np.linspace(0, 8e-9, 801)
    current = np.where((t % 2e-9) < 1e-9, 10e-3, 0.0)
    assert lib.mean_power(t, np.full_like(t, 10e-3), 1.2, 0, 8e-9) == pytest.approx(12e-3)
    assert lib.mean_power(t, current, 1.2, 0, 8e-9) == pytest.approx(6e-3, rel=2e-2)
    with pytest.raises(lib.MeasureError):
        lib.mean_power(t, current, 1.2, 0, 9e-9)


def test_duty_both_polarities():
    f = 1.65e9
    t = np.linspace(0, 10 / f, 20001)
    phase = (t * f) % 1
    wave = np.where(phase < 0.4, 1.2, 0.0)
    assert lib.duty_pct(t, wave, 0.6) == pytest.approx(40, abs=0.2)
    assert lib.duty_pct(t, 1.2 - wave, 0.6) == pytest.approx(60, abs=0.2)


def test_duty_flat_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(lib.MeasureError):
        lib.duty_pct(t, np.zeros(100), 0.6)


def test_paired_errors_beyond_half_period():
    period = 1 / F_REF
    ref = np.arange(4) * period + 2e-9
    late = np.array([1.0e-9, 2.5e-9, 4.6e-9, 3.1e-9])
    fb = np.concatenate(([ref[0] - period + 0.3e-9], ref + late))
    assert lib.paired_phase_errors(ref, fb, period) == pytest.approx(late)
    with pytest.raises(lib.MeasureError):
        lib.phase_errors(ref, fb, period)


def test_paired_errors_slip_and_missing():
    period = 1 / F_REF
    ref = np.arange(3) * period
    with pytest.raises(lib.MeasureError):
        lib.paired_phase_errors(ref, np.array([0.1e-9, period + 0.1e-9]), period)
    with pytest.raises(lib.MeasureError):
        lib.paired_phase_errors(ref, np.array([0.1e-9, 2.5 * period, 3.6 * period]), period)
    with pytest.raises(lib.MeasureError):
        lib.paired_phase_errors(ref, np.array([4.5e-9, 12.5e-9, 20.5e-9]), period)


def test_check_log_breakpoints():
    clean = "ngspice run\nten: done\n"
    assert lib.check_log(clean, "x.log") == clean
    stopped = ("1 : condition met: stop when v(a) < 0.3\ntran simulation interrupted\n"
               "2 : condition met: stop when v(a) > 0.8\nsimulation interrupted\n")
    assert lib.check_log(stopped, "x.log", breakpoints=2) == stopped
    with pytest.raises(lib.MeasureError):
        lib.check_log(stopped, "x.log")
    with pytest.raises(lib.MeasureError):
        lib.check_log(stopped, "x.log", breakpoints=3)
    with pytest.raises(lib.MeasureError):
        lib.check_log("tran simulation interrupted\n", "x.log", breakpoints=1)
    with pytest.raises(lib.MeasureError):
        lib.check_log(stopped + "doAnalyses: TRAN:  Timestep too small\n", "x.log", breakpoints=2)


# Start frequency over a window

def test_window_frequency_known_offset():
    target = 3.3e9
    for offset_ppm in (40.0, -40.0, 3000.0):
        f = target * (1 + offset_ppm * 1e-6)
        edges = (np.arange(200) + 0.37) / f
        assert lib.window_frequency_ppm(edges, 20e-9, 22e-9, target) == pytest.approx(offset_ppm, abs=0.01)


def test_window_frequency_catches_factor_two_and_sign():
    target = 3.3e9
    edges = np.arange(200) / (2 * target)
    assert lib.window_frequency_ppm(edges, 20e-9, 22e-9, target) == pytest.approx(1e6, rel=1e-6)
    slow = np.arange(200) / (target * (1 - 100e-6))
    assert lib.window_frequency_ppm(slow, 20e-9, 22e-9, target) == pytest.approx(-100, abs=0.01)


def test_window_frequency_reads_only_its_window():
    target = 3.3e9
    early = np.arange(80) / (target * 1.01)
    late = early[-1] + np.arange(1, 120) / target
    edges = np.concatenate((early, late))
    assert lib.window_frequency_ppm(edges, late[10], late[10] + 2e-9, target) == pytest.approx(0, abs=0.01)
    assert lib.window_frequency_ppm(edges, early[10], early[10] + 2e-9, target) == pytest.approx(1e4, rel=1e-6)


@pytest.mark.parametrize("edges, start, stop, target", [
    ([], 1e-9, 3e-9, 3.3e9),
    (np.arange(50) / 3.3e9, 1e-9, 30e-9, 3.3e9),
    (np.arange(50) / 3.3e9, 3e-9, 1e-9, 3.3e9),
    (np.arange(50) / 3.3e9, 1e-9, 1.5e-9, 3.3e9),
    (np.arange(50) / 3.3e9, 1e-9, 3e-9, 0.0),
    (np.r_[np.arange(50) / 3.3e9, np.nan], 1e-9, 3e-9, 3.3e9),
    (np.arange(50)[::-1] / 3.3e9, 1e-9, 3e-9, 3.3e9),
])
def test_window_frequency_bad_input_fails(edges, start, stop, target):
    with pytest.raises(lib.MeasureError):
        lib.window_frequency_ppm(edges, start, stop, target)
