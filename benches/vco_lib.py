"""VCO tuning sweep and its measurements"""

import collections
import os
import re
import resource
import subprocess
import threading
import time as clock

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
COIL = os.path.join(ROOT, "spice", "coil.spice")

BANDS = tuple(range(8))
VTUNES = (0.30, 0.575, 0.85)
CENTRE_HZ = 3.28e9
AMPLITUDE_FLOOR = 0.6

# ladder codes
# The class-C code of a corner is the failing code of the weakest band plus the
# sequencer's margin of 3, from the hold runs of the second core.
STARTUP_CODE = 14
CLASSC_CODES = {"tt": 9, "ss": 13, "ff": 6}
CLASS_C_CODE = CLASSC_CODES["tt"]

# chain timing, 50 steps a cycle up to 3.8 GHz
# A level after a vtune step is longer than one after a band step, because
# vtune settles through R3 with a time constant of about 10 ns.
Timing = collections.namedtuple("Timing", "settle vtune_level band_level")
TIMING = Timing(settle=150e-9, vtune_level=60e-9, band_level=25e-9)
STARTUP_TIMING = Timing(settle=150e-9, vtune_level=25e-9, band_level=25e-9)
STEP = 5e-12
WINDOW = 10e-9
RAMP = 1e-9
BIT_EDGE = 100e-12
HOLD_TOLERANCE = 0.01
DRIFT_LIMIT_PPM = 500
MEASURED_CYCLES = 10

# start-up code levels for the stress figures
# These levels only give the largest swing, so they step vtune faster and
# are never judged again.
STARTUP_LEVELS = ((0, 0.30), (0, 0.85), (7, 0.85), (7, 0.30))

# ngspice
# Every corner runs at reltol 1e-4. At the default the NQS varactor stops ff
# within the first nanosecond and tt at the first vtune step. Even at 1e-4 a
# chain now and then stops; the rest of it then starts again from its first
# unread level, once at 1e-4 and once at 3e-5, which runs about twice as slowly.
# Five processes run the four class-C chains beside the start-up chain, so the
# longest is 415 ns of simulated time, not 640 ns as with three.
PARALLEL = 5
RELTOL = 1e-4
RETRY_RELTOL = 3e-5
STOP_RETRIES = (RELTOL, RETRY_RELTOL)

# second chains for levels not held
# A second round costs up to 10 minutes at tt and would take the bench past
# its 60-minute limit in sign-off, so it is off. You can raise it by hand to
# judge each such level from a fresh start.
RERUN_ROUNDS = 0

COLUMNS = ("outp", "outn", "gate1", "gate2", "itank", "icore")
OXIDES = {"sg13_lv_nmos": "thin", "sg13_lv_pmos": "thin", "sg13_hv_nmos": "thick", "sg13_hv_pmos": "thick"}
RATED_PAIRS = (("gs", "g", "s"), ("gd", "g", "d"), ("ds", "d", "s"))
BULK_PAIRS = (("gb", "g", "b"), ("db", "d", "b"), ("sb", "s", "b"))

# tank instances of the bench
TANK_CELLS = (
    ("xvco", "vco_core", "outp outn vtune band2 band1 band0 vgate vddcore 0"),
    ("xdiv", "div2", "outp outn divip divin divqp divqn ibdiv vdd 0"),
    ("xpeak", "peak_det", "outp outn vpk vref vdd 0"),
)


class MeasureError(RuntimeError):
    pass


def classc_code(corner=None):
    """Class-C ladder code of a corner, by default SIGNOFF_CORNER (tt when unset)."""
    if corner is None:
        corner = os.environ.get("SIGNOFF_CORNER") or "tt"
    try:
        return CLASSC_CODES[corner.strip().lower()]
    except KeyError:
        raise MeasureError(f"no class-C code for corner '{corner}'") from None


def header_vdd(header):
    """Supply voltage from the corner header's .param vdd line."""
    with open(header) as f:
        for line in f:
            match = re.match(r"\s*\.param\s+.*\bvdd\s*=\s*([0-9.eE+-]+)", line, re.I)
            if match:
                return float(match.group(1))
    raise MeasureError(f"no .param vdd in {header}")


def code_bits(code, width):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> k) & 1 for k in reversed(range(width))]


# staircase
def level_ends(levels, timing=TIMING):
    """End time of each (band, vtune) level of a chain."""
    if not levels:
        raise MeasureError("a chain needs a level")
    ends = [timing.settle]
    for previous, current in zip(levels, levels[1:]):
        ends.append(ends[-1] + (timing.vtune_level if current[1] != previous[1] else timing.band_level))
    return ends


