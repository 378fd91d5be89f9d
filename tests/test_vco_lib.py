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


# hold rule
def test_hold_state_known_answers():
    assert vco_lib.hold_state(1.50, 1.50) == "held"
    assert vco_lib.hold_state(1.50, 1.495) == "held"
    assert vco_lib.hold_state(1.50, 1.40) == "decaying"
    assert vco_lib.hold_state(1.40, 1.50) == "growing"
    assert vco_lib.hold_state(1.50, 0.30) == "dead"
    assert vco_lib.hold_state(1.50, 1.50, 400) == "held"
    assert vco_lib.hold_state(1.50, 1.50, -900) == "unsettled"
    assert vco_lib.hold_state(1.50, 1.50, 900) == "unsettled"
    assert vco_lib.hold_state(1.50, 1.50, float("nan")) == "unsettled"


def steady_table(freq=3.3e9, amplitude=0.5, stop=20e-9, decay=None, vdd=1.2):
    time = uneven_time(stop, 16000)
    envelope = amplitude if decay is None else amplitude * np.exp(-time / decay)
    wave = envelope * np.sin(2 * np.pi * freq * time)
    return {
        "time": time,
        "v(outp)": vdd + wave,
        "v(outn)": vdd - wave,
        "v(vtune)": np.full_like(time, 0.3),
        "i(vtank)": np.full_like(time, 2e-3),
        "i(vcore)": np.full_like(time, 0.1e-3),
    }


def test_measure_window_of_a_steady_sine():
    result = vco_lib.measure_window(steady_table(), 10e-9, 20e-9, 1.2)
    assert result["state"] == "held" and result["held"]
    assert result["freq"] == pytest.approx(3.3e9, rel=1e-4)
    assert result["amplitude"] == pytest.approx(1.0, rel=2e-3)
    assert result["current"] == pytest.approx(2.1e-3, rel=1e-9)
    assert result["power"] == pytest.approx(2.52e-3, rel=1e-9)
    assert result["vtune_read"] == pytest.approx(0.3)
    assert abs(result["drift_ppm"]) < 20


def test_measure_window_finds_a_slow_decay():
    # 100 ns time constant loses 5% between the two halves
    result = vco_lib.measure_window(steady_table(decay=100e-9), 10e-9, 20e-9, 1.2)
    assert result["state"] == "decaying" and not result["held"]
    assert result["amplitude"] < result["amplitude_first"]


def test_measure_window_finds_a_frequency_drift():
    table = steady_table(stop=20e-9)
    time = table["time"]
    phase = 2 * np.pi * 3.3e9 * (time + 0.5 * 2e-3 / 20e-9 * time ** 2)
    table["v(outp)"] = 1.2 + 0.5 * np.sin(phase)
    table["v(outn)"] = 1.2 - 0.5 * np.sin(phase)
    result = vco_lib.measure_window(table, 10e-9, 20e-9, 1.2)
    assert result["drift_ppm"] == pytest.approx(500, rel=0.05)
    table["v(outp)"], table["v(outn)"] = table["v(outn)"], table["v(outp)"]
    assert vco_lib.measure_window(table, 10e-9, 20e-9, 1.2)["drift_ppm"] == pytest.approx(500, rel=0.05)


def test_measure_window_of_a_dead_tank():
    table = steady_table(amplitude=0.0)
    result = vco_lib.measure_window(table, 10e-9, 20e-9, 1.2)
    assert result["state"] == "dead"
    assert np.isnan(result["freq"])


def test_measure_window_outside_the_data_fails():
    with pytest.raises(MeasureError):
        vco_lib.measure_window(steady_table(), 30e-9, 40e-9, 1.2)


# staircase
TIMING = vco_lib.Timing(settle=150e-9, vtune_level=50e-9, band_level=25e-9)


