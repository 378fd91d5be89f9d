"""VCO phase noise measurements"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import vco_noise_lib as noise  # noqa: E402
import vco_lib  # noqa: E402
import vco_point  # noqa: E402
from corner import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
FREQ = 3.3e9
PERIOD = 1 / FREQ
CAPACITANCE = 1.5e-12
AMPLITUDE = 0.7


def uneven_time(stop, points, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def kicked_tank(times, charges, stop, points=120000):
    """Lossless LC node voltage, V0 sin(wt) at the start, kicked by charges at times."""
    omega = 2 * np.pi * FREQ
    time = uneven_time(stop, points)
    phasor = AMPLITUDE + 0j
    value = np.empty_like(time)
    edges = np.concatenate([[0.0], times, [np.inf]])
    for k in range(len(edges) - 1):
        inside = (time >= edges[k]) & (time < edges[k + 1])
        value[inside] = np.imag(phasor * np.exp(1j * omega * time[inside]))
        if k < len(times):
            # The capacitor voltage steps and the coil current holds.
            phasor += 1j * charges[k] / CAPACITANCE * np.exp(-1j * omega * times[k])
    return time, value


def jumped_wave(times, shifts, stop, drift=0.0, points=120000, seed=5):
    """Sine whose phase steps by shifts at times, on a slow frequency drift."""
    time = uneven_time(stop, points, seed)
    steps = np.zeros_like(time)
    for centre, shift in zip(times, shifts):
        steps += np.where(time >= centre, shift, 0.0)
    phase = 2 * np.pi * FREQ * time + drift * (1 - np.exp(-time / 10e-9)) + steps
    return time, np.sin(phase)


def standard_kicks():
    crossings = (np.arange(noise.KICKS * noise.KICK_SPACING + 10) + 0.0) * PERIOD
    times = noise.kick_plan(crossings)
    stop = times[-1] + (noise.KICK_SPACING + 0.3) * PERIOD
    return times, stop


def lc_runs(scale=1e-3):
    times, stop = standard_kicks()
    charges = scale * CAPACITANCE * AMPLITUDE * noise.kick_signs()
    reference = kicked_tank(times, np.zeros(len(times)), stop)
    kicked = kicked_tank(times, charges, stop)
    return reference, kicked, times, charges


# ISF from kicks
def test_lc_tank_kick_gives_cosine_isf():
    reference, kicked, times, charges = lc_runs()
    isf = noise.extract_isf(*reference, *kicked, times, charges, half_width=1e-13)
    gamma = isf["sensitivity"] * CAPACITANCE * AMPLITUDE
    assert len(gamma) == noise.KICKS
    assert np.allclose(gamma, np.cos(isf["phase"]), atol=0.01)
    assert isf["period"] == pytest.approx(PERIOD, rel=1e-5)


def test_kick_phases_step_evenly_through_the_cycle():
    reference, kicked, times, charges = lc_runs()
    isf = noise.extract_isf(*reference, *kicked, times, charges, half_width=1e-13)
    expected = 2 * np.pi * (np.arange(noise.KICKS) + 0.5) / noise.KICKS
    assert np.allclose(isf["phase"], expected, atol=0.01)


def test_kick_plan_follows_the_reference_cycles():
    crossings = np.cumsum(np.linspace(1.0, 1.01, noise.KICKS * noise.KICK_SPACING + 10)) * PERIOD
    times = noise.kick_plan(crossings)
    index = np.searchsorted(crossings, times) - 1
    fraction = (times - crossings[index]) / (crossings[index + 1] - crossings[index])
    assert np.allclose(fraction, (np.arange(noise.KICKS) + 0.5) / noise.KICKS)
    assert np.all(np.diff(index) == noise.KICK_SPACING)


def test_short_reference_run_fails():
    with pytest.raises(MeasureError):
        noise.kick_plan(np.arange(noise.KICKS * noise.KICK_SPACING) * PERIOD)


def test_swapped_runs_flip_the_isf():
    reference, kicked, times, charges = lc_runs()
    forward = noise.extract_isf(*reference, *kicked, times, charges, half_width=1e-13)
    backward = noise.extract_isf(*kicked, *reference, times, charges, half_width=1e-13)
    assert np.allclose(backward["sensitivity"], -forward["sensitivity"], rtol=0.02, atol=0.02 * np.abs(
        forward["sensitivity"]).max())


def test_offset_isf_survives_a_common_bias_and_drift():
    _, stop = standard_kicks()
    stop += 3 * PERIOD
    reference = jumped_wave([], [], stop, drift=0.5)
    times = noise.kick_plan(vco_lib.rising_crossings(*reference))
    signs = noise.kick_signs()
    charges = 1e-14 * signs
    x = 2 * np.pi * (np.arange(noise.KICKS) + 0.5) / noise.KICKS
    isf = 0.3 + np.sin(x) + 0.2 * np.cos(2 * x)
    # Each kick also carries the same 1e-4 rad, as a breakpoint would.
    shifts = 0.01 * signs * isf + 1e-4
    kicked = jumped_wave(times, shifts, stop, drift=0.5, seed=6)
    result = noise.extract_isf(*reference, *kicked, times, charges, half_width=1e-13)
    assert np.allclose(result["shift"], shifts, atol=2e-5)
    coefficients = noise.fourier_fit(result["phase"], result["sensitivity"] * 1e-14 / 0.01)
    middle = noise.HARMONICS
    assert np.real(coefficients[middle]) == pytest.approx(0.3, abs=0.005)
    assert abs(coefficients[middle + 1]) == pytest.approx(0.5, abs=0.005)
    assert abs(coefficients[middle + 2]) == pytest.approx(0.1, abs=0.005)


def test_kick_pwl_carries_its_charge():
    times = np.array([1e-9, 2e-9])
    pairs = np.array(noise.kick_pwl(times, [2e-14, -3e-14]).split(), dtype=float).reshape(-1, 2)
    assert np.trapezoid(pairs[:, 1], pairs[:, 0]) == pytest.approx(-1e-14, rel=1e-6)
    assert np.trapezoid(pairs[:4, 1], pairs[:4, 0]) == pytest.approx(2e-14, rel=1e-6)


def test_runs_half_a_cycle_apart_fail():
    times, stop = standard_kicks()
    time, value = jumped_wave(times, np.zeros(len(times)), stop)
    with pytest.raises(MeasureError):
        noise.extract_isf(time, value, time + PERIOD / 2, value, times, np.full(len(times), 1e-14))


def test_missing_samples_fail():
    times, stop = standard_kicks()
    time, value = jumped_wave(times, np.zeros(len(times)), stop)
    garbled = value.copy()
    garbled[len(garbled) // 2:] = np.nan
    with pytest.raises(MeasureError):
        noise.extract_isf(time, garbled, time, value, times, np.full(len(times), 1e-14))


def test_run_that_stops_before_the_last_kick_fails():
    times, stop = standard_kicks()
    time, value = jumped_wave(times, np.zeros(len(times)), stop)
    short = time < times[-3]
    with pytest.raises(MeasureError):
        noise.extract_isf(time[short], value[short], time[short], value[short], times, np.full(len(times), 1e-14))


def test_unordered_kicks_fail():
    times, stop = standard_kicks()
    time, value = jumped_wave(times, np.zeros(len(times)), stop)
    with pytest.raises(MeasureError):
        noise.extract_isf(time, value, time, value, times[::-1], np.full(len(times), 1e-14))


def test_zero_charge_fails():
    times, stop = standard_kicks()
    time, value = jumped_wave(times, np.zeros(len(times)), stop)
    charges = np.full(len(times), 1e-14)
    charges[3] = 0
    with pytest.raises(MeasureError):
        noise.extract_isf(time, value, time, value, times, charges)


def test_too_few_kicks_for_the_harmonics_fail():
    with pytest.raises(MeasureError):
        noise.fourier_fit(np.linspace(0, 6, 10), np.ones(10), harmonics=6)


def test_kick_phases_with_a_gap_fail():
    phase = np.linspace(0, 4.3, 20)
    with pytest.raises(MeasureError):
        noise.fourier_fit(phase, np.cos(phase))


# combination into dBc/Hz
def closed_form_tank(resistance, offset, temperature=300.0):
    """L(f) of a parallel RLC driven only by its resistor's noise."""
    return 10 * np.log10(noise.K_BOLTZMANN * temperature
                         / (resistance * (CAPACITANCE * AMPLITUDE) ** 2 * (2 * np.pi * offset) ** 2))


