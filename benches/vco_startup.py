#!/usr/bin/env python3
"""VCO start-up and class-C step"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import vco_lib  # noqa: E402
from vco_lib import MeasureError  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
COIL = ROOT / "spice" / "coil.spice"
WRAPPER = ROOT / "rtl" / "cosim" / "ctrl_cosim.sv"

TARGETS_HZ = (3.20e9, 3.36e9)
BAND_VTUNES = (0.30, 0.85)
PRESET_VTUNE = 0.575
STARTUP_CODE = 14
CLASSC_CODE = vco_lib.CLASS_C_CODE

# The product dwells 16 reference cycles a code. The bench dwells 2 to keep the
# transistor run short, so the class-C figures are read within one gate feed
# time constant (about 24 ns) of the last step, before the bias has settled.
DWELL_CYCLES = 2

# sequencer states
STATE_STEP = 2
STATE_SEARCH = 3

# 50 steps a cycle at 3.6 GHz, and a stop bound by count that allows 12
# reference cycles for the start and 4 beyond the last dwell
T_REF = 8e-9
STEP = 5.5e-12
RESET_RELEASE = 20e-9
STOP = RESET_RELEASE + T_REF * (12 + (STARTUP_CODE - CLASSC_CODE + 1) * DWELL_CYCLES + 4)

# averaging window, the second half of a dwell, and the least cycles it must hold
WINDOW = DWELL_CYCLES * T_REF / 2
MIN_CYCLES = 20
MIN_DWELL = 1e-9

COLUMNS = ("outp", "outn", "itank", "icore", "amp_ok",
           "ladder3", "ladder2", "ladder1", "ladder0",
           "state3", "state2", "state1", "state0")


# Waveform measurements

def read_wave(path, columns=COLUMNS):
    """Columns of a wrdata file written with one time scale and vector names."""
    return vco_lib.read_columns(path, columns, rising_time=True)


def code_of(bits, vdd):
    """Integer code of logic levels given MSB first, sampled at vdd / 2."""
    if not bits:
        raise MeasureError("no bits given")
    code = np.zeros(len(bits[0]), dtype=int)
    for bit in bits:
        code = 2 * code + (np.asarray(bit) > vdd / 2)
    return code


def segments(time, code):
    """(start, stop, value) of each run of equal codes."""
    time = np.asarray(time, dtype=float)
    code = np.asarray(code)
    if time.shape != code.shape or time.size < 2:
        raise MeasureError("time and code differ in shape")
    edges = np.nonzero(np.diff(code))[0] + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [time.size - 1]))
    return [(time[a], time[b], int(code[a])) for a, b in zip(starts, stops)]


def rising_crossings(time, value):
    """Times where value rises through zero, linearly interpolated."""
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def whole_cycles(time, diff, start, stop, min_cycles=MIN_CYCLES):
    """First and last rising zero crossing of diff inside [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds too few points")
    crossings = rising_crossings(time[inside], diff[inside])
    if len(crossings) < min_cycles + 1:
        raise MeasureError(f"{len(crossings)} oscillator cycles in the window, {min_cycles + 1} needed")
    return crossings[0], crossings[-1], len(crossings) - 1


def mean_over(time, value, start, stop):
    """Mean of value over [start, stop] by the trapezoid rule, ends interpolated."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return np.trapezoid(v, t) / (stop - start)


def amplitude(time, diff, start, stop):
    """Mean half peak-to-peak of diff over the whole cycles in [start, stop]."""
    first, last, cycles = whole_cycles(time, diff, start, stop)
    inside = (time >= first) & (time <= last)
    crossings = rising_crossings(time[inside], diff[inside])
    cycle_index = np.searchsorted(crossings, time[inside], side="right")
    values = diff[inside]
    swings = []
    for k in range(1, len(crossings)):
        cycle = values[cycle_index == k]
        if cycle.size < 4:
            raise MeasureError("too few points in an oscillator cycle")
        swings.append((cycle.max() - cycle.min()) / 2)
    return float(np.mean(swings))


def window_figures(wave, start, stop):
    """Core current and differential amplitude over whole cycles in a window."""
    diff = wave["outp"] - wave["outn"]
    first, last, cycles = whole_cycles(wave["time"], diff, start, stop)
    current = mean_over(wave["time"], wave["itank"] + wave["icore"], first, last)
    return {"current": current, "amplitude": amplitude(wave["time"], diff, start, stop),
            "cycles": cycles, "start": first, "stop": last}


def dwell_windows(wave, vdd, startup_code=STARTUP_CODE, window=WINDOW):
    """Ends of the dwell at the start-up code and of the last dwell before the search."""
    time = wave["time"]
    ladder = code_of([wave[f"ladder{k}"] for k in (3, 2, 1, 0)], vdd)
    state = code_of([wave[f"state{k}"] for k in (3, 2, 1, 0)], vdd)
    step_state = segments(time, state)

    # end of the stepping phase
    search = [(a, b) for a, b, value in step_state if value == STATE_SEARCH]
    if not search:
        raise MeasureError("the sequencer never reached the band search")
    search_start = search[0][0]
    steps = [(a, b) for a, b, value in step_state if value == STATE_STEP and b <= search_start]
    if not steps:
        raise MeasureError("the sequencer never stepped the ladder")
    step_start = steps[-1][0]

    # dwells of each code while stepping, without the short codes that the
    # skew between the ladder bits leaves at each step
    dwells = [(a, b, value) for a, b, value in segments(time, ladder)
              if b > step_start and a < search_start and b - a >= MIN_DWELL]
    startup = [(max(a, step_start), b) for a, b, value in dwells if value == startup_code]
    if not startup:
        raise MeasureError(f"no dwell at the start-up code {startup_code}")
    final_start, _, final_code = dwells[-1]
    final_start = max(final_start, step_start)
    if final_code == startup_code:
        raise MeasureError("the ladder never left the start-up code")

    first_stop = startup[0][1]
    if first_stop - startup[0][0] < window or search_start - final_start < window:
        raise MeasureError("a dwell is shorter than the averaging window")
    return {
        "startup": (first_stop - window, first_stop),
        "classc": (search_start - window, search_start),
        "final_code": final_code,
        "codes": [value for _, _, value in dwells],
    }


def current_cut_pct(startup_current, classc_current):
    """Core current saved by the class-C step, in % of the start-up current."""
    if not (np.isfinite(startup_current) and np.isfinite(classc_current)):
        raise MeasureError("a current is not finite")
    if startup_current <= 0 or classc_current <= 0:
        raise MeasureError("core currents must be positive")
    return 100.0 * (startup_current - classc_current) / startup_current


def worst(values):
    """Smallest of the per-band figures, which is the worse for both rows."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no finite figure to take the worst of")
    return min(values)


