#!/usr/bin/env python3
"""Gate bias ladder check"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
import run

ROOT = run.ROOT
NETLISTS = [ROOT / "build/spice/bias.spice", ROOT / "build/spice/gate_bias.spice", ROOT / "build/spice/vco_core.spice"]
GATE_NETLIST = NETLISTS[1]
GATE_CELL = "gate_bias"
LADDER_CORNERS = ["tt", "ss", "ff", "ss_cold", "ff_hot_low", "tt_cold", "tt_hot"]

CODES = 16
STARTUP_CODE = 15
REPLICA_NODE = "iref"

# class-C voltage of the second core, its bench code on the ladder it ran with
CLASSC_V = {"tt": 0.840, "ss": 0.990, "ff": 0.663}

# pumped rail while it runs, and the top of its range
BOOST_V = 2.0
BOOST_HIGH_V = 2.5
STRESS_CODES = (14, 15)

# start level limits by corner
START_MIN_V = {"ss": 1.30}
START_MAX_V = {"ff": 1.26}

# walk timing
# Every code is held for one dwell of the product's walk, first down from the
# start-up code to code 0 and then back up, so that every one-code step is seen
# in both directions.
DWELL = 128e-9
T_START = 300e-9
BIT_EDGE = 50e-12

# settling
# A step has settled once vgate stays within a tenth of the step of the target
# code's operating point until the end of its dwell, and within 1 mV at least.
SETTLE_SHARE = 0.1
SETTLE_FLOOR_V = 1e-3

# engage switch alone in lock, 1 mV across it
# The levels span the class-C codes, 0.66 V at ff to 0.99 V at ss. The lone PMOS
# rises to tens of kohm below 0.5 V, which no class-C code reaches.
ENGAGE_LEVELS = (0.65, 0.85, 1.05)
ENGAGE_PROBE_V = 1e-3
ENGAGE_NETS = {"vgate": "engv", "vfilt": "engf", "bypass": "0", "bypassb": "vdd_eng", "vdd": "vdd_eng", "vss": "0"}

# start-up code steps
# Code 14 is held until START_EDGE, code 15 for START_HOLD and code 14 again
# for EXIT_HOLD, with the rail already up.
START_EDGE = 300e-9
START_HOLD = 1e-6
EXIT_HOLD = 500e-9

LIMITS = {"supply_ua": 10.0, "settle_ns": DWELL / 4 * 1e9, "start_settle_ns": 250.0,
          "thin_v": 1.6, "thick_v": 3.0, "forward_v": 0.1, "engage_kohm": 5.0}

# bench net of every gate_bias port
PORT_NETS = {"ladder3": "ladder3", "ladder2": "ladder2", "ladder1": "ladder1", "ladder0": "ladder0",
             "bypass": "bypass", "iref": "iref", "vgate": "vgate", "vboost": "vboost", "vdd": "vdd_gb", "vss": "0"}


def walk_codes():
    down = list(range(STARTUP_CODE, -1, -1))
    return down + list(range(1, STARTUP_CODE + 1))


def code_bits(code):
    """Bits ladder3 to ladder0 of one code."""
    if not 0 <= code < CODES:
        raise run.CheckError(f"code {code} is outside the ladder")
    return [(code >> k) & 1 for k in (3, 2, 1, 0)]


def bit_levels(code, vdd):
    return [bit * vdd for bit in code_bits(code)]


def load_text(corner, bit_sources, boost=BOOST_V):
    """Bias cell, gate bias and the core's gate network, with the ladder bits from bit_sources."""
    vdd = run.CORNERS[corner][2]
    lines = [
        "* give the bias cell, the gate bias and the core their own supplies",
        "vbias vdd_bias 0 {vdd}",
        "vgb vdd_gb 0 {vdd}",
        "vcore vdd_core 0 {vdd}",
        "",
        "* bias cell with diode loads on the outputs the check does not use",
        "xbias ib_div2 ib_out ib_fb ib_gate vdd_bias 0 bias",
        "xloaddiv ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=0.26u",
        "xloadout ib_out ib_out 0 0 sg13_lv_nmos w=2u l=0.26u",
        "xloadfb ib_fb ib_fb 0 0 sg13_lv_nmos w=2u l=0.26u",
        "vsense ib_gate iref 0",
        "xgb ladder3 ladder2 ladder1 ladder0 bypass iref vgate vboost vdd_gb 0 gate_bias",
        "",
        "* the core loads vgate through its gate feeds, its tank held at the supply",
        "* Holding the tank nodes keeps the core from oscillating at the start-up code.",
        "xcore vdd_core vdd_core vtune band2 band1 band0 vgate vdd_core 0 vco_core",
        "vtune vtune 0 0.575",
        "vband2 band2 0 0",
        "vband1 band1 0 0",
        "vband0 band0 0 0",
        "cwiregate vgate 0 5f",
        "",
        "* logic bits through 1 kohm, filter bypassed",
        *bit_sources,
        f"vbypass bypasssrc 0 {vdd:g}",
        "rbypass bypasssrc bypass 1k",
        "",
        "* pumped rail behind the pump's output resistance",
        f"vboostsrc boostsrc 0 {boost:g}",
        "rboost boostsrc vboost 5k",
        "cboost vboost 0 5f",
    ]
    return "\n".join(lines)