def cosine_isf():
    x = 2 * np.pi * np.arange(40) / 40
    return noise.fourier_fit(x, np.cos(x) / (CAPACITANCE * AMPLITUDE))


def test_white_stationary_source_matches_the_tank_formula():
    density = 4 * noise.K_BOLTZMANN * 300.0 / 500.0
    white = noise.stationary_term(cosine_isf(), np.full(noise.HARMONICS, density))
    result = noise.phase_noise_dbc(white, 0.0, 1e6)
    assert result == pytest.approx(closed_form_tank(500.0, 1e6), abs=0.05)
    assert noise.phase_noise_dbc(white, 0.0, 1e5) == pytest.approx(result + 20, abs=1e-9)


def test_constant_cyclostationary_source_matches_the_stationary_one():
    density = 4 * noise.K_BOLTZMANN * 300.0 / 500.0
    coefficients = cosine_isf()
    grid = 2 * np.pi * np.arange(64) / 64
    white, flicker = noise.cyclostationary_terms(noise.series_value(coefficients, grid),
                                                 np.full(64, density), np.zeros(64))
    assert white == pytest.approx(noise.stationary_term(coefficients, np.full(noise.HARMONICS, density)),
                                  rel=1e-6)
    assert flicker == 0.0


def test_flicker_corner_follows_the_isf_dc_value():
    grid = 2 * np.pi * np.arange(64) / 64
    charge = CAPACITANCE * AMPLITUDE
    sensitivity = (0.2 + np.cos(grid)) / charge
    white, flicker = noise.cyclostationary_terms(sensitivity, np.full(64, 1e-22), np.full(64, 1e-16))
    assert white == pytest.approx((0.04 + 0.5) * 1e-22 / charge ** 2, rel=1e-9)
    assert flicker == pytest.approx(0.04 * 1e-16 / charge ** 2, rel=1e-9)
    assert flicker / white == pytest.approx(0.04e6 / 0.54, rel=1e-9)


