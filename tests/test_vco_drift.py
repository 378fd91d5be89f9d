"""VCO drift measurement tests"""

import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import corner  # noqa: E402
import hold_lib  # noqa: E402
import vco_drift as bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# vtune interpolation

def test_interpolate_vtune_rising():
    vtunes = (0.30, 0.575, 0.85)
    freqs = (3.10e9, 3.20e9, 3.24e9)
    assert hold_lib.interpolate_vtune(vtunes, freqs, 3.15e9) == pytest.approx(0.4375)
    assert hold_lib.interpolate_vtune(vtunes, freqs, 3.22e9) == pytest.approx(0.7125)


def test_interpolate_vtune_falling():
    vtunes = (0.30, 0.575, 0.85)
    freqs = (3.24e9, 3.20e9, 3.10e9)
    assert hold_lib.interpolate_vtune(vtunes, freqs, 3.22e9) == pytest.approx(0.4375)
    assert hold_lib.interpolate_vtune(vtunes, freqs, 3.15e9) == pytest.approx(0.7125)


def test_interpolate_vtune_beyond_ends():
    vtunes = (0.30, 0.85)
    freqs = (3.10e9, 3.21e9)
    assert hold_lib.interpolate_vtune(vtunes, freqs, 3.32e9) == pytest.approx(1.40)
    assert hold_lib.interpolate_vtune(vtunes, freqs, 3.05e9) == pytest.approx(0.05)


def test_interpolate_vtune_bad_input():
    with pytest.raises(bench.MeasureError):
        hold_lib.interpolate_vtune((0.30, 0.575, 0.85), (3.1e9, 3.2e9), 3.15e9)
    with pytest.raises(bench.MeasureError):
        hold_lib.interpolate_vtune((0.30, 0.575, 0.85), (3.1e9, np.nan, 3.2e9), 3.15e9)
    with pytest.raises(bench.MeasureError):
        hold_lib.interpolate_vtune((0.30, 0.575, 0.85), (3.1e9, 3.3e9, 3.2e9), 3.15e9)
    with pytest.raises(bench.MeasureError):
        hold_lib.interpolate_vtune((0.85, 0.30), (3.1e9, 3.2e9), 3.15e9)


# Lock points

def points(freqs, lost=()):
    """point_at stand-in over a table of frequency by vtune, with the vtunes listed in lost not held."""
    read = []

    def point_at(vtune):
        read.append(vtune)
        return {"held": vtune not in lost, "freq": freqs[vtune] if vtune not in lost else float("nan")}

    return point_at, read


FREQS = {0.30: 3.10e9, 0.575: 3.20e9, 0.85: 3.24e9}


def test_lock_vtune_below_the_preset():
    point_at, read = points(FREQS)
    vtune, _, lost = bench.lock_vtune(point_at, 3.15e9)
    assert vtune == pytest.approx(0.4375) and lost == 0
    assert read == [0.575, 0.30]


def test_lock_vtune_above_the_preset():
    point_at, read = points(FREQS)
    vtune, _, lost = bench.lock_vtune(point_at, 3.22e9)
    assert vtune == pytest.approx(0.7125) and lost == 0
    assert read == [0.575, 0.85]


def test_lock_vtune_swapped_sign_is_caught():
    # 3.15 GHz lies a quarter of the way down from 3.20 GHz in the lower segment; a
    # slope of the wrong sign would put it at 0.7125 V and read the wrong side.
    point_at, read = points(FREQS)
    vtune, _, _ = bench.lock_vtune(point_at, 3.175e9)
    assert vtune == pytest.approx(0.50625)
    assert vtune < 0.575 and 0.85 not in read


def test_lock_vtune_beyond_the_range():
    point_at, _ = points(FREQS)
    assert bench.lock_vtune(point_at, 3.32e9)[0] == pytest.approx(0.575 + 0.12 / 0.04 * 0.275)
    point_at, _ = points(FREQS)
    assert bench.lock_vtune(point_at, 3.05e9)[0] == pytest.approx(0.1625)


def test_lock_vtune_lost_points():
    point_at, read = points(FREQS, lost={0.575})
    vtune, _, lost = bench.lock_vtune(point_at, 3.15e9)
    assert np.isnan(vtune) and lost == 1 and read == [0.575]
    point_at, _ = points(FREQS, lost={0.30})
    vtune, _, lost = bench.lock_vtune(point_at, 3.15e9)
    assert np.isnan(vtune) and lost == 1


