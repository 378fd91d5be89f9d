"""Loop model bench"""

import argparse
import os
import sys
import time

import numpy as np

from . import fit, lock, loop, mash, noise
from .params import F_REF, PLAN, LoopParams, TuningCurve
from .timedomain import LoopSimulator

N_LOW, N_HIGH = 12.8, 13.44
TARGETS_HZ = np.linspace(3.20e9, 3.36e9, 17)
LOCK_TARGETS_HZ = np.linspace(3.20e9, 3.36e9, 9)
VTUNES = (0.30, 0.41, 0.52, 0.63, 0.74, 0.85)
VTUNE_ENDS = (0.30, 0.85)

# VCO phase noise for plan runs, at the specification's limit
VCO_L_1MHZ_DBC = -106.0
VCO_FLICKER_CORNER_HZ = 300e3

# Dividers, PFD and buffers carry no device noise in this model
DIVIDER_ALLOWANCE_PS = 0.3

SPUR_CYCLES = 1 << 15
SETTLE_CYCLES = 1500
LOCK_CYCLES = 2500
NOISE_GRID = np.geomspace(1e3, 62e6, 400)


def log(message):
    print(f"model: {message}", flush=True)


def target_n(env):
    text = env.get("JIAFRAC_N", "13.2")
    try:
        value = float(text)
    except ValueError:
        raise fit.FitError(f"JIAFRAC_N={text!r} is not a number")
    if not N_LOW <= value <= N_HIGH:
        raise fit.FitError(f"N = {value} lies outside {N_LOW} to {N_HIGH}")
    return value


def vtune_load(corner):
    """VCO varactors on vtune, band 4 and the class-C ladder code from tie cells."""
    return [
        f".include {fit.ROOT / 'spice' / 'coil.spice'}",
        "* VCO varactors as the load of vtune",
        "xcoil outp outn vdd coil",
        "xvco outp outn vtune hi lo lo vgate vdd 0 vco_core",
        "xladder lo hi lo lo lo ib_gate vgate vdd 0 gate_bias",
        "xbias 0 0 0 ib_gate vdd 0 bias",
        "xhi hi vdd 0 sg13g2_tiehi",
        "xlo lo vdd 0 sg13g2_tielo",
        "cwire vtune 0 5f",
    ]


def preset_walk(measure, f_low, f_high, margin, start=4):
    """Preset frequency of every band needed to judge targets f_low to f_high.

    Band code 0 is the highest. The walk goes up in frequency until a band lies
    above f_high + margin, and down until one lies below f_low - margin, so the
    nearest band to every target is among those measured.
    """
    preset = {start: measure(start)}
    band = start
    while preset[band] < f_high + margin and band > 0:
        band -= 1
        preset[band] = measure(band)
    band = start
    while preset[band] > f_low - margin and band < 7:
        band += 1
        preset[band] = measure(band)
    codes = sorted(preset)
    for low, high in zip(codes, codes[1:]):
        if preset[low] <= preset[high]:
            raise fit.FitError(f"band {high} does not run below band {low}")
    return preset


def measure_vco(corner, v_preset, f_low, f_high, f_ref):
    """Tuning curves of the bands the search can choose, from single VCO points."""
    module = fit.load_bench_module("vco_lib")
    if not hasattr(module, "tuning_table"):
        raise fit.FitError("benches/vco_lib.py has no tuning_table")
    workdir = str(corner.workdir / "vco")

    def sweep(bands, vtunes):
        table = np.asarray(module.tuning_table(workdir, str(corner.header), str(corner.netlist),
                                               bands=tuple(bands), vtunes=tuple(vtunes), vdd=corner.vdd),
                           dtype=float)
        if table.shape != (len(bands), len(vtunes)) or not np.all(np.isfinite(table)):
            raise fit.FitError(f"tuning table has shape {table.shape} or a missing point")
        return table

    # Every band at the preset, run side by side, for the band search's walk
    at_preset = sweep(range(8), (v_preset,))[:, 0]
    preset = preset_walk(lambda band: at_preset[band], f_low, f_high, lock.count_step_hz(f_ref))

    # Then the vtune ends of the bands the search can choose
    chosen = sorted({band for target in TARGETS_HZ
                     for band in lock.candidate_bands(preset, target, f_ref)})
    ends = sweep(chosen, VTUNE_ENDS)
    curves = {}
    for band, (low, high) in zip(chosen, ends):
        curves[band] = TuningCurve(band, [VTUNE_ENDS[0], v_preset, VTUNE_ENDS[1]], [low, preset[band], high])
    return curves, preset


