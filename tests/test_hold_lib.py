"""Hold point stop and ladder tests"""

import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import corner  # noqa: E402
import hold_lib  # noqa: E402
from corner import MeasureError  # noqa: E402

VDD = 1.2
F_VCO = 3.3e9
STEP = hold_lib.STEP


def wave_of(drops=(), stop=100e-9, start=29e-9, amplitude=2.0, current=2.5e-3):
    """A steady oscillation whose amp_ok is low over each (from, to) of drops, cut at stop."""
    time_ = np.arange(start, stop + STEP / 2, STEP)
    phase = 2 * np.pi * F_VCO * time_
    amp_ok = np.full(time_.size, VDD)
    for low, high in drops:
        amp_ok[(time_ >= low) & (time_ < high)] = 0.0
    return {"time": time_, "outp": VDD + amplitude / 2 * np.sin(phase), "outn": VDD - amplitude / 2 * np.sin(phase),
            "itank": np.full(time_.size, 0.9 * current), "icore": np.full(time_.size, 0.1 * current),
            "amp_ok": amp_ok, "vgate": np.full(time_.size, 0.6)}


def cut(wave, end):
    """The wave up to the first sample at or after end, as a stopped run writes it."""
    last = int(np.searchsorted(wave["time"], end)) + 1
    return {key: value[:last] for key, value in wave.items()}


def write_wave(path, wave):
    table = np.column_stack([wave[key] for key in ("time",) + hold_lib.COLUMNS])
    np.savetxt(path, table, header="time " + " ".join(hold_lib.SAVED), comments="", fmt="%.12e")


class Job:
    def __init__(self, folder, log_text, wave, stop=100e-9):
        self.log = Path(folder) / "point.log"
        self.wave = Path(folder) / "point.txt"
        self.stop = stop
        self.log.write_text(log_text)
        write_wave(self.wave, wave)


MET = ("7 : condition met: stop  when time >= 3.0000001e-08 when time <= 3.9999999e-08 when v(amp_ok) < 0.599\n"
       "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n")


# Stop in ngspice

def stop_run(tmp_path, hold, drops, stops=True):
    """Run ngspice on sources shaped as a hold's saved signals, with the hold's own stop lines."""
    steps = ["0 1.2"]
    for low, high in drops:
        steps += [f"{low - 10e-12:.6e} 1.2", f"{low:.6e} 0", f"{high:.6e} 0", f"{high + 10e-12:.6e} 1.2"]
    wave_path = tmp_path / "stop.txt"
    deck = [
        "* hold stop check",
        "vsup vdd 0 1.2",
        "vtank vdd ct 0",
        "rtank ct 0 1k",
        "vcore vdd core 0",
        "rcore core 0 2k",
        f"vp outp 0 sin(1.2 1 {F_VCO:g})",
        f"vn outn 0 sin(1.2 -1 {F_VCO:g})",
        f"vok amp_ok 0 pwl({' '.join(steps)})",
        "vg vgate 0 0.6",
        ".control",
        *corner.CONTROL_LINES,
        "save " + " ".join(hold_lib.SAVED),
        *(hold_lib.stop_lines(hold, VDD) if stops else []),
        f"tran {STEP:g} {hold.stop:.6e} {hold.windows()[0][0] - 1e-9:.6e} {STEP:g}",
        f"wrdata {wave_path} " + " ".join(hold_lib.SAVED),
        "quit",
        ".endc",
        ".end",
    ]
    (tmp_path / "stop.cir").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "stop.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    log = tmp_path / "point.log"
    log.write_text(run.stdout + run.stderr)
    job = type("Job", (), {"log": log, "wave": wave_path, "stop": hold.stop})()
    return job, hold_lib.read_wave(wave_path)


def test_ngspice_stops_only_inside_the_first_window(tmp_path):
    hold = hold_lib.walk_hold(7, 6)
    print("amp_ok low before the first window and between windows: the run goes to its end")
    job, wave = stop_run(tmp_path, hold, [(25e-9, 29.5e-9), (45e-9, 55e-9), (62e-9, 63e-9)])
    assert wave["time"][-1] == pytest.approx(hold.stop)
    assert "condition met" not in job.log.read_text()
    assert hold_lib.stop_reason(job, hold, VDD) is None
    result = hold_lib.measure(hold, wave, VDD)
    assert result["verdicts"] == ["held", "lost", "held"] and not result["held"]
    assert result["reason"] == "amp_ok low" and result["stopped"] is None

    print("amp_ok falls at 34 ns: the run ends there, lost, and is not run again")
    job, wave = stop_run(tmp_path, hold, [(34e-9, 100e-9)])
    assert 33.99e-9 < wave["time"][-1] < 34.01e-9
    assert hold_lib.stop_reason(job, hold, VDD) is None
    result = hold_lib.measure(hold, wave, VDD)
    assert not result["held"] and result["stopped"] == pytest.approx(wave["time"][-1])
    assert result["verdicts"] == ["lost", "lost", "lost"]


