"""Block simulations for the loop model"""

import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

import corner as bench_corner  # noqa: E402
from corner import STDCELLS, MeasureError  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Names that model/bench.py still uses
FitError = MeasureError


def Corner(env):
    """Corner of the model bench, read from the signoff environment env."""
    return bench_corner.Corner.from_env(env, bench="model")


def run_ngspice(corner, name, deck, outputs=()):
    """Run one deck in the corner's folder and return its log text.

    outputs are files the deck writes, removed first so that a failed run
    never leaves an older file to be read.
    """
    for output in outputs:
        (corner.workdir / output).unlink(missing_ok=True)
    text = bench_corner.run_deck(deck, corner.workdir, name, suffix=".sp")
    for line in text.splitlines():
        if re.search(r"\berror\b|aborted", line, re.I):
            raise MeasureError(f"{name}: {line.strip()}")
    return text


def read_values(text, prefix, names):
    """Values printed as 'prefix name = number', every name required once."""
    values = {}
    for match in re.finditer(rf"^{prefix}\s+(\w+)\s*=\s*({NUMBER})\s*$", text, re.M):
        if match.group(1) in values:
            raise MeasureError(f"{prefix} {match.group(1)} printed twice")
        values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{prefix}: no value for " + ", ".join(missing))
    return values


def read_table(path, columns):
    """Numeric columns of a wrdata file, with a check of their count."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if rows:
                raise MeasureError(f"{path}: unreadable line {line!r}")
    table = np.array(rows)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != columns:
        raise MeasureError(f"{path}: expected {columns} columns of data")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")
    return table


def _header(corner, title):
    lines = [title, f".include {corner.header}"]

    # Include the kit cells unless the corner's header already does
    if "sg13g2_stdcell.spice" not in corner.header.read_text():
        lines.append(f".include {STDCELLS}")
    lines += [f".include {corner.netlist}", f"Vdd vdd 0 dc {corner.vdd}", ""]
    return "\n".join(lines)


# Pump currents and noise

PUMP_STATES = {"off": (0, 0), "up": (1, 0), "dn": (0, 1)}
PUMP_GRID = np.linspace(0.30, 0.85, 12)


def pump_deck(corner, vctrl):
    high = corner.vdd
    lines = [_header(corner, "* jiafrac model pump fit")]
    lines += [
        "* reference and pump, logic inputs through kit buffers",
        "xref iref vdd 0 cp_ref",
        "xcp up upb dn dnb vdd iref vctrl vdd 0 cp",
        "xbup up up_in vdd 0 sg13g2_buf_1",
        "xbupb upb upb_in vdd 0 sg13g2_buf_1",
        "xbdn dn dn_in vdd 0 sg13g2_buf_1",
        "xbdnb dnb dnb_in vdd 0 sg13g2_buf_1",
        "Vup up_in 0 dc 0 ac 1",
        "Vupb upb_in 0 dc 0",
        "Vdn dn_in 0 dc 0",
        "Vdnb dnb_in 0 dc 0",
        "* vctrl held at the lock point, current sensed into a noiseless transresistance",
        f"Vctrl hold 0 dc {vctrl}",
        "Vsense hold vctrl dc 0",
        "Hsense sense 0 Vsense 1",
        "Rsense sense 0 1e6",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    for state, (up, dn) in PUMP_STATES.items():
        lines += [
            f"alter Vup dc={up * high}",
            f"alter Vupb dc={(1 - up) * high}",
            f"alter Vdn dc={dn * high}",
            f"alter Vdnb dc={(1 - dn) * high}",
            "op",
            f"let pump_{state} = -i(Vsense)",
            f"echo pumpfit {state} = $&pump_{state}",
            "noise v(sense) Vup dec 10 1k 1g",
            "setplot previous",
            f"wrdata pump_noise_{state}.txt onoise_spectrum",
            "setplot const",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def fit_pump(corner, vctrl, echo=print):
    """Pump currents (A) from the pump bench's sweep and noise (A^2/Hz) at vctrl.

    The noise deck prints its own currents, which must agree with the sweep.
    """
    swept = sweep_pump(corner, echo)
    return pump_noise(corner, vctrl, swept)


def sweep_pump(corner, echo=print):
    """UP, DN and offset currents (A) over PUMP_GRID from the pump bench's DC sweep."""
    for cell in ("cp", "cp_ref"):
        if not corner.has_cell(cell):
            raise MeasureError(f"cell {cell} is not in the corner's netlist")
    pump_lib = load_bench_module("pump_lib")
    swept = pump_lib.pump_currents(str(corner.workdir / "pump"), str(corner.header),
                                   str(corner.netlist), vctrls=PUMP_GRID, vdd=corner.vdd, echo=echo)
    return {name: np.array(swept[name], dtype=float) for name in ("vctrl", "iup", "idn", "ioff")}