def plan_vco():
    """Eight bands 2% apart below 3.58 GHz, Kvco 220 MHz/V, centred at 0.575 V."""
    curves = {}
    for band in range(8):
        centre = 3.58e9 / 1.02 ** band
        freq = centre + PLAN["kvco"] * (np.array(VTUNES) - PLAN["v_preset"])
        curves[band] = TuningCurve(band, VTUNES, freq)
    return curves


def plan_pump():
    """White pump noise of 5 pA/sqrt(Hz) while on, for development only."""
    freq = np.geomspace(1e3, 1e9, 61)
    return {
        "icp_up": PLAN["icp_up"], "icp_dn": PLAN["icp_dn"], "i_offset": PLAN["i_offset"],
        "mismatch": 0.0, "noise_freq": freq,
        "noise_off": np.full(freq.size, 1e-24),
        "noise_up": np.full(freq.size, 25e-24), "noise_dn": np.full(freq.size, 25e-24),
    }


def measure_blocks(corner, target, use_plan):
    """Fit every block at the corner, or take the plan values when asked.

    use_plan is False, "all" or "vco" (plan tuning curves, other blocks fitted).
    """
    if use_plan == "all":
        log("plan values stand in for every block (development run)")
        curves = plan_vco()
        presets = {band: curve.frequency(PLAN["v_preset"]) for band, curve in curves.items()}
        return {"reset": PLAN["t_reset"], "vco": curves, "presets": presets, "pump": plan_pump(),
                "filter": {"values": np.array([PLAN[k] for k in ("r1", "c1", "c2", "r3", "c3")]),
                           "fit_error": 0.0, "v_preset": PLAN["v_preset"]}}

    started = time.monotonic()
    reset = fit.fit_reset(corner)
    log(f"pfd reset pulse {reset * 1e12:.0f} ps")

    guess = [PLAN[k] for k in ("r1", "c1", "c2", "r3", "c3")]
    filt = fit.fit_filter(corner, PLAN["v_preset"], vtune_load(corner), guess)
    log(f"loop filter fitted within {filt['fit_error'] * 100:.2f} %, preset {filt['v_preset']:.3f} V")

    if use_plan == "vco":
        log("plan tuning curves stand in for the VCO (development run)")
        curves = plan_vco()
        preset = {band: curve.frequency(filt["v_preset"]) for band, curve in curves.items()}
    else:
        curves, preset = measure_vco(corner, filt["v_preset"], TARGETS_HZ[0], TARGETS_HZ[-1], F_REF)
        log(f"vco presets measured in bands {sorted(preset)}, curves in bands {sorted(curves)}")

    # Bias the pump at the lock point of the target
    band = min(curves, key=lambda b: abs(curves[b].frequency(filt["v_preset"]) - target))
    v_lock = curves[band].vtune_at(target)
    if v_lock is None:
        raise fit.FitError(f"band {band} does not reach {target / 1e9:.3f} GHz")
    pump = fit.fit_pump(corner, v_lock)
    log(f"pump fitted at vctrl {v_lock:.3f} V")
    log(f"block simulations took {time.monotonic() - started:.0f} s")
    return {"reset": reset, "vco": curves, "presets": preset, "pump": pump, "filter": filt}


