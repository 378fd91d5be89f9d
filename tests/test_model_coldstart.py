"""Cold start: the logic's search, the start from noise and the RTL's cycles"""

import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, control, fit, lock
from model.params import LoopParams, TuningCurve

CASES = Path(__file__).parent / "cases"
F_REF = 125e6


def bands(top=3.58e9, ratio=1.02):
    return {band: top / ratio ** band for band in range(8)}


# Band search as the logic runs it

def test_search_bands_follow_the_logic():
    spacing = 2 * control.HALF_STEP * control.SIXTEENTH_HZ
    presets = {band: 3.30e9 - (band - 4) * spacing for band in range(8)}
    print(f"bands two half steps ({spacing / 1e6:.1f} MHz) apart: band 5 on its preset, both at the midpoint")
    assert lock.search_bands(presets, presets[5], F_REF) == [5]
    middle = 0.5 * (presets[4] + presets[5])
    outcomes = control.search_outcomes(presets.get, control.target_sixteenths(middle / (2 * F_REF)))
    assert lock.search_bands(presets, middle, F_REF) == sorted({band for band, _ in outcomes}) == [4, 5]


def test_search_failure_names_the_band():
    presets = bands()
    print("a target 80 MHz below band 7 ends in BAND_FAIL")
    with pytest.raises(lock.SearchFailure, match="BAND_FAIL at 3.0366 GHz .band 7 at 3.1166 GHz"):
        lock.search_bands(presets, presets[7] - 80e6, F_REF)


def test_missing_bands_until_the_search_has_all():
    presets = bands()
    print("only bands 4 to 6 known: the search asks for band 3 first, then for the bands it tries after it")
    known = {band: presets[band] for band in (4, 5, 6)}
    asked = []
    while True:
        missing = lock.missing_bands(known, [3.20e9, 3.36e9], F_REF)
        if not missing:
            break
        asked.append(missing)
        known.update({band: presets[band] for band in missing})
    assert asked[0] == [3]
    assert lock.search_bands(known, 3.36e9, F_REF) == lock.search_bands(presets, 3.36e9, F_REF)
    with pytest.raises(lock.MissingBand):
        lock.search_bands({4: presets[4]}, 3.3e9, F_REF)


def test_boundary_targets_lie_between_adjacent_bands_in_range():
    presets = {2: 3.44e9, 3: 3.37e9, 4: 3.30e9, 5: 3.24e9, 6: 3.17e9}
    print("midpoints of 3-4, 4-5 and 5-6 lie in 3.20 to 3.36 GHz, 2-3 does not")
    assert lock.boundary_targets(presets, 3.20e9, 3.36e9) == pytest.approx([3.205e9, 3.27e9, 3.335e9])
    assert lock.boundary_targets({4: 3.30e9, 6: 3.17e9}, 3.20e9, 3.36e9) == []


def test_cold_start_targets_add_the_boundaries():
    presets = {3: 3.37e9, 4: 3.30e9, 5: 3.24e9}
    targets, boundaries = bench.cold_start_targets(presets)
    print(f"{len(targets)} targets, boundaries {boundaries}")
    assert boundaries == pytest.approx([3.27e9, 3.335e9])
    assert len(targets) == len(bench.LOCK_TARGETS_HZ) + 2
    assert targets == sorted(targets)


def test_measure_vco_adds_the_bands_the_search_tries():
    presets = bands()
    print("a walk of bands 3 to 6 leaves band 1, which the search tries for 3.36 GHz")

    class Points:
        asked = []

        def frequencies(self, pairs):
            self.asked.extend(pairs)
            return [presets[band] + 220e6 * (v - 0.575) for band, v in pairs]

    points = Points()
    curves, measured = bench.measure_vco(points, 0.575, 3.20e9, 3.36e9, F_REF, targets=(3.36e9,), boundaries=True)
    for target in [3.36e9] + lock.boundary_targets(measured, 3.20e9, 3.36e9):
        lock.search_outcomes(measured, target, F_REF)
        assert set(lock.search_bands(measured, target, F_REF)) <= set(curves)


def test_measure_vco_fails_where_the_search_fails():
    presets = {band: 3.9e9 / 1.02 ** band for band in range(8)}
    print("bands that all lie above 3.36 GHz: BAND_FAIL must stop the bench")

    class Points:
        def frequencies(self, pairs):
            return [presets[band] + 220e6 * (v - 0.575) for band, v in pairs]

    with pytest.raises(lock.SearchFailure):
        bench.measure_vco(Points(), 0.575, 3.20e9, 3.36e9, F_REF)


# Start from noise

