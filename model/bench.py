"""Loop model bench"""

import argparse
import math
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import control, fit, lock, loop, mash, noise
from .params import F_REF, PLAN, LoopParams, TuningCurve
from .timedomain import LoopSimulator

N_LOW, N_HIGH = 12.8, 13.44
TARGETS_HZ = np.linspace(3.20e9, 3.36e9, 17)
LOCK_TARGETS_HZ = np.linspace(3.20e9, 3.36e9, 9)
VTUNES = (0.30, 0.41, 0.52, 0.63, 0.74, 0.85)
VTUNE_ENDS = (0.30, 0.85)
PLAN_TOP_BAND_HZ = 3.40e9

# ngspice processes at once, one thread each
PARALLEL = 3

# Settle of a whole run's VCO points beyond the end of their settle aids
POINT_SETTLE_LEAD = 2e-9

# VCO points around the lock points that set the bandwidth extremes
LOCAL_POINTS = 5
LOCAL_GAP_V = 0.13
LOCAL_OFFSETS_V = (-0.05, 0.05, -0.10, 0.10, -0.15, 0.15)
LOCAL_SPACING_V = 0.02
LOCAL_MARGIN_V = 0.02
REFINE_ROUNDS = 3

# Points that bracket the lock points, placed first from the preset and the plan's Kvco
BRACKET_POINTS = 3
KVCO_GUESS_HZ_V = PLAN["kvco"]
COVER_ROUNDS = 3

# VCO phase noise for plan runs, at the specification's limit
VCO_L_1MHZ_DBC = -106.0
VCO_FLICKER_CORNER_HZ = 300e3

# Dividers, PFD and buffers carry no device noise in this model
DIVIDER_ALLOWANCE_PS = 0.3

# Start from noise in plan runs, the top of the plan's estimate of 0.1 to 0.3 us
PLAN_NOISE_START_S = 0.3e-6
KICK_FREQUENCY_CYCLES = 4

SPUR_CYCLES = 1 << 15
SETTLE_CYCLES = 1500
LOCK_CYCLES = 2500
# The study's runs stop at 8 us, past every acquisition of the normal loop
STUDY_CYCLES = 1000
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
        "* A 1 Tohm shunt on every node gives the idle start string of gate_bias a DC path.",
        ".option rshunt=1e12",
        "xladder lo hi lo lo lo ib_gate vgate vboost vdd 0 gate_bias",
        "xboost lo lo vboost vdd 0 gate_boost",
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
    check_order(preset)
    return preset


def check_order(preset):
    """Refuse presets whose frequency does not fall with the band code."""
    codes = sorted(preset)
    for low, high in zip(codes, codes[1:]):
        if preset[low] <= preset[high]:
            raise fit.FitError(f"band {high} does not run below band {low}")


def walk_needs(known, f_low, f_high, margin, start=4):
    """Bands that preset_walk would measure next, given the presets known so far."""
    needed = []
    for step, done in ((-1, lambda f: f >= f_high + margin), (1, lambda f: f <= f_low - margin)):
        band = start
        while band in known and not done(known[band]) and 0 <= band + step <= 7:
            band += step
        if band not in known:
            needed.append(band)
    return needed


def batched_walk(measure_bands, f_low, f_high, margin, start=4, width=PARALLEL):
    """preset_walk with the bands measured side by side, the start and its neighbours first.

    Each later batch takes the bands the walk needs next and fills its
    width with the bands beyond them in the same direction.
    """
    known = {}
    wanted = [band for band in (start - 1, start, start + 1) if 0 <= band <= 7]
    while wanted:
        known.update(zip(wanted, measure_bands(wanted)))
        needed = walk_needs(known, f_low, f_high, margin, start)
        wanted = []
        for distance in range(8):
            for band in needed:
                step = -1 if band < start else 1
                beyond = band + distance * step
                if len(wanted) < width and 0 <= beyond <= 7 and beyond not in known and beyond not in wanted:
                    wanted.append(beyond)
    return preset_walk(lambda band: known[band], f_low, f_high, margin, start)


class VcoPoints:
    """Single VCO points at the corner's class-C code, side by side, each required to hold."""

    def __init__(self, corner, parallel=PARALLEL, short=False):
        try:
            import vco_lib
            import vco_point
        except ImportError as error:
            raise fit.FitError(f"the VCO point bench cannot be loaded: {error}") from None
        self.point = vco_point.Point
        self.code = vco_lib.classc_code(corner.name)

        # Engage the filter soon after the aids end, which leave the point settled
        self.settle = vco_point.SETTLE
        if short:
            self.settle = min(vco_point.SETTLE, vco_point.AID_END + vco_point.AID_EDGE + POINT_SETTLE_LEAD)
        self.bench = vco_point.PointBench(str(corner.workdir / "vco"), str(corner.header), str(corner.netlist),
                                          corner.vdd, parallel, echo=log)
        self.count = 0
        self.width = parallel

    def frequencies(self, pairs, parallel=None):
        """Frequency (Hz) of each (band, vtune) pair, vtune rounded to 1 mV."""
        pairs = [(band, round(float(vtune), 3)) for band, vtune in pairs]
        self.bench.parallel = min(parallel or self.width, self.width)
        results = self.bench.run([self.point(band, vtune, self.code, settle=self.settle) for band, vtune in pairs])
        freqs = []
        for (band, vtune), point in zip(pairs, results):
            if not point["held"] or not np.isfinite(point["freq"]):
                raise fit.FitError(f"band {band} at vtune {vtune} V does not hold class C "
                                   f"({point['state']}, {point['amplitude']:.2f} V)")
            freqs.append(float(point["freq"]))
        self.count += len(pairs)
        return freqs


