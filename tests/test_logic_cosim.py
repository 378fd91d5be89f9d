"""Co-simulation wrapper tests in ngspice"""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))
import mash_model  # noqa: E402

MASH_LIB = os.path.join(ROOT, "build", "cosim", "mash_cosim.so")
CTRL_LIB = os.path.join(ROOT, "build", "cosim", "ctrl_cosim.so")


def bridges(names, model):
    digital = " ".join("d" + n for n in names)
    return [f"abr [{' '.join(names)}] [{digital}] {model}",
            f".model {model} adc_bridge(in_low=0.4 in_high=0.8 rise_delay=1p fall_delay=1p)"]


def run_deck(path, lines, table):
    deck = path / "check.cir"
    deck.write_text("\n".join(lines + [
        ".control", "set num_threads=1", "tran 20p 1020n",
        f"wrdata {path / table} v(y)", "quit", ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            timeout=300, cwd=path)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(path / table)
    return data[:, 0], data[:, 1]


def level(t, v, when):
    return int(round(v[np.searchsorted(t, when)]))


def test_mash_wrapper_bit_order(tmp_path):
    if shutil.which("ngspice") is None or not os.path.exists(MASH_LIB):
        pytest.fail("ngspice or build/cosim/mash_cosim.so missing")
    frac_top, seed_top, n_int = 410, 0x123, 13
    names = (["clk", "rst", "en", "dith"] + [f"i{k}" for k in range(4, -1, -1)]
             + [f"f{k}" for k in range(10, -1, -1)] + [f"s{k}" for k in range(10, -1, -1)])
    bits = {f"i{k}": n_int >> k & 1 for k in range(5)}
    bits.update({f"f{k}": frac_top >> k & 1 for k in range(11)})
    bits.update({f"s{k}": seed_top >> k & 1 for k in range(11)})
    bits["dith"] = 0
    lines = ["* mash_cosim bit order",
             "vclk clk 0 pulse(0 1.2 2n 50p 50p 2.45n 5n)",
             "vrst rst 0 pwl(0 0 11n 0 11.1n 1.2)",
             "ven en 0 pwl(0 0 21n 0 21.1n 1.2)"]
    lines += [f"v{n} {n} 0 {1.2 * bits[n]}" for n in names[3:]]
    lines += bridges(names, "adc")
    lines += [f"acosim [{' '.join('d' + n for n in names)}] [p4 p3 p2 p1 p0] mash",
              f'.model mash d_cosim(simulation="{MASH_LIB}")',
              "adac [p4 p3 p2 p1 p0] [a4 a3 a2 a1 a0] dac",
              ".model dac dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)",
              "by y 0 v = 16*v(a4)+8*v(a3)+4*v(a2)+2*v(a1)+v(a0)"]
    t, v = run_deck(tmp_path, lines, "p.txt")

    # P before each rising edge; the edge at 22 ns is the first enabled one
    ratios = [level(t, v, 2e-9 + 5e-9 * k - 0.3e-9) for k in range(204)]
    assert ratios[2] == 8
    assert ratios[5:] == mash_model.sequence(n_int, frac_top << 9 | 1, seed_top << 9, 199)


def test_ctrl_wrapper_reset_and_start(tmp_path):
    if shutil.which("ngspice") is None or not os.path.exists(CTRL_LIB):
        pytest.fail("ngspice or build/cosim/ctrl_cosim.so missing")
    names = ["ref", "fb", "rst", "amp", "early", "late"]
    outputs = ["be", "pe", "vb", "b2", "b1", "b0", "l3", "l2", "l1", "l0", "pre",
               "p4", "p3", "p2", "p1", "p0", "lk", "s3", "s2", "s1", "s0"]
    weights = {"l3": 8, "l2": 4, "l1": 2, "l0": 1}
    lines = ["* ctrl_cosim start",
             "vref ref 0 pulse(0 1.2 2n 50p 50p 3.95n 8n)",
             "vfb fb 0 pulse(0 1.2 1n 50p 50p 2.45n 5n)",
             "vrst rst 0 pwl(0 0 20n 0 20.1n 1.2)",
             "vamp amp 0 pwl(0 0 100n 0 100.1n 1.2)",
             "vearly early 0 0", "vlate late 0 0"]
    lines += bridges(names, "adc")
    lines += [f"acosim [{' '.join('d' + n for n in names)}] [{' '.join(outputs)}] ctrl",
              f'.model ctrl d_cosim(simulation="{CTRL_LIB}")',
              f"adac [{' '.join(outputs)}] [{' '.join('a' + n for n in outputs)}] dac",
              ".model dac dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)",
              "by y 0 v = " + "+".join(f"{w}*v(a{n})" for n, w in weights.items())
              + "+100*v(apre)+1000*(4*v(ab2)+2*v(ab1)+v(ab0))+10000*v(avb)+100000*v(ape)+1000000*v(abe)"]
    t, v = run_deck(tmp_path, lines, "ctrl.txt")

    # Rail on, filter bypassed, band 7, start-up code 15, preset and the pump off during reset
    held = 1000000 + 10000 + 7000 + 100
    assert level(t, v, 10e-9) == held + 15

    # The 32-cycle rail wait holds code 15 until 530 ns (274 ns without it), then one code down every 28 cycles
    assert level(t, v, 300e-9) == held + 15
    assert level(t, v, 520e-9) == held + 15
    assert level(t, v, 545e-9) == held + 14
    assert level(t, v, 745e-9) == held + 14
    assert level(t, v, 770e-9) == held + 13
    assert level(t, v, 1000e-9) == held + 12