def pump_at(swept, vctrl):
    """Pump currents (A) and mismatch at vctrl, interpolated linearly in the DC sweep."""
    grid = np.asarray(swept.get("vctrl", ()), dtype=float)
    columns = [np.asarray(swept.get(name, ()), dtype=float) for name in ("iup", "idn", "ioff")]
    if grid.ndim != 1 or grid.size < 2 or any(column.shape != grid.shape for column in columns):
        raise MeasureError("pump sweep has no matching vctrl, UP, DN and offset columns")
    if not all(np.all(np.isfinite(column)) for column in [grid] + columns) or np.any(np.diff(grid) <= 0):
        raise MeasureError("pump sweep has a missing point or a vctrl that does not rise")
    if not grid[0] - 1e-9 <= vctrl <= grid[-1] + 1e-9:
        raise MeasureError(f"vctrl {vctrl:.3f} V lies outside the pump sweep, {grid[0]:.2f} to {grid[-1]:.2f} V")
    iup, idn, ioff = (float(np.interp(vctrl, grid, column)) for column in columns)
    if iup <= 0 or idn <= 0:
        raise MeasureError(f"pump sign is wrong at {vctrl:.3f} V: up {iup:.3g} A, dn {idn:.3g} A")
    return {"icp_up": iup, "icp_dn": idn, "i_offset": -ioff, "mismatch": (iup - idn) / (0.5 * (iup + idn))}


def pump_noise(corner, vctrl, swept):
    """Pump noise (A^2/Hz) of each held state at vctrl, checked against the sweep's currents there."""
    at = pump_at(swept, vctrl)
    at = {"iup": at["icp_up"], "idn": at["icp_dn"], "ioff": -at["i_offset"]}

    # Hold each pump state for .noise
    out = run_ngspice(corner, "model_pump", pump_deck(corner, vctrl),
                      [f"pump_noise_{state}.txt" for state in PUMP_STATES])
    current = read_values(out, "pumpfit", PUMP_STATES)
    noise = {}
    for state in PUMP_STATES:
        table = read_table(corner.workdir / f"pump_noise_{state}.txt", 2)
        noise[state] = (table[:, 0], table[:, 1] ** 2)
    pump = pump_summary(current, noise)
    check_currents(pump, at)
    pump.update(pump_at(swept, vctrl), sweep=swept, noise_vctrl=vctrl)
    return pump


def check_currents(pump, swept, tolerance=0.02):
    """Compare the noise deck's currents with the sweep, within 2% of Icp."""
    scale = 0.5 * (swept["iup"] + swept["idn"])
    pairs = {"UP": (pump["icp_up"], swept["iup"]), "DN": (pump["icp_dn"], swept["idn"]),
             "offset": (pump["i_offset"], -swept["ioff"])}
    for name, (held, sweep) in pairs.items():
        if abs(held - sweep) > tolerance * scale:
            raise MeasureError(f"{name} current {held:.4g} A in the noise deck, {sweep:.4g} A in the sweep")