def test_noise_pulsed_where_the_isf_vanishes_adds_little():
    grid = 2 * np.pi * np.arange(64) / 64
    sensitivity = np.cos(grid)
    quiet = np.where(np.abs(np.cos(grid)) < 0.3, 1.0, 0.0)
    loud = np.where(np.abs(np.cos(grid)) > 0.95, 1.0, 0.0)
    assert noise.cyclostationary_terms(sensitivity, quiet, quiet)[0] < noise.cyclostationary_terms(
        sensitivity, loud, loud)[0] / 10


def test_negative_or_missing_density_fails():
    with pytest.raises(MeasureError):
        noise.cyclostationary_terms(np.ones(4), np.array([1.0, -1.0, 1.0, 1.0]), np.zeros(4))
    with pytest.raises(MeasureError):
        noise.stationary_term(cosine_isf(), np.full(noise.HARMONICS - 1, 1e-22))
    with pytest.raises(MeasureError):
        noise.phase_noise_dbc(0.0, 0.0, 1e6)


# band choice
def test_nearest_band_in_either_order():
    assert noise.nearest_band({3: 3.36e9, 4: 3.29e9}) == 4
    assert noise.nearest_band({4: 3.29e9, 3: 3.36e9}) == 4
    assert noise.nearest_band({5: 3.31e9, 4: 3.37e9}) == 5
    assert noise.nearest_band({4: 3.37e9, 5: 3.31e9}) == 5


def test_band_without_frequency_fails():
    with pytest.raises(MeasureError):
        noise.nearest_band({4: float("nan"), 5: 3.3e9})
    with pytest.raises(MeasureError):
        noise.nearest_band({})


# netlist and log parsing
def test_pair_devices_found_by_their_nodes():
    netlist = os.path.join(CASES, "vco_noise_core.spice")
    assert noise.pair_device(netlist, "outp")["gate"] == "gate1"
    assert noise.pair_device(netlist, "outn")["gate"] == "gate2"
    assert noise.pair_device(netlist, "outn")["params"] == "w=48u l=0.26u ng=12 m=1"


def test_thick_oxide_pair_found_with_its_model():
    netlist = os.path.join(CASES, "vco_noise_core_thick.spice")
    device = noise.pair_device(netlist, "outn")
    assert (device["name"], device["gate"], device["model"]) == ("XM2", "gate2", "sg13_hv_nmos")
    assert device["params"] == "w=60u l=0.6u ng=10 m=1"
    assert noise.pair_device(netlist, "outp")["gate"] == "gate1"


