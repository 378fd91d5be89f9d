"""Logic bench measurement tests"""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "logic"))
sys.path.insert(0, os.path.join(HERE, ".."))
import analog_model as am  # noqa: E402
import cases  # noqa: E402
import logic  # noqa: E402
import mash_model  # noqa: E402
from model import control  # noqa: E402

CASES = os.path.join(HERE, "cases")


# Band plan of the behavioural VCO

def test_band_centres_step_down_two_percent():
    assert am.band_centre(0) == pytest.approx(3.517e9)
    assert am.band_centre(1) / am.band_centre(0) == pytest.approx(0.98)
    assert am.band_centre(7) < am.band_centre(6)


def test_band_outside_range_fails():
    with pytest.raises(ValueError):
        am.band_centre(8)
    with pytest.raises(ValueError):
        am.band_centre(-1)


def test_vco_tunes_up_with_vtune_and_saturates():
    low = am.vco_frequency(3, am.V_LOW)
    high = am.vco_frequency(3, am.V_HIGH)
    assert high > low
    assert (high - low) / am.band_centre(3) == pytest.approx(0.036)
    assert am.vco_frequency(3, 1.2) == high
    assert am.vco_frequency(3, 0.0) == low


def test_search_count_is_24_n():
    # 13.2 x 2 x 125 MHz counted at ratio 8 over 192 reference cycles
    assert am.expected_count(3.3e9) == pytest.approx(24 * 13.2)


def test_nearest_band_either_side_of_midpoint():
    middle = (am.band_centre(3) + am.band_centre(4)) / 2
    assert am.nearest_band(middle * 1.001) == 3
    assert am.nearest_band(middle * 0.999) == 4
    assert am.nearest_band(4e9) == 0
    assert am.nearest_band(2e9) == 7


def test_pfd_wraps_whole_cycles_with_sign():
    assert am.pfd_error(1.25) == (pytest.approx(0.25), 1)
    assert am.pfd_error(-1.25) == (pytest.approx(-0.25), -1)
    assert am.pfd_error(0.5) == (0.5, 0)


# Amplitude and filter

def test_oscillator_needs_start_code_to_restart():
    amp = am.AmplitudeModel(hold_code=(5,) * 8, amp_code=(5,) * 8, start_cycles=3)
    for _ in range(20):
        amp.step(14, 4)
    assert amp.running and amp.amp_ok
    amp.step(4, 4)
    assert not amp.running and not amp.amp_ok
    for _ in range(20):
        amp.step(5, 4)
    assert not amp.running
    for _ in range(20):
        amp.step(14, 4)
    assert amp.running


def test_amp_ok_falls_on_a_weak_band_only():
    amp = am.AmplitudeModel(amp_code=(3, 3, 3, 3, 3, 5, 5, 5), start_cycles=1, fall_cycles=2)
    for _ in range(20):
        amp.step(14, 4)
    for _ in range(5):
        amp.step(4, 4)
    assert amp.amp_ok
    for _ in range(5):
        amp.step(4, 6)
    assert amp.running and not amp.amp_ok


def test_gate_follows_ladder_at_once_when_bypassed():
    amp = am.AmplitudeModel()
    amp.follow_gate(14, bypass=True)
    assert amp.follow_gate(3, bypass=True) == 3.0


def test_engaged_filter_lags_by_its_time_constant():
    # 200 cycles of 8 ns are one 1.6 us time constant: 63 % of the step
    amp = am.AmplitudeModel()
    amp.follow_gate(14, bypass=True)
    for _ in range(200):
        gate = amp.follow_gate(4, bypass=False)
    assert 14 - gate == pytest.approx(10 * (1 - math.exp(-1)), rel=1e-3)


def test_walk_through_engaged_filter_misses_the_stop():
    # Stepping to code 3 through the filter keeps the gate above hold code 4
    engaged = am.AmplitudeModel(hold_code=(4,) * 8, amp_code=(4,) * 8, start_cycles=1)
    bypassed = am.AmplitudeModel(hold_code=(4,) * 8, amp_code=(4,) * 8, start_cycles=1)
    for _ in range(20):
        engaged.step(14, 4)
        bypassed.step(14, 4)
    for code in range(13, 2, -1):
        for _ in range(16):
            engaged.step(code, 4, bypass=False)
            bypassed.step(code, 4, bypass=True)
    assert engaged.running and engaged.amp_ok
    assert not bypassed.running and not bypassed.amp_ok


