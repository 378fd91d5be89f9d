#!/usr/bin/env python3
"""VCO start-up walk on transistors"""

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner  # noqa: E402
import hold_lib  # noqa: E402
import vco_lib  # noqa: E402
import vco_startup  # noqa: E402
from model import control  # noqa: E402
from vco_lib import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "rtl" / "cosim" / "ctrl_cosim.sv"
RESULTS = ROOT / "doc" / "sweeps"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# corner models, temperature and supply
CORNERS = {
    "tt": ("tt", "typ", 27, 1.2),
    "ss": ("ss", "wcs", 125, 1.14),
    "ff": ("ff", "bcs", -40, 1.26),
    "ss_cold": ("ss", "wcs", -40, 1.14),
    "ff_hot_low": ("ff", "bcs", 125, 1.14),
}

T_REF = hold_lib.T_REF
RESET_RELEASE = 20e-9
STATE_WALK = control.parameter("WALK", "startup_sequencer")
STATE_SEARCH = control.parameter("SEARCH", "startup_sequencer")
MIN_DWELL = 1e-9

COLUMNS = ("outp", "outn", "itank", "icore", "amp_ok", "vgate",
           "ladder3", "ladder2", "ladder1", "ladder0", "state3", "state2", "state1", "state0")


def stop_time(dwell, descent, startup_code=control.STARTUP_CODE, floor=control.FLOOR_CODE):
    """Run length that allows the rail's wait, a walk to the floor, the return and the descent."""
    codes = startup_code - floor
    return RESET_RELEASE + T_REF * (control.BOOST_CYCLES + (codes + 4) * dwell + codes * descent + 8)


def header_text(corner):
    """Corner header with the kit's model sections, temperature and supply."""
    mos, passive, temp, vdd = CORNERS[corner]
    models = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([
        f"* {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{mos}",
        f".lib {models}/cornerMOShv.lib mos_{mos}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".lib {models}/cornerHBT.lib hbt_{passive}",
        f".lib {models}/cornerDIO.lib dio_{mos}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
        f'.include "{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"',
        "",
    ])


def code_of(bits, vdd):
    """Integer code of logic levels given MSB first, sampled at vdd / 2."""
    if not bits:
        raise MeasureError("no bits given")
    code = np.zeros(len(bits[0]), dtype=int)
    for bit in bits:
        code = 2 * code + (np.asarray(bit) > vdd / 2)
    return code


def segments(time, code, min_length=0.0):
    """(start, stop, value) of each run of equal codes, without runs shorter than min_length."""
    time = np.asarray(time, dtype=float)
    code = np.asarray(code)
    if time.shape != code.shape or time.size < 2:
        raise MeasureError("time and code differ in shape")
    edges = np.nonzero(np.diff(code))[0] + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [time.size - 1]))
    return [(time[a], time[b], int(code[a])) for a, b in zip(starts, stops) if time[b] - time[a] >= min_length]


def walk_summary(wave, vdd, dwell_time):
    """Codes visited, the failing code, the code at the band search and both windows."""
    time = wave["time"]
    ladder = code_of([wave[f"ladder{k}"] for k in (3, 2, 1, 0)], vdd)
    state = code_of([wave[f"state{k}"] for k in (3, 2, 1, 0)], vdd)
    search = [a for a, _, value in segments(time, state) if value == STATE_SEARCH]
    if not search:
        raise MeasureError("the sequencer never reached the band search")
    search_start = search[0]
    dwells = segments(time, ladder, MIN_DWELL)
    codes = [value for a, _, value in dwells if a < search_start]

    # find first amp_ok drop
    walking = state == STATE_WALK
    drops = np.nonzero(walking[1:] & (wave["amp_ok"][:-1] >= vdd / 2) & (wave["amp_ok"][1:] < vdd / 2))[0]
    failing = int(ladder[drops[0]]) if drops.size else control.FLOOR_CODE - 1

    window = min(dwell_time / 2, hold_lib.T_JUDGE)
    startup = [(a, b) for a, b, value in dwells if value == hold_lib.STARTUP_CODE and b - a >= window]
    if not startup:
        raise MeasureError("no dwell at the start-up code")
    first_stop = startup[0][1]
    return {
        "codes": codes,
        "failing": failing,
        "classc": int(ladder[np.searchsorted(time, search_start) - 1]),
        "startup": hold_lib.window_figures(wave, first_stop - window, first_stop),
        "classc_figures": hold_lib.window_figures(wave, search_start - window, search_start),
        "search_start": search_start,
    }


