"""Kvco and pump currents at each lock point, and the extra VCO points"""

from pathlib import Path

import numpy as np
import pytest

from model import bench, fit
from model.params import LoopParams, TuningCurve


def cubic(v):
    """A band with Kvco of 200 MHz/V at 0.5 V, bending both ways."""
    x = v - 0.5
    return 3.28e9 + 200e6 * x + 150e6 * x ** 2 - 400e6 * x ** 3


def cubic_slope(v):
    x = v - 0.5
    return 200e6 + 300e6 * x - 1200e6 * x ** 2


def test_local_kvco_of_a_quadratic_is_exact():
    print("the three nearest points of a quadratic give its slope anywhere between them")
    vtune = [0.30, 0.45, 0.50, 0.55, 0.85]
    curve = TuningCurve(0, vtune, [3.28e9 + 200e6 * (v - 0.5) + 150e6 * (v - 0.5) ** 2 for v in vtune])
    for v in (0.47, 0.50, 0.53):
        assert bench.lock_kvco(curve, v) == pytest.approx(200e6 + 300e6 * (v - 0.5), rel=1e-9)
        assert curve.local_kvco(v, 5) == pytest.approx(200e6 + 300e6 * (v - 0.5), rel=1e-9)


def test_local_kvco_uses_the_nearest_points():
    print("a curve with a kink: the slope comes from the side the lock point is on")
    vtune = np.array([0.30, 0.35, 0.40, 0.45, 0.50, 0.65, 0.70, 0.75, 0.80, 0.85])
    freq = np.where(vtune <= 0.55, 150e6 * vtune, 150e6 * 0.55 + 300e6 * (vtune - 0.55)) + 3.2e9
    curve = TuningCurve(0, vtune, freq)
    assert bench.lock_kvco(curve, 0.40) == pytest.approx(150e6, rel=1e-6)
    assert bench.lock_kvco(curve, 0.75) == pytest.approx(300e6, rel=1e-6)
    assert curve.local_kvco(0.40, 5) == pytest.approx(150e6, rel=1e-6)


def test_five_points_against_three_on_a_cubic_band():
    print("points 0.05 V either side of the lock point against three across the band")
    three = TuningCurve(0, [0.30, 0.575, 0.85], [cubic(v) for v in (0.30, 0.575, 0.85)])
    vtune = [0.30] + bench.local_points_needed(three, 0.57) + [0.575, 0.85]
    five = TuningCurve(0, vtune, [cubic(v) for v in vtune])
    assert five.vtune.size == 5
    v = 0.57
    assert bench.lock_kvco(three, v) == pytest.approx(float(three.kvco(v)), rel=1e-9)
    assert abs(bench.lock_kvco(five, v) / cubic_slope(v) - 1) < 0.01
    assert abs(bench.lock_kvco(three, v) / cubic_slope(v) - 1) > 0.1
    assert bench.lock_kvco(five, v) == pytest.approx(cubic_slope(v), rel=0.01)


def test_lock_point_takes_its_own_pump_currents():
    print("two lock points at different vtune get their own UP and DN")
    sweep = {"vctrl": np.linspace(0.30, 0.85, 12), "iup": np.linspace(29e-6, 31e-6, 12),
             "idn": np.linspace(31e-6, 29e-6, 12), "ioff": np.full(12, 6e-6)}
    curve = TuningCurve(0, [0.30, 0.575, 0.85], [3.2e9, 3.26e9, 3.32e9])
    p = LoopParams()
    low = bench.at_target(p, {0: curve}, 0, 3.2e9, sweep)
    high = bench.at_target(p, {0: curve}, 0, 3.32e9, sweep)
    assert low.v_lock == pytest.approx(0.30, abs=1e-6) and high.v_lock == pytest.approx(0.85, abs=1e-6)
    assert (low.icp_up, low.icp_dn) == pytest.approx((29e-6, 31e-6), rel=1e-6)
    assert (high.icp_up, high.icp_dn) == pytest.approx((31e-6, 29e-6), rel=1e-6)
    assert low.i_offset == pytest.approx(-6e-6)
    assert bench.at_target(p, {0: curve}, 0, 3.2e9).icp_up == p.icp_up


def test_points_added_around_a_lock_point():
    print("two points either side of the lock point, and none where five already bracket it")
    curve = TuningCurve(0, [0.30, 0.575, 0.85], [3.2e9, 3.26e9, 3.32e9])
    assert bench.local_points_needed(curve, 0.70) == [0.65, 0.75]
    assert bench.local_points_needed(curve, 0.32) == [0.37, 0.42]
    assert bench.local_points_needed(curve, 0.60) == [0.55, 0.65]
    five = TuningCurve(0, [0.30, 0.52, 0.575, 0.62, 0.85], [3.2e9, 3.25e9, 3.26e9, 3.27e9, 3.32e9])
    assert bench.local_points_needed(five, 0.60) == []
    assert bench.local_points_needed(five, 0.75) == [0.70, 0.80]