def test_corner_model_holds_one_code_above_failing():
    amp = am.corner_amplitude("ss")
    failing = am.HOLD_RUNS["ss"]["failing_code"]
    assert amp.hold_code == tuple(code + 1 for code in failing)
    assert amp.amp_code == amp.hold_code


def test_corner_model_raises_amp_code_for_small_amplitude(monkeypatch):
    runs = {"weak": {"failing_code": (4,) * 8, "amplitude_v": (0.8, 0.7, 0.9, 0.8, 0.8, 0.8, 0.8, 0.6)}}
    monkeypatch.setattr(am, "HOLD_RUNS", runs)
    amp = am.corner_amplitude("weak")
    assert amp.amp_code[:3] == (5, 7, 5)
    assert amp.amp_code[7] == 9


def test_corner_model_missing_or_short_fails(monkeypatch):
    with pytest.raises(ValueError):
        am.corner_amplitude("typical")
    monkeypatch.setattr(am, "HOLD_RUNS", {"tt": {"failing_code": (4,) * 7, "amplitude_v": (2.0,) * 8}})
    with pytest.raises(ValueError):
        am.corner_amplitude("tt")


def test_classc_amplitude_zero_at_failing_code():
    failing = am.HOLD_RUNS["tt"]["failing_code"][4]
    volts = am.HOLD_RUNS["tt"]["amplitude_v"][4]
    assert am.classc_amplitude("tt", 4, failing) == 0.0
    assert am.classc_amplitude("tt", 4, failing + 1) == pytest.approx(volts)
    assert am.classc_amplitude("tt", 4, failing + 3) == pytest.approx(volts + 2 * am.AMPLITUDE_PER_CODE_V)


def test_calibrated_code_adds_margin_to_walk_drop():
    print(f"margin {control.MARGIN} from the RTL")
    assert am.calibrated_code((5, 5, 5, 5, 5, 5, 5, 4), 4) == 4 + control.MARGIN
    assert am.calibrated_code((5, 5, 5, 5, 5, 5, 5, 4), 4, margin=3) == 7
    assert am.calibrated_code((5, 5, 5, 5, 5, 5, 5, 4), 4, margin=2) == 6
    assert am.calibrated_code((5,) * 7 + (10,), 4, margin=3) == 13
    assert am.calibrated_code((5,) * 7 + (12,), 4, margin=4) == 15


def test_calibrated_code_takes_the_walk_on_band_7():
    # Band 4 fails lower than band 7, so a walk on band 4 would give code 5
    assert am.calibrated_code((2, 2, 2, 2, 2, 2, 2, 6), 0, margin=3) == 9
    assert am.calibrated_code((2, 2, 2, 2, 2, 2, 2, 6), 0, margin=3, walk_band=4) == 5


def test_calibrated_code_floor_and_recheck():
    print("a floor that holds counts as a failing code one below it")
    # Band 7 holds at floor 2 and gets 1 + 3; band 6 fails at 4 and is raised one code
    failing = (0, 0, 0, 0, 0, 0, 4, 1)
    assert am.calibrated_code(failing, 4, floor_code=2, margin=3) == 4
    assert am.calibrated_code(failing, 6, floor_code=2, margin=3) == 5
    assert am.calibrated_code((-1,) * 8, 4, floor_code=0, margin=3) == 2
    assert am.calibrated_code((-1,) * 8, 4, floor_code=0, margin=0) == 0
    # A floor raised to 3: failing at 2 keeps the margin over it, failing at 3 drops there
    assert am.calibrated_code((2,) * 8, 4, floor_code=3, margin=3) == 5
    assert am.calibrated_code((3,) * 8, 4, floor_code=3, margin=3) == 6
    # A chosen band weaker than band 7 either side of the margin
    assert am.calibrated_code((4, 4, 4, 4, 4, 4, 8, 4), 6, margin=4) == 9
    assert am.calibrated_code((8, 4, 4, 4, 4, 4, 4, 4), 6, margin=4) == 8


