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
LADDER_CORNERS = ["tt", "ss", "ff", "ss_cold", "ff_hot_low", "tt_cold", "tt_hot"]

CODES = 16
STARTUP_CODE = 15
REPLICA_NODE = "iref"

# class-C voltage of the second core, its bench code on the ladder it ran with
CLASSC_V = {"tt": 0.840, "ss": 0.990, "ff": 0.663}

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

LIMITS = {"supply_ua": 10.0, "settle_ns": DWELL / 4 * 1e9}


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


def load_text(corner, bit_sources):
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
        "xgb ladder3 ladder2 ladder1 ladder0 bypass iref vgate vdd_gb 0 gate_bias",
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
    lines = []
    for position, k in enumerate((3, 2, 1, 0)):
        levels = [code_bits(code)[position] * vdd for code in codes]
        points = [f"0 {levels[0]:g}"]
        for time, before, after in zip(edges, levels, levels[1:]):
            if before != after:
                points.append(f"{time:.6g} {before:g} {time + BIT_EDGE:.6g} {after:g}")
        lines += [f"vl{k} l{k}src 0 pwl({' '.join(points)})", f"rl{k} l{k}src ladder{k} 1k"]
    return lines, codes, edges


def ngspice(deck):
    log = deck.with_suffix(".log")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(run.PDK_ROOT))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines()
                if line.lstrip().lower().startswith("error") or "aborted" in line or "failed" in line.lower()]
    if result.returncode != 0 or problems:
        raise run.CheckError(f"{deck.name}: ngspice exit {result.returncode}, {problems[:3]}")

    # Report a singular first iteration that gmin stepping then solved
    # The operating point of every code is still required by the reader, so an
    # analysis that never converged fails there.
    singular = sum("singular matrix" in line.lower() for line in text.splitlines())
    if singular:
        print(f"{deck.parent.name}: {deck.name} met a singular matrix {singular} times before converging")
    return text


def parse_codes(text):
    """Operating points printed by the DC deck, one dict a code."""
    points = {}
    code = None
    for line in text.splitlines():
        found = re.match(r"^\s*ladder code (\d+)\s*$", line)
        if found:
            code = int(found.group(1))
            points[code] = {}
            continue
        found = re.match(r"^\s*([a-z]+\([^)]*\))\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found and code is not None:
            points[code][found.group(1)] = float(found.group(2))
    names = ("v(vgate)", f"v({REPLICA_NODE})", "i(vgb)", "i(vsense)")
    missing = [code for code in range(CODES) if code not in points or any(name not in points[code] for name in names)]
    if missing:
        raise run.CheckError(f"operating point missing for codes {missing}")
    return {code: {"vgate": points[code]["v(vgate)"], "replica": points[code][f"v({REPLICA_NODE})"],
                   "supply_ua": 1e6 * (points[code]["i(vsense)"] - points[code]["i(vgb)"])}
            for code in range(CODES)}


def run_dc(folder, corner):
    vdd = run.CORNERS[corner][2]
    deck = folder / "ladder_dc.spice"
    blocks = []
    for code in range(CODES):
        blocks += [f"alter vl{k} dc={level:g}" for k, level in zip((3, 2, 1, 0), bit_levels(code, vdd))]
        blocks += ["op", f"echo ladder code {code}", f"print v(vgate) v({REPLICA_NODE}) i(vgb) i(vsense)"]
    run.write_deck("ladder_dc.spice", deck, {
        "HEADER": run.header(corner), "NETLISTS": "\n".join(f".include {path}" for path in NETLISTS),
        "LOAD": load_text(corner, dc_sources()), "CODES": "\n".join(blocks)})
    return parse_codes(ngspice(deck))


def step_settling(time, vgate, codes, edges, levels):
    """Settling time of every step of the walk, in s, inf where it does not settle within its dwell.

    levels holds the operating-point vgate of every code, which is where a step must end.
    """
    steps = []
    for index, edge in enumerate(edges):
        before, after = codes[index], codes[index + 1]
        keep = (time >= edge) & (time <= edge + DWELL)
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


def run_walk(folder, corner, levels):
    vdd = run.CORNERS[corner][2]
    sources, codes, edges = walk_sources(vdd)
    stop = edges[-1] + DWELL
    deck = folder / "ladder_step.spice"
    output = folder / "ladder_step.txt"
    if output.exists():
        output.unlink()
    run.write_deck("ladder_step.spice", deck, {
        "HEADER": run.header(corner), "NETLISTS": "\n".join(f".include {path}" for path in NETLISTS),
        "LOAD": load_text(corner, sources), "STOP": f"{stop:.6g}", "OUT": output.name})
    ngspice(deck)
    time, wave = measure.read_wrdata(output, ["vgate", "bypass"])
    if time[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"walk stopped at {time[-1]:g} s")
    return step_settling(time, wave["vgate"], codes, edges, levels)


def summarize(corner, points, steps):
    """Figures of one corner from its operating points and its walk."""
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
    if steps:
        worst = max(steps, key=lambda step: step["settle_s"])
        figures["settle_ns_worst"] = 1e9 * worst["settle_s"]
        figures["settle_worst_from"] = worst["from"]
        figures["settle_worst_to"] = worst["to"]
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
    return failures


def check_corner(corner, folder, walk):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(run.KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    points = run_dc(folder, corner)
    print(f"{corner}: operating points of {CODES} codes done", flush=True)
    steps = []
    if walk:
        steps = run_walk(folder, corner, [points[code]["vgate"] for code in range(CODES)])
        print(f"{corner}: walk of {len(steps)} one-code steps done", flush=True)
    return summarize(corner, points, steps), steps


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
                    "settle_worst_from", "settle_worst_to"):
            if key in figures:
                print(f"{corner}.{key} = {figures[key]:.4g}")
        steps_mv = " ".join(f"{figures[f'step_mv_{code}_{code + 1}']:.1f}" for code in range(CODES - 1))
        print(f"{corner}.step_mv = {steps_mv}")
        failures = judge(figures)
        for failure in failures:
            print(f"{corner}: FAIL {failure}")
        if failures:
            status = 1
        else:
            print(f"{corner}: all checks pass")
    return status


if __name__ == "__main__":
    sys.exit(main())