def test_two_devices_on_one_node_fail():
    with pytest.raises(MeasureError):
        noise.pair_device(os.path.join(CASES, "vco_noise_core_two_on_outp.spice"), "outp")


def test_device_noise_log_read_in_order():
    with open(os.path.join(CASES, "vco_noise_device.log")) as f:
        result = noise.parse_noise_log(f.read(), 3)
    assert np.allclose(result["current"], [2.08769e-04, 9.93523e-03, 1.08786e-07])
    assert np.allclose(result["low"], [1.018861e-19, 1.172912e-17, 4.825223e-28])
    assert np.allclose(result["high"], [4.813652e-23, 5.061435e-22, 1.780695e-27])


def test_device_noise_log_with_a_missing_line_fails():
    with open(os.path.join(CASES, "vco_noise_device_garbled.log")) as f:
        text = f.read()
    with pytest.raises(MeasureError):
        noise.parse_noise_log(text, 3)
    with open(os.path.join(CASES, "vco_noise_device.log")) as f:
        with pytest.raises(MeasureError):
            noise.parse_noise_log(f.read(), 4)


def test_coil_log_read():
    with open(os.path.join(CASES, "vco_noise_coil.log")) as f:
        values = noise.parse_coil_log(f.read(), 6)
    assert values["yre"] == pytest.approx(2.980412e-03)
    assert values["lim"] == pytest.approx(9.108301e-03)
    assert values["noise"][0] == pytest.approx(4 * noise.K_BOLTZMANN * 300.15 * values["yre"], rel=1e-4)
    assert np.all(np.diff(values["noise"]) < 0)


def test_garbled_coil_log_fails():
    with open(os.path.join(CASES, "vco_noise_coil_garbled.log")) as f:
        with pytest.raises(MeasureError):
            noise.parse_coil_log(f.read(), 6)


def test_flicker_corner_doubles_the_density_there():
    white, flicker = 2.0, 6e5
    corner = flicker / white
    level = noise.phase_noise_dbc(white, 0.0, corner)
    assert noise.phase_noise_dbc(white, flicker, corner) == pytest.approx(level + 10 * np.log10(2), abs=1e-9)


# bias-node frequency modulation
def test_varactor_bias_node_found_through_its_resistors():
    varactors = noise.varactor_bias(os.path.join(CASES, "vco_noise_core.spice"))
    assert varactors == [{"node": "vvar", "gates": ["varg1", "varg2"]}]
    assert noise.varactor_bias(os.path.join(CASES, "vco_noise_core_two_on_outp.spice")) == []


def test_staggered_varactor_groups_found_apart():
    varactors = noise.varactor_bias(os.path.join(CASES, "vco_noise_core_thick.spice"))
    assert varactors == [{"node": "vb1", "gates": ["varg0n", "varg0p"]},
                         {"node": "vb2", "gates": ["varg1n", "varg1p"]}]
    assert noise.bias_nodes(varactors) == {"gate": "vgate", "var0": "xvco.vb1", "var1": "xvco.vb2"}
    two = noise.varactor_bias(os.path.join(CASES, "vco_noise_core_two_feeds.spice"))
    assert two == [{"node": "vbias2", "gates": ["varg2"]}, {"node": "vvar", "gates": ["varg1"]}]


def test_varactor_sections_fed_from_ports_left_out():
    varactors = noise.varactor_bias(os.path.join(CASES, "vco_noise_core_port_feeds.spice"))
    assert varactors == [{"node": "vb2", "gates": ["varg2p"]}]


def test_varactor_gate_fed_from_two_nodes_fails():
    with pytest.raises(MeasureError):
        noise.varactor_bias(os.path.join(CASES, "vco_noise_core_gate_two_feeds.spice"))


# sensing runs
def sense_file(path, decay, scale=1.0):
    time = np.linspace(0, 4e-9, 4001)
    amplitude = 0.5 * scale * np.exp(-time / decay)
    phase = 2 * np.pi * FREQ * time
    rows = np.column_stack([time, 0.6 + amplitude * np.sin(phase), 0.6 - amplitude * np.sin(phase)])
    np.savetxt(path, rows, header="time v(outp) v(outn)", comments="")
    return time[-1]


def test_held_sensing_run_gives_its_frequency(tmp_path):
    stop = sense_file(tmp_path / "held.txt", np.inf)
    assert noise.read_sense(str(tmp_path / "held.txt"), stop) == pytest.approx(FREQ, rel=1e-4)


