"""Loop measurements"""

import os

import numpy as np

import corner
from corner import MeasureError


# Waveform files

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by "time" and the given names, in order.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(x) for x in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row") from None
            if len(row) != len(header):
                raise MeasureError(f"{path}:{number}: {len(row)} columns, header has {len(header)}")
            rows.append(row)
    if len(header) != len(names) + 1:
        raise MeasureError(f"{path}: {len(header)} columns, expected {len(names) + 1}")
    data = np.array(rows)
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: too few or ragged rows")
    table = {"time": data[:, 0]}
    for column, name in enumerate(names, start=1):
        table[name] = data[:, column]
    check_waveform(table["time"], *[table[n] for n in names])
    return table


def check_waveform(t, *values):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("waveform has fewer than two points")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise MeasureError("time is not finite and increasing")
    for v in values:
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape:
            raise MeasureError("waveform and time differ in length")
        if not np.all(np.isfinite(v)):
            raise MeasureError("waveform holds a non-finite value")


# Edges

def edge_times(t, v, level, rising=True):
    """Times where v crosses level, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    check_waveform(t, v)
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


# Divider counts

def cycle_counts(vco_edges, fb_edges):
    """VCO rising edges in each fb period (fb_k, fb_k+1]."""
    vco_edges = np.asarray(vco_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2:
        raise MeasureError("fewer than two fb edges")
    if vco_edges.size == 0 or vco_edges[0] > fb_edges[0] or vco_edges[-1] < fb_edges[-1]:
        raise MeasureError("VCO edges do not span the fb edges")
    if np.any(np.diff(fb_edges) <= 0):
        raise MeasureError("fb edges are not increasing")
    after = np.searchsorted(vco_edges, fb_edges, side="right")
    return np.diff(after)


def count_errors(counts, ratios):
    """Divider periods whose VCO count is not twice the commanded ratio."""
    counts = np.asarray(counts)
    ratios = np.asarray(ratios)
    if counts.size == 0 or counts.shape != ratios.shape:
        raise MeasureError("counts and commanded ratios do not pair up")
    if np.any((ratios < 8) | (ratios > 31)):
        raise MeasureError("commanded ratio outside 8 to 31")
    return int(np.count_nonzero(counts != 2 * ratios))


def ratio_word(bits):
    """Ratio from bit levels MSB first, each already 0 or 1."""
    value = 0
    for bit in bits:
        if bit not in (0, 1):
            raise MeasureError(f"ratio bit {bit} is not a logic level")
        value = 2 * value + bit
    return value


def sample_ratios(t, bit_waves, times, vdd):
    """Ratio word at each given time, from bit waveforms MSB first.

    A bit within 20% of vdd of mid-rail is undecided and fails.
    """
    ratios = []
    for when in times:
        bits = []
        for wave in bit_waves:
            level = float(np.interp(when, t, wave)) / vdd
            if 0.3 <= level <= 0.7:
                raise MeasureError(f"ratio bit undecided at {when:.4e} s")
            bits.append(1 if level > 0.5 else 0)
        ratios.append(ratio_word(bits))
    return np.array(ratios)


# Pump charge and phase error

def phase_errors(ref_edges, fb_edges, period):
    """fb edge minus the ref edge, for each ref edge with an fb edge within half a period."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no ref or fb edges")
    errors = []
    for when in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - when))]
        if abs(nearest - when) >= period / 2:
            raise MeasureError(f"no fb edge within half a period of ref at {when:.4e} s")
        errors.append(nearest - when)
    return np.array(errors)


def slipping_phase_errors(ref_edges, fb_edges, period):
    """fb edge minus the ref edge, or NaN for a ref edge with no fb edge within half a period.

    Acquisition from a far preset can slip cycles, and those cycles carry no
    phase error.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no ref or fb edges")
    nearest = fb_edges[np.argmin(np.abs(fb_edges[None, :] - ref_edges[:, None]), axis=1)]
    errors = nearest - ref_edges
    errors[np.abs(errors) >= period / 2] = np.nan
    return errors


def paired_phase_errors(ref_edges, fb_edges, period):
    """fb edge minus ref edge, pairing edges in order from the fb edge nearest the first ref edge.

    The first pair must lie within half a period and every later one within a
    whole period, which holds while the PFD does not slip a cycle.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no ref or fb edges")
    first = int(np.argmin(np.abs(fb_edges - ref_edges[0])))
    if abs(fb_edges[first] - ref_edges[0]) >= period / 2:
        raise MeasureError("no fb edge within half a period of the first ref edge")
    if first + ref_edges.size > fb_edges.size:
        raise MeasureError("fewer fb edges than ref edges to pair")
    errors = fb_edges[first:first + ref_edges.size] - ref_edges
    if np.any(np.abs(errors) >= period):
        raise MeasureError("a pair lies a whole period apart, the PFD slipped")
    return errors


