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


# Points about the lock points, without the ends of vtune

def test_lock_vtunes_from_one_two_and_three_points():
    print("lock vtunes from the preset and the guessed Kvco, then along the band's own points")
    assert bench.lock_vtunes({0.575: 3.30e9}, [3.311e9, 3.289e9], kvco=220e6) == pytest.approx([0.625, 0.525])
    two = {0.50: 3.28e9, 0.60: 3.31e9}
    assert bench.lock_vtunes(two, [3.295e9, 3.34e9, 3.25e9]) == pytest.approx([0.55, 0.70, 0.40])
    three = {v: cubic(v) for v in (0.40, 0.50, 0.65)}
    curve = TuningCurve(0, list(three), list(three.values()))
    inside = bench.lock_vtunes(three, [cubic(0.55)])[0]
    assert inside == pytest.approx(curve.vtune_at(cubic(0.55)), abs=1e-9)
    beyond = bench.lock_vtunes(three, [cubic(0.30)])[0]
    assert 0.25 < beyond < 0.35


@pytest.mark.parametrize("known", [{}, {0.5: 3.30e9, 0.6: 3.29e9}, {0.5: float("nan"), 0.6: 3.3e9}])
def test_lock_vtunes_refuse_a_missing_or_falling_band(known):
    print(f"points {known} must be refused")
    with pytest.raises(fit.FitError):
        bench.lock_vtunes(known, [3.3e9])


def test_brackets_just_outside_the_lock_points():
    print("two points just outside the lock points, or three points where the preset cannot serve")
    assert bench.bracket_needed([0.572], [0.47, 0.52, 0.62, 0.68]) == [0.45, 0.70]
    assert bench.bracket_needed([0.572], [0.66, 0.70, 0.715]) == [0.64, 0.735]
    assert bench.bracket_needed([0.45, 0.572, 0.70], [0.47, 0.68]) == []
    close = bench.bracket_needed([0.572], [0.575, 0.58])
    assert len(close) == 2 and all(abs(v - old) >= bench.LOCAL_SPACING_V for v in close for old in [0.572])
    wide = bench.bracket_needed([0.572], [0.35, 0.80])
    points = sorted([0.572] + wide)
    assert points[0] <= 0.35 and points[-1] >= 0.80
    assert max(high - low for low, high in zip(points, points[1:])) <= bench.LOCAL_GAP_V + 1e-9


class SteepPoints:
    """Bands of the plan's presets with a Kvco that the guess misses, and every asked pair kept."""

    def __init__(self, slope, bend=0.0):
        self.asked = []
        self.plan = bench.plan_vco()
        self.slope, self.bend = slope, bend

    def truth(self, band, v):
        x = v - 0.575
        return float(self.plan[band].frequency(0.575)) + self.slope * x + self.bend * x ** 2

    def frequencies(self, pairs):
        self.asked.extend(pairs)
        return [self.truth(band, v) for band, v in pairs]


@pytest.mark.parametrize("slope", [150e6, 300e6])
def test_cover_brackets_every_lock_point(slope):
    print(f"bands at {slope / 1e6:.0f} MHz/V against the guess of 220: every lock point bracketed, no end of vtune")
    ends, brackets = SteepPoints(slope, 200e6), SteepPoints(slope, 200e6)
    seen = []
    curves, presets = bench.measure_vco(ends, 0.575, 3.20e9, 3.36e9, 125e6, boundaries=True)
    few, few_presets = bench.measure_vco(brackets, 0.575, 3.20e9, 3.36e9, 125e6, boundaries=True, ends=False,
                                         on_presets=seen.append)
    assert seen == [few_presets] and few_presets == presets
    assert set(few) == set(curves)
    print(f"{len(brackets.asked)} points about the lock points, {len(ends.asked)} with the ends")
    if slope > bench.KVCO_GUESS_HZ_V:
        assert len(brackets.asked) <= len(ends.asked)
    assert not any(v in bench.VTUNE_ENDS for _, v in brackets.asked)
    targets, _ = bench.cold_start_targets(presets)
    for target in sorted(set(targets) | set(bench.TARGETS_HZ)):
        for band in bench.lock.search_bands(presets, target, 125e6):
            v = few[band].vtune_at(target)
            assert v is not None
            have = few[band].vtune
            assert have.min() <= v <= have.max()
            below, above = have[have <= v].max(), have[have >= v].min()
            assert above - below <= bench.LOCAL_GAP_V + 1e-9
            assert few[band].frequency(v) == pytest.approx(brackets.truth(band, v), rel=2e-4)


