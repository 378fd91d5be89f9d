#!/usr/bin/env python3
"""Loop bench"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import agreement  # noqa: E402
import loop_lib as lib  # noqa: E402
import vco_point  # noqa: E402
from corner import CONTROL_LINES, STDCELLS, Corner, MeasureError, print_figure, report_time  # noqa: E402

BEHAV = ROOT / "spice" / "behav_vco_div.spice"
F_REF = 125e6
T_REF = 1 / F_REF

# Settling run
# The run ends 8 us after reset. The R1-C1 tail that follows the pull of ratio 8
# at the start of acquisition still read 33 to 47 ppm at 4.5 us (tt, points of
# the replica-referred ladder), and 65.6 ppm at 6 us at ss, where the preset lay
# 6514 ppm from the lock point (class-C code 13 on band 1).
SETTLE_RESET = 2e-9
SETTLE_STOP = 8e-6
SETTLE_WINDOWS = 2
SETTLE_WINDOW_S = 1e-6
SETTLE_MAX_STEP = 250e-12
SETTLE_COMPARED = 125

CTRL_OUTPUTS = ["boost_en", "pump_enable", "vgate_bypass", "band2", "band1", "band0", "ladder3", "ladder2",
                "ladder1", "ladder0", "preset", "p4", "p3", "p2", "p1", "p0", "lock", "state3", "state2", "state1",
                "state0"]



def log(message):
    print(f"loop: {message}", flush=True)


# Logic for ngspice

def build_cosim(corner, source, name, parameters):
    """Build a logic wrapper for d_cosim with chosen parameter values."""
    folder = corner.workdir / f"cosim_{name}"
    if folder.exists():
        subprocess.run(["rm", "-rf", str(folder)], check=True)
    folder.mkdir()
    wrapper = folder / f"{name}.v"
    wrapper.write_text((ROOT / "rtl" / "cosim" / f"{source}.sv").read_text().replace(
        f"module {source}", f"module {name}"))
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    options = [f"-G{key}={int(value)}" for key, value in parameters.items()]

    # ngspice reads options before the script name, so they follow "--"
    command = ["ngspice", "vlnggen", "--", "--default-language", "1800-2017", "-Wno-fatal",
               "--top-module", name, *options, wrapper.name, *sources]
    with open(folder / "vlnggen.log", "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=900)
    library = folder / f"{name}.so"
    if result.returncode != 0 or not library.is_file():
        raise MeasureError(f"logic build failed, see {folder / 'vlnggen.log'}")
    return library


def ctrl_lines(library, vdd, bridged, driven):
    """Logic through d_cosim.

    The bridged outputs become analog levels l_NAME, and the driven ones among
    them reach the analog side through kit buffers as NAME.
    """
    lines = [
        "* control logic",
        "aclkin [ref fb rst_a amp_a early late] [d_ref d_fb d_rst d_amp d_early d_late] logic_in",
        ".model logic_in adc_bridge(in_low={0:.3f} in_high={1:.3f} rise_delay=10p fall_delay=10p)".format(
            0.45 * vdd, 0.55 * vdd),
        "actrl [d_ref d_fb d_rst d_amp d_early d_late] [{}] control".format(
            " ".join(f"d_{name}" for name in CTRL_OUTPUTS)),
        f".model control d_cosim(simulation=\"{library}\")",
        "aout [{}] [{}] logic_out".format(" ".join(f"d_{name}" for name in bridged),
                                          " ".join(f"l_{name}" for name in bridged)),
        f".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p)",
    ]
    for name in driven:
        lines.append(f"xbuf_{name} {name} l_{name} vdd 0 sg13g2_buf_1")
    return lines


def reference_lines(vdd, delay):
    """125 MHz reference from a 50 ohm source, squared by a kit buffer."""
    return [
        "* reference clock",
        f"vrefsrc refsrc 0 pulse(0 {vdd} {delay:.4e} 50p 50p {T_REF / 2 - 50e-12:.4e} {T_REF:.4e})",
        "rrefsrc refsrc refin 50",
        "xrefbuf ref refin vdd 0 sg13g2_buf_4",
    ]


# Behavioural VCO fit

def behav_fit(curve, v_centre):
    """Polynomial of the tuning curve about v_centre, as behav_vco_div parameters.

    The degree is three, or one less than the number of sweep points.
    """
    offset = np.asarray(curve.vtune, dtype=float) - v_centre
    degree = min(3, offset.size - 1)
    if degree < 1:
        raise MeasureError(f"band {curve.band} has fewer than two sweep points")
    coefficients = np.polyfit(offset, curve.freq, degree)
    k3, k2, k1, f0 = np.concatenate((np.zeros(3 - degree), coefficients))
    error = np.max(np.abs(np.polyval(coefficients, offset) / curve.freq - 1))
    if error > 2e-3:
        raise MeasureError(f"polynomial misses the band {curve.band} sweep by {error * 100:.2f} %")
    return {"f0": f0, "v0": v_centre, "k1": k1, "k2": k2, "k3": k3}


def behav_frequency(fit, v):
    dv = np.asarray(v) - fit["v0"]
    return fit["f0"] + fit["k1"] * dv + fit["k2"] * dv ** 2 + fit["k3"] * dv ** 3


# fb drives the logic's clock-tree root as routed by the flow (tt Liberty and its
# extraction): 28 fF of wire to a buf_16, which drives 94 fF of the next level
FB_TREE_LINES = [
    "* clock-tree root of the logic on fb",
    "xfbroot fb_tree fb vdd 0 sg13g2_buf_16",
    "cfbwire fb 0 28f",
    "cfbtree fb_tree 0 94f",
]


# Settling run

SETTLE_SAVED = ["ref", "fb", "vtune", "vctrl", "zero", "icp", "ratio", "preset", "lock", "state3", "state2",
                "state1", "state0", "early", "late"]


def settle_deck(corner, library, fit, n_int, phase_deg, v_preset, cvar, delay):
    vdd = corner.vdd
    lines = [
        "* jiafrac settling run",
        f".include {corner.header}",
        f".include {STDCELLS}",
        f".include {corner.netlist}",
        f".include {BEHAV}",
        ".option method=trap",
        "",
        "vsup vdd 0 {}".format(vdd),
        "",
        *reference_lines(vdd, T_REF / 2),
        "",
        "* pump, filter and lock sampler on transistors",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "xcpref iref vdd 0 cp_ref",
        "xcp up upb dn dnb pump_enable iref vcp vdd 0 cp",
        "* A zero-volt probe joins pump and filter. Without it the run stopped once",
        "* on a too-small time step at tt.",
        "vsense vcp vctrl 0",
        "xfilter vctrl vtune preset vdd 0 loop_filter",
        "xsampler ref up dn early late vdd 0 lock_sampler",
        "",
        "* VCO and dividers in the phase domain",
        "* The behavioural divider reads the ratio word as logic levels, so no buffer sits on P.",
        ("xvco vtune d_p4 d_p3 d_p2 d_p1 d_p0 fb vdd 0 behav_vco_div f0={f0:.6e} v0={v0:.4f} k1={k1:.6e} k2={k2:.6e} "
         "k3={k3:.6e} pinit={pinit} delay={delay:.3e} phase={phase:.2f} cvar={cvar:.3e}").format(
            pinit=n_int, delay=delay, phase=phase_deg, cvar=cvar, **fit),
        *FB_TREE_LINES,
        "",
        "* reset, and amp_ok held high because this run has no detector",
        f"vrst rstsrc 0 pwl(0 0 {SETTLE_RESET:.4e} 0 {SETTLE_RESET + 100e-12:.4e} {vdd})",
        "rrst rstsrc rst_a 1k",
        f"vamp amp_a 0 {vdd}",
        "",
        *ctrl_lines(library, vdd, ["preset", "pump_enable", "lock", "state3", "state2", "state1", "state0"],
                    ["preset", "pump_enable"]),
        "",
        "* filter at the preset voltage",
        f".ic v(vctrl)={v_preset:.4f} v(vtune)={v_preset:.4f} v(xfilter.zero)={v_preset:.4f}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save v(ref) v(fb) v(vtune) v(vctrl) v(xfilter.zero) i(vsense) v(xvco.ratio) v(preset) v(l_lock) "
        "v(l_state3) v(l_state2) v(l_state1) v(l_state0) v(early) v(late)",
        "* ngspice lowers trtol to 1 here because of the XSPICE devices. Raising it",
        "* back to 7 saved no time and stopped the run twice on a too-small step.",
        f"tran 100p {SETTLE_STOP:.4e} 0 {SETTLE_MAX_STEP:.4e}",
        "echo settle: transient done",
        "wrdata settle.txt v(ref) v(fb) v(vtune) v(vctrl) v(xfilter.zero) i(vsense) v(xvco.ratio) v(preset) v(l_lock) "
        "v(l_state3) v(l_state2) v(l_state1) v(l_state0) v(early) v(late)",
        "rusage totiter traniter tranpoints",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def settle_measure(table, vdd, n_exact, fit):
    """Figures of the settling run from its waveforms."""
    t = table["time"]
    half = vdd / 2
    ref = lib.edge_times(t, table["ref"], half)
    fb = lib.edge_times(t, table["fb"], half)

    # Find where the loop closes: preset falls
    released = lib.edge_times(t, table["preset"], half, rising=False)
    if released.size == 0:
        raise MeasureError("preset was never released")
    closed = released[0]
    state = [int(table[f"state{k}"][-1] > half) for k in (3, 2, 1, 0)]

    # Ratio of each fb period, read mid-period from the latched word
    fb_after = fb[fb > closed]
    if fb_after.size < 200:
        raise MeasureError("too few fb edges after the loop closed")
    middle = 0.5 * (fb_after[1:] + fb_after[:-1])
    ratios = np.rint(np.interp(middle, t, table["ratio"])).astype(int)

    # Hold the frequency over the last windows
    first = int(np.argmax(fb_after >= t[-1] - SETTLE_WINDOW_S))
    target = 2 * n_exact * F_REF
    error_ppm = lib.settle_ppm(fb_after[first:], ratios[first:], target, SETTLE_WINDOWS)

    # Phase error and VCO frequency per ref cycle from the close on
    ref_after = ref[(ref > closed + T_REF) & (ref < t[-1] - T_REF)]
    errors = lib.slipping_phase_errors(ref_after, fb, T_REF)
    f_vco = behav_frequency(fit, table["vtune"])
    freq_ppm = []
    for a, b in zip(ref_after[:-1], ref_after[1:]):
        grid = np.linspace(a, b, 65)
        freq_ppm.append((np.mean(np.interp(grid, t, f_vco)) / target - 1) * 1e6)
    window = t >= t[-1] - SETTLE_WINDOW_S
    held = errors[ref_after >= t[-1] - SETTLE_WINDOW_S]
    if held.size == 0 or not np.all(np.isfinite(held)):
        raise MeasureError("the loop still slips cycles in the last window")
    static = float(np.mean(held))

    # Find where the modulator takes over from the search ratio
    running = np.nonzero(ratios != 8)[0]
    if running.size == 0:
        raise MeasureError("the modulator never took over")
    landing = int(np.searchsorted(ref_after, fb_after[running[0]] + T_REF / 2))
    nearest = int(np.argmin(np.abs(fb_after - ref_after[landing])))
    if not np.isfinite(errors[landing]):
        raise MeasureError("the loop slips a cycle where the modulator takes over")
    return {
        "settle_ppm": abs(error_ppm),
        "signed_ppm": error_ppm,
        "closed_s": closed,
        "state_end": lib.ratio_word(state),
        "lock_end": bool(table["lock"][-1] > half),
        "ref_after": ref_after,
        "phase_error_s": errors,
        "freq_error_ppm": np.array(freq_ppm),
        "ratios": ratios,
        "static_error_s": static,
        "vtune_end": float(np.mean(table["vtune"][window])),
        "landing_index": landing,
        "state_at_landing": [float(np.interp(ref_after[landing], t, table[name]))
                             for name in ("zero", "vctrl", "vtune")],
        "moduli_from_landing": ratios[nearest:],
        "landing_charge_c": float(np.sum(lib.cycle_charge(t, table["icp"], ref_after[landing:landing + 3],
                                                          T_REF))),
    }


def pfd_phase(error, pulse_charge, period):
    """Phase error as the PFD pairs it, from the nearest-edge error and the sign of its pump pulses.

    The phase at the release is arbitrary, and near half a period the nearest
    fb edge can be the one the PFD does not pair with the ref edge.
    """
    if pulse_charge < 0 < error:
        return error - period
    if error < 0 < pulse_charge:
        return error + period
    return error


def start_settling(corner, fit, n_int, n_frac, band, classc, v_preset, cvar, delay):
    log(f"settling run: band {band}, ladder code {classc}, N = {n_int} + {n_frac}/2^20")
    library = build_cosim(corner, "ctrl_cosim", "ctrl_settle", {
        "MANUAL_RESET": 1, "BAND_RESET": band, "CLASSC_CODE_RESET": classc,
        "N_INT_RESET": n_int, "N_FRAC_RESET": n_frac})
    log("settling run: logic built, transient started")
    deck = corner.workdir / "settle.sp"
    deck.write_text(settle_deck(corner, library, fit, n_int, 90.0, v_preset, cvar, delay))
    return lib.start_ngspice(str(deck), str(corner.workdir)), time.monotonic()


def finish_settling(corner, job, fit, n_exact):
    text = lib.finish_ngspice(job[0])
    log(f"settling run: {time.monotonic() - job[1]:.0f} s of ngspice")
    if "settle: transient done" not in text:
        raise MeasureError("settling transient did not finish")
    table = lib.read_wrdata(str(corner.workdir / "settle.txt"), SETTLE_SAVED)
    if table["time"][-1] < 0.999 * SETTLE_STOP:
        raise MeasureError(f"settling run stopped at {table['time'][-1] * 1e6:.3f} us")
    return settle_measure(table, corner.vdd, n_exact, fit)


# Ten-cycle run

TEN_CYCLES = 10
# The core settles as a VCO point does: settle aids and the vbuf hold until
# 22 ns, the gate filter bypassed until 30 ns, and the loop filter held at the
# lock point of the point's tuning curve
TEN_ENGAGE = vco_point.SETTLE
TEN_READ_DELAY = vco_point.READ_DELAY
# The whole loop ran about 380 ppm faster than the VCO point at the same vtune
# (tt), so the control script counts 12 VCO cycles after the engage and moves
# the held level by the error over Kvco. The filter is released 2 ns later, and
# the start is judged no earlier than 1 ns after that.
TEN_TRIM_CYCLES = 12
TEN_TRIM_AT = TEN_ENGAGE + 6.5e-9
TEN_TRIM_LIMIT = 0.02
TEN_RELEASE = TEN_TRIM_AT + 2e-9
TEN_START_WINDOW = 2e-9
TEN_START_DELAY = 1e-9
TEN_LIMIT = 150e-9
# trtol 7 took 16% fewer steps than 3 in the judged pass at ss and moved its
# phase errors by at most 6 ps. The first pass of the old start stopped once on
# a collapsed step at vtune with a 6 ps maximum step, so a stopped run is
# repeated at trtol 3 and 3 ps.
TEN_TRIES = ((7, 6e-12), (3, 3e-12))
TEN_KICK = 0.1
TEN_PHASE_STEP = 1.0e-9
TEN_DEADBAND = 25e-12
TEN_BREAKPOINTS = 4
MMD_LATENCY = 1
SEED_TOP_BITS = 11

TEN_SAVED = ["ref", "fb", "outp", "outn", "icp", "isup", "clk_out", "vtune", "p4", "p3", "p2", "p1", "p0",
             "early", "late", "amp_ok", "vboost", "vgate", "pump_en"]


def cosim_word(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def mash_inputs(n_int, frac_top, seed_top):
    """mash_cosim input nodes, MSB first, for fixed words."""
    nodes = ["d_mclk", "d_high", "d_enable", "d_low"]
    for bit in cosim_word(n_int, 5) + cosim_word(frac_top, SEED_TOP_BITS) + cosim_word(seed_top, SEED_TOP_BITS):
        nodes.append("d_high" if bit else "d_low")
    return nodes


def mash_cosim_n(n_int, frac_top):
    """N that mash_cosim runs at: the fraction keeps its top bits and an LSB of 1."""
    return n_int + ((frac_top << 9) | 1) / 2 ** 20


LADDER_INSTANCE = "xtop.xladder"
LADDER_OP_FILE = "ladder_op.txt"


def ladder_op_deck(corner, code, bypass=1):
    """Operating point of gate_bias alone at code, fed from the bias cell, with the filter bypassed or engaged."""
    vdd = corner.vdd
    lines = [
        "* gate bias at its lock code",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        f"vsup vdd 0 {vdd}",
        "xbias ib_div2 ib_out ib_fb ib_gate vdd 0 bias",
        "xloadout ib_out ib_out 0 0 sg13_lv_nmos w=2u l=0.26u",
        "xloadfb ib_fb ib_fb 0 0 sg13_lv_nmos w=2u l=0.26u",
        ".option rshunt=1e12",
        "xlad ladder3 ladder2 ladder1 ladder0 bypass ib_gate vgate vboost vdd 0 gate_bias",
        "xboost 0 0 vboost vdd 0 gate_boost",
    ]
    levels = dict(zip(["ladder3", "ladder2", "ladder1", "ladder0"], cosim_word(code, 4)))
    levels["bypass"] = bypass
    for name, bit in levels.items():
        lines += [f"v{name} {name}_src 0 {bit * vdd}", f"r{name} {name}_src {name} 1k"]
    lines += [".control", *CONTROL_LINES, "op", f"print all > {LADDER_OP_FILE}", "echo ladder: op done", "quit",
              ".endc", ".end", ""]
    return "\n".join(lines)


# Nets of the offset buffer that the whole deck's operating point finds itself
# With nodesets on them the ten-cycle deck at tt failed gmin and source stepping
# and stopped on "Transient op failed" at both trtols (.ci/run on 2d71896); ss and
# ff passed. Left free, the deck's operating point converged at tt, ss and ff.
FREE_LADDER_NETS = frozenset({"tofs", "tbt", "bo1"})


def ladder_nodesets(text, instance=LADDER_INSTANCE, prefix="xlad", free=FREE_LADDER_NETS):
    """.nodeset lines for the nets of the gate_bias instance from a 'print all' listing of its own op.

    Nets in free get no nodeset.
    """
    values = vco_point.parse_levels(text, prefix, "ladder op")
    if "vbuf" not in values:
        raise MeasureError("ladder op lists no vbuf of the gate bias")
    pairs = [f"v({instance}.{net})={value:.6g}" for net, value in sorted(values.items()) if net not in free]
    return [(".nodeset " if index == 0 else "+ ") + " ".join(pairs[index:index + 6])
            for index in range(0, len(pairs), 6)]


def ladder_op(corner, code):
    """Nodesets of the gate bias at code and its vbuf level, from its own op in the bench's folder."""
    folder = corner.workdir / f"ladder_op_{code}"
    folder.mkdir(parents=True, exist_ok=True)
    listing = folder / LADDER_OP_FILE
    if listing.exists():
        listing.unlink()
    deck = folder / "ladder_op.sp"
    deck.write_text(ladder_op_deck(corner, code))
    text = lib.run_ngspice(str(deck), str(folder))
    if "ladder: op done" not in text or not listing.exists():
        raise MeasureError(f"gate bias op at code {code} failed, see {folder}")
    text = listing.read_text()
    return ladder_nodesets(text), vco_point.parse_levels(text, "xlad", "ladder op")["vbuf"]


