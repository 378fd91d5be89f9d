#!/usr/bin/env python3
"""Boost rail check"""

import argparse
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
import run

ROOT = run.ROOT
NETLIST = ROOT / "build/spice/gate_boost.spice"
STDCELLS = run.KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BOOST_CORNERS = list(run.CORNERS)

# bench
CLOCK_PERIOD = 8e-9
EDGE = 50e-12
EN_RISE = 50e-9
STOP = 500e-9
LOAD_UA = 10.0
LOAD_PF = 0.5

# Keep the step limit off the divisors of the clock's half period. At 20 ps
# ngspice stopped on some clock edges with "timestep too small", and 6 ps gives
# the figures of 12 ps within 0.5%.
STEP_LIMIT = 12e-12

# windows
SETTLED_WINDOW = 100e-9
SETTLE_DRIFT_V = 0.01
OFF_WINDOW = (20e-9, EN_RISE)
RISE_SHARE = 0.9

LIMITS = {"rise_ns": 250.0, "level_low_v": 1.8, "level_high_v": 2.4, "power_mw": 0.2, "stress_thick_v": 3.0,
          "stress_thin_v": 1.6, "off_error_mv": 10.0, "off_clock_mv": 50.0}

THICK = {"sg13_hv_nmos", "sg13_hv_pmos"}
THIN = {"sg13_lv_nmos", "sg13_lv_pmos"}
PASSIVE = {"cap_cmim", "rhigh", "rppd", "rsil"}

# Gate-bulk is held with the oxide pairs because the thick-oxide cards rate it at 3.0 V too.
THICK_PAIRS = ("gs", "gd", "ds", "gb")
JUNCTION_PAIRS = ("db", "sb")
THIN_PAIRS = tuple(measure.TERMINAL_PAIRS)

BENCH_PORTS = {"clk": "clk", "en": "en", "vboost": "vboost", "vdd": "vdd", "vss": "0"}
# The gated node is left out because clk couples some 80 mV into it through the NAND.
CLOCK_NODES = ("phase1", "phase2")


# Netlist reading

