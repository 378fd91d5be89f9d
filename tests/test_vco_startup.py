"""VCO start-up measurement tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import corner  # noqa: E402
import hold_lib  # noqa: E402
import startup_walk  # noqa: E402
import vco_startup as bench  # noqa: E402
from test_hold_lib import bare_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2
F_VCO = 3.3e9
STEP = 1 / (F_VCO * 50)


def hold_wave(amplitude=lambda time: np.full(time.size, 2.0), current=3.0e-3, stop=40e-9, amp_ok=None,
              vgate=None):
    """Tank, current, amp_ok and vgate traces of an oscillation with a given envelope."""
    time = np.arange(0.0, stop, STEP)
    envelope = amplitude(time)
    phase = 2 * np.pi * F_VCO * time
    return {
        "time": time,
        "outp": VDD + envelope / 2 * np.sin(phase),
        "outn": VDD - envelope / 2 * np.sin(phase),
        "itank": 0.9 * current * (1 + 0.5 * np.cos(2 * phase)),
        "icore": np.full(time.size, 0.1 * current),
        "amp_ok": np.full(time.size, VDD) if amp_ok is None else amp_ok(time),
        "vgate": np.full(time.size, 0.6) if vgate is None else vgate(time),
    }


def held(wave, start, stop, vdd):
    """Held flag and reason of one window."""
    verdict, reason = hold_lib.judge(wave, start, stop, vdd)
    return verdict == "held", reason


# Waveform files

def test_read_wave_good():
    wave = hold_lib.read_wave(os.path.join(CASES, "startup_wave_ok.txt"))
    assert wave["time"].size == 12
    assert wave["outp"][0] == pytest.approx(1.2)
    assert wave["icore"][3] == pytest.approx(2.0e-4)
    assert wave["vgate"][-1] == pytest.approx(0.75)


def test_read_wave_garbled():
    with pytest.raises(bench.MeasureError):
        hold_lib.read_wave(os.path.join(CASES, "startup_wave_garbled.txt"))


def test_read_wave_missing(tmp_path):
    with pytest.raises(bench.MeasureError):
        hold_lib.read_wave(tmp_path / "none.txt")


# Cycles and envelope

def test_crossings_ignore_noise():
    time = np.arange(0, 20e-9, STEP)
    wave = np.where(time < 5e-9, 1e-3 * np.sin(2 * np.pi * 50e9 * time), np.sin(2 * np.pi * F_VCO * time))
    crossings = hold_lib.rising_crossings(time, wave)
    assert crossings[0] > 5e-9
    assert np.mean(np.diff(crossings)) == pytest.approx(1 / F_VCO, rel=1e-3)


def test_window_figures_known_wave():
    wave = hold_wave()
    figures = hold_lib.window_figures(wave, 10e-9, 30e-9)
    assert figures["amplitude"] == pytest.approx(2.0, rel=2e-3)
    assert figures["current"] == pytest.approx(3.0e-3, rel=1e-3)
    assert figures["freq"] == pytest.approx(F_VCO, rel=1e-3)
    assert figures["cycles"] > 60


def test_window_figures_too_few_cycles():
    with pytest.raises(bench.MeasureError):
        hold_lib.window_figures(hold_wave(), 10e-9, 12e-9)


def test_window_figures_no_oscillation():
    wave = hold_wave(amplitude=lambda time: np.zeros(time.size))
    with pytest.raises(bench.MeasureError):
        hold_lib.window_figures(wave, 10e-9, 30e-9)


# Held judgement

def test_held_steady():
    verdict, reason = held(hold_wave(), 20e-9, 30e-9, VDD)
    assert verdict
    assert float(reason.split()[1]) == pytest.approx(2.0, rel=5e-3)


def test_held_decaying():
    wave = hold_wave(amplitude=lambda time: 2.0 * np.exp(-time / 100e-9))
    verdict, reason = held(wave, 20e-9, 30e-9, VDD)
    assert not verdict
    assert "moves" in reason


def test_judge_drifting_and_lost():
    drifting = hold_wave(amplitude=lambda time: 2.0 * np.exp(-time / 100e-9))
    assert hold_lib.judge(drifting, 20e-9, 30e-9, VDD)[0] == "drifting"
    collapsed = hold_wave(amplitude=lambda time: 2.0 * np.exp(-np.maximum(time - 20e-9, 0) / 2e-9))
    assert hold_lib.judge(collapsed, 20e-9, 30e-9, VDD)[0] == "lost"
    assert hold_lib.judge(hold_wave(), 20e-9, 30e-9, VDD)[0] == "held"


def test_held_slow_drift_passes():
    wave = hold_wave(amplitude=lambda time: 2.0 * (1 - 2e6 * time))
    assert held(wave, 20e-9, 30e-9, VDD)[0]


def test_held_below_floor():
    wave = hold_wave(amplitude=lambda time: np.full(time.size, 0.4))
    verdict, reason = held(wave, 20e-9, 30e-9, VDD)
    assert not verdict
    assert "below" in reason


def test_held_amp_ok_drop():
    wave = hold_wave(amp_ok=lambda time: np.where((time > 25e-9) & (time < 26e-9), 0.0, VDD))
    assert held(wave, 20e-9, 30e-9, VDD) == (False, "amp_ok low")


def test_held_collapsed():
    wave = hold_wave(amplitude=lambda time: np.where(time < 15e-9, 2.0, 0.0))
    assert not held(wave, 20e-9, 30e-9, VDD)[0]


def test_judge_wrong_mode():
    time = np.arange(0.0, 40e-9, STEP)
    swing = np.sin(2 * np.pi * 1.9e9 * time)
    wave = hold_wave()
    wave["outp"], wave["outn"] = VDD + swing, VDD - swing
    verdict, reason = hold_lib.judge(wave, 20e-9, 30e-9, VDD)
    assert verdict == "lost"
    assert "1.900 GHz" in reason


def test_held_unsettled_bias():
    wave = hold_wave(vgate=lambda time: 0.6 - 2e6 * time)
    with pytest.raises(bench.MeasureError):
        held(wave, 20e-9, 30e-9, VDD)


def test_held_bias_ripple_passes():
    # 9 mV peak to peak at the tank frequency on a settled vgate, as the
    # bypassed filter leaves it, is not a moving bias.
    wave = hold_wave(vgate=lambda time: 0.6 + 4.5e-3 * np.sin(2 * np.pi * 3.37e9 * time + 1.0))
    assert held(wave, 20e-9, 30e-9, VDD)[0]


@pytest.mark.parametrize("slope", [1e6, -1e6])
def test_held_bias_ramp_under_ripple(slope):
    # 1 mV a ns under the same ripple moves the means 8 mV, in either direction.
    wave = hold_wave(vgate=lambda time: 0.6 + slope * (time - 20e-9)
                     + 4.5e-3 * np.sin(2 * np.pi * 3.37e9 * time + 1.0))
    with pytest.raises(hold_lib.UnsettledError):
        held(wave, 20e-9, 30e-9, VDD)


def test_held_bias_half_slope_passes():
    # 0.5 mV a ns moves the means by 4 mV, inside the 5 mV guard; twice that fails above.
    wave = hold_wave(vgate=lambda time: 0.6 + 0.5e6 * (time - 20e-9))
    assert held(wave, 20e-9, 30e-9, VDD)[0]


def test_held_short_window():
    with pytest.raises(bench.MeasureError):
        held(hold_wave(), 22e-9, 30e-9, VDD)


def test_held_past_the_run():
    with pytest.raises(bench.MeasureError):
        held(hold_wave(stop=25e-9), 20e-9, 30e-9, VDD)


# Hold points

def test_walk_hold_reads_to_the_end_of_a_fade():
    hold = hold_lib.walk_hold(4, 7)
    assert hold.engage is None and hold.release == pytest.approx(20e-9)
    assert hold.windows() == [pytest.approx((30e-9, 40e-9)), pytest.approx((60e-9, 70e-9)),
                              pytest.approx((90e-9, 100e-9))]
    assert hold.stop == pytest.approx(100e-9)
    assert hold.name == "c7_b4_v575_byp_100ns"


def test_engaged_hold_runs_long_only_near_the_failing_code():
    far = hold_lib.engaged_hold(3, 0.575, 9, failing=6)
    near = hold_lib.engaged_hold(3, 0.575, 8, failing=6)
    below = hold_lib.engaged_hold(3, 0.575, 4, failing=6)
    assert far.windows() == [pytest.approx((32.05e-9, 42.05e-9))]
    assert near.stop == pytest.approx(100e-9) and below.stop == pytest.approx(100e-9)
    assert far.name != hold_lib.engaged_hold(3, 0.575, 9, failing=7).name
    assert hold_lib.engaged_hold(3, 0.3, 9, long_run=True).stop == pytest.approx(100e-9)


def test_hold_window_before_the_engage_fails():
    with pytest.raises(bench.MeasureError):
        hold_lib.Hold(4, 0.575, 9, ends=(85e-9,), engage=80e-9, release=60e-9).windows()
    with pytest.raises(bench.MeasureError):
        hold_lib.Hold(4, 0.575, 9, ends=(25e-9,)).windows()
    with pytest.raises(bench.MeasureError):
        hold_lib.Hold(4, 0.575, 9, ends=()).windows()


def setup_of(tmp_path):
    return {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "vdd": 1.14,
            "split_path": tmp_path / "split.spice", "nets": {"bypass": "bypass", "vgate": "vgate", "vdd": "vdd",
                                                             "vss": "0", "vbuf": "vbuf"},
            "split": {"output_ports": ["bypass", "vgate", "vdd", "vss", "vbuf"]},
            "equivalents": {code: {"vth": 0.4 + 0.04 * code, "rth": 2.5e3, "viref": 0.7} for code in range(16)},
            "core_nets": {"outp", "outn", "vgate", "gate1", "gate2", "vbiasc", "vbiasa", "vbiasb", "vbank"}}


def test_walk_deck_keeps_the_filter_bypassed(tmp_path):
    deck = hold_lib.hold_deck(setup_of(tmp_path), hold_lib.walk_hold(7, 5, 0.3), "wave.txt")
    assert "vbypass bypasssrc 0 1.14\n" in deck
    assert "vthev thev 0 0.6\n" in deck and "rthev thev vbuf 2500" in deck
    assert "vholdctl holdctl 0 pwl(0 1 2.000000e-08 1 2.005000e-08 0)" in deck
    assert "vband2 bandsrc2 0 1.14" in deck and "vband0 bandsrc0 0 1.14" in deck
    assert "vtunesrc vtune 0 0.3" in deck
    assert "xcomp vpk vref ref_clk amp_ok vdd 0 comparator" in deck
    assert ".ic v(xcomp.q)=0 v(xcomp.qb)=1.14\n" in deck
    assert "vrefsrc refsrc 0 pulse(0 1.14 4.0000e-09 50p 50p 3.9500e-09 8.0000e-09)" in deck
    assert "tran 5e-12 1.000000e-07 2.900000e-08 5e-12" in deck
    assert "reltol" not in deck
    assert "set num_threads=1" in deck and " m=" not in deck

    # stop once amp_ok is low in the first window only
    stops = [line for line in deck.splitlines() if line.startswith("stop ")]
    assert stops == ["stop when v(amp_ok) lt 0.569 when time ge 3.0000001e-08 when time le 3.9999999e-08"]


def test_engaged_deck_releases_the_bypass_before_its_window(tmp_path):
    deck = hold_lib.hold_deck(setup_of(tmp_path), hold_lib.engaged_hold(0, 0.85, 9), "wave.txt", 1e-4)
    assert "vbypass bypasssrc 0 pwl(0 1.14 3.000000e-08 1.14 3.005000e-08 0)" in deck
    assert "pwl(0 1 2.200000e-08 1 2.205000e-08 0)" in deck
    assert ".option method=trap rshunt=1e12 reltol=0.0001" in deck
    assert "vaidctl aidctl 0 pwl(0 1 2.000000e-08 1 2.200000e-08 0)" in deck
    assert "baidgate2 xvco.gate2 0 i = v(aidctl) * 0.0005 * (v(aidlowgate2) - v(vgate))" in deck
    assert "saidvbank aidstorevbank xvco.vbank aidctl 0 swaid" in deck


@pytest.mark.parametrize("failing", [None, 8])
def test_engaged_deck_stops_only_in_its_first_window(tmp_path, failing):
    hold = hold_lib.engaged_hold(3, 0.575, 9, failing)
    print(f"engaged hold with windows ending at {[round(end * 1e9) for end in hold.ends]} ns")
    deck = hold_lib.hold_deck(setup_of(tmp_path), hold, "wave.txt")
    stops = [line for line in deck.splitlines() if line.startswith("stop ")]
    assert stops == ["stop when v(amp_ok) lt 0.569 when time ge 3.2050001e-08 when time le 4.2049999e-08"]
    assert f"tran 5e-12 {hold.stop:.6e} 3.105000e-08 5e-12" in deck


def test_start_up_code_hold_runs_to_its_end(tmp_path):
    print("the start-up code's 40 ns hold, whose figures the bench reads even when lost, has no stop")
    hold = hold_lib.Hold(5, 0.575, hold_lib.STARTUP_CODE, ends=hold_lib.WALK_ENDS[:1])
    setup = dict(setup_of(tmp_path), boost_level=2.2)
    deck = hold_lib.hold_deck(setup, hold, "wave.txt")
    assert not hold.stops_early and "stop when" not in deck


def test_walk_deck_has_no_settle_aids(tmp_path):
    deck = hold_lib.hold_deck(setup_of(tmp_path), hold_lib.walk_hold(7, 5, 0.3), "wave.txt")
    assert "aidctl" not in deck


def test_startup_deck_stops_at_amp_ok(tmp_path):
    hold = hold_lib.startup_hold(7, 0.3)
    deck = hold_lib.hold_deck(setup_of(tmp_path), hold, "wave.txt")
    assert [line for line in deck.splitlines() if line.startswith("stop ")] == ["stop when v(amp_ok) > 0.57"]
    assert not hold.stops_early
    assert "tran 5e-12 1.500000e-06 0.000000e+00 5e-12" in deck
    assert "vhold" not in deck
    assert hold.code == hold_lib.STARTUP_CODE
    # 30 fC over the kick's 60 ps of equivalent width
    assert "ikick outn outp pulse(0 0.0005 " in deck


# amp_ok

def amp_ok_wave(rise=None, start_high=False, stop=40e-9):
    wave = hold_wave(stop=stop)
    time = wave["time"]
    level = np.zeros(time.size) if rise is None else np.clip((time - rise) / 100e-12 + 0.5, 0, 1) * VDD
    if start_high:
        level = np.where(time < 2e-9, VDD, level)
    wave["amp_ok"] = level
    return wave


def test_amp_ok_time_known_rise():
    assert hold_lib.amp_ok_time(amp_ok_wave(4.4e-9), VDD) == pytest.approx(4.4e-9, abs=2 * STEP)
    assert hold_lib.amp_ok_time(amp_ok_wave(23.1e-9), VDD) == pytest.approx(23.1e-9, abs=2 * STEP)


def test_amp_ok_time_never():
    assert hold_lib.amp_ok_time(amp_ok_wave(None), VDD) is None


def test_amp_ok_high_in_the_operating_point_fails():
    with pytest.raises(bench.MeasureError):
        hold_lib.amp_ok_time(amp_ok_wave(None, start_high=True), VDD)
    with pytest.raises(bench.MeasureError):
        hold_lib.amp_ok_time(amp_ok_wave(10e-9, start_high=True), VDD)


# Point measurement

def test_measure_held_point():
    hold = hold_lib.Hold(4, 0.575, 9, ends=(30e-9, 40e-9), release=10e-9)
    result = hold_lib.measure(hold, hold_wave(current=2.4e-3, stop=41e-9), VDD)
    assert result["held"] and result["verdicts"] == ["held", "held"]
    assert result["current"] == pytest.approx(2.4e-3, rel=1e-3)
    assert result["freq"] == pytest.approx(F_VCO, rel=1e-3)


def test_measure_point_that_dies_late():
    hold = hold_lib.Hold(4, 0.575, 6, ends=(30e-9, 40e-9), release=10e-9)
    wave = hold_wave(amplitude=lambda time: np.where(time < 32e-9, 2.0, 0.0), stop=41e-9)
    result = hold_lib.measure(hold, wave, VDD)
    assert not result["held"]
    assert result["verdicts"][0] == "held" and result["verdicts"][1] == "lost"
    assert np.isnan(result["freq"])


def kick_wave(rate, rise, kick=0.08, grows_from=30e-9, stop=None):
    """A start-up case: the kick's swing decays, the tank grows at rate from grows_from and limits at 2.2 V."""
    def amplitude(time):
        decay = kick * np.exp(-time / 1e-9)
        growth = 2 * 0.01 * np.exp(rate * np.clip(time - grows_from, 0, None))
        return np.minimum(np.maximum(decay, growth), 2 * 2.2)

    wave = hold_wave(amplitude=amplitude, stop=stop or rise + 1e-9)
    wave["amp_ok"] = np.clip((wave["time"] - rise) / 100e-12 + 0.5, 0, 1) * VDD
    return wave