def build_logic(folder, band, dwell, descent):
    """Control logic for d_cosim with the band and dwells as reset values."""
    source = WRAPPER.read_text()
    for parameter in ("DWELL_CYCLES", "DESCENT_CYCLES"):
        if parameter not in source:
            raise MeasureError(f"{WRAPPER} has no {parameter} parameter")
    name = f"ctrl_band{band}"
    folder = Path(folder) / f"cosim_{name}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / f"{name}.v").write_text(source.replace("module ctrl_cosim", f"module {name}"))
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))

    # ngspice reads its own options before the script name, so Verilator's follow "--"
    command = ["ngspice", "vlnggen", "--", "--default-language", "1800-2017", "-Wno-fatal", "--top-module", name,
               f"-GBAND_RESET={band}", f"-GDWELL_CYCLES={dwell}", f"-GDESCENT_CYCLES={descent}",
               f"{name}.v", *sources]
    with open(folder / "vlnggen.log", "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    library = folder / f"{name}.so"
    if result.returncode != 0 or not library.is_file():
        raise MeasureError(f"logic build failed, see {folder / 'vlnggen.log'}")
    return library


def deck_text(header, netlist, vdd, library, wave_path, stop):
    digital = ["d_boost_en", "d_pump_enable", "d_bypass", "d_band2", "d_band1", "d_band0", "d_ladder3", "d_ladder2", "d_ladder1", "d_ladder0",
               "d_preset", "d_p4", "d_p3", "d_p2", "d_p1", "d_p0", "d_lock",
               "d_state3", "d_state2", "d_state1", "d_state0"]
    driven = ["boost_en", "bypass", "band2", "band1", "band0", "ladder3", "ladder2", "ladder1", "ladder0"]
    states = ["state3", "state2", "state1", "state0"]
    saved = ["v(outp)", "v(outn)", "i(vtank)", "i(vcore)", "v(amp_ok)", "v(vgate)"]
    saved += [f"v({name})" for name in ("ladder3", "ladder2", "ladder1", "ladder0", *states)]
    lines = [
        "* vco start-up walk",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {hold_lib.COIL}",
        "* The kit's NQS varactor model stops this long transient at the default",
        "* reltol, so it is tightened here.",
        ".option method=trap reltol=1e-4 rshunt=1e12",
        "",
        "* supply ramp, tank and core measured apart",
        f"vsup vdd 0 pwl(0 0 10n {vdd:g})",
        "vtank vdd ct 0",
        "vcore vdd vddcore 0",
        "xcoil outp outn ct coil",
        "xvco outp outn vtune band2 band1 band0 vgate vddcore 0 vco_core",
        "xladder ladder3 ladder2 ladder1 ladder0 bypass ib_gate vgate vboost vdd 0 gate_bias",
        "xboost ref_clk boost_en vboost vdd 0 gate_boost",
        "",
        "* wire estimates at the core ports and between blocks",
        "cwirep outp 0 20f",
        "cwiren outn 0 20f",
        "cwirect ct 0 10f",
        "cwiretune vtune 0 5f",
        "cwiregate vgate 0 5f",
        "cwireboost vboost 0 5f",
        "cwirepk vpk 0 5f",
        "cwireref vref 0 5f",
        "cwireok amp_ok 0 5f",
        "",
        "* vtune held at the preset through R3 and C3",
        f"vtunesrc tunesrc 0 {hold_lib.PRESET_VTUNE:g}",
        "rtune tunesrc vtune 3k",
        "ctune vtune 0 1p",
        "",
        *hold_lib.load_lines(vdd),
        "",
        "* reset released after the supply ramp",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 100e-12:.4e} {vdd:g})",
        "",
        "* control logic",
        "aclkin [ref_clk 0 rst_n amp_ok 0 0] [d_ref d_fb d_rst d_amp d_early d_late] logic_in",
        f".model logic_in adc_bridge(in_low={0.45 * vdd:.3f} in_high={0.55 * vdd:.3f} "
        "rise_delay=10p fall_delay=10p)",
        f"actrl [d_ref d_fb d_rst d_amp d_early d_late] [{' '.join(digital)}] control",
        f".model control d_cosim(simulation=\"{library}\")",
        f"aout [{digital[0]} {' '.join(digital[2:10])} {' '.join(digital[-4:])}] "
        f"[{' '.join('l_' + name for name in driven)} {' '.join(states)}] logic_out",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=50p t_fall=50p)",
        "",
        "* logic bits through kit buffers",
    ]
    for name in driven:
        lines.append(f"xbuf_{name} {name} l_{name} vdd 0 sg13g2_buf_1")
    lines += [
        "",
        "* small kick standing in for device noise",
        "ikick outn outp pulse(0 1m 12n 20p 20p 20p)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save " + " ".join(saved),
        "* stop once the band search starts, since it moves the band",
        "stop when v(state1) gt {0:.3f} when v(state0) gt {0:.3f}".format(vdd / 2),
        f"tran {hold_lib.STEP:.4e} {stop:.4e} 0 {hold_lib.STEP:.4e}",
        f"wrdata {wave_path} " + " ".join(saved),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def walk(workdir, header, netlist, vdd, band, dwell, descent):
    folder = Path(workdir) / f"band{band}"
    folder.mkdir(parents=True, exist_ok=True)
    print(f"startup_walk: building the logic for band {band}", flush=True)
    library = build_logic(folder, band, dwell, descent)
    wave_path = folder / "walk.txt"
    if wave_path.exists():
        wave_path.unlink()
    deck = folder / "walk.spice"
    stop = stop_time(dwell, descent)
    deck.write_text(deck_text(header, netlist, vdd, library, wave_path, stop))
    print(f"startup_walk: simulating band {band} up to {stop * 1e9:.0f} ns", flush=True)
    text = hold_lib.run_deck(deck, folder, "walk.log")
    if "Timestep too small" in text:
        raise MeasureError(f"timestep too small, see {folder / 'walk.log'}")
    wave = vco_lib.read_columns(str(wave_path), COLUMNS, rising_time=True)
    return walk_summary(wave, vdd, dwell * T_REF)


def main():
    parser = argparse.ArgumentParser(description="VCO start-up walk on transistors")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--netlist", required=True, help="cells file with every leaf cell")
    parser.add_argument("--dwell", type=int, default=control.DWELL_CYCLES,
                        help="reference cycles a code down to the drop")
    parser.add_argument("--descent", type=int, default=control.DESCENT_CYCLES,
                        help="reference cycles a code after the return")
    parser.add_argument("--bands", type=int, nargs="+", default=[control.WALK_BAND])
    parser.add_argument("--workdir", default=str(ROOT / "build" / "sweeps"))
    args = parser.parse_args()

    workdir = Path(args.workdir) / f"startup_walk_{args.corner}"
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(header_text(args.corner))
    RESULTS.mkdir(parents=True, exist_ok=True)
    result_path = RESULTS / f"startup_walk_{args.corner}.txt"
    started = time.time()
    lines = [f"corner = {args.corner}", f"dwell_cycles = {args.dwell}", f"descent_cycles = {args.descent}",
             f"netlist = {args.netlist}"]

    # walk each band and keep failures in the result file
    status = 0
    for band in args.bands:
        try:
            vdd = corner.read_header(header, "vdd")
            summary = walk(workdir, header, args.netlist, vdd, band, args.dwell, args.descent)
        except (MeasureError, OSError) as error:
            lines.append(f"band{band}_failed = {error}")
            status = 1
            continue
        cut = vco_startup.current_cut_pct(summary["startup"]["current"], summary["classc_figures"]["current"])
        lines += [
            f"band{band}_codes = {' '.join(str(code) for code in summary['codes'])}",
            f"band{band}_failing_code = {summary['failing']}",
            f"band{band}_classc_code = {summary['classc']}",
            f"band{band}_search_start_ns = {summary['search_start'] * 1e9:.1f}",
            f"band{band}_startup_ma = {summary['startup']['current'] * 1e3:.4f}",
            f"band{band}_classc_ma = {summary['classc_figures']['current'] * 1e3:.4f}",
            f"band{band}_classc_amplitude_v = {summary['classc_figures']['amplitude']:.4f}",
            f"band{band}_current_cut_pct = {cut:.3f}",
        ]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines += [f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.0f}", f"wall_seconds = {time.time() - started:.0f}"]
    result_path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"startup_walk: written to {result_path}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
