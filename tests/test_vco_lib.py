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


# wave files read at windows
CASE_WINDOWS = [(10e-9, 20e-9), (22e-9, 32e-9)]


def test_measure_windows_case():
    devices = vco_lib.tank_devices(case_text("vco_stress_netlist.spice"))
    held, decaying = vco_lib.measure_windows(os.path.join(CASES, "vco_stress_wave.txt"), CASE_WINDOWS, 1.2,
                                             devices)
    assert held["state"] == "held" and (held["start"], held["stop"]) == CASE_WINDOWS[0]
    assert held["freq"] == pytest.approx(1e9, rel=1e-4)
    assert held["amplitude"] == pytest.approx(2.0, rel=1e-3)
    assert held["power"] == pytest.approx(2.52e-3, rel=1e-6)
    assert decaying["state"] == "decaying"
    assert decaying["freq"] == pytest.approx(1.25e9, rel=1e-3)
    assert held["stress"]["thick"][0] == pytest.approx(2.3, rel=1e-3)
    assert held["stress"]["thick"][1:] == ("xvco.xm1", "gd")
    assert held["stress"]["thin"][0] == pytest.approx(2.2, rel=1e-3)
    assert held["stress"]["thin"][1:] == ("xvco.xvar1.xmv", "gb")
    assert held["bulk"]["thick"][0] == pytest.approx(2.2, rel=1e-3)
    assert held["bulk"]["thick"][1:] == ("xvco.xm1", "db")
    assert "thin" not in held["bulk"]


def test_held_pairs_count_the_varactor_gate_bulk_but_not_thick_junctions():
    devices = vco_lib.tank_devices(case_text("vco_stress_netlist.spice"))
    table = vco_lib.read_named(os.path.join(CASES, "vco_stress_wave.txt"), ("v(outp)",))
    rated = vco_lib.device_stress(table, devices, 10e-9, 20e-9, vco_lib.RATED_PAIRS)
    held = vco_lib.device_stress(table, devices, 10e-9, 20e-9, vco_lib.HELD_PAIRS)
    assert rated["thin"][0] == pytest.approx(1.9, rel=1e-3)
    assert held["thin"][0] == pytest.approx(2.2, rel=1e-3)
    assert held["thick"] == rated["thick"]


@pytest.mark.parametrize("name", ["vco_stress_wave_garbled.txt", "vco_stress_wave_nocolumn.txt",
                                  "vco_stress_wave_absent.txt"])
def test_bad_wave_files_fail(name):
    devices = vco_lib.tank_devices(case_text("vco_stress_netlist.spice"))
    with pytest.raises(MeasureError):
        vco_lib.measure_windows(os.path.join(CASES, name), CASE_WINDOWS, 1.2, devices)


def test_window_past_the_wave_fails():
    devices = vco_lib.tank_devices(case_text("vco_stress_netlist.spice"))
    with pytest.raises(MeasureError):
        vco_lib.measure_windows(os.path.join(CASES, "vco_stress_wave.txt"), CASE_WINDOWS + [(34e-9, 44e-9)],
                                1.2, devices)
    with pytest.raises(MeasureError):
        vco_lib.measure_windows(os.path.join(CASES, "vco_stress_wave.txt"), [], 1.2, devices)


def test_wave_complete_reads_the_last_time(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(outp)\n" + "".join(f"{k * 1e-9:.9e} 0.0\n" for k in range(31)))
    assert vco_lib.wave_complete(str(path), 30e-9)
    assert not vco_lib.wave_complete(str(path), 31e-9)
    assert not vco_lib.wave_complete(str(tmp_path / "none.txt"), 1e-9)
    path.write_text("time v(outp)\n1.0e-9 0.0\nnot a number\n")
    assert not vco_lib.wave_complete(str(path), 1e-9)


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


# control bits
def test_code_bits_most_significant_first():
    assert vco_lib.code_bits(4, 4) == [0, 1, 0, 0]
    assert vco_lib.code_bits(1, 3) == [0, 0, 1]
    with pytest.raises(ValueError):
        vco_lib.code_bits(8, 3)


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


def test_sweep_runs_one_point_a_band_and_vtune(monkeypatch, tmp_path):
    import vco_point

    seen = {}

    class Bench:
        def __init__(self, workdir, header, netlist, vdd, parallel, echo):
            seen.update(vdd=vdd, parallel=parallel)
            self.cpu = 12.0

        def run(self, points):
            seen["points"] = [(point.band, point.vtune, point.code) for point in points]
            return [{"freq": 3.0e9 + 1e8 * point.band + 1e6 * point.vtune, "held": True} for point in points]

    header = tmp_path / "header.spice"
    header.write_text(".temp 125\n.param vdd=1.14\n")
    monkeypatch.setattr(vco_point, "PointBench", Bench)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    results = vco_lib.sweep(str(tmp_path), str(header), "n", bands=(2, 5), vtunes=(0.3, 0.85),
                            echo=lambda line: None)
    assert seen["vdd"] == pytest.approx(1.14)
    code = vco_lib.CLASSC_CODES["ss"]
    assert seen["points"] == [(2, 0.3, code), (2, 0.85, code), (5, 0.3, code), (5, 0.85, code)]
    assert [point["freq"] for point in results[5]] == pytest.approx([3.5003e9, 3.50085e9])
    assert results["cpu_seconds"] == 12.0
    table = vco_lib.tuning_table(str(tmp_path), str(header), "n", bands=(5, 2), vtunes=(0.85,), code=4, vdd=1.2,
                                 echo=lambda line: None)
    assert table[:, 0] == pytest.approx([3.50085e9, 3.20085e9])
    assert seen["points"] == [(5, 0.85, 4), (2, 0.85, 4)] and seen["vdd"] == 1.2
