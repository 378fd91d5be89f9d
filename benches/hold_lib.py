"""VCO hold runs"""

import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

import vco_lib
from vco_lib import MeasureError

ROOT = Path(__file__).resolve().parent.parent
COIL = ROOT / "spice" / "coil.spice"

STARTUP_CODE = getattr(vco_lib, "STARTUP_CODE", 14)
LADDER_BITS = 4
BAND_BITS = 3
PRESET_VTUNE = 0.575
TARGETS_HZ = (3.20e9, 3.36e9)

# 50 time steps a cycle up to 3.6 GHz
STEP = 5.5e-12

# hold run timing
# The tank is kicked once the operating point is in, and the start-up code then
# builds the oscillation. After the step the gate feeds move the pair's bias
# to the new code, which is what T_SETTLE waits for.
KICK = 0.5e-9
T_BUILD = 12e-9
T_SETTLE = 8e-9
T_JUDGE = 10e-9
T_HOLD = 20e-9

# The gate feeds of the pair can settle far slower than vgate (18 ns in the
# first core), and vgate itself needs about 100 ns after a step of eight codes
# with the second gate_bias. A code whose amplitude or vgate still moves, without
# having lost amp_ok, is therefore run again with the next longer settle.
SETTLES = (T_SETTLE, 50e-9, 120e-9)
T_SETTLE_LONG = SETTLES[-1]

# held judgement
# A code that cannot sustain class C loses amplitude steadily, a few percent a
# nanosecond near the edge, so a 5% change over the 10 ns window separates it
# from a settled one.
STEADY_TOLERANCE = 0.05
AMPLITUDE_FLOOR = 0.8

# The first core was seen to hold a 1.9 GHz mode at code 13 in some runs, far
# below every band, and such a run counts as lost.
MIN_FREQ = 2.8e9
MIN_CYCLES = 20

COLUMNS = ("outp", "outn", "itank", "icore", "amp_ok", "vgate")
SAVED = ("v(outp)", "v(outn)", "i(vtank)", "i(vcore)", "v(amp_ok)", "v(vgate)")
SETTLED_V = 5e-3
HYSTERESIS = 0.02

# reference clock for the comparator
T_REF = 8e-9

# ngspice processes at once
SLOTS = threading.Semaphore(3)


class UnsettledError(MeasureError):
    pass


# Corner headers

def header_value(text, name):
    """Value of the .temp line or of the .param line of name in a header."""
    if name == "temp":
        pattern = r"^\s*\.temp\s+([-+0-9.eE]+)\s*$"
    else:
        pattern = rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$"
    found = re.findall(pattern, text, re.I | re.M)
    if len(found) != 1:
        raise MeasureError(f"header holds {len(found)} lines that set {name}, one needed")
    return float(found[0])


def rewrite_header(text, temp, vdd):
    """Header text with its temperature and supply replaced."""
    header_value(text, "temp")
    header_value(text, "vdd")
    text = re.sub(r"^\s*\.temp\s+\S+\s*$", f".temp {temp:g}", text, flags=re.I | re.M)
    return re.sub(r"^\s*\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", text, flags=re.I | re.M)


# Deck

def bit_source(name, node, levels, times, vdd, edge=50e-12):
    """PWL source and 1 kohm resistor for one logic bit that changes at times."""
    points = [f"0 {levels[0] * vdd:g}"]
    for time, before, after in zip(times, levels, levels[1:]):
        if before != after:
            points.append(f"{time:.6g} {before * vdd:g} {time + edge:.6g} {after * vdd:g}")
    return [f"v{name} {name}src 0 pwl({' '.join(points)})", f"r{name} {name}src {node} 1k"]