def measure_vco(points, v_preset, f_low, f_high, f_ref, targets=TARGETS_HZ, boundaries=False, walk=True,
                ends=True, on_presets=None):
    """Tuning curves of the bands the search can choose for targets, from single VCO points.

    With boundaries, the targets midway between the presets of adjacent
    bands within f_low to f_high count as well. Without walk, only the bands
    that the search tries for targets are measured at the preset. With ends,
    every chosen band is measured at both ends of vtune; without them, only
    at points that bracket its lock points (see cover_lock_points).
    on_presets, when given, is called with the presets once they are known.
    """
    # Presets of the bands that the band search's walk needs
    v_preset = round(v_preset, 3)
    preset = {}
    if walk:
        preset = batched_walk(lambda bands: points.frequencies([(band, v_preset) for band in bands]),
                              f_low, f_high, lock.count_step_hz(f_ref))

    # Add any band the logic's search tries beyond them
    while True:
        wanted = list(targets) + (lock.boundary_targets(preset, f_low, f_high) if boundaries else [])
        missing = lock.missing_bands(preset, wanted, f_ref)
        if not missing:
            break
        log(f"presets of bands {missing}, which the band search tries")
        preset.update(zip(missing, points.frequencies([(band, v_preset) for band in missing])))
        check_order(preset)
    if on_presets is not None:
        on_presets(preset)

    # Then the bands the search can choose, at their vtune ends or about their lock points
    chosen = sorted({band for target in wanted for band in lock.search_bands(preset, target, f_ref)})
    extra = sorted(set(chosen) - {band for target in targets for band in lock.search_bands(preset, target, f_ref)})
    if not ends:
        if extra:
            log(f"bands {extra} only for the targets between adjacent bands")
        return cover_lock_points(points, preset, v_preset, wanted, f_ref), preset
    if extra:
        log(f"bands {extra} only for the targets between adjacent bands, {2 * len(extra)} VCO points")
    edges = points.frequencies([(band, vtune) for band in chosen for vtune in VTUNE_ENDS])
    curves = {}
    for index, band in enumerate(chosen):
        low, high = edges[2 * index:2 * index + 2]
        curves[band] = TuningCurve(band, [VTUNE_ENDS[0], v_preset, VTUNE_ENDS[1]], [low, preset[band], high])
    return curves, preset


def lock_vtunes(known, targets, kvco=KVCO_GUESS_HZ_V):
    """Estimated vtune of each target in a band, from its points known as {vtune: frequency}.

    Inside the points the band's curve gives it. Beyond them the line
    through the two outer points goes on, and a single point takes kvco.
    """
    vtune = np.array(sorted(known), dtype=float)
    freq = np.array([known[v] for v in vtune], dtype=float)
    if vtune.size == 0 or not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise fit.FitError("a band's points are missing or do not rise with vtune")
    curve = TuningCurve(-1, vtune, freq) if vtune.size >= 3 else None
    estimates = []
    for target in targets:
        v = curve.vtune_at(target) if curve is not None else None
        if v is None:
            if vtune.size == 1:
                slope_low = slope_high = kvco
            else:
                slope_low = (freq[1] - freq[0]) / (vtune[1] - vtune[0])
                slope_high = (freq[-1] - freq[-2]) / (vtune[-1] - vtune[-2])
            if target <= freq[0]:
                v = vtune[0] + (target - freq[0]) / slope_low
            elif target >= freq[-1]:
                v = vtune[-1] + (target - freq[-1]) / slope_high
            else:
                v = np.interp(target, freq, vtune)
        estimates.append(float(v))
    return estimates


def bracket_needed(have, v_locks):
    """New vtunes that bracket every lock point within LOCAL_GAP_V, with BRACKET_POINTS points at least."""
    added = band_points_needed(have, v_locks, BRACKET_POINTS)
    points = sorted(list(have) + added)
    centre = 0.5 * (min(v_locks) + max(v_locks))
    for offset in LOCAL_OFFSETS_V:
        if len(points) >= BRACKET_POINTS:
            break
        v = round(min(max(centre + offset, VTUNE_ENDS[0]), VTUNE_ENDS[1]), 3)
        if all(abs(v - old) >= LOCAL_SPACING_V for old in points):
            points.append(v)
            added.append(v)
    return added


def cover_lock_points(points, preset, v_preset, targets, f_ref):
    """Curves of the bands the search can choose for targets, from the preset and points about the lock points.

    The first round places two points just outside each band's lock points,
    as the preset and the plan's Kvco put them. Each later round places them
    from the band's own points, until every lock point lies within
    LOCAL_GAP_V of a point on either side.
    """
    wanted = {}
    for target in targets:
        for band in lock.search_bands(preset, target, f_ref):
            wanted.setdefault(band, []).append(target)
    known = {band: {v_preset: preset[band]} for band in wanted}
    for round_index in range(COVER_ROUNDS + 1):
        pairs = []
        for band, band_targets in sorted(wanted.items()):
            v_locks = lock_vtunes(known[band], band_targets)
            pairs += [(band, v) for v in bracket_needed(sorted(known[band]), v_locks)]
        if not pairs:
            break
        if round_index == COVER_ROUNDS:
            raise fit.FitError(f"lock points still lack a bracket after {COVER_ROUNDS} rounds")
        log(f"points about the lock points, round {round_index + 1}: "
            + ", ".join(f"band {b} {v:.3f} V" for b, v in pairs))
        for (band, v), freq in zip(pairs, points.frequencies(pairs)):
            known[band][v] = freq
    return {band: TuningCurve(band, sorted(known[band]), [known[band][v] for v in sorted(known[band])])
            for band in sorted(wanted)}