def ten_deck(corner, settings):
    """One transient: the core settles with the pump off, then the judged cycles after the phase step.

    The control script trims the held filter level after the engage, stops at
    the first rising fb_clk that leaves room for the start window after the
    release, and places the modulator's enable, the pump enable, the switch to
    the periodic reference and its stepped edges from that edge, so the judged
    cycles need no earlier pass to find the divider.
    """
    vdd = corner.vdd
    s = settings
    lines = [
        "* jiafrac ten-cycle run",
        f".include {corner.header}",
        f".include {STDCELLS}",
        f".include {corner.netlist}",
        f".include {ROOT / 'spice' / 'coil.spice'}",
        f".include {ROOT / 'spice' / 'mmd.spice'}",
        f".include {ROOT / 'spice' / 'jiafrac_top.spice'}",
        "* A 1 Tohm shunt on every node gives the floating filter and bias nodes a DC path.",
        "* Without it the operating point of the second core failed in gmin and source stepping.",
        ".option method=trap rshunt=1e12",
        "",
        f"vsup vdd 0 {vdd}",
        "xtop ref_clk clk_out fb_clk amp_ok early late band2 band1 band0 ladder3 ladder2 ladder1 ladder0 "
        "vgate_bypass preset pump_en boost_en p4 p3 p2 p1 p0 vdd 0 jiafrac_top",
        "",
        "* output load and logic input estimates",
        "cload clk_out 0 100f",
        *[line.replace(" fb ", " fb_clk ") for line in FB_TREE_LINES],
        "camp amp_ok 0 2f",
        "cearly early 0 2f",
        "clate late 0 2f",
        "",
        *reference_follower(vdd),
        "",
        "* band, ladder code, preset and rail enable held from 1 kohm sources",
    ]
    levels = dict(zip(["band2", "band1", "band0"], cosim_word(s["band"], 3)))
    levels.update(zip(["ladder3", "ladder2", "ladder1", "ladder0"], cosim_word(s["classc"], 4)))
    levels["preset"] = 0
    levels["boost_en"] = 0
    for name, bit in levels.items():
        lines += [f"v{name} {name}_src 0 {bit * vdd}", f"r{name} {name}_src {name} 1k"]
    lines += [
        "",
        "* gate filter bypassed until the engage, pump enabled by the control script",
        f"vvgate_bypass vgate_bypass_src 0 pwl(0 {vdd} {TEN_ENGAGE:.6e} {vdd} "
        f"{TEN_ENGAGE + vco_point.ENGAGE_EDGE:.6e} 0)",
        "rvgate_bypass vgate_bypass_src vgate_bypass 1k",
        f"vpump_en pump_en_src 0 pulse(0 {vdd} 1 100p 100p 1 2)",
        "rpump_en pump_en_src pump_en 1k",
        "",
        "* modulator, clocked once by a start pulse, enabled by the control script",
        f"vstart start_src 0 pwl(0 0 0.2n 0 0.25n {vdd} 0.7n {vdd} 0.75n 0)",
        "rstart start_src start 1k",
        "xmclk mclk fb_clk start vdd 0 sg13g2_or2_1",
        f"venable enable_src 0 pulse(0 {vdd} 1 100p 100p 1 2)",
        "renable enable_src enable 1k",
        "amashin [mclk enable vdd 0] [d_mclk d_enable d_high d_low] logic_in",
        ".model logic_in adc_bridge(in_low={0:.3f} in_high={1:.3f} rise_delay=10p fall_delay=10p)".format(
            0.45 * vdd, 0.55 * vdd),
        "amash [{}] [d_p4 d_p3 d_p2 d_p1 d_p0] modulator".format(
            " ".join(mash_inputs(s["n_int"], s["frac_top"], s["seed_top"]))),
        f".model modulator d_cosim(simulation=\"{s['library']}\")",
        "apout [d_p4 d_p3 d_p2 d_p1 d_p0] [p4 p3 p2 p1 p0] logic_out",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p)",
        "",
        *settle_lines(s),
        "",
        "* oscillator kick and filter at the lock point",
        "* These hold the transient's own operating point, which keeps the charge of",
        "* every kit capacitor and the inner nodes of the MOS models. A uic start",
        "* lost that charge and stopped on a collapsed step at vtune. With further",
        "* .ic values on the bias cell and the buffers the operating point failed.",
        "* The 0.1 V kick drives about the coil current of the steady swing.",
        "* vgate and the gates are left to the operating point, which the gate bias sets",
        ".ic v(xtop.outp)={0:.3f} v(xtop.outn)={1:.3f} v(xtop.vctrl)={2:.4f} v(xtop.vtune)={2:.4f} "
        "v(xtop.xfilter.zero)={2:.4f}".format(vdd + TEN_KICK, vdd - TEN_KICK, s["v_lock"]),
        "",
        "* gate bias nets from the cell's own operating point at the code",
        "* The replica-referred ladder left the whole deck's operating point without a",
        "* solution in gmin and source stepping (tt, code 9). These are starting guesses only.",
        *s.get("nodesets", []),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"set xtrtol={s['trtol']}",
        *judged_cycle_script(vdd, s),
        "echo ten: ten done",
        "wrdata ten.txt {}".format(" ".join(TEN_VECTORS)),
        "rusage totiter traniter tranpoints",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def settle_lines(s):
    """Holds that settle the core as a VCO point settles, and the loop filter's hold until TEN_RELEASE."""
    hold_end = vco_point.hold_release(s["classc"], TEN_ENGAGE)
    edge = vco_point.ENGAGE_EDGE
    aids = [line.replace("v(vgate)", "v(xtop.vgate)") for line in vco_point.aid_lines(s["core_nets"], "xtop.xcore")]
    return [
        "* vbuf held at the ladder's own level while the core settles",
        "* The hold closes one edge after the operating point. Held there, the",
        "* unity-gain buffer loses its feedback, and at ff the operating point then",
        "* failed in gmin and source stepping. Its free level is the held one.",
        f"vhold hold 0 {s['vbuf']:.9g}",
        f"shold hold {LADDER_INSTANCE}.{vco_point.LINK_NET} holdctl 0 swhold",
        f"vholdctl holdctl 0 pwl(0 0 {edge:.6e} 1 {hold_end:.6e} 1 {hold_end + edge:.6e} 0)",
        ".model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e12",
        "",
        *aids,
        "",
        "* loop filter held at the lock point until the trim has settled",
        "* The varactors draw charge from vtune as the swing grows, and the source",
        "* supplies it. vtune is held through 100 ohm, which leaves it the ripple that",
        "* its own capacitance sets.",
        f"vfilterhold filterhold 0 {s['v_lock']:.6f}",
        "sholdctrl filterhold xtop.vctrl filterctl 0 swhold",
        "sholdzero filterhold xtop.xfilter.zero filterctl 0 swhold",
        "sholdtune filterhold xtop.vtune filterctl 0 swtune",
        ".model swtune sw vt=0.5 vh=0.1 ron=100 roff=1e12",
        f"vfilterctl filterctl 0 pwl(0 1 {TEN_RELEASE:.6e} 1 {TEN_RELEASE + edge:.6e} 0)",
    ]