def load_lines(vdd):
    """Tank loads, bias cell and the clocked amplitude detector."""
    return [
        "* tank loads",
        "xdiv outp outn divip divin divqp divqn ib_div2 vdd 0 div2",
        "cdivip divip 0 10f",
        "cdivin divin 0 10f",
        "cdivqp divqp 0 10f",
        "cdivqn divqn 0 10f",
        "xpeak outp outn vpk vref vdd 0 peak_det",
        "",
        "* bias, with diode loads standing in for the buffers' ibias inputs",
        "xbias ib_div2 ib_out ib_fb ib_gate vdd 0 bias",
        "xloadout ib_out ib_out 0 0 sg13_lv_nmos w=2u l=0.26u",
        "xloadfb ib_fb ib_fb 0 0 sg13_lv_nmos w=2u l=0.26u",
        "",
        "* reference clock from a 50 ohm source, squared by a kit buffer",
        f"vrefsrc refsrc 0 pulse(0 {vdd:g} {T_REF / 2:.4e} 50p 50p {T_REF / 2 - 50e-12:.4e} {T_REF:.4e})",
        "rrefsrc refsrc refin 50",
        "xrefbuf ref_clk refin vdd 0 sg13g2_buf_4",
        "xcomp vpk vref ref_clk amp_ok vdd 0 comparator",
    ]