def local_points_needed(curve, v_lock):
    """New vtunes that give a band LOCAL_POINTS points with v_lock inside a gap of LOCAL_GAP_V."""
    have = list(curve.vtune)

    def covered():
        below = [v for v in have if v <= v_lock + 1e-9]
        above = [v for v in have if v >= v_lock - 1e-9]
        return (len(have) >= LOCAL_POINTS and below and above
                and min(above) - max(below) <= LOCAL_GAP_V + 1e-9)

    added = []
    for offset in LOCAL_OFFSETS_V:
        if covered():
            break
        v = round(v_lock + offset, 3)
        if VTUNE_ENDS[0] <= v <= VTUNE_ENDS[1] and all(abs(v - old) >= LOCAL_SPACING_V for old in have):
            have.append(v)
            added.append(v)
    if not covered():
        raise fit.FitError(f"band {curve.band} cannot get {LOCAL_POINTS} points around {v_lock:.3f} V")
    return added


def band_points_needed(curve, v_locks, count=LOCAL_POINTS):
    """New vtunes that bracket every lock point of a band within LOCAL_GAP_V, count in all.

    curve is the band's TuningCurve or its vtunes. The first two lie just
    outside the lowest and the highest lock point, and a gap that still holds
    a lock point is split at its middle.
    """
    have = sorted(float(v) for v in getattr(curve, "vtune", curve))
    added = []

    def add(v):
        v = round(min(max(v, VTUNE_ENDS[0]), VTUNE_ENDS[1]), 3)
        if all(abs(v - old) >= LOCAL_SPACING_V for old in have):
            have.append(v)
            have.sort()
            added.append(v)
            return True
        return False

    def covered(v):
        below = [old for old in have if old <= v + 1e-9]
        above = [old for old in have if old >= v - 1e-9]
        return below and above and min(above) - max(below) <= LOCAL_GAP_V + 1e-9

    if len(have) >= count and all(covered(v) for v in v_locks):
        return []
    if not covered(min(v_locks)):
        add(min(v_locks) - LOCAL_MARGIN_V)
    if not covered(max(v_locks)):
        add(max(v_locks) + LOCAL_MARGIN_V)
    for _ in range(8):
        gaps = [(low, high) for low, high in zip(have, have[1:])
                if high - low > LOCAL_GAP_V + 1e-9 and any(low <= v <= high for v in v_locks)]
        if len(have) < count and len(have) > 1:
            gaps = gaps or [max(zip(have, have[1:]), key=lambda gap: gap[1] - gap[0])]
        if not gaps or not any(add(0.5 * (low + high)) for low, high in gaps):
            break
    return added


def extreme_points(rows):
    """(target, band, summary) of the lowest and the highest bandwidth."""
    judged = [row for row in rows if row[2] is not None]
    return [min(judged, key=lambda row: row[2]["bw_mhz"]), max(judged, key=lambda row: row[2]["bw_mhz"])]


def refine_extremes(p, curves, presets, pump, measure, count=LOCAL_POINTS):
    """Judge the bandwidth with more VCO points, and add points where the extremes lack them.

    measure takes [(band, vtune)] and returns their frequencies. A quadratic
    through three points across a band puts Kvco 10 to 15% low in the middle
    of an S-shaped curve, which is enough to move the extremes from band to
    band, so every band first gets two points that bracket its lock points,
    count points in all. Every band that then holds an extreme needs
    LOCAL_POINTS points with its lock point inside a gap of LOCAL_GAP_V, for
    at most REFINE_ROUNDS rounds.
    """
    rows = sweep_bandwidth(p, curves, presets, pump)
    locks = {}
    for target, band, summary in rows:
        if summary is not None:
            locks.setdefault(band, []).append(summary["v_lock"])
    wanted = {band: band_points_needed(curves[band], v_locks, count) for band, v_locks in sorted(locks.items())}
    rounds = 0
    for round_index in range(REFINE_ROUNDS + 1):
        wanted = {band: vtunes for band, vtunes in wanted.items() if vtunes}
        if wanted:
            if round_index == REFINE_ROUNDS:
                break
            rounds += 1
            pairs = [(band, v) for band, vtunes in sorted(wanted.items()) for v in vtunes]
            log(f"round {rounds}: more VCO points at "
                + ", ".join(f"band {b} {v:.3f} V" for b, v in pairs))
            for (band, v), freq in zip(pairs, measure(pairs)):
                curve = curves[band]
                curves[band] = TuningCurve(band, list(curve.vtune) + [v], list(curve.freq) + [freq])
            rows = sweep_bandwidth(p, curves, presets, pump)
        wanted = {}
        for target, band, summary in extreme_points(rows):
            added = local_points_needed(curves[band], summary["v_lock"])
            wanted[band] = sorted(set(wanted.get(band, [])) | set(added))
        if not any(wanted.values()):
            return rows, rounds
    raise fit.FitError(f"the bandwidth extremes still lack {LOCAL_POINTS} points after {REFINE_ROUNDS} rounds")