def test_level_windows_known_answer():
    levels = [(0, 0.3), (1, 0.3), (1, 0.85), (0, 0.85)]
    windows = vco_lib.level_windows(levels, TIMING, 10e-9)
    ends = [150e-9, 175e-9, 225e-9, 250e-9]
    assert np.array(windows) == pytest.approx(np.array([[end - 10e-9, end] for end in ends]))
    with pytest.raises(MeasureError):
        vco_lib.level_windows(levels, vco_lib.Timing(150e-9, 50e-9, 10e-9), 10e-9)
    with pytest.raises(MeasureError):
        vco_lib.level_windows(levels, vco_lib.Timing(5e-9, 50e-9, 25e-9), 10e-9)


def test_staircase_holds_then_ramps():
    ends = [150e-9, 200e-9, 250e-9]
    pwl = [float(word) for word in vco_lib.staircase_pwl((0.3, 0.6, 0.85), ends).split()]
    pairs = list(zip(pwl[::2], pwl[1::2]))
    assert pairs[0] == pytest.approx((0.0, 0.3))
    assert pairs[1] == pytest.approx((150e-9, 0.3))
    assert pairs[2] == pytest.approx((150e-9 + vco_lib.RAMP, 0.6))
    assert pairs[-1] == pytest.approx((200e-9 + vco_lib.RAMP, 0.85))


def test_staircase_skips_repeated_values():
    pwl = vco_lib.staircase_pwl((0, 0, 1.2), [150e-9, 175e-9, 200e-9], 100e-12)
    assert pwl == "0.000000e+00 0 1.750000e-07 0 1.751000e-07 1.2"


def test_band_major_turns_at_each_band():
    assert vco_lib.band_major((2, 3), (0.3, 0.85)) == [(2, 0.3), (2, 0.85), (3, 0.85), (3, 0.3)]


def test_rising_chains_only_switch_bank_capacitors_on():
    assert vco_lib.rising((0, 1, 3, 7))
    assert not vco_lib.rising((1, 2))
    assert not vco_lib.rising((3, 1))
    splits = vco_lib.band_chains((0, 1, 2))
    assert sorted(sorted(split) for split in splits) == sorted(
        [sorted(split) for split in ([(0, 1), (2,)], [(0, 2), (1,)], [(0,), (1,), (2,)])])
    for split in vco_lib.band_chains(vco_lib.BANDS):
        assert all(vco_lib.rising(chain) for chain in split)
        assert sorted(band for chain in split for band in chain) == list(vco_lib.BANDS)


def test_makespan_of_known_jobs():
    assert vco_lib.makespan([4, 3, 3, 2], 3) == 5
    assert vco_lib.makespan([2, 3, 4, 3], 3) == 5
    assert vco_lib.makespan([1], 3) == 1


def test_plan_keeps_every_level():
    for timing in (TIMING, vco_lib.Timing(150e-9, 80e-9, 40e-9)):
        chains = vco_lib.plan_chains(vco_lib.BANDS, vco_lib.VTUNES, 225e-9, 3, timing)
        assert sorted(level for chain in chains for level in chain) == sorted(
            (band, vtune) for band in vco_lib.BANDS for vtune in vco_lib.VTUNES)
        assert len(chains) <= 3


def test_plan_does_not_split_a_single_band():
    assert vco_lib.plan_chains((4,), (0.3, 0.575, 0.85), 0.0, 3, TIMING) == [[(4, 0.3), (4, 0.575), (4, 0.85)]]


def test_plan_splits_a_long_sweep():
    chains = vco_lib.plan_chains(vco_lib.BANDS, vco_lib.VTUNES, 0.0, 3, TIMING)
    assert len(chains) == 3
    assert all(vco_lib.rising(list(dict.fromkeys(band for band, _ in chain))) for chain in chains)