@pytest.mark.parametrize("rate", [0.8e9, 1.6e9])
def test_measure_startup_case(rate):
    print(f"kick, decay, then growth at {rate / 1e9} e-folds a ns")
    rise = 30e-9 + np.log(220) / rate
    result = hold_lib.measure(hold_lib.startup_hold(0, 0.85), kick_wave(rate, rise), VDD)
    assert result["amp_ok_time"] == pytest.approx(rise, abs=2 * STEP)
    assert result["growth_rate"] == pytest.approx(rate, rel=0.02)


def test_measure_startup_case_without_amp_ok_has_no_growth():
    print("no amp_ok within the run")
    result = hold_lib.measure(hold_lib.startup_hold(7, 0.30), amp_ok_wave(None), VDD)
    assert result["amp_ok_time"] is None and result["growth_rate"] is None


def test_measure_startup_case_without_growth_fails():
    print("amp_ok rises on a tank that never grew")
    with pytest.raises(bench.MeasureError):
        hold_lib.measure(hold_lib.startup_hold(0, 0.85), amp_ok_wave(12.2e-9), VDD)


# Runs

class Job:
    def __init__(self, tmp_path, log_text, wave_end, stop=100e-9):
        self.log = tmp_path / "point.log"
        self.wave = tmp_path / "point.txt"
        self.stop = stop
        self.log.write_text(log_text)
        self.wave.write_text(f"time v(outp)\n0 0\n{wave_end:.9e} 0\n")