def test_noise_start_time():
    print("1 e-fold a ns from 0.1 mV to 100 mV is 6.91 ns, plus 60 ns of the kick run")
    base = lock.noise_start_time(1e9, 1e-4, 0.1, 60e-9)
    assert base == pytest.approx(math.log(1000) * 1e-9 + 60e-9, rel=1e-9)
    print("half the rate doubles the growth, twice the noise takes ln 2 off")
    assert lock.noise_start_time(0.5e9, 1e-4, 0.1, 60e-9) - 60e-9 == pytest.approx(2 * (base - 60e-9))
    assert lock.noise_start_time(1e9, 2e-4, 0.1, 60e-9) == pytest.approx(base - math.log(2) * 1e-9)
    assert lock.noise_start_time(1e9, 0.5e-4, 0.1, 60e-9) == pytest.approx(base + math.log(2) * 1e-9)


@pytest.mark.parametrize("rate, noise, kick, amp_ok", [(-1e9, 1e-4, 0.1, 60e-9), (0.0, 1e-4, 0.1, 60e-9),
                                                       (float("nan"), 1e-4, 0.1, 60e-9), (1e9, 0.0, 0.1, 60e-9),
                                                       (1e9, 0.2, 0.1, 60e-9), (1e9, 1e-4, 0.1, None),
                                                       (1e9, 1e-4, 0.1, float("inf"))])
def test_noise_start_refuses_a_bad_input(rate, noise, kick, amp_ok):
    print(f"rate {rate}, noise {noise}, kick {kick}, amp_ok {amp_ok}")
    with pytest.raises(ValueError):
        lock.noise_start_time(rate, noise, kick, amp_ok)


def test_thermal_amplitude_and_tank_capacitance():
    print("1 pF at 300 K holds 64.4 uV; a quarter of it twice that")
    assert lock.thermal_amplitude(1e-12, 300.0) == pytest.approx(64.36e-6, rel=1e-3)
    assert lock.thermal_amplitude(0.25e-12, 300.0) == pytest.approx(2 * 64.36e-6, rel=1e-3)
    print("8 nH at 3 GHz resonates with 0.352 pF; at half the frequency four times that")
    assert lock.tank_capacitance(8e-9, 3e9) == pytest.approx(0.3518e-12, rel=1e-3)
    assert lock.tank_capacitance(8e-9, 1.5e9) == pytest.approx(4 * 0.3518e-12, rel=1e-3)
    for bad in ((0.0, 3e9), (8e-9, float("nan"))):
        with pytest.raises(ValueError):
            lock.tank_capacitance(*bad)
    with pytest.raises(ValueError):
        lock.thermal_amplitude(1e-12, -1.0)


def test_coil_inductance():
    print("the coil model's two 4 nH halves give 8 nH end to end")
    assert lock.coil_inductance(Path(fit.ROOT) / "spice" / "coil.spice") == pytest.approx(8e-9)
    assert lock.spice_number("80f") == pytest.approx(80e-15)
    assert lock.spice_number("1.5meg") == pytest.approx(1.5e6)
    for case in ("coil_no_inductor.spice", "coil_garbled_value.spice"):
        print(f"{case} must fail")
        with pytest.raises(ValueError):
            lock.coil_inductance(CASES / case)
    with pytest.raises(ValueError):
        lock.coil_inductance(Path(fit.ROOT) / "spice" / "coil.spice", name="nocoil")


def kick_wave(rate, freq=3.0e9, kick=0.08, grows_from=30e-9, stop=None, step=2e-12):
    """Kick decaying, then growth at rate from grows_from up to 2 V, the run ending at amp_ok."""
    stop = stop or grows_from + math.log(1.0 / 0.01) / rate
    time = np.arange(0.0, stop, step)
    swing = np.maximum(kick * np.exp(-time / 1e-9), 0.01 * np.exp(rate * np.clip(time - grows_from, 0, None)))
    diff = np.minimum(swing, 2.0) * np.sin(2 * np.pi * freq * time)
    return {"time": time, "outp": diff / 2, "outn": -diff / 2}


@pytest.mark.parametrize("rate", [0.8e9, 1.6e9])
def test_kick_start_reads_the_wave(rate):
    print(f"growth of {rate / 1e9} e-folds a ns at 3 GHz, 8 nH, 300 K, 30 fC")
    wave = kick_wave(rate)
    amp_ok = float(wave["time"][-1])
    start = bench.kick_start({"amp_ok_time": amp_ok}, wave, 300.0, inductance=8e-9, kick=30e-15)
    capacitance = 1 / ((2 * math.pi * 3e9) ** 2 * 8e-9)
    assert start["frequency"] == pytest.approx(3e9, rel=1e-3)
    assert start["capacitance"] == pytest.approx(capacitance, rel=2e-3)
    assert start["rate"] == pytest.approx(rate, rel=0.02)
    expected = math.log(30e-15 / capacitance / math.sqrt(1.380649e-23 * 300 / capacitance)) / rate + amp_ok
    assert start["time"] == pytest.approx(expected, rel=0.01)


