#!/usr/bin/env python3
"""CML divider, buffer, bias and detector checks"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"

# MOS corner, passive corner, supply, temperature
CORNERS = {
    "tt": ("tt", "typ", 1.20, 27),
    "ss": ("ss", "wcs", 1.14, 125),
    "ff": ("ff", "bcs", 1.26, -40),
    "ss_cold": ("ss", "wcs", 1.14, -40),
    "ff_hot_low": ("ff", "bcs", 1.14, 125),
    "ss_bcs": ("ss", "bcs", 1.14, 125),
    "ff_wcs": ("ff", "wcs", 1.26, -40),
    "tt_cold": ("tt", "typ", 1.26, -40),
    "tt_hot": ("tt", "typ", 1.14, 125),
}

NETLISTS = [
    ROOT / "build/spice/bias.spice",
    ROOT / "build/spice/div2.spice",
    ROOT / "build/spice/cml2cmos.spice",
]
DETECTOR_NETLISTS = [
    ROOT / "build/spice/peak_det.spice",
    ROOT / "build/spice/comparator.spice",
]

CLOCK_NODES = ["clkp", "clkn", "tail_m", "tail_s", "track_m", "hold_m", "track_s", "hold_s"]
CHAIN_VECTORS = (["tankp", "inp", "ip", "in", "qp", "qn", "clk_out", "fb_in", "idiv", "iout", "ifb", "ibias"]
                 + CLOCK_NODES)
BIAS_VECTORS = ["div2", "out", "fb", "ibias", "vdd"]
DETECTOR_VECTORS = ["tankp", "outp", "outn", "gp", "gn", "vpk", "vref", "amp_ok", "idd"]

# Clock devices of the divider as drain, gate, source
CLOCK_DEVICES = {
    "Mmc1": ("track_m", "clkp", "tail_m"),
    "Mmc2": ("hold_m", "clkn", "tail_m"),
    "Msc1": ("track_s", "clkn", "tail_s"),
    "Msc2": ("hold_s", "clkp", "tail_s"),
}

# Input frequencies in GHz: the VCO span with band edges, the buffer band and a range sweep
DIVIDE_GHZ = [2.8, 3.2, 3.58, 3.8]
DUTY_GHZ = [3.2, 3.58]
RANGE_GHZ = [0.5, 1.0, 1.5, 2.0, 2.4, 4.4, 5.0, 6.0, 7.0, 8.5, 10.0]

# Differential peak amplitudes of the tank: smallest class-C swing and the ff start-up swing
AMPLITUDES = [1.0, 2.7]
DETECTOR_GHZ = 3.3
DETECTOR_AMPLITUDES = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 2.7]
DETECTOR_STOP = 150e-9

LIMITS = {"div2_mw": 4.0, "buffer_mw": 2.0, "bias_mw": 0.3, "duty_low": 45.0, "duty_high": 55.0,
          "division": 0.02, "settle_us": 2.0, "stress_v": 1.65, "offset_mv": 10.0}


class CheckError(Exception):
    pass


def header(corner):
    mos, passive, vdd, temp = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{mos}",
        f".lib {MODELS}/cornerMOShv.lib mos_{mos}",
        f".lib {MODELS}/cornerRES.lib res_{passive}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive}",
        f".lib {MODELS}/cornerHBT.lib hbt_{passive}",
        f".lib {MODELS}/cornerDIO.lib dio_{mos}",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


def bias_instance(supply, netlist=NETLISTS[0]):
    """Instance line of the bias cell, whichever outputs its netlist has."""
    ports = None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "bias":
            ports = words[2:]
    if ports is None:
        raise CheckError(f"{netlist}: no bias subcircuit")
    nodes = {"ib_div2": "ib_div2", "ib_out": "ib_out", "ib_fb": "ib_fb", "ib_gate": "ib_gate",
             "vdd": supply, "vss": "0"}
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise CheckError(f"{netlist}: unknown bias ports {unknown}")
    lines = ["xbias " + " ".join(nodes[port] for port in ports) + " bias"]

    # Load the gate bias output like its ladder input
    if "ib_gate" in ports:
        lines.append("cgate ib_gate 0 25f")
    return "\n".join(lines)


def write_deck(template, path, values):
    text = (HERE / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z]+@", text)
    if leftover:
        raise CheckError(f"{template}: unfilled {leftover}")
    path.write_text(text)


def simulate(deck, output, vectors):
    """Run one deck and return its waveforms."""
    if output.exists():
        output.unlink()
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT, timeout=1800)
    problems = [line.strip() for line in log.read_text().splitlines()
                if line.lstrip().lower().startswith("error") or "aborted" in line or "singular" in line.lower()]
    if result.returncode != 0 or problems:
        raise CheckError(f"{deck.name}: ngspice exit {result.returncode}, {problems[:3]}")
    return measure.read_wrdata(output, vectors)


def run_chain(folder, corner, frequency_ghz, amplitude):
    vdd = CORNERS[corner][2]
    frequency = frequency_ghz * 1e9
    start = 6e-9
    name = f"chain_{frequency_ghz:g}g_{amplitude:g}v"
    deck = folder / f"{name}.spice"
    output = folder / f"{name}.txt"
    includes = "\n".join(f".include {path}" for path in NETLISTS)
    write_deck("chain.spice", deck, {
        "HEADER": header(corner), "NETLISTS": includes, "BIAS": bias_instance("vdd_bias"),
        "FIN": f"{frequency:g}", "AMP": amplitude,
        "STEP": f"{1 / frequency / 50:.4g}", "STOP": f"{start + 48 / frequency:.4g}", "OUT": output.name})
    time, wave = simulate(deck, output, CHAIN_VECTORS)

    result = {}
    differential_i = wave["ip"] - wave["in"]
    differential_q = wave["qp"] - wave["qn"]
    try:
        result["div_error"] = max(measure.division_error(time, differential_i, 0.0, frequency, 2, start),
                                  measure.division_error(time, differential_q, 0.0, frequency, 2, start))
    except measure.MeasureError:
        result["div_error"] = float("inf")
    result["div2_mw"] = 1e3 * measure.mean_power(time, wave["idiv"], vdd, start)
    result["bias_mw"] = 1e3 * measure.mean_power(time, wave["ibias"], vdd, start)
    capacitance, resistance = measure.input_load(time, wave["inp"], wave["tankp"], 100.0, frequency, start)
    result["cin_ff"] = capacitance * 1e15
    result["rin_kohm"] = resistance / 1e3

    # Take the largest terminal voltages of the clock devices
    first = int(np.searchsorted(time, start))
    for drain, gate, source in CLOCK_DEVICES.values():
        terminals = {"d": wave[drain], "g": wave[gate], "s": wave[source], "b": np.zeros_like(time)}
        for pair, value in measure.terminal_stress(terminals, first).items():
            result[f"stress_{pair}"] = max(result.get(f"stress_{pair}", 0.0), value)
    for buffer, node, current in (("out", "clk_out", "iout"), ("fb", "fb_in", "ifb")):
        try:
            result[f"{buffer}_error"] = measure.division_error(time, wave[node], vdd / 2, frequency, 2, start)
            result[f"{buffer}_duty"] = measure.duty(time, wave[node], vdd / 2, start)
        except measure.MeasureError:
            result[f"{buffer}_error"] = float("inf")
            result[f"{buffer}_duty"] = float("nan")
        result[f"{buffer}_mw"] = 1e3 * measure.mean_power(time, wave[current], vdd, start)
    return result


def run_detector(folder, corner, amplitude):
    vdd = CORNERS[corner][2]
    frequency = DETECTOR_GHZ * 1e9
    name = f"detector_{amplitude:g}v"
    deck = folder / f"{name}.spice"
    output = folder / f"{name}.txt"
    includes = "\n".join(f".include {path}" for path in DETECTOR_NETLISTS)
    write_deck("detector.spice", deck, {
        "HEADER": header(corner), "NETLISTS": includes, "FIN": f"{frequency:g}", "AMP": amplitude,
        "STEP": f"{1 / frequency / 40:.4g}", "STOP": f"{DETECTOR_STOP:g}", "OUT": output.name})
    time, wave = simulate(deck, output, DETECTOR_VECTORS)

    # Read the held outputs over the last two comparator clocks
    late = time >= DETECTOR_STOP - 16e-9
    result = {"difference_mv": 1e3 * float(np.mean(wave["vpk"][late] - wave["vref"][late])),
              "vref": float(np.mean(wave["vref"][late])),
              "amp_ok": float(wave["amp_ok"][-1] > vdd / 2),
              "detector_uw": 1e6 * measure.mean_power(time, wave["idd"], vdd, 20e-9)}
    capacitance, _ = measure.input_load(time, wave["outp"], wave["tankp"], 100.0, frequency, 20e-9)
    result["cin_ff"] = capacitance * 1e15

    # Take the largest terminal voltages of the followers
    first = int(np.searchsorted(time, 20e-9))
    for gate in ("gp", "gn"):
        terminals = {"d": np.full_like(time, vdd), "g": wave[gate], "s": wave["vpk"], "b": np.zeros_like(time)}
        for pair, value in measure.terminal_stress(terminals, first).items():
            result[f"stress_{pair}"] = max(result.get(f"stress_{pair}", 0.0), value)
    return result


def run_bias(folder, corner, ramp):
    vdd = CORNERS[corner][2]
    stop = 3e-6
    name = f"bias_{ramp * 1e9:g}ns"
    deck = folder / f"{name}.spice"
    output = folder / f"{name}.txt"
    includes = "\n".join(f".include {path}" for path in NETLISTS[:3])
    write_deck("bias.spice", deck, {"HEADER": header(corner), "NETLISTS": includes, "BIAS": bias_instance("vdd_bias"),
                                    "RAMP": f"{ramp:g}",
                                    "STOP": f"{stop:g}", "OUT": output.name})
    time, wave = simulate(deck, output, BIAS_VECTORS)

    result = {}
    late = stop - 200e-9
    for port in ("div2", "out", "fb"):
        current = wave[port]
        result[f"{port}_ua"] = 1e6 * float(current[time >= late].mean())
        result[f"{port}_settle_us"] = 1e6 * (measure.settle_time(time, current, 0.02) - ramp)
    result["bias_mw"] = 1e3 * measure.mean_power(time, wave["ibias"], vdd, late)
    return result


def check_corner(corner, folder, quick):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    figures, failures = {}, []

    # Power up the bias into its consumers
    for ramp in (1e-6, 10e-9):
        bias = run_bias(folder, corner, ramp)
        tag = f"ramp{ramp * 1e9:g}ns"
        print(f"{corner}: bias power-up over {ramp * 1e9:g} ns done")
        for key, value in bias.items():
            figures[f"{tag}.{key}"] = value
        if max(bias[f"{port}_settle_us"] for port in ("div2", "out", "fb")) > LIMITS["settle_us"]:
            failures.append(f"bias does not settle within {LIMITS['settle_us']} us after a {tag}")
        if bias["bias_mw"] > LIMITS["bias_mw"]:
            failures.append(f"bias power {bias['bias_mw']:.3f} mW")

    # Divide across the VCO span and measure duty and power
    runs = [(frequency, amplitude) for amplitude in AMPLITUDES for frequency in DIVIDE_GHZ]
    if not quick:
        runs += [(frequency, AMPLITUDES[0]) for frequency in RANGE_GHZ]
    for frequency, amplitude in runs:
        chain = run_chain(folder, corner, frequency, amplitude)
        tag = f"f{frequency:g}g_a{amplitude:g}v"
        divides = chain["div_error"] <= LIMITS["division"]
        print(f"{corner}: {frequency:g} GHz at {amplitude:g} V differential peak "
              f"{'divides' if divides else 'fails to divide'}")
        for key, value in chain.items():
            figures[f"{tag}.{key}"] = value
        if frequency not in DIVIDE_GHZ:
            continue
        if not divides:
            failures.append(f"div2 fails at {frequency:g} GHz, {amplitude:g} V differential peak")
        stress = max(chain[f"stress_{pair}"] for pair in measure.TERMINAL_PAIRS)
        if stress > LIMITS["stress_v"]:
            failures.append(f"div2 clock device sees {stress:.3f} V at {frequency:g} GHz, {amplitude:g} V")
        if chain["div2_mw"] > LIMITS["div2_mw"]:
            failures.append(f"div2 power {chain['div2_mw']:.2f} mW at {frequency:g} GHz")
        for buffer in ("out", "fb"):
            if chain[f"{buffer}_error"] > LIMITS["division"]:
                failures.append(f"{buffer} buffer loses edges at {frequency:g} GHz, {amplitude:g} V")
            if chain[f"{buffer}_mw"] > LIMITS["buffer_mw"]:
                failures.append(f"{buffer} buffer power {chain[f'{buffer}_mw']:.2f} mW at {frequency:g} GHz")
            duty = chain[f"{buffer}_duty"]
            if frequency in DUTY_GHZ and not LIMITS["duty_low"] <= duty <= LIMITS["duty_high"]:
                failures.append(f"{buffer} buffer duty {duty:.2f}% at {frequency:g} GHz, {amplitude:g} V")

    # Sweep the detector amplitude and find its trip
    differences = []
    for amplitude in DETECTOR_AMPLITUDES:
        detector = run_detector(folder, corner, amplitude)
        tag = f"detector_a{amplitude:g}v"
        print(f"{corner}: detector at {amplitude:g} V differential peak, vpk - vref "
              f"{detector['difference_mv']:.1f} mV, amp_ok {int(detector['amp_ok'])}")
        for key, value in detector.items():
            figures[f"{tag}.{key}"] = value
        differences.append(detector["difference_mv"])
        if abs(detector["difference_mv"]) > LIMITS["offset_mv"] and detector["amp_ok"] != (detector["difference_mv"] > 0):
            failures.append(f"comparator disagrees with vpk - vref of {detector['difference_mv']:.1f} mV")
        stress = max(detector[f"stress_{pair}"] for pair in measure.TERMINAL_PAIRS)
        if stress > LIMITS["stress_v"]:
            failures.append(f"detector follower sees {stress:.3f} V at {amplitude:g} V")
    figures["detector_trip_v"] = measure.trip_amplitude(DETECTOR_AMPLITUDES, differences)

    # Find the contiguous divided range around the VCO span
    if not quick:
        passing = sorted(frequency for frequency, amplitude in runs
                         if amplitude == AMPLITUDES[0]
                         and figures[f"f{frequency:g}g_a{amplitude:g}v.div_error"] <= LIMITS["division"])
        span = sorted(set(DIVIDE_GHZ + RANGE_GHZ))
        low = high = 3.2
        while span.index(low) > 0 and span[span.index(low) - 1] in passing:
            low = span[span.index(low) - 1]
        while span.index(high) < len(span) - 1 and span[span.index(high) + 1] in passing:
            high = span[span.index(high) + 1]
        if 3.2 in passing:
            figures["range_low_ghz"] = low
            figures["range_high_ghz"] = high
    return figures, failures


def summarize(corner, figures):
    """Worst cases of one corner, in the form the datasheet quotes."""
    span = [f"f{frequency:g}g_a{amplitude:g}v" for frequency in DIVIDE_GHZ for amplitude in AMPLITUDES]
    pick = {
        "div2_mw_max": max(figures[f"{tag}.div2_mw"] for tag in span),
        "out_mw_max": max(figures[f"{tag}.out_mw"] for tag in span),
        "fb_mw_max": max(figures[f"{tag}.fb_mw"] for tag in span),
        "bias_mw": figures["ramp1000ns.bias_mw"],
        "div_error_max": max(figures[f"{tag}.div_error"] for tag in span),
        "cin_ff_max": max(figures[f"{tag}.cin_ff"] for tag in span),
        "rin_kohm_min": min(figures[f"{tag}.rin_kohm"] for tag in span),
    }
    for buffer in ("out", "fb"):
        duties = [figures[f"f{frequency:g}g_a{amplitude:g}v.{buffer}_duty"]
                  for frequency in DUTY_GHZ for amplitude in AMPLITUDES]
        pick[f"{buffer}_duty_min"] = min(duties)
        pick[f"{buffer}_duty_max"] = max(duties)
    for port in ("div2", "out", "fb"):
        pick[f"ib_{port}_ua"] = figures[f"ramp1000ns.{port}_ua"]
    pick["bias_settle_us"] = max(figures[f"{tag}.{port}_settle_us"] for tag in ("ramp1000ns", "ramp10ns")
                                 for port in ("div2", "out", "fb"))
    for amplitude in AMPLITUDES:
        tags = [f"f{frequency:g}g_a{amplitude:g}v" for frequency in DIVIDE_GHZ]
        for pair in ("gs", "gd", "ds", "gb"):
            pick[f"div2_{pair}_v_at_{amplitude:g}v"] = max(figures[f"{tag}.stress_{pair}"] for tag in tags)
        detector = f"detector_a{amplitude:g}v"
        for pair in ("gs", "gd", "ds", "gb"):
            pick[f"detector_{pair}_v_at_{amplitude:g}v"] = figures[f"{detector}.stress_{pair}"]
    pick["detector_trip_v"] = figures["detector_trip_v"]
    pick["detector_cin_ff"] = max(figures[f"detector_a{amplitude:g}v.cin_ff"] for amplitude in DETECTOR_AMPLITUDES
                                  if amplitude >= 0.8)
    pick["detector_uw"] = max(figures[f"detector_a{amplitude:g}v.detector_uw"] for amplitude in DETECTOR_AMPLITUDES)
    for key in ("range_low_ghz", "range_high_ghz"):
        if key in figures:
            pick[key] = figures[key]
    return pick


def main():
    parser = argparse.ArgumentParser(description="Checks of div2, cml2cmos, bias and peak_det")
    parser.add_argument("corners", nargs="*", help=f"any of {', '.join(sorted(CORNERS))}, by default tt, ss and ff")
    parser.add_argument("--out", default=str(ROOT / "build/work/cml/checks"))
    parser.add_argument("--quick", action="store_true", help="skip the range sweep")
    arguments = parser.parse_args()
    unknown = [corner for corner in arguments.corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corners {unknown}")

    missing = [str(path) for path in NETLISTS if not path.exists()]
    if missing:
        print(f"missing netlists (run make netlist): {missing}")
        return 2

    status = 0
    for corner in arguments.corners or ["tt", "ss", "ff"]:
        try:
            figures, failures = check_corner(corner, Path(arguments.out) / corner, arguments.quick)
            summary = summarize(corner, figures)
        except (CheckError, measure.MeasureError, subprocess.TimeoutExpired) as error:
            print(f"{corner}: check could not run: {error}")
            status = 1
            continue
        for key, value in summary.items():
            print(f"{corner}.{key} = {value:.4g}")
        for failure in failures:
            print(f"{corner}: FAIL {failure}")
        if failures:
            status = 1
        else:
            print(f"{corner}: all checks pass")
    return status


if __name__ == "__main__":
    sys.exit(main())
