"""VCO operating points"""

import os
import stat
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import vco_point  # noqa: E402
from corner import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case_text(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def names(lines):
    return {line.split()[0].lower() for line in lines}


# netlist split
def test_split_puts_each_device_on_its_side():
    split = vco_point.split_cell(case_text("gate_split.spice"))
    assert names(split["ladder"]) == {"xmrep", "xrl1", "xrl2", "xmi1", "xmt1", "xmt2", "xmt3", "xmt4", "xmout",
                                      "xmpull", "xrab", "cw2"}
    assert names(split["output"]) == {"xmi9", "xmi10", "xrf", "xcf", "xmbyp1", "xmeng1", "xmpre1", "xrp", "cw1",
                                      "cw3"}
    assert split["ports"] == ["ladder3", "ladder2", "ladder1", "ladder0", "bypass", "iref", "vgate", "vdd", "vss"]
    assert split["ladder_ports"] == ["ladder3", "ladder2", "ladder1", "ladder0", "iref", "vdd", "vss", "vbuf"]
    assert split["output_ports"] == ["bypass", "vgate", "vdd", "vss", "vbuf"]


def test_device_on_vbuf_and_a_ladder_net_stays_in_the_ladder():
    split = vco_point.split_cell(case_text("gate_split.spice"))
    assert "xmout" in names(split["ladder"]) and "xmout" not in names(split["output"])
    moved = case_text("gate_split.spice").replace("XMout vbuf vsel vdd vdd", "XMout vbuf vgate vdd vdd")
    assert "xmout" in names(vco_point.split_cell(moved)["output"])


def test_split_text_joins_continuations_and_names_both_cells():
    text = vco_point.split_text(vco_point.split_cell(case_text("gate_split.spice")))
    assert ".subckt gate_bias_ladder ladder3 ladder2 ladder1 ladder0 iref vdd vss vbuf\n" in text
    assert ".subckt gate_bias_output bypass vgate vdd vss vbuf\n" in text
    assert "XRl2 tap1 vdd vss rhigh w=0.5e-6 l=16.5e-6 m=1 b=0\n" in text
    assert "wire to the filter" not in text
    assert text.count(".ends") == 2


@pytest.mark.parametrize("fault", ["no vbuf", "no cell", "no ends", "joined inner net", "vbuf port"])
def test_bad_gate_bias_fails(fault):
    text = case_text("gate_split.spice")
    if fault == "no vbuf":
        text = text.replace("vbuf", "vout")
    elif fault == "no cell":
        text = text.replace(".subckt gate_bias ", ".subckt gate_bias2 ")
    elif fault == "no ends":
        text = text.replace(".ends gate_bias", "")
    elif fault == "joined inner net":
        text = text.replace("XMt4 vsel ladder1 iref", "XMt4 vsel ladder1 vfilt")
    else:
        text = text.replace("bypass iref vgate vdd vss", "bypass iref vgate vbuf vdd vss")
    with pytest.raises(MeasureError):
        vco_point.split_cell(text)


def test_bench_nets_follow_the_port_order():
    nets = vco_point.bench_nets(vco_point.split_cell(case_text("gate_split.spice")))
    assert nets["iref"] == "ibgate" and nets["vss"] == "0" and nets["ladder0"] == "ladder0"
    assert nets["vbuf"] == "vbuf"
    extra_port = case_text("gate_split.spice").replace(" vdd vss\n", " vdd vss vx\n", 1)
    with pytest.raises(MeasureError):
        vco_point.bench_nets(vco_point.split_cell(extra_port))


# Thevenin equivalent
def test_thevenin_of_a_known_line():
    currents = np.array(vco_point.TEST_CURRENTS)
    vth, rth = vco_point.thevenin(currents, 0.84 + 1300.0 * currents)
    assert vth == pytest.approx(0.84, abs=1e-9)
    assert rth == pytest.approx(1300.0, rel=1e-6)
    assert vco_point.thevenin(currents, 0.84 + 2600.0 * currents)[1] == pytest.approx(2600.0, rel=1e-6)


def test_thevenin_takes_the_slope_of_a_mild_bend():
    currents = np.array(vco_point.TEST_CURRENTS)
    vth, rth = vco_point.thevenin(currents, 0.84 + 1300.0 * currents + 1e8 * currents ** 2)
    assert vth == pytest.approx(0.84, abs=1e-9)
    assert rth == pytest.approx(1300.0, rel=1e-3)


@pytest.mark.parametrize("fault", ["falling", "short", "nan", "bent", "no zero", "unordered"])
def test_bad_thevenin_sweeps_fail(fault):
    currents = np.array(vco_point.TEST_CURRENTS)
    volts = 0.84 + 1300.0 * currents
    if fault == "falling":
        volts = 0.84 - 1300.0 * currents
    elif fault == "short":
        currents, volts = currents[:2], volts[:2]
    elif fault == "nan":
        volts[3] = np.nan
    elif fault == "bent":
        volts = np.minimum(volts, 0.84)
    elif fault == "no zero":
        currents = currents + 2e-6
    else:
        currents = currents[::-1]
    with pytest.raises(MeasureError):
        vco_point.thevenin(currents, volts)


def write_sweep(path, currents, vbuf, iref):
    with open(path, "w") as f:
        f.write(" i-sweep v(vbuf) v(ibgate)\n")
        for row in zip(currents, vbuf, iref):
            f.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_read_equivalent_of_a_sweep_file(tmp_path):
    currents = np.array(vco_point.TEST_CURRENTS)
    path = tmp_path / "sweep.txt"
    write_sweep(path, currents, 0.8403 + 1286.0 * currents, 0.6968 + 0 * currents)
    equivalent = vco_point.read_equivalent(path)
    assert equivalent["vth"] == pytest.approx(0.8403, abs=1e-9)
    assert equivalent["rth"] == pytest.approx(1286.0, rel=1e-6)
    assert equivalent["viref"] == pytest.approx(0.6968, abs=1e-9)


@pytest.mark.parametrize("fault", ["short", "garbled", "missing", "other currents", "column"])
def test_bad_sweep_files_fail(tmp_path, fault):
    currents = np.array(vco_point.TEST_CURRENTS)
    path = tmp_path / "sweep.txt"
    write_sweep(path, currents, 0.84 + 1300.0 * currents, 0.7 + 0 * currents)
    if fault == "short":
        path.write_text("".join(path.read_text().splitlines(keepends=True)[:5]))
    elif fault == "garbled":
        path.write_text(path.read_text().replace("e-07", "e-0x", 1))
    elif fault == "missing":
        path.unlink()
    elif fault == "other currents":
        write_sweep(path, 2 * currents, 0.84 + 1300.0 * currents, 0.7 + 0 * currents)
    else:
        path.write_text("\n".join(" ".join(line.split()[:2]) for line in path.read_text().splitlines()) + "\n")
    with pytest.raises(MeasureError):
        vco_point.read_equivalent(path)


# point timing and decks
def test_point_reads_one_window_after_the_engage():
    point = vco_point.Point(3, 0.575, 9)
    windows, stop = point.windows()
    opens = vco_point.SETTLE + vco_point.ENGAGE_EDGE + vco_point.READ_DELAY
    assert windows == [pytest.approx((opens, opens + vco_point.WINDOW))]
    assert stop == pytest.approx(opens + vco_point.WINDOW)


def test_point_near_the_failing_code_runs_long():
    for failing in (7, 11):
        windows, stop = vco_point.Point(3, 0.575, 9, failing=failing).windows()
        assert stop == pytest.approx(vco_point.LONG_RUN)
        assert windows[-1] == pytest.approx((vco_point.LONG_RUN - vco_point.WINDOW, vco_point.LONG_RUN))
        assert len(windows) == 2
    assert vco_point.Point(3, 0.575, 9, failing=6).windows()[1] < vco_point.LONG_RUN


def test_point_with_several_windows():
    point = vco_point.Point(3, 0.3, 9, settle=40e-9, ends=(90e-9, 60e-9))
    windows, stop = point.windows()
    assert windows == [pytest.approx((50e-9, 60e-9)), pytest.approx((80e-9, 90e-9))]
    assert stop == pytest.approx(90e-9)
    with pytest.raises(MeasureError):
        vco_point.Point(3, 0.3, 9, settle=40e-9, ends=(45e-9,)).windows()
    with pytest.raises(MeasureError):
        vco_point.Point(3, 0.3, 9, settle=vco_point.HOLD_LEAD).windows()


def test_kick_charge_sets_the_pulse():
    assert "pulse(0 0.025 " in vco_point.kick_line(vco_point.CLASSC_KICK)
    assert "pulse(0 0.0005 " in vco_point.kick_line(vco_point.STARTUP_KICK)


def bench_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(case_text("vco_stress_netlist.spice") + case_text("gate_split.spice"))
    return path


def point_bench(tmp_path, parallel=2):
    bench = vco_point.PointBench(tmp_path / "run", tmp_path / "header.spice", bench_netlist(tmp_path), 1.2,
                                 parallel, echo=lambda line: None)
    bench.setup["equivalents"][9] = {"vth": 0.84, "rth": 1300.0, "viref": 0.6968}
    # whole output stage, as if its still devices had been looked for and none found
    bench.setup["quiet"][9] = None
    return bench


def test_equivalent_deck_drives_the_output_stage(tmp_path):
    bench = point_bench(tmp_path)
    deck = vco_point.point_deck(bench.setup, vco_point.Point(6, 0.3, 9), "wave.txt")
    assert "vthev thev 0 0.84\n" in deck and "rthev thev vbuf 1300\n" in deck
    assert "viref ibgate 0 0.6968\n" in deck
    assert "xgate bypass vgate vdd 0 vbuf gate_bias_output\n" in deck
    assert " gate_bias\n" not in deck
    assert "vladder3 laddersrc3 0 1.2\n" in deck and "vladder0 laddersrc0 0 1.2\n" in deck
    assert "vladder2 laddersrc2 0 0\n" in deck and "vladder1 laddersrc1 0 0\n" in deck
    assert "vband2 bandsrc2 0 1.2\n" in deck and "vband1 bandsrc1 0 1.2\n" in deck and "vband0 bandsrc0 0 0\n" in deck
    assert "vtunesrc vtune 0 0.3\n" in deck and "rtune" not in deck
    assert "vbypass bypasssrc 0 pwl(0 1.2 3.000000e-08 1.2 3.005000e-08 0)" in deck
    assert "vhold hold 0 0.84\n" in deck and "shold hold vbuf holdctl 0 swhold\n" in deck
    assert "vholdctl holdctl 0 pwl(0 1 2.200000e-08 1 2.205000e-08 0)" in deck
    assert ".option method=trap rshunt=1e12\n" in deck
    assert "set num_threads=1" in deck and "set numdgt=12" in deck
    assert "tran 5e-12 4.205000e-08 3.105000e-08 5e-12" in deck
    assert "v(xvco.gate1)" in deck and " uic" not in deck


def test_full_deck_places_the_whole_gate_bias(tmp_path):
    bench = point_bench(tmp_path)
    deck = vco_point.point_deck(bench.setup, vco_point.Point(0, 0.85, 9, full_deck=True), "wave.txt", 1e-4)
    assert "xgate ladder3 ladder2 ladder1 ladder0 bypass ibgate vgate vdd 0 gate_bias\n" in deck
    assert "vladder3 laddersrc3 0 1.2\n" in deck and "vladder0 laddersrc0 0 1.2\n" in deck
    assert "vladder2 laddersrc2 0 0\n" in deck
    assert "vthev" not in deck
    assert "shold hold xgate.vbuf holdctl 0 swhold\n" in deck
    assert ".option method=trap rshunt=1e12 reltol=0.0001\n" in deck


def test_sweep_deck_loads_the_ladder_alone(tmp_path):
    bench = point_bench(tmp_path)
    deck = vco_point.sweep_deck(bench.setup, 14, "sweep.txt")
    assert "xladder ladder3 ladder2 ladder1 ladder0 ibgate vdd 0 vbuf gate_bias_ladder\n" in deck
    assert "xbias ibdiv vdd vdd ibgate vdd 0 bias\n" in deck
    assert "itest 0 vbuf dc 0\n" in deck
    assert "dc itest -1.000000e-06 1.000000e-06 2.500000e-07" in deck
    assert "vladder3 laddersrc3 0 1.2\n" in deck and "vladder0 laddersrc0 0 0\n" in deck
    assert (tmp_path / "run" / vco_point.SPLIT_FILE).read_text().count(".subckt") == 2


# runs that stop
def fake_simulate(script, runs):
    """simulate stand-in: a point named in script stops on its listed attempts."""

    def simulate(jobs, parallel=2, echo=print):
        for job in jobs:
            attempt = 1 if job.deck.name == "retry.spice" else 0
            runs.append((job.name, "reltol=0.0001" in job.deck.read_text()))
            how = script.get(job.name, ["ran", "ran"])[attempt]
            end = job.stop if how in ("ran", "message") else job.stop / 2
            job.wave.write_text("time v(outp)\n" + f"0 0\n{end:.9e} 0\n")
            job.log.write_text("doAnalyses: TRAN:  Timestep too small\n" if how == "message" else "ok\n")
            job.cpu = 10.0
        return jobs

    return simulate


def fake_measure(self, point, job):
    return {"name": point.name, "held": True, "cpu": job.cpu, "wave": str(job.wave)}


POINTS = [vco_point.Point(0, 0.3, 9), vco_point.Point(7, 0.85, 9)]


@pytest.mark.parametrize("how", ["short", "message"])
def test_a_stopped_point_runs_again_at_the_tighter_reltol(monkeypatch, tmp_path, how):
    runs = []
    bench = point_bench(tmp_path)
    monkeypatch.setattr(vco_point, "simulate", fake_simulate({POINTS[1].name: [how, "ran"]}, runs))
    monkeypatch.setattr(vco_point.PointBench, "measure", fake_measure)
    results = bench.run(POINTS)
    assert runs == [(POINTS[0].name, False), (POINTS[1].name, False), (POINTS[1].name, True)]
    assert [result["reltol"] for result in results] == [None, vco_point.RETRY_RELTOL]
    assert results[1]["wave"].endswith("retry.txt")
    assert results[1]["cpu"] == 20.0
    assert bench.cpu == 30.0


@pytest.mark.parametrize("how", [["short", "short"], ["message", "short"], ["short", "message"]])
def test_a_point_that_stops_twice_fails(monkeypatch, tmp_path, how):
    runs = []
    bench = point_bench(tmp_path)
    monkeypatch.setattr(vco_point, "simulate", fake_simulate({POINTS[0].name: how}, runs))
    monkeypatch.setattr(vco_point.PointBench, "measure", fake_measure)
    with pytest.raises(MeasureError):
        bench.run(POINTS)
    assert len(runs) == 3


def test_no_rerun_when_every_point_ran(monkeypatch, tmp_path):
    runs = []
    bench = point_bench(tmp_path)
    monkeypatch.setattr(vco_point, "simulate", fake_simulate({}, runs))
    monkeypatch.setattr(vco_point.PointBench, "measure", fake_measure)
    assert [result["reltol"] for result in bench.run(POINTS)] == [None, None]
    assert len(runs) == 2


def test_simulate_counts_each_process_cpu(monkeypatch, tmp_path):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nexec python3 -c 'sum(range(3000000)); print(\"done\")'\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    jobs = [vco_point.write_job(tmp_path / f"p{k}", f"p{k}", "* deck\n", 1e-9) for k in range(3)]
    vco_point.simulate(jobs, 2, echo=lambda line: None)
    for job in jobs:
        assert job.cpu > 0.01
        assert job.log.read_text().strip() == "done"
        assert (job.folder / ".spiceinit").is_file()


# full-deck check
FULL = {"freq": 3.4e9, "amplitude": 2.0, "held": True, "state": "held"}


def shifted(ppm=0.0, amplitude=0.0, state="held"):
    return {"freq": 3.4e9 * (1 + ppm * 1e-6), "amplitude": 2.0 * (1 + amplitude), "held": state == "held",
            "state": state}


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("ppm, amplitude, passes", [
    (90, 0.0, True), (-90, 0.0, True), (0, 0.019, True), (0, -0.019, True),
    (110, 0.0, False), (-110, 0.0, False), (0, 0.021, False), (0, -0.021, False),
])
def test_full_deck_check_in_both_orders(swap, ppm, amplitude, passes):
    pair = (FULL, shifted(ppm, amplitude))
    if swap:
        pair = pair[::-1]
    if passes:
        found_ppm, found_amplitude = vco_point.compare_full_deck(*pair)
        assert abs(found_ppm) == pytest.approx(abs(ppm), rel=0.01)
        assert abs(found_amplitude) == pytest.approx(abs(amplitude), rel=0.03, abs=1e-12)
    else:
        with pytest.raises(MeasureError):
            vco_point.compare_full_deck(*pair)


@pytest.mark.parametrize("swap", [False, True])
def test_full_deck_check_needs_both_points_held(swap):
    pair = (FULL, shifted(state="decaying"))
    with pytest.raises(MeasureError):
        vco_point.compare_full_deck(*(pair[::-1] if swap else pair))


# pumped rail
def test_rail_runs_only_at_the_start_up_code():
    setup = {"vdd": 1.2, "boost_level": 2.05}
    off = vco_point.boost_lines(setup, 9, hold_until=20e-9)
    on = vco_point.boost_lines(setup, vco_point.STARTUP_CODE, hold_until=20e-9)
    assert "vboosten boostensrc 0 0" in off and not any(line.startswith("sboost") for line in off)
    assert "vboosten boostensrc 0 1.2" in on
    assert "vboosthold boosthold 0 2.05" in on and any(line.startswith("sboost") for line in on)
    settling = vco_point.boost_lines(setup, vco_point.STARTUP_CODE)
    assert not any(line.startswith("sboost") for line in settling)


def test_held_rail_needs_its_level():
    with pytest.raises(MeasureError):
        vco_point.boost_lines({"vdd": 1.2, "boost_level": None}, vco_point.STARTUP_CODE, hold_until=20e-9)


def rail_wave(path, stop, level, ripple):
    time = np.linspace(0, stop, 6001)
    rise = 1.2 + (level - 1.2) * (1 - np.exp(-time / 40e-9))
    boost = rise + ripple * np.sin(2 * np.pi * 125e6 * time)
    gate = 0.5 * boost
    with open(path, "w") as f:
        f.write("time v(vboost) v(vgate)\n")
        for row in zip(time, boost, gate):
            f.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_rail_level_is_the_mean_of_its_last_span(tmp_path):
    path = tmp_path / "rail.txt"
    rail_wave(path, vco_point.BOOST_RUN, 2.1, 0.02)
    levels = vco_point.read_boost(path)
    assert levels["vboost"] == pytest.approx(2.1, abs=2e-3)
    assert levels["vgate"] == pytest.approx(1.05, abs=1e-3)
    rail_wave(path, vco_point.BOOST_RUN, 1.9, 0.0)
    assert vco_point.read_boost(path)["vboost"] == pytest.approx(1.9, abs=2e-3)


def test_short_or_garbled_rail_run_fails(tmp_path):
    path = tmp_path / "rail.txt"
    rail_wave(path, vco_point.BOOST_RUN / 2, 2.1, 0.0)
    with pytest.raises(MeasureError):
        vco_point.read_boost(path)
    path.write_text("time v(vboost) v(vgate)\n0 1.2 0.6\nnot a number\n")
    with pytest.raises(MeasureError):
        vco_point.read_boost(path)
    with pytest.raises(MeasureError):
        vco_point.read_boost(tmp_path / "absent.txt")


def test_rail_run_with_repeated_times_is_read_and_a_falling_one_fails(tmp_path):
    path = tmp_path / "rail.txt"
    rail_wave(path, vco_point.BOOST_RUN, 2.1, 0.0)
    lines = path.read_text().splitlines()
    repeated = lines[:3000] + [lines[2999]] * 3 + lines[3000:]
    path.write_text("\n".join(repeated) + "\n")
    assert vco_point.read_boost(path)["vboost"] == pytest.approx(2.1, abs=2e-3)
    falling = lines[:3000] + [lines[100]] + lines[3000:]
    path.write_text("\n".join(falling) + "\n")
    with pytest.raises(MeasureError):
        vco_point.read_boost(path)


# output stage without its still devices
QUIET_SPLIT = {
    "output_ports": ["bypass", "iref", "vgate", "vboost", "vdd", "vss", "vbuf"],
    "output": [
        ".param wf=1u",
        "XMbyp1 vbuf shift_byp vgate vss sg13_hv_nmos w=2u l=0.45u",
        "XMh6 shift_byp start_bypn vss vss sg13_hv_nmos w=2u l=0.45u",
        "XMd11 start_bypn bypass vdd vdd sg13_lv_pmos w=0.5u l=0.13u",
        "XMd12 start_bypn start15b vdd vdd sg13_lv_pmos w=0.5u l=0.13u",
        "XMd9 start15 start15b vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "XMk1 start_sink iref vss vss sg13_hv_nmos w=0.5u l=0.6u",
        "XRk1 start_top start_sink vss rhigh w=0.5e-6 l=22e-6",
        "XMb7 vgate shift_onb start_top vboost sg13_hv_pmos w=8u l=0.45u",
    ],
}
QUIET_HIGH = {"shift_byp": 1.2, "start_bypn": 0.0, "start15b": 1.2, "start15": 0.0, "start_sink": 0.0,
              "start_top": 1.1, "shift_onb": 1.2}
QUIET_LOW = dict(QUIET_HIGH, shift_byp=0.0, start_bypn=1.2, start_top=1.1004)


def test_quiet_cell_drops_the_devices_that_keep_still():
    text, dropped, held = vco_point.quiet_cell(QUIET_SPLIT, 9, (QUIET_HIGH, QUIET_LOW))
    assert text.startswith(".subckt gate_bias_output_c9 bypass iref vgate vboost vdd vss vbuf\n")
    assert ".param wf=1u\n" in text and text.rstrip().endswith(".ends gate_bias_output_c9")
    kept = {line.split()[0].lower() for line in text.splitlines() if line[:1] in "XC"}
    assert kept == {"xmbyp1", "xmh6", "xmd11", "xmd12", "xmb7"}
    assert dropped == 3
    assert held == ["shift_onb", "start15b", "start_top"]
    assert "vstill_start15b start15b vss 1.2\n" in text
    assert "vstill_start_top start_top vss 1.1\n" in text
    assert "start_sink" not in text and "start15 " not in text


def test_net_that_moves_beyond_the_tolerance_keeps_its_devices():
    low = dict(QUIET_LOW, start_top=1.102)
    text, dropped, held = vco_point.quiet_cell(QUIET_SPLIT, 9, (QUIET_HIGH, low))
    assert "XRk1 start_top start_sink" in text and dropped == 2
    assert "start_top" not in held and "start_sink" in held
    # the same move the other way round
    text, dropped, _ = vco_point.quiet_cell(QUIET_SPLIT, 9, (low, QUIET_HIGH))
    assert "XRk1 start_top start_sink" in text and dropped == 2


@pytest.mark.parametrize("fault", ["start-up code", "net missing high", "net missing low"])
def test_quiet_cell_refuses_what_it_cannot_judge(fault):
    high, low, code = dict(QUIET_HIGH), dict(QUIET_LOW), 9
    if fault == "start-up code":
        code = vco_point.STARTUP_CODE
    elif fault == "net missing high":
        del high["start15"]
    else:
        del low["shift_byp"]
    with pytest.raises(MeasureError):
        vco_point.quiet_cell(QUIET_SPLIT, code, (high, low))


def test_read_levels_takes_the_instance_nets_only():
    levels = vco_point.read_levels(os.path.join(CASES, "output_op_listing.txt"))
    assert levels == {"start15b": 1.2, "start_n1": 0.065321, "shift_byp": 1.2}


@pytest.mark.parametrize("name", ["output_op_listing_garbled.txt", "no_such_listing.txt", "vco_header.spice"])
def test_bad_operating_point_listings_fail(name):
    with pytest.raises(MeasureError):
        vco_point.read_levels(os.path.join(CASES, name))


def test_point_deck_takes_the_quiet_cell_away_from_the_start_up_code(tmp_path):
    bench = point_bench(tmp_path)
    bench.setup["quiet"][9] = tmp_path / "quiet.spice"
    deck = vco_point.point_deck(bench.setup, vco_point.Point(6, 0.3, 9), "wave.txt")
    assert f".include {tmp_path / 'quiet.spice'}\n" in deck
    assert "xgate bypass vgate vdd 0 vbuf gate_bias_output_c9\n" in deck
    plain = "\n".join(vco_point.equivalent_lines(bench.setup, 9, quiet=False))
    assert "quiet.spice" not in plain and "bypass vgate vdd 0 vbuf gate_bias_output\n" in plain


def test_filter_nets_stay_whatever_their_operating_point():
    split = vco_point.split_cell(case_text("gate_split.spice"))
    still = {"bypassb": 0.0, "vfilt": 0.84, "vpre": 0.84}
    text, dropped, held = vco_point.quiet_cell(split, 9, (still, dict(still, bypassb=1.2)))
    assert dropped == 0 and held == []
    assert "XCf vfilt vss" in text and "XRp vpre vfilt" in text


def test_quiet_cells_run_two_operating_points_a_class_c_code(monkeypatch, tmp_path):
    bench = point_bench(tmp_path)
    runs = []

    def simulate(jobs, parallel=2, echo=print):
        for job in jobs:
            runs.append(job.deck.name)
            job.wave.write_text("xgate.vfilt = 8.4e-01\nxgate.bypassb = 0\n")
            job.cpu = 0.5
        return jobs

    monkeypatch.setattr(vco_point, "simulate", simulate)
    del bench.setup["quiet"][9]
    bench.quiet_cells([9, vco_point.STARTUP_CODE])
    assert sorted(runs) == ["op_bypass0.spice", "op_bypass1.spice"]
    assert bench.setup["quiet"][9].read_text().startswith("* gate_bias output stage at code 9")
    assert vco_point.STARTUP_CODE not in bench.setup["quiet"]
    assert bench.cpu == 1.0


# settle aids
def test_aids_cover_both_gates_and_the_bias_string():
    nets = vco_point.core_nets(case_text("vco_stress_netlist.spice"))
    lines = vco_point.aid_lines(nets)
    assert "vaidctl aidctl 0 pwl(0 1 2.000000e-08 1 2.200000e-08 0)" in lines
    for net in ("vbiasc", "vbiasa", "vbiasb", "vbank"):
        assert f"said{net} aidstore{net} xvco.{net} aidctl 0 swaid" in lines
        assert f"caid{net} aidstore{net} 0 1e-09" in lines
    for net in ("gate1", "gate2"):
        assert f"eaid{net} aidsense{net} 0 xvco.{net} 0 1" in lines
        assert f"baid{net} xvco.{net} 0 i = v(aidctl) * 0.0005 * (v(aidlow{net}) - v(vgate))" in lines


def test_aids_refuse_a_core_without_their_nets():
    text = case_text("vco_stress_netlist.spice").replace("vbiasb", "vbiasx")
    with pytest.raises(MeasureError):
        vco_point.aid_lines(vco_point.core_nets(text))


def test_aids_run_at_a_class_c_code_only(tmp_path):
    bench = point_bench(tmp_path)
    bench.setup["equivalents"][vco_point.STARTUP_CODE] = {"vth": 0.96, "rth": 3600.0, "viref": 0.6968}
    bench.setup["boost_level"] = 1.9
    classc = vco_point.point_deck(bench.setup, vco_point.Point(6, 0.3, 9), "wave.txt")
    startup = vco_point.point_deck(bench.setup, vco_point.Point(6, 0.3, vco_point.STARTUP_CODE,
                                                                settle=vco_point.STRESS_SETTLE), "wave.txt")
    assert "baidgate1" in classc and "aidctl" not in startup


def test_class_c_point_must_outlast_the_aids():
    with pytest.raises(MeasureError):
        vco_point.Point(6, 0.3, 9, settle=21e-9).windows()
    assert vco_point.Point(6, 0.3, vco_point.STARTUP_CODE, settle=21e-9).windows()[1] > 21e-9


def test_vbuf_hold_outlasts_the_aids_at_a_class_c_code():
    assert vco_point.hold_release(9, vco_point.SETTLE) == pytest.approx(22e-9)
    assert vco_point.hold_release(vco_point.STARTUP_CODE, 40e-9) == pytest.approx(20e-9)
