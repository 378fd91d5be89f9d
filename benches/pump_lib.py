"""Charge pump, loop filter and lock window measurements"""

import os
import re

import numpy as np

import corner
from corner import MeasureError
from model import control

F_REF = control.F_REF
PERIOD = 1 / F_REF
LOCK_VTUNE = 0.575
COMPLIANCE = (0.30, 0.85)
MASH_WANDER = 1.2e-9
TARGET_HZ = 3.30e9

# 50 steps a reference cycle, edges of 50 ps through 200 ohm into a kit buffer
STEP = PERIOD / 50
EDGE = 50e-12
SOURCE_OHMS = 200


def run_ngspice(text, workdir, name, echo=print):
    """Write a deck, run it in batch mode, pass on its progress lines and return its log text."""
    log = corner.run_deck(text, workdir, name)
    for line in log.splitlines():
        if line.startswith("pump:"):
            echo(line)
    fatal = [line for line in log.splitlines()
             if re.match(r"\s*(error|fatal)", line, re.I) and "osdi" not in line.lower()]
    if fatal:
        raise MeasureError(f"{name}: {fatal[0].strip()}, see {os.path.join(workdir, name)}.log")
    return log


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as handle:
        head = handle.readline().split()
        if len(head) != len(names) + 1:
            raise MeasureError(f"{path}: {len(head)} columns, {len(names) + 1} expected")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise MeasureError(f"{path} has shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds non-finite values")
    table = {"x": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, index + 1]
    return table


def preamble(title, header, netlist):
    return [
        f"* {title}",
        f".include {os.path.abspath(header)}",
        f".include {os.path.abspath(netlist)}",
        "",
    ]


def control_start():
    return [".control", *corner.CONTROL_LINES, "option method=trap"]


# Pump currents