def refine_lock_point(p, curves, presets, pump, measure, target):
    """Give every band that can hold target LOCAL_POINTS points around its lock point, and judge the bandwidth there."""
    pairs = []
    for band in lock.search_bands(presets, target, p.f_ref):
        v_lock = curves[band].vtune_at(target)
        if v_lock is None:
            raise fit.FitError(f"band {band} does not reach {target / 1e9:.4f} GHz")
        pairs += [(band, v) for v in local_points_needed(curves[band], v_lock)]
    if pairs:
        log("more VCO points at the lock point of N: " + ", ".join(f"band {b} {v:.3f} V" for b, v in pairs))
        for (band, v), freq in zip(pairs, measure(pairs)):
            curve = curves[band]
            curves[band] = TuningCurve(band, list(curve.vtune) + [v], list(curve.freq) + [freq])
    return sweep_bandwidth(p, curves, presets, pump, targets=(target,))


def plan_vco():
    """Eight bands from 3.40 GHz down, Kvco 220 MHz/V, centred at 0.575 V.

    The bands lie two of the search's half steps apart, the spacing that the
    logic's search is set for.
    """
    spacing = 2 * control.HALF_STEP * control.SIXTEENTH_HZ
    curves = {}
    for band in range(8):
        centre = PLAN_TOP_BAND_HZ - band * spacing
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


def plan_sweep():
    """Flat pump currents over vctrl, for development only."""
    grid = np.array(VTUNE_ENDS)
    return {"vctrl": grid, "iup": np.full(2, PLAN["icp_up"]), "idn": np.full(2, PLAN["icp_dn"]),
            "ioff": np.full(2, -PLAN["i_offset"])}


def measure_blocks(corner, use_plan, targets=TARGETS_HZ, boundaries=False, walk=True, ends=True,
                   on_presets=None, parallel=PARALLEL):
    """Fit every block at the corner, or take the plan values when asked.

    use_plan is False, "all" or "vco" (plan tuning curves, other blocks fitted).
    The VCO's tuning curves cover the bands that the search can choose for
    targets, and with boundaries for the targets between adjacent bands too.
    ends and on_presets go to measure_vco, and parallel is the number of VCO
    points that run at once. The pump's noise waits for the lock point, see
    pump_noise_at.
    """
    if use_plan == "all":
        log("plan values stand in for every block (development run)")
        curves = plan_vco()
        presets = {band: curve.frequency(PLAN["v_preset"]) for band, curve in curves.items()}
        return {"reset": PLAN["t_reset"], "vco": curves, "presets": presets, "pump_sweep": plan_sweep(),
                "points": None,
                "filter": {"values": np.array([PLAN[k] for k in ("r1", "c1", "c2", "r3", "c3")]),
                           "fit_error": 0.0, "v_preset": PLAN["v_preset"]}}

    # Run the PFD, the filter and the pump sweep side by side
    started = time.monotonic()
    guess = [PLAN[k] for k in ("r1", "c1", "c2", "r3", "c3")]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        reset_job = pool.submit(fit.fit_reset, corner)
        filter_job = pool.submit(fit.fit_filter, corner, PLAN["v_preset"], vtune_load(corner), guess)
        sweep_job = pool.submit(fit.sweep_pump, corner, log)
        reset, filt, swept = reset_job.result(), filter_job.result(), sweep_job.result()
    log(f"pfd reset pulse {reset * 1e12:.0f} ps")
    log(f"loop filter fitted within {filt['fit_error'] * 100:.2f} %, preset {filt['v_preset']:.3f} V")
    log(f"pump swept over vctrl {swept['vctrl'][0]:.2f} to {swept['vctrl'][-1]:.2f} V")

    points = None
    if use_plan == "vco":
        log("plan tuning curves stand in for the VCO (development run)")
        curves = plan_vco()
        preset = {band: curve.frequency(filt["v_preset"]) for band, curve in curves.items()}
        if on_presets is not None:
            on_presets(preset)
    else:
        points = VcoPoints(corner, parallel, short=not ends)
        curves, preset = measure_vco(points, filt["v_preset"], TARGETS_HZ[0], TARGETS_HZ[-1], F_REF, targets,
                                     boundaries, walk, ends, on_presets)
        log(f"vco presets measured in bands {sorted(preset)}, curves in bands {sorted(curves)}")
    log(f"block simulations took {time.monotonic() - started:.0f} s")
    return {"reset": reset, "vco": curves, "presets": preset, "pump_sweep": swept, "filter": filt,
            "points": points}


def pump_noise_at(corner, vctrl, swept, use_plan):
    if use_plan == "all":
        return dict(plan_pump(), sweep=swept, noise_vctrl=vctrl)
    return fit.pump_noise(corner, vctrl, swept)


def base_params(blocks, temperature):
    r1, c1, c2, r3, c3 = blocks["filter"]["values"]
    v_preset = blocks["filter"]["v_preset"]
    pump = fit.pump_at(blocks["pump_sweep"], v_preset)
    return LoopParams(icp_up=pump["icp_up"], icp_dn=pump["icp_dn"], i_offset=pump["i_offset"],
                      t_reset=blocks["reset"], r1=r1, c1=c1, c2=c2, r3=r3, c3=c3,
                      v_preset=v_preset, v_lock=v_preset, temperature=temperature)


def lock_kvco(curve, v_lock):
    """Kvco at a lock point from the quadratic through the three nearest points.

    In a band with LOCAL_POINTS points, two of them lie within 0.05 V either
    side of the lock point. A least-squares quadratic through all five is
    pulled by the band's ends 0.25 V away and misses the slope of a cubic band
    by about 13%, while the three nearest points miss it by under 1%.
    """
    return curve.local_kvco(v_lock, 3)