def subcircuits(text):
    """Subcircuits of a SPICE text, each as its ports and its element lines split into words."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise run.CheckError("continuation line before any element")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    cells, current = {}, None
    for line in joined:
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 3:
                raise run.CheckError(f"bad subcircuit line: {line}")
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise run.CheckError(".ends without .subckt")
            current = None
        elif current is not None:
            cells[current][1].append(words)
    if current is not None:
        raise run.CheckError(f"subcircuit {current} is not closed")
    return cells


def flatten(cells, cell, path, nodes):
    """MOS devices below one instance, with their terminals as ngspice node names."""
    if cell not in cells:
        raise run.CheckError(f"no subcircuit {cell}")
    ports, elements = cells[cell]
    if len(ports) != len(nodes):
        raise run.CheckError(f"{path}: {len(nodes)} nodes for {len(ports)} ports of {cell}")
    local = dict(zip(ports, nodes))

    def node(name):
        return "0" if name in ("0", "gnd") else local.get(name, f"{path}.{name}")

    devices = []
    for words in elements:
        if not words[0].startswith("x"):
            continue
        plain = [word for word in words if "=" not in word]
        model, terminals = plain[-1], plain[1:-1]
        name = f"{path}.{plain[0]}"
        if model in THICK or model in THIN:
            if len(terminals) != 4:
                raise run.CheckError(f"{name}: {len(terminals)} terminals on a MOS device")
            devices.append({"name": name, "model": model,
                            **{key: node(terminal) for key, terminal in zip("dgsb", terminals)}})
        elif model in cells:
            devices += flatten(cells, model, name, [node(terminal) for terminal in terminals])
        elif model not in PASSIVE:
            raise run.CheckError(f"{name}: unknown subcircuit {model}")
    return devices


def boost_devices(netlist_text, stdcell_text):
    """Every MOS device of the cell as the bench instance xboost sees it."""
    cells = subcircuits(stdcell_text)
    cells.update(subcircuits(netlist_text))
    if "gate_boost" not in cells:
        raise run.CheckError("no gate_boost subcircuit")
    ports = cells["gate_boost"][0]
    if sorted(ports) != sorted(BENCH_PORTS):
        raise run.CheckError(f"gate_boost ports {ports}, expected {list(BENCH_PORTS)}")
    devices = flatten(cells, "gate_boost", "xboost", [BENCH_PORTS[port] for port in ports])
    if not any(device["model"] in THICK for device in devices):
        raise run.CheckError("gate_boost holds no thick-oxide device")
    return devices


# Waveform measures

def settled_level(time, wave, window=SETTLED_WINDOW, drift=SETTLE_DRIFT_V):
    """Mean and peak-to-peak ripple over the last window, which must match the window before it."""
    last = time >= time[-1] - window
    before = (time >= time[-1] - 2 * window) & ~last
    if np.count_nonzero(last) < 10 or np.count_nonzero(before) < 10:
        raise measure.MeasureError("too few samples for the settled level")
    level = float(np.mean(wave[last]))
    if abs(level - np.mean(wave[before])) > drift:
        raise measure.MeasureError(f"rail still moves by {1e3 * (level - np.mean(wave[before])):.1f} mV "
                                   f"from one {window * 1e9:g} ns window to the next")
    return level, float(np.ptp(wave[last]))


def rise_time(time, wave, start, level, share=RISE_SHARE):
    """Time from start until the rail stays above share of its step from its value at start to level."""
    initial = float(np.interp(start, time, wave))
    if not level > initial:
        raise measure.MeasureError(f"rail does not rise: {initial:.3f} V at the start, {level:.3f} V settled")
    threshold = initial + share * (level - initial)
    after = np.flatnonzero(time >= start)
    below = after[wave[after] < threshold]
    if len(below) == 0:
        return 0.0
    last = below[-1]
    if last == len(time) - 1:
        raise measure.MeasureError(f"rail ends below {threshold:.3f} V")
    slope = (wave[last + 1] - wave[last]) / (time[last + 1] - time[last])
    return float(time[last] + (threshold - wave[last]) / slope - start)


def off_error(time, boost, supply, window=OFF_WINDOW):
    """vboost minus vdd at its largest magnitude within the window, sign kept."""
    keep = (time >= window[0]) & (time < window[1])
    if np.count_nonzero(keep) < 3:
        raise measure.MeasureError("too few samples with en low")
    difference = boost[keep] - supply[keep]
    return float(difference[np.argmax(np.abs(difference))])


def off_clock_swing(time, waves, window=OFF_WINDOW):
    """Largest peak-to-peak swing of the phase nodes while en is low."""
    keep = (time >= window[0]) & (time < window[1])
    if np.count_nonzero(keep) < 3:
        raise measure.MeasureError("too few samples with en low")
    return max(float(np.ptp(wave[keep])) for wave in waves)


def device_stress(devices, waves, length):
    """Worst terminal-pair voltage of each class as (volts, device, pair)."""
    zero = np.zeros(length)
    classes = {"thick": (THICK, THICK_PAIRS), "junction": (THICK, JUNCTION_PAIRS), "thin": (THIN, THIN_PAIRS)}
    worst = {key: (0.0, "", "") for key in classes}
    for device in devices:
        try:
            terminals = {key: zero if device[key] == "0" else waves[device[key]] for key in "dgsb"}
        except KeyError as error:
            raise measure.MeasureError(f"{device['name']}: no wave for node {error}") from error
        stress = measure.terminal_stress(terminals)
        for key, (models, pairs) in classes.items():
            if device["model"] not in models:
                continue
            for pair in pairs:
                if stress[pair] > worst[key][0]:
                    worst[key] = (stress[pair], device["name"], pair)
    return worst


# Bench

def wave_nodes(devices):
    nodes = {"vboost", "vdd", "en"} | {f"xboost.{name}" for name in CLOCK_NODES}
    for device in devices:
        nodes |= {device[key] for key in "dgsb"}
    nodes.discard("0")
    return sorted(nodes)


def deck_text(corner, nodes, output):
    vdd = run.CORNERS[corner][2]
    high = CLOCK_PERIOD / 2 - EDGE
    vectors = " ".join(["i(vsupply)"] + [f"v({node})" for node in nodes])
    return "\n".join([
        f"* gate_boost at {corner}",
        run.header(corner),
        f".include {NETLIST}",
        f".include {STDCELLS}",
        ".option method=trap",
        "",
        "* supply, ideal clock and enable",
        "vsupply vdd 0 {vdd}",
        f"vclk clk 0 pulse(0 {{vdd}} 0 {EDGE:g} {EDGE:g} {high:g} {CLOCK_PERIOD:g})",
        f"ven en 0 pwl(0 0 {EN_RISE:g} 0 {EN_RISE + EDGE:g} {{vdd}})",
        "",
        "* cell and its load",
        "xboost clk en vboost vdd 0 gate_boost",
        f"iload vboost 0 {LOAD_UA:g}u",
        f"cload vboost 0 {LOAD_PF:g}p",
        "",
        ".control",
        "set num_threads=1",
        f"tran 10p {STOP:g} 0 {STEP_LIMIT:g}",
        f"wrdata {output} {vectors}",
        ".endc",
        ".end",
        "",
    ]).replace("{vdd}", f"{vdd:g}")


def summarize(corner, time, waves, devices):
    vdd = run.CORNERS[corner][2]
    boost = waves["vboost"]
    level, ripple = settled_level(time, boost)
    worst = device_stress(devices, waves, len(time))
    start = time[-1] - SETTLED_WINDOW
    return {
        "rise_ns": 1e9 * rise_time(time, boost, EN_RISE, level),
        "level_v": level,
        "ripple_mv": 1e3 * ripple,
        "power_mw": 1e3 * measure.mean_power(time, waves["supply"], vdd, start),
        "stress_thick_v": worst["thick"][0],
        "stress_thin_v": worst["thin"][0],
        "junction_v": worst["junction"][0],
        "off_error_mv": 1e3 * off_error(time, boost, waves["vdd"]),
        "off_clock_mv": 1e3 * off_clock_swing(time, [waves[f"xboost.{name}"] for name in CLOCK_NODES]),
    }, worst


def judge(figures):
    """PASS and FAIL lines of one corner, and whether any failed."""
    checks = [
        ("rise", figures["rise_ns"] <= LIMITS["rise_ns"],
         f"{figures['rise_ns']:.1f} ns, at most {LIMITS['rise_ns']:g}"),
        ("level", LIMITS["level_low_v"] <= figures["level_v"] <= LIMITS["level_high_v"],
         f"{figures['level_v']:.3f} V, from {LIMITS['level_low_v']:g} to {LIMITS['level_high_v']:g}"),
        ("power", figures["power_mw"] <= LIMITS["power_mw"],
         f"{figures['power_mw']:.4f} mW, at most {LIMITS['power_mw']:g}"),
        ("thick-oxide stress", figures["stress_thick_v"] <= LIMITS["stress_thick_v"],
         f"{figures['stress_thick_v']:.3f} V, at most {LIMITS['stress_thick_v']:g}"),
        ("thin-oxide stress", figures["stress_thin_v"] <= LIMITS["stress_thin_v"],
         f"{figures['stress_thin_v']:.3f} V, at most {LIMITS['stress_thin_v']:g}"),
        ("off level", abs(figures["off_error_mv"]) <= LIMITS["off_error_mv"],
         f"{figures['off_error_mv']:.2f} mV, within {LIMITS['off_error_mv']:g}"),
        ("off clock", figures["off_clock_mv"] <= LIMITS["off_clock_mv"],
         f"{figures['off_clock_mv']:.2f} mV swing, at most {LIMITS['off_clock_mv']:g}"),
    ]
    lines = [f"{'PASS' if passed else 'FAIL'} {name} {text}" for name, passed, text in checks]
    return lines, not all(passed for _, passed, _ in checks)


def check_corner(corner, folder, devices):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(run.KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    nodes = wave_nodes(devices)
    deck = folder / "boost.spice"
    output = folder / "boost.txt"
    deck.write_text(deck_text(corner, nodes, output.name))
    print(f"{corner}: running {deck}", flush=True)
    time, waves = run.simulate(deck, output, ["supply"] + nodes)
    print(f"{corner}: transient of {len(time)} points done", flush=True)
    return summarize(corner, time, waves, devices)


def main():
    parser = argparse.ArgumentParser(description="Check of the boost rail")
    parser.add_argument("corners", nargs="*", help=f"any of {', '.join(BOOST_CORNERS)}, by default all")
    parser.add_argument("--out", default=str(ROOT / "build/work/boost"))
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2), help="ngspice runs at once")
    arguments = parser.parse_args()
    unknown = [corner for corner in arguments.corners if corner not in BOOST_CORNERS]
    if unknown:
        parser.error(f"unknown corners {unknown}")
    if not NETLIST.exists():
        print(f"missing netlist (run make netlist): {NETLIST}")
        return 2

    try:
        devices = boost_devices(NETLIST.read_text(), STDCELLS.read_text())
    except (OSError, run.CheckError) as error:
        print(f"netlist could not be read: {error}")
        return 1
    thick = sum(device["model"] in THICK for device in devices)
    print(f"gate_boost: {thick} thick-oxide and {len(devices) - thick} thin-oxide devices", flush=True)

    # Run the corners, two at a time at most
    corners = arguments.corners or BOOST_CORNERS

    def attempt(corner):
        try:
            return check_corner(corner, Path(arguments.out) / corner, devices)
        except (run.CheckError, measure.MeasureError, subprocess.TimeoutExpired) as error:
            return error

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(attempt, corners))

    status = 0
    for corner, result in zip(corners, results):
        if isinstance(result, Exception):
            print(f"{corner}: FAIL check could not run: {result}")
            status = 1
            continue
        figures, worst = result
        for key, value in figures.items():
            print(f"{corner}.{key} = {value:.4g}")
        for key in ("thick", "thin", "junction"):
            print(f"{corner}: worst {key} pair {worst[key][2]} of {worst[key][1]}")
        lines, failed = judge(figures)
        for line in lines:
            print(f"{corner}: {line}")
        if failed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
