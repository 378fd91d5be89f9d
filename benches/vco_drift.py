#!/usr/bin/env python3
"""VCO drift across temperature and supply"""

import os
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import hold_lib  # noqa: E402
import vco_startup  # noqa: E402
from hold_lib import STARTUP_CODE, T_BUILD, T_JUDGE  # noqa: E402
from vco_lib import MeasureError  # noqa: E402

# drift ends in °C and V
ENDS = {"cold": (-40.0, 1.26), "hot": (125.0, 1.14)}
STEPS = 3
DRIFT_CORNERS = ("tt",)
VTUNES = (0.30, 0.575, 0.85)

EDGE_STOP = T_BUILD + vco_startup.EDGE_SETTLE + vco_startup.EDGE_WINDOW


def step_points(start, stop, steps=STEPS):
    """(temperature, vdd) of each step from start to stop, ends included."""
    if steps < 2:
        raise MeasureError("two steps or more are needed")
    return [(start[0] + (stop[0] - start[0]) * k / (steps - 1), start[1] + (stop[1] - start[1]) * k / (steps - 1))
            for k in range(steps)]


def margin_needed(failing_calibrated, failing_other):
    """Least margin above the calibration end's failing code that holds at the other end."""
    return max(1, failing_other - failing_calibrated + 1)


def vtune_span(values):
    """Lowest and highest lock-point vtune over the steps."""
    values = [float(value) for value in values]
    if not values or not np.all(np.isfinite(values)):
        raise MeasureError("no finite lock-point vtune")
    return min(values), max(values)


class Drift:
    """Memoized hold runs at any temperature and supply of one corner."""

    def __init__(self, workdir, header_text, netlist):
        self.workdir = Path(workdir)
        self.header_text = header_text
        self.netlist = Path(netlist)
        self.lock = threading.Lock()
        self.pending = {}

    def header(self, point):
        path = self.workdir / f"header_t{point[0]:g}_v{point[1]:g}.spice"
        with self.lock:
            if not path.exists():
                path.write_text(hold_lib.rewrite_header(self.header_text, *point))
        return path

    def run(self, point, band, code, vtune, stop):
        """Wave of one hold run from the start-up code to code, run once per key."""
        key = (point, band, code, vtune, stop)
        with self.lock:
            if key not in self.pending:
                self.pending[key] = (threading.Lock(), [])
            entry_lock, result = self.pending[key]
        with entry_lock:
            if not result:
                name = f"t{point[0]:g}_v{point[1]:g}_b{band}_c{code}_vt{vtune:g}_{stop * 1e9:.0f}ns"
                result.append(hold_lib.hold_run(self.workdir / name, self.header(point), self.netlist, point[1],
                                                band, [(0.0, STARTUP_CODE), (T_BUILD, code)], stop, vtune))
        return result[0]

    def edges(self, point, band, code):
        freqs = []
        for vtune in vco_startup.EDGE_VTUNES:
            wave = self.run(point, band, code, vtune, EDGE_STOP)
            freqs.append(hold_lib.window_figures(wave, EDGE_STOP - vco_startup.EDGE_WINDOW, EDGE_STOP,
                                                 vco_startup.EDGE_CYCLES)["freq"])
        return min(freqs), max(freqs)

    def failing(self, point, band):
        def run(code, settle):
            return self.run(point, band, code, hold_lib.PRESET_VTUNE, T_BUILD + settle + T_JUDGE)

        def judge(code):
            verdict, reason = hold_lib.judge_code(run, point[1], code)
            print(f"vco_drift: {point[0]:g} °C {point[1]:g} V band {band} code {code} "
                  f"{'holds' if verdict else 'fails'}, {reason}", flush=True)
            return verdict

        try:
            return hold_lib.failing_code(judge, STARTUP_CODE - 1, vco_startup.FLOOR_CODE)
        except hold_lib.UnsettledError:
            raise
        except MeasureError as error:
            # Read a band in which no code below the start-up code holds as failing
            # at code 13, so that the margin it needs shows in the figures.
            print(f"vco_drift: {point[0]:g} °C {point[1]:g} V band {band}: {error}", flush=True)
            return STARTUP_CODE - 1

    def step(self, point, band, code, target):
        """Held verdict and lock-point vtune of one step."""
        freqs = []
        lost = False
        for vtune in VTUNES:
            if vtune == hold_lib.PRESET_VTUNE:
                # judge the code, settling longer while it drifts
                for settle in hold_lib.SETTLES:
                    stop = T_BUILD + settle + T_JUDGE
                    wave = self.run(point, band, code, vtune, stop)
                    try:
                        verdict, _ = hold_lib.judge(wave, stop - T_JUDGE, stop, point[1])
                    except hold_lib.UnsettledError:
                        if settle == hold_lib.SETTLES[-1]:
                            raise
                        verdict = "drifting"
                    if verdict != "drifting":
                        break
                lost = lost or verdict != "held"
                start = stop - T_JUDGE
            else:
                stop = EDGE_STOP
                wave = self.run(point, band, code, vtune, stop)
                start = stop - vco_startup.EDGE_WINDOW
            inside = wave["time"] >= start
            if np.any(wave["amp_ok"][inside] < point[1] / 2):
                lost = True
            try:
                freqs.append(hold_lib.window_figures(wave, start, stop, vco_startup.EDGE_CYCLES)["freq"])
            except MeasureError:
                freqs.append(np.nan)
                lost = True
        vtune = np.nan if lost else hold_lib.interpolate_vtune(VTUNES, freqs, target)
        return {"lost": lost, "vtune": vtune, "freqs": freqs}