def at_target(p, curves, band, target, swept=None):
    """Parameters at the lock point of a band for a VCO target.

    With the pump's DC sweep, the currents are taken at the lock point's vtune.
    """
    v_lock = curves[band].vtune_at(target)
    if v_lock is None:
        return None
    values = dict(n=target / (2 * p.f_ref), v_lock=v_lock, kvco=lock_kvco(curves[band], v_lock))
    if swept is not None:
        pump = fit.pump_at(swept, v_lock)
        values.update(icp_up=pump["icp_up"], icp_dn=pump["icp_dn"], i_offset=pump["i_offset"])
    return p.with_values(**values)


def sweep_bandwidth(p, curves, presets, swept=None, targets=TARGETS_HZ):
    """Bandwidth, peaking and margin at every band the search can choose for targets."""
    rows = []
    for target in targets:
        for band in lock.search_bands(presets, target, p.f_ref):
            q = at_target(p, curves, band, target, swept)
            if q is None:
                rows.append((target, band, None))
                continue
            summary = loop.summary(q)
            summary.update(v_lock=q.v_lock, kvco=q.kvco, icp=q.icp)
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


def cold_start_targets(presets):
    """Targets of the cold start: LOCK_TARGETS_HZ and the midpoints between adjacent bands' presets."""
    boundaries = lock.boundary_targets(presets, TARGETS_HZ[0], TARGETS_HZ[-1])
    return sorted(set(float(t) for t in LOCK_TARGETS_HZ) | set(boundaries)), boundaries


def acquisitions(p, curves, presets, targets, swept=None):
    """Acquisition of every band the search can return for each target, the worse of two start phases."""
    cases = []
    for target in targets:
        for band in lock.search_bands(presets, target, p.f_ref):
            q = at_target(p, curves, band, target, swept)
            if q is None:
                raise fit.FitError(f"band {band} has no lock point for {target / 1e9:.4f} GHz")
            worst = None
            for phase_start in (0.0, 0.5 * p.t_ref):
                index, _ = lock.acquisition(q, curves[band], p.v_preset, phase_start, LOCK_CYCLES)
                if index is None:
                    raise fit.FitError(f"no lock within {LOCK_CYCLES} cycles at "
                                       f"{target / 1e9:.4f} GHz in band {band}")
                if worst is None or index * p.t_ref > worst[0]:
                    worst = (index * p.t_ref, phase_start)
            cases.append({"target": target, "band": band, "params": q, "time": worst[0], "phase": worst[1]})
    return cases


def failing_code(name):
    """The corner's band-7 failing code, which the classc_code row holds to the vco_startup bench's walk."""
    import vco_lib

    if name not in vco_lib.FAILING_CODES:
        raise fit.FitError(f"no failing code for corner {name} in vco_lib.FAILING_CODES")
    return vco_lib.FAILING_CODES[name]


def tank_frequency(time, diff, cycles=KICK_FREQUENCY_CYCLES):
    """Frequency (Hz) over the last whole cycles of a kick run, which end at amp_ok.

    Only the cycles after the last gap count, so at least cycles of them
    must lie within 20% of the last period.
    """
    import hold_lib

    crossings = hold_lib.rising_crossings(time, diff)
    periods = np.diff(crossings)
    if periods.size == 0:
        raise fit.FitError("the kick run has no whole cycle")
    steady = np.abs(periods / periods[-1] - 1) < 0.2
    count = periods.size if steady.all() else periods.size - 1 - int(np.nonzero(~steady)[0][-1])
    if count < cycles:
        raise fit.FitError(f"the kick run ends with {count} even cycles, {cycles} needed")
    count = min(count, 4 * cycles)
    return count / float(crossings[-1] - crossings[-1 - count])


def kick_start(result, wave, temperature, inductance=None, kick=None):
    """Start from device noise to the first amp_ok, from a kick run at the start-up code.

    result is the hold bench's result and wave its columns. The growth rate
    is the result's when it has one, else read from the wave.
    """
    import hold_lib

    kick = hold_lib.STARTUP_KICK if kick is None else kick
    inductance = lock.coil_inductance(hold_lib.COIL) if inductance is None else inductance
    amp_ok = result.get("amp_ok_time")
    if amp_ok is None:
        raise fit.FitError("the kick run at the start-up code gave no amp_ok")
    time = np.asarray(wave["time"], dtype=float)
    diff = np.asarray(wave["outp"], dtype=float) - np.asarray(wave["outn"], dtype=float)
    rate = result.get("growth_rate")
    if rate is None:
        rate = hold_lib.growth_rate(time, diff)
    frequency = tank_frequency(time, diff)
    capacitance = lock.tank_capacitance(inductance, frequency)
    noise_v = lock.thermal_amplitude(capacitance, temperature)
    swing = kick / capacitance
    return {"time": lock.noise_start_time(rate, noise_v, swing, amp_ok), "rate": rate, "amp_ok": amp_ok,
            "frequency": frequency, "capacitance": capacitance, "noise_v": noise_v, "swing": swing}