# Step-timed amplitude and measured presets

def test_step_amplitude_drops_after_its_cycles_and_restarts_with_the_rail():
    rail = [False]
    amp = am.StepAmplitude(failing_code=(4,) * 8, drop_cycles=26, rail=lambda: rail[0])
    assert not amp.answer(15, 7)
    rail[0] = True
    assert amp.answer(15, 7)
    assert all(amp.answer(5, 7) for _ in range(40))
    assert all(amp.answer(4, 7) for _ in range(25))
    assert not amp.answer(4, 7) and not amp.running
    assert not amp.answer(14, 7)
    assert amp.answer(15, 7)


def test_step_amplitude_follows_the_band():
    amp = am.StepAmplitude(failing_code=(2,) * 7 + (4,), drop_cycles=3, rail=lambda: True)
    amp.answer(15, 7)
    assert all(amp.answer(4, 6) for _ in range(10))
    assert [amp.answer(4, 7) for _ in range(3)] == [True, True, False]


def test_step_amplitude_drop_defaults_to_the_last_dwell_cycle():
    print("the sequencer sees the pin two flops later, in the last cycle of its dwell")
    assert am.StepAmplitude().drop_cycles == control.DWELL_CYCLES - 2


def write_presets(tmp_path, lines):
    path = tmp_path / "presets.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_presets_read_in_band_order(tmp_path):
    lines = ["# band frequency_hz"] + [f"{band} {3.5e9 - band * 40e6:.6e}" for band in (3, 0, 1, 2, 7, 4, 5, 6)]
    presets = am.read_presets(write_presets(tmp_path, lines))
    assert presets[0] == pytest.approx(3.5e9) and presets[7] == pytest.approx(3.22e9)
    assert am.band_centre(3, presets) == pytest.approx(3.38e9)
    assert am.nearest_band(3.31e9, presets) == 5
    assert am.nearest_band(3.31e9) == 3
    assert am.vco_frequency(2, am.V_HIGH, presets) == pytest.approx(3.42e9 * (1 + am.BAND_WIDTH / 2))


def test_presets_missing_repeated_or_garbled_fail(tmp_path):
    good = [f"{band} {3.5e9 - band * 40e6}" for band in range(8)]
    for lines in (good[:7], good + ["3 3.3e9"], good[:7] + ["7 fast"], good[:7] + ["8 3.2e9"],
                  good[:7] + ["7 -3.2e9"], good[:7] + ["7 nan"], good[:7] + ["7 3.2e9 0.575"]):
        with pytest.raises(ValueError):
            am.read_presets(write_presets(tmp_path, lines))
    with pytest.raises(OSError):
        am.read_presets(tmp_path / "absent.txt")


# Core model with transistor timing

def held_core(**options):
    """Core running at code 5 in band 4, failing code 4."""
    core = am.CoreAmplitude(failing_code=(4,) * 8, amplitude_v=(2.0,) * 8, start_cycles=2, **options)
    for _ in range(40):
        core.step(14, 4)
    for _ in range(40):
        core.step(5, 4)
    assert core.running and core.amp_ok
    return core


def cycles_to_drop(core, code, band=4, limit=60):
    for cycle in range(1, limit + 1):
        if not core.step(code, band):
            return cycle
    return None


def test_core_gate_settles_one_code_to_ten_percent_in_settle_time():
    core = am.CoreAmplitude(settle_ns=80.0)
    core.follow_gate(5, bypass=True)
    for _ in range(10):
        gate = core.follow_gate(4, bypass=True)
    assert gate - 4 == pytest.approx(0.1, rel=1e-6)


def test_core_engaged_gate_lags_by_filter():
    core = am.CoreAmplitude()
    core.follow_gate(14, bypass=True)
    for _ in range(200):
        gate = core.follow_gate(4, bypass=False)
    assert 14 - gate == pytest.approx(10 * (1 - math.exp(-1)), rel=1e-3)