def test_stop_reason(tmp_path):
    walk = hold_lib.walk_hold(4, 7)
    start = hold_lib.startup_hold(7, 0.3)
    assert hold_lib.stop_reason(Job(tmp_path, "ok\n", 100e-9), walk, VDD) is None
    assert hold_lib.stop_reason(Job(tmp_path, "ok\n", 60e-9), walk, VDD) == "wave short of its stop"
    assert hold_lib.stop_reason(Job(tmp_path, "doAnalyses: TRAN:  Timestep too small\n", 100e-9), walk, VDD) \
        == "timestep too small"
    met = "7 : condition met: stop  when time > 4e-09 when v(amp_ok) > 0.6\n"
    assert hold_lib.stop_reason(Job(tmp_path, met, 9e-9, 1.5e-6), start, VDD) is None
    assert hold_lib.stop_reason(Job(tmp_path, "ok\n", 9e-9, 1.5e-6), start, VDD) == "wave short of its stop"


def test_each_point_runs_once(tmp_path, monkeypatch):
    runs = []
    holder = bare_bench(tmp_path)
    monkeypatch.setattr(holder, "simulate", lambda hold: runs.append(hold.name) or {"held": True, "name": hold.name})
    holds = [hold_lib.walk_hold(4, 7), hold_lib.walk_hold(4, 7), hold_lib.walk_hold(4, 8)]
    assert [result["name"] for result in holder.run(holds)] == [hold.name for hold in holds]
    holder.run(holds[:1])
    assert sorted(runs) == sorted({hold.name for hold in holds})