def reference_follower(vdd):
    """Reference that follows fb_clk through a kit buffer until the mux selects the periodic source.

    The periodic source, the mux select and the enables start a second past
    the run, and the control script moves them once it knows the divider's
    phase. Until then the PFD sees ref and fb together and holds no pump state.
    """
    period = T_REF
    return [
        "* reference following fb_clk, then from a 50 ohm source",
        "xfollow follow fb_clk vdd 0 sg13g2_buf_4",
        f"vrefsrc refsrc 0 pulse(0 {vdd} 1 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})",
        "rrefsrc refsrc periodic 50",
        f"vsel selsrc 0 pulse(0 {vdd} 1 50p 50p 1 2)",
        "rsel selsrc sel 1k",
        "xrefmux ref_clk follow periodic sel vdd 0 sg13g2_mux2_1",
    ]


def judged_cycle_script(vdd, s):
    """Control lines that run to the first rising fb_clk late enough to place the judged cycles from it.

    First the held filter level is trimmed by the frequency error over
    TEN_TRIM_CYCLES VCO cycles after the engage. The next fb edge after the
    chosen one comes 2 N_int VCO cycles later, because the modulator is
    still disabled. The pump is enabled and the mux switched half a reference
    period before that edge, the modulator is enabled 1.5 ns before it, and the
    first periodic ref edge leads it by the pump's static error plus the step.
    """
    span = 2 * s["n_int"] / s["f_target"]
    lead = s["static_error"] + TEN_PHASE_STEP
    judged = TEN_CYCLES * T_REF + T_REF / 2 + 1e-9
    arm = TEN_RELEASE + vco_point.ENGAGE_EDGE + TEN_START_DELAY + TEN_START_WINDOW + T_REF / 2 - span
    trim_from = TEN_ENGAGE + vco_point.ENGAGE_EDGE + TEN_READ_DELAY
    crossing = "v(xtop.outp)=v(xtop.outn)"
    return [
        f"stop when time > {TEN_TRIM_AT:.4e}",
        f"tran 1p {TEN_LIMIT:.4e} 0 {s['max_step']:.4e}",
        "delete all",
        f"meas tran trim_first when {crossing} rise=1 td={trim_from:.4e}",
        f"meas tran trim_last when {crossing} rise={TEN_TRIM_CYCLES + 1} td={trim_from:.4e}",
        f"let trim_ppm = ({TEN_TRIM_CYCLES} / (trim_last - trim_first) / {s['f_target']:.9e} - 1) * 1e6",
        f"let trim_v = {s['v_lock']:.6f} - trim_ppm * {1e-6 * s['f_target'] / s['kvco']:.6e}",
        "echo ten: trimmed ppm $&trim_ppm vtune $&trim_v",
        "alter @vfilterhold[dc] = $&trim_v",
        f"stop when v(fb_clk) < {0.3 * vdd:.3f} when time > {arm:.4e}",
        "resume",
        "delete all",
        f"stop when v(fb_clk) > {0.7 * vdd:.3f}",
        "resume",
        "delete all",
        "let fb_edge = time[length(time) - 1]",
        f"let judged_fb = fb_edge + {span:.6e}",
        f"let switch_at = judged_fb - {T_REF / 2:.6e}",
        f"let first_ref = judged_fb - {lead:.6e}",
        "let enable_at = judged_fb - 1.5e-9",
        f"let finish = first_ref + {judged:.6e}",
        f"alter @vrefsrc[pulse] = [ 0 {vdd} $&first_ref 50p 50p {T_REF / 2 - 50e-12:.4e} {T_REF:.4e} ]",
        f"alter @vsel[pulse] = [ 0 {vdd} $&switch_at 50p 50p 1 2 ]",
        f"alter @vpump_en[pulse] = [ 0 {vdd} $&switch_at 100p 100p 1 2 ]",
        f"alter @venable[pulse] = [ 0 {vdd} $&enable_at 100p 100p 1 2 ]",
        "echo ten: placed fb_edge $&fb_edge switch_at $&switch_at first_ref $&first_ref finish $&finish",
        "stop when time > $&finish",
        "resume",
    ]