# Steps and margin

def test_step_points():
    points_ = bench.step_points((-40.0, 1.26), (125.0, 1.14), 3)
    assert points_[0] == (-40.0, 1.26)
    assert points_[1] == pytest.approx((42.5, 1.20))
    assert points_[2] == (125.0, 1.14)
    assert bench.step_points((125.0, 1.14), (-40.0, 1.26), 3)[0] == (125.0, 1.14)
    with pytest.raises(bench.MeasureError):
        bench.step_points((-40.0, 1.26), (125.0, 1.14), 1)


def test_margin_needed():
    assert bench.margin_needed(3, 10) == 7
    assert bench.margin_needed(9, 10) == 1
    assert bench.margin_needed(-1, 0) == 1
    with pytest.raises(bench.MeasureError):
        bench.margin_needed(7, 7)


def judged_above(lowest):
    probed = []

    def judge(codes):
        probed.extend(codes)
        return [code >= lowest for code in codes]

    return judge, probed


@pytest.mark.parametrize("lowest", [4, 5, 8, 9])
def test_lowest_held_below_a_held_code(lowest):
    judge, probed = judged_above(lowest)
    assert bench.lowest_held(judge, 9, True, 4, top=15) == lowest
    assert all(4 <= code < 9 for code in probed) and len(probed) <= 3


@pytest.mark.parametrize("lowest", [10, 11, 13, 15])
def test_lowest_held_above_a_failing_code(lowest):
    judge, probed = judged_above(lowest)
    assert bench.lowest_held(judge, 9, False, 4, top=15) == lowest
    assert all(9 < code < 15 for code in probed)


@pytest.mark.parametrize("lowest, probes", [(11, 2), (10, 3), (12, 3)])
def test_lowest_held_from_the_other_end_guess(lowest, probes):
    judge, probed = judged_above(lowest)
    assert bench.lowest_held(judge, 6, False, 4, top=15, guess=11) == lowest
    assert len(probed) == probes


def test_lowest_held_guess_outside_the_range_is_clipped():
    judge, probed = judged_above(5)
    assert bench.lowest_held(judge, 9, True, 4, top=15, guess=12) == 5
    assert max(probed) <= 9


def test_lowest_held_bad_known_code():
    with pytest.raises(bench.MeasureError):
        bench.lowest_held(lambda codes: [True] * len(codes), 3, True, 4)


def test_vtune_span_both_orders():
    assert bench.vtune_span([0.41, 0.77]) == (0.41, 0.77)
    assert bench.vtune_span([0.77, 0.41]) == (0.41, 0.77)


def test_vtune_span_bad_input():
    with pytest.raises(bench.MeasureError):
        bench.vtune_span([])
    with pytest.raises(bench.MeasureError):
        bench.vtune_span([0.5, float("nan")])


# Figures

class Place:
    def __init__(self, failing):
        self.failing = failing


class Drift:
    places = {"cold": Place(3), "hot": Place(9)}
    split = {"cold_1v2": Place(5), "hot_1v2": Place(6)}


def crossing(margin, *steps):
    return {"margin": margin, "steps": [{"vtune": vtune, "lost": lost} for vtune, lost in steps]}


def calibration(*bands, code=6, state="acquire"):
    return {"bands": list(bands), "code": code, "raises": 0, "state": state}


def figures(order, floor=None):
    calibrations = {end: {target: calibration(4) for target in hold_lib.TARGETS_HZ} for end in bench.ENDS}
    crossings = dict(zip(bench.crossing_cases(calibrations), order))
    return dict(bench.summary(Drift(), calibrations, crossings, floor))


def test_summary_both_orders():
    cases = [crossing(7, (0.52, 0), (0.81, 0)), crossing(2, (0.33, 0), (float("nan"), 2)),
             crossing(1, (0.60, 0), (0.44, 0)), crossing(1, (0.70, 0), (0.36, 0))]
    for order in (cases, cases[::-1]):
        values = figures(order)
        assert values["drift_vtune_min_v"] == 0.33
        assert values["drift_vtune_max_v"] == 0.81
        assert values["drift_amp_lost"] == 2
        assert values["margin_needed_codes"] == 7
    assert figures(cases)["failing_code_hot"] == 9