def cycle_charge(t, current, centres, period):
    """Charge of current over one period centred on each given time."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    check_waveform(t, current)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))))
    result = []
    for centre in centres:
        start, stop = centre - period / 2, centre + period / 2
        if start < t[0] or stop > t[-1]:
            raise MeasureError(f"cycle at {centre:.4e} s runs past the waveform")
        result.append(np.interp(stop, t, charge) - np.interp(start, t, charge))
    return np.array(result)


def wrong_sign_cycles(errors, charges, static_error, deadband):
    """Cycles whose net pump charge opposes the phase error from the lock point.

    A late fb edge (positive error) must give positive charge into the filter.
    Cycles within the deadband of the lock point are not judged. Returns
    (wrong, judged), and fails when no cycle could be judged.
    """
    errors = np.asarray(errors, dtype=float) - static_error
    charges = np.asarray(charges, dtype=float)
    if errors.size == 0 or errors.shape != charges.shape:
        raise MeasureError("errors and charges do not pair up")
    judged = np.abs(errors) > deadband
    if not np.any(judged):
        raise MeasureError("no cycle lies outside the deadband")
    wrong = judged & (np.sign(errors) != np.sign(charges))
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(judged))


# Frequency after settling

def mean_vco_frequency(fb_edges, ratios):
    """Mean VCO frequency from fb periods and the ratio of each period."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if fb_edges.size < 2 or ratios.size != fb_edges.size - 1:
        raise MeasureError("fb edges and ratios do not pair up")
    span = fb_edges[-1] - fb_edges[0]
    if span <= 0:
        raise MeasureError("fb edges are not increasing")
    return 2 * ratios.sum() / span


def settle_ppm(fb_edges, ratios, target_hz, windows):
    """Largest frequency error in ppm over consecutive equal windows of fb periods."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    ratios = np.asarray(ratios)
    if windows < 1 or ratios.size < windows * 8:
        raise MeasureError("too few fb periods for the windows")
    size = ratios.size // windows
    worst = 0.0
    for index in range(windows):
        start = ratios.size - (windows - index) * size
        f = mean_vco_frequency(fb_edges[start:start + size + 1], ratios[start:start + size])
        error = (f / target_hz - 1) * 1e6
        if abs(error) >= abs(worst):
            worst = error
    return worst


def window_frequency_ppm(vco_edges, start, stop, target_hz):
    """Mean frequency over [start, stop] in ppm of target, signed.

    The cycle count at each end is interpolated between the rising edges
    that bracket it, and at least two whole cycles must lie inside.
    """
    vco_edges = np.asarray(vco_edges, dtype=float)
    if vco_edges.ndim != 1 or vco_edges.size < 2 or not np.all(np.isfinite(vco_edges)):
        raise MeasureError("too few or non-finite VCO edges")
    if np.any(np.diff(vco_edges) <= 0):
        raise MeasureError("VCO edges do not rise")
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise MeasureError("the window is empty")
    if start < vco_edges[0] or stop > vco_edges[-1]:
        raise MeasureError("the window runs past the VCO edges")
    if np.count_nonzero((vco_edges >= start) & (vco_edges <= stop)) < 3:
        raise MeasureError("fewer than two whole VCO cycles in the window")
    if not target_hz > 0:
        raise MeasureError("target frequency must be positive")
    cycles = np.interp([start, stop], vco_edges, np.arange(vco_edges.size))
    return ((cycles[1] - cycles[0]) / (stop - start) / target_hz - 1) * 1e6


# Supply power and duty

def mean_power(t, current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop]."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    check_waveform(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("power window lies outside the waveform")
    grid = np.linspace(start, stop, 20001)
    return vdd * np.trapezoid(np.interp(grid, t, current), grid) / (stop - start)


def duty_pct(t, v, level):
    """Mean duty cycle over whole periods between rising edges."""
    rises = edge_times(t, v, level, rising=True)
    falls = edge_times(t, v, level, rising=False)
    if rises.size < 3:
        raise MeasureError("fewer than two whole periods")
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"period at {start:.4e} s has {inside.size} falling edges")
        duties.append((inside[0] - start) / (stop - start))
    return 100 * float(np.mean(duties))


# Simulation

def start_ngspice(deck, workdir):
    """Start one deck in batch mode in workdir, logging to the deck's name; finish_ngspice waits for it."""
    return corner.start_ngspice(deck, workdir, os.path.splitext(os.path.basename(deck))[0] + ".log")


def check_log(text, name, breakpoints=0):
    """Refuse an ngspice log with an error line.

    A deck that sets breakpoints with stop when says how many it sets, and
    exactly that many may interrupt the transient, each announced by its own
    "condition met" line.
    """
    met = 0
    interrupted = 0
    for line in text.splitlines():
        low = line.lower()
        if "condition met: stop" in low:
            met += 1
            continue
        if "simulation interrupted" in low:
            interrupted += 1
            if interrupted <= met <= breakpoints:
                continue
        if (low.startswith("error") or "fatal" in low or "simulation interrupted" in low
                or "timestep too small" in low or "aborted" in low):
            raise MeasureError(f"ngspice: {line.strip()} (see {name})")
    if met != breakpoints:
        raise MeasureError(f"ngspice met {met} of the deck's {breakpoints} breakpoints (see {name})")
    return text


def finish_ngspice(job, breakpoints=0):
    """Wait for a started deck. Fails on any error line or exit code."""
    process, log = job
    return check_log(corner.finish_ngspice(process, log), log.name, breakpoints)


def run_ngspice(deck, workdir, breakpoints=0):
    """Run one deck in batch mode in workdir. Fails on any error line or exit code."""
    return finish_ngspice(start_ngspice(deck, workdir), breakpoints)
