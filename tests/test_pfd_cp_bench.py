"""PFD and pump bench failures"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BENCH = os.path.join(ROOT, "benches", "pfd_cp.py")


def run_bench(tmp_path, **settings):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(settings)
    return subprocess.run([sys.executable, BENCH], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def figures(output):
    """Measured figure lines, leaving out the bench's own CPU and wall time."""
    return [line for line in output.splitlines()
            if " = " in line and line.split()[0] not in ("cpu_seconds", "wall_seconds")]


def test_bench_without_signoff_settings_fails(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert not figures(result.stdout)
    assert re.search(r"^pfd_cp: [0-9.]+ CPU-minutes, [0-9.]+ minutes wall$", result.stdout, re.M)


def test_bench_with_header_lacking_vdd_fails(tmp_path):
    result = run_bench(tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt",
                       SIGNOFF_HEADER=os.path.join(CASES, "pump_header_novdd.spice"),
                       SIGNOFF_NETLIST=os.path.join(CASES, "pump_header.spice"))
    assert result.returncode != 0
    assert not figures(result.stdout)


def test_bench_with_broken_netlist_fails(tmp_path):
    result = run_bench(tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt",
                       SIGNOFF_HEADER=os.path.join(CASES, "pump_header.spice"),
                       SIGNOFF_NETLIST=os.path.join(CASES, "pump_table_garbled.txt"))
    assert result.returncode != 0
    assert not figures(result.stdout)