def bands_with_slopes(slopes):
    """Three-point bands at the plan's presets, each with its own Kvco."""
    curves, truth = {}, {}
    plan = bench.plan_vco()
    for band, slope in slopes.items():
        centre = float(plan[band].frequency(0.575))
        truth[band] = (lambda centre, slope: lambda v: centre + slope * (v - 0.575) + 50e6 * (v - 0.575) ** 2)(
            centre, slope)
        curves[band] = TuningCurve(band, [0.30, 0.575, 0.85], [truth[band](v) for v in (0.30, 0.575, 0.85)])
    presets = {band: curve.frequency(0.575) for band, curve in curves.items()}
    return curves, presets, truth


@pytest.mark.parametrize("order", [(150e6, 300e6), (300e6, 150e6)])
def test_every_band_gets_points_around_its_lock_points(order):
    print("each band gets two points around its lock points, and the extremes lie in the right bands")
    slopes = {band: 220e6 for band in range(8)}
    slopes[3], slopes[5] = order
    curves, presets, truth = bands_with_slopes(slopes)
    asked = []

    def measure(pairs):
        asked.extend(pairs)
        return [truth[band](v) for band, v in pairs]

    rows, rounds = bench.refine_extremes(LoopParams(), curves, presets, None, measure)
    assert rounds == 1
    judged = {band for _, band, summary in rows if summary is not None}
    assert {band for band, _ in asked} == judged
    for band in judged:
        assert curves[band].vtune.size >= 5
    for target, band, summary in rows:
        assert bench.local_points_needed(curves[band], summary["v_lock"]) == []
    low, high = bench.extreme_points(rows)
    assert (low[1], high[1]) == ((3, 5) if order[0] < order[1] else (5, 3))


def test_band_points_bracket_every_lock_point():
    print("two points just outside the lock points, then none for a band already covered")
    curve = TuningCurve(0, [0.30, 0.572, 0.85], [3.2e9, 3.26e9, 3.32e9])
    assert bench.band_points_needed(curve, [0.47, 0.52, 0.62, 0.68]) == [0.45, 0.70]
    covered = TuningCurve(0, [0.30, 0.45, 0.572, 0.70, 0.85], [3.2e9, 3.23e9, 3.26e9, 3.29e9, 3.32e9])
    assert bench.band_points_needed(covered, [0.47, 0.52, 0.62, 0.68]) == []
    assert len(bench.band_points_needed(curve, [0.33, 0.82])) >= 2


def test_extremes_that_keep_moving_fail(monkeypatch):
    print("extremes still short of points after the last round must fail")
    curves, presets, truth = bands_with_slopes({band: 200e6 + 10e6 * band for band in range(8)})
    monkeypatch.setattr(bench, "REFINE_ROUNDS", 0)
    with pytest.raises(fit.FitError):
        bench.refine_extremes(LoopParams(), curves, presets, None, lambda pairs: [truth[b](v) for b, v in pairs])


def test_batched_walk_measures_what_the_walk_needs():
    print("side-by-side preset walk gives the bands of the one-by-one walk, from either side")
    presets = {band: 3.58e9 / 1.02 ** band for band in range(8)}
    for start in (1, 4, 7):
        batches = []

        def measure(bands):
            batches.append(list(bands))
            return [presets[band] for band in bands]

        walked = bench.batched_walk(measure, 3.20e9, 3.36e9, 10.4e6, start=start)
        single = bench.preset_walk(lambda band: presets[band], 3.20e9, 3.36e9, 10.4e6, start=start)
        assert walked == single
        assert all(len(batch) <= bench.PARALLEL for batch in batches)
        assert sum(len(batch) for batch in batches) <= 8


class FakePoints:
    """Frequencies of the plan's bands, with every asked pair kept."""

    def __init__(self):
        self.asked = []
        self.plan = bench.plan_vco()

    def frequencies(self, pairs):
        self.asked.extend(pairs)
        return [float(self.plan[band].frequency(v)) for band, v in pairs]


def test_curves_only_for_the_bands_of_the_targets():
    print("tuning curves cover the bands the search can choose for the targets given, and no others")
    whole, narrow = FakePoints(), FakePoints()
    curves, presets = bench.measure_vco(whole, 0.575, 3.20e9, 3.36e9, 125e6)
    target = 2 * 13.2 * 125e6
    few, few_presets = bench.measure_vco(narrow, 0.575, 3.20e9, 3.36e9, 125e6, targets=(target,))
    assert all(presets[band] == value for band, value in few_presets.items())
    assert set(few) == set(bench.lock.search_bands(presets, target, 125e6))
    assert set(few) < set(curves)
    assert len(narrow.asked) < len(whole.asked)
    for band in few:
        assert list(few[band].freq) == list(curves[band].freq)