def dc_sources():
    lines = []
    for k in range(4):
        lines += [f"vl{k} l{k}src 0 dc 0", f"rl{k} l{k}src ladder{k} 1k"]
    return lines


def walk_sources(vdd):
    """PWL bit sources for the walk, with the time of every step."""
    codes = walk_codes()
    edges = [T_START + index * DWELL for index in range(1, len(codes))]
    return code_sources(codes, edges, vdd), codes, edges


def start_sources(vdd):
    """PWL bit sources for the step into the start-up code and back out."""
    codes = [STARTUP_CODE - 1, STARTUP_CODE, STARTUP_CODE - 1]
    edges = [START_EDGE, START_EDGE + START_HOLD]
    return code_sources(codes, edges, vdd), codes, edges


def code_sources(codes, edges, vdd):
    """PWL bit sources through 1 kohm that hold codes[0] and step to codes[k + 1] at edges[k]."""
    lines = []
    for position, k in enumerate((3, 2, 1, 0)):
        levels = [code_bits(code)[position] * vdd for code in codes]
        points = [f"0 {levels[0]:g}"]
        for time, before, after in zip(edges, levels, levels[1:]):
            if before != after:
                points.append(f"{time:.6g} {before:g} {time + BIT_EDGE:.6g} {after:g}")
        lines += [f"vl{k} l{k}src 0 pwl({' '.join(points)})", f"rl{k} l{k}src ladder{k} 1k"]
    return lines


def ngspice(deck):
    """Run one deck, its printed values in the returned text and its messages checked for failures.

    The messages go to their own file, because ngspice writes them unbuffered into the
    middle of a printed line.
    """
    log = deck.with_suffix(".log")
    messages = deck.with_suffix(".err")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(run.PDK_ROOT))
    with open(log, "w") as handle, open(messages, "w") as errors:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                                stdout=handle, stderr=errors)
    text = log.read_text(errors="replace")
    both = text + "\n" + messages.read_text(errors="replace")
    problems = [line.strip() for line in both.splitlines()
                if line.lstrip().lower().startswith("error") or "aborted" in line or "failed" in line.lower()]
    if result.returncode != 0 or problems:
        raise run.CheckError(f"{deck.name}: ngspice exit {result.returncode}, {problems[:3]}")

    # Report a singular first iteration that gmin stepping then solved
    # The operating point of every code is still required by the reader, so an
    # analysis that never converged fails there.
    singular = sum("singular matrix" in line.lower() for line in both.splitlines())
    if singular:
        print(f"{deck.parent.name}: {deck.name} met a singular matrix {singular} times before converging")
    return text