def base_params(blocks, temperature):
    r1, c1, c2, r3, c3 = blocks["filter"]["values"]
    pump = blocks["pump"]
    p = LoopParams(icp_up=pump["icp_up"], icp_dn=pump["icp_dn"], i_offset=pump["i_offset"],
                   t_reset=blocks["reset"], r1=r1, c1=c1, c2=c2, r3=r3, c3=c3,
                   v_preset=blocks["filter"]["v_preset"], temperature=temperature)
    return p


def at_target(p, curves, band, target):
    """Parameters at the lock point of a band for a VCO target."""
    v_lock = curves[band].vtune_at(target)
    if v_lock is None:
        return None
    return p.with_values(n=target / (2 * p.f_ref), v_lock=v_lock,
                         kvco=float(curves[band].kvco(v_lock)))


def sweep_bandwidth(p, curves, presets):
    """Bandwidth, peaking and margin at every band the search can choose."""
    rows = []
    for target in TARGETS_HZ:
        for band in lock.candidate_bands(presets, target, p.f_ref):
            q = at_target(p, curves, band, target)
            if q is None:
                rows.append((target, band, None))
                continue
            summary = loop.summary(q)
            summary.update(v_lock=q.v_lock, kvco=q.kvco)
            rows.append((target, band, summary))
    return rows


def bandwidth_figures(summaries):
    """Worst bandwidth, peaking and margin over the lock points."""
    if not summaries:
        raise fit.FitError("no lock point to judge")
    return {
        "bw_min_mhz": min(s["bw_mhz"] for s in summaries),
        "bw_max_mhz": max(s["bw_mhz"] for s in summaries),
        "peaking_db": max(s["peaking_db"] for s in summaries),
        "phase_margin_min_deg": min(s["phase_margin_deg"] for s in summaries),
    }


def mash_run(p, cycles, seed=(0, 0, 0)):
    """Nonlinear run in lock with the MASH, after the start-up transient."""
    total = SETTLE_CYCLES + cycles
    moduli = mash.moduli(p.n, total + 16, seed)
    simulator = LoopSimulator(p)
    result = simulator.run(total, np.full(3, p.v_lock), p.static_error, moduli)
    integer, frac = mash.fraction_word(p.n)
    f_exact = 2 * (integer + frac / (1 << mash.WIDTH)) * p.f_ref
    phase = result["vco_phase"][SETTLE_CYCLES:] - f_exact * result["t_ref_s"][SETTLE_CYCLES:]
    return 2 * np.pi * phase, result


def measure_vco_noise(corner, band):
    """Free-running VCO density on NOISE_GRID from the VCO noise bench's estimate."""
    module = fit.load_bench_module("vco_noise_lib")
    if not hasattr(module, "phase_noise"):
        raise fit.FitError("benches/vco_noise_lib.py has no phase_noise")
    result = module.phase_noise(str(corner.workdir / "vco_noise"), str(corner.header),
                                str(corner.netlist), band=band, echo=log)
    level = np.array([float(result["dbc"](f)) for f in NOISE_GRID])
    if not np.all(np.isfinite(level)):
        raise fit.FitError("VCO phase noise has a missing point")
    return noise.dbc_to_s_phi(level), float(result["l_1mhz_dbc"])


def plan_vco_noise():
    return noise.vco_free_running(NOISE_GRID, VCO_L_1MHZ_DBC, VCO_FLICKER_CORNER_HZ), VCO_L_1MHZ_DBC


def jitter_budget(p, pump, vco_open):
    """Linear sources through the loop, each integrated over 10 kHz to 60 MHz."""
    pump_lock = fit.pump_noise_in_lock(pump, p)
    pump_density = np.exp(np.interp(np.log(NOISE_GRID), np.log(pump["noise_freq"]),
                                    np.log(np.maximum(pump_lock, 1e-300))))
    densities = noise.loop_noise(p, NOISE_GRID, vco_open, pump_density)
    jitter = {name: noise.integrate_jitter(NOISE_GRID, density, p.f_vco)
              for name, density in densities.items()}
    return jitter, densities