def test_kick_start_takes_the_results_rate():
    print("a rate in the hold bench's result is used as it is")
    wave = kick_wave(1e9)
    start = bench.kick_start({"amp_ok_time": 40e-9, "growth_rate": 2e9}, wave, 300.0, inductance=8e-9, kick=30e-15)
    assert start["rate"] == 2e9


def test_kick_start_refuses_a_dead_or_garbled_run():
    wave = kick_wave(1e9)
    print("no amp_ok")
    with pytest.raises(fit.FitError):
        bench.kick_start({"amp_ok_time": None}, wave, 300.0, inductance=8e-9)
    print("a tank that only decays")
    dead = kick_wave(-0.2e9, grows_from=0.0, stop=40e-9)
    with pytest.raises(fit.FitError):
        bench.kick_start({"amp_ok_time": 40e-9}, dead, 300.0, inductance=8e-9)
    print("NaN in the wave, and time running backwards")
    broken = {name: column.copy() for name, column in wave.items()}
    broken["outp"][len(broken["outp"]) // 2:] = np.nan
    with pytest.raises(fit.FitError):
        bench.kick_start({"amp_ok_time": 40e-9}, broken, 300.0, inductance=8e-9)
    backwards = {name: column[::-1] for name, column in wave.items()}
    with pytest.raises(fit.FitError):
        bench.kick_start({"amp_ok_time": 40e-9}, backwards, 300.0, inductance=8e-9)


def test_tank_frequency_refuses_a_gap():
    time = np.arange(0.0, 10e-9, 2e-12)
    diff = np.sin(2 * np.pi * 3e9 * time)
    diff[(time > 8e-9) & (time < 9e-9)] = 0.0
    print("a run whose last cycles stop for a nanosecond")
    with pytest.raises(fit.FitError):
        bench.tank_frequency(time, diff)
    assert bench.tank_frequency(time[time < 8e-9], diff[time < 8e-9]) == pytest.approx(3e9, rel=1e-3)


# Steps from the RTL's cycles

def test_sequence_times_come_from_the_rtl_cycles():
    print("failing code 7 at tt: every step is the control functions' cycles times 8 ns")
    steps = lock.sequence_times(7, 75e-9, F_REF)
    walk, returns = control.walk_cycles(7)
    assert steps["startup"][0] == pytest.approx(control.startup_cycles() * 8e-9)
    assert steps["walk"][0] == pytest.approx(walk * 8e-9)
    assert steps["search"][0] == pytest.approx(control.search_cycles() * 8e-9)
    assert steps["recheck"][0] == pytest.approx(control.recheck_cycles() * 8e-9)
    print("a start of 75 ns lies within the rail wait, a return adds the gate step: 194 ns, 25 cycles")
    assert steps["noise_start"][0] == 0.0
    assert returns == 1 and steps["walk_returns"][0] == pytest.approx(200e-9)
    assert lock.GATE_STEP_RUN in steps["walk_returns"][1]
    for name, (_, source) in steps.items():
        assert source.startswith(("RTL", "estimate"))


def test_start_from_noise_beyond_the_rail_wait():
    ready = lock.rail_ready_time(F_REF)
    print(f"amp_ok due at the pin {ready * 1e9:.0f} ns after reset, 3 cycles before the walk")
    assert ready == pytest.approx((control.startup_cycles() - 3) * 8e-9)
    assert ready == pytest.approx((2 + 1 + control.BOOST_CYCLES) * 8e-9)
    print("a start 20 ns beyond it waits 3 cycles, one 8 ns beyond it exactly 1")
    assert lock.sequence_times(7, ready + 20e-9)["noise_start"][0] == pytest.approx(24e-9)
    assert lock.sequence_times(7, ready + 8e-9)["noise_start"][0] == pytest.approx(8e-9)
    assert lock.sequence_times(7, ready)["noise_start"][0] == 0.0
    print("the returns charge the whole start, however short")
    assert lock.sequence_times(7, 20e-9)["walk_returns"][0] == pytest.approx(144e-9)


def test_sequence_times_walk_at_the_corners_own_code():
    print("a part failing at 9 walks two dwells and two descent steps less than one failing at 7")
    low, high = lock.sequence_times(7, 75e-9), lock.sequence_times(9, 75e-9)
    shorter = 2 * (control.DWELL_CYCLES + control.DESCENT_CYCLES)
    assert control.walk_cycles(7)[0] - control.walk_cycles(9)[0] == shorter
    assert low["walk"][0] - high["walk"][0] == pytest.approx(shorter * 8e-9)
    print("a floor that holds has no return")
    held = lock.sequence_times(control.FLOOR_CODE - 1, 75e-9)
    assert held["walk_returns"][0] == 0.0


def test_whole_cycles():
    assert lock.whole_cycles(75e-9) == pytest.approx(80e-9)
    assert lock.whole_cycles(80e-9) == pytest.approx(80e-9)
    assert lock.whole_cycles(80.5e-9) == pytest.approx(88e-9)


def test_failing_code_of_each_corner():
    import vco_lib

    print(f"failing codes {vco_lib.FAILING_CODES}")
    for name, code in vco_lib.FAILING_CODES.items():
        assert bench.failing_code(name) == code
    with pytest.raises(fit.FitError):
        bench.failing_code("slow_cold")


# Acquisition and its tail

def test_acquisitions_take_the_worse_phase(monkeypatch):
    curve = TuningCurve(4, [0.30, 0.575, 0.85], [3.24e9, 3.30e9, 3.36e9])
    presets = {band: 3.30e9 * 1.02 ** (4 - band) for band in range(8)}
    curves = {band: TuningCurve(band, [0.30, 0.575, 0.85], [f - 60e6, f, f + 60e6]) for band, f in presets.items()}
    p = LoopParams()
    for first, second in ((300, 500), (500, 300)):
        print(f"acquisition {first} cycles from phase 0 and {second} from half a period")
        monkeypatch.setattr(bench.lock, "acquisition",
                            lambda q, c, v, phase, cycles, **kw: (first if phase == 0 else second, None))
        cases = bench.acquisitions(p, curves, presets, [presets[4]])
        assert [case["band"] for case in cases] == [4]
        assert cases[0]["time"] == pytest.approx(500 * 8e-9)
        assert cases[0]["phase"] == (0.0 if first > second else 0.5 * p.t_ref)
    monkeypatch.setattr(bench.lock, "acquisition", lambda *args, **kw: (None, None))
    with pytest.raises(fit.FitError):
        bench.acquisitions(p, curves, presets, [presets[4]])
    assert curve.band == 4


def test_wide_loop_keeps_the_damping_and_doubles_the_bandwidth():
    from model import loop

    p = LoopParams()
    wide = lock.wide_loop(p)
    print("four times the pump and half of R1")
    assert (wide.icp_up, wide.icp_dn, wide.r1) == pytest.approx((4 * p.icp_up, 4 * p.icp_dn, p.r1 / 2))
    assert wide.c1 == p.c1 and wide.v_preset == p.v_preset
    normal, fast = loop.summary(p), loop.summary(wide)
    assert fast["bw_mhz"] / normal["bw_mhz"] == pytest.approx(2.0, rel=0.25)
    assert abs(fast["peaking_db"] - normal["peaking_db"]) < 1.0
    with pytest.raises(ValueError):
        lock.wide_loop(p, 0)


def test_preset_trim_from_the_check_count():
    target = 4915
    print("a band reading 2 counts (20.8 MHz) above the target wants 95 mV less, 5 steps of 20 mV")
    assert lock.preset_trim(target // 16 + 2, target - target % 16) == pytest.approx(-0.100)
    assert lock.preset_trim(target // 16 - 2, target - target % 16) == pytest.approx(+0.100)
    print("a reading on the target leaves the preset, a far one stops at the DAC's ends")
    assert lock.preset_trim(307, 307 * 16) == 0.0
    assert lock.preset_trim(307 + 10, 307 * 16) == pytest.approx(-0.160)
    assert lock.preset_trim(307 - 10, 307 * 16) == pytest.approx(+0.140)
    with pytest.raises(ValueError):
        lock.preset_trim(307, 307 * 16, lsb=0.0)


def test_wider_loop_shortens_a_plan_acquisition():
    print("plan band 4 at 3.25 GHz, 0.11 V from the preset: the wider loop locks sooner")
    curves = bench.plan_vco()
    p = LoopParams()
    q = bench.at_target(p, curves, 4, 3.25e9)
    normal, _ = lock.acquisition(q, curves[4], p.v_preset, 0.0, 1500)
    wide, _ = lock.acquisition(lock.wide_loop(q), curves[4], p.v_preset, 0.0, 1500, switch=(256, q))
    near, _ = lock.acquisition(q, curves[4], q.v_lock - 0.02, 0.0, 1500)
    print(f"{normal} cycles, {wide} with the wider loop, {near} from 20 mV off the lock point")
    assert wide < 0.8 * normal
    assert near < 0.8 * normal