def pump_deck(header, netlist, vdd, vctrls, outdir):
    """DC sweep of vctrl with the pump idle, UP on and DN on."""
    lines = preamble("pump currents", header, netlist) + [
        "vsup vdd 0 {vdd}",
        "xref iref vdd 0 cp_ref",
        "xcp up upb dn dnb vdd iref vctrl vdd 0 cp",
        "",
        "* control levels through 1 kohm",
    ]
    for name, level in (("up", 0), ("upb", vdd), ("dn", 0), ("dnb", vdd)):
        lines += [f"v{name} {name}src 0 {level}", f"r{name} {name}src {name} 1k"]
    lines += [
        "vctrlsrc ctrlsrc 0 0.575",
        "vmeter ctrlsrc vctrl 0",
        "",
    ] + control_start()
    low, high = min(vctrls), max(vctrls)
    step = (high - low) / (len(vctrls) - 1)
    states = (("idle", (0, vdd, 0, vdd)), ("up", (vdd, 0, 0, vdd)), ("dn", (0, vdd, vdd, 0)))
    for state, levels in states:
        for name, level in zip(("up", "upb", "dn", "dnb"), levels):
            lines.append(f"alter v{name} dc = {level}")
        lines += [
            f"dc vctrlsrc {low:.4f} {high + step / 2:.4f} {step:.4f}",
            f"wrdata {os.path.join(outdir, 'pump_' + state + '.txt')} i(vmeter)",
            f"echo pump: {state} swept",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pump_currents(workdir, header, netlist, vctrls=None, vdd=None, echo=print):
    """UP, DN and offset currents in A over vctrl; each is positive as built."""
    if vctrls is None:
        vctrls = np.linspace(COMPLIANCE[0], COMPLIANCE[1], 12)
    vctrls = np.asarray(vctrls, dtype=float)
    if len(vctrls) < 2 or np.any(np.diff(vctrls) <= 0):
        raise MeasureError("vctrl points must rise")
    vdd = corner.read_header(header, "vdd") if vdd is None else vdd
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    for state in ("idle", "up", "dn"):
        path = os.path.join(workdir, f"pump_{state}.txt")
        if os.path.exists(path):
            os.remove(path)
    run_ngspice(pump_deck(header, netlist, vdd, vctrls, workdir), workdir, "pump_dc", echo)
    meter = {}
    for state in ("idle", "up", "dn"):
        table = read_table(os.path.join(workdir, f"pump_{state}.txt"), ["i"])
        if len(table["x"]) != len(vctrls) or np.max(np.abs(table["x"] - vctrls)) > 1e-6:
            raise MeasureError(f"pump sweep {state} does not match the vctrl points")
        meter[state] = table["i"]
    return currents_from_meter(vctrls, meter["idle"], meter["up"], meter["dn"])


def currents_from_meter(vctrl, idle, up, dn):
    """Split the metered current into vctrl (A, into the pump) into UP, DN and offset."""
    vctrl, idle, up, dn = (np.asarray(value, dtype=float) for value in (vctrl, idle, up, dn))
    if not vctrl.shape == idle.shape == up.shape == dn.shape:
        raise MeasureError("pump sweeps differ in length")
    return {"vctrl": vctrl, "iup": idle - up, "idn": dn - idle, "ioff": idle}


def pump_figures(currents, at=LOCK_VTUNE):
    """Pump figures at one vctrl, and the worst mismatch over the compliance range."""
    vctrl = currents["vctrl"]
    if not vctrl[0] <= at <= vctrl[-1]:
        raise MeasureError(f"vctrl {at} is outside the sweep")
    iup = np.interp(at, vctrl, currents["iup"])
    idn = np.interp(at, vctrl, currents["idn"])
    ioff = np.interp(at, vctrl, currents["ioff"])
    if iup <= 0 or idn <= 0:
        raise MeasureError(f"pump currents {iup:.3g} and {idn:.3g} A do not have the built sign")
    mismatch = 200 * (currents["iup"] - currents["idn"]) / (currents["iup"] + currents["idn"])
    worst = mismatch[np.argmax(np.abs(mismatch))]
    return {
        "icp_up_ua": iup * 1e6,
        "icp_dn_ua": idn * 1e6,
        "offset_pct": 100 * ioff / iup,
        "updn_mismatch_pct": 200 * (iup - idn) / (iup + idn),
        "updn_mismatch_worst_pct": worst,
        "offset_min_pct": 100 * np.min(currents["ioff"] / currents["iup"]),
        "icp_spread_pct": 100 * max(np.ptp(currents[name]) / np.mean(currents[name]) for name in ("iup", "idn")),
    }


def static_error(iup, idn, ioff, reset, period=PERIOD):
    """Lag of fb behind ref that balances the charge of one cycle."""
    if iup <= 0:
        raise MeasureError("UP current must be positive")
    return (ioff * period + (idn - iup) * reset) / iup


def balanced_lag(lag, charge, iup):
    """Static error from a held lag and the net pump charge (C a cycle) it leaves."""
    if iup <= 0:
        raise MeasureError("UP current must be positive")
    return lag - charge / iup


# Loop filter

def filter_deck(header, netlist, freqs, outfile):
    """AC current into vctrl with the preset switch open."""
    lines = preamble("loop filter impedance", header, netlist) + [
        "vsup vdd 0 {vdd}",
        "vpresetsrc presetsrc 0 0",
        "rpreset presetsrc preset 1k",
        "xlf vctrl vtune preset vdd 0 loop_filter",
        "* 1 Gohm holds the DC point and is negligible above 100 Hz",
        f"vbias bias 0 {LOCK_VTUNE}",
        "rbias bias vctrl 1g",
        "iin 0 vctrl dc 0 ac 1",
        "",
    ] + control_start() + [
        f"ac dec {int(round(len(freqs) / np.log10(freqs[-1] / freqs[0])))} {freqs[0]:.6g} {freqs[-1]:.6g}",
        f"wrdata {outfile} v(vctrl) v(vtune)",
        "echo pump: filter swept",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def filter_impedance(workdir, header, netlist, freqs=None, echo=print):
    """Impedance at vctrl and transimpedance to vtune, complex ohms over frequency."""
    # Start at 10 kHz, where the preset switches' leakage at ff and 125 C no longer shows
    if freqs is None:
        freqs = np.logspace(4, 9, 51)
    freqs = np.asarray(freqs, dtype=float)
    workdir = os.path.abspath(workdir)
    outfile = os.path.join(workdir, "filter_ac.txt")
    os.makedirs(workdir, exist_ok=True)
    if os.path.exists(outfile):
        os.remove(outfile)
    run_ngspice(filter_deck(header, netlist, freqs, outfile), workdir, "filter_ac", echo)
    table = read_table(outfile, ["vctrl_re", "vctrl_im", "vtune_re", "vtune_im"])
    return {
        "freq": table["x"],
        "z_in": table["vctrl_re"] + 1j * table["vctrl_im"],
        "z_tune": table["vtune_re"] + 1j * table["vtune_im"],
    }


def filter_model(freq, r1, c1, c2, r3, c3):
    """Impedance at vctrl and transimpedance to vtune of the third-order filter."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    z_out = r3 + 1 / (s * c3)
    y_in = 1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / z_out
    z_in = 1 / y_in
    return z_in, z_in / (s * c3 * z_out)


def fit_filter(freq, z_in, z_tune, start=(18e3, 90e-12, 3e-12, 3e3, 1e-12)):
    """R1, C1, C2, R3 and C3 fitted to a measured impedance pair."""
    from scipy.optimize import least_squares

    freq = np.asarray(freq, dtype=float)
    z_in = np.asarray(z_in, dtype=complex)
    z_tune = np.asarray(z_tune, dtype=complex)
    if not freq.shape == z_in.shape == z_tune.shape or len(freq) < 6:
        raise MeasureError("filter data must hold six or more points of equal length")
    if not (np.all(np.isfinite(z_in)) and np.all(np.isfinite(z_tune))):
        raise MeasureError("filter data holds non-finite values")

    def residual(logs):
        model_in, model_tune = filter_model(freq, *np.exp(logs))
        return np.concatenate([np.log(model_in / z_in).view(float), np.log(model_tune / z_tune).view(float)])

    result = least_squares(residual, np.log(start), method="lm")
    values = np.exp(result.x)
    worst = np.max(np.abs(residual(result.x)))
    if not result.success or worst > 0.05:
        raise MeasureError(f"filter fit misses the data by {worst:.3f} in log magnitude")
    return dict(zip(("r1", "c1", "c2", "r3", "c3"), values))


# Edges and ripple

def crossings(time, value, level, rising=True):
    """Times where value passes level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("time and value differ in shape")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulse_widths(time, value, level, start=0.0):
    """Width of each high pulse that begins after start."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    widths = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    if not widths:
        raise MeasureError("no whole pulse found")
    return np.array(widths)


def harmonics(time, value, freq, start, cycles, count=8):
    """Peak amplitude of harmonics 1..count of freq over whole cycles from start.

    A straight line is fitted along with the harmonics, so that a slow drift of
    the held control voltage does not leak into them.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = start + cycles / freq
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value differ in shape")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError("waveform does not cover the analysis window")
    samples = 64 * count * cycles
    grid = start + (np.arange(samples) + 0.5) * (stop - start) / samples
    wave = np.interp(grid, time, value)
    phase = 2 * np.pi * freq * (grid - start)
    columns = [np.ones_like(grid), (grid - start) / (stop - start)]
    for k in range(1, count + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    solution, *_ = np.linalg.lstsq(np.array(columns).T, wave, rcond=None)
    pairs = solution[2:].reshape(count, 2)
    return np.hypot(pairs[:, 0], pairs[:, 1])


def average(time, value, start, stop):
    """Mean of value over [start, stop] by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value differ in shape")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("waveform does not cover the averaging window")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def spur_dbc(kvco, ripple, f_ref=F_REF):
    """Narrow-band FM sideband of a control ripple of peak amplitude ripple (V)."""
    if kvco <= 0 or ripple <= 0 or f_ref <= 0:
        raise MeasureError("Kvco, ripple and f_ref must be positive")
    return 20 * np.log10(kvco * ripple / (2 * f_ref))


# Lock window

def window_thresholds(lags, early, late):
    """fb lags (s) where the early flag clears and the late flag sets.

    Each flag must change exactly once over the sorted lags. A threshold is the
    midpoint of the two lags that bracket its change.
    """
    lags = np.asarray(lags, dtype=float)
    early = np.asarray(early, dtype=float)
    late = np.asarray(late, dtype=float)
    if not lags.shape == early.shape == late.shape or lags.ndim != 1 or len(lags) < 4:
        raise MeasureError("lags and flags differ in shape")
    order = np.argsort(lags)
    lags, early, late = lags[order], early[order] > 0.5, late[order] > 0.5

    def edge(flags, before, name):
        changes = np.nonzero(flags[1:] != flags[:-1])[0]
        if len(changes) != 1 or flags[0] != before:
            raise MeasureError(f"{name} flag changes {len(changes)} times over the swept lags")
        k = changes[0]
        return 0.5 * (lags[k] + lags[k + 1])

    return edge(early, True, "early"), edge(late, False, "late")


def window_figures(t_early, t_late, centre, wander=MASH_WANDER, drift_ppm=1000, period=PERIOD):
    """Margins of the lock window around the static error, and cycles to leave it."""
    if not t_early < centre < t_late:
        raise MeasureError("static error lies outside the window")
    inner = min(centre - t_early, t_late - centre)
    outer = max(centre - t_early, t_late - centre)
    return {
        "window_margin_ns": (inner - wander) * 1e9,
        "window_exit_cycles": outer / (drift_ppm * 1e-6 * period),
    }


# Kvco

def lock_point(vtunes, freqs, target=TARGET_HZ):
    """Kvco (Hz/V) from two points of one band and the vtune that gives the target."""
    (v1, v2), (f1, f2) = vtunes, freqs
    if v1 == v2:
        raise MeasureError("two distinct vtune points are needed")
    kvco = (f2 - f1) / (v2 - v1)
    if not kvco > 0:
        raise MeasureError(f"Kvco {kvco:.3g} Hz/V does not have the built sign")
    vtune = v1 + (target - f1) / kvco
    if not COMPLIANCE[0] <= vtune <= COMPLIANCE[1]:
        raise MeasureError(f"the band reaches {target / 1e9:.2f} GHz only at {vtune:.2f} V")
    return kvco, vtune


def search_bands(freq_of, target=TARGET_HZ):
    """Bands the logic's search can end at for target, from each band's frequency at the preset.

    The search runs as control.search_outcomes does, each count read in both
    roundings of its window. A search that ends in BAND_FAIL fails the bench,
    since the target lies inside the lock range.
    """
    if not (np.isfinite(target) and target > 0):
        raise MeasureError(f"target {target} is not a positive frequency")

    def checked(band):
        freq = freq_of(band)
        if not (np.isfinite(freq) and freq > 0):
            raise MeasureError(f"band {band} has no frequency")
        return freq

    outcomes = control.search_outcomes(checked, control.target_sixteenths(target / (2 * F_REF)))
    failed = sorted(band for band, fail in outcomes if fail)
    if failed:
        raise MeasureError(f"the band search ends in BAND_FAIL for {target / 1e9:.3f} GHz at band "
                           f"{' or '.join(str(band) for band in failed)}")
    return sorted({band for band, _ in outcomes})


def measure_kvco(workdir, header, netlist, target=TARGET_HZ, vdd=None, echo=print):
    """Each band the logic's search returns for the target, with its Kvco and lock vtune.

    Every point is a class-C point of the VCO tuning bench, and each is
    simulated once however often the search reads it.
    """
    import vco_lib
    import vco_point

    vdd = corner.read_header(header, "vdd") if vdd is None else vdd
    bench = vco_point.PointBench(os.path.join(workdir, "kvco"), header, netlist, vdd, echo=echo)
    code = vco_lib.classc_code()
    read = {}

    def freq(band, vtune):
        if (band, vtune) not in read:
            result = bench.run([vco_point.Point(band, vtune, code)])[0]
            if not result["held"]:
                raise MeasureError(f"band {band} at vtune {vtune} V does not hold class C "
                                   f"({result['state']}, {result['amplitude']:.2f} V)")
            read[(band, vtune)] = result["freq"]
            echo(f"pump: band {band} runs at {result['freq'] / 1e9:.4f} GHz at {vtune:.3f} V")
        return read[(band, vtune)]

    # Search at the preset as the logic does
    bands = search_bands(lambda band: freq(band, LOCK_VTUNE), target)
    echo(f"pump: the search returns band {' or '.join(str(band) for band in bands)} for {target / 1e9:.2f} GHz, "
         f"{len(read)} preset points")

    # Second point toward the target
    results = []
    for band in bands:
        other = LOCK_VTUNE + (0.15 if freq(band, LOCK_VTUNE) < target else -0.15)
        kvco, vtune = lock_point((LOCK_VTUNE, other), (freq(band, LOCK_VTUNE), freq(band, other)), target)
        echo(f"pump: band {band}, Kvco {kvco / 1e6:.1f} MHz/V, lock at {vtune:.3f} V")
        results.append({"band": band, "kvco": kvco, "vtune": vtune})
    echo(f"pump: {bench.cpu:.0f} CPU-s in ngspice for {len(read)} VCO points")
    return results


# Transients

def band_lines(band, vdd):
    lines = []
    for k in (2, 1, 0):
        lines += [f"vband{k} bandsrc{k} 0 {vdd * ((band >> k) & 1)}", f"rband{k} bandsrc{k} band{k} 1k"]
    return lines


def clock_lines(vdd, fb_source):
    return [
        f"vrefsrc refsrc 0 pulse(0 {vdd} 1n {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        fb_source,
        f"rrefsrc refsrc refdrv {SOURCE_OHMS}",
        f"rfbsrc fbsrc fbdrv {SOURCE_OHMS}",
        "crefdrv refdrv 0 10f",
        "cfbdrv fbdrv 0 10f",
        "xrefdrv ref refdrv vdd 0 sg13g2_buf_1",
        "xfbdrv fb fbdrv vdd 0 sg13g2_buf_1",
    ]


# The kit buffers stalled a lock run and a window run at the default step limit of STEP, so both
# runs halve it and load the driver inputs with a wire's 10 fF.
def spur_deck(header, netlist, vdd, vtune, lag, band, cycles, outfile):
    fb_source = (f"vfbsrc fbsrc 0 pulse(0 {vdd} {1e-9 + lag:.6g} {EDGE} {EDGE} "
                 f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})")
    lines = preamble("pfd, pump and filter held in lock", header, netlist) + [
        "vsup vdd 0 {vdd}",
    ] + clock_lines(vdd, fb_source) + [
        "* each block on its own metered supply",
        "vmeterpfd vdd vddpfd 0",
        "vmetersampler vdd vddsampler 0",
        "vmeterpump vdd vddpump 0",
        "xpfd ref fb up upb dn dnb vddpfd 0 pfd",
        "xls ref up dn early late vddsampler 0 lock_sampler",
        "xref iref vddpump 0 cp_ref",
        "xcp up upb dn dnb vddpump iref vctrl vddpump 0 cp",
        "xlf vctrl vtune preset vdd 0 loop_filter",
        "vpresetsrc presetsrc 0 0",
        "rpreset presetsrc preset 1k",
        "",
        "* VCO core as the varactor load, tank held at vdd and the pair off",
        "xvco vdd vdd vtune band2 band1 band0 0 vdd 0 vco_core",
        "cwiretune vtune 0 5f",
    ] + band_lines(band, vdd) + [
        "",
        f".ic v(vctrl)={vtune:.4f} v(vtune)={vtune:.4f} v(xlf.zero)={vtune:.4f}",
        "",
    ] + control_start() + [
        f"tran {STEP:.6g} {1e-9 + cycles * PERIOD:.6g} 0 {STEP / 2:.6g}",
        f"wrdata {outfile} v(ref) v(fb) v(up) v(dn) v(vctrl) v(vtune) v(xlf.zero) "
        "i(vmeterpfd) i(vmetersampler) i(vmeterpump)",
        "echo pump: lock run done",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def spur_run(workdir, header, netlist, vtune, lag, band, cycles=22, vdd=None, echo=print):
    vdd = corner.read_header(header, "vdd") if vdd is None else vdd
    workdir = os.path.abspath(workdir)
    outfile = os.path.join(workdir, "lock_run.txt")
    os.makedirs(workdir, exist_ok=True)
    if os.path.exists(outfile):
        os.remove(outfile)
    run_ngspice(spur_deck(header, netlist, vdd, vtune, lag, band, cycles, outfile), workdir, "lock_run", echo)
    table = read_table(outfile, ["ref", "fb", "up", "dn", "vctrl", "vtune", "zero", "ipfd", "isampler", "ipump"])
    table["time"] = table.pop("x")
    return table


def lock_figures(run, vdd, elements, analysed=8):
    """Reset pulse, lag, vtune ripple and net pump charge over the last analysed cycles.

    The net charge sums the filter capacitors, because charge that R1 and R3 only
    move between them settles far slower than the analysed cycles.
    """
    time = run["time"]
    refs = crossings(time, run["ref"], vdd / 2)
    starts = refs[refs <= time[-1] - analysed * PERIOD]
    if len(starts) < 2:
        raise MeasureError(f"the run is too short for {analysed} analysed cycles")
    start = starts[-1]
    edges = refs[(refs >= start) & (refs < start + (analysed - 0.5) * PERIOD)]
    fbs = crossings(time, run["fb"], vdd / 2)
    lags = [fbs[np.argmin(np.abs(fbs - edge - PERIOD / 4))] - edge for edge in edges]
    ripple = harmonics(time, run["vtune"], F_REF, start, analysed)
    stored = 0.0
    for node, capacitor in (("zero", "c1"), ("vctrl", "c2"), ("vtune", "c3")):
        change = np.interp(start + analysed * PERIOD, time, run[node]) - np.interp(start, time, run[node])
        stored += elements[capacitor] * change
    stop = start + analysed * PERIOD
    power = {name: vdd * average(time, run[name], start, stop) for name in ("ipfd", "isampler", "ipump")}
    return {
        "pfd_uw": 1e6 * power["ipfd"],
        "sampler_uw": 1e6 * power["isampler"],
        "pump_uw": 1e6 * power["ipump"],
        "reset_pulse_ps": 1e12 * np.median(pulse_widths(time, run["dn"], vdd / 2, start)),
        "up_pulse_ps": 1e12 * np.median(pulse_widths(time, run["up"], vdd / 2, start)),
        "lag_ns": 1e9 * np.median(lags),
        "ripple": ripple,
        "charge_fc_per_cycle": 1e15 * stored / analysed,
    }


def window_lags(lead_in=2):
    """fb lags for the window sweep: across the early edge, then across the late edge."""
    early = np.arange(-0.55e-9, 0.28e-9, 50e-12)
    late = np.arange(3.00e-9, 4.03e-9, 50e-12)
    return np.concatenate([np.full(lead_in, 2e-9), early, late])


def window_deck(header, netlist, vdd, vctrl, lags, outfile):
    points = ["0 0"]
    start = 1e-9
    for k, lag in enumerate(lags):
        rise = start + k * PERIOD + lag
        fall = rise + PERIOD / 2
        points += [f"{rise:.6g} 0", f"{rise + EDGE:.6g} {vdd}", f"{fall:.6g} {vdd}", f"{fall + EDGE:.6g} 0"]
    fb_source = "vfbsrc fbsrc 0 pwl(" + " ".join(points) + ")"
    lines = preamble("lock window sweep", header, netlist) + [
        "vsup vdd 0 {vdd}",
    ] + clock_lines(vdd, fb_source) + [
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "xls ref up dn early late vdd 0 lock_sampler",
        "xref iref vdd 0 cp_ref",
        "xcp up upb dn dnb vdd iref vctrl vdd 0 cp",
        f"vctrlsrc vctrl 0 {vctrl:.4f}",
        "",
    ] + control_start() + [
        f"tran {STEP:.6g} {start + (len(lags) + 1) * PERIOD:.6g} 0 {STEP / 2:.6g}",
        f"wrdata {outfile} v(ref) v(fb) v(early) v(late)",
        "echo pump: window swept",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def window_flags(run, vdd, count):
    """Lag of each fb edge and the flags the logic reads at the next ref edge."""
    time = run["time"]
    refs = crossings(time, run["ref"], vdd / 2)
    fbs = crossings(time, run["fb"], vdd / 2)
    if len(refs) < count + 1 or len(fbs) != count:
        raise MeasureError(f"window run has {len(refs)} ref and {len(fbs)} fb edges for {count} cycles")
    lags, early, late = [], [], []
    for k in range(count):
        lags.append(fbs[k] - refs[k])
        probe = refs[k + 1] - 0.2e-9
        early.append(np.interp(probe, time, run["early"]) > vdd / 2)
        late.append(np.interp(probe, time, run["late"]) > vdd / 2)
    return np.array(lags), np.array(early), np.array(late)


def window_run(workdir, header, netlist, vctrl=LOCK_VTUNE, vdd=None, echo=print):
    """Early and late thresholds of the lock sampler as fb lags (s)."""
    vdd = corner.read_header(header, "vdd") if vdd is None else vdd
    workdir = os.path.abspath(workdir)
    outfile = os.path.join(workdir, "window_run.txt")
    os.makedirs(workdir, exist_ok=True)
    if os.path.exists(outfile):
        os.remove(outfile)
    lags = window_lags()
    run_ngspice(window_deck(header, netlist, vdd, vctrl, lags, outfile), workdir, "window_run", echo)
    table = read_table(outfile, ["ref", "fb", "early", "late"])
    table["time"] = table.pop("x")
    measured, early, late = window_flags(table, vdd, len(lags))
    keep = slice(2, None)
    return window_thresholds(measured[keep], early[keep], late[keep])


# Band search

SEARCH_RATIO = control.SEARCH_RATIO
SEARCH_FB_HZ = TARGET_HZ / 2 / SEARCH_RATIO

# Unlike the lock and window runs, this trial holds no lag, so it runs at twice STEP to stay
# cheap. It ran through at tt, ss and ff.
SEARCH_STEP = 2 * STEP

# The preset tap's 2.6 kohm on C1's 90 pF gives about 0.25 us, so 100 cycles cover three time
# constants. fb and ref beat every 20 reference cycles, so the mean takes one whole beat.
SEARCH_CYCLES = 100
SEARCH_ANALYSED = 20


# One PFD drives two pumps, one disabled as in the band search and one enabled, so that
# one transient shows what the enable removes.
def search_deck(header, netlist, vdd, cycles, outfile):
    """PFD, pumps and filters with the preset asserted while fb runs at the search ratio.

    A third filter with no pump attached holds the preset voltage that vtune is read against.
    """
    fb_period = 1 / SEARCH_FB_HZ
    fb_source = (f"vfbsrc fbsrc 0 pulse(0 {vdd} 1n {EDGE} {EDGE} "
                 f"{fb_period / 2 - EDGE:.6g} {fb_period:.6g})")
    lines = preamble("pfd, pump and filter in the band search", header, netlist) + [
        "vsup vdd 0 {vdd}",
    ] + clock_lines(vdd, fb_source) + [
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "",
        "* pump held off by the logic",
        "xrefoff irefoff vdd 0 cp_ref",
        "xcpoff up upb dn dnb enoff irefoff vctrloff vdd 0 cp",
        "xlfoff vctrloff vtuneoff preset vdd 0 loop_filter",
        "",
        "* pump left on",
        "xrefon irefon vdd 0 cp_ref",
        "xcpon up upb dn dnb enon irefon vctrlon vdd 0 cp",
        "xlfon vctrlon vtuneon preset vdd 0 loop_filter",
        "",
        "* filter alone",
        "xlfpreset vctrlpreset vtunepreset preset vdd 0 loop_filter",
        "",
        "* 1 pF in place of the VCO core, which holds C3",
        "c3off vtuneoff 0 1p",
        "c3on vtuneon 0 1p",
        "c3preset vtunepreset 0 1p",
        "",
        "* control levels through 1 kohm",
        "venoffsrc enoffsrc 0 0",
        "renoff enoffsrc enoff 1k",
        f"venonsrc enonsrc 0 {vdd}",
        "renon enonsrc enon 1k",
        f"vpresetsrc presetsrc 0 {vdd}",
        "rpreset presetsrc preset 1k",
        "",
    ] + control_start() + [
        f"tran {STEP:.6g} {1e-9 + cycles * PERIOD:.6g} 0 {SEARCH_STEP:.6g}",
        f"wrdata {outfile} v(ref) v(fb) v(dn) v(vtuneoff) v(vtuneon) v(vtunepreset)",
        "echo pump: search run done",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def search_run(workdir, header, netlist, cycles=SEARCH_CYCLES, vdd=None, echo=print):
    """Waveforms of the band-search trial."""
    vdd = corner.read_header(header, "vdd") if vdd is None else vdd
    workdir = os.path.abspath(workdir)
    outfile = os.path.join(workdir, "search_run.txt")
    os.makedirs(workdir, exist_ok=True)
    if os.path.exists(outfile):
        os.remove(outfile)
    run_ngspice(search_deck(header, netlist, vdd, cycles, outfile), workdir, "search_run", echo)
    table = read_table(outfile, ["ref", "fb", "dn", "off", "on", "preset"])
    table["time"] = table.pop("x")
    return table


def search_offset(time, vtune, preset, analysed=SEARCH_ANALYSED, period=PERIOD):
    """Mean of vtune less the preset voltage (V) over the last analysed reference cycles."""
    time, vtune, preset = (np.asarray(value, dtype=float) for value in (time, vtune, preset))
    if time.ndim != 1 or not time.shape == vtune.shape == preset.shape or len(time) < 2:
        raise MeasureError("time, vtune and preset differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vtune)) and np.all(np.isfinite(preset))):
        raise MeasureError("search run holds non-finite values")
    if analysed < 1:
        raise MeasureError("at least one cycle must be analysed")
    return average(time, vtune - preset, time[-1] - analysed * period, time[-1])


def dn_share(time, dn, vdd, analysed=SEARCH_ANALYSED, period=PERIOD):
    """Share of the last analysed reference cycles with DN high."""
    time, dn = (np.asarray(value, dtype=float) for value in (time, dn))
    if time.ndim != 1 or time.shape != dn.shape or len(time) < 2:
        raise MeasureError("time and DN differ in shape")
    if not np.all(np.isfinite(dn)):
        raise MeasureError("DN holds non-finite values")
    return average(time, (dn > vdd / 2).astype(float), time[-1] - analysed * period, time[-1])