def write_densities(path, densities, phase, p):
    """Output phase noise by source, in dBc/Hz, for the datasheet plot."""
    f_sim, s_sim = noise.phase_density(phase, p.f_ref, segment=2048)
    mash_sim = np.interp(NOISE_GRID, f_sim, s_sim, left=np.nan, right=np.nan)
    columns = {"freq_hz": NOISE_GRID}
    for name, density in densities.items():
        columns[f"{name}_dbc"] = noise.s_phi_to_dbc(density)
    columns["mash_run_dbc"] = noise.s_phi_to_dbc(mash_sim)
    header = ",".join(columns)
    np.savetxt(path, np.column_stack(list(columns.values())), delimiter=",", header=header,
               comments="")
    log(f"phase noise by source written to {path}")


def cold_start(p, curves, presets):
    """Worst cold start over the targets, band search included."""
    steps = lock.sequence_times(p.f_ref)
    worst = None
    for target in LOCK_TARGETS_HZ:
        for band in lock.candidate_bands(presets, target, p.f_ref):
            q = at_target(p, curves, band, target)
            if q is None:
                raise fit.FitError(f"band {band} has no lock point for {target / 1e9:.3f} GHz")
            for phase_start in (0.0, 0.5 * p.t_ref):
                index, _ = lock.acquisition(q, curves[band], p.v_preset, phase_start, LOCK_CYCLES)
                if index is None:
                    raise fit.FitError(f"no lock within {LOCK_CYCLES} cycles at "
                                       f"{target / 1e9:.3f} GHz in band {band}")
                acquisition = index * p.t_ref
                if worst is None or acquisition > worst[0]:
                    worst = (acquisition, target, band)
    steps["acquisition"] = worst[0]
    return sum(steps.values()), steps, worst


def run(env, use_plan=False):
    """Model bench for one corner; returns the figures in print order."""
    return run_model(env, use_plan)[0]