TEN_VECTORS = ["v(xtop.ref)", "v(fb_clk)", "v(xtop.outp)", "v(xtop.outn)", "i(v.xtop.vprobe)", "i(vsup)",
               "v(clk_out)", "v(xtop.vtune)", "v(xtop.p4_b)", "v(xtop.p3_b)", "v(xtop.p2_b)", "v(xtop.p1_b)",
               "v(xtop.p0_b)", "v(early)", "v(late)", "v(amp_ok)", "v(xtop.vboost)", "v(xtop.vgate)",
               "v(xtop.pump_en_b)"]


def placed_times(text):
    """Times that the control script placed, from its echo line in the log."""
    found = re.findall(r"^ten: placed (.*)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the log holds {len(found)} placement lines, expected 1")
    fields = found[0].split()
    if len(fields) != 8 or fields[0::2] != ["fb_edge", "switch_at", "first_ref", "finish"]:
        raise MeasureError(f"garbled placement line: {found[0]}")
    try:
        values = [float(x) for x in fields[1::2]]
    except ValueError:
        raise MeasureError(f"garbled placement line: {found[0]}") from None
    times = dict(zip(fields[0::2], values))
    if not all(np.isfinite(v) and v > 0 for v in values) or not (
            times["fb_edge"] < times["switch_at"] < times["first_ref"] < times["finish"]):
        raise MeasureError(f"placement times out of order: {found[0]}")
    return times


