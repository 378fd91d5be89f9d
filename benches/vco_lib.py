"""VCO tuning sweep and its measurements"""

import os
import time as clock

import numpy as np

import corner
from corner import MeasureError  # noqa: F401
from model import control

COIL = str(corner.COIL)

BANDS = tuple(range(8))
VTUNES = (0.30, 0.575, 0.85)
CENTRE_HZ = 3.28e9
AMPLITUDE_FLOOR = 0.6

# ladder codes
# The class-C code of a corner is the code the sequencer ends at: the failing
# code of the walk on band 7 (vco_startup bench, on the ladder with its
# temperature offset) plus the margin register's reset value. Row classc_code
# holds the table to the walk.
STARTUP_CODE = control.STARTUP_CODE
FAILING_CODES = {"tt": 7, "ss": 9, "ff": 4}
CLASSC_CODES = {name: control.classc_code(code) for name, code in FAILING_CODES.items()}
CLASS_C_CODE = CLASSC_CODES["tt"]

# read windows
WINDOW = 10e-9
HOLD_TOLERANCE = 0.01
DRIFT_LIMIT_PPM = 500
MEASURED_CYCLES = 10

# start-up code points for the stress figures
# The lowest and the highest band at the ends of vtune swing most.
STARTUP_POINTS = ((0, 0.30), (0, 0.85), (7, 0.85), (7, 0.30))

COLUMNS = ("outp", "outn", "gate1", "gate2", "itank", "icore")
OXIDES = {"sg13_lv_nmos": "thin", "sg13_lv_pmos": "thin", "sg13_hv_nmos": "thick", "sg13_hv_pmos": "thick"}
RATED_PAIRS = (("gs", "g", "s"), ("gd", "g", "d"), ("ds", "d", "s"))
BULK_PAIRS = (("gb", "g", "b"), ("db", "d", "b"), ("sb", "s", "b"))

# pairs held to the model cards' limits, and the junctions only printed
# Every pair of a thin-oxide device is held, a varactor's gate-bulk included.
# The thick-oxide cards also give 1.6 V drain-bulk and source-bulk, which their
# own 3.0 V drain-source cannot meet with the bulk at ground, so those are kept
# apart as junction figures.
HELD_PAIRS = {"thin": RATED_PAIRS + BULK_PAIRS, "thick": RATED_PAIRS + BULK_PAIRS[:1]}
JUNCTION_PAIRS = {"thick": BULK_PAIRS[1:]}

# tank instances of the bench
TANK_CELLS = (
    ("xvco", "vco_core", "outp outn vtune band2 band1 band0 vgate vddcore 0"),
    ("xdiv", "div2", "outp outn divip divin divqp divqn ibdiv vdd 0"),
    ("xpeak", "peak_det", "outp outn vpk vref vdd 0"),
)

# next-stage estimates on the divider and detector outputs
NEXT_STAGE_LINES = (
    "* next-stage estimates",
    "cdivip divip 0 10f",
    "cdivin divin 0 10f",
    "cdivqp divqp 0 10f",
    "cdivqn divqn 0 10f",
    "cvpk vpk 0 5f",
    "cvref vref 0 5f",
)


def classc_code(corner=None):
    """Class-C ladder code of a corner, by default SIGNOFF_CORNER (tt when unset)."""
    if corner is None:
        corner = os.environ.get("SIGNOFF_CORNER") or "tt"
    try:
        return CLASSC_CODES[corner.strip().lower()]
    except KeyError:
        raise MeasureError(f"no class-C code for corner '{corner}'") from None


def code_bits(code, width):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> k) & 1 for k in reversed(range(width))]


