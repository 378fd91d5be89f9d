"""VCO tuning bench"""

import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vco_lib  # noqa: E402
from vco_lib import MeasureError  # noqa: E402

NEEDED_CELLS = ("vco_core", "gate_bias", "div2", "peak_det")
LOCK_RANGE = (3.20e9, 3.36e9)


def require_cells(netlist):
    with open(netlist) as f:
        text = f.read().lower()
    missing = [cell for cell in NEEDED_CELLS if f".subckt {cell} " not in text]
    if missing:
        raise MeasureError(f"netlist lacks {', '.join(missing)}")


def figures(results, vtunes):
    """Bench figures from the sweep, counting only points that hold class C."""
    bands = sorted(results)
    live = {band: [point["amplitude"] >= vco_lib.AMPLITUDE_FLOOR for point in results[band]] for band in bands}
    dead = sum(flags.count(False) for flags in live.values())

    # band edges and slopes from live points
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
            if freqs[segment + 1] >= LOCK_RANGE[0] and freqs[segment] <= LOCK_RANGE[1]:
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
        "vgd_peak_v": max(point["vgd_peak"] for point in live_points),
        "vds_peak_v": max(point["vds_peak"] for point in live_points),
        "dead_points": dead,
    }
    if lock_slopes:
        values["kvco_lock_min_mhz_v"] = min(lock_slopes) / 1e6
        values["kvco_lock_max_mhz_v"] = max(lock_slopes) / 1e6
    return values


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
        print(f"vco: {len(vco_lib.BANDS)} bands, vtune {vco_lib.VTUNES}, ladder code {vco_lib.CLASS_C_CODE}, "
              f"vdd {vdd} V")
        results = vco_lib.sweep(workdir, header, netlist, vdd=vdd)
        values = figures(results, vco_lib.VTUNES)
    except (MeasureError, OSError) as error:
        print(f"vco: failed, {error}", file=sys.stderr)
        return 1

    # keep the table for the datasheet plot
    table = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "vtunes": list(vco_lib.VTUNES),
        "bands": {str(band): [point["freq"] for point in points] for band, points in results.items()},
        "amplitudes": {str(band): [point["amplitude"] for point in points] for band, points in results.items()},
    }
    with open(os.path.join(workdir, "vco_tuning.json"), "w") as f:
        json.dump(table, f, indent=1)

    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