# class-C code
def test_classc_code_by_corner(monkeypatch):
    monkeypatch.setattr(vco_lib, "CLASSC_CODES", {"tt": 6, "ss": 9, "ff": 4})
    assert vco_lib.classc_code("ss") == 9
    assert vco_lib.classc_code("FF") == 4
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert vco_lib.classc_code() == 9
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert vco_lib.classc_code() == 6
    with pytest.raises(MeasureError):
        vco_lib.classc_code("fs")


def test_older_callers_get_the_typical_code():
    assert vco_lib.CLASS_C_CODE == vco_lib.CLASSC_CODES["tt"]
    assert vco_lib.STARTUP_CODE > max(vco_lib.CLASSC_CODES.values())


# tank devices from the netlist
def case_text(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_tank_devices_follow_the_hierarchy():
    devices = {device["name"]: device for device in vco_lib.tank_devices(case_text("vco_stress_netlist.spice"))}
    assert set(devices) == {"xvco.xm1", "xvco.xvar1.xmv", "xdiv.xmc1", "xpeak.xm1"}
    assert devices["xvco.xm1"]["oxide"] == "thick"
    assert devices["xvco.xm1"]["nets"] == {"d": "outp", "g": "xvco.gate1", "s": "0", "b": "0"}
    assert devices["xvco.xvar1.xmv"]["oxide"] == "thin"
    assert devices["xvco.xvar1.xmv"]["nets"] == {"d": "vtune", "g": "outp", "s": "vtune", "b": "0"}
    assert devices["xdiv.xmc1"]["nets"] == {"d": "xdiv.track", "g": "outp", "s": "xdiv.tail", "b": "0"}
    assert devices["xpeak.xm1"]["nets"]["d"] == "vdd"


def test_thin_only_netlist_has_no_thick_device():
    devices = vco_lib.tank_devices(case_text("vco_stress_thin_only.spice"))
    assert {device["oxide"] for device in devices} == {"thin"}
    assert len(devices) == 4


@pytest.mark.parametrize("text", [
    "open",
    "ports",
    "cell",
])
def test_bad_netlists_fail(text):
    if text == "open":
        netlist = case_text("vco_stress_open.spice")
    elif text == "ports":
        netlist = case_text("vco_stress_netlist.spice").replace("xvar1 outp vtune vss varcell",
                                                                 "xvar1 outp vss varcell")
    else:
        netlist = case_text("vco_stress_netlist.spice").replace(".subckt div2 ", ".subckt div3 ")
    with pytest.raises(MeasureError):
        vco_lib.tank_devices(netlist)


def test_device_nodes_leave_out_ground():
    nodes = vco_lib.device_nodes(vco_lib.tank_devices(case_text("vco_stress_netlist.spice")))
    assert "0" not in nodes
    assert {"outp", "vtune", "xvco.gate1", "xdiv.track", "xdiv.tail", "vdd", "xpeak.gp", "vpk"} == set(nodes)


# device stress
def stress_table(first_peak, second_peak):
    time = np.linspace(0, 10e-9, 2001)
    wave = np.sin(2 * np.pi * 1e9 * time)
    return {"time": time, "v(a)": first_peak * wave, "v(b)": second_peak * wave, "v(c)": np.full_like(time, 0.4)}


def device(name, oxide, drain, gate, source):
    return {"name": name, "oxide": oxide, "nets": {"d": drain, "g": gate, "s": source, "b": "0"}}


@pytest.mark.parametrize("swap", [False, True])
def test_stress_worst_in_either_order(swap):
    table = stress_table(1.0, 1.3) if not swap else stress_table(1.3, 1.0)
    devices = [device("one", "thin", "c", "a", "0"), device("two", "thin", "c", "b", "0")]
    worst = vco_lib.device_stress(table, devices, 0, 10e-9)
    assert worst["thin"][0] == pytest.approx(1.3 + 0.4, rel=1e-4)
    assert worst["thin"][1] == ("one" if swap else "two")
    assert worst["thin"][2] == "gd"
    assert vco_lib.device_stress(table, devices[::-1], 0, 10e-9) == worst


def test_stress_keeps_thin_and_thick_apart():
    table = stress_table(1.0, 3.0)
    devices = [device("pair", "thick", "b", "0", "0"), device("switch", "thin", "a", "c", "0")]
    worst = vco_lib.device_stress(table, devices, 0, 10e-9)
    assert worst["thick"][0] == pytest.approx(3.0, rel=1e-4)
    assert worst["thick"][1:] == ("pair", "gd")
    assert worst["thin"][0] == pytest.approx(1.4, rel=1e-4)
    assert worst["thin"][1:] == ("switch", "gd")


def test_stress_reads_only_its_window():
    table = stress_table(1.0, 1.0)
    table["v(a)"][table["time"] > 8e-9] = 2.5
    devices = [device("one", "thin", "0", "a", "0")]
    assert vco_lib.device_stress(table, devices, 0, 7e-9)["thin"][0] == pytest.approx(1.0, rel=1e-4)
    assert vco_lib.device_stress(table, devices, 0, 10e-9)["thin"][0] == pytest.approx(2.5)


def test_stress_without_a_saved_node_fails():
    with pytest.raises(MeasureError):
        vco_lib.device_stress(stress_table(1.0, 1.0), [device("one", "thin", "c", "x", "0")], 0, 10e-9)


# staircase files
CASE_TIMING = vco_lib.Timing(settle=20e-9, vtune_level=12e-9, band_level=12e-9)


def test_measure_staircase_case():
    devices = vco_lib.tank_devices(case_text("vco_stress_netlist.spice"))
    points = vco_lib.measure_chain(os.path.join(CASES, "vco_stress_wave.txt"), [(3, 0.3), (3, 0.85)], 1.2,
                                   devices, CASE_TIMING)
    held, decaying = points
    assert held["state"] == "held" and held["vtune"] == 0.3 and held["band"] == 3
    assert held["freq"] == pytest.approx(1e9, rel=1e-4)
    assert held["amplitude"] == pytest.approx(2.0, rel=1e-3)
    assert held["power"] == pytest.approx(2.52e-3, rel=1e-6)
    assert decaying["state"] == "decaying"
    assert decaying["freq"] == pytest.approx(1.25e9, rel=1e-3)
    assert held["stress"]["thick"][0] == pytest.approx(2.3, rel=1e-3)
    assert held["stress"]["thick"][1:] == ("xvco.xm1", "gd")
    assert held["stress"]["thin"][0] == pytest.approx(1.9, rel=1e-3)
    assert held["stress"]["thin"][1:] == ("xdiv.xmc1", "gs")
    assert held["bulk"]["thin"][0] == pytest.approx(2.2, rel=1e-3)


@pytest.mark.parametrize("name", ["vco_stress_wave_garbled.txt", "vco_stress_wave_nocolumn.txt",
                                  "vco_stress_wave_absent.txt"])
def test_bad_staircase_files_fail(name):
    devices = vco_lib.tank_devices(case_text("vco_stress_netlist.spice"))
    with pytest.raises(MeasureError):
        vco_lib.measure_chain(os.path.join(CASES, name), [(3, 0.3), (3, 0.85)], 1.2, devices, CASE_TIMING)


def test_short_staircase_file_fails():
    devices = vco_lib.tank_devices(case_text("vco_stress_netlist.spice"))
    with pytest.raises(MeasureError):
        vco_lib.measure_chain(os.path.join(CASES, "vco_stress_wave.txt"), [(3, 0.3), (3, 0.6), (3, 0.85)],
                              1.2, devices, CASE_TIMING)


def test_read_named_needs_a_header():
    with pytest.raises(MeasureError):
        vco_lib.read_named(os.path.join(CASES, "vco_header.spice"))


# point files of other benches
def test_read_point_case():
    point = vco_lib.read_point(os.path.join(CASES, "vco_point.txt"))
    assert set(point) == {"time", *vco_lib.COLUMNS}
    freq, _, _ = vco_lib.frequency(point["time"], point["outp"] - point["outn"])
    assert freq == pytest.approx(3.3e9, rel=1e-3)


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


def test_deck_sets_ladder_band_and_staircase(tmp_path):
    deck = vco_lib.deck_text("h.spice", "n.spice", 1.2, [6], [0.3, 0.85], str(tmp_path), code=4,
                             timing=TIMING, nodes=["outp", "xvco.gate1"])
    assert "vladder2 ladsrc2 0 1.2" in deck
    assert "vladder3 ladsrc3 0 0" in deck
    assert "vband2 bandsrc2 0 1.2\n" in deck and "vband1 bandsrc1 0 1.2\n" in deck
    assert "vband0 bandsrc0 0 0\n" in deck
    assert "pwl(0.000000e+00 0.3 1.500000e-07 0.3 1.510000e-07 0.85)" in deck
    assert deck.count("\ntran ") == 1
    assert "tran 5e-12 2.000000e-07 1.400000e-07" in deck
    assert "v(xvco.gate1)" in deck and deck.count("v(outp)") == 2 and deck.count("v(vtune)") == 2


def test_chain_steps_the_band_bits(tmp_path):
    deck = vco_lib.chain_deck("h.spice", "n.spice", 1.2, [(3, 0.3), (4, 0.3)], str(tmp_path / "w.txt"), 6,
                              timing=TIMING)
    assert "vband2 bandsrc2 0 dc 0 pwl(0.000000e+00 0 1.500000e-07 0 1.501000e-07 1.2)" in deck
    assert "vband0 bandsrc0 0 dc 1.2 pwl(0.000000e+00 1.2 1.500000e-07 1.2 1.501000e-07 0)" in deck
    assert "vtunesrc tunesrc 0 0.3\n" in deck
    assert "tran 5e-12 1.750000e-07 1.400000e-07" in deck


def test_deck_uses_the_real_bias_cells(tmp_path):
    deck = vco_lib.deck_text("h.spice", "n.spice", 1.2, [0], [0.3], str(tmp_path), code=6)
    assert "xbias ibdiv vdd vdd ibgate vdd 0 bias" in deck
    assert "xgate ladder3 ladder2 ladder1 ladder0 bypass ibgate vgate vdd 0 gate_bias" in deck
    assert "vbypass bypasssrc 0 0" in deck
    assert "xdiv outp outn divip divin divqp divqn ibdiv vdd 0 div2" in deck
    assert "xpeak outp outn" in deck
    assert " 50u" not in deck
    assert "vtunesrc tunesrc 0 0.3\n" in deck
    # wrdata's default digits can print two close time points alike
    assert "set numdgt=12" in deck


def test_deck_reltol_on_request(tmp_path):
    deck = vco_lib.deck_text("h.spice", "n.spice", 1.2, [0], [0.3, 0.85], str(tmp_path), code=6, reltol=1e-4)
    assert "reltol=0.0001" in deck
    assert "reltol=" not in vco_lib.deck_text("h.spice", "n.spice", 1.2, [0], [0.3], str(tmp_path), code=6)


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


def test_tuning_table_rejects_a_point_not_held(monkeypatch):
    live = {"freq": 3.3e9, "amplitude": 1.5, "held": True, "state": "held"}
    decaying = {"freq": 3.2e9, "amplitude": 1.2, "held": False, "state": "decaying"}
    monkeypatch.setattr(vco_lib, "sweep", lambda *args, **kwargs: {0: [live, live], 1: [live, decaying]})
    with pytest.raises(MeasureError):
        vco_lib.tuning_table("w", "h", "n", bands=(0, 1), vtunes=(0.3, 0.85))
    monkeypatch.setattr(vco_lib, "sweep", lambda *args, **kwargs: {0: [live, live], 1: [live, live]})
    assert vco_lib.tuning_table("w", "h", "n", bands=(0, 1), vtunes=(0.3, 0.85)).shape == (2, 2)


# reruns
def judged(*states):
    return [{"held": state == "held", "state": state} for state in states]


def test_first_to_rerun_after_the_chain_start():
    assert vco_lib.first_to_rerun(judged("held", "held", "held")) is None
    assert vco_lib.first_to_rerun(judged("held", "dead", "held")) == 1
    assert vco_lib.first_to_rerun(judged("held", "held", "decaying", "dead")) == 2
    assert vco_lib.first_to_rerun(judged("held", "held", "unsettled", "held")) == 2
    assert vco_lib.first_to_rerun(judged("held", "growing")) == 1
    assert vco_lib.first_to_rerun(judged("dead", "held")) is None


def test_measure_chains_restarts_after_a_dead_level(monkeypatch, tmp_path):
    runs = []
    script = {"classc0_0": ["held", "held", "dead", "dead"], "classc0_1": ["held", "dead"],
              "startup_0": ["held", "unsettled", "held"]}

    def fake_run(workdir, header, netlist, vdd, chains, nodes, reltol, echo):
        runs.extend(chains)
        return 1.0

    def fake_measure(path, levels, vdd, devices, timing):
        states = script[os.path.basename(path)[:-4]]
        return [dict(judged(state)[0], band=band, vtune=vtune) for state, (band, vtune) in zip(states, levels)]

    monkeypatch.setattr(vco_lib, "run_chains", fake_run)
    monkeypatch.setattr(vco_lib, "measure_chain", fake_measure)
    monkeypatch.setattr(vco_lib, "RERUN_ROUNDS", 1)
    monkeypatch.setattr(vco_lib, "wave_complete", lambda path, stop: True)
    levels = [(0, 0.3), (0, 0.85), (1, 0.85), (1, 0.3)]
    chains = [vco_lib.make_chain("classc0", 6, levels, TIMING),
              vco_lib.make_chain("startup", 14, levels[:3], TIMING, rerun=False)]
    results, cpu = vco_lib.measure_chains(str(tmp_path), "h", "n", 1.2, chains, [], echo=lambda line: None)
    assert [run["levels"] for run in runs] == [levels, levels[:3], levels[2:]]
    assert [point["state"] for point in results["classc0"]] == ["held", "held", "held", "dead"]
    assert [point["band"] for point in results["classc0"]] == [0, 0, 1, 1]
    assert [point["state"] for point in results["startup"]] == ["held", "unsettled", "held"]
    assert cpu == 2.0


# vtune correction
def tuned(nominal, read, freq, held=True):
    return {"vtune": nominal, "vtune_read": read, "freq": freq, "held": held, "band": 2}


def test_correction_moves_points_along_the_line():
    line = lambda volts: 3.0e9 + 200e6 * volts
    points = [tuned(0.3, 0.31, line(0.31)), tuned(0.575, 0.575, line(0.575)), tuned(0.85, 0.84, line(0.84))]
    vco_lib.correct_to_nominal(points)
    assert [point["freq"] for point in points] == pytest.approx([line(0.3), line(0.575), line(0.85)], rel=1e-12)
    assert points[0]["freq_read"] == pytest.approx(line(0.31))


@pytest.mark.parametrize("reverse", [False, True])
def test_correction_takes_the_nearest_neighbour(reverse):
    # a kink at 0.575 V, 100 MHz/V below and 300 MHz/V above
    curve = lambda volts: 3.0e9 + (100e6 * volts if volts <= 0.575 else 100e6 * 0.575 + 300e6 * (volts - 0.575))
    points = [tuned(0.3, 0.305, curve(0.305)), tuned(0.575, 0.575, curve(0.575)), tuned(0.85, 0.845, curve(0.845))]
    if reverse:
        points = points[::-1]
    vco_lib.correct_to_nominal(points)
    freqs = {point["vtune"]: point["freq"] for point in points}
    assert freqs[0.3] == pytest.approx(curve(0.3), rel=1e-12)
    assert freqs[0.85] == pytest.approx(curve(0.85), rel=1e-12)


def test_correction_leaves_dead_points_and_lone_points():
    points = [tuned(0.3, 0.31, 3.1e9), tuned(0.575, 0.58, float("nan"), held=False)]
    vco_lib.correct_to_nominal(points)
    assert points[0]["freq"] == 3.1e9
    assert np.isnan(points[1]["freq"])


def test_no_second_chain_by_default(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(vco_lib, "run_chains", lambda *args: runs.append(args[4]) or 1.0)
    monkeypatch.setattr(vco_lib, "measure_chain", lambda path, levels, vdd, devices, timing:
                        [dict(judged(state)[0], band=0, vtune=0.3) for state in ("held", "dead")])
    monkeypatch.setattr(vco_lib, "wave_complete", lambda path, stop: True)
    chains = [vco_lib.make_chain("classc0", 6, [(0, 0.3), (0, 0.85)], TIMING)]
    results, _ = vco_lib.measure_chains(str(tmp_path), "h", "n", 1.2, chains, [], echo=lambda line: None)
    assert len(runs) == 1
    assert [point["state"] for point in results["classc0"]] == ["held", "dead"]


# chains that ngspice stops
def wave_to(path, end, step=1e-9):
    times = np.arange(0.0, end + step / 2, step)
    with open(path, "w") as f:
        f.write("time v(outp)\n")
        for time in times:
            f.write(f"{time:.9e} 0.0\n")


def test_levels_read_counts_windows_the_wave_covers(tmp_path):
    levels = [(0, 0.3), (0, 0.85), (1, 0.85), (1, 0.3)]
    ends = vco_lib.level_ends(levels, TIMING)
    path = str(tmp_path / "chain.txt")
    wave_to(path, ends[1] + 5e-9)
    assert vco_lib.levels_read(path, levels, TIMING) == 2
    wave_to(path, ends[1] - 5e-9)
    assert vco_lib.levels_read(path, levels, TIMING) == 1
    wave_to(path, ends[-1])
    assert vco_lib.levels_read(path, levels, TIMING) == 4


def test_levels_read_is_zero_for_a_missing_or_garbled_wave(tmp_path):
    levels = [(0, 0.3), (0, 0.85)]
    assert vco_lib.levels_read(str(tmp_path / "none.txt"), levels, TIMING) == 0
    path = tmp_path / "garbled.txt"
    path.write_text("time v(outp)\n1.0e-9 0.0\nnot a number\n")
    assert vco_lib.levels_read(str(path), levels, TIMING) == 0


def stopping_run(ends_read, runs):
    """run_chains stand-in whose chain named N reads ends_read[N] levels, all when unnamed."""

    def fake_run(workdir, header, netlist, vdd, chains, nodes, reltol, echo):
        for chain in chains:
            runs.append((chain["name"], chain["levels"], reltol))
            count = ends_read.get(chain["name"], len(chain["levels"]))
            with open(os.path.join(workdir, chain["name"] + ".read"), "w") as f:
                f.write(str(count))
        return 1.0

    return fake_run


def read_count(path, levels, timing):
    with open(path[:-4] + ".read") as f:
        return int(f.read())


def fake_points(path, levels, vdd, devices, timing):
    name = os.path.basename(path)[:-4]
    return [{"held": True, "state": "held", "band": band, "vtune": vtune, "from": name} for band, vtune in levels]


def test_a_stopped_chain_goes_on_from_its_first_unread_level(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(vco_lib, "run_chains", stopping_run({"classc0_0": 2}, runs))
    monkeypatch.setattr(vco_lib, "levels_read", read_count)
    monkeypatch.setattr(vco_lib, "measure_chain", fake_points)
    levels = [(0, 0.3), (0, 0.85), (1, 0.85), (1, 0.3)]
    chains = [vco_lib.make_chain("classc0", 9, levels, TIMING), vco_lib.make_chain("classc1", 9, levels[:1], TIMING)]
    results, cpu = vco_lib.measure_chains(str(tmp_path), "h", "n", 1.2, chains, [], echo=lambda line: None)
    assert runs == [("classc0_0", levels, vco_lib.RELTOL), ("classc1_0", levels[:1], vco_lib.RELTOL),
                    ("classc0_0r1", levels[2:], vco_lib.RELTOL)]
    assert [point["from"] for point in results["classc0"]] == ["classc0_0", "classc0_0", "classc0_0r1", "classc0_0r1"]
    assert [(point["band"], point["vtune"]) for point in results["classc0"]] == levels
    assert [point["from"] for point in results["classc1"]] == ["classc1_0"]
    assert cpu == 2.0


def test_a_chain_that_stops_again_goes_on_at_the_tighter_reltol(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(vco_lib, "run_chains", stopping_run({"classc0_0": 1, "classc0_0r1": 0}, runs))
    monkeypatch.setattr(vco_lib, "levels_read", read_count)
    monkeypatch.setattr(vco_lib, "measure_chain", fake_points)
    levels = [(0, 0.3), (0, 0.85), (1, 0.85)]
    chains = [vco_lib.make_chain("classc0", 9, levels, TIMING)]
    results, _ = vco_lib.measure_chains(str(tmp_path), "h", "n", 1.2, chains, [], echo=lambda line: None)
    assert [(name, reltol) for name, _, reltol in runs] == [
        ("classc0_0", vco_lib.RELTOL), ("classc0_0r1", vco_lib.RELTOL), ("classc0_0r1r2", vco_lib.RETRY_RELTOL)]
    assert runs[2][1] == levels[1:]
    assert vco_lib.RETRY_RELTOL < vco_lib.RELTOL
    assert [point["from"] for point in results["classc0"]] == ["classc0_0", "classc0_0r1r2", "classc0_0r1r2"]


def test_a_chain_that_stops_at_every_reltol_fails(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(vco_lib, "run_chains",
                        stopping_run({"classc0_0": 1, "classc0_0r1": 0, "classc0_0r1r2": 1}, runs))
    monkeypatch.setattr(vco_lib, "levels_read", read_count)
    monkeypatch.setattr(vco_lib, "measure_chain", fake_points)
    levels = [(0, 0.3), (0, 0.85), (1, 0.85)]
    chains = [vco_lib.make_chain("classc0", 9, levels, TIMING)]
    with pytest.raises(MeasureError):
        vco_lib.measure_chains(str(tmp_path), "h", "n", 1.2, chains, [], echo=lambda line: None)
    assert len(runs) == 3


# the kit's .spiceinit in a run folder
def test_place_spiceinit_copies_whole_and_leaves_an_equal_file(tmp_path):
    source = tmp_path / "kit.spiceinit"
    source.write_text("set ngbehavior=hsa\nosdi psp103_nqs.osdi\n")
    work = tmp_path / "run"
    work.mkdir()
    target = vco_lib.place_spiceinit(str(work), str(source))
    assert open(target).read() == source.read_text()
    inode = os.stat(target).st_ino
    vco_lib.place_spiceinit(str(work), str(source))
    assert os.stat(target).st_ino == inode
    assert sorted(os.listdir(work)) == [".spiceinit"]


def test_place_spiceinit_replaces_a_cut_file(tmp_path):
    source = tmp_path / "kit.spiceinit"
    source.write_text("set ngbehavior=hsa\nosdi psp103_nqs.osdi\n")
    (tmp_path / ".spiceinit").write_text("set ngbeh")
    vco_lib.place_spiceinit(str(tmp_path), str(source))
    assert (tmp_path / ".spiceinit").read_text() == source.read_text()


def test_place_spiceinit_without_the_kit_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        vco_lib.place_spiceinit(str(tmp_path), str(tmp_path / "missing"))