def test_summary_gives_the_temperature_move_at_one_supply():
    values = figures([crossing(1, (0.60, 0), (0.44, 0))] * 4)
    assert values["failing_code_cold_1v2"] == 5 and values["failing_code_hot_1v2"] == 6
    assert values["failing_code_temperature_move"] == 1


def test_summary_judges_both_bands_of_a_straddled_search():
    print("3.20 GHz at the cold end may end in band 4 or 5; band 5 loses a point at the hot end")
    calibrations = {end: {target: calibration(4) for target in hold_lib.TARGETS_HZ} for end in bench.ENDS}
    calibrations["cold"][3.20e9] = calibration(4, 5)
    cases = bench.crossing_cases(calibrations)
    assert cases[:2] == [("cold", 3.20e9, 4, 6), ("cold", 3.20e9, 5, 6)] and len(cases) == 5
    order = [crossing(2, (0.50, 0), (0.60, 0)), crossing(5, (0.31, 0), (float("nan"), 1))]
    order += [crossing(1, (0.55, 0), (0.56, 0))] * 3
    values = dict(bench.summary(Drift(), calibrations, dict(zip(cases, order))))
    assert values["band_cold_3p20"] == 4 and values["band_cold_3p20_other"] == 5
    assert values["margin_needed_cold_3p20"] == 5 and values["lost_cold_3p20_band5_step1"] == 1
    assert values["drift_amp_lost"] == 1 and values["drift_vtune_min_v"] == 0.31


def test_crossing_cases_cross_a_shared_calibration_once():
    print("the floor case ends where the cold calibration does")
    calibrations = {end: {target: calibration(4) for target in hold_lib.TARGETS_HZ} for end in bench.ENDS}
    floor = {"end": "cold", "floor": 4, "failing": 3, "code": 6, "calibrations": calibrations["cold"]}
    assert bench.crossing_cases(calibrations, floor) == bench.crossing_cases(calibrations)
    floor["calibrations"] = {3.20e9: calibration(3, code=7)}
    assert bench.crossing_cases(calibrations, floor)[-1] == ("cold", 3.20e9, 3, 7)
    with pytest.raises(bench.MeasureError):
        bench.crossing_cases({"cold": {3.20e9: calibration()}})


def test_summary_counts_what_the_floor_case_lost():
    print("floor case sharing the cold calibration, which loses two points at the hot end")
    calibrations = {end: {target: calibration(4) for target in hold_lib.TARGETS_HZ} for end in bench.ENDS}
    floor = {"end": "cold", "floor": 4, "failing": 3, "code": 6, "calibrations": calibrations["cold"]}
    order = [crossing(7, (0.52, 0), (float("nan"), 2)), crossing(2, (0.40, 0), (0.45, 0)),
             crossing(1, (0.60, 0), (0.44, 0)), crossing(1, (0.70, 0), (0.36, 0))]
    values = figures(order, floor)
    assert values["floor_case_lost"] == 2 and values["drift_amp_lost"] == 2
    assert values["floor_case_failing_code"] == 3 and values["floor_case_classc_code"] == 6


def test_stops_lists_every_calibration_short_of_acquisition():
    print("BAND_FAIL at the hot end for 3.36 GHz")
    calibrations = {end: {target: calibration(4) for target in hold_lib.TARGETS_HZ} for end in bench.ENDS}
    assert bench.stops(calibrations) == []
    calibrations["hot"][3.36e9] = calibration(0, state="band_fail")
    assert bench.stops(calibrations) == [("hot", 3.36e9, "band_fail")]


def test_summary_without_lock_point_leaves_the_vtune_rows_out():
    values = figures([crossing(1, (float("nan"), 1))] * 4)
    assert "drift_vtune_min_v" not in values and values["drift_amp_lost"] == 4


def test_place_writes_its_own_header(tmp_path, monkeypatch):
    made = []
    monkeypatch.setattr(hold_lib, "HoldBench", lambda *args, **kwargs: made.append(args) or object())
    place = bench.Place(tmp_path, "hot", read_case("drift_header.spice"), tmp_path / "cells.spice",
                        (125.0, 1.14), None)
    header = made[0][1].read_text()
    assert corner.header_value(header, "temp") == 125 and corner.header_value(header, "vdd") == 1.14
    assert "mos_ss" in header and "res_wcs" in header
    assert made[0][3] == 1.14 and str(place) == "125 C, 1.14 V"