def test_core_failing_code_drops_after_settling_and_fade():
    # 80 ns to settle and 95 ns to fade: the comparator sees the drop in cycle 22 of 8 ns
    assert cycles_to_drop(held_core(settle_ns=80.0, fade_ns=95.0), 4) == 22
    # 40 ns and 20 ns: cycle 8
    assert cycles_to_drop(held_core(settle_ns=40.0, fade_ns=20.0), 4) == 8


def test_core_holds_one_code_above_failing():
    assert cycles_to_drop(held_core(), 5, limit=200) is None


def test_core_drop_follows_the_band():
    core = held_core()
    assert cycles_to_drop(core, 5, band=2, limit=100) is None
    core.failing_code = (4, 4, 5, 4, 4, 4, 4, 4)
    assert cycles_to_drop(core, 5, band=2) is not None


def test_core_restarts_only_at_start_code():
    core = held_core(fade_ns=20.0)
    for _ in range(60):
        core.step(3, 4)
    assert not core.running and not core.amp_ok
    for _ in range(20):
        core.step(8, 4)
    assert not core.running
    for _ in range(20):
        core.step(14, 4)
    assert core.running and core.amp_ok


def test_core_recovers_when_the_gate_returns_before_the_tank_stops():
    core = held_core()
    assert cycles_to_drop(core, 4) is not None
    assert core.running
    for _ in range(20):
        core.step(14, 4)
    assert core.amp_ok


def test_core_true_failing_code_counts_low_amplitude():
    core = am.CoreAmplitude(failing_code=(4, 4, 4, 4, 4, 4, 4, -1), amplitude_v=(2.0,) * 7 + (0.62,))
    assert core.true_failing_code(4) == 4
    # 0.62 V one code above failing, 0.05 V a code: 0.82 V first at code 4
    assert core.true_failing_code(7) == 3


def test_core_short_or_bad_input_fails():
    with pytest.raises(ValueError):
        am.CoreAmplitude(failing_code=(4,) * 7)
    with pytest.raises(ValueError):
        am.CoreAmplitude(settle_ns=0.0)
    with pytest.raises(ValueError):
        am.corner_core("nokit")


def test_corner_core_takes_the_hold_runs():
    core = am.corner_core("ss", fade_ns=50.0)
    assert core.failing_code == am.HOLD_RUNS["ss"]["failing_code"]
    assert core.fade_ns == 50.0
    assert [core.true_failing_code(band) for band in range(8)] == list(am.HOLD_RUNS["ss"]["failing_code"])


def test_code_step_lowers_frequency_above_reference():
    model = am.LoopModel(amplitude=am.CoreAmplitude(), code_step_hz=am.CODE_STEP_HZ, code_reference=7)
    model.amplitude.gate_code = 8.0
    assert model.vco(5) - am.vco_frequency(5, am.V_PRESET) == pytest.approx(-30e6)
    model.amplitude.gate_code = 6.0
    assert model.vco(5) - am.vco_frequency(5, am.V_PRESET) == pytest.approx(30e6)


def test_filter_keeps_charge_and_raises_vtune_for_late_feedback():
    model = am.LoopModel()
    before = am.C1 * model.vc1 + am.C2 * model.vtune
    charge = am.I_PUMP * 1e-9
    model.filter(charge)
    after = am.C1 * model.vc1 + am.C2 * model.vtune
    assert after - before == pytest.approx(charge, rel=1e-9)
    assert model.vtune_mean > am.V_PRESET


def test_loop_pumps_up_when_feedback_lags():
    model = am.LoopModel()
    model.step(10, 9.0, 3, 14, preset=False, pump_enable=True)
    model.step(11, 9.7, 3, 14, preset=False, pump_enable=True)
    assert model.error == pytest.approx(2.4e-9)
    assert model.late and not model.early
    assert model.vtune_mean > am.V_PRESET


def test_loop_pumps_down_when_feedback_leads():
    model = am.LoopModel()
    model.step(10, 9.0, 3, 14, preset=False, pump_enable=True)
    model.step(11, 10.3, 3, 14, preset=False, pump_enable=True)
    assert model.error == pytest.approx(-2.4e-9)
    assert model.early and not model.late
    assert model.vtune_mean < am.V_PRESET