def measure_noise_start(corner):
    """Kick run of band 7 at the start-up code on this corner's transistors, and the start it gives."""
    import hold_lib

    bench = hold_lib.HoldBench(str(corner.workdir / "startup"), str(corner.header), str(corner.netlist),
                               corner.vdd, slots=threading.Semaphore(1), echo=log)
    hold = hold_lib.startup_hold(control.WALK_BAND, hold_lib.PRESET_VTUNE)
    bench.prepare(codes=(hold.code,))
    result = bench.run([hold])[0]
    stem = "retry" if result.get("reltol") else "point"
    wave = hold_lib.read_wave(bench.workdir / hold.name / f"{stem}.txt")
    start = kick_start(result, wave, corner.temp + 273.15)
    start.update(cpu=bench.cpu, name=hold.name)
    return start


def plan_noise_start():
    log(f"plan value PLAN_NOISE_START_S = {PLAN_NOISE_START_S * 1e6:g} us stands in for the start from noise "
        f"(development run)")
    return {"time": PLAN_NOISE_START_S, "cpu": 0.0}


def tail_study(p, curves, presets, cases):
    """Acquisition with a wider loop, a trimmed preset or both, over the same cases.

    Each case runs from its worse start phase. A trimmed preset runs from
    both readings of the check count.
    """
    options = {}

    # Log a run that does not lock and carry it as infinite, since the study has no row to fail
    def record(option, index, case):
        if index is None:
            log(f"study: {option}: no lock within {STUDY_CYCLES} cycles at {case['target'] / 1e9:.4f} GHz "
                f"in band {case['band']}")
        time_s = math.inf if index is None else index * p.t_ref
        if option not in options or time_s > options[option][0]:
            options[option] = (time_s, case["target"], case["band"])

    trims = []
    for case in cases:
        q, curve, phase = case["params"], curves[case["band"]], case["phase"]
        wide = lock.wide_loop(q)
        for cycles in lock.WIDE_SWITCH_CYCLES:
            index, _ = lock.acquisition(wide, curve, p.v_preset, phase, STUDY_CYCLES, switch=(cycles, q))
            record(f"wider loop back after {cycles} cycles", index, case)
        index, _ = lock.acquisition(q, curve, q.v_lock, phase, STUDY_CYCLES)
        record("preset at the lock point", index, case)
        target = lock.search_target(case["target"], p.f_ref)
        for count in control.counts(presets[case["band"]], p.f_ref):
            trim = lock.preset_trim(count, target)
            trims.append((trim, q.v_lock - p.v_preset))
            index, _ = lock.acquisition(q, curve, p.v_preset + trim, phase, STUDY_CYCLES)
            record("trimmed preset", index, case)
            cycles = lock.WIDE_SWITCH_CYCLES[0]
            index, _ = lock.acquisition(wide, curve, p.v_preset + trim, phase, STUDY_CYCLES, switch=(cycles, q))
            record(f"trimmed preset and wider loop back after {cycles} cycles", index, case)
    return options, trims


def report_study(p, options, trims, total, base):
    """Log the study's figures, which are model results and no rows."""
    wide = lock.wide_loop(p)
    log(f"study (model only, no circuit changed): wider loop with the pump at {lock.WIDE_SCALE} times "
        f"({wide.icp_up * 1e6:.1f} uA up, {wide.icp_dn * 1e6:.1f} uA down) and R1 at "
        f"{wide.r1 / 1e3:.2f} kohm for {p.r1 / 1e3:.2f} kohm, back to the normal loop after a fixed count")
    log(f"study: trim from the check count at {lock.TRIM_GAIN_HZ_V / 1e6:.0f} MHz/V, a {lock.TRIM_BITS}-bit "
        f"signed DAC of {lock.TRIM_LSB_V * 1e3:.0f} mV steps "
        f"({-(1 << (lock.TRIM_BITS - 1)) * lock.TRIM_LSB_V:+.3f} to "
        f"{((1 << (lock.TRIM_BITS - 1)) - 1) * lock.TRIM_LSB_V:+.3f} V)")
    needed = max(abs(ideal) for _, ideal in trims)
    missed = max(abs(trim - ideal) for trim, ideal in trims)
    log(f"study: lock points lie up to {needed * 1e3:.0f} mV from the preset, the trimmed preset up to "
        f"{missed * 1e3:.0f} mV from them")
    log(f"study: acquisition today {base[0] * 1e6:.3f} us ({base[1] / 1e9:.4f} GHz, band {base[2]}), "
        f"cold start {total * 1e6:.3f} us")
    for option, (time_s, target, band) in options.items():
        log(f"study: {option}: acquisition {time_s * 1e6:.3f} us ({target / 1e9:.4f} GHz, band {band}), "
            f"saves {(base[0] - time_s) * 1e6:.3f} us, cold start {(total - base[0] + time_s) * 1e6:.3f} us")


def run(env, use_plan=False):
    """Model bench for one corner; returns the figures in print order."""
    return run_model(env, use_plan)[0]


