"""Model agreement with the loop runs"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from corner import CONTROL_LINES, STDCELLS, MeasureError, run_deck  # noqa: E402

# Ends of the vtune load's AC run, a decade apart
LOAD_FREQUENCIES = (1e6, 10e6)
LOAD_FILE = "vtune_ac.txt"

# Band of the static error run when the caller names none
STATIC_BAND = 4


def log(message):
    print(f"agreement: {message}", flush=True)


# Responses

def _responses(run, model, least):
    """Run and model as float arrays of one length, at least least cycles long and finite."""
    try:
        run = np.asarray(run, dtype=float)
        model = np.asarray(model, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("a response is not a list of numbers") from None
    if run.ndim != 1 or run.shape != model.shape:
        raise MeasureError(f"responses of shape {run.shape} and {model.shape} do not pair up")
    if run.size < least:
        raise MeasureError(f"{run.size} cycles to compare, at least {least} needed")
    if not (np.all(np.isfinite(run)) and np.all(np.isfinite(model))):
        raise MeasureError("a response holds a missing cycle")
    return run, model


def _rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def step_agreement(run, model):
    """Model against the ten-cycle run, as % of the run's own frequency change.

    run and model are the VCO frequency of each reference cycle after the
    phase step, in ppm of one target. Each is taken as its change from the
    first cycle, which removes the VCO's own offset from the target, and the
    rms difference of the changes is divided by the rms of the run's change.
    Over ten cycles the change grows with pump current times Kvco, so a
    model with half or twice either misses by about 50 or 90 %.
    """
    run, model = _responses(run, model, 3)
    run_change = run[1:] - run[0]
    model_change = model[1:] - model[0]
    scale = _rms(run_change)
    if not scale > 0:
        raise MeasureError("the run's frequency did not move after the step")
    return 100 * _rms(run_change - model_change) / scale


def settle_agreement(run, model):
    """Model against the settling run, as % of the run's own frequency error.

    run and model are the VCO frequency error of each reference cycle from
    the landing, in ppm of the target, which both must settle to zero. The
    rms difference is divided by the rms of the run's error, so a slower or
    faster loop is judged by the part of the response still settling and not
    by the cycles that both spend near lock.
    """
    run, model = _responses(run, model, 3)
    scale = _rms(run)
    if not scale > 0:
        raise MeasureError("the run has no frequency error to settle")
    return 100 * _rms(run - model) / scale


def cycle_frequency_ppm(vco_edges, ref_edges, target):
    """Mean VCO frequency over each reference cycle, in ppm of target.

    The VCO phase at each ref edge is interpolated between the VCO edges that
    bracket it, as the model books its VCO phase at every ref edge.
    """
    vco_edges = np.asarray(vco_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if vco_edges.ndim != 1 or ref_edges.ndim != 1 or vco_edges.size < 2 or ref_edges.size < 2:
        raise MeasureError("too few VCO or ref edges for a cycle frequency")
    if not (np.all(np.isfinite(vco_edges)) and np.all(np.isfinite(ref_edges))):
        raise MeasureError("an edge time is not finite")
    if np.any(np.diff(vco_edges) <= 0) or np.any(np.diff(ref_edges) <= 0):
        raise MeasureError("edge times do not rise")
    if ref_edges[0] < vco_edges[0] or ref_edges[-1] > vco_edges[-1]:
        raise MeasureError("ref edges fall outside the VCO record")
    if not target > 0:
        raise MeasureError("target frequency must be positive")
    phase = np.interp(ref_edges, vco_edges, np.arange(vco_edges.size))
    frequency = np.diff(phase) / np.diff(ref_edges)
    return (frequency / target - 1) * 1e6


# Model side

def with_static_error(params, static):
    """LoopParams whose pump offset balances the cycle's charge at the given lag (s)."""
    if static >= 0:
        offset = ((params.icp_dn - params.icp_up) * params.t_reset - static * params.icp_up) / params.t_ref
    else:
        offset = ((params.icp_dn - params.icp_up) * params.t_reset - static * params.icp_dn) / params.t_ref
    moved = params.with_values(i_offset=offset)
    if abs(moved.static_error - static) > 1e-15:
        raise MeasureError(f"no pump offset gives a static error of {static * 1e12:.0f} ps")
    return moved


def step_model(params, first_error, cycles, moduli, static_error=None):
    """Model frequency (ppm) of each cycle after the step, from the run's first phase error.

    The loop starts in lock with the static error given (the model's own when
    None) and its first fb edge first_error after the first ref edge.
    """
    from model.timedomain import phase_step_response

    if static_error is not None:
        params = with_static_error(params, static_error)
    result = phase_step_response(params, first_error - params.static_error, cycles, moduli=moduli)
    return result["freq_error_ppm"]


# Load of the VCO on vtune

