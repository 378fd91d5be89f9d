#!/usr/bin/env python3
"""Logic bench: cocotb cases around the loop model, and the Icarus reset test."""

import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from corner import report_time

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
RTL = sorted(p for p in (ROOT / "rtl").glob("*.sv"))
TOP = "jiafrac_ctrl"
CYCLES_CASE = "cold_start_cycles"


def fail(text):
    print(f"logic: error: {text}")
    sys.exit(1)


def parse_results(path, names):
    """Names of the cases that failed, did not run or were skipped."""
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    passed = set()
    for case in root.iter("testcase"):
        if all(case.find(tag) is None for tag in ("failure", "error", "skipped")):
            passed.add(case.get("name"))
    return [name for name in names if name not in passed]


def parse_reset(text):
    """Unknown output bits reported by the reset testbench."""
    match = re.search(r"^RESULT unknown_bits (\d+)$", text, re.MULTILINE)
    if not match:
        raise ValueError("the reset test printed no result")
    return int(match.group(1))


def parse_steps(text):
    """Measured and expected cycles of each sequencer step that a case logged."""
    steps = []
    for line in text.splitlines():
        if " STEP " not in line:
            continue
        match = re.search(r" STEP (\S+) (.+) measured (\d+) control (\d+)$", line)
        if not match:
            raise ValueError(f"garbled step line: {line.strip()}")
        steps.append((match.group(1), match.group(2), int(match.group(3)), int(match.group(4))))
    return steps


def run_cases(work):
    """Run the cocotb cases (all, or those named on the command line).

    Return the names of the cases that did not pass.
    """
    from cocotb_tools.runner import get_runner

    sys.path[:0] = [str(BENCH), str(ROOT)]
    import cases

    names = [name for name, item in vars(cases).items()
             if type(item).__name__ in ("Test", "TestGenerator")]
    if len(sys.argv) > 1:
        names = [name for name in names if name in sys.argv[1:]]
    if not names:
        fail("no cases found")
    runner = get_runner("icarus")
    print(f"logic: building {TOP} for Icarus ({len(RTL)} files)")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=work / "cocotb",
                 always=True, log_file=work / "cocotb_build.log")

    print(f"logic: running {len(names)} cases")
    results = work / "cocotb" / "results.xml"
    results.unlink(missing_ok=True)
    runner.test(test_module="cases", hdl_toplevel=TOP, build_dir=work / "cocotb",
                test_dir=work / "cocotb", results_xml=str(results), testcase=names,
                extra_env={"PYTHONPATH": os.pathsep.join((str(BENCH), str(ROOT)))},
                log_file=work / "cocotb_test.log")
    if not results.exists():
        fail(f"no results from cocotb (see {work / 'cocotb_test.log'})")

    try:
        failed = parse_results(results, names)
    except ValueError as error:
        fail(str(error))
    for name in names:
        print(f"logic: case {name}: {'FAILED' if name in failed else 'passed'}")

    # Print the sequencer's cycles beside the logic's count in model.control
    log = work / "cocotb_test.log"
    try:
        steps = parse_steps(log.read_text())
    except (OSError, ValueError) as error:
        fail(f"cannot read the step cycles: {error}")
    for case, step, measured, expected in steps:
        print(f"logic: {case}: {step}: {measured} cycles, model.control gives {expected}")
    if CYCLES_CASE in names and CYCLES_CASE not in failed and not any(case == CYCLES_CASE for case, *_ in steps):
        print(f"logic: case {CYCLES_CASE}: FAILED, no step cycles in the log")
        failed.append(CYCLES_CASE)
    return failed


def run_reset_test(work):
    """Simulate the reset testbench; return the count of unknown output bits."""
    vvp = work / "reset_tb.vvp"
    print("logic: reset test in Icarus")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "reset_tb",
                            str(BENCH / "reset_tb.sv")] + [str(p) for p in RTL],
                           capture_output=True, text=True)
    if build.returncode != 0:
        fail("iverilog failed on the reset test:\n" + build.stderr)
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=600)
    (work / "reset_tb.log").write_text(sim.stdout + sim.stderr)
    try:
        unknown = parse_reset(sim.stdout)
    except ValueError as error:
        fail(f"{error} (see reset_tb.log)")
    if sim.returncode != 0:
        fail("the reset test did not finish (see reset_tb.log)")
    for line in sim.stdout.splitlines():
        if line.startswith("RESULT unknown output"):
            print("logic: reset test: " + line[len("RESULT "):])
    return unknown


def main():
    started = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "logic" / "run")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    failed = run_cases(work)
    unknown = run_reset_test(work)
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown}")
    report_time("logic", started)


if __name__ == "__main__":
    main()