def trimmed_level(text):
    """Frequency error before the trim (ppm) and the trimmed filter level (V), from the log."""
    found = re.findall(r"^ten: trimmed ppm (\S+) vtune (\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the log holds {len(found)} trim lines, expected 1")
    try:
        ppm, vtune = (float(x) for x in found[0])
    except ValueError:
        raise MeasureError(f"garbled trim line: {' '.join(found[0])}") from None
    if not (np.isfinite(ppm) and np.isfinite(vtune) and 0 < vtune < 2):
        raise MeasureError(f"trim values out of range: {' '.join(found[0])}")
    return {"ppm": ppm, "vtune": vtune}


def crossings_15_16(ratios):
    """Indices k where ratios k and k + 1 lie on opposite sides of 15/16, up and down."""
    up = [k for k in range(len(ratios) - 1) if ratios[k] <= 15 < ratios[k + 1]]
    down = [k for k in range(len(ratios) - 1) if ratios[k + 1] <= 15 < ratios[k]]
    return up, down


def choose_seed(n_int, frac_top, cycles):
    """First seed whose ratios cross 15/16 both ways within the given cycles."""
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    from mash_model import sequence
    frac = (frac_top << 9) | 1
    for seed_top in range(1 << SEED_TOP_BITS):
        ratios = sequence(n_int, frac, seed_top << 9, cycles=cycles)
        up, down = crossings_15_16(ratios)
        if up and down:
            return seed_top, ratios
    raise MeasureError("no seed crosses 15/16 both ways")