# netlist hierarchy
def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError("netlist begins with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse_subckts(text):
    """Subcircuits of a netlist as {name: (ports, instance token lists)}."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {tokens[1]} opens inside {current}")
            current = tokens[1]
            ports = [token for token in tokens[2:] if "=" not in token]
            subckts[current] = (ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif current is not None and tokens[0].startswith("x"):
            subckts[current][1].append(tokens)
    if current is not None:
        raise MeasureError(f"subcircuit {current} has no .ends")
    return subckts


def node_name(net, path, port_map):
    if net in ("0", "gnd"):
        return "0"
    if net in port_map:
        return port_map[net]
    return f"{path}.{net}"


def cell_devices(subckts, cell, path, nets):
    """Kit MOS devices below one instance, with their terminals as bench nodes."""
    if cell not in subckts:
        raise MeasureError(f"netlist lacks subcircuit {cell}")
    ports, instances = subckts[cell]
    if len(ports) != len(nets):
        raise MeasureError(f"{path} gives {len(nets)} nets to {cell}, which has {len(ports)} ports")
    port_map = dict(zip(ports, nets))
    devices = []
    for tokens in instances:
        name = tokens[0]
        words = [token for token in tokens[1:] if "=" not in token]
        if len(words) < 2:
            continue
        model, terminals = words[-1], words[:-1]
        mapped = [node_name(net, path, port_map) for net in terminals]
        if model in OXIDES:
            if len(mapped) != 4:
                raise MeasureError(f"{path}.{name} has {len(mapped)} terminals, 4 needed")
            devices.append({"name": f"{path}.{name}", "model": model, "oxide": OXIDES[model],
                            "nets": dict(zip("dgsb", mapped))})
        elif model in subckts:
            devices += cell_devices(subckts, model, f"{path}.{name}", mapped)
    return devices


def tank_devices(netlist_text, cells=TANK_CELLS):
    """Every kit MOS device inside the bench's tank instances."""
    subckts = parse_subckts(netlist_text)
    devices = []
    for instance, cell, nets in cells:
        devices += cell_devices(subckts, cell, instance, nets.split())
    if not devices:
        raise MeasureError("no kit MOS device on the tank")
    return devices


def device_nodes(devices):
    return sorted({net for device in devices for net in device["nets"].values() if net != "0"})


def wave_complete(path, stop):
    """True when a wave file exists and reaches the end of the transient."""
    try:
        with open(path, "rb") as f:
            f.seek(max(0, os.path.getsize(path) - 20000))
            last = f.read().decode(errors="replace").strip().splitlines()[-1]
        return float(last.split()[0]) >= stop * (1 - 1e-6)
    except (OSError, IndexError, ValueError):
        return False


# files
def read_columns(path, columns, rising_time=False):
    """Columns of a wrdata file with one time scale, keyed by name plus 'time'."""
    if not os.path.exists(path):
        raise MeasureError(f"missing {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"unreadable {path}: {error}") from error
    if data.shape[1] != len(columns) + 1 or data.shape[0] < 10:
        raise MeasureError(f"{path} has shape {data.shape}, {len(columns) + 1} columns needed")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds non-finite values")
    if rising_time and np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path} has a time column that does not rise")
    table = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, index + 1]
    return table