class LadderSweeps:
    """PointBench stand-in that solves each new code at 0.5 CPU-s, and no code in broken."""

    def __init__(self, setup, broken=()):
        self.setup = setup
        self.broken = set(broken)
        self.asked = []
        self.cpu = 0.0

    def equivalents(self, codes):
        new = sorted(set(codes) - set(self.setup["equivalents"]))
        self.asked.append(new)
        for code in new:
            if code in self.broken:
                raise bench.MeasureError(f"no sweep at code {code}")
            self.cpu += 0.5
            self.setup["equivalents"][code] = {}
            if code != hold_lib.STARTUP_CODE:
                self.setup["quiet"][code] = ""


def lazy_bench(tmp_path, monkeypatch, broken=()):
    holder = bare_bench(tmp_path)
    holder.setup["equivalents"] = {}
    holder.setup["quiet"] = {}
    holder.points = LadderSweeps(holder.setup, broken)
    holder.simulated_names = []
    monkeypatch.setattr(holder, "simulate",
                        lambda hold: holder.simulated_names.append(hold.name) or {"held": True, "name": hold.name})
    return holder


def test_hold_bench_solves_each_code_once_when_first_asked(tmp_path, monkeypatch):
    print("walk codes 8 and 7, then codes 10 and 7: three sweeps in all")
    holder = lazy_bench(tmp_path, monkeypatch)
    holder.cpu = 5.0
    walk = [hold_lib.walk_hold(7, 8), hold_lib.walk_hold(7, 7)]
    assert [result["name"] for result in holder.run(walk)] == [hold.name for hold in walk]
    engaged = [hold_lib.engaged_hold(3, 0.575, 10, 7), hold_lib.walk_hold(7, 7)]
    assert [result["name"] for result in holder.run(engaged)] == [hold.name for hold in engaged]
    assert holder.points.asked == [[7, 8], [10]]
    assert sorted(holder.setup["equivalents"]) == [7, 8, 10]
    assert sorted(holder.simulated_names) == sorted({hold.name for hold in walk + engaged})

    # the sweeps add to the CPU count of the holds already run
    assert holder.cpu == pytest.approx(5.0 + 3 * 0.5)


