# Divider bench

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import corner  # noqa: E402
from corner import MeasureError, print_figure  # noqa: E402

MMD = corner.ROOT / "spice" / "mmd.spice"
MASH_LIB = corner.ROOT / "build" / "cosim" / "mash_cosim.so"

F_IN = 1.79e9
STEPS_PER_CYCLE = 50
CLOCK_EDGE = 40e-12
CLOCK_SOURCE_OHM = 150
START_PERIODS = 3

# Count with a third fewer steps, which moved clk_to_out by 0.9 ps at tt on the schematic
COUNT_STEPS_PER_CYCLE = 33

# Allow for power-up, which took 30 input periods before the first whole period at ss
START_CYCLES = 48

# Ratio sequences
STAIRCASE = list(range(8, 32))
PATTERN = [16, 15, 16, 9, 17, 9]
REQUIRED_CHANGES = [(15, 16), (16, 15), (9, 17), (17, 9)]

# MASH settings, chosen so that the first periods cross between ratios below 16 and 16 or more
MASH_INT = 13
MASH_FRAC = 638
MASH_SEED = 1856
MASH_PERIODS = 8

# Waves of the two sequence runs, which share the bench's folder
PATTERN_WAVE = "pattern.wave"
MASH_WAVE = "mash.wave"


def read_wrdata(path, count):
    """Return time and `count` columns from an ngspice wrdata file."""
    if not os.path.isfile(path):
        raise MeasureError(f"divider: {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} does not parse: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise MeasureError(f"{path} has shape {data.shape}, expected {2 * count} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.array_equal(data[:, column], time):
            raise MeasureError(f"{path} has columns on different time points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path} has time points out of order")
    return time, [data[:, 2 * k + 1] for k in range(count)]


def rising_edges(time, value, threshold):
    """Times at which value rises through threshold, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform and time axis do not match")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time axis is not increasing")
    above = value >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return time[index] + (threshold - value[index]) / slope


def count_cycles(clock_edges, out_edges):
    """Input clock edges in each output period, from one output edge to the next."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if clock_edges.size < 3 or out_edges.size < 2:
        raise MeasureError("too few edges to count")
    period = np.median(np.diff(clock_edges))
    if out_edges[0] <= clock_edges[0] or out_edges[-1] > clock_edges[-1] + period:
        raise MeasureError("output edges fall outside the clock record")

    # Refuse an output edge too close to a clock edge, where one cycle more or less is a matter of rounding
    before = clock_edges[np.searchsorted(clock_edges, out_edges) - 1]
    lag = (out_edges - before) / period
    if np.any(lag < 0.05) or np.any(lag > 0.95):
        raise MeasureError("an output edge lies within 5% of a clock period from a clock edge")

    positions = np.searchsorted(clock_edges, out_edges, side="right")
    return [int(n) for n in np.diff(positions)]


def sample_bits(time, bits, instants, low, high):
    """Read the word on bits (LSB first) at each instant, refusing levels between low and high."""
    words = []
    for instant in instants:
        if instant < time[0] or instant > time[-1]:
            raise MeasureError("sample instant outside the record")
        word = 0
        for position, waveform in enumerate(bits):
            level = float(np.interp(instant, time, waveform))
            if low < level < high:
                raise MeasureError(f"bit {position} is at {level:.3f} V when read")
            word |= int(level >= high) << position
        words.append(word)
    return words


def compare(counts, ratios):
    """Mismatches between counted periods and their commanded ratios."""
    if len(counts) != len(ratios):
        raise MeasureError("counts and ratios differ in length")
    return [(index, ratio, count) for index, (ratio, count) in enumerate(zip(ratios, counts)) if ratio != count]


def changes_found(ratios, wanted):
    seen = set(zip(ratios, ratios[1:]))
    return [pair for pair in wanted if pair in seen]


def analyse(path, vdd, skip):
    """Count each output period and read the ratio commanded for it.

    P is read at each output edge, before the change that the edge starts, and
    commands the period that begins at that edge.
    """
    time, (clock, out, *bits) = read_wrdata(path, 7)
    clock_edges = rising_edges(time, clock, vdd / 2)
    out_edges = rising_edges(time, out, vdd / 2)
    if out_edges.size < skip + 2:
        raise MeasureError(f"only {out_edges.size} output edges in {path}")
    out_edges = out_edges[skip:]
    counts = count_cycles(clock_edges, out_edges)
    ratios = sample_bits(time, bits, out_edges[:-1], 0.2 * vdd, 0.8 * vdd)
    before = clock_edges[np.searchsorted(clock_edges, out_edges) - 1]
    return counts, ratios, out_edges - before


def locate(ratios, wanted):
    """Index at which the sequence wanted starts in ratios."""
    for start in range(len(ratios) - len(wanted) + 1):
        if ratios[start:start + len(wanted)] == wanted:
            return start
    raise MeasureError(f"commanded sequence {wanted} not found in {ratios}")


def check_log(output, name):
    """Refuse a reported error, and an interrupted run unless its stop condition was met."""
    stopped = any("condition met: stop" in line.lower() for line in output.splitlines())
    for line in output.splitlines():
        text = line.strip().lower()
        if text.startswith("error"):
            raise MeasureError(f"ngspice reported on {name}: {line.strip()}")
        if "simulation interrupted" in text and not (stopped and text == "tran simulation interrupted"):
            raise MeasureError(f"ngspice reported on {name}: {line.strip()}")
    return output


def run_ngspice(workdir, name, deck):
    """Run one deck and return its log, refusing a reported error."""
    return check_log(corner.run_deck(deck, workdir, name), name)


def read_measure(output, name):
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise MeasureError(f"measure {name} is missing")


def includes_stdcells(path):
    with open(path) as handle:
        text = handle.read().lower()
    return "sg13g2_stdcell.spice" in text or ".subckt sg13g2_buf_1 " in text


def deck_head(title, header, netlist, vdd, fin):
    period = 1 / fin
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
    ]
    if not any(includes_stdcells(path) for path in (header, netlist)):
        lines.append(f".include {corner.STDCELLS}")
    lines += [
        f".include {MMD}",
        ".options method=trap",
        "",
        "* Supplies, MMD apart from the bench",
        f"vmmd vm 0 {vdd}",
        f"vbench vb 0 {vdd}",
        "",
        "* Input clock with the edges and drive of the cml2cmos output",
        f"vclk src 0 pulse(0 {vdd} 0 {CLOCK_EDGE} {CLOCK_EDGE} {period / 2 - CLOCK_EDGE:.6e} {period:.6e})",
        f"rclk src clk {CLOCK_SOURCE_OHM}",
        "cclk clk 0 5f",
        "",
        "* Divider under test, loaded by the PFD and the logic",
        "xmmd clk pb4 pb3 pb2 pb1 pb0 out vm 0 mmd",
        "cout out 0 10f",
        "",
        "* P through kit buffers",
    ]
    for bit in range(5):
        lines.append(f"xbuf{bit} pb{bit} pa{bit} vb 0 sg13g2_buf_1")
    lines += [
        "adac [pd4 pd3 pd2 pd1 pd0] [pa4 pa3 pa2 pa1 pa0] dacp",
        f".model dacp dac_bridge(out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12)",
        "aclk [out] [fbd] adcp",
        f".model adcp adc_bridge(in_low={0.45 * vdd:.4f} in_high={0.55 * vdd:.4f} rise_delay=1e-12 fall_delay=1e-12)",
        "vzero zero 0 0",
        f"vone one 0 {vdd}",
        "aconst [zero one] [lod hid] adcp",
    ]
    return lines