def read_named(path, needed=()):
    """Columns of a wrdata file keyed by the names in its header line."""
    if not os.path.exists(path):
        raise MeasureError(f"missing {path}")
    with open(path) as f:
        names = f.readline().split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path} has no header line starting with time")
    missing = [name for name in needed if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    table = read_columns(path, [name.lower() for name in names[1:]], rising_time=True)
    return table


def read_point(path):
    """Columns of one tuning point, keyed by COLUMNS plus 'time'."""
    return read_columns(path, COLUMNS)


# measurements
def rising_crossings(time, value, level=0.0):
    """Times where value rises through level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value differ in shape")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, cycles=MEASURED_CYCLES):
    """Mean frequency over the last whole cycles of a differential wave."""
    crossings = rising_crossings(time, value)
    if len(crossings) < cycles + 1:
        raise MeasureError(f"{len(crossings)} crossings, {cycles + 1} needed")
    last = crossings[-(cycles + 1):]
    return cycles / (last[-1] - last[0]), last[0], last[-1]


def window_mean(time, value, start, stop):
    """Mean of value over [start, stop] by the trapezoid rule."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("averaging window holds too few points")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def window_amplitude(time, value, start, stop):
    """Half the peak-to-peak of value over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s holds too few points")
    return (value[inside].max() - value[inside].min()) / 2


def hold_state(first, second, drift_ppm=0.0, tolerance=HOLD_TOLERANCE, floor=AMPLITUDE_FLOOR,
               drift_limit=DRIFT_LIMIT_PPM):
    """'held', 'decaying', 'growing', 'unsettled' or 'dead' from the two halves of a window."""
    if second < floor:
        return "dead"
    if second < first * (1 - tolerance):
        return "decaying"
    if second > first * (1 + tolerance):
        return "growing"
    if not abs(drift_ppm) <= drift_limit:
        return "unsettled"
    return "held"


def measure_window(table, start, stop, vdd):
    """Frequency, amplitude, hold state and core power over one window."""
    time = table["time"]
    diff = table["v(outp)"] - table["v(outn)"]
    middle = 0.5 * (start + stop)
    first = window_amplitude(time, diff, start, middle)
    second = window_amplitude(time, diff, middle, stop)
    result = {"amplitude": second, "amplitude_first": first, "freq": float("nan"), "drift_ppm": float("nan"),
              "current": float("nan"), "power": float("nan")}
    inside = (time >= start) & (time <= stop)
    result["vtune_read"] = window_mean(time, table["v(vtune)"], start, stop)
    crossings = rising_crossings(time[inside], diff[inside])
    if len(crossings) >= 3:
        result["freq"] = (len(crossings) - 1) / (crossings[-1] - crossings[0])
        halves = [crossings[crossings <= middle], crossings[crossings >= middle]]
        if min(len(half) for half in halves) >= 3:
            first_freq, second_freq = ((len(half) - 1) / (half[-1] - half[0]) for half in halves)
            result["drift_ppm"] = 1e6 * (second_freq / first_freq - 1)
        current = window_mean(time, table["i(vtank)"] + table["i(vcore)"], crossings[0], crossings[-1])
        result["current"] = current
        result["power"] = current * vdd
    result["state"] = hold_state(first, second, result["drift_ppm"])
    result["held"] = result["state"] == "held"
    if result["held"] and len(crossings) < 3:
        raise MeasureError(f"held window {start:.4e} to {stop:.4e} s has {len(crossings)} crossings")
    return result


def device_stress(table, devices, start, stop, pairs=RATED_PAIRS):
    """Worst |V| over pairs of terminals a device oxide, as {oxide: (volts, device, pair)}.

    pairs is one tuple for every oxide, or a dict of tuples by oxide, where an
    oxide left out is not read.
    """
    inside = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s holds too few points")

    def voltage(net):
        if net == "0":
            return 0.0
        key = f"v({net})"
        if key not in table:
            raise MeasureError(f"no saved voltage for {net}")
        return table[key][inside]

    worst = {}
    for device in devices:
        oxide = device["oxide"]
        for pair, first, second in (pairs.get(oxide, ()) if isinstance(pairs, dict) else pairs):
            value = float(np.max(np.abs(voltage(device["nets"][first]) - voltage(device["nets"][second]))))
            if oxide not in worst or value > worst[oxide][0]:
                worst[oxide] = (value, device["name"], pair)
    return worst


def measure_windows(path, windows, vdd, devices):
    """Frequency, hold state and device stress over each (start, stop) window of a wave file."""
    table = read_named(path, ("v(outp)", "v(outn)", "v(vtune)", "i(vtank)", "i(vcore)"))
    if not windows or table["time"][-1] < windows[-1][1] * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {table['time'][-1]:.4e} s, before its last window")
    reads = []
    for start, stop in windows:
        read = measure_window(table, start, stop, vdd)
        read.update(start=start, stop=stop, stress=device_stress(table, devices, start, stop, HELD_PAIRS),
                    bulk=device_stress(table, devices, start, stop, JUNCTION_PAIRS))
        reads.append(read)
    return reads


# sweeps
def sweep(workdir, header, netlist, bands=BANDS, vtunes=VTUNES, code=None, vdd=None, echo=print, parallel=None):
    """Simulate each band at each vtune as its own point and measure it.

    Returns {band: [point a vtune]}, 'cpu_seconds' and 'wall_seconds'.
    """
    # vco_point builds on this module, so it is imported only here
    import vco_point

    if code is None:
        code = classc_code()
    if vdd is None:
        with open(header) as f:
            vdd = corner.header_value(f.read(), "vdd")
    started = clock.monotonic()
    bench = vco_point.PointBench(workdir, header, netlist, vdd, parallel or vco_point.PARALLEL, echo)
    points = [vco_point.Point(band, vtune, code) for band in bands for vtune in vtunes]
    results = {}
    for point, result in zip(points, bench.run(points)):
        results.setdefault(point.band, []).append(result)
    results.update(cpu_seconds=bench.cpu, wall_seconds=clock.monotonic() - started)
    echo(f"vco: {bench.cpu:.0f} CPU-s for {len(points)} points, {results['wall_seconds']:.0f} s wall")
    return results


def tuning_table(workdir, header, netlist, bands=BANDS, vtunes=VTUNES, **options):
    """Frequency in Hz of each band (rows) at each vtune (columns)."""
    results = sweep(workdir, header, netlist, bands, vtunes, **options)
    for band in bands:
        for vtune, point in zip(vtunes, results[band]):
            if not point["held"]:
                raise MeasureError(f"band {band} at vtune {vtune} V does not hold class C "
                                   f"({point['state']}, {point['amplitude']:.2f} V)")
    return np.array([[point["freq"] for point in results[band]] for band in bands])


def band_edges(table):
    """(low, high) frequency of each row of a tuning table."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] < 2 or not np.all(np.isfinite(table)):
        raise MeasureError("tuning table must be finite, one row a band, two or more points")
    return [(row.min(), row.max()) for row in table]


def overlaps_pct(edges):
    """Overlap of each pair of bands adjacent in frequency, as % of the narrower."""
    ordered = sorted(edges, key=lambda edge: edge[0] + edge[1])
    result = []
    for lower, upper in zip(ordered, ordered[1:]):
        narrower = min(lower[1] - lower[0], upper[1] - upper[0])
        if narrower <= 0:
            raise MeasureError("a band has no width")
        result.append(100.0 * (lower[1] - upper[0]) / narrower)
    return result


def search_spacing(presets, span):
    """Narrowest step between bands adjacent in code at the preset, and the span of a band.

    presets maps each band to its frequency at the preset vtune, and span is
    (low, high) of the walk's band. The search's half step is half the
    narrowest step, and its acceptance a fraction of the span.
    """
    bands = sorted(presets)
    if bands != list(BANDS):
        raise MeasureError(f"presets of bands {bands}, every band needed")
    values = np.array([presets[band] for band in bands], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a band preset is not finite")
    steps = -np.diff(values)
    if np.any(steps <= 0):
        raise MeasureError("band presets do not fall with the band code")
    low, high = span
    if not (np.isfinite(low) and np.isfinite(high) and high > low):
        raise MeasureError("the band has no span")
    return float(steps.min()), float(high - low)


def coverage(edges, centre=CENTRE_HZ):
    """Low and high end of the contiguous coverage around centre."""
    if not edges:
        raise MeasureError("no band to cover with")
    ordered = sorted(edges)
    spans = []
    low, high = ordered[0]
    for edge in ordered[1:]:
        if edge[0] <= high:
            high = max(high, edge[1])
        else:
            spans.append((low, high))
            low, high = edge
    spans.append((low, high))
    for span in spans:
        if span[0] <= centre <= span[1]:
            return span
    return max(spans, key=lambda span: span[1] - span[0])


def kvco(vtunes, freqs):
    """Slope of each sweep segment in Hz/V."""
    vtunes = np.asarray(vtunes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if vtunes.shape != freqs.shape[-1:] or np.any(np.diff(vtunes) <= 0):
        raise MeasureError("vtune must rise and match the table")
    return np.diff(freqs, axis=-1) / np.diff(vtunes)