def run_model(env, use_plan=False, details=None):
    """Model bench for one corner.

    Returns the figures in print order and the LoopParams at the lock point
    of N, which phase_step_response and settling_response take. A dict given
    as details receives "curves", the measured TuningCurve of each band the
    search can return by band code (three points each, at 0.30 V, the preset
    voltage and 0.85 V), and "presets", the frequency of every measured band
    at the preset voltage.
    """
    corner = fit.Corner(env)
    n = target_n(env)
    log(f"corner {corner.name}, N = {n}")
    blocks = measure_blocks(corner, 2 * n * F_REF, use_plan)
    curves = blocks["vco"]
    p = base_params(blocks, corner.temp + 273.15)

    figures = {}

    # Judge every band the search can choose
    presets = blocks["presets"]
    rows = sweep_bandwidth(p, curves, presets)
    missing = [(t, b) for t, b, s in rows if s is None]
    for target, band in missing:
        log(f"band {band} cannot lock at {target / 1e9:.3f} GHz within vtune {VTUNE_ENDS[0]} to {VTUNE_ENDS[1]} V")
    if missing:
        raise fit.FitError("a band that the search can choose has no lock point")
    figures.update(bandwidth_figures([s for _, _, s in rows]))
    log(f"bandwidth checked at {len(rows)} lock points")
    for pick in (min, max):
        target, band, worst = pick(rows, key=lambda row: row[2]["bw_mhz"])
        log(f"{worst['bw_mhz']:.3f} MHz at {target / 1e9:.3f} GHz in band {band}, "
            f"vtune {worst['v_lock']:.3f} V, Kvco {worst['kvco'] / 1e6:.0f} MHz/V")

    # Take the lock point of N, worst margin if two bands can hold it
    target = 2 * n * p.f_ref
    bands = lock.candidate_bands(presets, target, p.f_ref)
    points = {band: at_target(p, curves, band, target) for band in bands}
    if any(q is None for q in points.values()):
        raise fit.FitError(f"a candidate band has no lock point at {target / 1e9:.3f} GHz")
    band = min(points, key=lambda b: loop.summary(points[b])["phase_margin_deg"])
    nominal = points[band]
    summary = loop.summary(nominal)
    figures["crossover_mhz"] = summary["crossover_mhz"]
    figures["phase_margin_deg"] = summary["phase_margin_deg"]
    figures["bw_nominal_mhz"] = summary["bw_mhz"]

    # Add up the noise through the loop
    if use_plan:
        vco_open, vco_1mhz = plan_vco_noise()
    else:
        log(f"vco noise estimate in band {band}")
        vco_open, vco_1mhz = measure_vco_noise(corner, band)
    figures["vco_pn_1mhz_dbc"] = vco_1mhz
    linear, densities = jitter_budget(nominal, blocks["pump"], vco_open)
    log("mash run in lock with the measured offset and mismatch")
    phase, _ = mash_run(nominal, SPUR_CYCLES)
    mash_jitter = noise.jitter_from_phase(phase, nominal.f_ref, nominal.f_vco)
    terms = {
        "vco": linear["vco"],
        "pump": linear["pump"],
        "r1": linear["r1"],
        "r3": linear["r3"],
        "mash": mash_jitter,
        "dividers": DIVIDER_ALLOWANCE_PS * 1e-12,
    }
    figures["jitter_ps"] = np.sqrt(sum(v ** 2 for v in terms.values())) * 1e12
    for name, value in terms.items():
        figures[f"jitter_{name}_ps"] = value * 1e12
    figures["jitter_mash_linear_ps"] = linear["mash"] * 1e12
    write_densities(corner.workdir / "phase_noise.csv", densities, phase, nominal)

    # Find the largest line in the same run
    lines = noise.spurs(phase, nominal.f_ref)
    if not lines:
        raise fit.FitError("no spectral peak found in the mash run")
    frequency, level, floor = lines[0]
    figures["frac_spur_dbc"] = level
    figures["frac_spur_mhz"] = frequency / 1e6
    figures["frac_spur_above_floor_db"] = level - floor

    # Time the cold start
    log("cold start over the targets")
    total, steps, worst = cold_start(p, curves, presets)
    figures["lock_time_us"] = total * 1e6
    for name, value in steps.items():
        figures[f"lock_{name}_us"] = value * 1e6
    figures["lock_worst_ghz"] = worst[1] / 1e9

    # Report the fitted parameters
    pump = blocks["pump"]
    r1, c1, c2, r3, c3 = blocks["filter"]["values"]
    figures.update({
        "fit_icp_up_ua": pump["icp_up"] * 1e6,
        "fit_icp_dn_ua": pump["icp_dn"] * 1e6,
        "fit_offset_pct": pump["i_offset"] / (0.5 * (pump["icp_up"] + pump["icp_dn"])) * 100,
        "fit_mismatch_pct": pump["mismatch"] * 100,
        "fit_reset_ps": blocks["reset"] * 1e12,
        "fit_static_error_ps": nominal.static_error * 1e12,
        "fit_r1_kohm": r1 / 1e3,
        "fit_c1_pf": c1 * 1e12,
        "fit_c2_pf": c2 * 1e12,
        "fit_r3_kohm": r3 / 1e3,
        "fit_c3_pf": c3 * 1e12,
        "fit_filter_error_pct": blocks["filter"]["fit_error"] * 100,
        "fit_vpreset_v": p.v_preset,
        "fit_vlock_v": nominal.v_lock,
        "fit_kvco_mhz_v": nominal.kvco / 1e6,
    })
    for name, value in figures.items():
        if not np.isfinite(value):
            raise fit.FitError(f"{name} is not finite")
    if details is not None:
        details.update(curves=curves, presets=presets)
    return figures, nominal


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("--plan", choices=("all", "vco"),
                        help="use plan values for every block or for the VCO alone (development only)")
    args = parser.parse_args(argv)
    try:
        figures = run(os.environ, use_plan=args.plan)
    except (fit.FitError, ValueError, RuntimeError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        return 1

    # Plan-value figures are printed so that no reader takes them as figures
    for name, value in figures.items():
        if args.plan:
            print(f"plan {name}: {value:.4g}")
        else:
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