def test_ngspice_steps_are_the_same_with_the_stop(tmp_path):
    print("a held run takes the same time steps with its stop as without it")
    hold = hold_lib.walk_hold(7, 6)
    drops = [(45e-9, 55e-9)]
    _, bare = stop_run(tmp_path, hold, drops, stops=False)
    _, stopped = stop_run(tmp_path, hold, drops)
    assert np.array_equal(bare["time"], stopped["time"])

    # a first clause on time puts a break at its value
    lines = hold_lib.stop_lines(hold, VDD)
    assert lines[0].startswith("stop when v(amp_ok) lt ")


def test_ngspice_stop_at_the_window_edges(tmp_path):
    hold = hold_lib.engaged_hold(3, 0.575, 9, 8)
    start, stop = hold.windows()[0]
    print(f"amp_ok low from before the window opens at {start * 1e9:.2f} ns: the first sample inside stops it")
    job, wave = stop_run(tmp_path, hold, [(30e-9, 100e-9)])
    assert hold_lib.stop_reason(job, hold, VDD) is None
    assert start < wave["time"][-1] < start + 2 * STEP
    print(f"amp_ok low only after the window closes at {stop * 1e9:.2f} ns: no stop")
    job, wave = stop_run(tmp_path, hold, [(stop + 20e-12, 80e-9)])
    assert wave["time"][-1] == pytest.approx(hold.stop)


# Measurement of a stopped run

def test_stopped_wave_measures_as_lost():
    hold = hold_lib.walk_hold(7, 6)
    wave = cut(wave_of(drops=[(36e-9, 100e-9)]), 36e-9)
    result = hold_lib.measure(hold, wave, VDD)
    assert not result["held"] and result["reason"] == "amp_ok low"
    assert result["verdicts"] == ["lost"] * 3
    assert result["reasons"][0] == "amp_ok low"
    assert all(reason.startswith("not run") for reason in result["reasons"][1:])
    assert result["stopped"] == pytest.approx(36e-9, abs=STEP) and result["end"] == result["stopped"]

    # figures of the part of the first window that ran
    assert np.isnan(result["freq"]) and result["cycles"] == 0
    assert result["current"] == pytest.approx(2.5e-3, rel=1e-6)
    assert result["amplitude"] == pytest.approx(2.0, rel=0.01)
    assert "stopped at 36.0 ns" in hold_lib.describe(result)


def test_engaged_point_stopped_in_its_first_window_measures_as_lost():
    hold = hold_lib.engaged_hold(3, 0.575, 9, 8)
    wave = cut(wave_of(drops=[(33e-9, 100e-9)], start=31.05e-9), 33e-9)
    result = hold_lib.measure(hold, wave, VDD)
    assert not result["held"] and result["verdicts"] == ["lost", "lost"]


def test_full_wave_still_measures_every_window():
    hold = hold_lib.walk_hold(7, 6)
    result = hold_lib.measure(hold, wave_of(), VDD)
    assert result["held"] and result["stopped"] is None and result["verdicts"] == ["held"] * 3
    assert result["freq"] == pytest.approx(F_VCO, rel=1e-3)


@pytest.mark.parametrize("end, drops", [
    (36e-9, []),                      # amp_ok high at the end
    (36e-9, [(34e-9, 35e-9)]),        # low earlier, high again at the end
    (50e-9, [(45e-9, 100e-9)]),       # between windows
    (65e-9, [(62e-9, 100e-9)]),       # in a later window
    (29.5e-9, [(29e-9, 100e-9)]),     # before the first window
])
def test_a_short_wave_that_is_no_first_window_stop_fails(end, drops):
    print(f"wave cut at {end * 1e9:g} ns with amp_ok low over {drops}")
    with pytest.raises(MeasureError):
        hold_lib.measure(hold_lib.walk_hold(7, 6), cut(wave_of(drops=drops), end), VDD)