def deck_tail(fin, stop, start_power, wave, vdd=None):
    """Transient, wave and supply current. Given vdd, the run stops once done rises."""
    step = 1 / fin / COUNT_STEPS_PER_CYCLE

    # Restore the default trtol, which the XSPICE bridges lower to 1, adding steps on every edge
    lines = [
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "set xtrtol=7",
        "save v(clk) v(out) v(pb0) v(pb1) v(pb2) v(pb3) v(pb4) i(vmmd)" + (" v(done)" if vdd else ""),
    ]
    if vdd:
        lines.append(f"stop when v(done) > {vdd / 2:.4f}")
    return lines + [
        f"tran {step:.6e} {stop:.6e}",
        f"wrdata {wave} v(clk) v(out) v(pb0) v(pb1) v(pb2) v(pb3) v(pb4)",
        f"meas tran immd avg i(vmmd) from={start_power:.6e}",
        f"echo divider: {wave} written",
        ".endc",
        ".end",
        "",
    ]


def state_file(ratios):
    """P for each state stepped by out, then two states that hold the last ratio, the second with done set.

    The state entered at one out edge commands the period that begins at the
    next, so the edge that ends the last period enters the second of them.
    """
    lines = []
    states = [(ratio, 0) for ratio in ratios] + [(ratios[-1], 0), (ratios[-1], 1)]
    for state, (ratio, done) in enumerate(states):
        levels = " ".join("1s" if (ratio >> bit) & 1 else "0s" for bit in range(4, -1, -1))
        following = min(state + 1, len(states) - 1)
        for dummy in "01":
            lines.append(f"{state} {levels} {done}s {dummy} -> {following}")
    return "\n".join(lines) + "\n"


