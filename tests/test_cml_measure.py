"""CML check measures"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches/checks"))

import measure  # noqa: E402
import run  # noqa: E402


def square(frequency, high_share, stop, edge=20e-12, step=1e-12):
    """Trapezoid clock from 0 to 1.2 V with a known duty cycle."""
    time = np.arange(0.0, stop, step)
    phase = (time * frequency) % 1.0
    period = 1.0 / frequency
    ramp = edge / period
    level = np.clip(phase / ramp, 0, 1) * (phase < high_share)
    level = np.where((phase >= high_share) & (phase < high_share + ramp), 1 - (phase - high_share) / ramp, level)
    return time, 1.2 * level


# Duty and edges

def test_duty_of_known_clock():
    time, signal = square(1.6e9, 0.30, 10e-9)
    print("duty: 30% clock")
    assert measure.duty(time, signal, 0.6) == pytest.approx(30.0, abs=0.2)


def test_duty_inverted_clock_swaps_edges():
    time, signal = square(1.6e9, 0.30, 10e-9)
    print("duty: inverted 30% clock")
    assert measure.duty(time, 1.2 - signal, 0.6) == pytest.approx(70.0, abs=0.2)


def test_duty_rejects_extra_edge():
    time, signal = square(1.6e9, 0.5, 10e-9)
    glitch = (time > 3.0e-9) & (time < 3.02e-9)
    signal = np.where(glitch, 1.2 - signal, signal)
    with pytest.raises(measure.MeasureError):
        measure.duty(time, signal, 0.6)


def test_duty_needs_cycles():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.duty(time, np.zeros_like(time), 0.6)


# Division

def test_division_by_two_is_clean():
    time, signal = square(1.65e9, 0.5, 12e-9)
    assert measure.division_error(time, signal, 0.6, 3.3e9, 2) < 1e-3


def test_division_catches_factor_of_two():
    time, signal = square(3.3e9, 0.5, 12e-9)
    print("division: output at the input rate")
    assert measure.division_error(time, signal, 0.6, 3.3e9, 2) == pytest.approx(0.5, abs=0.01)


def test_division_worst_period_in_either_place():
    time, signal = square(1.65e9, 0.5, 12e-9)
    for slip_start in (1.0e-9, 10.0e-9):
        slipped = np.where((time > slip_start) & (time < slip_start + 0.7e-9), 0.0, signal)
        assert measure.division_error(time, slipped, 0.6, 3.3e9, 2) > 0.4


# Power

def test_power_sign_and_scale():
    time = np.linspace(0, 1e-9, 11)
    drawn = -1e-3 * np.ones_like(time)
    assert measure.mean_power(time, drawn, 1.2) == pytest.approx(1.2e-3)
    assert measure.mean_power(time, -drawn, 1.2) == pytest.approx(-1.2e-3)


def test_power_window():
    time = np.linspace(0, 2e-9, 201)
    current = np.where(time < 1e-9, -4e-3, -1e-3)
    assert measure.mean_power(time, current, 1.0, start=1e-9) == pytest.approx(1e-3, rel=0.02)


# Input load

def test_input_load_recovers_rc():
    frequency, capacitance, resistance, source_resistance = 3.3e9, 25e-15, 40e3, 100.0
    time = np.arange(0, 3e-9, 1e-13)
    node = 1.2 + 0.6 * np.sin(2 * math.pi * frequency * time)
    current = capacitance * np.gradient(node, time) + (node - 1.2) / resistance
    source = node + current * source_resistance
    found_c, found_r = measure.input_load(time, node, source, source_resistance, frequency, 0.5e-9)
    assert found_c == pytest.approx(capacitance, rel=0.02)
    assert found_r == pytest.approx(resistance, rel=0.05)


# Settling

def test_settle_time_of_exponential():
    time = np.linspace(0, 5e-6, 5001)
    current = 50e-6 * (1 - np.exp(-time / 0.2e-6))
    assert measure.settle_time(time, current, 0.02) == pytest.approx(0.2e-6 * math.log(50), rel=0.02)


def test_settle_time_refuses_unsettled():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 1e-6 + time, 0.02)


# Terminal stress

def device_waves(gate_peak):
    """Follower-like device: drain at 1.2 V, gate swinging around 0.9 V, source at 0.3 V."""
    time = np.linspace(0, 2e-9, 2001)
    gate = 0.9 + gate_peak * np.sin(2 * math.pi * 3.3e9 * time)
    return {"d": np.full_like(time, 1.2), "g": gate, "s": np.full_like(time, 0.3), "b": np.zeros_like(time)}


def test_stress_of_known_device():
    stress = measure.terminal_stress(device_waves(0.6))
    print(f"stress: {stress}")
    assert stress["gs"] == pytest.approx(1.2, abs=1e-3)
    assert stress["gd"] == pytest.approx(0.9, abs=1e-3)
    assert stress["ds"] == pytest.approx(0.9, abs=1e-9)
    assert stress["gb"] == pytest.approx(1.5, abs=1e-3)
    assert stress["db"] == pytest.approx(1.2, abs=1e-9)
    assert stress["sb"] == pytest.approx(0.3, abs=1e-9)


def test_stress_takes_magnitude_of_either_sign():
    waves = device_waves(0.6)
    swapped = {"d": waves["s"], "g": waves["g"], "s": waves["d"], "b": waves["b"]}
    stress = measure.terminal_stress(swapped)
    assert stress["gs"] == pytest.approx(0.9, abs=1e-3)
    assert stress["gd"] == pytest.approx(1.2, abs=1e-3)
    assert stress["ds"] == pytest.approx(0.9, abs=1e-9)


@pytest.mark.parametrize("burst_at", [100, 1800])
def test_stress_finds_peak_early_or_late(burst_at):
    waves = device_waves(0.2)
    waves["g"] = waves["g"].copy()
    waves["g"][burst_at] = 1.75
    assert measure.terminal_stress(waves)["gb"] == pytest.approx(1.75)


def test_stress_ignores_samples_before_start():
    waves = device_waves(0.2)
    waves["g"] = waves["g"].copy()
    waves["g"][10] = 1.75
    assert measure.terminal_stress(waves, 50)["gb"] == pytest.approx(1.1, abs=1e-3)


def test_stress_refuses_missing_terminal():
    waves = device_waves(0.6)
    del waves["b"]
    with pytest.raises(measure.MeasureError):
        measure.terminal_stress(waves)


def test_stress_refuses_nan_and_unequal_lengths():
    waves = device_waves(0.6)
    waves["s"] = waves["s"].copy()
    waves["s"][5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.terminal_stress(waves)
    waves = device_waves(0.6)
    waves["d"] = waves["d"][:-1]
    with pytest.raises(measure.MeasureError):
        measure.terminal_stress(waves)


# Detector trip

def test_trip_of_straight_line():
    amplitudes = [0.6, 0.7, 0.8, 0.9, 1.0]
    differences = [100.0 * (amplitude - 0.83) for amplitude in amplitudes]
    print("trip: line through 0.83 V")
    assert measure.trip_amplitude(amplitudes, differences) == pytest.approx(0.83, abs=1e-9)


def test_trip_in_either_order():
    amplitudes = [1.0, 0.6, 0.9, 0.7, 0.8]
    differences = [100.0 * (amplitude - 0.74) for amplitude in amplitudes]
    assert measure.trip_amplitude(amplitudes, differences) == pytest.approx(0.74, abs=1e-9)


def test_trip_takes_first_rise():
    amplitudes = [0.5, 0.6, 0.7, 0.8, 0.9]
    differences = [-20.0, 10.0, -5.0, 20.0, 30.0]
    assert measure.trip_amplitude(amplitudes, differences) == pytest.approx(0.5 + 0.1 * 20 / 30)


def test_trip_refuses_falling_difference():
    amplitudes = [0.6, 0.8, 1.0]
    with pytest.raises(measure.MeasureError):
        measure.trip_amplitude(amplitudes, [20.0, 0.5, -20.0])


def test_trip_refuses_no_crossing_and_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.trip_amplitude([0.6, 0.8, 1.0], [-30.0, -20.0, -10.0])
    with pytest.raises(measure.MeasureError):
        measure.trip_amplitude([0.6, 0.8, 1.0], [-30.0, float("nan"), 10.0])
    with pytest.raises(measure.MeasureError):
        measure.trip_amplitude([0.6, 0.8], [-30.0, 0.0, 10.0])


# Deck header and bias instance

def test_header_sets_corner():
    text = run.header("ff_hot_low")
    assert "cornerMOSlv.lib mos_ff" in text
    assert "cornerMOShv.lib mos_ff" in text
    assert "res_bcs" in text
    assert ".temp 125" in text
    assert ".param vdd=1.14" in text


def test_bias_instance_follows_ports(tmp_path):
    netlist = tmp_path / "bias.spice"
    netlist.write_text(".subckt bias ib_div2 ib_out ib_fb ib_gate vdd vss\n.ends\n")
    text = run.bias_instance("vdd_bias", netlist)
    print(f"bias instance: {text!r}")
    assert text.splitlines()[0] == "xbias ib_div2 ib_out ib_fb ib_gate vdd_bias 0 bias"
    assert "cgate ib_gate 0 25f" in text
    netlist.write_text(".subckt bias ib_div2 ib_out ib_fb vdd vss\n.ends\n")
    assert run.bias_instance("vdd_bias", netlist) == "xbias ib_div2 ib_out ib_fb vdd_bias 0 bias"


def test_bias_instance_refuses_unknown_or_missing(tmp_path):
    netlist = tmp_path / "bias.spice"
    netlist.write_text(".subckt bias ib_div2 ib_spare vdd vss\n.ends\n")
    with pytest.raises(run.CheckError):
        run.bias_instance("vdd_bias", netlist)
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(run.CheckError):
        run.bias_instance("vdd_bias", netlist)


# Files

def test_read_good_file():
    time, wave = measure.read_wrdata(CASES / "cml_wrdata_sine.txt", ["v", "i"])
    assert len(time) == 201
    rises = measure.crossings(time, wave["v"], 0.3, "rise")
    assert np.diff(rises) == pytest.approx([1e-9], rel=1e-3)
    assert measure.mean_power(time, wave["i"], 1.2) == pytest.approx(1.2e-3)


def test_read_wrong_vector_count():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "cml_wrdata_sine.txt", ["v", "i", "extra"])


def test_read_garbled_file():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "cml_wrdata_garbled.txt", ["v", "i"])


def test_read_missing_file():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "cml_wrdata_absent.txt", ["v", "i"])


# Worst-case summary

def figures_with(duties, powers, gate_stresses=(1.0,)):
    figures = {"ramp1000ns.bias_mw": 0.2}
    for tag in ("ramp1000ns", "ramp10ns"):
        for port in ("div2", "out", "fb"):
            figures[f"{tag}.{port}_ua"] = 50.0
            figures[f"{tag}.{port}_settle_us"] = 0.3
    index = 0
    for frequency in run.DIVIDE_GHZ:
        for amplitude in run.AMPLITUDES:
            tag = f"f{frequency:g}g_a{amplitude:g}v"
            figures.update({f"{tag}.div_error": 0.0, f"{tag}.cin_ff": 25.0, f"{tag}.rin_kohm": 40.0,
                            f"{tag}.div2_mw": powers[index % len(powers)], f"{tag}.out_mw": 1.0,
                            f"{tag}.fb_mw": 1.0, f"{tag}.bias_mw": 0.2,
                            f"{tag}.out_duty": duties[index % len(duties)], f"{tag}.fb_duty": 50.0})
            for pair in measure.TERMINAL_PAIRS:
                figures[f"{tag}.stress_{pair}"] = 1.0
            figures[f"{tag}.stress_gb"] = gate_stresses[index % len(gate_stresses)]
            index += 1
    for amplitude in run.DETECTOR_AMPLITUDES:
        tag = f"detector_a{amplitude:g}v"
        figures.update({f"{tag}.cin_ff": 5.0, f"{tag}.detector_uw": 50.0})
        for pair in measure.TERMINAL_PAIRS:
            figures[f"{tag}.stress_{pair}"] = 1.0
    figures["detector_trip_v"] = 0.8
    return figures


@pytest.mark.parametrize("duties, powers", [((48.0, 53.0), (1.7, 2.1)), ((53.0, 48.0), (2.1, 1.7))])
def test_summary_picks_worst_in_either_order(duties, powers):
    summary = run.summarize("tt", figures_with(duties, powers))
    assert summary["out_duty_min"] == 48.0
    assert summary["out_duty_max"] == 53.0
    assert summary["div2_mw_max"] == 2.1


@pytest.mark.parametrize("gate_stresses", [(1.2, 1.3, 1.0, 1.6), (1.6, 1.0, 1.3, 1.2)])
def test_summary_picks_largest_stress_in_either_order(gate_stresses):
    summary = run.summarize("tt", figures_with((50.0,), (2.0,), gate_stresses))
    worst = max(summary[f"div2_gb_v_at_{amplitude:g}v"] for amplitude in run.AMPLITUDES)
    print(f"summary: largest gate-bulk voltage {worst} V")
    assert worst == 1.6