def level_windows(levels, timing=TIMING, window=WINDOW):
    """(start, stop) of the window read at the end of each level."""
    if timing.settle < window or min(timing.vtune_level, timing.band_level) < window + RAMP:
        raise MeasureError("levels are shorter than their window")
    return [(end - window, end) for end in level_ends(levels, timing)]


def staircase_pwl(values, ends, ramp=RAMP):
    """PWL pairs that hold each value to the end of its level and ramp to the next."""
    pairs = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            pairs += [(ends[k - 1], values[k - 1]), (ends[k - 1] + ramp, values[k])]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in pairs)


def band_major(bands, vtunes):
    """(band, vtune) levels that sweep vtune in each band, turning at each end."""
    levels = []
    for order, band in enumerate(bands):
        levels += [(band, vtune) for vtune in (vtunes if order % 2 == 0 else vtunes[::-1])]
    return levels


def rising(bands):
    """True when each band sets every bank bit of the band before it."""
    return all(later & earlier == earlier for earlier, later in zip(bands, bands[1:]))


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


# deck
def chain_deck(header, netlist, vdd, levels, path, code, reltol=None, timing=TIMING, nodes=(),
               title="vco tuning chain"):
    """Deck of one transient through (band, vtune) levels, written to path."""
    bands = [band for band, _ in levels]
    vtunes = [vtune for _, vtune in levels]
    ends = level_ends(levels, timing)
    if len(set(vtunes)) == 1:
        vtune_source = f"vtunesrc tunesrc 0 {vtunes[0]}"
    else:
        vtune_source = f"vtunesrc tunesrc 0 dc {vtunes[0]} pwl({staircase_pwl(vtunes, ends)})"
    lines = [
        f"* {title}",
        f".include {os.path.abspath(header)}",
        f".include {os.path.abspath(netlist)}",
        f".include {COIL}",
        ".option method=trap" + (f" reltol={reltol}" if reltol else ""),
        "",
        "* supplies, tank and core measured apart",
        "vsup vdd 0 {vdd}",
        "vtank vdd ct 0",
        "vcore vdd vddcore 0",
        "xcoil outp outn ct coil",
    ]
    lines += [f"{instance} {nets} {cell}" for instance, cell, nets in TANK_CELLS]
    lines += [
        "",
        "* bias and gate bias, filter engaged as in lock",
        "* The cml2cmos outputs of bias are tied to vdd because no cml2cmos is placed here.",
        "xbias ibdiv vdd vdd ibgate vdd 0 bias",
        "xgate ladder3 ladder2 ladder1 ladder0 bypass ibgate vgate vdd 0 gate_bias",
        "",
        "* wire estimates at the ports",
        "cwirep outp 0 20f",
        "cwiren outn 0 20f",
        "cwirect ct 0 10f",
        "cwiretune vtune 0 5f",
        "cwiregate vgate 0 5f",
        "cwireref ibgate 0 5f",
        "cwirediv ibdiv 0 5f",
        "",
        "* loop filter output, R3 and C3",
        vtune_source,
        "rtune tunesrc vtune 3k",
        "ctune vtune 0 1p",
        "",
        "* control bits through a 1 kohm source",
    ]
    for k, bit in zip((3, 2, 1, 0), code_bits(code, 4)):
        lines += [f"vladder{k} ladsrc{k} 0 {bit * vdd}", f"rladder{k} ladsrc{k} ladder{k} 1k"]
    for k in (2, 1, 0):
        bits = [((band >> k) & 1) * vdd for band in bands]
        if len(set(bits)) == 1:
            lines.append(f"vband{k} bandsrc{k} 0 {bits[0]:g}")
        else:
            lines.append(f"vband{k} bandsrc{k} 0 dc {bits[0]:g} pwl({staircase_pwl(bits, ends, BIT_EDGE)})")
        lines.append(f"rband{k} bandsrc{k} band{k} 1k")
    lines += [
        "vbypass bypasssrc 0 0",
        "rbypass bypasssrc bypass 1k",
        "",
        "* next-stage estimates",
        "cdivip divip 0 10f",
        "cdivin divin 0 10f",
        "cdivqp divqp 0 10f",
        "cdivqn divqn 0 10f",
        "cvpk vpk 0 5f",
        "cvref vref 0 5f",
        "",
        "* kick the tank",
        "* The pulse sets the tank near the amplitude that the start-up code leaves",
        "* behind, which class C alone would not build up. It leaves the charge on",
        "* the coupling capacitors alone, so no slow bias recovery follows.",
        "ikick outn outp pulse(0 25m 20p 50p 50p 10p)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
    ]
    windows = level_windows(levels, timing)
    vectors = ["v(outp)", "v(outn)", "v(vtune)", "i(vtank)", "i(vcore)"]
    vectors += [f"v({node})" for node in nodes if node not in ("outp", "outn", "vtune")]
    lines += [
        "save " + " ".join(vectors),
        f"tran {STEP} {windows[-1][1]:.6e} {windows[0][0]:.6e} {STEP}",
        f"wrdata {path} " + " ".join(vectors),
        f"echo vco: {os.path.basename(path)} written",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def deck_text(header, netlist, vdd, bands, vtunes, outdir, code=None, reltol=None, timing=TIMING, nodes=(),
              name="vco"):
    """Chain deck that sweeps vtune in each band in turn."""
    if code is None:
        code = classc_code()
    path = os.path.join(outdir, f"{name}.txt")
    return chain_deck(header, netlist, vdd, band_major(tuple(bands), tuple(vtunes)), path, code, reltol, timing,
                      nodes)


# runs
def place_spiceinit(workdir, source=SPICEINIT):
    """Put the kit's .spiceinit into workdir whole, and leave an identical one alone.

    Several ngspice processes start in one folder. Copying the file again for
    each of them truncated it while another was reading it, and that process
    ran without the kit's compiled models (chain classc1 at tt and ff in the
    CI run on 78f2293).
    """
    target = os.path.join(workdir, ".spiceinit")
    with open(source, "rb") as f:
        text = f.read()
    try:
        with open(target, "rb") as f:
            if f.read() == text:
                return target
    except FileNotFoundError:
        pass
    temporary = f"{target}.{os.getpid()}.{threading.get_ident()}"
    with open(temporary, "wb") as f:
        f.write(text)
    os.replace(temporary, target)
    return target


def start_ngspice(deck, workdir, log_name):
    place_spiceinit(workdir)
    env = dict(os.environ, PDK="ihp-sg13g2")
    log = open(os.path.join(workdir, log_name), "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=workdir, env=env, stdout=log,
                               stderr=subprocess.STDOUT, text=True)
    return process, log


def run_ngspice(deck, workdir, log_name="ngspice.log", echo=print):
    """Run one deck in batch mode and pass on its progress lines."""
    process, log = start_ngspice(deck, workdir, log_name)
    process.wait()
    log.close()
    log_path = os.path.join(workdir, log_name)
    with open(log_path, errors="replace") as f:
        for line in f:
            if line.startswith("vco:"):
                echo(line.rstrip())
    if process.returncode != 0:
        raise MeasureError(f"ngspice exited with {process.returncode}, see {log_path}")
    return log_path


def run_parallel(jobs, workdir, parallel=PARALLEL, echo=print):
    """Run (deck, log) jobs, at most parallel at once, and return CPU seconds used."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    waiting = list(jobs)
    running = []
    while waiting or running:
        while waiting and len(running) < parallel:
            deck, log_name = waiting.pop(0)
            running.append((deck,) + start_ngspice(deck, workdir, log_name))
        for entry in list(running):
            deck, process, log = entry
            if process.poll() is not None:
                log.close()
                running.remove(entry)
                echo(f"vco: {os.path.basename(deck)} ended with {process.returncode}")
        clock.sleep(0.2)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def wave_complete(path, stop):
    """True when a wave file exists and reaches the end of the transient."""
    try:
        with open(path, "rb") as f:
            f.seek(max(0, os.path.getsize(path) - 2000))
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
    """Worst |V| over pairs of terminals a device oxide, as {oxide: (volts, device, pair)}."""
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
        for pair, first, second in pairs:
            value = float(np.max(np.abs(voltage(device["nets"][first]) - voltage(device["nets"][second]))))
            oxide = device["oxide"]
            if oxide not in worst or value > worst[oxide][0]:
                worst[oxide] = (value, device["name"], pair)
    return worst


# sweeps
def chain_time(levels, timing=TIMING):
    return level_ends(levels, timing)[-1] if levels else 0.0


def band_chains(bands):
    """Every split of bands into chains in which each band step only switches bank capacitors on.

    A bank switch that turns off settles with a time constant of about 20 ns,
    while one that turns on settles within 5 ns, so no chain turns one off.
    """
    bands = tuple(sorted(bands))
    if not bands:
        return [[]]
    first, rest = bands[0], bands[1:]
    splits = []
    for split in band_chains(rest):
        splits.append([(first,)] + split)
        for index, chain in enumerate(split):
            if rising((first,) + chain):
                splits.append(split[:index] + [(first,) + chain] + split[index + 1:])
    return splits


def makespan(times, parallel=PARALLEL):
    """Wall time of jobs started longest first on parallel processes."""
    finish = [0.0] * parallel
    for time in sorted(times, reverse=True):
        finish[finish.index(min(finish))] += time
    return max(finish)


def plan_chains(bands, vtunes, extra=0.0, parallel=PARALLEL, timing=TIMING):
    """Rising chains of bands, cheapest in wall time plus CPU a process.

    A job of extra seconds (the start-up chain) runs beside them. Counting
    the CPU time as well keeps a short sweep from paying the settling time in
    several chains.
    """
    best = None
    for groups in band_chains(bands):
        chains = [band_major(group, tuple(vtunes)) for group in groups]
        times = [chain_time(chain, timing) for chain in chains] + ([extra] if extra else [])
        cost = makespan(times, parallel) + sum(times) / parallel
        if best is None or cost < best[0] - 1e-15:
            best = (cost, chains)
    return best[1]


def make_chain(name, code, levels, timing=TIMING, rerun=True):
    return {"name": name, "code": code, "levels": list(levels), "timing": timing, "rerun": rerun}


def run_chains(workdir, header, netlist, vdd, chains, nodes, reltol, echo=print):
    """Write and run chains, longest first, and return the CPU seconds used."""
    jobs = []
    for chain in sorted(chains, key=lambda chain: -chain_time(chain["levels"], chain["timing"])):
        path = os.path.join(workdir, f"{chain['name']}.txt")
        if os.path.exists(path):
            os.remove(path)
        deck = os.path.join(workdir, f"{chain['name']}.spice")
        with open(deck, "w") as f:
            f.write(chain_deck(header, netlist, vdd, chain["levels"], path, chain["code"], reltol, chain["timing"],
                               nodes))
        jobs.append((deck, f"{chain['name']}.log"))
    return run_parallel(jobs, workdir, echo=echo)


def measure_chain(path, levels, vdd, devices, timing=TIMING):
    """One point dict a level, each with its frequency, hold state and stress."""
    windows = level_windows(levels, timing)
    if not wave_complete(path, windows[-1][1]):
        raise MeasureError(f"{path} did not reach {windows[-1][1] * 1e9:.0f} ns")
    table = read_named(path, ("v(outp)", "v(outn)", "v(vtune)", "i(vtank)", "i(vcore)"))
    points = []
    for (band, vtune), (start, stop) in zip(levels, windows):
        point = measure_window(table, start, stop, vdd)
        point.update(band=band, vtune=vtune, stress=device_stress(table, devices, start, stop),
                     bulk=device_stress(table, devices, start, stop, BULK_PAIRS))
        points.append(point)
    return points


def levels_read(path, levels, timing=TIMING):
    """Number of leading levels whose read windows a wave file covers, 0 when it is missing or unreadable."""
    count = 0
    for _, stop in level_windows(levels, timing):
        if not wave_complete(path, stop):
            break
        count += 1
    return count


def run_to_end(workdir, header, netlist, vdd, pieces, devices, nodes, echo=print):
    """Run (chain, name, offset) pieces and measure them, continuing each that stops.

    A piece that ngspice stops keeps the levels it read, and the rest of it
    starts again from its first unread level with a fresh settle: at RELTOL
    once, then at RETRY_RELTOL. Returns [(chain, name, offset, points)] and
    the CPU seconds used.
    """
    measured = []
    cpu = 0.0
    for attempt, reltol in enumerate((RELTOL,) + STOP_RETRIES):
        if attempt:
            echo(f"vco: {len(pieces)} stopped chains go on from their first unread level at reltol {reltol}")
        cpu += run_chains(workdir, header, netlist, vdd, [run for run, _, _ in pieces], nodes, reltol, echo)
        rest = []
        for run, name, offset in pieces:
            path = os.path.join(workdir, f"{run['name']}.txt")
            done = levels_read(path, run["levels"], run["timing"])
            if done:
                measured.append((run, name, offset, measure_chain(path, run["levels"][:done], vdd, devices,
                                                                  run["timing"])))
            if done < len(run["levels"]):
                band, vtune = run["levels"][done]
                echo(f"vco: {run['name']} stopped before band {band} vtune {vtune} V was read")
                rest.append((dict(run, name=f"{run['name']}r{attempt + 1}", levels=run["levels"][done:]), name,
                             offset + done))
        pieces = rest
        if not pieces:
            break
    if pieces:
        raise MeasureError("chains stopped at every reltol: " + ", ".join(run["name"] for run, _, _ in pieces))
    return measured, cpu


def first_to_rerun(points):
    """Index of the first level after the chain's start that was not held, or None.

    Such a level is judged again from a fresh start, because a band step, a
    vtune step or a level before it that lost class C can leave it unsettled
    or dead where a fresh start would hold.
    """
    for index in range(1, len(points)):
        if not points[index]["held"]:
            return index
    return None


def measure_chains(workdir, header, netlist, vdd, chains, devices, echo=print):
    """Points of every chain, continuing stopped chains and rerunning levels not judged from a settled state."""
    nodes = device_nodes(devices)
    results = {chain["name"]: [None] * len(chain["levels"]) for chain in chains}
    pending = [(chain, 0) for chain in chains]
    cpu = 0.0
    for round_number in range(1 + RERUN_ROUNDS):
        if not pending:
            break
        pieces = [(dict(chain, name=f"{chain['name']}_{round_number}"), chain["name"], offset)
                  for chain, offset in pending]
        measured, used = run_to_end(workdir, header, netlist, vdd, pieces, devices, nodes, echo)
        cpu += used
        pending = []
        for run, name, offset, points in measured:
            results[name][offset:offset + len(points)] = points
            index = first_to_rerun(points) if run["rerun"] and round_number < RERUN_ROUNDS else None
            if index is not None:
                band, vtune = run["levels"][index]
                echo(f"vco: {run['name']} starts again at band {band} vtune {vtune} V")
                pending.append((dict(run, name=name, levels=run["levels"][index:]), offset + index))
    if any(point is None for points in results.values() for point in points):
        raise MeasureError("a level was never judged")
    return results, cpu


def correct_to_nominal(points):
    """Move each held point of a band from the vtune it read to its nominal vtune.

    vtune settles through R3 and the core's own capacitance with a time
    constant of about 13 ns, so a level that follows a step still reads a few
    millivolts off. The frequency is moved along the line to the nearest other
    held point of the band, and 'freq_read' keeps the measured value.
    """
    held = [point for point in points if point["held"]]
    for point in points:
        point["freq_read"] = point["freq"]
    if len(held) < 2:
        return points
    for point in held:
        other = min((candidate for candidate in held if candidate is not point),
                    key=lambda candidate: abs(candidate["vtune_read"] - point["vtune_read"]))
        span = other["vtune_read"] - point["vtune_read"]
        if abs(span) < 1e-6:
            raise MeasureError(f"band {point.get('band')} reads one vtune at two levels")
        slope = (other["freq_read"] - point["freq_read"]) / span
        point["freq"] = point["freq_read"] + slope * (point["vtune"] - point["vtune_read"])
    return points


def sweep(workdir, header, netlist, bands=BANDS, vtunes=VTUNES, code=None, vdd=None, echo=print,
          startup=False, timing=TIMING):
    """Simulate the bands over vtune in chained staircases and measure each level.

    Returns {band: [point a vtune]}, 'cpu_seconds' and 'wall_seconds', and
    with startup set also {band: [point]} of the start-up code under 'startup'.
    """
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    if vdd is None:
        vdd = header_vdd(header)
    if code is None:
        code = classc_code()
    with open(netlist) as f:
        devices = tank_devices(f.read())

    extra = chain_time(STARTUP_LEVELS, STARTUP_TIMING) if startup else 0.0
    cuts = plan_chains(tuple(bands), tuple(vtunes), extra, PARALLEL, timing)
    chains = [make_chain(f"classc{index}", code, cut, timing) for index, cut in enumerate(cuts)]
    if startup:
        chains.append(make_chain("startup", STARTUP_CODE, STARTUP_LEVELS, STARTUP_TIMING, rerun=False))
    start = clock.time()
    measured, cpu = measure_chains(workdir, header, netlist, vdd, chains, devices, echo)
    wall = clock.time() - start
    simulated = sum(chain_time(chain["levels"], chain["timing"]) for chain in chains)
    echo(f"vco: {cpu:.0f} CPU-s for {simulated * 1e9:.0f} ns of first runs, "
         f"{cpu / (simulated * 1e9):.2f} CPU-s a ns, {wall:.0f} s wall")

    results = {"cpu_seconds": cpu, "wall_seconds": wall}
    for chain in chains:
        for point in measured[chain["name"]]:
            if chain["name"] == "startup":
                results.setdefault("startup", {}).setdefault(point["band"], []).append(point)
            else:
                results.setdefault(point["band"], [None] * len(vtunes))[list(vtunes).index(point["vtune"])] = point
    for band in bands:
        correct_to_nominal(results[band])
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