def test_a_short_wave_of_a_hold_at_the_start_up_code_fails():
    hold = hold_lib.Hold(5, 0.575, hold_lib.STARTUP_CODE, ends=hold_lib.WALK_ENDS[:1])
    with pytest.raises(MeasureError):
        hold_lib.measure(hold, cut(wave_of(drops=[(33e-9, 40e-9)], stop=40e-9), 33e-9), VDD)


# Stop reasons

def test_stop_reason_takes_a_first_window_stop(tmp_path):
    hold = hold_lib.walk_hold(7, 6)
    job = Job(tmp_path, MET, cut(wave_of(drops=[(36e-9, 100e-9)]), 36e-9))
    assert hold_lib.stop_reason(job, hold, VDD) is None


@pytest.mark.parametrize("log, wave", [
    (MET, cut(wave_of(), 36e-9)),                                  # amp_ok high in the wave
    (MET, cut(wave_of(drops=[(45e-9, 100e-9)]), 50e-9)),           # stopped between windows
    (MET, wave_of(drops=[(36e-9, 100e-9)])),                       # ran to the end
    (MET.replace("tran simulation interrupted", ""), cut(wave_of(drops=[(36e-9, 100e-9)]), 36e-9)),
])
def test_stop_reason_refuses_any_other_condition_stop(tmp_path, log, wave):
    with pytest.raises(MeasureError):
        hold_lib.stop_reason(Job(tmp_path, log, wave), hold_lib.walk_hold(7, 6), VDD)


def test_stop_reason_refuses_a_condition_stop_at_the_start_up_code(tmp_path):
    hold = hold_lib.Hold(5, 0.575, hold_lib.STARTUP_CODE, ends=hold_lib.WALK_ENDS[:1])
    job = Job(tmp_path, MET, cut(wave_of(drops=[(36e-9, 100e-9)], stop=40e-9), 36e-9), 40e-9)
    with pytest.raises(MeasureError):
        hold_lib.stop_reason(job, hold, VDD)


# Runs

def bare_bench(tmp_path, points=None):
    """A HoldBench without a netlist, its ladder known at every code unless points stands in."""
    bench = object.__new__(hold_lib.HoldBench)
    bench.workdir = tmp_path
    bench.setup = {"equivalents": {code: {} for code in range(16)}, "quiet": {code: "" for code in range(16)}}
    if points is not None:
        bench.setup = points.setup
    bench.points = points
    bench.vdd = VDD
    bench.slots = threading.Semaphore(2)
    bench.echo = lambda line: None
    bench.lock = threading.Lock()
    bench.solving = threading.Lock()
    bench.entries = {}
    bench.cpu = 0.0
    bench.simulated = 0.0
    return bench


def fake_start(script, runs):
    """start_ngspice stand-in: "stopped" ends in the first window with amp_ok low, "short" cuts the wave."""

    def start(deck, workdir, log_name):
        text = Path(deck).read_text()
        runs.append("reltol" in text)
        how = script[len(runs) - 1]
        wave = wave_of()
        log = "ok\n"
        if how == "stopped":
            wave = cut(wave_of(drops=[(35e-9, 100e-9)]), 35e-9)
            log = MET
        elif how == "between":
            wave = cut(wave_of(drops=[(45e-9, 100e-9)]), 45e-9)
            log = MET
        elif how == "short":
            wave = cut(wave, 50e-9)
        write_wave(re.search(r"wrdata (\S+)", text).group(1), wave)
        handle = open(Path(workdir) / log_name, "w")
        handle.write(log)
        return subprocess.Popen(["true"]), handle

    return start


def fake_deck(setup, hold, wave, reltol=None):
    return f"wrdata {wave}\n" + (f"reltol={reltol}\n" if reltol else "")