def test_place_refuses_a_garbled_header(tmp_path):
    with pytest.raises(bench.MeasureError):
        bench.Place(tmp_path, "hot", read_case("drift_header_twovdd.spice"), tmp_path / "cells.spice",
                    (125.0, 1.14), None)
    with pytest.raises(bench.MeasureError):
        bench.Place(tmp_path, "hot", read_case("drift_header_notemp.spice"), tmp_path / "cells.spice",
                    (125.0, 1.14), None)


def test_main_without_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 2
    assert re.search(r"^vco_drift: [0-9.]+ CPU-minutes, [0-9.]+ minutes wall$", capsys.readouterr().out, re.M)


def test_scan_writes_its_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "RESULTS", tmp_path / "sweeps")
    assert bench.main(["--scan", "--corner", "tt", "--netlist", str(tmp_path / "none.spice"),
                       "--workdir", str(tmp_path / "work")]) == 1
    text = (tmp_path / "sweeps" / "drift_tt.txt").read_text()
    assert "corner = tt" in text and re.search(r"^failed = .*none\.spice", text, re.M)


# Crossing with a core model

class CoreBench:
    """HoldBench stand-in: a code holds at or above its band's lowest code, and the frequency
    falls 30 MHz a code and 40 MHz a band and rises 200 MHz a volt of vtune."""

    def __init__(self, lowest):
        self.lowest = lowest
        self.asked = []
        self.cpu = 0.0

    def run(self, holds):
        results = []
        for hold in holds:
            self.asked.append((hold.band, hold.vtune, hold.code))
            freq = 3.50e9 - 40e6 * hold.band - 30e6 * hold.code + 200e6 * (hold.vtune - 0.575)
            results.append({"held": hold.code >= self.lowest, "freq": freq, "name": hold.name})
        return results


def core_place(name, point, lowest):
    place = object.__new__(bench.Place)
    place.name, place.point, place.failing = name, point, None
    place.bench = CoreBench(lowest)
    return place


def core_drift(cold_lowest=4, hot_lowest=10):
    drift = object.__new__(bench.Drift)
    drift.echo = lambda line: None
    drift.places = {"cold": core_place("cold", bench.ENDS["cold"], cold_lowest),
                    "hot": core_place("hot", bench.ENDS["hot"], hot_lowest)}
    drift.middle = {}
    drift.steps = 2
    drift.all_places = list(drift.places.values())
    return drift


def test_calibrate_and_cross_on_a_core_model():
    drift = core_drift()
    guess = bench.walk_guess(6, 1.2)
    cold = drift.calibrate("cold", guess)
    hot = drift.calibrate("hot", guess)
    assert drift.places["cold"].failing == 3 and drift.places["hot"].failing == 9
    assert cold[3.20e9]["code"] == 3 + bench.control.MARGIN

    # cold calibration loses the code at the hot end and needs the hot end's lowest code 10
    crossing = drift.cross("cold", 3.20e9, cold[3.20e9]["bands"][0], cold[3.20e9]["code"])
    assert crossing["steps"][0]["lost"] == 0 and crossing["steps"][1]["lost"] == 1
    assert crossing["lowest"] == 10 and crossing["margin"] == 7

    # hot calibration holds at the cold end, where its band's lock point lies higher in vtune
    crossing = drift.cross("hot", 3.20e9, hot[3.20e9]["bands"][0], hot[3.20e9]["code"])
    cold_step, hot_step = crossing["steps"][1], crossing["steps"][0]
    assert cold_step["lost"] == 0 and crossing["margin"] == 1
    assert cold_step["vtune"] == pytest.approx(hot_step["vtune"])