def ten_cycle_run(corner, band, classc, v_lock, kvco, n_int, frac_top, static_error):
    log(f"ten-cycle run: band {band}, ladder code {classc}, vtune {v_lock:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V")
    seed_top, sequence = choose_seed(n_int, frac_top, 8)
    log(f"ten-cycle run: seed {seed_top << 9} gives ratios {' '.join(map(str, sequence))}")
    library = build_cosim(corner, "mash_cosim", "mash_ten", {})
    nodesets, vbuf = ladder_op(corner, classc)
    settings = {"band": band, "classc": classc, "v_lock": v_lock, "n_int": n_int, "frac_top": frac_top,
                "seed_top": seed_top, "library": library, "nodesets": nodesets, "vbuf": vbuf,
                "core_nets": vco_point.core_nets(Path(corner.netlist).read_text()),
                "f_target": 2 * mash_cosim_n(n_int, frac_top) * F_REF, "static_error": static_error,
                "kvco": kvco}

    # Try the looser truncation error first, and fall back if the run stops
    problems = []
    for trtol, max_step in TEN_TRIES:
        settings["trtol"], settings["max_step"] = trtol, max_step
        try:
            return ten_pass(corner, settings)
        except MeasureError as problem:
            problems.append(f"trtol {trtol}, {max_step * 1e12:.0f} ps: {problem}")
            log(f"ten-cycle run: failed at trtol {trtol} and {max_step * 1e12:.0f} ps: {problem}")
    raise MeasureError("; ".join(problems))


def ten_pass(corner, settings):
    """Run the ten-cycle deck once and measure it."""
    deck = corner.workdir / "ten.sp"
    deck.write_text(ten_deck(corner, settings))
    (corner.workdir / "ten.txt").unlink(missing_ok=True)
    started = time.monotonic()
    text = lib.run_ngspice(str(deck), str(corner.workdir), breakpoints=TEN_BREAKPOINTS)
    if "ten: ten done" not in text:
        raise MeasureError("ten-cycle transient did not finish")
    log(f"ten-cycle run: {time.monotonic() - started:.0f} s of ngspice at trtol {settings['trtol']}")
    trim = trimmed_level(text)
    log(f"ten-cycle run: {trim['ppm']:.0f} ppm from the target after the engage, filter held at "
        f"{trim['vtune']:.5f} V instead of {settings['v_lock']:.5f} V")
    if abs(trim["vtune"] - settings["v_lock"]) > TEN_TRIM_LIMIT:
        raise MeasureError(f"the trim moved the filter by more than {TEN_TRIM_LIMIT * 1e3:.0f} mV")
    placed = placed_times(text)
    log("ten-cycle run: fb edge at {fb_edge:.4e} s, pump enabled at {switch_at:.4e} s, first ref at "
        "{first_ref:.4e} s".format(**placed))
    table = lib.read_wrdata(str(corner.workdir / "ten.txt"), TEN_SAVED)
    if table["time"][-1] < placed["finish"] - 1e-12:
        raise MeasureError(f"ten-cycle run stopped at {table['time'][-1] * 1e9:.2f} ns")
    enabled = lib.edge_times(table["time"], table["pump_en"], corner.vdd / 2)
    if enabled.size != 1:
        raise MeasureError(f"pump enable rose {enabled.size} times, expected once")
    result = ten_measure(table, corner.vdd, placed["first_ref"], settings["f_target"])
    result["start_ppm"] = start_ppm(table, enabled[0], settings["f_target"])
    result["enabled_s"] = float(enabled[0])
    return result


def start_ppm(table, enabled, target):
    """VCO frequency over the TEN_START_WINDOW before the pump is enabled, in ppm of target (signed)."""
    t = table["time"]
    window = (enabled - TEN_START_WINDOW, enabled)
    opens = TEN_RELEASE + vco_point.ENGAGE_EDGE + TEN_START_DELAY
    if window[0] < opens - 1e-12:
        raise MeasureError(f"the start window opens at {window[0] * 1e9:.2f} ns, before the loop filter "
                           f"has been free for {TEN_START_DELAY * 1e9:.0f} ns ({opens * 1e9:.2f} ns)")
    vco = lib.edge_times(t, table["outp"] - table["outn"], 0.0)
    return lib.window_frequency_ppm(vco, *window, target)


def rail_offset_mv(vboost, vdd):
    """Largest distance of the pumped rail from vdd, in mV, which is small while the rail is off."""
    vboost = np.asarray(vboost, dtype=float)
    if vboost.size == 0 or not np.all(np.isfinite(vboost)):
        raise MeasureError("no finite vboost samples")
    return 1e3 * float(np.max(np.abs(vboost - vdd)))