def main():
    started = time.time()
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"vco_drift: {error.args[0]} is not set", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "tt")

    # Run the typical corner only inside sign-off
    # One corner costs about 60 CPU-minutes, so ss and ff would take the whole sign-off
    # past its time. Set JIAFRAC_DRIFT_ALL_CORNERS=1 to run them by hand.
    if corner not in DRIFT_CORNERS and not os.environ.get("JIAFRAC_DRIFT_ALL_CORNERS"):
        print(f"vco_drift: not run at {corner}, which sign-off leaves out for CPU time "
              "(JIAFRAC_DRIFT_ALL_CORNERS=1 runs it)", file=sys.stderr)
        return 1

    try:
        for path in (header, netlist, hold_lib.COIL):
            if not path.is_file():
                raise MeasureError(f"{path} does not exist")
        workdir.mkdir(parents=True, exist_ok=True)
        drift = Drift(workdir, header.read_text(), netlist)
        guess = vco_startup.guess_code(corner)
        print(f"vco_drift: corner {corner}, ends {ENDS}, {STEPS} steps, margin {vco_startup.CLASSC_MARGIN}",
              flush=True)

        with ThreadPoolExecutor(max_workers=4) as pool:
            # calibrate at each end
            def calibrate(end, target):
                point = ENDS[end]
                band = vco_startup.find_band(target, lambda b: drift.edges(point, b, guess),
                                             vco_startup.FIRST_BANDS[target])
                failing = drift.failing(point, band)
                return band, failing

            keys = [(end, target) for end in ENDS for target in hold_lib.TARGETS_HZ]
            calibrated = dict(zip(keys, pool.map(lambda key: calibrate(*key), keys)))

            # cross to the other end
            crossings = []
            for (end, target), (band, failing) in calibrated.items():
                other = "hot" if end == "cold" else "cold"
                code = vco_startup.classc_of(failing)
                for point in step_points(ENDS[end], ENDS[other]):
                    crossings.append((end, other, target, band, failing, code, point))
            steps = list(pool.map(lambda item: drift.step(item[6], item[3], item[5], item[2]), crossings))

            # search the other end
            others = list(pool.map(lambda item: drift.failing(ENDS[item[1]], item[3]),
                                   [item for item in crossings if item[6] == ENDS[item[1]]]))
    except (MeasureError, OSError, ValueError) as error:
        print(f"vco_drift: failed, {error}", file=sys.stderr)
        return 1

    # print each step
    for (end, other, target, band, failing, code, point), result in zip(crossings, steps):
        freqs = " ".join(f"{freq / 1e9:.4f}" for freq in result["freqs"])
        print(f"vco_drift: from {end} at {target / 1e9:.2f} GHz, band {band} code {code}, "
              f"{point[0]:g} °C {point[1]:g} V: {'lost' if result['lost'] else 'held'}, "
              f"vtune {result['vtune']:.3f} V, GHz {freqs}", flush=True)

    # print figures
    ends = [item for item in crossings if item[6] == ENDS[item[1]]]
    margins = [margin_needed(item[4], failing_other) for item, failing_other in zip(ends, others)]
    for (end, target), (band, failing) in calibrated.items():
        label = f"{end}_{target / 1e9:.2f}".replace(".", "p")
        print(f"band_{label} = {band}")
        print(f"failing_code_{label} = {failing}")
        print(f"classc_code_{label} = {vco_startup.classc_of(failing)}")
    for item, failing_other in zip(ends, others):
        label = f"{item[0]}_{item[2] / 1e9:.2f}".replace(".", "p")
        print(f"failing_code_other_end_{label} = {failing_other}")
    vtunes = [result["vtune"] for result in steps if not result["lost"]]
    lost = sum(result["lost"] for result in steps)
    if vtunes:
        low, high = vtune_span(vtunes)
        print(f"drift_vtune_min_v = {low:.4f}")
        print(f"drift_vtune_max_v = {high:.4f}")
    print(f"drift_amp_lost = {lost}")
    print(f"margin_needed_codes = {max(margins)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"wall_seconds = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
