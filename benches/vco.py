"""VCO tuning bench"""

import json
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corner  # noqa: E402
import vco_lib  # noqa: E402
import vco_point  # noqa: E402
from corner import MeasureError  # noqa: E402
from hold_lib import PRESET_VTUNE  # noqa: E402
from model import control  # noqa: E402

NEEDED_CELLS = ("vco_core", "gate_bias", "div2", "peak_det", "bias")
LOCK_RANGE = (3.20e9, 3.36e9)
PARALLEL = 4


def require_cells(netlist):
    with open(netlist) as f:
        text = f.read().lower()
    missing = [cell for cell in NEEDED_CELLS if f".subckt {cell} " not in text]
    if missing:
        raise MeasureError(f"netlist lacks {', '.join(missing)}")


def worst_stress(runs, key="stress"):
    """Per oxide, the worst (volts, device, pair, band, vtune) over every level of every run."""
    worst = {}
    for band, points in runs.items():
        for point in points:
            for oxide, (value, device, pair) in point[key].items():
                if oxide not in worst or value > worst[oxide][0]:
                    worst[oxide] = (value, device, pair, band, point["vtune"])
    return worst


def stress_figures(classc, startup):
    """Stress figures over the class-C sweep and the start-up runs, with a line on each worst."""
    values = {}
    lines = []
    for key, suffix, oxides in (("stress", "", ("thin", "thick")), ("bulk", "_bulk", tuple(vco_lib.JUNCTION_PAIRS))):
        for oxide in oxides:
            worst = None
            for label, runs in (("class-C code", classc), ("start-up code", startup)):
                entry = worst_stress(runs, key).get(oxide)
                if entry is None:
                    continue
                value, device, pair, band, vtune = entry
                lines.append(f"vco: {oxide} oxide{suffix.replace('_', ' ')} worst at the {label} is "
                             f"{value:.3f} V, {device} {pair}, band {band} at vtune {vtune} V")
                worst = value if worst is None else max(worst, value)
            if worst is None:
                lines.append(f"vco: no {oxide}-oxide device on the tank")
                worst = 0.0
            values[f"stress_{oxide}{suffix}_v"] = worst
    return values, lines


def figures(results, vtunes):
    """Bench figures from the sweep, counting only points held in class C."""
    bands = sorted(results)
    live = {band: [point["held"] for point in results[band]] for band in bands}
    dead = sum(flags.count(False) for flags in live.values())

    # band edges and slopes from held points
    edges = []
    slopes = []
    lock_slopes = []
    for band in bands:
        kept = [index for index, flag in enumerate(live[band]) if flag]
        if len(kept) < 2:
            print(f"vco: band {band} holds class C at {len(kept)} points and is left out")
            continue
        volts = np.array([vtunes[index] for index in kept])
        freqs = np.array([results[band][index]["freq"] for index in kept])
        low, high = freqs.min(), freqs.max()
        edges.append((low, high))
        band_slopes = vco_lib.kvco(volts, freqs)
        slopes.extend(band_slopes)
        for segment, slope in enumerate(band_slopes):
            if max(freqs[segment], freqs[segment + 1]) >= LOCK_RANGE[0] and \
                    min(freqs[segment], freqs[segment + 1]) <= LOCK_RANGE[1]:
                lock_slopes.append(slope)
        print(f"vco: band {band} spans {low / 1e9:.4f} to {high / 1e9:.4f} GHz, "
              f"slope {min(band_slopes) / 1e6:.0f} to {max(band_slopes) / 1e6:.0f} MHz/V")
    if len(edges) < 2:
        raise MeasureError("fewer than two bands hold class C")

    low, high = vco_lib.coverage(edges)
    overlaps = vco_lib.overlaps_pct(edges)
    widths = [100 * (edge[1] - edge[0]) / (0.5 * (edge[0] + edge[1])) for edge in edges]
    live_points = [point for band in bands for point, flag in zip(results[band], live[band]) if flag]
    values = {
        "range_low_ghz": low / 1e9,
        "range_high_ghz": high / 1e9,
        "overlap_min_pct": min(overlaps),
        "band_width_min_pct": min(widths),
        "kvco_min_mhz_v": min(slopes) / 1e6,
        "kvco_max_mhz_v": max(slopes) / 1e6,
        "core_ma_max": max(point["current"] for point in live_points) * 1e3,
        "core_mw_max": max(point["power"] for point in live_points) * 1e3,
        "core_mw_min": min(point["power"] for point in live_points) * 1e3,
        "amplitude_min_v": min(point["amplitude"] for point in live_points),
        "amplitude_max_v": max(point["amplitude"] for point in live_points),
        "drift_max_ppm": max(abs(point["drift_ppm"]) for point in live_points),
        "vtune_offset_max_mv": max(abs(point["vtune_read"] - point["vtune"]) for point in live_points) * 1e3,
        "dead_points": dead,
    }
    if lock_slopes:
        values["kvco_lock_min_mhz_v"] = min(lock_slopes) / 1e6
        values["kvco_lock_max_mhz_v"] = max(lock_slopes) / 1e6
    return values


