"""VCO tuning sweep and its measurements"""

import os
import re
import shutil
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
COIL = os.path.join(ROOT, "spice", "coil.spice")

BANDS = tuple(range(8))
VTUNES = (0.30, 0.575, 0.85)
CLASS_C_CODE = 6
CENTRE_HZ = 3.28e9
AMPLITUDE_FLOOR = 0.6

# transient window, 50 steps a cycle up to 3.8 GHz
STEP = 5e-12
STOP = 7.5e-9
START = 3e-9
MEASURED_CYCLES = 10

COLUMNS = ("outp", "outn", "gate1", "gate2", "itank", "icore")


class MeasureError(RuntimeError):
    pass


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


def deck_text(header, netlist, vdd, bands, vtunes, outdir, code=CLASS_C_CODE, points=None, reltol=None):
    """Sweep deck for every (band, vtune index) in points, by default all."""
    if points is None:
        points = [(band, index) for band in bands for index in range(len(vtunes))]
    lines = [
        "* vco tuning sweep",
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
        "xvco outp outn vtune band2 band1 band0 vgate vddcore 0 vco_core",
        "xladder ladder3 ladder2 ladder1 ladder0 vgate vdd 0 gate_bias",
        "",
        "* wire estimates at the core ports",
        "cwirep outp 0 20f",
        "cwiren outn 0 20f",
        "cwirect ct 0 10f",
        "cwiretune vtune 0 5f",
        "cwiregate vgate 0 5f",
        "",
        "* loop filter output, R3 and C3",
        f"vtunesrc tunesrc 0 {vtunes[0]}",
        "rtune tunesrc vtune 3k",
        "ctune vtune 0 1p",
        "",
        "* control bits through a 1 kohm source",
    ]
    for k, bit in zip((3, 2, 1, 0), code_bits(code, 4)):
        lines += [f"vladder{k} ladsrc{k} 0 {bit * vdd}", f"rladder{k} ladsrc{k} ladder{k} 1k"]
    for k in (2, 1, 0):
        lines += [f"vband{k} bandsrc{k} 0 0", f"rband{k} bandsrc{k} band{k} 1k"]
    lines += [
        "",
        "* divider and detector on the tank",
        "xdiv outp outn divip divin divqp divqn divbias vdd 0 div2",
        "ibiasdiv vdd divbiasr dc 50u",
        "rbiasdiv divbiasr divbias 1k",
        "xpeak outp outn vpk vref vdd 0 peak_det",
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
        "* the gate coupling capacitors alone, so no slow bias recovery follows.",
        "ikick outn outp pulse(0 25m 20p 50p 50p 10p)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for band in bands:
        indices = [index for point_band, index in points if point_band == band]
        if not indices:
            continue
        for k, bit in zip((2, 1, 0), code_bits(band, 3)):
            lines.append(f"alter vband{k} dc = {bit * vdd}")
        for index in indices:
            path = os.path.join(outdir, point_name(band, index))
            lines += [
                f"alter vtunesrc dc = {vtunes[index]}",
                f"tran {STEP} {STOP} {START} {STEP}",
                f"wrdata {path} v(outp) v(outn) v(xvco.gate1) v(xvco.gate2) i(vtank) i(vcore)",
                "destroy all",
            ]
        lines.append(f"echo vco: band {band} swept")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def point_name(band, index):
    return f"vco_b{band}_v{index}.txt"


def run_ngspice(deck, workdir, log_name="ngspice.log", echo=print):
    """Run one deck in batch mode and stream its progress lines."""
    shutil.copy(SPICEINIT, os.path.join(workdir, ".spiceinit"))
    env = dict(os.environ, PDK="ihp-sg13g2")
    log_path = os.path.join(workdir, log_name)
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=workdir, env=env,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("vco:"):
                echo(line.rstrip())
        process.wait()
    if process.returncode != 0:
        raise MeasureError(f"ngspice exited with {process.returncode}, see {log_path}")
    return log_path


def point_complete(path):
    """True when a point file exists and reaches the end of the transient."""
    try:
        with open(path, "rb") as f:
            f.seek(max(0, os.path.getsize(path) - 400))
            last = f.read().decode(errors="replace").strip().splitlines()[-1]
        return float(last.split()[0]) >= STOP * (1 - 1e-6)
    except (OSError, IndexError, ValueError):
        return False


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


def read_point(path):
    """Columns of one tuning point, keyed by COLUMNS plus 'time'."""
    return read_columns(path, COLUMNS)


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


def measure_point(point, vdd):
    diff = point["outp"] - point["outn"]
    freq, start, stop = frequency(point["time"], diff)
    inside = (point["time"] >= start) & (point["time"] <= stop)
    current = window_mean(point["time"], point["itank"] + point["icore"], start, stop)
    vgd = np.concatenate([point["outp"] - point["gate1"], point["outn"] - point["gate2"]])[np.tile(inside, 2)]
    vds = np.concatenate([point["outp"], point["outn"]])[np.tile(inside, 2)]
    return {
        "freq": freq,
        "amplitude": (diff[inside].max() - diff[inside].min()) / 2,
        "current": current,
        "power": current * vdd,
        "vgd_peak": np.abs(vgd).max(),
        "vds_peak": np.abs(vds).max(),
    }


def sweep(workdir, header, netlist, bands=BANDS, vtunes=VTUNES, code=CLASS_C_CODE, vdd=None, echo=print):
    """Simulate every band over vtune and measure each point."""
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    if vdd is None:
        vdd = header_vdd(header)
    for band in bands:
        for index in range(len(vtunes)):
            path = os.path.join(workdir, point_name(band, index))
            if os.path.exists(path):
                os.remove(path)
    deck = os.path.join(workdir, "vco_tuning.spice")
    with open(deck, "w") as f:
        f.write(deck_text(header, netlist, vdd, bands, vtunes, workdir, code))
    run_ngspice(deck, workdir, "vco_tuning.log", echo)

    # rerun stopped points with a tighter reltol
    # The kit's NQS varactor (rfmode=1) now and then stops a transient with
    # "timestep too small" at the default reltol. Only those points pay for
    # the slower setting.
    missing = [(band, index) for band in bands for index in range(len(vtunes))
               if not point_complete(os.path.join(workdir, point_name(band, index)))]
    if missing:
        echo(f"vco: {len(missing)} points rerun at reltol 1e-4")
        deck = os.path.join(workdir, "vco_retry.spice")
        with open(deck, "w") as f:
            f.write(deck_text(header, netlist, vdd, bands, vtunes, workdir, code,
                              points=missing, reltol=1e-4))
        run_ngspice(deck, workdir, "vco_retry.log", echo)
    results = {}
    for band in bands:
        for index in range(len(vtunes)):
            if not point_complete(os.path.join(workdir, point_name(band, index))):
                raise MeasureError(f"band {band} vtune {vtunes[index]} did not finish, see {workdir}")
        results[band] = [measure_point(read_point(os.path.join(workdir, point_name(band, index))), vdd)
                         for index in range(len(vtunes))]
    return results


def tuning_table(workdir, header, netlist, bands=BANDS, vtunes=VTUNES, **options):
    """Frequency in Hz of each band (rows) at each vtune (columns)."""
    results = sweep(workdir, header, netlist, bands, vtunes, **options)
    for band in bands:
        for vtune, point in zip(vtunes, results[band]):
            if point["amplitude"] < AMPLITUDE_FLOOR:
                raise MeasureError(f"band {band} at vtune {vtune} V does not hold class C "
                                   f"({point['amplitude']:.2f} V)")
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