def test_presets_only_where_the_search_goes_without_the_walk():
    print("without the walk, N = 13.2 measures only the bands its search tries")
    walked, searched = FakePoints(), FakePoints()
    target = 2 * 13.2 * 125e6
    curves, presets = bench.measure_vco(walked, 0.575, 3.20e9, 3.36e9, 125e6, targets=(target,))
    few, few_presets = bench.measure_vco(searched, 0.575, 3.20e9, 3.36e9, 125e6, targets=(target,), walk=False)
    assert set(few_presets) < set(presets)
    assert bench.lock.search_bands(few_presets, target, 125e6) == bench.lock.search_bands(presets, target, 125e6)
    assert set(few) == set(curves)
    assert len(searched.asked) < len(walked.asked)


# Static error

def test_static_error_override():
    print("a measured static error replaces the formula, and the pump side follows it")
    p = LoopParams(icp_up=30e-6, icp_dn=31e-6, i_offset=-6e-6, t_reset=300e-12)
    formula = p.static_error
    assert formula == pytest.approx((31e-6 * 300e-12 - 30e-6 * 300e-12 + 6e-6 * 8e-9) / 30e-6)
    measured = p.with_values(static_error_override=1.73e-9)
    assert measured.static_error == pytest.approx(1.73e-9)
    assert measured.static_error_formula == pytest.approx(formula)
    assert measured.icp == 30e-6
    early = p.with_values(static_error_override=-0.4e-9)
    assert early.icp == 31e-6
    assert early.with_values(n=13.3).static_error == pytest.approx(-0.4e-9)
    assert early.with_values(static_error_override=None).static_error == pytest.approx(formula)
    for bad in (np.nan, np.inf, 9e-9, -8e-9):
        with pytest.raises(ValueError):
            p.with_values(static_error_override=bad)


def test_static_error_override_moves_the_pump_on_time():
    print("the pump's noise in lock follows a measured static error")
    freq = np.logspace(3, 9, 61)
    flat = np.full(freq.shape, 4e-24)
    spectra = {"noise_freq": freq, "noise_off": np.zeros(freq.shape), "noise_up": flat, "noise_dn": flat}
    p = LoopParams(t_reset=0.5e-9)
    late = fit.pump_noise_in_lock(spectra, p.with_values(static_error_override=1.5e-9))
    assert late[0] == pytest.approx((2.0 / 8) * 4e-24)


# Loop figures only

def test_loop_only_skips_noise_and_lock(tmp_path):
    print("a plan run with loop_only gives the bandwidth, the fits and the lock point of N")
    cases = Path(__file__).parent / "cases"
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(cases / "model_plan_header.spice"),
           "SIGNOFF_NETLIST": str(cases / "model_plan_cells.spice"), "SIGNOFF_CORNER": "tt", "JIAFRAC_N": "13.2"}
    details = {}
    figures, nominal = bench.run_model(env, use_plan="all", details=details, loop_only=True)
    assert {"bw_min_mhz", "bw_max_mhz", "peaking_db", "fit_kvco_mhz_v"} <= set(figures)
    assert not any(name.startswith(("jitter", "lock_", "frac_spur", "vco_pn")) for name in figures)
    assert {"curves", "presets", "pump_sweep"} <= set(details)
    assert nominal.n == pytest.approx(13.2)
    assert nominal.f_vco == pytest.approx(3.3e9)
    assert figures["fit_vlock_v"] == pytest.approx(nominal.v_lock)


def test_loop_only_points_sit_at_the_lock_point_of_n():
    print("only the bands that can hold N get points, and only around its lock point")
    curves, presets, truth = bands_with_slopes({band: 220e6 for band in range(8)})
    asked = []

    def measure(pairs):
        asked.extend(pairs)
        return [truth[band](v) for band, v in pairs]

    target = 2 * 13.2 * 125e6
    rows = bench.refine_lock_point(LoopParams(), curves, presets, None, measure, target)
    chosen = set(bench.lock.search_bands(presets, target, 125e6))
    assert chosen and {band for band, _ in asked} == chosen
    for band in chosen:
        v_lock = curves[band].vtune_at(target)
        assert curves[band].vtune.size >= 5
        assert bench.local_points_needed(curves[band], v_lock) == []
    assert rows
    with pytest.raises(bench.lock.SearchFailure):
        bench.refine_lock_point(LoopParams(), curves, presets, None, measure, 5e9)