def test_cover_fails_after_its_rounds(monkeypatch):
    print("lock points still without a bracket after the last round must fail")
    monkeypatch.setattr(bench, "COVER_ROUNDS", 0)
    with pytest.raises(fit.FitError):
        bench.measure_vco(SteepPoints(220e6), 0.575, 3.20e9, 3.36e9, 125e6, ends=False)


def test_a_band_beyond_the_ends_cannot_lock():
    print("a band too weak to reach its targets within 0.30 to 0.85 V is left without a lock point")
    points = SteepPoints(40e6)
    curves, presets = bench.measure_vco(points, 0.575, 3.20e9, 3.36e9, 125e6, boundaries=True, ends=False)
    rows = bench.sweep_bandwidth(LoopParams(), curves, presets)
    assert any(summary is None for _, _, summary in rows)
    assert all(bench.VTUNE_ENDS[0] <= v <= bench.VTUNE_ENDS[1] for _, v in points.asked)


@pytest.mark.parametrize("order", [(180e6, 280e6), (280e6, 180e6)])
def test_bracketed_bands_are_not_padded(order):
    print("with three points asked, bracketed bands get nothing more, and only the extremes reach five")
    points = SteepPoints(220e6, 100e6)
    slopes = {3: order[0], 5: order[1]}
    points.truth = lambda band, v: (float(points.plan[band].frequency(0.575)) + slopes.get(band, 220e6) * (v - 0.575)
                                    + 100e6 * (v - 0.575) ** 2)
    curves, presets = bench.measure_vco(points, 0.575, 3.20e9, 3.36e9, 125e6, boundaries=True, ends=False)
    sizes = {band: curve.vtune.size for band, curve in curves.items()}
    asked = []

    def measure(pairs):
        asked.extend(pairs)
        return points.frequencies(pairs)

    rows, rounds = bench.refine_extremes(LoopParams(), curves, presets, None, measure, bench.BRACKET_POINTS)
    low, high = bench.extreme_points(rows)
    print(f"extremes in bands {low[1]} and {high[1]}, {len(asked)} points more")
    assert (low[1], high[1]) == ((3, 5) if order[0] < order[1] else (5, 3))
    assert {band for band, _ in asked} == {3, 5}
    for band, curve in curves.items():
        assert curve.vtune.size == (max(sizes[band], bench.LOCAL_POINTS) if band in (3, 5) else sizes[band])


def test_early_noise_estimate_only_in_its_band():
    print("the noise estimate begun at the presets serves only the band of N it ran in")
    job = object()
    assert bench.early_estimate({"vco": (2, job)}, 2) is job
    assert bench.early_estimate({"vco": (2, job)}, 3) is None
    assert bench.early_estimate({}, 2) is None


class RecordingBench:
    """Stands in for the VCO point bench, with every point asked kept."""

    def __init__(self, workdir, header, netlist, vdd, parallel, echo=None):
        self.parallel = parallel
        self.points = []
        self.cpu = 0.0
        self.held = True

    def run(self, points):
        self.points.extend(points)
        return [{"held": self.held, "freq": 3.2e9 + 2e8 * point.vtune, "state": "held", "amplitude": 1.0}
                for point in points]


@pytest.mark.parametrize("short", [False, True])
def test_whole_run_points_engage_soon_after_the_aids(tmp_path, monkeypatch, short):
    import vco_point

    print("a whole run's points engage the filter 2 ns after the settle aids, the loop's keep the bench's settle")
    monkeypatch.setattr(vco_point, "PointBench", RecordingBench)
    corner = fit.bench_corner.Corner("tt", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, 27.0)
    points = bench.VcoPoints(corner, 2, short=short)
    assert points.frequencies([(2, 0.5724), (3, 0.30)]) == pytest.approx([3.2e9 + 2e8 * 0.572, 3.2e9 + 2e8 * 0.30])
    asked = points.bench.points
    assert [(point.band, point.vtune) for point in asked] == [(2, 0.572), (3, 0.30)]
    settle = vco_point.AID_END + vco_point.AID_EDGE + bench.POINT_SETTLE_LEAD if short else vco_point.SETTLE
    for point in asked:
        assert point.settle == pytest.approx(settle)
        windows, stop = point.windows()
        assert stop - windows[-1][0] == pytest.approx(vco_point.WINDOW)
        assert stop == pytest.approx(settle + vco_point.ENGAGE_EDGE + vco_point.READ_DELAY + vco_point.WINDOW)
    assert points.bench.parallel == 2
    points.bench.held = False
    with pytest.raises(fit.FitError):
        points.frequencies([(2, 0.5)])