def pump_summary(current, noise):
    """Icp up and down, offset and mismatch from the four held states."""
    offset = current["off"]
    icp_up = current["up"] - offset
    icp_dn = offset - current["dn"]
    if icp_up <= 0 or icp_dn <= 0:
        raise MeasureError(f"pump sign is wrong: up {icp_up:.3g} A, dn {icp_dn:.3g} A")
    freq = noise["off"][0]
    for state, (f, _) in noise.items():
        if f.shape != freq.shape or not np.allclose(f, freq):
            raise MeasureError(f"noise of state {state} is on another frequency grid")
    return {
        "icp_up": icp_up,
        "icp_dn": icp_dn,
        "i_offset": offset,
        "mismatch": (icp_up - icp_dn) / (0.5 * (icp_up + icp_dn)),
        "noise_freq": freq,
        "noise_off": noise["off"][1],
        "noise_up": np.maximum(noise["up"][1] - noise["off"][1], 0.0),
        "noise_dn": np.maximum(noise["dn"][1] - noise["off"][1], 0.0),
    }


# Band where the pump's flicker has died and its white floor is read
WHITE_BAND_HZ = (1e6, 10e6)


def split_flicker(freq, density, band=WHITE_BAND_HZ):
    """White part and flicker excess of a noise density, the floor read as its median over band."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or not np.all(np.isfinite(density)):
        raise MeasureError("noise density does not match its frequency grid")
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three noise points between {band[0]:g} and {band[1]:g} Hz")
    white = np.minimum(density, float(np.median(density[inside])))
    return white, density - white


def pump_noise_in_lock(pump, p):
    """Pump output noise in lock, for the lock point of p.

    A source switched on for a fraction d of each cycle passes d of its white
    density, while its flicker hardly moves within a cycle and so passes d
    squared of its density.
    """
    total = np.array(pump["noise_off"], dtype=float)
    for state, error in (("up", max(p.static_error, 0.0)), ("dn", max(-p.static_error, 0.0))):
        duty = (error + p.t_reset) / p.t_ref
        white, flicker = split_flicker(pump["noise_freq"], pump[f"noise_{state}"])
        total = total + duty * white + duty ** 2 * flicker
    return total


# PFD reset pulse

def pfd_deck(corner):
    period = 8e-9
    lines = [_header(corner, "* jiafrac model pfd reset")]
    lines += [
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "* pump-like loads on the outputs",
        "xlu ul up vdd 0 sg13g2_buf_1",
        "xlub ubl upb vdd 0 sg13g2_buf_1",
        "xld dl dn vdd 0 sg13g2_buf_1",
        "xldb dbl dnb vdd 0 sg13g2_buf_1",
        "* ref then fb 1 ns later in the first cycle, fb first in the second",
        f"Vref refs 0 pwl(0 0 {period - 50e-12} 0 {period} {corner.vdd} {1.5 * period} {corner.vdd}"
        f" {1.5 * period + 50e-12} 0 {2 * period + 950e-12} 0 {2 * period + 1e-9} {corner.vdd})",
        f"Vfb fbs 0 pwl(0 0 {period + 950e-12} 0 {period + 1e-9} {corner.vdd} {1.5 * period} {corner.vdd}"
        f" {1.5 * period + 50e-12} 0 {2 * period - 50e-12} 0 {2 * period} {corner.vdd})",
        "xbr ref refs vdd 0 sg13g2_buf_1",
        "xbf fb fbs vdd 0 sg13g2_buf_1",
        ".tran 5p 20n",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "run",
        f"meas tran dn_late trig v(dn) val={corner.vdd / 2} rise=1 targ v(dn) val={corner.vdd / 2} fall=1",
        f"meas tran up_late trig v(up) val={corner.vdd / 2} rise=1 targ v(up) val={corner.vdd / 2} fall=1",
        f"meas tran up_early trig v(up) val={corner.vdd / 2} rise=2 targ v(up) val={corner.vdd / 2} fall=2",
        f"meas tran dn_early trig v(dn) val={corner.vdd / 2} rise=2 targ v(dn) val={corner.vdd / 2} fall=2",
        "echo pfdfit dn_late = $&dn_late",
        "echo pfdfit up_late = $&up_late",
        "echo pfdfit up_early = $&up_early",
        "echo pfdfit dn_early = $&dn_early",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def fit_reset(corner):
    """Reset pulse (s): the shorter output's width, fb late and fb early."""
    if not corner.has_cell("pfd"):
        raise MeasureError("cell pfd is not in the corner's netlist")
    out = run_ngspice(corner, "model_pfd", pfd_deck(corner))
    widths = read_values(out, "pfdfit", ("dn_late", "up_late", "up_early", "dn_early"))
    return reset_summary(widths)