def parse_codes(text, run_name="ladder"):
    """Operating points of one run of the DC deck, one dict a code."""
    points = {}
    code = None
    for line in text.splitlines():
        found = re.match(rf"^\s*{run_name} code (\d+)\s*$", line)
        if not found and re.match(r"^\s*[a-z]+ (code|[0-9.]+ code) \d+\s*$", line):
            code = None
            continue
        if found:
            code = int(found.group(1))
            points[code] = {}
            continue
        found = re.match(r"^\s*([a-z]+\([^)]*\))\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found and code is not None:
            points[code][found.group(1)] = float(found.group(2))
    names = ("v(vgate)", f"v({REPLICA_NODE})", "i(vgb)", "i(vsense)", "i(vboostsrc)")
    missing = [code for code in range(CODES) if code not in points or any(name not in points[code] for name in names)]
    if missing:
        raise run.CheckError(f"{run_name}: operating point missing for codes {missing}")
    return {code: {"vgate": points[code]["v(vgate)"], "replica": points[code][f"v({REPLICA_NODE})"],
                   "supply_ua": 1e6 * (points[code]["i(vsense)"] - points[code]["i(vgb)"]),
                   "boost_ua": -1e6 * points[code]["i(vboostsrc)"]}
            for code in range(CODES)}


def parse_stress(text, nodes):
    """Node voltages of the stress points, keyed by (rail, code)."""
    points = {}
    key = None
    for line in text.splitlines():
        found = re.match(r"^\s*stress ([0-9.]+) code (\d+)\s*$", line)
        if found:
            key = (float(found.group(1)), int(found.group(2)))
            points[key] = {}
            continue
        if re.match(r"^\s*[a-z]+ code \d+\s*$", line):
            key = None
            continue
        found = re.match(r"^\s*v\(([^)]*)\)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found and key is not None:
            points[key][found.group(1)] = float(found.group(2))
    expected = [(rail, code) for rail in (BOOST_V, BOOST_HIGH_V) for code in STRESS_CODES]
    for key in expected:
        if key not in points:
            raise run.CheckError(f"stress point at {key[0]:g} V, code {key[1]} missing")
        absent = [node for node in nodes if node not in points[key]]
        if absent:
            raise run.CheckError(f"stress point at {key[0]:g} V, code {key[1]} lacks {absent[:3]}")
    return {key: points[key] for key in expected}


# Devices and their stress

def cell_devices(text, cell=GATE_CELL):
    """MOS devices of one subcircuit as name, model, drain, gate, source and bulk, with the cell's ports."""
    ports = None
    devices = []
    for line in text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            ports = tokens[2:]
            continue
        if ports is None:
            continue
        if tokens[0].lower() == ".ends":
            break
        models = [token for token in tokens[1:] if token.startswith(("sg13_lv_", "sg13_hv_"))]
        if tokens[0][0].lower() == "x" and models:
            if len(tokens) < 6 or tokens[5] != models[0]:
                raise run.CheckError(f"{cell}: device line {line.strip()!r} is not drain gate source bulk model")
            devices.append({"name": tokens[0][1:], "model": models[0], "d": tokens[1], "g": tokens[2],
                            "s": tokens[3], "b": tokens[4], "sizes": tokens[6:]})
    if ports is None:
        raise run.CheckError(f"no subcircuit {cell}")
    if not devices:
        raise run.CheckError(f"{cell} has no MOS device")
    return ports, devices


def bench_node(net, ports):
    """Bench vector name of a cell net, None for ground."""
    if net in ports:
        outer = PORT_NETS[net]
        return None if outer == "0" else outer
    return f"xgb.{net}"


def device_stress(devices, ports, voltages):
    """Largest terminal-pair and forward junction voltage of every device."""
    result = []
    for device in devices:
        level = {}
        for terminal in "dgsb":
            node = bench_node(device[terminal], ports)
            if node is not None and node not in voltages:
                raise measure.MeasureError(f"no voltage for {node} of {device['name']}")
            level[terminal] = 0.0 if node is None else voltages[node]
        pairs = {pair: abs(level[pair[0]] - level[pair[1]]) for pair in ("gs", "gd", "gb", "ds", "db", "sb")}
        thin = device["model"].startswith("sg13_lv_")
        held = pairs if thin else {pair: pairs[pair] for pair in ("gs", "gd", "gb", "ds")}
        worst = max(held, key=held.get)
        sign = 1.0 if device["model"].endswith("pmos") else -1.0
        forward = max(sign * (level["d"] - level["b"]), sign * (level["s"] - level["b"]))
        result.append({"name": device["name"], "thin": thin, "pmos": sign > 0, "pair": worst.upper(),
                       "stress_v": held[worst], "junction_v": max(pairs["db"], pairs["sb"]), "forward_v": forward})
    return result


def write_stress(path, points, devices, ports):
    """Largest held pair, junction and forward voltage of every device over the stress points."""
    worst = {}
    for (rail, code), voltages in points.items():
        for entry in device_stress(devices, ports, voltages):
            kept = worst.setdefault(entry["name"], dict(entry, where=f"{rail:g} V, code {code}"))
            if entry["stress_v"] > kept["stress_v"]:
                kept.update(pair=entry["pair"], stress_v=entry["stress_v"], where=f"{rail:g} V, code {code}")
            kept["junction_v"] = max(kept["junction_v"], entry["junction_v"])
            kept["forward_v"] = max(kept["forward_v"], entry["forward_v"])
    lines = ["device oxide pair stress_v at junction_v forward_v"]
    for name, entry in worst.items():
        oxide = "thin" if entry["thin"] else "thick"
        lines.append(f"{name} {oxide} {entry['pair']} {entry['stress_v']:.3f} ({entry['where']}) "
                     f"{entry['junction_v']:.3f} {entry['forward_v']:.3f}")
    path.write_text("\n".join(lines) + "\n")


def stress_figures(points, devices, ports):
    """Worst thin and thick oxide figures over the stress points."""
    figures = {}
    for (rail, code), voltages in points.items():
        for entry in device_stress(devices, ports, voltages):
            where = f"{entry['name']} {entry['pair']} at {rail:g} V, code {code}"
            kind = "thin" if entry["thin"] else "thick"
            if entry["stress_v"] > figures.get(f"{kind}_v", -1.0):
                figures[f"{kind}_v"], figures[f"{kind}_at"] = entry["stress_v"], where
            if not entry["thin"] and entry["junction_v"] > figures.get("thick_junction_v", -1.0):
                figures["thick_junction_v"] = entry["junction_v"]
                figures["thick_junction_at"] = f"{entry['name']} at {rail:g} V, code {code}"
            if entry["thin"] and entry["pmos"] and entry["forward_v"] > figures.get("forward_v", -1.0):
                figures["forward_v"] = entry["forward_v"]
                figures["forward_at"] = f"{entry['name']} at {rail:g} V, code {code}"
    if "thin_v" not in figures or "thick_v" not in figures or "forward_v" not in figures:
        raise measure.MeasureError("stress points lack thin or thick oxide devices")
    return figures


def engage_lines(devices, vdd):
    """The cell's engage switches on their own, between engv and engf, in lock."""
    switches = [device for device in devices if device["name"].startswith("Meng")]
    if not switches:
        raise run.CheckError(f"{GATE_CELL} has no engage switch")
    lines = ["* engage switches alone, in lock", f"veng vdd_eng 0 {vdd:g}",
             f"vengv engv 0 {ENGAGE_LEVELS[0]:g}", f"vengdiff engf engv {ENGAGE_PROBE_V:g}"]
    for device in switches:
        unknown = [device[terminal] for terminal in "dgsb" if device[terminal] not in ENGAGE_NETS]
        if unknown:
            raise run.CheckError(f"engage switch {device['name']} reaches {unknown}")
        nodes = " ".join(ENGAGE_NETS[device[terminal]] for terminal in "dgsb")
        lines.append(f"xeng{device['name'].lower()} {nodes} {device['model']} {' '.join(device['sizes'])}")
    return lines


def parse_engage(text):
    """Engage switch resistance in kohm at every probed vgate level."""
    resistance = {}
    level = None
    for line in text.splitlines():
        found = re.match(r"^\s*engage ([0-9.]+)\s*$", line)
        if found:
            level = float(found.group(1))
            continue
        found = re.match(r"^\s*i\(vengdiff\)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found and level is not None:
            current = abs(float(found.group(1)))
            resistance[level] = ENGAGE_PROBE_V / current / 1e3 if current > 0 else float("inf")
            level = None
    missing = [level for level in ENGAGE_LEVELS if level not in resistance]
    if missing:
        raise run.CheckError(f"engage switch not probed at {missing} V")
    return resistance


def stress_nodes(devices, ports):
    nodes = {bench_node(device[terminal], ports) for device in devices for terminal in "dgsb"}
    return sorted(node for node in nodes if node is not None)


def run_dc(folder, corner):
    """Every code with the rail up and with it at vdd, and the stress points."""
    vdd = run.CORNERS[corner][2]
    ports, devices = cell_devices(GATE_NETLIST.read_text())
    nodes = stress_nodes(devices, ports)
    deck = folder / "ladder_dc.spice"
    blocks = []
    for run_name, rail in (("ladder", BOOST_V), ("rail", vdd)):
        blocks.append(f"alter vboostsrc dc={rail:g}")
        for code in range(CODES):
            blocks += [f"alter vl{k} dc={level:g}" for k, level in zip((3, 2, 1, 0), bit_levels(code, vdd))]
            blocks += ["op", f"echo {run_name} code {code}",
                       f"print v(vgate) v({REPLICA_NODE}) i(vgb) i(vsense) i(vboostsrc)"]
    for level in ENGAGE_LEVELS:
        blocks += [f"alter vengv dc={level:g}", "op", f"echo engage {level:g}", "print i(vengdiff)"]
    for rail in (BOOST_V, BOOST_HIGH_V):
        blocks.append(f"alter vboostsrc dc={rail:g}")
        for code in STRESS_CODES:
            blocks += [f"alter vl{k} dc={level:g}" for k, level in zip((3, 2, 1, 0), bit_levels(code, vdd))]
            blocks += ["op", f"echo stress {rail:g} code {code}"]
            blocks += [f"print v({node})" for node in nodes]
    run.write_deck("ladder_dc.spice", deck, {
        "HEADER": run.header(corner), "NETLISTS": "\n".join(f".include {path}" for path in NETLISTS),
        "LOAD": load_text(corner, dc_sources()) + "\n\n" + "\n".join(engage_lines(devices, vdd)),
        "CODES": "\n".join(blocks)})
    text = ngspice(deck)
    stress = parse_stress(text, nodes)
    write_stress(folder / "stress.txt", stress, devices, ports)
    engage = parse_engage(text)
    figures = stress_figures(stress, devices, ports)
    worst = max(engage, key=engage.get)
    figures.update(engage_kohm=engage[worst], engage_worst_v=worst)
    return {"boost": parse_codes(text), "rail": parse_codes(text, "rail"), "stress": stress,
            "stress_figures": figures}


def step_settling(time, vgate, codes, edges, levels, holds=None):
    """Settling time of every step of the walk, in s, inf where it does not settle within its dwell.

    levels holds the operating-point vgate of every code, which is where a step must end, and
    holds the time each step is held for (one dwell by default).
    """
    holds = holds or [DWELL] * len(edges)
    steps = []
    for index, edge in enumerate(edges):
        before, after = codes[index], codes[index + 1]
        keep = (time >= edge) & (time <= edge + holds[index])
        if np.count_nonzero(keep) < 10:
            raise measure.MeasureError(f"too few samples after the step at {edge:g} s")
        window, wave = time[keep], vgate[keep]
        tolerance = max(SETTLE_SHARE * abs(levels[after] - levels[before]), SETTLE_FLOOR_V)
        outside = np.flatnonzero(np.abs(wave - levels[after]) > tolerance)
        if len(outside) == 0:
            settle = 0.0
        elif outside[-1] == len(wave) - 1:
            settle = float("inf")
        else:
            settle = float(window[outside[-1] + 1] - edge)
        steps.append({"from": before, "to": after, "size_v": float(wave[-1] - np.interp(edge, time, vgate)),
                      "settle_s": settle})
    return steps


def run_steps(folder, corner, name, sources, stop):
    deck = folder / f"{name}.spice"
    output = folder / f"{name}.txt"
    if output.exists():
        output.unlink()
    run.write_deck("ladder_step.spice", deck, {
        "HEADER": run.header(corner), "NETLISTS": "\n".join(f".include {path}" for path in NETLISTS),
        "LOAD": load_text(corner, sources), "STOP": f"{stop:.6g}", "OUT": output.name})
    ngspice(deck)
    time, wave = measure.read_wrdata(output, ["vgate", "bypass"])
    if time[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"{name} stopped at {time[-1]:g} s")
    return time, wave["vgate"]


def run_walk(folder, corner, levels):
    sources, codes, edges = walk_sources(run.CORNERS[corner][2])
    time, vgate = run_steps(folder, corner, "ladder_step", sources, edges[-1] + DWELL)
    return step_settling(time, vgate, codes, edges, levels)


def run_start(folder, corner, levels):
    """Steps into the start-up code and back out, each with its own hold."""
    sources, codes, edges = start_sources(run.CORNERS[corner][2])
    time, vgate = run_steps(folder, corner, "start_step", sources, edges[-1] + EXIT_HOLD)
    return step_settling(time, vgate, codes, edges, levels, holds=[START_HOLD, EXIT_HOLD])


def summarize(corner, points, steps, start_steps=(), rail=None, stress=None):
    """Figures of one corner from its operating points, its walk and its start-up steps.

    A walk step into the start-up code is left to the start-up steps, whose limit is
    the rail's start rather than a quarter of a dwell.
    """
    levels = [points[code]["vgate"] for code in range(CODES)]
    figures = {f"vgate_{code}": level for code, level in enumerate(levels)}
    differences = np.diff(levels)
    for code, difference in enumerate(differences):
        figures[f"step_mv_{code}_{code + 1}"] = 1e3 * difference
    replica = [points[code]["replica"] for code in range(CODES)]
    figures["replica_v"] = float(np.mean(replica))
    figures["replica_spread_mv"] = 1e3 * (max(replica) - min(replica))
    figures["supply_ua"] = max(points[code]["supply_ua"] for code in range(CODES))
    if corner in CLASSC_V:
        figures["codes_above_classc"] = sum(level > CLASSC_V[corner] for level in levels)
    walk = [step for step in steps if step["to"] != STARTUP_CODE]
    if walk:
        worst = max(walk, key=lambda step: step["settle_s"])
        figures["settle_ns_worst"] = 1e9 * worst["settle_s"]
        figures["settle_worst_from"] = worst["from"]
        figures["settle_worst_to"] = worst["to"]

    # start level and the rail's current
    figures["start_v"] = levels[STARTUP_CODE]
    figures["start_overdrive_v"] = levels[STARTUP_CODE] - points[STARTUP_CODE]["replica"]
    figures["boost_ua_start"] = points[STARTUP_CODE]["boost_ua"]
    figures["boost_ua_idle"] = max(points[code]["boost_ua"] for code in range(STARTUP_CODE))
    if rail is not None:
        figures["rail_supply_ua"] = max(rail[code]["supply_ua"] for code in range(CODES))
        figures["rail_total_ua"] = max(rail[code]["supply_ua"] + rail[code]["boost_ua"]
                                       for code in range(STARTUP_CODE))
        figures["rail_start_v"] = rail[STARTUP_CODE]["vgate"]
    for step in start_steps:
        name = "start_in" if step["to"] == STARTUP_CODE else "start_out"
        figures[f"{name}_ns"] = 1e9 * step["settle_s"]
        figures[f"{name}_mv"] = 1e3 * step["size_v"]
    if stress is not None:
        figures.update(stress)
    return figures


def judge(figures):
    failures = []
    steps = [value for key, value in figures.items() if key.startswith("step_mv_")]
    if min(steps) <= 0:
        failures.append(f"vgate does not rise with every code (smallest step {min(steps):.1f} mV)")
    if figures["supply_ua"] > LIMITS["supply_ua"]:
        failures.append(f"supply current {figures['supply_ua']:.2f} uA")
    if "settle_ns_worst" in figures and not figures["settle_ns_worst"] <= LIMITS["settle_ns"]:
        failures.append(f"step {figures['settle_worst_from']} to {figures['settle_worst_to']} settles in "
                        f"{figures['settle_ns_worst']:.1f} ns")
    if "rail_supply_ua" in figures and figures["rail_supply_ua"] > LIMITS["supply_ua"]:
        failures.append(f"supply current {figures['rail_supply_ua']:.2f} uA with the rail at vdd")
    if "rail_total_ua" in figures and figures["rail_total_ua"] > LIMITS["supply_ua"]:
        failures.append(f"supply and rail current {figures['rail_total_ua']:.2f} uA below code 15 with the rail at vdd")
    if "start_in_ns" in figures and not figures["start_in_ns"] <= LIMITS["start_settle_ns"]:
        failures.append(f"start level settles in {figures['start_in_ns']:.1f} ns")
    if "start_out_ns" in figures and not figures["start_out_ns"] <= LIMITS["settle_ns"]:
        failures.append(f"step out of the start-up code settles in {figures['start_out_ns']:.1f} ns")
    if "engage_kohm" in figures and not figures["engage_kohm"] <= LIMITS["engage_kohm"]:
        failures.append(f"engage switch {figures['engage_kohm']:.2f} kohm at vgate {figures['engage_worst_v']:g} V")
    for kind in ("thin", "thick", "forward"):
        if f"{kind}_v" in figures and figures[f"{kind}_v"] > LIMITS[f"{kind}_v"]:
            failures.append(f"{kind} {figures[f'{kind}_v']:.3f} V at {figures[f'{kind}_at']}")
    return failures


def judge_start(corner, figures):
    """Start level against its corner's limits."""
    failures = []
    if corner in START_MIN_V and figures["start_v"] < START_MIN_V[corner]:
        failures.append(f"start level {figures['start_v']:.3f} V below {START_MIN_V[corner]:.2f} V")
    if corner in START_MAX_V and figures["start_v"] > START_MAX_V[corner]:
        failures.append(f"start level {figures['start_v']:.3f} V above {START_MAX_V[corner]:.2f} V")
    return failures


def check_corner(corner, folder, walk):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(run.KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    dc = run_dc(folder, corner)
    points = dc["boost"]
    print(f"{corner}: operating points of {CODES} codes, rail up and at vdd, and stress points done", flush=True)
    steps, start_steps = [], []
    if walk:
        levels = [points[code]["vgate"] for code in range(CODES)]
        steps = run_walk(folder, corner, levels)
        print(f"{corner}: walk of {len(steps)} one-code steps done", flush=True)
        start_steps = run_start(folder, corner, levels)
        print(f"{corner}: steps into and out of the start-up code done", flush=True)
    figures = summarize(corner, points, steps, start_steps, dc["rail"], dc["stress_figures"])
    return figures, steps


def main():
    parser = argparse.ArgumentParser(description="Check of the gate bias ladder")
    parser.add_argument("corners", nargs="*", help=f"any of {', '.join(LADDER_CORNERS)}, by default all")
    parser.add_argument("--out", default=str(ROOT / "build/work/ladder"))
    parser.add_argument("--no-walk", action="store_true", help="operating points only")
    arguments = parser.parse_args()
    unknown = [corner for corner in arguments.corners if corner not in LADDER_CORNERS]
    if unknown:
        parser.error(f"unknown corners {unknown}")

    missing = [str(path) for path in NETLISTS if not path.exists()]
    if missing:
        print(f"missing netlists (run make netlist): {missing}")
        return 2

    status = 0
    for corner in arguments.corners or LADDER_CORNERS:
        try:
            figures, steps = check_corner(corner, Path(arguments.out) / corner, not arguments.no_walk)
        except (run.CheckError, measure.MeasureError) as error:
            print(f"{corner}: check could not run: {error}")
            status = 1
            continue
        codes = " ".join(f"{figures[f'vgate_{code}']:.3f}" for code in range(CODES))
        print(f"{corner}.vgate_by_code = {codes}")
        for key in ("replica_v", "replica_spread_mv", "supply_ua", "codes_above_classc", "settle_ns_worst",
                    "settle_worst_from", "settle_worst_to", "start_v", "start_overdrive_v", "rail_start_v",
                    "start_in_mv", "start_in_ns", "start_out_mv", "start_out_ns", "boost_ua_start",
                    "boost_ua_idle", "rail_supply_ua", "rail_total_ua", "thin_v", "thick_v",
                    "thick_junction_v", "forward_v", "engage_kohm", "engage_worst_v"):
            if key in figures:
                print(f"{corner}.{key} = {figures[key]:.4g}")
        for key in ("thin_at", "thick_at", "thick_junction_at", "forward_at"):
            if key in figures:
                print(f"{corner}.{key} = {figures[key]}")
        steps_mv = " ".join(f"{figures[f'step_mv_{code}_{code + 1}']:.1f}" for code in range(CODES - 1))
        print(f"{corner}.step_mv = {steps_mv}")
        failures = judge(figures) + judge_start(corner, figures)
        for failure in failures:
            print(f"{corner}: FAIL {failure}")
        if failures:
            status = 1
        else:
            print(f"{corner}: all checks pass")
    return status


if __name__ == "__main__":
    sys.exit(main())