def search_figures(results, vtunes):
    """Band spacing at the preset and the search steps it sets, against the logic's."""
    preset = vtunes.index(PRESET_VTUNE)
    walk = results[control.WALK_BAND]
    for band, points in results.items():
        if not points[preset]["held"]:
            raise MeasureError(f"band {band} does not hold class C at the preset")
    if not (walk[0]["held"] and walk[-1]["held"]):
        raise MeasureError(f"band {control.WALK_BAND} does not hold class C at both ends of vtune")
    presets = {band: points[preset]["freq"] for band, points in results.items()}
    spacing, span = vco_lib.search_spacing(presets, (walk[0]["freq"], walk[-1]["freq"]))
    half_step, accept = control.search_steps(spacing / 2, span)
    for band in sorted(presets):
        print(f"vco: band {band} preset {presets[band] / 1e9:.4f} GHz")
    print(f"vco: narrowest band step {spacing / 1e6:.1f} MHz, band {control.WALK_BAND} spans {span / 1e6:.1f} MHz, "
          f"so the search's half step is at most {half_step} and its acceptance {accept} sixteenths "
          f"(the logic has {control.HALF_STEP} and {control.ACCEPT})")
    return {
        "band_step_min_mhz": spacing / 1e6,
        "walk_band_span_mhz": span / 1e6,
        "search_half_step_room": half_step - control.HALF_STEP,
        "search_accept_room": accept - control.ACCEPT,
    }


def report_points(runs, label):
    for band, points in sorted(runs.items()):
        for point in points:
            freq = "no oscillation" if np.isnan(point["freq"]) else f"{point['freq'] / 1e9:.4f} GHz"
            retried = f", reltol {point['reltol']:g}" if point.get("reltol") else ""
            print(f"vco: {label} band {band} vtune {point['vtune']} V: {freq}, "
                  f"drift {point['drift_ppm']:.0f} ppm, "
                  f"{point['amplitude_first']:.3f} then {point['amplitude']:.3f} V, "
                  f"{point['power'] * 1e3:.2f} mW, {point['state']}, {point['cpu']:.0f} CPU-s{retried}")


def by_band(points, results):
    runs = {}
    for point, result in zip(points, results):
        runs.setdefault(point.band, []).append(result)
    return runs


def main():
    started = time.monotonic()
    try:
        site = corner.Corner.from_env(bench="vco")
        require_cells(site.netlist)
        code = vco_lib.classc_code(site.name)
        print(f"vco: {len(vco_lib.BANDS)} bands, vtune {vco_lib.VTUNES}, class-C code {code}, "
              f"start-up code {vco_lib.STARTUP_CODE}, vdd {site.vdd} V, {site.temp} C", flush=True)

        # tuning points, start-up stress points and the full-deck check, all at once
        classc = [vco_point.Point(band, vtune, code) for band in vco_lib.BANDS for vtune in vco_lib.VTUNES]
        startup = [vco_point.Point(band, vtune, vco_lib.STARTUP_CODE, settle=vco_point.STRESS_SETTLE)
                   for band, vtune in vco_lib.STARTUP_POINTS]
        check = vco_point.check_point(code)
        bench = vco_point.PointBench(site.workdir, site.header, site.netlist, site.vdd, PARALLEL)
        results = bench.run(classc + startup + [check])
        classc_runs = by_band(classc, results[:len(classc)])
        startup_runs = by_band(startup, results[len(classc):-1])
        report_points(classc_runs, "class C")
        report_points(startup_runs, "start-up")
        print(f"vco: {bench.cpu:.0f} CPU-s in ngspice for {bench.simulated * 1e9:.0f} ns, "
              f"{bench.cpu / len(results):.1f} CPU-s a point", flush=True)

        # ladder equivalent against the whole gate_bias
        full = results[-1]
        equivalent = results[classc.index(vco_point.Point(check.band, check.vtune, code))]
        ppm, amplitude = vco_point.compare_full_deck(full, equivalent)
        print(f"vco: full-deck check at band {check.band}, vtune {check.vtune} V: "
              f"{full['freq'] / 1e9:.6f} GHz and {full['amplitude']:.4f} V whole, "
              f"{equivalent['freq'] / 1e9:.6f} GHz and {equivalent['amplitude']:.4f} V on the equivalent "
              f"({full['cpu']:.0f} against {equivalent['cpu']:.0f} CPU-s)")
        values, lines = stress_figures(classc_runs, startup_runs)
        values.update(full_deck_ppm=ppm, full_deck_amplitude_pct=100 * amplitude)
    except (MeasureError, OSError) as error:
        print(f"vco: failed, {error}", file=sys.stderr)
        corner.report_time("vco", started)
        return 1
    for line in lines:
        print(line)

    # print the stress figures even when the range cannot be read
    status = 0
    try:
        values.update(figures(classc_runs, vco_lib.VTUNES))
    except MeasureError as error:
        print(f"vco: failed, {error}", file=sys.stderr)
        status = 1
    try:
        values.update(search_figures(classc_runs, vco_lib.VTUNES))
    except MeasureError as error:
        print(f"vco: failed, {error}", file=sys.stderr)
        status = 1

    # keep the table for the datasheet plot
    table = {
        "corner": site.name,
        "code": code,
        "vtunes": list(vco_lib.VTUNES),
        "bands": {str(band): [point["freq"] if point["held"] else None for point in points]
                  for band, points in classc_runs.items()},
        "amplitudes": {str(band): [point["amplitude"] for point in points] for band, points in classc_runs.items()},
        "states": {str(band): [point["state"] for point in points] for band, points in classc_runs.items()},
    }
    with open(os.path.join(site.workdir, "vco_tuning.json"), "w") as f:
        json.dump(table, f, indent=1)

    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    corner.report_time("vco", started)
    return status


if __name__ == "__main__":
    sys.exit(main())