# MASH reference model

def test_mash_mean_is_n_over_a_period():
    # Skip the pipeline fill, then average over whole periods of the sequence
    sequence = mash_model.sequence(13, 1 << 18, cycles=4096 + 20)
    assert sum(sequence[20:]) / 4096 == pytest.approx(13.25)


def test_mash_stays_in_range_and_tracks_n():
    n_frac = 209715
    sequence = mash_model.sequence(13, n_frac, seed=0x12345, cycles=20000)
    assert min(sequence) >= 10 and max(sequence) <= 17
    error = 0.0
    for k, ratio in enumerate(sequence):
        error += ratio - (13 + n_frac / 2**20)
        if k > 10:
            assert abs(error) < 3


def test_mash_noise_is_third_order():
    # 60 dB a decade gives 42 dB over the 0.7 decade between the bands, 2nd order only 28
    count = 1 << 15
    sequence = np.array(mash_model.sequence(13, 209715, cycles=count + 100, dither=True)[100:], float)
    power = np.abs(np.fft.rfft((sequence - sequence.mean()) * np.hanning(count))) ** 2
    frequency = np.arange(len(power)) / count

    def band(low, high):
        return 10 * np.log10(power[(frequency >= low) & (frequency < high)].mean())

    assert band(0.01, 0.02) - band(0.002, 0.004) > 35


def test_mash_seed_changes_sequence():
    first = mash_model.sequence(13, 209715, seed=0, cycles=200)
    second = mash_model.sequence(13, 209715, seed=0x80000, cycles=200)
    assert first != second


def test_mash_clamps_to_divider_range():
    assert min(mash_model.sequence(8, 1 << 19, cycles=200)) == 8
    assert max(mash_model.sequence(31, 1 << 19, cycles=200)) == 31


def test_mash_rejects_wide_words():
    with pytest.raises(ValueError):
        mash_model.sequence(13, 1 << 20)
    with pytest.raises(ValueError):
        mash_model.sequence(13, 0, seed=-1)


# Bench result parsing

def test_results_list_failed_skipped_and_missing_cases():
    path = os.path.join(CASES, "logic_results_one_failure.xml")
    failed = logic.parse_results(path, ["cold_start", "band_fail_above", "no_start", "classc_stop"])
    assert failed == ["band_fail_above", "no_start", "classc_stop"]


def test_results_garbled_or_missing_fail():
    with pytest.raises(ValueError):
        logic.parse_results(os.path.join(CASES, "logic_results_garbled.xml"), ["cold_start"])
    with pytest.raises(ValueError):
        logic.parse_results(os.path.join(CASES, "logic_results_absent.xml"), ["cold_start"])


def test_reset_count_read():
    with open(os.path.join(CASES, "logic_reset_ok.log")) as handle:
        assert logic.parse_reset(handle.read()) == 2


def test_reset_cut_short_fails():
    with open(os.path.join(CASES, "logic_reset_cut.log")) as handle:
        with pytest.raises(ValueError):
            logic.parse_reset(handle.read())


def test_step_cycles_read_from_the_case_log():
    text = ("  10664.00ns INFO     cocotb.jiafrac_ctrl                STEP cold_start_cycles startup measured 38 "
            "control 38\n"
            "  10664.00ns INFO     cocotb.jiafrac_ctrl                cold_start_cycles: pass: startup\n"
            "  10664.00ns INFO     cocotb.jiafrac_ctrl                STEP cold_start_cycles walk failing -1 "
            "measured 475 control 476\n")
    assert logic.parse_steps(text) == [("cold_start_cycles", "startup", 38, 38),
                                       ("cold_start_cycles", "walk failing -1", 475, 476)]
    assert logic.parse_steps("no steps\n") == []


def test_step_cycles_garbled_fail():
    with pytest.raises(ValueError):
        logic.parse_steps("  1.00ns INFO     cocotb.jiafrac_ctrl  STEP cold_start_cycles startup measured x control 38\n")


# Release of the preset in the bench

class ReleaseBench:
    """Trace and divider edges of a run, with the bench's check."""

    def __init__(self, trace, edges):
        self.trace = trace
        self.edges = edges
        self.misses = []

    def check(self, condition, text):
        if not condition:
            self.misses.append(text)


