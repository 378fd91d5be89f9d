#!/usr/bin/env python3
"""VCO start-up and class-C hold"""

import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import hold_lib  # noqa: E402
import vco_lib  # noqa: E402
from hold_lib import STARTUP_CODE, T_BUILD, T_HOLD, T_JUDGE, T_SETTLE  # noqa: E402
from vco_lib import MeasureError  # noqa: E402

# Margin above the failing code, sized from the vco_drift bench
CLASSC_MARGIN = 3
FLOOR_CODE = 0

# first band tried for each target
FIRST_BANDS = {3.20e9: 4, 3.36e9: 1}
EDGE_VTUNES = (0.30, 0.85)
EDGE_WINDOW = 4e-9
EDGE_SETTLE = 50e-9
EDGE_CYCLES = 10

STEP_TIME = T_BUILD + T_HOLD
FINAL_STOP = STEP_TIME + hold_lib.T_SETTLE_LONG + T_HOLD


class Setup:
    """Corner files and supply of one bench run."""

    def __init__(self, workdir, header, netlist, vdd, corner):
        self.workdir = Path(workdir)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = vdd
        self.corner = corner

    def run(self, name, band, schedule, stop, vtune=hold_lib.PRESET_VTUNE):
        return hold_lib.hold_run(self.workdir / name, self.header, self.netlist, self.vdd, band,
                                 schedule, stop, vtune)


def guess_code(corner):
    """Class-C code of the tuning bench, used only to find the bands."""
    try:
        return vco_lib.classc_code(corner)
    except (AttributeError, MeasureError):
        return vco_lib.CLASS_C_CODE


def classc_of(failing):
    """Class-C code from the failing code, or the floor when none failed."""
    if failing < FLOOR_CODE:
        return FLOOR_CODE
    code = failing + CLASSC_MARGIN
    if code >= STARTUP_CODE:
        raise MeasureError(f"failing code {failing} plus margin {CLASSC_MARGIN} reaches the start-up code")
    return code


def worst(values):
    """Smallest of the per-band figures, which is the worse for both rows."""
    values = [float(value) for value in values]
    if not values or not np.all(np.isfinite(values)):
        raise MeasureError("no finite figure to take the worst of")
    return min(values)


def current_cut_pct(startup_current, classc_current):
    """Core current saved by the class-C step, in % of the start-up current."""
    if not (np.isfinite(startup_current) and np.isfinite(classc_current)):
        raise MeasureError("a current is not finite")
    if startup_current <= 0 or classc_current <= 0:
        raise MeasureError("core currents must be positive")
    return 100.0 * (startup_current - classc_current) / startup_current


def find_band(target, edges_of, start=4, bands=range(8)):
    """First band from start that holds target, moving one band at a time.

    A higher band code switches in more capacitance, so it runs lower.
    """
    band = start
    seen = set()
    while band in bands and band not in seen:
        seen.add(band)
        low, high = edges_of(band)
        if not low < high:
            raise MeasureError(f"band {band} has no tuning range")
        if low <= target <= high:
            return band
        band = band + 1 if low > target else band - 1
    raise MeasureError(f"no band holds {target / 1e9:.3f} GHz")


def nearest_band(target, edges):
    """Band whose tuning range lies nearest target, from the edges measured so far."""
    if not edges:
        raise MeasureError("no band measured")
    return min(edges, key=lambda band: max(edges[band][0] - target, target - edges[band][1], 0.0))


# Runs

def band_edges(setup, band, code):
    """Lowest and highest class-C frequency of a band over the vtune range."""
    # Read the edges once the gates have settled at the class-C code. Read 8 ns after
    # the step, the pair still carried the start-up bias and every band ran 3 to 4% low.
    stop = T_BUILD + EDGE_SETTLE + EDGE_WINDOW
    schedule = [(0.0, STARTUP_CODE), (T_BUILD, code)]

    def one(vtune):
        wave = setup.run(f"edge_band{band}_v{vtune:g}", band, schedule, stop, vtune)
        return hold_lib.window_figures(wave, stop - EDGE_WINDOW, stop, EDGE_CYCLES)["freq"]

    with ThreadPoolExecutor(max_workers=len(EDGE_VTUNES)) as pool:
        freqs = list(pool.map(one, EDGE_VTUNES))
    print(f"vco_startup: band {band} spans {min(freqs) / 1e9:.4f} to {max(freqs) / 1e9:.4f} GHz "
          f"at code {code}", flush=True)
    return min(freqs), max(freqs)


