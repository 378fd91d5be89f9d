"""VCO tuning bench"""

import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vco_lib  # noqa: E402
from vco_lib import MeasureError  # noqa: E402

NEEDED_CELLS = ("vco_core", "gate_bias", "div2", "peak_det", "bias")
LOCK_RANGE = (3.20e9, 3.36e9)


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
    for key, suffix in (("stress", ""), ("bulk", "_bulk")):
        for oxide in ("thin", "thick"):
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


def report_points(runs, label):
    for band, points in sorted(runs.items()):
        for point in points:
            freq = "no oscillation" if np.isnan(point["freq"]) else f"{point['freq'] / 1e9:.4f} GHz"
            print(f"vco: {label} band {band} vtune {point['vtune']} V (read {point['vtune_read']:.4f}): {freq}, "
                  f"drift {point['drift_ppm']:.0f} ppm, "
                  f"{point['amplitude_first']:.3f} then {point['amplitude']:.3f} V, "
                  f"{point['power'] * 1e3:.2f} mW, {point['state']}")


def main():
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"vco: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        require_cells(netlist)
        vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else vco_lib.header_vdd(header)
        code = vco_lib.classc_code()
        print(f"vco: {len(vco_lib.BANDS)} bands, vtune {vco_lib.VTUNES}, class-C code {code}, "
              f"start-up code {vco_lib.STARTUP_CODE}, vdd {vdd} V", flush=True)
        results = vco_lib.sweep(workdir, header, netlist, code=code, vdd=vdd, startup=True)
        classc = {band: results[band] for band in vco_lib.BANDS}
        report_points(classc, "class C")
        report_points(results["startup"], "start-up")
        values, lines = stress_figures(classc, results["startup"])
    except (MeasureError, OSError) as error:
        print(f"vco: failed, {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"vco: {results['cpu_seconds'] / 60:.1f} CPU-minutes, {results['wall_seconds'] / 60:.1f} minutes wall")

    # print the stress figures even when the range cannot be read
    status = 0
    try:
        values.update(figures(classc, vco_lib.VTUNES))
    except MeasureError as error:
        print(f"vco: failed, {error}", file=sys.stderr)
        status = 1

    # keep the table for the datasheet plot
    table = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "code": code,
        "vtunes": list(vco_lib.VTUNES),
        "bands": {str(band): [point["freq"] if point["held"] else None for point in points]
                  for band, points in classc.items()},
        "amplitudes": {str(band): [point["amplitude"] for point in points] for band, points in classc.items()},
        "states": {str(band): [point["state"] for point in points] for band, points in classc.items()},
    }
    with open(os.path.join(workdir, "vco_tuning.json"), "w") as f:
        json.dump(table, f, indent=1)

    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