def deck_text(header, netlist, vdd, band, schedule, stop, wave_path, vtune=PRESET_VTUNE, reltol=None):
    """Hold deck for one band with the ladder codes of schedule, a list of (time, code)."""
    times = [time for time, _ in schedule]
    if not schedule or times[0] != 0 or any(b <= a for a, b in zip(times, times[1:])) or times[-1] >= stop:
        raise MeasureError("schedule must start at 0 and rise within the run")
    codes = [vco_lib.code_bits(code, LADDER_BITS) for _, code in schedule]
    lines = [
        "* vco hold run",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {COIL}",
        ".option method=trap" + (f" reltol={reltol:g}" if reltol else ""),
        "",
        "* supply, tank and core measured apart",
        f"vsup vdd 0 {vdd:g}",
        "vtank vdd ct 0",
        "vcore vdd vddcore 0",
        "xcoil outp outn ct coil",
        "xvco outp outn vtune band2 band1 band0 vgate vddcore 0 vco_core",
        "xladder ladder3 ladder2 ladder1 ladder0 bypass ib_gate vgate vdd 0 gate_bias",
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
        "* vtune held through R3 and C3",
        f"vtunesrc tunesrc 0 {vtune:g}",
        "rtune tunesrc vtune 3k",
        "ctune vtune 0 1p",
        "",
        "* logic bits through 1 kohm",
    ]
    for k in range(LADDER_BITS):
        position = LADDER_BITS - 1 - k
        lines += bit_source(f"ladder{k}", f"ladder{k}", [bits[position] for bits in codes], times[1:], vdd)
    for k, bit in zip((2, 1, 0), vco_lib.code_bits(band, BAND_BITS)):
        lines += [f"vband{k} band{k}src 0 {bit * vdd:g}", f"rband{k} band{k}src band{k} 1k"]
    lines += [
        f"vbypass bypasssrc 0 {vdd:g}",
        "rbypass bypasssrc bypass 1k",
        "",
        *load_lines(vdd),
        "",
        "* small kick standing in for device noise",
        f"ikick outn outp pulse(0 1m {KICK:.4e} 20p 20p 20p)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save " + " ".join(SAVED),
        f"tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}",
        f"wrdata {wave_path} " + " ".join(SAVED),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_deck(deck, workdir, log_name):
    """Run one deck in batch mode and return its log text."""
    workdir = Path(workdir)
    vco_lib.place_spiceinit(str(workdir))
    env = dict(os.environ, PDK="ihp-sg13g2")
    log_path = workdir / log_name
    with SLOTS, open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {log_path}")
    return text


def hold_run(folder, header, netlist, vdd, band, schedule, stop, vtune=PRESET_VTUNE):
    """Simulate one hold deck and return its wave, retrying at reltol 1e-4."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wave_path = folder / "hold.txt"
    for reltol in (None, 1e-4):
        # retry a stopped run
        # The kit's NQS varactor now and then stops a transient with "timestep
        # too small" at the default reltol. Only those runs pay for 1e-4.
        if wave_path.exists():
            wave_path.unlink()
        deck = folder / "hold.spice"
        deck.write_text(deck_text(header, netlist, vdd, band, schedule, stop, wave_path, vtune, reltol))
        text = run_deck(deck, folder, "hold.log")
        if "Timestep too small" not in text and wave_path.exists():
            break
    wave = read_wave(wave_path)
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{folder} stopped at {wave['time'][-1]:.4g} s")
    return wave


def read_wave(path):
    """Columns of a hold run's wrdata file."""
    return vco_lib.read_columns(str(path), COLUMNS, rising_time=True)


# Waveform measurements

def rising_crossings(time, value, hysteresis=HYSTERESIS):
    """Times where value rises through zero after going below -hysteresis.

    The hysteresis keeps solver noise around zero, before the kick or after a
    collapse, from counting as cycles.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value differ in shape")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    below = np.cumsum(value < -hysteresis)
    crossings = []
    armed_at = 0
    for index in np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]:
        if below[index] > armed_at:
            armed_at = below[index]
            fraction = -value[index] / (value[index + 1] - value[index])
            crossings.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(crossings)


def envelope(time, diff):
    """Half peak-to-peak and mid time of each whole cycle of diff."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    crossings = rising_crossings(time, diff)
    if len(crossings) < 2:
        return np.empty(0), np.empty(0)
    index = np.searchsorted(time, crossings)
    mids = []
    swings = []
    for first, last, start, stop in zip(index, index[1:], crossings, crossings[1:]):
        cycle = diff[first:last]
        if cycle.size < 4:
            raise MeasureError("too few points in an oscillator cycle")
        mids.append(0.5 * (start + stop))
        swings.append(0.5 * (cycle.max() - cycle.min()))
    return np.array(mids), np.array(swings)


def window_cycles(time, diff, start, stop, min_cycles=MIN_CYCLES):
    """First and last rising crossing inside [start, stop] and the cycles between."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds too few points")
    crossings = rising_crossings(time[inside], np.asarray(diff, dtype=float)[inside])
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
    return float(np.trapezoid(v, t) / (stop - start))


def window_figures(wave, start, stop, min_cycles=MIN_CYCLES):
    """Core current, amplitude and frequency over the whole cycles in a window."""
    time = wave["time"]
    diff = wave["outp"] - wave["outn"]
    first, last, cycles = window_cycles(time, diff, start, stop, min_cycles)
    mids, swings = envelope(time, diff)
    inside = (mids > first) & (mids < last)
    return {
        "current": mean_over(time, wave["itank"] + wave["icore"], first, last),
        "amplitude": float(np.mean(swings[inside])),
        "freq": cycles / (last - first),
        "cycles": cycles,
    }


def held(wave, start, stop, vdd, tolerance=STEADY_TOLERANCE, floor=AMPLITUDE_FLOOR):
    """Judge a code held over [start, stop] and say why not.

    Held means whole cycles throughout, an amplitude at the window's end within
    tolerance of its start and above floor, and amp_ok high at every point.
    """
    verdict, reason = judge(wave, start, stop, vdd, tolerance, floor)
    return verdict == "held", reason


def judge(wave, start, stop, vdd, tolerance=STEADY_TOLERANCE, floor=AMPLITUDE_FLOOR):
    """Verdict "held", "drifting" (moving but above floor with amp_ok high) or "lost", and why."""
    time = wave["time"]
    diff = wave["outp"] - wave["outn"]
    if stop - start < T_JUDGE * (1 - 1e-9):
        raise MeasureError(f"judging window of {stop - start:.3g} s is shorter than {T_JUDGE:.3g} s")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError("the run ends before the judging window")
    span = (stop - start) / 5
    try:
        first, last, cycles = window_cycles(time, diff, start, stop, min_cycles=2)
    except MeasureError as error:
        return "lost", str(error)
    if cycles / (last - first) < MIN_FREQ:
        return "lost", f"oscillates at {cycles / (last - first) / 1e9:.3f} GHz"
    try:
        window_cycles(time, diff, start, stop)
    except MeasureError as error:
        return "lost", str(error)
    mids, swings = envelope(time, diff)
    head = swings[(mids >= start) & (mids <= start + span)]
    tail = swings[(mids >= stop - span) & (mids <= stop)]
    if head.size == 0 or tail.size == 0:
        return "lost", "no whole cycle at an end of the window"
    first, last = float(np.mean(head)), float(np.mean(tail))
    inside = (time >= start) & (time <= stop)
    if np.any(wave["amp_ok"][inside] < vdd / 2):
        return "lost", "amp_ok low"
    if last < floor:
        return "lost", f"amplitude {last:.3f} V below {floor} V"
    # A live oscillation is judged only on a settled vgate. A lost one is lost
    # whatever vgate does: once the tank stops, vgate climbs back slowly
    # without the tank's rectified swing (band 1, code 1 at ff).
    # vgate carries a ripple of about 9 mV peak to peak at the tank frequency
    # while the filter is bypassed, so its ends are means over a fifth of the
    # window, six cycles or more, not single samples.
    moved = abs(mean_over(time, wave["vgate"], stop - span, stop) - mean_over(time, wave["vgate"], start, start + span))
    if moved > SETTLED_V:
        raise UnsettledError(f"vgate still moves by {1e3 * moved:.1f} mV in the judging window")
    if abs(last - first) > tolerance * first:
        return "drifting", f"amplitude moves from {first:.3f} to {last:.3f} V"
    return "held", f"amplitude {last:.3f} V"


def judge_code(run, vdd, code):
    """Held verdict of one code from hold runs, run again with a longer settle while it drifts.

    run(code, settle) returns the wave of a run that steps to code at T_BUILD
    and ends T_JUDGE after the settle, one of SETTLES.
    """
    for settle in SETTLES:
        stop = T_BUILD + settle + T_JUDGE
        try:
            verdict, reason = judge(run(code, settle), stop - T_JUDGE, stop, vdd)
        except UnsettledError:
            if settle == SETTLES[-1]:
                raise
            verdict = "drifting"
        if verdict != "drifting":
            break
    return verdict == "held", reason


def failing_code(judge, top=STARTUP_CODE - 1, bottom=0):
    """Highest code below the start-up code that does not hold, by bisection.

    judge(code) is True when code holds. Returns bottom - 1 when every code
    down to bottom holds, and raises when top itself fails, since the start-up
    code must lead into a code that holds.
    """
    if top < bottom:
        raise MeasureError("empty code range")
    if not judge(top):
        raise MeasureError(f"code {top} next to the start-up code does not hold")
    low, high = bottom - 1, top
    while high - low > 1:
        middle = (low + high + 1) // 2
        if judge(middle):
            high = middle
        else:
            low = middle
    return low


def interpolate_vtune(vtunes, freqs, target):
    """vtune that gives target by linear interpolation, extended from the end segments."""
    vtunes = np.asarray(vtunes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if vtunes.ndim != 1 or vtunes.shape != freqs.shape or vtunes.size < 2:
        raise MeasureError("vtune and frequency lists must match, two points or more")
    if not (np.all(np.isfinite(vtunes)) and np.all(np.isfinite(freqs))):
        raise MeasureError("vtune or frequency not finite")
    if np.any(np.diff(vtunes) <= 0):
        raise MeasureError("vtune must rise")
    slopes = np.diff(freqs)
    if not (np.all(slopes > 0) or np.all(slopes < 0)):
        raise MeasureError("frequency is not monotonic in vtune")
    order = np.argsort(freqs)
    freqs, vtunes = freqs[order], vtunes[order]
    segment = int(np.clip(np.searchsorted(freqs, target) - 1, 0, freqs.size - 2))
    f0, f1 = freqs[segment], freqs[segment + 1]
    v0, v1 = vtunes[segment], vtunes[segment + 1]
    return float(v0 + (target - f0) * (v1 - v0) / (f1 - f0))