def ten_measure(table, vdd, first_ref, target):
    """Figures of the ten-cycle run."""
    t = table["time"]
    half = vdd / 2
    ref = lib.edge_times(t, table["ref"], half)
    fb = lib.edge_times(t, table["fb"], half)
    bounding_ref = ref[ref > first_ref - T_REF / 4][:TEN_CYCLES + 1]
    if bounding_ref.size != TEN_CYCLES + 1:
        raise MeasureError(f"{bounding_ref.size} judged ref edges, expected {TEN_CYCLES + 1}")
    judged_ref = bounding_ref[:TEN_CYCLES]

    # Count VCO cycles in each divider period of the window
    vco = lib.edge_times(t, table["outp"] - table["outn"], 0.0)
    window_fb = fb[(fb > judged_ref[0] - T_REF / 2) & (fb < judged_ref[-1] + T_REF / 2)]
    counts = lib.cycle_counts(vco, window_fb)
    before = fb[fb < window_fb[0]]
    if before.size < MMD_LATENCY:
        raise MeasureError("no divider period before the window to read the first ratio from")
    edges_for_ratio = np.concatenate((before[-MMD_LATENCY:], window_fb))
    middle = 0.5 * (edges_for_ratio[1:] + edges_for_ratio[:-1])
    bits = [table[f"p{k}"] for k in (4, 3, 2, 1, 0)]
    commanded = lib.sample_ratios(t, bits, middle[:counts.size], vdd)
    errors = lib.count_errors(counts, commanded)

    # Pump charge and phase error, cycle by cycle
    phase = lib.paired_phase_errors(judged_ref, fb, T_REF)
    charge = lib.cycle_charge(t, table["icp"], judged_ref, T_REF)

    # Supply power and output duty over the window
    span = (judged_ref[0], judged_ref[-1])
    power = lib.mean_power(t, -table["isup"], vdd, *span)
    inside = (t >= span[0]) & (t <= span[1])
    duty = lib.duty_pct(t[inside], table["clk_out"][inside], half)
    return {
        "count_errors": errors,
        "counts": counts,
        "freq_ppm": agreement.cycle_frequency_ppm(vco, bounding_ref, target),
        "commanded": commanded,
        "phase_error_s": phase,
        "charge_c": charge,
        "power_mw": power * 1e3,
        "duty_pct": duty,
        "vboost_offset_mv": rail_offset_mv(table["vboost"][inside], vdd),
        "early_flags": int(np.count_nonzero(np.interp(judged_ref + T_REF / 2, t, table["early"]) > half)),
        "late_flags": int(np.count_nonzero(np.interp(judged_ref + T_REF / 2, t, table["late"]) > half)),
    }


# Comparison with the model

def settle_comparison(settle, params, fit):
    """Model run from the filter state where the modulator took over, against the run.

    The model starts from the three capacitor voltages and the phase error
    that the run shows there, with the behavioural VCO's tuning curve and the
    run's ratios, and both are compared cycle by cycle on frequency error.
    """
    from model.timedomain import LoopSimulator

    start = settle["landing_index"]
    cycles = min(SETTLE_COMPARED, settle["freq_error_ppm"].size - start)
    if cycles < SETTLE_COMPARED // 2:
        raise MeasureError("too few settling cycles to compare")

    def slope(v):
        dv = v - fit["v0"]
        return fit["k1"] + 2 * fit["k2"] * dv + 3 * fit["k3"] * dv ** 2

    # Pair the first phase error as the PFD did, from the pulses of the first three cycles
    pulses = settle["landing_charge_c"] - 3 * params.i_offset * T_REF
    first_error = pfd_phase(settle["phase_error_s"][start], pulses, T_REF)
    if first_error != settle["phase_error_s"][start]:
        log(f"settling run: the PFD paired the landing at {first_error * 1e9:.2f} ns, "
            f"the nearest fb edge lies at {settle['phase_error_s'][start] * 1e9:.2f} ns")

    simulator = LoopSimulator(params, frequency=lambda v: float(behav_frequency(fit, v)), slope=slope)
    model = simulator.run(cycles, settle["state_at_landing"], first_error, moduli=settle["moduli_from_landing"])
    run = settle["freq_error_ppm"][start:start + cycles]
    return agreement.settle_agreement(run, model["freq_error_ppm"][:cycles]), run[0]


def step_comparison(ten, params, static_error):
    """Model frequency after the phase step with the run's ratios, against the ten-cycle run."""
    run = ten["freq_ppm"]
    model = agreement.step_model(params, ten["phase_error_s"][0], run.size, ten["commanded"],
                                 static_error=static_error)
    return agreement.step_agreement(run, model[:run.size]), ten["phase_error_s"][0] - static_error


# Plot of the settling run