def run_model(env, use_plan=False, details=None, loop_only=False):
    """Model bench for one corner.

    Returns the figures in print order and the LoopParams at the lock point
    of N, which phase_step_response and settling_response take. A dict given
    as details receives "curves", the measured TuningCurve of each band the
    search can return by band code (the preset voltage and points about its
    lock points, and 0.30 and 0.85 V in a loop_only run), "presets",
    the frequency of every measured band at the preset voltage, and
    "pump_sweep", the pump's currents over vctrl.

    loop_only skips the pump and VCO noise estimates, the MASH run and the
    cold start, and so the jitter, spur and lock time figures. It measures
    the presets of the bands that the search tries for N alone, and tuning
    curves only for the bands that can hold N, with points around its lock point, and judges the
    bandwidth at N alone. Its Kvco at N can differ slightly from a whole
    run's, which may add points there for an extreme.

    A whole run measures each band about its lock points alone, without the
    ends of vtune, engages each VCO point's filter POINT_SETTLE_LEAD after its
    settle aids end, and runs the kick run and the VCO noise estimate beside
    its VCO points, one process beside two.
    """
    corner = fit.Corner(env)
    n = target_n(env)
    log(f"corner {corner.name}, N = {n}" + (", loop figures only" if loop_only else ""))
    if loop_only:
        return model_figures(corner, n, use_plan, details, True, None)
    with ThreadPoolExecutor(max_workers=1) as background:
        try:
            return model_figures(corner, n, use_plan, details, False, background)
        finally:
            background.shutdown(cancel_futures=True)


def model_figures(corner, n, use_plan, details, loop_only, background):
    """run_model's work, with the runs that need no lock point started early on background."""
    target = 2 * n * F_REF
    started = {}
    if background is not None:
        log(f"kick run of band {control.WALK_BAND} at the start-up code for the start from noise")
        if use_plan == "all":
            started["start"] = background.submit(plan_noise_start)
        else:
            started["start"] = background.submit(measure_noise_start, corner)

    # Start the VCO noise estimate once the presets name the one band of N
    def presets_known(presets):
        bands = lock.search_bands(presets, target, F_REF)
        if len(bands) == 1 and not use_plan:
            log(f"vco noise estimate in band {bands[0]}")
            started["vco"] = (bands[0], background.submit(measure_vco_noise, corner, bands[0]))

    blocks = measure_blocks(corner, use_plan, targets=(target,) if loop_only else TARGETS_HZ,
                            boundaries=not loop_only, walk=not loop_only, ends=loop_only,
                            on_presets=None if loop_only else presets_known,
                            parallel=PARALLEL if loop_only else PARALLEL - 1)
    curves = blocks["vco"]
    presets = blocks["presets"]
    swept = blocks["pump_sweep"]
    p = base_params(blocks, corner.temp + 273.15)

    # Hold the pump for its noise at the lock point of N while more VCO points run
    band = min(lock.search_bands(presets, target, p.f_ref), key=lambda b: abs(presets[b] - target))
    v_noise = curves[band].vtune_at(target)
    if v_noise is None:
        raise fit.FitError(f"band {band} does not reach {target / 1e9:.3f} GHz")
    points = blocks["points"]

    def measure(pairs):
        if points is None:
            raise fit.FitError("plan tuning curves cannot take more points")
        return points.frequencies(pairs, parallel=PARALLEL - 1)

    if loop_only:
        pump = None
        rows, rounds = refine_lock_point(p, curves, presets, swept, measure, target), 0
    else:
        with ThreadPoolExecutor(max_workers=1) as pool:
            pump_job = pool.submit(pump_noise_at, corner, v_noise, swept, use_plan)
            rows, rounds = refine_extremes(p, curves, presets, swept, measure, BRACKET_POINTS)
            pump = pump_job.result()
        log(f"pump noise held at vctrl {v_noise:.3f} V")
    if points is not None:
        log(f"{points.count} VCO points took {points.bench.cpu:.0f} CPU-s")

    # Judge every band the search can choose
    figures = {}
    missing = [(t, b) for t, b, s in rows if s is None]
    for miss_target, miss_band in missing:
        log(f"band {miss_band} cannot lock at {miss_target / 1e9:.3f} GHz within vtune "
            f"{VTUNE_ENDS[0]} to {VTUNE_ENDS[1]} V")
    if missing:
        raise fit.FitError("a band that the search can choose has no lock point")
    figures.update(bandwidth_figures([s for _, _, s in rows]))
    log(f"bandwidth checked at {len(rows)} lock points, extremes refined in {rounds} rounds")
    for extreme_target, extreme_band, worst in extreme_points(rows):
        curve = curves[extreme_band]
        log(f"{worst['bw_mhz']:.3f} MHz at {extreme_target / 1e9:.3f} GHz in band {extreme_band}, "
            f"vtune {worst['v_lock']:.3f} V, Icp {worst['icp'] * 1e6:.2f} uA, Kvco {worst['kvco'] / 1e6:.1f} MHz/V "
            f"from the nearest three of {curve.vtune.size} points (a fit through all of them gives "
            f"{float(curve.kvco(worst['v_lock'])) / 1e6:.1f})")

    # Take the lock point of N, worst margin if two bands can hold it
    bands = lock.search_bands(presets, target, p.f_ref)
    lock_points = {b: at_target(p, curves, b, target, swept) for b in bands}
    if any(q is None for q in lock_points.values()):
        raise fit.FitError(f"a band the search can return has no lock point at {target / 1e9:.3f} GHz")
    band = min(lock_points, key=lambda b: loop.summary(lock_points[b])["phase_margin_deg"])
    nominal = lock_points[band]
    summary = loop.summary(nominal)
    figures["crossover_mhz"] = summary["crossover_mhz"]
    figures["phase_margin_deg"] = summary["phase_margin_deg"]
    figures["bw_nominal_mhz"] = summary["bw_mhz"]

    if not loop_only:
        figures.update(noise_and_lock(corner, use_plan, band, nominal, pump, p, curves, presets, swept, started))

    # Report the fitted parameters
    r1, c1, c2, r3, c3 = blocks["filter"]["values"]
    figures.update({
        "fit_icp_up_ua": nominal.icp_up * 1e6,
        "fit_icp_dn_ua": nominal.icp_dn * 1e6,
        "fit_offset_pct": nominal.i_offset / (0.5 * (nominal.icp_up + nominal.icp_dn)) * 100,
        "fit_mismatch_pct": (nominal.icp_up - nominal.icp_dn) / (0.5 * (nominal.icp_up + nominal.icp_dn)) * 100,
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
        "fit_vco_points": float(points.count if points is not None else 0),
        "fit_extreme_rounds": float(rounds),
    })
    for name, value in figures.items():
        if not np.isfinite(value):
            raise fit.FitError(f"{name} is not finite")
    if details is not None:
        details.update(curves=curves, presets=presets, pump_sweep=swept)
    return figures, nominal


