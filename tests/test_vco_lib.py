"""VCO bench measurements"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import vco_lib  # noqa: E402
from vco_lib import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def uneven_time(stop, points, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


# crossings and frequency
def test_rising_crossings_fall_on_whole_periods():
    time = uneven_time(9.5e-9, 4000)
    crossings = vco_lib.rising_crossings(time, np.sin(2 * np.pi * 1e9 * time))
    assert len(crossings) == 9
    assert np.allclose(crossings, np.arange(1, 10) * 1e-9, atol=2e-13)


def test_inverted_wave_crosses_half_a_period_later():
    time = uneven_time(10e-9, 4000)
    crossings = vco_lib.rising_crossings(time, -np.sin(2 * np.pi * 1e9 * time))
    assert np.allclose(crossings[:3], [0.5e-9, 1.5e-9, 2.5e-9], atol=2e-13)


def test_frequency_of_known_sine():
    time = uneven_time(10e-9, 3000)
    freq, start, stop = vco_lib.frequency(time, 0.7 * np.sin(2 * np.pi * 3.3e9 * time + 0.3))
    assert freq == pytest.approx(3.3e9, rel=1e-4)
    assert stop - start == pytest.approx(vco_lib.MEASURED_CYCLES / 3.3e9, rel=1e-4)


def test_frequency_uses_the_last_cycles():
    time = np.linspace(0, 10e-9, 20001)
    chirp = np.where(time < 5e-9, np.sin(2 * np.pi * 2e9 * time),
                     np.sin(2 * np.pi * 3e9 * (time - 5e-9)))
    freq, _, _ = vco_lib.frequency(time, chirp, cycles=8)
    assert freq == pytest.approx(3e9, rel=1e-3)


def test_too_few_crossings_fail():
    time = np.linspace(0, 2e-9, 500)
    with pytest.raises(MeasureError):
        vco_lib.frequency(time, np.sin(2 * np.pi * 3e9 * time))


def test_flat_wave_fails():
    time = np.linspace(0, 10e-9, 500)
    with pytest.raises(MeasureError):
        vco_lib.frequency(time, np.zeros_like(time))


def test_time_going_back_fails():
    time = np.linspace(0, 10e-9, 500)
    time[100] = time[98]
    with pytest.raises(MeasureError):
        vco_lib.rising_crossings(time, np.sin(2 * np.pi * 3e9 * time))


# averages and point measurements
def test_window_mean_of_a_ramp():
    time = uneven_time(1.0, 1000)
    assert vco_lib.window_mean(time, 2 * time, 0.2, 0.6) == pytest.approx(0.8, rel=1e-3)


def synthetic_point(freq=3.3e9, amplitude=0.5, vdd=1.2):
    time = uneven_time(10e-9, 4000)
    phase = 2 * np.pi * freq * time
    return {
        "time": time,
        "outp": vdd + amplitude * np.sin(phase),
        "outn": vdd - amplitude * np.sin(phase),
        "gate1": 0.36 - 0.9 * amplitude * np.sin(phase),
        "gate2": 0.36 + 0.9 * amplitude * np.sin(phase),
        "itank": np.full_like(time, 2e-3),
        "icore": np.full_like(time, 0.1e-3),
    }


def test_measure_point_known_answers():
    result = vco_lib.measure_point(synthetic_point(), 1.2)
    assert result["freq"] == pytest.approx(3.3e9, rel=1e-4)
    assert result["amplitude"] == pytest.approx(1.0, rel=1e-3)
    assert result["current"] == pytest.approx(2.1e-3, rel=1e-9)
    assert result["power"] == pytest.approx(2.52e-3, rel=1e-9)
    assert result["vgd_peak"] == pytest.approx(1.2 + 0.5 - 0.36 + 0.45, rel=1e-3)
    assert result["vds_peak"] == pytest.approx(1.7, rel=1e-3)


def test_measure_point_picks_the_worse_side():
    point = synthetic_point()
    point["gate2"] = point["gate2"] - 0.2
    assert vco_lib.measure_point(point, 1.2)["vgd_peak"] == pytest.approx(1.79 + 0.2, rel=1e-3)
    point = synthetic_point()
    point["gate1"] = point["gate1"] - 0.2
    assert vco_lib.measure_point(point, 1.2)["vgd_peak"] == pytest.approx(1.79 + 0.2, rel=1e-3)


# files
def test_read_point_case():
    point = vco_lib.read_point(os.path.join(CASES, "vco_point.txt"))
    assert set(point) == {"time", *vco_lib.COLUMNS}
    assert vco_lib.measure_point(point, 1.2)["freq"] == pytest.approx(3.3e9, rel=1e-3)


@pytest.mark.parametrize("name", ["vco_point_garbled.txt", "vco_point_short.txt", "vco_point_nan.txt",
                                  "vco_point_absent.txt"])
def test_bad_point_files_fail(name):
    with pytest.raises(MeasureError):
        vco_lib.read_point(os.path.join(CASES, name))


def test_header_vdd():
    assert vco_lib.header_vdd(os.path.join(CASES, "vco_header.spice")) == pytest.approx(1.14)
    with pytest.raises(MeasureError):
        vco_lib.header_vdd(os.path.join(CASES, "vco_header_novdd.spice"))


# deck
def test_code_bits_most_significant_first():
    assert vco_lib.code_bits(4, 4) == [0, 1, 0, 0]
    assert vco_lib.code_bits(1, 3) == [0, 0, 1]
    with pytest.raises(ValueError):
        vco_lib.code_bits(8, 3)


def test_deck_sets_ladder_and_band_bits(tmp_path):
    deck = vco_lib.deck_text("h.spice", "n.spice", 1.2, [1, 6], [0.3, 0.85], str(tmp_path), code=4)
    assert "vladder2 ladsrc2 0 1.2" in deck
    assert "vladder3 ladsrc3 0 0" in deck
    first = deck.index("alter vband0 dc = 1.2")
    second = deck.index("alter vband2 dc = 1.2")
    assert first < second
    assert deck.count("\ntran ") == 4
    assert "xdiv outp outn" in deck and "xpeak outp outn" in deck


def test_deck_for_chosen_points(tmp_path):
    deck = vco_lib.deck_text("h.spice", "n.spice", 1.2, [0, 5], [0.3, 0.6, 0.85], str(tmp_path),
                             points=[(5, 2)], reltol=1e-4)
    assert deck.count("\ntran ") == 1
    assert "alter vtunesrc dc = 0.85" in deck
    assert "alter vband2 dc = 1.2" in deck and "alter vband0 dc = 1.2" in deck
    assert "reltol=0.0001" in deck


# band coverage
EDGES = [(3.50e9, 3.64e9), (3.43e9, 3.57e9), (3.36e9, 3.49e9), (3.29e9, 3.42e9)]


def test_overlap_known_answer():
    overlaps = vco_lib.overlaps_pct(EDGES)
    assert overlaps == pytest.approx([100 * 0.06 / 0.13, 100 * 0.06 / 0.13, 100 * 0.07 / 0.14])


def test_overlap_order_of_input_does_not_matter():
    assert vco_lib.overlaps_pct(EDGES[::-1]) == pytest.approx(vco_lib.overlaps_pct(EDGES))


@pytest.mark.parametrize("narrow_first", [True, False])
def test_smallest_overlap_found_at_either_end(narrow_first):
    edges = [(3.00e9, 3.10e9), (3.09e9, 3.19e9), (3.14e9, 3.24e9)]
    if not narrow_first:
        edges = [(3.00e9, 3.10e9), (3.05e9, 3.15e9), (3.14e9, 3.24e9)]
    overlaps = vco_lib.overlaps_pct(edges)
    assert min(overlaps) == pytest.approx(10.0)
    assert overlaps.index(min(overlaps)) == (0 if narrow_first else 1)


def test_gap_gives_negative_overlap_and_splits_coverage():
    edges = [(3.00e9, 3.10e9), (3.12e9, 3.22e9), (3.20e9, 3.40e9)]
    assert min(vco_lib.overlaps_pct(edges)) == pytest.approx(-20.0)
    assert vco_lib.coverage(edges, centre=3.28e9) == pytest.approx((3.12e9, 3.40e9))
    assert vco_lib.coverage(edges, centre=3.05e9) == pytest.approx((3.00e9, 3.10e9))


def test_coverage_without_centre_takes_the_widest():
    edges = [(3.00e9, 3.10e9), (3.50e9, 3.70e9)]
    assert vco_lib.coverage(edges, centre=3.3e9) == pytest.approx((3.50e9, 3.70e9))


def test_coverage_of_nothing_fails():
    with pytest.raises(MeasureError):
        vco_lib.coverage([])


def test_band_edges_reject_bad_tables():
    assert vco_lib.band_edges([[3.2e9, 3.1e9, 3.3e9]]) == [(3.1e9, 3.3e9)]
    with pytest.raises(MeasureError):
        vco_lib.band_edges([[3.2e9, np.nan]])
    with pytest.raises(MeasureError):
        vco_lib.band_edges([3.2e9, 3.3e9])


def test_kvco_of_linear_sweep():
    vtunes = np.array([0.3, 0.5, 0.85])
    table = np.array([3.0e9 + 220e6 * vtunes, 3.2e9 + 110e6 * vtunes])
    slopes = vco_lib.kvco(vtunes, table)
    assert slopes[0] == pytest.approx([220e6, 220e6])
    assert slopes[1] == pytest.approx([110e6, 110e6])
    with pytest.raises(MeasureError):
        vco_lib.kvco(vtunes[::-1], table)


def test_tuning_table_rejects_a_dead_point(monkeypatch):
    live = {"freq": 3.3e9, "amplitude": 1.5}
    dead = {"freq": 3.2e9, "amplitude": 0.05}
    monkeypatch.setattr(vco_lib, "sweep", lambda *args, **kwargs: {0: [live, live], 1: [live, dead]})
    with pytest.raises(MeasureError):
        vco_lib.tuning_table("w", "h", "n", bands=(0, 1), vtunes=(0.3, 0.85))
    monkeypatch.setattr(vco_lib, "sweep", lambda *args, **kwargs: {0: [live, live], 1: [live, live]})
    assert vco_lib.tuning_table("w", "h", "n", bands=(0, 1), vtunes=(0.3, 0.85)).shape == (2, 2)