def reset_summary(widths):
    """Check the edge order and return the mean reset pulse (s)."""
    # fb 1 ns late: UP spans the error plus the reset, DN the reset alone
    if not widths["up_late"] > widths["dn_late"] > 0:
        raise MeasureError("PFD does not raise UP first when fb is late")
    if not widths["dn_early"] > widths["up_early"] > 0:
        raise MeasureError("PFD does not raise DN first when fb is early")
    return 0.5 * (widths["dn_late"] + widths["up_early"])


# Loop filter

def filter_deck(corner, v_bias, vtune_load):
    lines = [_header(corner, "* jiafrac model filter fit")]
    lines += [
        "xlf vctrl vtune preset vdd 0 loop_filter",
        "xbpre preset preset_in vdd 0 sg13g2_buf_1",
        "Vpre preset_in 0 dc 0",
        "* vctrl kept at its DC point through 1 Gohm, AC current in",
        f"Vbias bias 0 dc {v_bias}",
        "Rbias bias vctrl 1e9",
        "Iac 0 vctrl dc 0 ac 1",
    ]
    lines += vtune_load
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "ac dec 20 1k 300meg",
        "let zr = real(v(vctrl))",
        "let zi = imag(v(vctrl))",
        "let tr = real(v(vtune)/v(vctrl))",
        "let ti = imag(v(vtune)/v(vctrl))",
        "wrdata filter_ac.txt zr zi tr ti",
        f"alter Vpre dc={corner.vdd}",
        "op",
        "let preset_v = v(vtune)",
        "echo filterfit preset = $&preset_v",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def filter_model(values, f, r_bias=1e9):
    """vctrl impedance and vtune/vctrl of the R1 C1 C2 R3 C3 network."""
    r1, c1, c2, r3, c3 = values
    s = 2j * np.pi * np.asarray(f)
    y = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3)) + 1 / r_bias
    return 1 / y, 1 / (1 + s * r3 * c3)


def fit_filter_response(f, z, t, guess, f_max=100e6):
    """Least-squares R1 C1 C2 R3 C3 from the measured responses.

    Returns the values and the worst relative error of the fit below f_max.
    """
    f = np.asarray(f)
    use = f <= f_max
    if np.count_nonzero(use) < 20:
        raise MeasureError("too few filter points to fit")

    def residual(log_values):
        z_model, t_model = filter_model(np.exp(log_values), f[use])
        return np.concatenate([np.log(z_model / z[use]).view(float),
                               np.log(t_model / t[use]).view(float)])

    result = least_squares(residual, np.log(guess), x_scale=1.0, xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise MeasureError("filter fit did not converge")
    values = np.exp(result.x)
    z_model, t_model = filter_model(values, f[use])
    error = max(np.max(np.abs(z_model / z[use] - 1)), np.max(np.abs(t_model / t[use] - 1)))
    return values, float(error)


def fit_filter(corner, v_bias, vtune_load, guess):
    if not corner.has_cell("loop_filter"):
        raise MeasureError("cell loop_filter is not in the corner's netlist")
    out = run_ngspice(corner, "model_filter", filter_deck(corner, v_bias, vtune_load),
                      ["filter_ac.txt"])
    preset = read_values(out, "filterfit", ("preset",))["preset"]
    table = read_table(corner.workdir / "filter_ac.txt", 5)
    f = table[:, 0]
    z = table[:, 1] + 1j * table[:, 2]
    t = table[:, 3] + 1j * table[:, 4]
    values, error = fit_filter_response(f, z, t, guess)
    return {"values": values, "fit_error": error, "v_preset": preset}


# VCO tuning, from the VCO bench's own functions

def load_bench_module(name):
    path = ROOT / "benches" / f"{name}.py"
    if not path.is_file():
        raise MeasureError(f"benches/{name}.py does not exist")
    spec = importlib.util.spec_from_file_location(f"jiafrac_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