def test_hold_bench_fails_without_an_equivalent(tmp_path, monkeypatch):
    print("code 10 has no sweep: no hold runs")
    holder = lazy_bench(tmp_path, monkeypatch, broken={10})
    with pytest.raises(bench.MeasureError):
        holder.run([hold_lib.walk_hold(7, 8), hold_lib.engaged_hold(3, 0.575, 10, 7)])
    assert holder.simulated_names == []


def fake_start(script, runs):
    """start_ngspice stand-in that writes a held wave, cut short on the attempts script names."""

    def start(deck, workdir, log_name):
        text = Path(deck).read_text()
        attempt = "reltol" in text
        runs.append(attempt)
        how = script[len(runs) - 1]
        wave = hold_wave(stop=101e-9)
        if how == "short":
            wave = {key: value[:len(value) // 2] for key, value in wave.items()}
        path = re.search(r"wrdata (\S+)", text).group(1)
        table = np.column_stack([wave[key] for key in ("time",) + hold_lib.COLUMNS])
        np.savetxt(path, table, header="time " + " ".join(hold_lib.SAVED), comments="")
        log = open(Path(workdir) / log_name, "w")
        log.write("doAnalyses: TRAN:  Timestep too small\n" if how == "message" else "ok\n")
        return subprocess.Popen(["true"]), log

    return start


def fake_deck(setup, hold, wave, reltol=None):
    return f"wrdata {wave}\n" + (f"reltol={reltol}\n" if reltol else "")


@pytest.mark.parametrize("how", ["short", "message"])
def test_a_stopped_point_runs_again_at_the_tighter_reltol(tmp_path, monkeypatch, how):
    runs = []
    monkeypatch.setattr(hold_lib, "hold_deck", fake_deck)
    monkeypatch.setattr(hold_lib.corner, "start_ngspice", fake_start([how, "ran"], runs))
    result = bare_bench(tmp_path).run([hold_lib.walk_hold(4, 9)])[0]
    assert runs == [False, True]
    assert result["held"] and result["reltol"] == hold_lib.RETRY_RELTOL


def test_a_point_that_stops_twice_fails(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(hold_lib, "hold_deck", fake_deck)
    monkeypatch.setattr(hold_lib.corner, "start_ngspice", fake_start(["message", "short"], runs))
    with pytest.raises(bench.MeasureError):
        bare_bench(tmp_path).run([hold_lib.walk_hold(4, 9)])
    assert runs == [False, True]


# Walk

def held_above(failing, probed):
    def judge(codes):
        probed.append(list(codes))
        return [code > failing for code in codes]

    return judge


TOP = bench.STARTUP_CODE - 1


@pytest.mark.parametrize("failing", [-1, 0, 3, 6, 7, 11, TOP])
@pytest.mark.parametrize("guess", [None, 6, 2, 12])
def test_walk_failing_found(failing, guess):
    probed = []
    assert bench.walk_failing(held_above(failing, probed), guess) == failing
    codes = [code for round_ in probed for code in round_]
    assert len(codes) == len(set(codes)) and len(codes) <= 9
    assert all(0 <= code <= TOP for code in codes)
    if guess is None:
        assert len(codes) <= 4


def test_walk_failing_right_guess_takes_one_round():
    probed = []
    assert bench.walk_failing(held_above(6, probed), 6) == 6
    assert probed == [[6, 7]]


@pytest.mark.parametrize("failing", [5, 7])
def test_walk_failing_guess_one_off_takes_one_more_probe(failing):
    probed = []
    assert bench.walk_failing(held_above(failing, probed), 6) == failing
    assert len(probed) == 2 and len(probed[1]) == 1


def test_boundary_steps_away_from_the_guess():
    probed = []
    assert bench.boundary(held_above(2, probed), -1, 15, 10) == 3
    assert probed == [[9, 10], [8], [6], [2], [4], [3]]


def test_walk_failing_refuses_a_hold_below_a_failure():
    with pytest.raises(bench.MeasureError):
        bench.walk_failing(lambda codes: [code == 6 or code > 9 for code in codes], 6)


@pytest.mark.parametrize("floor", [0, 3])
def test_walk_to_a_held_floor_keeps_the_margin(floor):
    print(f"every code holds down to floor {floor}")
    failing = bench.walk_failing(held_above(-1, []), None, bottom=floor)
    assert failing == floor - 1
    assert bench.control.classc_code(failing, margin=3, floor=floor) == floor + 2


def test_walk_from_a_floor_above_the_failing_code_reuses_its_points():
    print("floor one above the failing code 4, guess 4: one probe, at the floor")
    probed = []
    assert bench.walk_failing(held_above(4, probed), 4, bottom=5) == 4
    assert probed == [[5]]


# Band search

# band k of a table 65 MHz a band apart, band 0 highest
TABLE = {band: 3.50e9 - 65e6 * band for band in range(8)}


def searched(target, table=TABLE):
    probed = []

    def freq_of(band):
        probed.append(band)
        return table[band]

    bands, fail = bench.search_bands(target, freq_of)
    return bands, fail, probed


def test_search_target_truncates_as_the_logic():
    print("3.20 and 3.36 GHz are N = 12.8 and 13.44")
    assert bench.search_target(3.20e9) == 4915
    assert bench.search_target(3.36e9) == 5160
    for bad in (float("nan"), 0.0, -3.2e9):
        with pytest.raises(bench.MeasureError):
            bench.search_target(bad)


def test_search_bands_picks_the_nearest_band():
    print("targets 10 MHz above band 5 and band 2")
    assert searched(TABLE[5] + 10e6)[:2] == ([5], False)
    assert searched(TABLE[2] + 10e6)[:2] == ([2], False)
    assert set(searched(TABLE[5] + 10e6)[2]) == {3, 5, 4}
    assert set(searched(TABLE[2] + 10e6)[2]) == {3, 1, 2}


def test_search_bands_returns_both_bands_where_the_count_straddles():
    print("band 3 reads across the half step in its two roundings")
    target = bench.search_target(3.20e9)
    half = bench.control.HALF_STEP
    table = dict(TABLE)
    # half a count above the last count within the half step, so only the ceiling exceeds it
    edges = (target + half) // 16 + 0.5
    table[3] = edges * 16 * bench.control.SIXTEENTH_HZ
    counts = bench.control.counts(table[3])
    readings = [16 * count - target > half for count in counts]
    assert readings == [False, True]
    bands, _, _ = searched(3.20e9, table)
    assert len(bands) == 2 and 3 in bands


def test_search_bands_fail_outside_every_band():
    print("targets 200 MHz outside both ends")
    assert searched(TABLE[0] + 200e6)[:2] == ([0], True)
    assert searched(TABLE[7] - 200e6)[:2] == ([7], True)
    accept = bench.control.ACCEPT * bench.control.SIXTEENTH_HZ
    # a count more inside the acceptance, since a count of the chosen band may round up
    assert searched(TABLE[7] - accept + 12e6)[:2] == ([7], False)


def test_search_bands_reversed_table_is_refused():
    print("a table that rises with the band code misleads the search, which the check count then refuses")
    rising = {band: 3.045e9 + 65e6 * band for band in range(8)}
    assert searched(3.20e9, rising)[1]


# Sequencer

def script(drops):
    """attempt stand-in: band 5 at every code, dropped at the codes listed."""
    calls = []

    def attempt(code):
        calls.append(code)
        return [5], code in drops, False

    return attempt, calls


def test_sequencer_ends_at_the_walk_code():
    attempt, calls = script(set())
    assert bench.sequencer_end(9, attempt) == {"code": 9, "bands": [5], "raises": 0, "state": "acquire"}
    assert calls == [9]


def test_sequencer_raises_after_a_recheck_drop_and_searches_again():
    attempt, calls = script({9})
    end = bench.sequencer_end(9, attempt)
    assert (end["code"], end["raises"], end["state"]) == (10, 1, "acquire")
    assert calls == [9, 10]


def test_sequencer_stops_at_the_start_up_code():
    attempt, calls = script(set(range(16)))
    end = bench.sequencer_end(12, attempt, startup=14)
    assert (end["code"], end["raises"], end["state"]) == (14, 2, "no_start")
    assert calls == [12, 13, 14]


def test_sequencer_band_fail():
    assert bench.sequencer_end(9, lambda code: ([0], False, True))["state"] == "band_fail"


# Figures

def test_startup_failures():
    assert bench.startup_failures([8.6e-9, 12e-9]) == 0
    assert bench.startup_failures([8.6e-9, None]) == 1
    assert bench.startup_failures([None, None]) == 2


def test_startup_failures_bad_input():
    for times in ([], [float("nan")], [-1e-9, 2e-9]):
        with pytest.raises(bench.MeasureError):
            bench.startup_failures(times)


def test_code_error_both_orders():
    assert bench.code_error(9, [9, 11]) == 2
    assert bench.code_error(9, [11, 9]) == 2
    assert bench.code_error(9, [7, 10]) == 2
    assert bench.code_error(9, [9, 9]) == 0
    with pytest.raises(bench.MeasureError):
        bench.code_error(9, [])


def test_guess_failing():
    assert bench.guess_failing("tt") == bench.vco_lib.FAILING_CODES["tt"]
    assert bench.control.classc_code(bench.guess_failing("tt")) == bench.vco_lib.CLASSC_CODES["tt"]
    assert bench.guess_failing("nokit") is None


def test_current_cut():
    assert bench.current_cut_pct(3.3e-3, 2.1e-3) == pytest.approx(36.364, abs=1e-3)
    assert bench.current_cut_pct(2.1e-3, 3.3e-3) == pytest.approx(-57.143, abs=1e-3)


def test_current_cut_from_waves():
    startup = hold_lib.window_figures(hold_wave(current=4.0e-3), 10e-9, 30e-9)
    classc = hold_lib.window_figures(hold_wave(current=2.0e-3), 10e-9, 30e-9)
    assert bench.current_cut_pct(startup["current"], classc["current"]) == pytest.approx(50.0, abs=0.1)


def test_current_cut_bad_input():
    with pytest.raises(bench.MeasureError):
        bench.current_cut_pct(0.0, 2.1e-3)
    with pytest.raises(bench.MeasureError):
        bench.current_cut_pct(3.3e-3, float("nan"))


def test_worst_both_orders():
    assert bench.worst([41.0, 36.5]) == 36.5
    assert bench.worst([36.5, 41.0]) == 36.5
    assert bench.worst([0.61, 0.72]) == 0.61
    assert bench.worst([0.72, 0.61]) == 0.61


def test_worst_bad_input():
    with pytest.raises(bench.MeasureError):
        bench.worst([])
    with pytest.raises(bench.MeasureError):
        bench.worst([36.0, float("nan")])


def test_main_without_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 2
    assert re.search(r"^vco_startup: [0-9.]+ CPU-minutes, [0-9.]+ minutes wall$", capsys.readouterr().out, re.M)


def test_main_missing_header(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert bench.main() == 2


# Start-up walk summary

START = hold_lib.STARTUP_CODE


def walk_wave(codes=(START, START - 1, START - 2, START - 3, START - 2, START - 1), drop_at=3, search=True,
              dwell=20e-9):
    """Walk traces that step the ladder once a dwell, drop amp_ok at one step and end in the search."""
    time_end = dwell * (len(codes) + 1)
    wave = hold_wave(stop=time_end)
    time = wave["time"]
    ladder = np.full(time.size, codes[-1])
    state = np.full(time.size, startup_walk.STATE_SEARCH if search else 9)
    for k, code in enumerate(codes):
        inside = (time >= k * dwell) & (time < (k + 1) * dwell)
        ladder[inside] = code
        state[inside] = startup_walk.STATE_WALK if k <= drop_at else 9
    wave["amp_ok"] = np.where((time > (drop_at + 0.5) * dwell) & (time < (drop_at + 1.5) * dwell), 0.0, VDD)
    for k in range(4):
        wave[f"ladder{k}"] = VDD * ((ladder >> k) & 1)
        wave[f"state{k}"] = VDD * ((state >> k) & 1)
    return wave


def test_walk_summary():
    summary = startup_walk.walk_summary(walk_wave(), VDD, 20e-9)
    assert summary["codes"] == [START, START - 1, START - 2, START - 3, START - 2, START - 1]
    assert summary["failing"] == START - 3
    assert summary["classc"] == START - 1
    assert summary["search_start"] == pytest.approx(120e-9, abs=2 * STEP)
    assert summary["startup"]["amplitude"] == pytest.approx(2.0, rel=5e-3)


def test_walk_summary_no_drop():
    print("a walk without a drop counts as failing one code below the floor")
    failing = startup_walk.walk_summary(walk_wave(drop_at=99), VDD, 20e-9)["failing"]
    assert failing == startup_walk.control.FLOOR_CODE - 1


def test_walk_states_and_run_length_follow_the_logic():
    print("WALK and SEARCH states of the sequencer, and a walk to the floor at 28 and 4 cycles")
    assert (startup_walk.STATE_WALK, startup_walk.STATE_SEARCH) == (2, 3)
    control = startup_walk.control
    cycles = control.BOOST_CYCLES + 19 * 28 + 15 * 4 + 8
    assert startup_walk.stop_time(28, 4, 15, 0) == pytest.approx(startup_walk.RESET_RELEASE + cycles * 8e-9)
    assert startup_walk.stop_time(28, 4, 15, 3) < startup_walk.stop_time(28, 4, 15, 0)


def test_walk_summary_no_search():
    with pytest.raises(bench.MeasureError):
        startup_walk.walk_summary(walk_wave(search=False), VDD, 20e-9)


def test_walk_code_msb_first():
    levels = [np.array([VDD, 0.0]), np.array([VDD, 0.0]), np.array([VDD, VDD]), np.array([0.0, 0.0])]
    assert list(startup_walk.code_of(levels, VDD)) == [14, 2]
    assert list(startup_walk.code_of(levels[::-1], VDD)) == [7, 4]


def test_walk_header_matches_corner():
    text = startup_walk.header_text("ss_cold")
    assert "mos_ss" in text and "res_wcs" in text
    assert corner.header_value(text, "temp") == -40
    assert corner.header_value(text, "vdd") == 1.14


@pytest.mark.parametrize("slope", [1e6, -1e6])
def test_judge_lost_under_a_moving_bias(slope):
    # A tank that stopped before the window is lost, although vgate still
    # climbs back (band 1, code 1 at ff); a live tank under the same ramp raises.
    ramp = lambda time: 0.41 + slope * (time - 20e-9)
    dead = hold_wave(amplitude=lambda time: np.where(time < 12e-9, 2.0, 0.0), vgate=ramp)
    assert hold_lib.judge(dead, 20e-9, 30e-9, VDD)[0] == "lost"
    with pytest.raises(hold_lib.UnsettledError):
        hold_lib.judge(hold_wave(vgate=ramp), 20e-9, 30e-9, VDD)


# every band the search can choose
def test_searchable_bands_span_the_chosen_bands_in_either_order():
    assert bench.searchable_bands([{"bands": [4]}, {"bands": [1]}]) == [1, 2, 3, 4]
    assert bench.searchable_bands([{"bands": [1]}, {"bands": [4]}]) == [1, 2, 3, 4]
    assert bench.searchable_bands([{"bands": [3]}, {"bands": [3]}]) == [3]
    assert bench.searchable_bands([{"bands": [4, 5]}, {"bands": [1, 2]}]) == [1, 2, 3, 4, 5]
    with pytest.raises(bench.MeasureError):
        bench.searchable_bands([])
    with pytest.raises(bench.MeasureError):
        bench.searchable_bands([{"bands": []}])


def test_band_drops_counts_lost_bands():
    assert bench.band_drops({1: True, 2: True, 3: True}) == 0
    assert bench.band_drops({1: True, 2: False, 3: False}) == 2
    assert bench.band_drops({1: False, 2: True}) == 1
    with pytest.raises(bench.MeasureError):
        bench.band_drops({})


# Envelope growth after the kick

def growing_tank(rate, first=0.01, freq=3.2e9, stop=40e-9, step=5e-12):
    time = np.arange(0.0, stop, step)
    return time, first * np.exp(rate * time) * np.sin(2 * np.pi * freq * time)


@pytest.mark.parametrize("rate", [0.3e9, 0.6e9])
def test_growth_rate_reads_a_known_exponential(rate):
    print(f"growth of {rate / 1e9} e-folds a ns")
    time, diff = growing_tank(rate)
    assert hold_lib.growth_rate(time, diff) == pytest.approx(rate, rel=0.02)


def test_growth_rate_refuses_a_decaying_tank():
    print("decaying tank")
    time, diff = growing_tank(-0.3e9, first=1.0)
    with pytest.raises(hold_lib.MeasureError):
        hold_lib.growth_rate(time, diff, low=0.05, high=2.0)


def test_growth_rate_starts_after_the_kick_decays():
    print("kick of 0.08 V decaying, then growth at 1.2 e-folds a ns from 30 ns")
    time = np.arange(0.0, 40e-9, 5e-12)
    swing = np.maximum(0.08 * np.exp(-time / 1e-9), 0.01 * np.exp(1.2e9 * np.clip(time - 30e-9, 0, None)))
    diff = np.minimum(swing, 2.2) * np.sin(2 * np.pi * 3.2e9 * time)
    assert hold_lib.growth_rate(time, diff) == pytest.approx(1.2e9, rel=0.02)


def test_growth_rate_refuses_a_garbled_wave():
    print("time running backwards, then a gap of NaN")
    time, diff = growing_tank(0.5e9)
    with pytest.raises(hold_lib.MeasureError):
        hold_lib.growth_rate(time[::-1], diff)
    diff[3000:3200] = np.nan
    with pytest.raises(hold_lib.MeasureError):
        hold_lib.growth_rate(time, diff)