def early_estimate(started, band):
    """The VCO noise estimate begun before the lock point of N was known, when it ran in band."""
    early_band, job = started.get("vco", (None, None))
    return job if job is not None and early_band == band else None


def noise_and_lock(corner, use_plan, band, nominal, pump, p, curves, presets, swept, started=None):
    """Jitter, fractional spur and cold start figures.

    The VCO noise estimate runs in ngspice beside the MASH run and the cold
    start, which are Python. started holds the kick run's future and the
    band and future of a VCO noise estimate begun earlier, which is taken
    when its band is the band of N.
    """
    figures = {}
    started = started or {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        early_job = early_estimate(started, band)
        if use_plan:
            vco_job = pool.submit(plan_vco_noise)
        elif early_job is not None:
            vco_job = early_job
        else:
            log(f"vco noise estimate in band {band}")
            vco_job = pool.submit(measure_vco_noise, corner, band)
        if "start" in started:
            start_job = started["start"]
        elif use_plan == "all":
            start_job = pool.submit(plan_noise_start)
        else:
            log(f"kick run of band {control.WALK_BAND} at the start-up code for the start from noise")
            start_job = pool.submit(measure_noise_start, corner)

        log("mash run in lock with the measured offset and mismatch")
        phase, _ = mash_run(nominal, SPUR_CYCLES)
        mash_jitter = noise.jitter_from_phase(phase, nominal.f_ref, nominal.f_vco)
        lines = noise.spurs(phase, nominal.f_ref)

        # Acquire at every band the search can return, and size the cuts of the tail
        targets, boundaries = cold_start_targets(presets)
        log(f"cold start at {len(targets)} targets, {len(boundaries)} of them midway between adjacent bands ("
            + ", ".join(f"{t / 1e9:.4f}" for t in boundaries) + " GHz)")
        started = time.thread_time()
        cases = acquisitions(p, curves, presets, targets, swept)
        acquisition_cpu = time.thread_time() - started
        for target in targets:
            log(f"band search at {target / 1e9:.4f} GHz returns band "
                + " or ".join(str(case["band"]) for case in cases if case["target"] == target))
        started = time.thread_time()
        options, trims = tail_study(p, curves, presets, cases)
        study_cpu = time.thread_time() - started
        vco_open, vco_1mhz = vco_job.result()
        start = start_job.result()

    # Add up the noise through the loop
    figures["vco_pn_1mhz_dbc"] = vco_1mhz
    linear, densities = jitter_budget(nominal, pump, vco_open)
    log(f"allowance DIVIDER_ALLOWANCE_PS = {DIVIDER_ALLOWANCE_PS} ps for the dividers, PFD and buffers, "
        f"not simulated")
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
    if not lines:
        raise fit.FitError("no spectral peak found in the mash run")
    frequency, level, floor = lines[0]
    figures["frac_spur_dbc"] = level
    figures["frac_spur_mhz"] = frequency / 1e6
    figures["frac_spur_above_floor_db"] = level - floor

    # Time the cold start
    if "rate" in start:
        log(f"start from noise, an estimate: kick run {start['name']} reached amp_ok after "
            f"{start['amp_ok'] * 1e9:.1f} ns, growth {start['rate'] / 1e9:.3f} e-folds a ns, tank at "
            f"{start['frequency'] / 1e9:.4f} GHz, so {start['capacitance'] * 1e12:.3f} pF with the coil's "
            f"{lock.coil_inductance(fit.ROOT / 'spice' / 'coil.spice') * 1e9:.2f} nH, noise "
            f"{start['noise_v'] * 1e6:.1f} uV at {corner.temp:g} C, kick swing {start['swing'] * 1e3:.1f} mV: "
            f"{start['time'] * 1e9:.1f} ns, {start['cpu']:.0f} CPU-s of ngspice")
    failing = failing_code(corner.name)
    steps = lock.sequence_times(failing, start["time"], p.f_ref)
    worst = max(cases, key=lambda case: case["time"])
    steps["acquisition"] = (worst["time"], f"model, worst of {len(cases)} bands and targets at "
                                           f"{worst['target'] / 1e9:.4f} GHz in band {worst['band']}, "
                                           f"{acquisition_cpu:.0f} CPU-s")
    total = sum(value for value, _ in steps.values())
    for name, (value, source) in steps.items():
        log(f"lock_{name}_us {value * 1e6:.3f}: {source}")
    figures["lock_time_us"] = total * 1e6
    for name, (value, _) in steps.items():
        figures[f"lock_{name}_us"] = value * 1e6
    figures["lock_worst_ghz"] = worst["target"] / 1e9
    report_study(p, options, trims, total, (worst["time"], worst["target"], worst["band"]))
    log(f"study took {study_cpu:.0f} CPU-s")
    return figures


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