def pattern_deck(header, netlist, vdd, fin, delay, ratios, path):
    lines = deck_head("divider bench, staircase and pattern", header, netlist, vdd, fin)
    lines += [
        "",
        "* P pattern stepped by out, with the MASH flip-flop delay",
        "astate [lod] fbd lod [pd4 pd3 pd2 pd1 pd0 pdone] pattern",
        "adone [pdone] [done] dacp",
        f".model pattern d_state(clk_delay={delay:.4e} reset_delay=1e-12 state_file=\"{path}\" reset_state=0)",
    ]
    stop = (sum(ratios) + START_CYCLES) / fin
    return "\n".join(lines + deck_tail(fin, stop, START_PERIODS * ratios[0] / fin, PATTERN_WAVE, vdd))


def mash_deck(header, netlist, vdd, fin, delay, enable_at, stop):
    lines = deck_head("divider bench, MASH sequence", header, netlist, vdd, fin)
    frac = [f"{'hid' if (MASH_FRAC >> bit) & 1 else 'lod'}" for bit in range(10, -1, -1)]
    seed = [f"{'hid' if (MASH_SEED >> bit) & 1 else 'lod'}" for bit in range(10, -1, -1)]
    whole = [f"{'hid' if (MASH_INT >> bit) & 1 else 'lod'}" for bit in range(4, -1, -1)]
    inputs = ["fbd", "rstd", "end", "lod"] + whole + frac + seed
    lines += [
        "",
        "* MASH 1-1-1 clocked by out",
        f"vrst rst 0 pwl(0 0 1n 0 1.05n {vdd})",
        f"ven en 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + 50e-12:.6e} {vdd})",
        "acontrol [rst en] [rstd end] adcp",
        f"amash [{' '.join(inputs)}] [md4 md3 md2 md1 md0] mash",
        f".model mash d_cosim(simulation=\"{MASH_LIB}\")",
        "",
        "* Delay P by the clock-to-output time of the MASH flip-flops",
    ]
    for bit in range(5):
        lines.append(f"adelay{bit} md{bit} pd{bit} flop")
    lines.append(f".model flop d_buffer(rise_delay={delay:.4e} fall_delay={delay:.4e})")
    return "\n".join(lines + deck_tail(fin, stop, enable_at, MASH_WAVE))


def mash_timing(fin):
    """Enable and stop times of the MASH run.

    The MASH is enabled half an input period past START_CYCLES, once the first
    whole output period has begun and has loaded the seed. Every period before
    the enable runs at n_int.
    """
    enable_at = (START_CYCLES + 0.5) / fin
    return enable_at, enable_at + (MASH_PERIODS + 2) * (MASH_INT + 1) / fin