def test_dying_sensing_run_fails(tmp_path):
    stop = sense_file(tmp_path / "dying.txt", 1e-9)
    with pytest.raises(MeasureError):
        noise.read_sense(str(tmp_path / "dying.txt"), stop)


def test_slowly_dying_sensing_run_fails(tmp_path):
    stop = sense_file(tmp_path / "slow.txt", 1.5e-9, scale=10.0)
    with pytest.raises(MeasureError):
        noise.read_sense(str(tmp_path / "slow.txt"), stop)
    stop = sense_file(tmp_path / "settling.txt", 8e-9, scale=1.5)
    assert noise.read_sense(str(tmp_path / "settling.txt"), stop) == pytest.approx(FREQ, rel=1e-3)


def test_reference_run_below_the_floor_fails():
    time = np.linspace(0, 20e-9, 20001)
    for decay, held in ((np.inf, True), (3e-9, False)):
        amplitude = 0.5 * np.exp(-time / decay)
        wave = {"time": time, "outp": 0.6 + amplitude * np.sin(2 * np.pi * FREQ * time),
                "outn": 0.6 - amplitude * np.sin(2 * np.pi * FREQ * time)}
        if held:
            noise.held_reference(wave, PERIOD)
        else:
            with pytest.raises(MeasureError):
                noise.held_reference(wave, PERIOD)


def test_short_or_garbled_sensing_run_fails(tmp_path):
    stop = sense_file(tmp_path / "held.txt", np.inf)
    with pytest.raises(MeasureError):
        noise.read_sense(str(tmp_path / "held.txt"), 2 * stop)
    (tmp_path / "garbled.txt").write_text("time v(outp) v(outn)\n0 0.6 x\n")
    with pytest.raises(MeasureError):
        noise.read_sense(str(tmp_path / "garbled.txt"), 0.0)


# ladder code and bench deck
def test_ladder_code_follows_the_corner(monkeypatch):
    monkeypatch.setattr(vco_lib, "classc_code", {"tt": 5, "ss": 3}.__getitem__, raising=False)
    assert noise.ladder_code("ss") == 3
    assert noise.ladder_code("tt") == 5


def test_ladder_code_without_a_corner_table_is_the_fixed_code(monkeypatch):
    monkeypatch.delattr(vco_lib, "classc_code", raising=False)
    monkeypatch.setattr(vco_lib, "CLASS_C_CODE", 9)
    assert noise.ladder_code(None) == 9


def test_ladder_code_missing_corner_or_out_of_range_fails(monkeypatch):
    monkeypatch.setattr(vco_lib, "classc_code", {"tt": 16}.__getitem__, raising=False)
    with pytest.raises(MeasureError):
        noise.ladder_code(None)
    with pytest.raises(MeasureError):
        noise.ladder_code("tt")


def deck_lines(code, band):
    setup = {"header": "corner.spice", "netlist": "cells.spice", "vdd": 1.2, "code": code}
    text = noise.tank_deck(setup, band, 0.575, ["op"])
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line and line[0] in "vrxi"}


def test_deck_sets_the_ladder_code_band_and_an_engaged_filter():
    lines = deck_lines(9, 6)
    assert [float(lines[f"vladder{k}"][2]) for k in (3, 2, 1, 0)] == [1.2, 0.0, 0.0, 1.2]
    assert [float(lines[f"vband{k}"][2]) for k in (2, 1, 0)] == [1.2, 1.2, 0.0]
    assert float(lines["vbypass"][2]) == 0.0
    assert lines["xladder"] == ["ladder3", "ladder2", "ladder1", "ladder0", "bypass", "ib_gate", "vgate",
                                "vboost", "vdd", "0", "gate_bias"]
    assert lines["xboost"] == ["ref_clk", "boost_en", "vboost", "vdd", "0", "gate_boost"]
    assert float(lines["vboosten"][2]) == 0.0
    swapped = deck_lines(6, 6)
    assert [float(swapped[f"vladder{k}"][2]) for k in (3, 2, 1, 0)] == [0.0, 1.2, 1.2, 0.0]


def test_deck_biases_the_divider_from_the_bias_cell():
    lines = deck_lines(6, 4)
    assert lines["xbias"] == ["ib_div2", "ib_out", "ib_fb", "ib_gate", "vdd", "0", "bias"]
    assert lines["xdiv"][6] == "ib_div2"
    assert not [name for name, words in lines.items() if name.startswith("i") and "ib_div2" in words]