def vtune_load_deck(corner, v_lock):
    from model import bench as model_bench

    lines = ["* vtune load of the VCO cells", f".include {corner.header}"]
    if "sg13g2_stdcell.spice" not in corner.header.read_text():
        lines.append(f".include {STDCELLS}")
    lines += [
        f".include {corner.netlist}",
        "",
        f"vsup vdd 0 {corner.vdd}",
        f"vload vtune 0 dc {v_lock:.4f} ac 1",
        *model_bench.vtune_load(corner),
        "",
        ".control",
        *CONTROL_LINES,
        f"ac dec 1 {LOAD_FREQUENCIES[0]:.4e} {LOAD_FREQUENCIES[-1]:.4e}",
        "let load_re = real(i(vload))",
        "let load_im = imag(i(vload))",
        f"wrdata {LOAD_FILE} load_re load_im",
        "echo agreement: vtune load done",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_load(path):
    """Capacitance (F) on vtune from the AC current of a 1 V source, at each written frequency.

    The source's current flows out of vtune into the load, so it reads as
    -j w C. The load must be a capacitance, the same within 5 % at every
    frequency and with a conductance below a tenth of its susceptance.
    """
    from model.fit import read_table

    if not os.path.isfile(path):
        raise MeasureError(f"no AC file {path}")
    table = read_table(path, 3)
    frequency, real, imaginary = table.T
    if np.any(frequency <= 0):
        raise MeasureError(f"{path}: frequency not positive")
    capacitance = -imaginary / (2 * np.pi * frequency)
    if np.any(capacitance <= 0):
        raise MeasureError(f"{path}: the vtune load is not capacitive")
    if np.ptp(capacitance) > 0.05 * np.min(capacitance):
        raise MeasureError(f"{path}: load moves from {capacitance[0]:.3e} to {capacitance[-1]:.3e} F")
    if np.any(np.abs(real) > 0.1 * np.abs(imaginary)):
        raise MeasureError(f"{path}: the vtune load conducts")
    return capacitance


def vtune_load_capacitance(corner, v_lock):
    """Small-signal capacitance (F) on vtune of the cells the model's filter fit loads it with."""
    folder = corner.workdir / "vtune_load"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / LOAD_FILE).unlink(missing_ok=True)
    text = run_deck(vtune_load_deck(corner, v_lock), folder, "vtune_load")
    if "agreement: vtune load done" not in text:
        raise MeasureError(f"vtune load run did not finish, see {folder}")
    capacitance = read_load(folder / LOAD_FILE)
    log(f"vtune load {capacitance[0] * 1e12:.3f} pF at {v_lock:.4f} V")
    return float(capacitance[0])


# Divider delay

def divider_delay(corner):
    """Delay (s) from the qp - qn crossing that clocks the MMD to fb rising, from the divider bench's deck."""
    import divider

    parts = divider.fb_delay(str(corner.workdir), str(corner.header), str(corner.netlist), corner.vdd, echo=log)
    log(f"fb {parts['total_s'] * 1e12:.1f} ps after qp - qn, cml2cmos {parts['buffer_s'] * 1e12:.1f} ps")
    return parts["total_s"]


# Static error

def static_error(corner, v_lock, band=STATIC_BAND):
    """Static phase error (s) of the pump at vctrl v_lock, as the pfd_cp bench finds it.

    The pump is held in lock twice: first at the lag that the swept currents
    balance, then at the lag that the first run's net charge gives.
    """
    import pump_lib

    workdir = str(corner.workdir / "static_error")
    header, netlist, vdd = str(corner.header), str(corner.netlist), corner.vdd
    currents = pump_lib.pump_currents(workdir, header, netlist, vdd=vdd, echo=log)
    impedance = pump_lib.filter_impedance(workdir, header, netlist, echo=log)
    elements = pump_lib.fit_filter(impedance["freq"], impedance["z_in"], impedance["z_tune"])
    pump = pump_lib.pump_figures(currents, at=v_lock)
    iup = pump["icp_up_ua"] * 1e-6
    idn = pump["icp_dn_ua"] * 1e-6
    ioff = pump["offset_pct"] / 100 * iup
    lag = pump_lib.static_error(iup, idn, ioff, reset=0.4e-9)

    # Hold the lag, then move it to where the cycle's charge balances
    run = pump_lib.spur_run(workdir, header, netlist, v_lock, lag, band, cycles=8, vdd=vdd, echo=log)
    first = pump_lib.lock_figures(run, vdd, elements, analysed=4)
    lag += pump_lib.balanced_lag(first["lag_ns"] * 1e-9, first["charge_fc_per_cycle"] * 1e-15, iup) \
        - first["lag_ns"] * 1e-9
    run = pump_lib.spur_run(workdir, header, netlist, v_lock, lag, band, cycles=12, vdd=vdd, echo=log)
    lock = pump_lib.lock_figures(run, vdd, elements, analysed=6)
    static = pump_lib.balanced_lag(lock["lag_ns"] * 1e-9, lock["charge_fc_per_cycle"] * 1e-15, iup)
    log(f"static error {static * 1e12:.0f} ps at vctrl {v_lock:.4f} V, band {band}")
    return float(static)