def find_band(target, edges_of, start=4, bands=range(8)):
    """First band from start that holds target, moving one band at a time.

    A higher band code switches in more capacitance, so it runs lower.
    """
    band = start
    seen = set()
    while band in bands and band not in seen:
        seen.add(band)
        low, high = edges_of(band)
        if not low < high:
            raise MeasureError(f"band {band} has no tuning range")
        if low <= target <= high:
            return band
        band = band + 1 if low > target else band - 1
    raise MeasureError(f"no band holds {target / 1e9:.3f} GHz")


# Logic build

def build_logic(workdir, band, dwell=DWELL_CYCLES):
    """Control logic for d_cosim with the bench band and dwell as reset values."""
    source = WRAPPER.read_text()
    if "DWELL_CYCLES" not in source:
        raise MeasureError(f"{WRAPPER} has no DWELL_CYCLES parameter to shorten the dwell")
    name = f"ctrl_band{band}"
    folder = Path(workdir) / f"cosim_{name}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    wrapper = folder / f"{name}.v"
    wrapper.write_text(source.replace("module ctrl_cosim", f"module {name}"))
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))

    # ngspice reads its own options before the script name, so Verilator's follow "--"
    command = ["ngspice", "vlnggen", "--", "--default-language", "1800-2017", "-Wno-fatal",
               "--top-module", name, f"-GBAND_RESET={band}", f"-GDWELL_CYCLES={dwell}",
               wrapper.name, *sources]
    with open(folder / "vlnggen.log", "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=900)
    library = folder / f"{name}.so"
    if result.returncode != 0 or not library.is_file():
        raise MeasureError(f"logic build failed, see {folder / 'vlnggen.log'}")
    return library


# Deck

def deck_text(header, netlist, vdd, library, wave_path):
    state = " ".join(f"d_state{k}" for k in (3, 2, 1, 0))
    ladder = " ".join(f"d_ladder{k}" for k in (3, 2, 1, 0))
    band = " ".join(f"d_band{k}" for k in (2, 1, 0))
    preset_p = "d_preset d_p4 d_p3 d_p2 d_p1 d_p0 d_lock"
    lines = [
        "* vco start-up and class-C step",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {COIL}",
        "* The kit's NQS varactor model (rfmode=1) stops the transient at the",
        "* default reltol, so it is tightened here.",
        ".option method=trap reltol=1e-4",
        "",
        "* supply ramp, tank and core measured apart",
        f"vsup vdd 0 pwl(0 0 10n {vdd})",
        "vtank vdd ct 0",
        "vcore vdd vddcore 0",
        "xcoil outp outn ct coil",
        "xvco outp outn vtune band2 band1 band0 vgate vddcore 0 vco_core",
        "xladder ladder3 ladder2 ladder1 ladder0 vgate vdd 0 gate_bias",
        "",
        "* wire estimates at the core ports and between blocks",
        "cwirep outp 0 20f",
        "cwiren outn 0 20f",
        "cwirect ct 0 10f",
        "cwiretune vtune 0 5f",
        "cwiregate vgate 0 5f",
        "cwirepk vpk 0 5f",
        "cwireref vref 0 5f",
        "cwireok amp_ok 0 5f",
        "",
        "* vtune held at the preset through R3 and C3",
        f"vtunesrc tunesrc 0 {PRESET_VTUNE}",
        "rtune tunesrc vtune 3k",
        "ctune vtune 0 1p",
        "",
        "* tank loads",
        "xdiv outp outn divip divin divqp divqn ib_div2 vdd 0 div2",
        "cdivip divip 0 10f",
        "cdivin divin 0 10f",
        "cdivqp divqp 0 10f",
        "cdivqn divqn 0 10f",
        "xpeak outp outn vpk vref vdd 0 peak_det",
        "",
        "* bias, with diode loads standing in for the buffers' ibias inputs",
        "xbias ib_div2 ib_out ib_fb vdd 0 bias",
        "xloadout ib_out ib_out 0 0 sg13_lv_nmos w=2u l=0.26u",
        "xloadfb ib_fb ib_fb 0 0 sg13_lv_nmos w=2u l=0.26u",
        "",
        "* reference clock from a 50 ohm source, squared by a kit buffer",
        f"vrefsrc refsrc 0 pulse(0 {vdd} {T_REF / 2:.4e} 50p 50p {T_REF / 2 - 50e-12:.4e} {T_REF:.4e})",
        "rrefsrc refsrc refin 50",
        "xrefbuf ref_clk refin vdd 0 sg13g2_buf_4",
        "",
        "* amplitude comparator",
        "xcomp vpk vref ref_clk amp_ok vdd 0 comparator",
        "",
        "* reset released after the supply ramp",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 100e-12:.4e} {vdd})",
        "",
        "* control logic",
        "aclkin [ref_clk 0 rst_n amp_ok 0 0] [d_ref d_fb d_rst d_amp d_early d_late] logic_in",
        ".model logic_in adc_bridge(in_low={0:.3f} in_high={1:.3f} rise_delay=10p fall_delay=10p)".format(
            0.45 * vdd, 0.55 * vdd),
        f"actrl [d_ref d_fb d_rst d_amp d_early d_late] [{band} {ladder} {preset_p} {state}] control",
        f".model control d_cosim(simulation=\"{library}\")",
        f"aout [{band} {ladder} {state}] "
        "[l_band2 l_band1 l_band0 l_ladder3 l_ladder2 l_ladder1 l_ladder0 state3 state2 state1 state0] logic_out",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p)",
        "",
        "* band and ladder bits through kit buffers",
    ]
    for name in ("band2", "band1", "band0", "ladder3", "ladder2", "ladder1", "ladder0"):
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
        "save v(outp) v(outn) i(vtank) i(vcore) v(amp_ok) v(ladder3) v(ladder2) v(ladder1) v(ladder0)"
        " v(state3) v(state2) v(state1) v(state0)",
        "* stop once the band search starts, since it moves the band",
        "stop when v(state1) gt {0:.3f} when v(state0) gt {0:.3f}".format(vdd / 2),
        f"tran {STEP:.4e} {STOP:.4e} 0 {STEP:.4e}",
        f"wrdata {wave_path} v(outp) v(outn) i(vtank) i(vcore) v(amp_ok) v(ladder3) v(ladder2) v(ladder1)"
        " v(ladder0) v(state3) v(state2) v(state1) v(state0)",
        "echo vco_startup: transient written",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_deck(deck, workdir, log_name):
    """Run one deck in batch mode and stream its progress lines."""
    shutil.copy(SPICEINIT, Path(workdir) / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    log_path = Path(workdir) / log_name
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=workdir, env=env,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("vco_startup:"):
                print(line.rstrip(), flush=True)
        process.wait()
    if process.returncode != 0:
        raise MeasureError(f"ngspice exited with {process.returncode}, see {log_path}")
    text = log_path.read_text()
    for marker in ("Error", "error:", "Timestep too small"):
        if marker in text:
            raise MeasureError(f"'{marker}' in {log_path}")


def run_band(workdir, header, netlist, vdd, band):
    """Start-up run on one band and its figures."""
    folder = Path(workdir) / f"band{band}"
    folder.mkdir(parents=True, exist_ok=True)
    print(f"vco_startup: building the logic for band {band}", flush=True)
    library = build_logic(workdir, band)
    wave_path = folder / "startup.txt"
    if wave_path.exists():
        wave_path.unlink()
    deck = folder / "startup.spice"
    deck.write_text(deck_text(header, netlist, vdd, library, wave_path))
    print(f"vco_startup: simulating band {band}", flush=True)
    run_deck(deck, folder, "startup.log")

    wave = read_wave(wave_path)
    windows = dwell_windows(wave, vdd)
    startup = window_figures(wave, *windows["startup"])
    classc = window_figures(wave, *windows["classc"])
    print("vco_startup: band {} ladder codes {}".format(band, " ".join(str(c) for c in windows["codes"])),
          flush=True)
    return {"startup": startup, "classc": classc, "final_code": windows["final_code"]}


def main():
    # Refuse the run inside sign-off until it fits its time limit
    # One band costs about 13 CPU-seconds a simulated nanosecond with the kit's
    # varactor at reltol 1e-4, so both bands need about 100 CPU-minutes, five
    # times the bench's limit. JIAFRAC_LONG_BENCHES=1 runs it all the same.
    if os.environ.get("JIAFRAC_LONG_BENCHES") != "1":
        print("vco_startup: not run, both bands need about 100 CPU-minutes against a 20-minute limit; "
              "set JIAFRAC_LONG_BENCHES=1 to run it", file=sys.stderr)
        return 1
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"vco_startup: environment incomplete: {error}", file=sys.stderr)
        return 2
    try:
        for path in (header, netlist, COIL, WRAPPER):
            if not path.is_file():
                raise MeasureError(f"{path} does not exist")
        if "DWELL_CYCLES" not in WRAPPER.read_text():
            raise MeasureError(f"{WRAPPER} has no DWELL_CYCLES parameter to shorten the dwell")
        workdir.mkdir(parents=True, exist_ok=True)

        # find the bands that hold the two targets
        edges = {}

        def edges_of(band):
            if band not in edges:
                print(f"vco_startup: sweeping band {band} at the class-C code", flush=True)
                results = vco_lib.sweep(workdir / f"tuning_band{band}", header, netlist, bands=(band,),
                                        vtunes=BAND_VTUNES, code=CLASSC_CODE, vdd=vdd)
                freqs = [point["freq"] for point in results[band]]
                edges[band] = (min(freqs), max(freqs))
                print("vco_startup: band {} spans {:.4f} to {:.4f} GHz".format(
                    band, edges[band][0] / 1e9, edges[band][1] / 1e9), flush=True)
            return edges[band]

        bands = sorted({find_band(target, edges_of) for target in TARGETS_HZ})

        # start-up run on each band
        results = {band: run_band(workdir, header, netlist, vdd, band) for band in bands}
    except (MeasureError, vco_lib.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"vco_startup: failed: {error}", file=sys.stderr)
        return 1

    # figures
    cuts = []
    for band, result in results.items():
        cut = current_cut_pct(result["startup"]["current"], result["classc"]["current"])
        cuts.append(cut)
        print(f"startup_ma_band{band} = {1e3 * result['startup']['current']:.4f}")
        print(f"classc_ma_band{band} = {1e3 * result['classc']['current']:.4f}")
        print(f"startup_amplitude_v_band{band} = {result['startup']['amplitude']:.4f}")
        print(f"classc_amplitude_v_band{band} = {result['classc']['amplitude']:.4f}")
        print(f"classc_code_band{band} = {result['final_code']}")
        print(f"current_cut_pct_band{band} = {cut:.3f}")
    print(f"current_cut_pct = {worst(cuts):.3f}")
    print(f"amplitude_diff_v = {worst(r['classc']['amplitude'] for r in results.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