def release_run(release=16, opened_at=None, search_until=13.5, preset_low_at=None):
    """Search until cycle 10, closed from 11; the ratio 8 until search_until cycles, then 13."""
    trace = []
    for cycle in range(1, 41):
        closed = 11 <= cycle and (opened_at is None or cycle < opened_at)
        pump = int(closed and cycle >= release)
        preset = 1 - pump if preset_low_at is None or cycle < preset_low_at else 0
        vtune = am.V_PRESET if preset else 0.5
        trace.append((cycle, cases.ACQUIRE if closed else cases.SEARCH, 0, 3, 7, 3.3e9, True, 0,
                      preset, pump, vtune, cycle * 8000))
    edges = [(t * 4000 + 100, 8 if t * 4000 < search_until * 8000 else 13) for t in range(82)]
    return ReleaseBench(trace, edges)


def test_release_after_the_ratio_passes_with_its_latency():
    bench = release_run()
    assert cases.check_release(bench, 13) == [5]
    assert bench.misses == []


def test_release_against_the_search_ratio_fails():
    bench = release_run(release=12)
    assert cases.check_release(bench, 13) == [1]
    assert any("search ratio" in text for text in bench.misses)
    assert any("preset falls 1 cycles later with ratio 8" in text for text in bench.misses)
    assert any("vtune held while the closed loop waits" in text for text in bench.misses)


def test_pump_left_on_after_opening_fails():
    bench = release_run(opened_at=30)
    trace = [entry[:9] + (1,) + entry[10:] if entry[0] in (30, 31) else entry for entry in bench.trace]
    bench.trace = [entry[:8] + (0,) + entry[9:] if entry[0] in (30, 31) else entry for entry in trace]
    cases.check_release(bench, 13)
    assert any("whenever the loop is open" in text for text in bench.misses)


def test_release_missing_or_late_fails():
    bench = release_run(release=99)
    assert cases.check_release(bench, 13) == []
    assert any("every close released (0 of 1)" in text for text in bench.misses)
    bench = release_run(release=35)
    assert cases.check_release(bench, 13) == []
    assert any("released within" in text for text in bench.misses)


def test_preset_low_with_the_pump_off_fails():
    bench = release_run(preset_low_at=5)
    cases.check_release(bench, 13)
    assert any("complement" in text for text in bench.misses)


def test_divider_ratio_takes_the_last_edge_before():
    bench = ReleaseBench([], [(1000, 8), (2000, 13), (3000, 14)])
    assert cases.divider_ratio(bench, 999) is None
    assert cases.divider_ratio(bench, 2000) == 8
    assert cases.divider_ratio(bench, 2001) == 13
    assert cases.divider_ratio(bench, 10**9) == 14


# Rail wait checks of the bench

def rail_run(wait=32, at_startup=10, boost_start=1, boost_lock=0, boost_descend=1, code=7, start_from=None,
             amp_ok_at=None):
    """LOCKED at a code, START holding it for wait cycles, then DESCEND and SEARCH.

    amp_ok is high from cycle amp_ok_at of START on, or from its last three
    cycles when amp_ok_at is None.
    """
    length = wait + at_startup
    amp_ok_at = length - 3 if amp_ok_at is None else amp_ok_at
    states = [(cases.LOCKED if start_from is None else start_from, code, boost_lock, 1)] * 5
    states += [(cases.START, code if k < wait else cases.STARTUP_CODE, boost_start, int(k >= amp_ok_at))
               for k in range(length)]
    states += [(cases.DESCEND, cases.STARTUP_CODE - k, boost_descend, 1) for k in range(5)]
    states += [(cases.SEARCH, 10, 0, 1)] * 5
    trace = [(cycle, state, 0, 7, ladder, 3.0e9, True, 1, 1, 0, am.V_PRESET, cycle * 8000, boost, amp_ok)
             for cycle, (state, ladder, boost, amp_ok) in enumerate(states, start=1)]
    return ReleaseBench(trace, [])