def case_text(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def ladder_setup(tmp_path, code=10, vdd=1.2):
    """Noise deck setup with a PointBench's equivalent and quiet output stage filled in by hand."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(case_text("vco_stress_netlist.spice") + case_text("gate_split.spice"))
    bench = vco_point.PointBench(tmp_path / "ladder", tmp_path / "corner.spice", netlist, vdd,
                                 echo=lambda line: None)
    quiet = tmp_path / "quiet.spice"
    quiet.write_text(f".subckt gate_bias_output_c{code} bypass vgate vdd vss vbuf\n.ends\n")
    bench.setup["equivalents"][code] = {"vth": 0.8064, "rth": 3110.0, "viref": 0.6986}
    bench.setup["quiet"][code] = quiet
    return {"header": "corner.spice", "netlist": str(netlist), "vdd": vdd, "code": code, "ladder": bench.setup}


def kick_text(setup, kicks=None):
    return noise.kick_deck(setup, 2, 0.575, ["gate1", "gate2"], 1.5e-12, 40e-9, 1.5e-9, "kick.txt", kicks)


def element_lines(text):
    return [line.split() for line in text.splitlines() if line and line[0] in "vrxicbe"]


def test_kick_deck_takes_the_ladder_equivalent_and_the_quiet_stage(tmp_path):
    setup = ladder_setup(tmp_path)
    text = kick_text(setup, (np.array([2e-9, 3e-9]), np.array([20e-15, -20e-15])))
    lines = element_lines(text)
    names = [words[0] for words in lines]
    found = {words[0]: words[1:] for words in lines}
    assert not [words for words in lines if words[0].startswith("x") and words[-1] == "gate_bias"]
    assert "xladder" not in found and len(names) == len(set(names))
    assert f".include {tmp_path / 'quiet.spice'}" in text.splitlines()
    assert found["xgate"] == ["bypass", "vgate", "vdd", "0", "vbuf", "gate_bias_output_c10"]
    assert found["vthev"] == ["thev", "0", "0.8064"] and found["rthev"] == ["thev", "vbuf", "3110"]
    assert found["viref"] == ["ibgate", "0", "0.6986"]
    assert found["xbias"] == ["ib_div2", "ib_out", "ib_fb", "ibgate", "vdd", "0", "bias"]
    assert [float(found[f"vladder{k}"][2]) for k in (3, 2, 1, 0)] == [1.2, 0.0, 1.2, 0.0]
    assert [found[f"rladder{k}"][1] for k in (3, 2, 1, 0)] == ["ladder3", "ladder2", "ladder1", "ladder0"]
    assert float(found["vbypass"][2]) == 0.0 and "iisf" in found
    assert "wrdata kick.txt v(outp) v(outn) v(xvco.gate1) v(xvco.gate2) i(vtank) i(vcore)" in text


def test_kick_deck_follows_the_code_of_its_setup(tmp_path):
    found = {words[0]: words[1:] for words in element_lines(kick_text(ladder_setup(tmp_path, code=7)))}
    assert found["xgate"][-1] == "gate_bias_output_c7"
    assert [float(found[f"vladder{k}"][2]) for k in (3, 2, 1, 0)] == [0.0, 1.2, 1.2, 1.2]


def test_sensing_decks_keep_the_whole_gate_bias(tmp_path):
    setup = ladder_setup(tmp_path)
    text = noise.tank_deck(setup, 2, 0.575, ["op"])
    assert "xladder ladder3 ladder2 ladder1 ladder0 bypass ib_gate vgate vboost vdd 0 gate_bias" in text
    assert "vthev" not in text and "gate_bias_output" not in text


@pytest.mark.parametrize("fault", ["no ladder", "other code", "no quiet stage", "other supply"])
def test_kick_deck_without_its_equivalent_fails(tmp_path, fault):
    setup = ladder_setup(tmp_path)
    if fault == "no ladder":
        del setup["ladder"]
    elif fault == "other code":
        setup["code"] = 9
    elif fault == "no quiet stage":
        del setup["ladder"]["quiet"][10]
    else:
        setup["vdd"] = 1.26
    with pytest.raises(MeasureError):
        kick_text(setup)


def test_kick_runs_without_an_equivalent_fail_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(noise.corner, "run_deck", lambda *args: pytest.fail("a deck ran"))
    setup = {"header": "corner.spice", "netlist": "cells.spice", "vdd": 1.2, "code": 10}
    with pytest.raises(MeasureError):
        noise.kick_runs(str(tmp_path), setup, 2, 0.575, 1 / FREQ, ["gate1", "gate2"], echo=lambda line: None)


def test_ladder_equivalent_asks_the_point_bench_for_its_code(tmp_path, monkeypatch):
    asked = []

    def equivalents(self, codes):
        asked.append(list(codes))
        self.setup["equivalents"][codes[0]] = {"vth": 0.8, "rth": 3e3, "viref": 0.7}

    monkeypatch.setattr(vco_point.PointBench, "equivalents", equivalents)
    setup = ladder_setup(tmp_path)
    ladder = noise.ladder_equivalent(str(tmp_path / "run"), str(tmp_path / "corner.spice"), setup["netlist"],
                                     1.2, 10, echo=lambda line: None)
    assert asked == [[10]] and ladder["equivalents"][10]["vth"] == 0.8
    assert (tmp_path / "run" / "ladder" / vco_point.SPLIT_FILE).is_file()


def test_fm_of_flat_bias_noise_matches_the_closed_form():
    table = np.column_stack([noise.BIAS_OFFSETS, np.full(len(noise.BIAS_OFFSETS), 1e-16)])
    density = noise.fm_density({"gate": 1e8}, {"gate": table}, 1e6)
    assert 10 * np.log10(density / 2) == pytest.approx(10 * np.log10(1e16 * 1e-16 / 1e12 / 2), abs=1e-6)
    assert noise.fm_density({"gate": -1e8}, {"gate": table}, 1e5) == pytest.approx(100 * density)


def test_fm_adds_to_the_isf_part():
    white = 2 * (2 * np.pi * 1e6) ** 2 * 1e-13
    alone = noise.phase_noise_dbc(white, 0.0, 1e6)
    assert alone == pytest.approx(-130.0, abs=1e-9)
    assert noise.phase_noise_dbc(white, 0.0, 1e6, 2e-13) == pytest.approx(10 * np.log10(2e-13), abs=1e-9)


def test_fm_outside_the_noise_table_fails():
    table = np.column_stack([noise.BIAS_OFFSETS, np.full(len(noise.BIAS_OFFSETS), 1e-16)])
    with pytest.raises(MeasureError):
        noise.fm_density({"gate": 1e8}, {"gate": table}, 1e9)


def test_bias_noise_log_read():
    with open(os.path.join(CASES, "vco_noise_bias.log")) as f:
        text = f.read()
    tables = noise.parse_noise_tables(text, ["gate", "var"])
    assert np.allclose(tables["gate"][:, 0], noise.BIAS_OFFSETS)
    assert np.all(tables["var"][:, 1] > 0)
    assert noise.parse_op(text, ["vgate"])["vgate"] > 0


def test_garbled_bias_noise_log_fails():
    with open(os.path.join(CASES, "vco_noise_bias_garbled.log")) as f:
        with pytest.raises(MeasureError):
            noise.parse_noise_tables(f.read(), ["gate", "var"])
    with open(os.path.join(CASES, "vco_noise_bias.log")) as f:
        with pytest.raises(MeasureError):
            noise.parse_op(f.read(), ["xvco.missing"])


# band walk
def walk(freqs):
    visited = []

    def measure(band):
        visited.append(band)
        return freqs(band)

    band, _ = noise.find_band(measure, echo=lambda message: None)
    return band, visited


def test_walk_down_in_frequency_picks_the_nearer_band():
    assert walk(lambda band: 3.58e9 - 60e6 * band) == (5, [4, 5])


def test_walk_up_in_frequency_picks_the_nearer_band():
    assert walk(lambda band: 3.50e9 - 60e6 * band) == (3, [4, 3])


def test_walk_keeps_the_start_when_it_is_nearest():
    assert walk(lambda band: 3.55e9 - 62e6 * band) == (4, [4, 5])


def test_walk_stops_at_the_last_band():
    assert walk(lambda band: 4.0e9 - 10e6 * band) == (7, [4, 5, 6, 7])


def test_walk_with_a_failed_band_fails():
    with pytest.raises(MeasureError):
        walk(lambda band: float("nan") if band == 5 else 3.58e9 - 60e6 * band)
