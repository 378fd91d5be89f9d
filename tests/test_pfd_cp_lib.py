"""Charge pump and lock window measurements"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import pump_lib  # noqa: E402
from pump_lib import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
PERIOD = pump_lib.PERIOD


def square(high, period=PERIOD, cycles=6, delay=1e-9, edge=20e-12, vdd=1.2):
    """Trapezoid pulse train with uneven sampling between the corners."""
    points = [(0.0, 0.0)]
    for k in range(cycles):
        start = delay + k * period
        points += [(start, 0.0), (start + edge, vdd), (start + high, vdd), (start + high + edge, 0.0)]
    points.append((delay + cycles * period, 0.0))
    time, value = np.array(points).T
    fine = np.sort(np.concatenate([time, np.linspace(0, time[-1], 997)]))
    fine = np.unique(fine)
    return fine, np.interp(fine, time, value)


# Files

def test_read_table_columns():
    table = pump_lib.read_table(os.path.join(CASES, "pump_table.txt"), ["i"])
    assert table["x"] == pytest.approx([0.3, 0.4, 0.5, 0.6])
    assert table["i"][2] == pytest.approx(7.0e-6)


@pytest.mark.parametrize("name", ["pump_table_garbled.txt", "pump_table_nan.txt", "pump_table_absent.txt"])
def test_read_table_rejects_bad_files(name):
    with pytest.raises(MeasureError):
        pump_lib.read_table(os.path.join(CASES, name), ["i"])


def test_read_table_rejects_wrong_column_count():
    with pytest.raises(MeasureError):
        pump_lib.read_table(os.path.join(CASES, "pump_table.txt"), ["i", "v"])


# Pump currents

def metered(iup, idn, ioff, points=5):
    vctrl = np.linspace(0.3, 0.85, points)
    idle = np.full(points, ioff)
    return pump_lib.currents_from_meter(vctrl, idle, idle - iup, idle + idn)


def test_pump_split_and_figures():
    figures = pump_lib.pump_figures(metered(30e-6, 29e-6, 6e-6))
    assert figures["icp_up_ua"] == pytest.approx(30.0)
    assert figures["icp_dn_ua"] == pytest.approx(29.0)
    assert figures["offset_pct"] == pytest.approx(20.0)
    assert figures["updn_mismatch_pct"] == pytest.approx(200 / 59, rel=1e-6)


def test_mismatch_sign_follows_the_larger_current():
    assert pump_lib.pump_figures(metered(29e-6, 30e-6, 6e-6))["updn_mismatch_pct"] == pytest.approx(-200 / 59)


@pytest.mark.parametrize("flip", [False, True])
def test_worst_mismatch_in_both_orders(flip):
    vctrl = np.linspace(0.3, 0.85, 4)
    iup = np.array([30e-6, 30e-6, 30e-6, 30e-6])
    idn = np.array([27e-6, 30e-6, 30.5e-6, 31e-6])
    if flip:
        iup, idn = idn[::-1], iup
    idle = np.full(4, 6e-6)
    figures = pump_lib.pump_figures(pump_lib.currents_from_meter(vctrl, idle, idle - iup, idle + idn))
    expected = 200 * 3 / 57
    assert figures["updn_mismatch_worst_pct"] == pytest.approx(-expected if flip else expected)


@pytest.mark.parametrize("flip", [False, True])
def test_current_spread_takes_the_wider_source(flip):
    vctrl = np.linspace(0.3, 0.85, 3)
    flat = np.array([30e-6, 30e-6, 30e-6])
    sloped = np.array([28e-6, 30e-6, 32e-6])
    iup, idn = (sloped, flat) if flip else (flat, sloped)
    idle = np.full(3, 6e-6)
    figures = pump_lib.pump_figures(pump_lib.currents_from_meter(vctrl, idle, idle - iup, idle + idn))
    assert figures["icp_spread_pct"] == pytest.approx(100 * 4 / 30)


def test_pump_with_wrong_sign_fails():
    with pytest.raises(MeasureError):
        pump_lib.pump_figures(metered(-30e-6, 29e-6, 6e-6))


def test_pump_outside_sweep_fails():
    with pytest.raises(MeasureError):
        pump_lib.pump_figures(metered(30e-6, 30e-6, 6e-6), at=0.95)


def test_pump_sweeps_of_unequal_length_fail():
    with pytest.raises(MeasureError):
        pump_lib.currents_from_meter([0.3, 0.5], [1e-6, 1e-6], [0, 0, 0], [2e-6, 2e-6])


def test_static_error_balances_charge():
    lag = pump_lib.static_error(30e-6, 33e-6, 6e-6, reset=0.4e-9)
    assert lag == pytest.approx((6e-6 * PERIOD + 3e-6 * 0.4e-9) / 30e-6)
    assert lag == pytest.approx(1.64e-9)


@pytest.mark.parametrize("charge, expected", [(-9e-15, 1.45e-9 + 0.3e-9), (9e-15, 1.45e-9 - 0.3e-9)])
def test_balanced_lag_moves_against_leftover_charge(charge, expected):
    assert pump_lib.balanced_lag(1.45e-9, charge, 30e-6) == pytest.approx(expected)


def test_balanced_lag_rejects_zero_current():
    with pytest.raises(MeasureError):
        pump_lib.balanced_lag(1.45e-9, 1e-15, 0.0)


# Filter

def test_filter_fit_recovers_elements():
    freq = np.logspace(3, 9, 61)
    values = (18e3, 90e-12, 3e-12, 3e3, 1e-12)
    z_in, z_tune = pump_lib.filter_model(freq, *values)
    fitted = pump_lib.fit_filter(freq, z_in, z_tune, start=(10e3, 50e-12, 5e-12, 5e3, 2e-12))
    for name, value in zip(("r1", "c1", "c2", "r3", "c3"), values):
        assert fitted[name] == pytest.approx(value, rel=1e-3)


def test_filter_model_known_points():
    z_in, z_tune = pump_lib.filter_model([1.0], 18e3, 90e-12, 3e-12, 3e3, 1e-12)
    assert abs(z_in[0]) == pytest.approx(1 / (2 * np.pi * 94e-12), rel=1e-3)
    assert z_tune[0] == pytest.approx(z_in[0], rel=1e-3)


def test_filter_fit_rejects_nan():
    freq = np.logspace(3, 9, 20)
    z_in, z_tune = pump_lib.filter_model(freq, 18e3, 90e-12, 3e-12, 3e3, 1e-12)
    z_in[4] = np.nan
    with pytest.raises(MeasureError):
        pump_lib.fit_filter(freq, z_in, z_tune)


def test_filter_fit_rejects_other_network():
    freq = np.logspace(3, 9, 20)
    z_in = 1e3 * np.ones(20, dtype=complex)
    with pytest.raises(MeasureError):
        pump_lib.fit_filter(freq, z_in, z_in)


# Edges and ripple

def test_crossings_of_sine():
    time = np.linspace(0, 2e-9, 2001)
    value = np.sin(2 * np.pi * 1e9 * time + 0.1)
    rises = pump_lib.crossings(time, value, 0.0, rising=True)
    falls = pump_lib.crossings(time, value, 0.0, rising=False)
    assert rises == pytest.approx([(1 - 0.1 / (2 * np.pi)) * 1e-9, (2 - 0.1 / (2 * np.pi)) * 1e-9], abs=1e-13)
    assert falls == pytest.approx([(0.5 - 0.1 / (2 * np.pi)) * 1e-9, (1.5 - 0.1 / (2 * np.pi)) * 1e-9], abs=1e-13)


def test_crossings_reject_backward_time():
    with pytest.raises(MeasureError):
        pump_lib.crossings([0, 2, 1, 3], [0, 1, 0, 1], 0.5)


def test_pulse_widths_known():
    time, value = square(2e-9)
    widths = pump_lib.pulse_widths(time, value, 0.6)
    assert np.median(widths) == pytest.approx(2e-9, abs=2e-12)


def test_pulse_widths_tell_short_from_long():
    short = np.median(pump_lib.pulse_widths(*square(0.4e-9), 0.6))
    long = np.median(pump_lib.pulse_widths(*square(0.8e-9), 0.6))
    assert long == pytest.approx(2 * short, rel=0.02)


def test_pulse_widths_without_pulse_fail():
    with pytest.raises(MeasureError):
        pump_lib.pulse_widths(np.linspace(0, 1e-8, 50), np.zeros(50), 0.6)


def test_harmonics_ignore_drift():
    time = np.sort(np.concatenate([np.linspace(0, 100e-9, 3000), np.random.default_rng(3).uniform(0, 100e-9, 500)]))
    omega = 2 * np.pi * pump_lib.F_REF
    value = 0.575 + 2e3 * time + 1e-3 * np.sin(omega * time + 0.3) + 0.3e-3 * np.cos(2 * omega * time)
    amplitudes = pump_lib.harmonics(time, value, pump_lib.F_REF, 16e-9, 10, count=4)
    assert amplitudes[0] == pytest.approx(1e-3, rel=0.01)
    assert amplitudes[1] == pytest.approx(0.3e-3, rel=0.02)
    assert amplitudes[2] < 1e-5


def test_harmonics_outside_waveform_fail():
    time = np.linspace(0, 50e-9, 500)
    with pytest.raises(MeasureError):
        pump_lib.harmonics(time, np.zeros(500), pump_lib.F_REF, 16e-9, 10)


def test_average_of_pulse_train():
    time, value = square(2e-9, vdd=1.0, edge=1e-15)
    assert pump_lib.average(time, value, 1e-9, 1e-9 + 4 * PERIOD) == pytest.approx(0.25, rel=1e-3)


def test_average_outside_fails():
    time, value = square(2e-9)
    with pytest.raises(MeasureError):
        pump_lib.average(time, value, 0.0, 1e-6)


def test_spur_known_value():
    assert pump_lib.spur_dbc(200e6, 1e-3, 125e6) == pytest.approx(20 * np.log10(0.8e-3))
    assert pump_lib.spur_dbc(400e6, 1e-3, 125e6) - pump_lib.spur_dbc(200e6, 1e-3, 125e6) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("kvco, ripple", [(0, 1e-3), (200e6, 0), (-200e6, 1e-3)])
def test_spur_rejects_non_positive(kvco, ripple):
    with pytest.raises(MeasureError):
        pump_lib.spur_dbc(kvco, ripple)


# Lock window

def sweep_flags(lags, early_edge, late_edge):
    lags = np.asarray(lags)
    return lags, lags < early_edge, lags > late_edge


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_window_thresholds_in_any_order(order):
    lags = np.concatenate([np.arange(-0.6e-9, 0.1e-9, 50e-12), np.arange(3.0e-9, 4.0e-9, 50e-12)])
    if order == "falling":
        lags = lags[::-1]
    elif order == "shuffled":
        lags = np.random.default_rng(7).permutation(lags)
    early, late = pump_lib.window_thresholds(*sweep_flags(lags, -0.27e-9, 3.42e-9))
    assert early == pytest.approx(-0.275e-9, abs=1e-13)
    assert late == pytest.approx(3.425e-9, abs=1e-13)


def test_window_with_two_changes_fails():
    lags = np.linspace(-1e-9, 4e-9, 30)
    _, early, late = sweep_flags(lags, -0.3e-9, 3.4e-9)
    early[20] = True
    with pytest.raises(MeasureError):
        pump_lib.window_thresholds(lags, early, late)


def test_window_with_swapped_flags_fails():
    lags, early, late = sweep_flags(np.linspace(-1e-9, 4e-9, 30), -0.3e-9, 3.4e-9)
    with pytest.raises(MeasureError):
        pump_lib.window_thresholds(lags, late, early)


def test_window_of_unequal_lengths_fails():
    with pytest.raises(MeasureError):
        pump_lib.window_thresholds(np.zeros(6), np.zeros(5), np.zeros(6))


def test_window_figures_known():
    figures = pump_lib.window_figures(-0.3e-9, 3.5e-9, 1.5e-9)
    assert figures["window_margin_ns"] == pytest.approx(1.8 - 1.2)
    assert figures["window_exit_cycles"] == pytest.approx(2.0e-9 / 8e-12)


def test_window_figures_pick_sides_in_both_orders():
    left = pump_lib.window_figures(-0.3e-9, 3.5e-9, 1.3e-9)
    right = pump_lib.window_figures(-0.5e-9, 3.3e-9, 1.3e-9)
    assert left["window_margin_ns"] == pytest.approx(1.6 - 1.2)
    assert right["window_margin_ns"] == pytest.approx(1.8 - 1.2)
    assert left["window_exit_cycles"] == pytest.approx(2.2e-9 / 8e-12)
    assert right["window_exit_cycles"] == pytest.approx(2.0e-9 / 8e-12)


def test_window_figures_outside_fail():
    with pytest.raises(MeasureError):
        pump_lib.window_figures(-0.3e-9, 3.5e-9, 3.6e-9)


# Kvco

def test_lock_point_known():
    kvco, vtune = pump_lib.lock_point((0.575, 0.725), (3.28e9, 3.31e9), 3.30e9)
    assert kvco == pytest.approx(200e6)
    assert vtune == pytest.approx(0.675)


def test_lock_point_either_side():
    kvco, vtune = pump_lib.lock_point((0.575, 0.425), (3.32e9, 3.29e9), 3.30e9)
    assert kvco == pytest.approx(200e6)
    assert vtune == pytest.approx(0.475)


def test_lock_point_out_of_range_fails():
    with pytest.raises(MeasureError):
        pump_lib.lock_point((0.575, 0.725), (3.40e9, 3.41e9), 3.30e9)


def fake_vco(band, step=0.02):
    return 3.60e9 * (1 - step) ** band


def searched(target, freqs):
    probed = []

    def freq_of(band):
        probed.append(band)
        return freqs[band]

    return pump_lib.search_bands(freq_of, target), probed


def spaced(top=3.45e9, halves=4):
    """Band presets a whole number of half steps apart, band 0 highest."""
    step = halves * pump_lib.control.HALF_STEP * pump_lib.control.SIXTEENTH_HZ
    return {band: top - step * band for band in range(8)}


@pytest.mark.parametrize("band", [0, 2, 3, 5, 7])
def test_band_search_returns_the_band_on_the_target(band):
    print(f"bands four half steps apart, target on band {band}'s preset")
    freqs = spaced()
    bands, probed = searched(freqs[band], freqs)
    assert bands == [band]
    assert probed[0] == 3 and len(set(probed)) <= 4


@pytest.mark.parametrize("side", [-1, 1])
def test_band_search_takes_the_nearer_neighbour_on_either_side(side):
    print("target a tenth of the spacing from band 4, toward band 3 or 5")
    freqs = spaced()
    spacing = freqs[3] - freqs[4]
    bands, _ = searched(freqs[4] - side * 0.1 * spacing, freqs)
    assert bands == [4]
    bands, _ = searched(freqs[4] - side * 0.9 * spacing, freqs)
    assert bands == [4 + side]


@pytest.mark.parametrize("target", [4.0e9, 3.0e9])
def test_band_search_outside_every_band_fails(target):
    print(f"target {target / 1e9} GHz outside bands 3.60 to 3.12 GHz")
    with pytest.raises(MeasureError):
        searched(target, {band: fake_vco(band) for band in range(8)})


# preset frequencies read at tt in the .ci/run on 1253154, bands 0, 3 and 5 to 7 filled in 40 MHz apart
TT_PRESETS = {0: 3.3589e9, 1: 3.3183e9, 2: 3.2777e9, 3: 3.2380e9, 4: 3.1984e9, 5: 3.1600e9, 6: 3.1220e9,
              7: 3.0850e9}


def test_band_search_branches_where_a_count_straddles():
    print("band 1 reads across the half step in its two roundings")
    target = pump_lib.control.target_sixteenths(13.2)
    half = pump_lib.control.HALF_STEP
    freqs = dict(TT_PRESETS)
    freqs[1] = ((target + half) // 16 + 0.5) * 16 * pump_lib.control.SIXTEENTH_HZ
    freqs[0] = freqs[1] + 40e6
    assert [16 * count - target > half for count in pump_lib.control.counts(freqs[1])] == [False, True]
    bands, _ = searched(3.30e9, freqs)
    assert bands == [1, 2]


def test_band_search_rejects_a_missing_frequency():
    print("band 3 without a frequency, then a target of NaN")
    freqs = {band: fake_vco(band) for band in range(8)}
    freqs[3] = float("nan")
    with pytest.raises(MeasureError):
        searched(3.30e9, freqs)
    with pytest.raises(MeasureError):
        searched(float("nan"), {band: fake_vco(band) for band in range(8)})


def test_lock_point_rejects_falling_curve():
    with pytest.raises(MeasureError):
        pump_lib.lock_point((0.575, 0.725), (3.31e9, 3.28e9))


# Lock run

def synthetic_lock(lag=1.7e-9, reset=0.4e-9, slopes=(-10.0, 50.0, 30.0), cycles=12, vdd=1.2):
    time = np.linspace(0, 1e-9 + cycles * PERIOD, 40001)
    phase = (time - 1e-9) % PERIOD

    def level(high):
        return np.where((time >= 1e-9) & high, vdd, 0.0)

    run = {
        "time": time,
        "ref": level(phase < PERIOD / 2),
        "fb": level(((time - 1e-9 - lag) % PERIOD < PERIOD / 2) & (time >= 1e-9 + lag)),
        "up": level(phase < lag + reset),
        "dn": level((phase >= lag) & (phase < lag + reset)),
        "ipfd": np.full_like(time, 20e-6),
        "isampler": np.full_like(time, 15e-6),
        "ipump": np.full_like(time, 110e-6),
    }
    for node, slope in zip(("zero", "vctrl", "vtune"), slopes):
        run[node] = 0.6 + slope * time + 1e-3 * np.sin(2 * np.pi * pump_lib.F_REF * time)
    return run


ELEMENTS = {"r1": 18e3, "c1": 90e-12, "c2": 3e-12, "r3": 3e3, "c3": 1e-12}


def test_lock_figures_known_run():
    figures = pump_lib.lock_figures(synthetic_lock(), 1.2, ELEMENTS)
    assert figures["lag_ns"] == pytest.approx(1.7, abs=0.005)
    assert figures["reset_pulse_ps"] == pytest.approx(400, abs=5)
    assert figures["up_pulse_ps"] == pytest.approx(2100, abs=5)
    assert figures["ripple"][0] == pytest.approx(1e-3, rel=0.01)
    expected = (90e-12 * -10.0 + 3e-12 * 50.0 + 1e-12 * 30.0) * PERIOD
    assert figures["charge_fc_per_cycle"] == pytest.approx(expected * 1e15, rel=0.01)
    assert figures["pump_uw"] == pytest.approx(132.0, rel=1e-3)


def test_lock_figures_too_short_fails():
    with pytest.raises(MeasureError):
        pump_lib.lock_figures(synthetic_lock(cycles=5), 1.2, ELEMENTS)


# Band search

def synthetic_search(offset, cycles=100, preset=0.576, settle=50e-9):
    """vtune settling onto preset plus offset, with ripple at ref and at fb that a whole beat cancels."""
    time = np.linspace(0, 1e-9 + cycles * PERIOD, 20001)
    ripple = 2e-3 * np.sin(2 * np.pi * pump_lib.F_REF * time) + 1e-3 * np.cos(2 * np.pi * pump_lib.SEARCH_FB_HZ * time)
    vtune = preset + offset * (1 - np.exp(-time / settle)) + ripple
    return time, vtune, np.full_like(time, preset) + 1e-4 * np.sin(2 * np.pi * pump_lib.F_REF * time)


@pytest.mark.parametrize("offset", [-0.085, 0.004, -0.004])
def test_search_offset_known(offset):
    time, vtune, preset = synthetic_search(offset)
    assert pump_lib.search_offset(time, vtune, preset) == pytest.approx(offset, abs=5e-5)


def test_search_offset_reads_only_the_last_cycles():
    time, vtune, preset = synthetic_search(-0.085)
    vtune = np.where(time < time[-1] - pump_lib.SEARCH_ANALYSED * PERIOD - 1e-9, vtune + 0.3, vtune)
    assert pump_lib.search_offset(time, vtune, preset) == pytest.approx(-0.085, abs=5e-5)


def test_search_offset_against_a_moving_preset():
    time, vtune, preset = synthetic_search(0.0)
    assert pump_lib.search_offset(time, vtune, preset - 0.01) == pytest.approx(0.01, abs=5e-5)


def test_search_offset_rejects_garbled_runs():
    time, vtune, preset = synthetic_search(-0.085)
    with pytest.raises(MeasureError):
        pump_lib.search_offset(time, vtune[:-1], preset)
    with pytest.raises(MeasureError):
        pump_lib.search_offset(time, np.where(time > 5e-7, np.nan, vtune), preset)
    with pytest.raises(MeasureError):
        pump_lib.search_offset(time[:2], vtune[:2], preset[:2])
    with pytest.raises(MeasureError):
        pump_lib.search_offset([], [], [])


def test_search_offset_rejects_a_short_run():
    time, vtune, preset = synthetic_search(-0.085, cycles=pump_lib.SEARCH_ANALYSED - 1)
    with pytest.raises(MeasureError):
        pump_lib.search_offset(time, vtune, preset)


def test_search_table_with_missing_columns_fails():
    with pytest.raises(MeasureError):
        pump_lib.read_table(os.path.join(CASES, "pump_table.txt"), ["ref", "fb", "dn", "off", "on", "preset"])


@pytest.mark.parametrize("high", [0.7 * PERIOD, 0.3 * PERIOD])
def test_dn_share_known(high):
    time, dn = square(high, cycles=30)
    assert pump_lib.dn_share(time, dn, 1.2) == pytest.approx(high / PERIOD, abs=0.01)


def test_dn_share_rejects_garbled_runs():
    time, dn = square(0.7 * PERIOD, cycles=30)
    with pytest.raises(MeasureError):
        pump_lib.dn_share(time, dn[:-3], 1.2)
    with pytest.raises(MeasureError):
        pump_lib.dn_share(time, np.where(time > 1e-7, np.inf, dn), 1.2)


def test_search_deck_holds_one_pump_off():
    deck = pump_lib.search_deck("header.spice", "cells.spice", 1.2, 100, "out.txt").splitlines()
    assert "xcpoff up upb dn dnb enoff irefoff vctrloff vdd 0 cp" in deck
    assert "xcpon up upb dn dnb enon irefon vctrlon vdd 0 cp" in deck
    assert "venoffsrc enoffsrc 0 0" in deck
    assert "venonsrc enonsrc 0 1.2" in deck
    assert "vpresetsrc presetsrc 0 1.2" in deck
    assert not any(line.startswith("xcp") and "vctrlpreset" in line for line in deck)
    fb = next(line for line in deck if line.startswith("vfbsrc"))
    assert fb.split()[-1].rstrip(")") == f"{1 / 206.25e6:.6g}"
    stop = next(line for line in deck if line.startswith("tran")).split()[2]
    assert float(stop) == pytest.approx(1e-9 + 100 * PERIOD)


class FakePoints:
    """PointBench stand-in on given presets, 200 MHz a volt, counting the points it runs."""

    runs = []
    presets = {}

    def __init__(self, workdir, header, netlist, vdd, parallel=None, echo=print):
        self.cpu = 0.0

    def run(self, points):
        results = []
        for point in points:
            FakePoints.runs.append((point.band, point.vtune))
            freq = FakePoints.presets[point.band] + 200e6 * (point.vtune - pump_lib.LOCK_VTUNE)
            results.append({"held": True, "freq": freq})
        return results


def test_measure_kvco_runs_each_point_once(tmp_path, monkeypatch):
    print("3.30 GHz 5 MHz below band 2's preset: three or four bands at the preset, then band 2 toward the target")
    import vco_point

    FakePoints.runs = []
    FakePoints.presets = spaced(3.305e9 + 2 * (spaced()[0] - spaced()[1]))
    monkeypatch.setattr(vco_point, "PointBench", FakePoints)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    vcos = pump_lib.measure_kvco(str(tmp_path), os.path.join(CASES, "pump_header.spice"), "cells.spice",
                                 vdd=1.2, echo=lambda line: None)
    assert [vco["band"] for vco in vcos] == [2]
    assert vcos[0]["kvco"] == pytest.approx(200e6) and vcos[0]["vtune"] == pytest.approx(0.55, abs=1e-3)
    assert len(FakePoints.runs) == len(set(FakePoints.runs)) <= 5
    assert (2, pump_lib.LOCK_VTUNE - 0.15) in FakePoints.runs