def flop_deck(header, vdd):
    lines = [
        "* kit flip-flop clock to output",
        f".include {header}",
    ]
    if not includes_stdcells(header):
        lines.append(f".include {corner.STDCELLS}")
    lines += [
        ".options method=trap",
        f"vdd vdd 0 {vdd}",
        f"vclk src 0 pulse(0 {vdd} 1n {CLOCK_EDGE} {CLOCK_EDGE} 2n 4n)",
        f"rclk src clk {CLOCK_SOURCE_OHM}",
        "xflop q qn clk qn vdd vdd 0 sg13g2_dfrbp_1",
        "xload y q vdd 0 sg13g2_buf_1",
        ".control",
        "set num_threads=1",
        "tran 5e-12 16n",
        f"meas tran first trig v(clk) val={vdd / 2} rise=3 targ v(q) val={vdd / 2} cross=1 td=8.9n",
        f"meas tran second trig v(clk) val={vdd / 2} rise=4 targ v(q) val={vdd / 2} cross=1 td=12.9n",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Delay from the MMD clock pair to fb

FB_DELAY_VCO_HZ = 3.3e9
FB_DELAY_AMPLITUDE = 1.8
FB_DELAY_RATIO = 13
FB_DELAY_PERIODS = 4
FB_DELAY_CELLS = ("div2", "cml2cmos", "bias")
FB_DELAY_VECTORS = ["qp", "qn", "mmd_clk", "fb"]


def defines_cell(path, cell):
    with open(path) as handle:
        return any(line.split()[:2] == [".subckt", cell] for line in handle if line.strip())


def fb_delay_includes(netlist):
    """Check that the bench's netlist holds every cell of the delay deck; nothing more to include."""
    missing = [cell for cell in FB_DELAY_CELLS if not defines_cell(netlist, cell)]
    if missing:
        raise MeasureError(f"divider: cells {', '.join(missing)} are not in {netlist}")
    return []


def fb_delay_deck(header, netlist, vdd, includes=(), ratio=FB_DELAY_RATIO, fvco=FB_DELAY_VCO_HZ,
                  amplitude=FB_DELAY_AMPLITUDE):
    clock = 2 / fvco

    # End half a period after the last fb edge read, since the first whole period ends within START_CYCLES
    stop = (START_CYCLES + (FB_DELAY_PERIODS + 0.5) * ratio) * clock
    lines = [
        "* divider bench, delay from the MMD clock pair to fb",
        f".include {os.path.abspath(header)}",
        f".include {os.path.abspath(netlist)}",
    ]
    if not any(includes_stdcells(path) for path in (header, netlist)):
        lines.append(f".include {corner.STDCELLS}")
    lines += [f".include {path}" for path in includes]
    lines += [
        f".include {MMD}",
        "* The shunt gives the MMD's dynamic nodes a DC path for the operating point.",
        ".options method=trap rshunt=1e12",
        "",
        f"vsup vdd 0 {vdd}",
        "",
        "* Tank nodes swing around vdd from 100 ohm, starting at a peak so that div2 is clocked",
        f"vtankp tankp 0 dc {vdd} sin({vdd} {amplitude / 2} {fvco:.6e} 0 0 90)",
        f"vtankn tankn 0 dc {vdd} sin({vdd} {-amplitude / 2} {fvco:.6e} 0 0 90)",
        "rsrcp tankp inp 100",
        "rsrcn tankn inn 100",
        "",
        "* Dividers, buffers and bias as in the top level",
        "xbias ib_div2 ib_out ib_fb ib_gate vdd 0 bias",
        "cgate ib_gate 0 25f",
        "xdiv2 inp inn ip in qp qn ib_div2 vdd 0 div2",
        "xout ip in clk_out ib_out vdd 0 cml2cmos",
        "cload clk_out 0 100f",
        "xfbbuf qp qn mmd_clk ib_fb vdd 0 cml2cmos",
        "xmmd mmd_clk p4 p3 p2 p1 p0 fb vdd 0 mmd",
        "cfb fb 0 10f",
        "",
        "* Ratio held through kit buffers",
    ]
    for bit in range(5):
        level = vdd if (ratio >> bit) & 1 else 0
        lines += [f"vp{bit} psrc{bit} 0 {level}", f"rp{bit} psrc{bit} pin{bit} 1k",
                  f"xbufp{bit} p{bit} pin{bit} vdd 0 sg13g2_buf_1"]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"tran {clock / 2 / STEPS_PER_CYCLE:.6e} {stop:.6e}",
        "wrdata fb_delay.txt " + " ".join(f"v({name})" for name in FB_DELAY_VECTORS),
        "echo divider: fb delay run done",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def fb_delay_from_wave(path, vdd, periods=FB_DELAY_PERIODS):
    """Delay of the last fb rising edges from the qp - qn crossing that clocked them.

    Each fb edge is traced back to the last mmd_clk rising edge, and that edge
    to the last rising crossing of qp - qn. A step that took a whole clock
    period or more would be read one period short, which the retiming flop
    and the buffer stay well clear of (together about 470 ps against the
    606 ps clock period at tt).
    """
    time, (qp, qn, clock, fb) = read_wrdata(path, len(FB_DELAY_VECTORS))
    crossings = rising_edges(time, qp - qn, 0.0)
    clock_edges = rising_edges(time, clock, vdd / 2)
    fb_edges = rising_edges(time, fb, vdd / 2)
    if fb_edges.size < periods + 1 or clock_edges.size < 3 or crossings.size < 3:
        raise MeasureError(f"{path}: {fb_edges.size} fb edges and {clock_edges.size} clock edges, "
                           f"{periods + 1} and 3 needed")
    period = float(np.median(np.diff(clock_edges[-periods * 4:])))
    buffers, dividers = [], []
    for edge in fb_edges[-periods:]:
        before = clock_edges[clock_edges < edge]
        if before.size == 0:
            raise MeasureError("an fb edge has no clock edge before it")
        cause = crossings[crossings < before[-1]]
        if cause.size == 0:
            raise MeasureError("a clock edge has no qp - qn crossing before it")
        dividers.append(edge - before[-1])
        buffers.append(before[-1] - cause[-1])
    buffers, dividers = np.array(buffers), np.array(dividers)
    total = buffers + dividers
    if np.ptp(total) > 0.05 * period:
        raise MeasureError(f"fb delay spreads by {np.ptp(total) * 1e12:.1f} ps over the last periods")
    return {"buffer_s": float(np.mean(buffers)), "mmd_s": float(np.mean(dividers)),
            "total_s": float(np.mean(total)), "spread_s": float(np.ptp(total)), "period_s": period}


def fb_delay(workdir, header, netlist, vdd, echo=print):
    """Delay from the MMD clock pair to fb on transistors, run in its own folder under workdir."""
    folder = os.path.join(workdir, "fb_delay")
    os.makedirs(folder, exist_ok=True)
    wave = os.path.join(folder, "fb_delay.txt")
    if os.path.exists(wave):
        os.remove(wave)
    fb_delay_includes(netlist)
    output = run_ngspice(folder, "fb_delay", fb_delay_deck(header, netlist, vdd))
    if "divider: fb delay run done" not in output:
        raise MeasureError("fb delay transient did not finish")
    return fb_delay_from_wave(wave, vdd)


def main():
    parser = argparse.ArgumentParser(description="MMD divider bench")
    parser.add_argument("--fin", type=float, default=F_IN, help="input clock frequency in Hz")
    parser.add_argument("--ratios", type=lambda text: [int(word) for word in text.split(",")], default=STAIRCASE,
                        help="staircase of ratios, for frequency sweeps by hand")
    parser.add_argument("--skip-mash", action="store_true", help="leave out the MASH sequence")
    args = parser.parse_args()
    started = time.monotonic()
    try:
        return measure(args)
    finally:
        corner.report_time("divider", started)


def measure(args):
    try:
        site = corner.Corner.from_env(bench="divider")
        for path in (MASH_LIB, MMD):
            if not path.is_file():
                raise MeasureError(f"divider: {path} is missing")
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 2
    workdir = str(site.workdir)
    header = str(site.header)
    netlist = str(site.netlist)
    vdd = site.vdd
    fin = args.fin
    print(f"divider: corner {site.name} at {vdd} V, input clock {fin / 1e9:.3f} GHz", flush=True)

    try:
        # Measure the kit flip-flop that stands for the MASH output register
        output = run_ngspice(workdir, "flop", flop_deck(header, vdd))
        delay = max(read_measure(output, "first"), read_measure(output, "second"))
        if not 10e-12 < delay < 2e-9:
            raise MeasureError(f"flip-flop delay {delay:.3e} s is implausible")
        print(f"divider: MASH flip-flop clock to P taken as {delay * 1e12:.0f} ps", flush=True)

        # Start the staircase and pattern, the MASH sequence and the fb delay side by side
        ratios = [args.ratios[0]] * START_PERIODS + args.ratios + PATTERN
        states = os.path.join(workdir, "pattern.txt")
        with open(states, "w") as handle:
            handle.write(state_file(ratios))
        for wave in (PATTERN_WAVE, MASH_WAVE):
            if os.path.exists(os.path.join(workdir, wave)):
                os.remove(os.path.join(workdir, wave))
        print(f"divider: staircase {args.ratios[0]} to {args.ratios[-1]} and pattern {PATTERN}, "
              f"{sum(ratios)} input periods", flush=True)
        with ThreadPoolExecutor(max_workers=3) as pool:
            pattern_job = pool.submit(run_ngspice, workdir, "pattern",
                                      pattern_deck(header, netlist, vdd, fin, delay, ratios, states))
            mash_job = None
            if not args.skip_mash:
                enable_at, stop = mash_timing(fin)
                print(f"divider: MASH sequence, int {MASH_INT}, fraction {MASH_FRAC}/2048, seed {MASH_SEED}",
                      flush=True)
                mash_job = pool.submit(run_ngspice, workdir, "mash",
                                       mash_deck(header, netlist, vdd, fin, delay, enable_at, stop))
            delay_job = pool.submit(fb_delay, workdir, header, netlist, vdd)
            pattern_output = pattern_job.result()
            mash_output = mash_job.result() if mash_job is not None else None
            delay_parts = delay_job.result()
        for output, wave in ((pattern_output, PATTERN_WAVE), (mash_output, MASH_WAVE)):
            if output is not None and f"divider: {wave} written" not in output:
                raise MeasureError(f"the run that writes {wave} did not finish")

        # Count the staircase and the pattern
        counts, commanded, stair_lag = analyse(os.path.join(workdir, PATTERN_WAVE), vdd, 1)
        start = locate(commanded, args.ratios + PATTERN)
        middle = start + len(args.ratios)
        staircase_counts, staircase_ratios = counts[start:middle], commanded[start:middle]
        pattern_counts = counts[middle:middle + len(PATTERN)]
        pattern_ratios = commanded[middle:middle + len(PATTERN)]
        held_errors = compare(staircase_counts, staircase_ratios)
        pattern_errors = compare(pattern_counts, pattern_ratios)
        print(f"divider: staircase counts {staircase_counts}", flush=True)
        print(f"divider: pattern ratios {pattern_ratios}, counts {pattern_counts}", flush=True)
        mash_counts, mash_ratios, mash_errors, crossings, power, lag = [], [], [], 0, None, stair_lag

        # Count the MASH sequence
        if mash_output is not None:
            power = -read_measure(mash_output, "immd") * vdd
            counts, commanded, lag = analyse(os.path.join(workdir, MASH_WAVE), vdd, START_PERIODS)
            mash_counts, mash_ratios = counts, commanded
            mash_errors = compare(mash_counts, mash_ratios)
            print(f"divider: MASH ratios {mash_ratios}, counts {mash_counts}", flush=True)
            upward = sum(1 for a, b in zip(mash_ratios, mash_ratios[1:]) if a < 16 <= b)
            downward = sum(1 for a, b in zip(mash_ratios, mash_ratios[1:]) if b < 16 <= a)
            crossings = upward + downward
            if not (upward and downward):
                raise MeasureError("the MASH sequence never crossed ratio 16 in both directions")

        # Report the fb delay at the lock ratio
        print(f"divider: fb {delay_parts['total_s'] * 1e12:.1f} ps after the qp - qn crossing at ratio "
              f"{FB_DELAY_RATIO}, of which cml2cmos {delay_parts['buffer_s'] * 1e12:.1f} ps", flush=True)

        found = set(changes_found(staircase_ratios + pattern_ratios, REQUIRED_CHANGES))
        found |= set(changes_found(mash_ratios, REQUIRED_CHANGES))
        if len(found) != len(REQUIRED_CHANGES):
            raise MeasureError(f"changes missing from the sequence: {set(REQUIRED_CHANGES) - set(found)}")
    except MeasureError as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1

    for index, ratio, count in held_errors + pattern_errors + mash_errors:
        print(f"divider: ratio {ratio} counted as {count} (period {index})", flush=True)
    sequence_errors = len(pattern_errors) + len(mash_errors)
    period = 1 / fin
    print_figure("held_periods", len(staircase_counts))
    print_figure("held_errors", len(held_errors))
    print_figure("sequence_periods", len(pattern_counts) + len(mash_counts))
    print_figure("sequence_errors", sequence_errors)
    print_figure("mode_crossings", crossings)
    print_figure("ratio_errors", len(held_errors) + sequence_errors)
    print_figure("clk_to_out_ps", float(np.mean(np.concatenate([stair_lag, lag]))) * 1e12, decimals=1)
    print_figure("clk_to_out_spread_ps", float(np.ptp(np.concatenate([stair_lag, lag]))) * 1e12, decimals=2)
    if power is not None:
        print_figure("mmd_power_mw", power * 1e3, decimals=3)
    print_figure("input_period_ps", period * 1e12, decimals=1)
    print_figure("fb_delay_ps", delay_parts["total_s"] * 1e12, decimals=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