def test_floor_case_adds_no_point_and_keeps_the_margin():
    print("cold end failing at 3, floor 4: the walk and search from the floor read no new point")
    drift = core_drift()
    guess = bench.walk_guess(6, 1.2)
    cold = drift.calibrate("cold", guess)
    asked = set(drift.places["cold"].bench.asked)
    floor = drift.floor_case()
    assert (floor["floor"], floor["failing"]) == (4, 3)
    assert floor["code"] == 3 + bench.control.MARGIN == cold[3.20e9]["code"]
    assert floor["calibrations"][3.20e9]["bands"] == cold[3.20e9]["bands"]
    # the hold bench simulates a point once, so asking again costs nothing
    assert set(drift.places["cold"].bench.asked) == asked


def test_walk_guess_follows_the_supply():
    guess = bench.walk_guess(6, 1.2)
    assert guess(1.26) == 5 and guess(1.14) == 7 and guess(1.2) == 6
    assert bench.walk_guess(9, 1.14)(1.26) == 7 and bench.walk_guess(4, 1.26)(1.14) == 6
    assert bench.walk_guess(None, 1.2) is None
    assert bench.walk_guess(14, 1.14)(1.0) == bench.STARTUP_CODE - 1
    assert bench.walk_guess(0, 1.26)(1.4) == 0


def test_guiding_end_is_the_end_at_the_same_temperature():
    assert bench.guiding_end(bench.SPLIT["cold_1v2"]) == "cold"
    assert bench.guiding_end(bench.SPLIT["hot_1v2"]) == "hot"
    assert bench.guiding_end((125.0, 1.26)) == "hot"
    with pytest.raises(bench.MeasureError):
        bench.guiding_end((27.0, 1.2))


# Split walks

def split_drift(lowest):
    """Drift on the core model with both split places, each with its own lowest held code."""
    drift = core_drift(lowest["cold"], lowest["hot"])
    drift.split = {name: core_place(name, bench.SPLIT[name], lowest[name]) for name in bench.SPLIT}
    drift.all_places += list(drift.split.values())
    return drift


def walked(place):
    return [code for band, _, code in place.bench.asked if band == bench.control.WALK_BAND]


def test_split_walks_start_from_their_own_end():
    print("cold fails at 3 and hot at 9; the 1.2 V walks fail at 4 and 8, one code from their ends")
    drift = split_drift({"cold": 4, "hot": 10, "cold_1v2": 5, "hot_1v2": 9})
    calibrations, crossings, floor = drift.run(bench.walk_guess(6, 1.2))
    assert {name: place.failing for name, place in drift.split.items()} == {"cold_1v2": 4, "hot_1v2": 8}
    assert sorted(walked(drift.split["cold_1v2"])) == [4, 5]
    assert sorted(walked(drift.split["hot_1v2"])) == [8, 9]
    assert set(calibrations) == set(bench.ENDS) and floor["failing"] == 3 and crossings
    values = dict(bench.summary(drift, calibrations, crossings, floor))
    assert values["failing_code_temperature_move"] == 4 and values["failing_code_cold"] == 3


def test_split_walks_reach_the_same_code_from_a_wrong_guess():
    print("the 1.2 V walks fail three codes away from their ends, in both directions")
    drift = split_drift({"cold": 8, "hot": 6, "cold_1v2": 5, "hot_1v2": 9})
    drift.run(bench.walk_guess(6, 1.2))
    assert drift.places["cold"].failing == 7 and drift.places["hot"].failing == 5
    assert drift.split["cold_1v2"].failing == 4 and drift.split["hot_1v2"].failing == 8
    assert len(walked(drift.split["cold_1v2"])) > 2 and len(walked(drift.split["hot_1v2"])) > 2


def test_split_guess_needs_its_end():
    drift = split_drift({"cold": 4, "hot": 10, "cold_1v2": 5, "hot_1v2": 9})
    with pytest.raises(bench.MeasureError):
        drift.split_guess("cold_1v2")
    drift.places["cold"].failing = 3
    assert drift.split_guess("cold_1v2")(1.2) == 4


def test_a_split_walk_that_fails_fails_the_run():
    print("a split place where a code holds below one that does not")
    drift = split_drift({"cold": 4, "hot": 10, "cold_1v2": 5, "hot_1v2": 9})

    def garbled(holds):
        return [{"held": hold.code != 5, "freq": 3.2e9, "name": hold.name} for hold in holds]

    drift.split["cold_1v2"].bench.run = garbled
    with pytest.raises(bench.MeasureError):
        drift.run(bench.walk_guess(6, 1.2))