def test_a_first_window_stop_is_not_run_again(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(hold_lib, "hold_deck", fake_deck)
    monkeypatch.setattr(hold_lib.corner, "start_ngspice", fake_start(["stopped"], runs))
    result = bare_bench(tmp_path).run([hold_lib.walk_hold(7, 6)])[0]
    assert runs == [False]
    assert not result["held"] and result["reltol"] is None and result["stopped"] == pytest.approx(35e-9, abs=STEP)


def test_a_condition_stop_between_windows_fails_at_once(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(hold_lib, "hold_deck", fake_deck)
    monkeypatch.setattr(hold_lib.corner, "start_ngspice", fake_start(["between", "ran"], runs))
    with pytest.raises(MeasureError):
        bare_bench(tmp_path).run([hold_lib.walk_hold(7, 6)])
    assert runs == [False]


def test_a_short_run_still_runs_again(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(hold_lib, "hold_deck", fake_deck)
    monkeypatch.setattr(hold_lib.corner, "start_ngspice", fake_start(["short", "ran"], runs))
    result = bare_bench(tmp_path).run([hold_lib.walk_hold(7, 6)])[0]
    assert runs == [False, True] and result["held"] and result["reltol"] == hold_lib.RETRY_RELTOL


# Ladder on demand

class SlowLadder:
    """PointBench stand-in that takes 20 ms and 0.5 CPU-s a new code, and 3 CPU-s for the rail."""

    def __init__(self):
        self.setup = {"equivalents": {}, "quiet": {}, "boost_level": None}
        self.asked = []
        self.cpu = 0.0
        self.rails = 0

    def equivalents(self, codes):
        new = sorted(set(codes) - set(self.setup["equivalents"]))
        self.asked += new
        time.sleep(0.02)
        for code in new:
            self.cpu += 0.5
            self.setup["equivalents"][code] = {}
            if code != hold_lib.STARTUP_CODE:
                self.setup["quiet"][code] = ""

    def boost_level(self):
        if self.setup["boost_level"] is None:
            time.sleep(0.02)
            self.rails += 1
            self.cpu += 3.0
            self.setup["boost_level"] = 2.2
        return self.setup["boost_level"]


def test_ladder_is_solved_once_per_code_across_threads(tmp_path, monkeypatch):
    ladder = SlowLadder()
    bench = bare_bench(tmp_path, ladder)

    def simulate(hold):
        assert hold.code in ladder.setup["equivalents"], f"code {hold.code} ran before its ladder"
        if hold.code == hold_lib.STARTUP_CODE and hold.release > 0:
            assert ladder.setup["boost_level"] is not None
        with bench.lock:
            bench.cpu += 10.0
        return {"held": True, "name": hold.name}

    monkeypatch.setattr(bench, "simulate", simulate)
    batches = [[hold_lib.walk_hold(7, code), hold_lib.engaged_hold(3, 0.575, code + 2)] for code in (5, 6, 7, 5, 6)]
    batches += [[hold_lib.Hold(band, 0.575, hold_lib.STARTUP_CODE, ends=hold_lib.WALK_ENDS[:1])] for band in (1, 5)]
    print(f"{len(batches)} threads ask for codes 5 to 9 and the start-up code at once")
    threads = [threading.Thread(target=bench.run, args=(batch,)) for batch in batches]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert sorted(ladder.asked) == [5, 6, 7, 8, 9, hold_lib.STARTUP_CODE]
    assert ladder.rails == 1
    names = {hold.name for batch in batches for hold in batch}
    assert len(bench.entries) == len(names)

    # every sweep, the rail and each hold once
    assert bench.cpu == pytest.approx(6 * 0.5 + 3.0 + 10.0 * len(names))


def test_prepare_adds_to_the_cpu_already_counted(tmp_path):
    ladder = SlowLadder()
    bench = bare_bench(tmp_path, ladder)
    bench.cpu = 40.0
    bench.prepare(codes=(7, 8))
    assert bench.cpu == pytest.approx(41.0)
    print("codes already solved cost nothing")
    bench.prepare(codes=(8, 7))
    assert bench.cpu == pytest.approx(41.0) and ladder.asked == [7, 8]
    bench.prepare()
    assert bench.cpu == pytest.approx(41.0 + 14 * 0.5) and sorted(ladder.asked) == list(range(16))


def test_a_ladder_failure_runs_no_hold_and_keeps_the_cpu(tmp_path, monkeypatch):
    ladder = SlowLadder()
    bench = bare_bench(tmp_path, ladder)
    bench.cpu = 5.0
    ran = []
    monkeypatch.setattr(bench, "simulate", lambda hold: ran.append(hold) or {"held": True})

    def broken(codes):
        ladder.cpu += 0.5
        raise MeasureError("ladder sweep failed")

    ladder.equivalents = broken
    with pytest.raises(MeasureError):
        bench.run([hold_lib.walk_hold(7, 6), hold_lib.walk_hold(7, 5)])
    assert ran == [] and bench.cpu == pytest.approx(5.5)