def search_band(setup, band):
    """Failing code of one band from hold runs of single codes."""
    verdicts = {}

    def run(code, settle):
        return setup.run(f"hold_band{band}_code{code}_settle{settle * 1e9:.0f}", band,
                         [(0.0, STARTUP_CODE), (T_BUILD, code)], T_BUILD + settle + T_JUDGE)

    def judge(code):
        verdict, reason = hold_lib.judge_code(run, setup.vdd, code)
        verdicts[code] = verdict
        print(f"vco_startup: band {band} code {code} {'holds' if verdict else 'fails'}, {reason}", flush=True)
        return verdict

    failing = hold_lib.failing_code(judge, STARTUP_CODE - 1, FLOOR_CODE)
    return failing, verdicts


def final_band(setup, band, classc):
    """Start-up code and class-C code, each held T_HOLD, on one band."""
    wave = setup.run(f"final_band{band}", band, [(0.0, STARTUP_CODE), (STEP_TIME, classc)], FINAL_STOP)
    startup_held, startup_reason = hold_lib.held(wave, STEP_TIME - T_JUDGE, STEP_TIME, setup.vdd)
    if not startup_held:
        raise MeasureError(f"band {band} does not hold the start-up code, {startup_reason}")
    classc_held, classc_reason = hold_lib.held(wave, FINAL_STOP - T_JUDGE, FINAL_STOP, setup.vdd)
    print(f"vco_startup: band {band} class-C code {classc} {'holds' if classc_held else 'fails'}, "
          f"{classc_reason}", flush=True)
    startup = hold_lib.window_figures(wave, STEP_TIME - T_HOLD + T_SETTLE, STEP_TIME)
    if classc_held:
        classc = hold_lib.window_figures(wave, FINAL_STOP - T_HOLD + T_SETTLE, FINAL_STOP)
    else:
        classc = {"current": hold_lib.mean_over(wave["time"], wave["itank"] + wave["icore"],
                                                FINAL_STOP - T_JUDGE, FINAL_STOP),
                  "amplitude": 0.0, "freq": float("nan")}
    return {"startup": startup, "classc": classc, "held": classc_held}


def main():
    started = time.time()
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"vco_startup: {error.args[0]} is not set", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "tt")

    try:
        for path in (header, netlist, hold_lib.COIL):
            if not path.is_file():
                raise MeasureError(f"{path} does not exist")
        vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else vco_lib.header_vdd(header)
        workdir.mkdir(parents=True, exist_ok=True)
        setup = Setup(workdir, header, netlist, vdd, corner)
        print(f"vco_startup: corner {corner}, vdd {vdd} V, start-up code {STARTUP_CODE}, "
              f"margin {CLASSC_MARGIN}", flush=True)

        with ThreadPoolExecutor(max_workers=2) as pool:
            # find the bands that hold the targets
            edges = {}
            guess = guess_code(corner)

            def edges_of(band):
                if band not in edges:
                    edges[band] = band_edges(setup, band, guess)
                return edges[band]

            def choose(target):
                try:
                    return find_band(target, edges_of, FIRST_BANDS[target])
                except MeasureError as error:
                    # Go on in the nearest band, so that the class-C figures still
                    # come out. The range itself is the vco bench's row.
                    band = nearest_band(target, edges)
                    print(f"vco_startup: {error}, going on in band {band}", flush=True)
                    missed.append(target)
                    return band

            missed = []
            bands = dict(zip(hold_lib.TARGETS_HZ, pool.map(choose, hold_lib.TARGETS_HZ)))
            for target, band in bands.items():
                print(f"vco_startup: {target / 1e9:.2f} GHz in band {band}", flush=True)

            # search and hold each band
            def band_task(band):
                failing, _ = search_band(setup, band)
                classc = classc_of(failing)
                return failing, classc, final_band(setup, band, classc)

            results = dict(zip(sorted(set(bands.values())),
                               pool.map(band_task, sorted(set(bands.values())))))
    except (MeasureError, OSError, ValueError) as error:
        print(f"vco_startup: failed, {error}", file=sys.stderr)
        return 1

    # print figures
    cuts = []
    for band, (failing, classc, result) in results.items():
        cut = current_cut_pct(result["startup"]["current"], result["classc"]["current"])
        cuts.append(cut)
        print(f"failing_code_band{band} = {failing}")
        print(f"classc_code_band{band} = {classc}")
        print(f"startup_ma_band{band} = {1e3 * result['startup']['current']:.4f}")
        print(f"classc_ma_band{band} = {1e3 * result['classc']['current']:.4f}")
        print(f"startup_amplitude_v_band{band} = {result['startup']['amplitude']:.4f}")
        print(f"classc_amplitude_v_band{band} = {result['classc']['amplitude']:.4f}")
        print(f"current_cut_pct_band{band} = {cut:.3f}")
    print(f"targets_missed = {len(missed)}")
    print(f"current_cut_pct = {worst(cuts):.3f}")
    print(f"amplitude_diff_v = {worst(result['classc']['amplitude'] for _, _, result in results.values()):.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"wall_seconds = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