def plot_settling(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = lib.read_wrdata(str(Path(folder) / "settle.txt"), SETTLE_SAVED)
    t = table["time"]
    half = float(np.max(table["ref"])) / 2
    ref = lib.edge_times(t, table["ref"], half)
    fb = lib.edge_times(t, table["fb"], half)
    ref = ref[(ref > t[0] + T_REF) & (ref < t[-1] - T_REF)]
    keep = [k for k, when in enumerate(ref) if np.min(np.abs(fb - when)) < T_REF / 2]
    errors = lib.phase_errors(ref[keep], fb, T_REF)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.plot(t * 1e6, table["vtune"], linewidth=0.8)
    top.set_ylabel("vtune (V)")
    bottom.plot(ref[keep] * 1e6, errors * 1e9, ".", markersize=1.5)
    bottom.set_ylabel("fb - ref (ns)")
    bottom.set_xlabel("time (us)")
    top.set_title("Settling run at tt (schematic pump and filter, behavioural VCO)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


# Bench

FIGURES = ["settle_ppm", "count_errors", "wrong_sign_cycles", "step_error_pct", "settle_error_pct",
           "power_mw", "duty_pct", "ten_start_ppm"]


def loop_work(corner, nominal, details):
    from model import lock
    import vco_lib

    n_int, n_frac = int(np.floor(nominal.n)), int(round((nominal.n - np.floor(nominal.n)) * 2 ** 20))
    target = 2 * (n_int + n_frac / 2 ** 20) * F_REF
    curves, presets = details["curves"], details["presets"]
    bands = lock.search_bands(presets, target, F_REF)
    if any(b not in curves for b in bands):
        raise MeasureError(f"the band search can return bands {bands}, and not all of them are measured")
    band = min(bands, key=lambda b: abs(presets[b] - target))
    classc = vco_lib.classc_code(corner.name)
    v_lock = curves[band].vtune_at(target)
    if v_lock is None:
        raise MeasureError(f"band {band} does not reach {target / 1e9:.4f} GHz")
    fit = behav_fit(curves[band], v_lock)
    preset_ppm = (float(behav_frequency(fit, nominal.v_preset)) / target - 1) * 1e6
    log(f"band {band}, lock at vtune {v_lock:.4f} V, preset {nominal.v_preset:.4f} V is {preset_ppm:.0f} ppm off")
    results = {}
    failures = []

    # Take the vtune load, the divider delay and the pump's static error from the blocks
    cvar = agreement.vtune_load_capacitance(corner, v_lock)
    delay = agreement.divider_delay(corner)
    static_blocks = agreement.static_error(corner, v_lock, band)
    log(f"vtune load {cvar * 1e12:.3f} pF, divider delay {delay * 1e12:.0f} ps, "
        f"pump static error {static_blocks * 1e12:.0f} ps")
    model_params = agreement.with_static_error(nominal, static_blocks)

    # Start the settling run, which runs beside the ten-cycle run unless LOOP_JOBS is 1
    settle_job = None
    try:
        settle_job = start_settling(corner, fit, n_int, n_frac, band, classc, nominal.v_preset, cvar, delay)
        if os.environ.get("LOOP_JOBS", "2") == "1":
            lib.finish_ngspice(settle_job[0])
    except (MeasureError, subprocess.SubprocessError) as problem:
        failures.append(f"settling run: {problem}")
        settle_job = None

    # Ten cycles on transistors
    ten = None
    try:
        frac_top = n_frac >> 9
        n_ten = mash_cosim_n(n_int, frac_top)
        v_ten = curves[band].vtune_at(2 * n_ten * F_REF)
        ten = ten_cycle_run(corner, band, classc, v_ten, float(curves[band].kvco(v_ten)), n_int, frac_top,
                            static_blocks)
        for name in ("count_errors", "power_mw", "duty_pct", "vboost_offset_mv"):
            results[name] = ten[name]
        results["ten_start_ppm"] = abs(ten["start_ppm"])
        log(f"ten-cycle run: {ten['start_ppm']:.1f} ppm from the target over the "
            f"{TEN_START_WINDOW * 1e9:.0f} ns before the pump was enabled at {ten['enabled_s'] * 1e9:.2f} ns")
        log("ten-cycle run: counts " + " ".join(map(str, ten["counts"])) + ", commanded "
            + " ".join(str(2 * r) for r in ten["commanded"]))
        log("ten-cycle run: phase error (ps) " + " ".join(f"{e * 1e12:.0f}" for e in ten["phase_error_s"]))
        log("ten-cycle run: charge (fC) " + " ".join(f"{q * 1e15:.1f}" for q in ten["charge_c"]))
        log(f"ten-cycle run: early {ten['early_flags']}, late {ten['late_flags']}")
        log(f"ten-cycle run: vboost within {ten['vboost_offset_mv']:.2f} mV of vdd, rail off in lock")
    except (MeasureError, ValueError, RuntimeError, subprocess.SubprocessError) as problem:
        failures.append(f"ten-cycle run: {problem}")

    # Finish the settling run
    static_error = None
    if settle_job is not None:
        try:
            settle = finish_settling(corner, settle_job, fit, n_int + n_frac / 2 ** 20)
            results["settle_ppm"] = settle["settle_ppm"]
            static_error = settle["static_error_s"]
            log(f"settling run: {settle['signed_ppm']:.2f} ppm over the last {SETTLE_WINDOW_S * 1e6:.1f} us, "
                f"state {settle['state_end']}, lock {int(settle['lock_end'])}, "
                f"static error {static_error * 1e12:.0f} ps, vtune {settle['vtune_end']:.4f} V")
            error, f_error = settle_comparison(settle, model_params, fit)
            results["settle_error_pct"] = error
            log(f"settling run: model compared from {f_error:.0f} ppm over {SETTLE_COMPARED} cycles")
        except (MeasureError, ValueError, RuntimeError, subprocess.SubprocessError) as problem:
            failures.append(f"settling run: {problem}")

    # Judge the pump's sign against the lock point of the settling run
    if ten is not None and static_error is not None:
        try:
            wrong, judged = lib.wrong_sign_cycles(ten["phase_error_s"], ten["charge_c"], static_error,
                                                  TEN_DEADBAND)
            results["wrong_sign_cycles"] = wrong
            log(f"ten-cycle run: {judged} cycles judged for sign")
        except (MeasureError, ValueError, RuntimeError) as problem:
            failures.append(f"ten-cycle sign: {problem}")

    # Compare the step with the model at the blocks' static error
    if ten is not None:
        try:
            params = nominal.with_values(n=n_ten, v_lock=v_ten, kvco=float(curves[band].kvco(v_ten)))
            error, step = step_comparison(ten, params, static_blocks)
            results["step_error_pct"] = error
            log("ten-cycle run: frequency (ppm) " + " ".join(f"{f:.0f}" for f in ten["freq_ppm"]))
            log(f"ten-cycle run: step of {step * 1e12:.0f} ps compared with the model")
        except (MeasureError, ValueError, RuntimeError) as problem:
            failures.append(f"ten-cycle comparison: {problem}")
    return results, failures


def main(argv):
    if len(argv) == 3 and argv[1] == "plot":
        plot_settling(argv[2], ROOT / "doc" / "img" / "lock_transient.png")
        return 0
    if len(argv) != 2 or argv[1] not in ("model", "loop"):
        print("usage: loop.py model|loop, or loop.py plot FOLDER", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        return run(argv[1], started)
    finally:
        report_time(argv[1], started)


def run(mode, started):
    from model import bench as model_bench

    # Refuse a run without a corner
    corner_name = os.environ.get("SIGNOFF_CORNER", "")
    if not corner_name:
        print("loop: no corner given (unset)", file=sys.stderr)
        return 1

    try:
        corner = Corner.from_env(bench=mode)
        details = {}
        figures, nominal = model_bench.run_model(os.environ, details=details, loop_only=(mode == "loop"))
    except (MeasureError, ValueError, RuntimeError, subprocess.SubprocessError) as problem:
        print(f"loop: model failed: {problem}", file=sys.stderr)
        return 1
    log(f"model done after {time.monotonic() - started:.0f} s")
    if mode == "model":
        for name, value in figures.items():
            print_figure(name, value)
        return 0

    for name, value in figures.items():
        log(f"model {name}: {value:.4g}")
    try:
        results, failures = loop_work(corner, nominal, details)
    except (MeasureError, ValueError, RuntimeError, subprocess.SubprocessError) as problem:
        results, failures = {}, [str(problem)]
    for name in FIGURES:
        if name in results:
            print_figure(name, results[name])
    if "vboost_offset_mv" in results:
        print_figure("vboost_offset_mv", results["vboost_offset_mv"])
    missing = [name for name in FIGURES if name not in results]
    for failure in failures:
        print(f"loop: failed: {failure}", file=sys.stderr)
    if missing:
        print(f"loop: not measured: {', '.join(missing)}", file=sys.stderr)
    log(f"bench done after {time.monotonic() - started:.0f} s")
    return 1 if failures or missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