def test_rail_wait_of_32_cycles_passes():
    bench = rail_run()
    waits = cases.check_rail_waits(bench)
    cases.check_boost(bench)
    assert bench.misses == []
    assert [(wait["from"], wait["code"], wait["to_startup"], wait["length"]) for wait in waits] == \
        [(cases.LOCKED, 7, 32, 42)]
    assert waits[0]["boost_before"] == 0 and waits[0]["boost"]


def test_rail_wait_half_or_double_fails():
    for wait in (16, 64):
        bench = rail_run(wait=wait)
        cases.check_rail_waits(bench)
        assert any("start-up code reached 32 cycles in" in text for text in bench.misses), wait


def test_rail_wait_cut_short_before_amp_ok_fails():
    bench = rail_run(at_startup=0)
    cases.check_rail_waits(bench)
    assert any("amp_ok taken only after the 32-cycle wait (32 cycles)" in text for text in bench.misses)


def test_start_after_reset_needs_no_hold():
    bench = rail_run(wait=0, at_startup=40, start_from=cases.IDLE, code=cases.STARTUP_CODE, boost_lock=1)
    waits = cases.check_rail_waits(bench)
    assert bench.misses == [] and waits[0]["to_startup"] == 0
    bench = rail_run(wait=0, at_startup=40, start_from=cases.IDLE, code=cases.STARTUP_CODE, boost_lock=1)
    bench.trace = [entry[:4] + (9,) + entry[5:] if entry[1] == cases.START and entry[0] < 10 else entry
                   for entry in bench.trace]
    cases.check_rail_waits(bench)
    assert any("start-up code reached 0 cycles in" in text for text in bench.misses)


def test_boost_low_in_start_or_descend_fails():
    bench = rail_run(boost_start=0)
    cases.check_rail_waits(bench)
    cases.check_boost(bench)
    assert any("boost_en high throughout" in text for text in bench.misses)
    assert any("(42 cycles wrong" in text for text in bench.misses)
    bench = rail_run(boost_descend=0)
    cases.check_boost(bench)
    assert any("(5 cycles wrong, first [(48, 'DESCEND')])" in text for text in bench.misses)


def test_boost_high_in_lock_fails():
    bench = rail_run(boost_lock=1)
    cases.check_boost(bench)
    assert any("(4 cycles wrong, first [(2, 'LOCKED')])" in text for text in bench.misses)


def test_rail_wait_without_boost_or_amp_ok_column_fails():
    for columns in (12, 13):
        bench = rail_run()
        bench.trace = [entry[:columns] for entry in bench.trace]
        with pytest.raises(ValueError):
            cases.rail_waits(bench)


def walk_drop_run(wait=0, amp_ok_at=8):
    """A walk drop with the rail still on: START from WALK with boost_en high before it."""
    bench = rail_run(wait=wait, at_startup=amp_ok_at + 3 - wait, start_from=cases.WALK, boost_lock=1,
                     amp_ok_at=amp_ok_at)
    return bench


def test_walk_drop_without_rail_wait_passes():
    bench = walk_drop_run()
    waits = cases.check_rail_waits(bench)
    cases.check_boost(bench)
    assert bench.misses == []
    assert [(wait["from"], wait["to_startup"], wait["amp_ok"], wait["length"]) for wait in waits] == \
        [(cases.WALK, 0, 8, 11)]


def test_walk_drop_with_rail_wait_or_late_code_fails():
    bench = walk_drop_run(wait=32, amp_ok_at=40)
    cases.check_rail_waits(bench)
    assert any("start-up code at once" in text for text in bench.misses)
    bench = walk_drop_run(wait=1)
    cases.check_rail_waits(bench)
    assert any("start-up code at once, the rail still up (1)" in text for text in bench.misses)


def test_walk_drop_that_ignores_amp_ok_fails():
    # START ends one cycle late, or one early, against amp_ok
    for extra in (1, -1):
        bench = rail_run(wait=0, at_startup=11 + extra, start_from=cases.WALK, boost_lock=1, amp_ok_at=8)
        cases.check_rail_waits(bench)
        assert any("no rail wait, START ends 3 cycles after amp_ok" in text for text in bench.misses), extra
