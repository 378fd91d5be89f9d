#!/usr/bin/env python3
"""VCO drift across temperature and supply"""

import argparse
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner  # noqa: E402
import hold_lib  # noqa: E402
import startup_walk  # noqa: E402
import vco_startup  # noqa: E402
from corner import MeasureError, print_figure  # noqa: E402
from hold_lib import PRESET_VTUNE, STARTUP_CODE, TARGETS_HZ  # noqa: E402
from model import control  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "doc" / "sweeps"

# drift ends in °C and V
ENDS = {"cold": (-40.0, 1.26), "hot": (125.0, 1.14)}

# walks at both ends of temperature at one supply, which split the failing
# code's move into its temperature and supply parts
# Each starts from the failing code of the end at its own temperature, so it
# runs once that end's walk is done.
SPLIT = {"cold_1v2": (-40.0, 1.2), "hot_1v2": (125.0, 1.2)}
SCAN_STEPS = 3
LOCK_VTUNES = (0.30, PRESET_VTUNE, 0.85)

# end whose walk runs again with the floor one code above its failing code,
# the part that the floor rule must keep from losing amp_ok at the other end
FLOOR_END = "cold"

# first probes of the walks
# A known failing code is moved with the supply only. In the CI run on f64eefb
# (tt, ss, ff) the failing code moved by 0 or 1 code between each end and
# 1.2 V, and by 2 codes from the cold end to the hot end. At 15 codes a volt
# every first probe of that run would have been within one code of the answer.
GUESS_CODES_PER_V = 15


def other_end(end):
    return "hot" if end == "cold" else "cold"


def guiding_end(point):
    """End at the temperature of a split point, whose failing code starts the split's walk."""
    found = [end for end, (temp, _) in ENDS.items() if temp == point[0]]
    if len(found) != 1:
        raise MeasureError(f"no end at {point[0]:g} C to start the walk at {point[0]:g} C, {point[1]:g} V")
    return found[0]


def step_points(start, stop, steps=SCAN_STEPS):
    """(temperature, vdd) of each step from start to stop, ends included."""
    if steps < 2:
        raise MeasureError("two steps or more are needed")
    return [(start[0] + (stop[0] - start[0]) * k / (steps - 1), start[1] + (stop[1] - start[1]) * k / (steps - 1))
            for k in range(steps)]


def margin_needed(failing, lowest_held):
    """Margin above the calibration end's failing code that reaches the lowest code held at the other end."""
    if lowest_held <= failing:
        raise MeasureError(f"code {lowest_held} held at the other end is not above the failing code {failing}")
    return lowest_held - failing


def lowest_held(judge, known, known_held, bottom, top=STARTUP_CODE, guess=None):
    """Lowest code from bottom up that holds, from one known verdict and a guess.

    judge(codes) returns one held flag a code. The start-up code at top is
    taken as held, so top comes back when nothing below it holds.
    """
    if not bottom <= known <= top:
        raise MeasureError(f"code {known} lies outside {bottom} to {top}")
    low, high = (bottom - 1, known) if known_held else (known, top)
    if guess is not None:
        guess = min(max(guess, low + 1), high)
    return vco_startup.boundary(judge, low, high, guess)


def lock_vtune(point_at, target, vtunes=LOCK_VTUNES):
    """Lock-point vtune for target, the points read, and how many of them lost the code.

    The preset point comes first, then the end of vtune on the target's side,
    since the frequency rises with vtune. A target beyond that end is reached
    by extending the segment.
    """
    low, preset, high = vtunes
    read = {preset: point_at(preset)}
    if read[preset]["held"]:
        side = low if read[preset]["freq"] > target else high
        read[side] = point_at(side)
    lost = sum(not result["held"] for result in read.values())
    if lost or len(read) < 2:
        return float("nan"), read, lost
    volts = sorted(read)
    return hold_lib.interpolate_vtune(volts, [read[volt]["freq"] for volt in volts], target), read, 0


def vtune_span(values):
    """Lowest and highest lock-point vtune over the judged points."""
    values = [float(value) for value in values]
    if not values or not np.all(np.isfinite(values)):
        raise MeasureError("no finite lock-point vtune")
    return min(values), max(values)


class Place:
    """One temperature and supply of the corner, with its own header and hold points."""

    def __init__(self, workdir, name, header_text, netlist, point, slots, echo=print):
        folder = Path(workdir) / name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(corner.rewrite_header(header_text, *point))
        self.name = name
        self.point = point
        self.bench = hold_lib.HoldBench(folder, header, netlist, point[1], slots,
                                        echo=lambda line: echo(f"{name}: {line}"))
        self.failing = None

    def __str__(self):
        return f"{self.point[0]:g} C, {self.point[1]:g} V"

    def read(self, band, code, vtune=PRESET_VTUNE, long_run=False):
        return self.bench.run([hold_lib.engaged_hold(band, vtune, code, self.failing, long_run)])[0]

    def holds(self, band, codes):
        """Held flag of each code at the preset, run at once."""
        holds = [hold_lib.engaged_hold(band, PRESET_VTUNE, code, self.failing) for code in codes]
        return [result["held"] for result in self.bench.run(holds)]


class Drift:
    """Calibrations at each end and their crossings, in the logic's order."""

    def __init__(self, workdir, header_text, netlist, steps=2, echo=print):
        self.echo = echo
        self.slots = threading.Semaphore(hold_lib.PARALLEL)
        self.places = {}
        for end in ENDS:
            self.places[end] = Place(workdir, end, header_text, netlist, ENDS[end], self.slots, echo)
        # steps between the ends, shared by both directions
        self.middle = {}
        shared = {}
        for end in ENDS:
            for k, point in enumerate(step_points(ENDS[end], ENDS[other_end(end)], steps)[1:-1], 1):
                key = (round(point[0], 6), round(point[1], 6))
                if key not in shared:
                    name = f"step_t{key[0]:g}_v{key[1]:g}"
                    shared[key] = Place(workdir, name, header_text, netlist, key, self.slots, echo)
                self.middle[(end, k)] = shared[key]
        self.steps = steps
        self.split = {name: Place(workdir, name, header_text, netlist, point, self.slots, echo)
                      for name, point in SPLIT.items()}
        self.all_places = list(self.places.values()) + list(shared.values()) + list(self.split.values())

    def calibrate(self, end, guess, then=None):
        """Walk at the reset band, then the search and recheck for each target, at one end.

        then(end) is called between the walk and the search.
        """
        place = self.places[end]
        place.failing = vco_startup.walk(place.bench, guess(place.point[1]) if guess else None,
                                         lambda line: self.echo(f"{end}: {line}"))
        if then is not None:
            then(end)
        return self.search(end, place.failing)

    def search(self, end, failing, floor=control.FLOOR_CODE):
        place = self.places[end]
        with ThreadPoolExecutor(max_workers=len(TARGETS_HZ)) as pool:
            ends = pool.map(lambda target: vco_startup.calibrate(place.bench, target, failing,
                                                                 lambda line: self.echo(f"{end}: {line}"), floor),
                            TARGETS_HZ)
            return dict(zip(TARGETS_HZ, ends))

    def floor_case(self, end=FLOOR_END):
        """The walk again with the floor one code above the end's failing code, and its calibration.

        The walk's first probe is the floor itself, which held in the end's
        own walk, so the case adds no point unless its code differs.
        """
        place = self.places[end]
        floor = place.failing + 1

        def echo(line):
            self.echo(f"{end}, floor {floor}: {line}")

        failing = vco_startup.walk(place.bench, place.failing, echo, floor=floor)
        return {"end": end, "floor": floor, "failing": failing, "code": control.classc_code(failing, floor=floor),
                "calibrations": self.search(end, failing, floor)}

    def cross(self, end, target, band, code):
        """Lock points from the calibration end to the other, and the margin the other end needs."""
        places = [self.places[end]] + [self.middle[(end, k)] for k in range(1, self.steps - 1)]
        places.append(self.places[other_end(end)])
        steps = []
        for place in places:
            long_run = place.failing is None
            vtune, read, lost = lock_vtune(lambda volt: place.read(band, code, volt, long_run), target)
            steps.append({"place": str(place), "vtune": vtune, "lost": lost, "read": read})
            self.echo(f"{end} {target / 1e9:.2f} GHz, band {band} code {code} at {place}: "
                      + (f"{lost} points lost" if lost else f"locks at {vtune:.3f} V"))

        # margin at the other end, from the crossing's own preset point
        other = places[-1]
        failing = self.places[end].failing
        known = steps[-1]["read"][PRESET_VTUNE]["held"]
        lowest = lowest_held(lambda probes: other.holds(band, probes), code, known, max(failing + 1, 0),
                             guess=other.failing + 1)
        margin = margin_needed(failing, lowest)
        self.echo(f"{end} {target / 1e9:.2f} GHz: lowest code held at {other} in band {band} is {lowest}, "
                  f"margin needed {margin}")
        return {"steps": steps, "margin": margin, "lowest": lowest}

    def walk_split(self, name, guess):
        place = self.split[name]
        place.failing = vco_startup.walk(place.bench, guess(place.point[1]) if guess else None,
                                         lambda line: self.echo(f"{name}: {line}"))
        return place.failing

    def split_guess(self, name):
        """First probe of a split walk, from the failing code of the end at its temperature."""
        place = self.places[guiding_end(self.split[name].point)]
        if place.failing is None:
            raise MeasureError(f"the {place.name} end has no failing code to start the {name} walk")
        return walk_guess(place.failing, place.point[1])

    def run(self, guess):
        with ThreadPoolExecutor(max_workers=len(SPLIT)) as walks:
            splits = []

            # start each split walk once its end has walked
            def start_splits(end):
                for name in SPLIT:
                    if guiding_end(self.split[name].point) == end:
                        splits.append(walks.submit(self.walk_split, name, self.split_guess(name)))

            with ThreadPoolExecutor(max_workers=len(ENDS)) as pool:
                calibrations = dict(zip(ENDS, pool.map(lambda end: self.calibrate(end, guess, start_splits), ENDS)))
            floor = self.floor_case()

            # every band each search returned, each crossed once
            cases = crossing_cases(calibrations, floor)
            with ThreadPoolExecutor(max_workers=len(cases)) as pool:
                crossings = dict(zip(cases, pool.map(lambda case: self.cross(*case), cases)))

            for future in splits:
                future.result()
        return calibrations, crossings, floor

    @property
    def cpu(self):
        return sum(place.bench.cpu for place in self.all_places)


def crossing_cases(calibrations, floor=None):
    """(end, target, band, code) of every band a calibration returned, each once."""
    found = [(end, target, calibration) for end, by_target in calibrations.items()
             for target, calibration in by_target.items()]
    if floor is not None:
        found += [(floor["end"], target, calibration) for target, calibration in floor["calibrations"].items()]
    cases = []
    for end, target, calibration in found:
        if not calibration["bands"]:
            raise MeasureError(f"no band for {target / 1e9:.2f} GHz at the {end} end")
        for band in calibration["bands"]:
            case = (end, target, band, calibration["code"])
            if case not in cases:
                cases.append(case)
    return cases


def walk_guess(failing, vdd):
    """First walk probe at a supply, from the corner's failing code at its own supply."""
    if failing is None:
        return None
    return lambda supply: int(np.clip(failing + round(GUESS_CODES_PER_V * (vdd - supply)), 0, STARTUP_CODE - 1))


def summary(drift, calibrations, crossings, floor=None):
    """Figure lines of a drift run, and the lock vtunes of every judged point."""
    lines = []
    split = {name: place.failing for name, place in drift.split.items()}
    if all(value is not None for value in split.values()):
        lines += [(f"failing_code_{name}", value) for name, value in split.items()]
        lines.append(("failing_code_temperature_move", split["hot_1v2"] - split["cold_1v2"]))
    for end in ENDS:
        lines.append((f"failing_code_{end}", drift.places[end].failing))
        for target, calibration in calibrations[end].items():
            tag = f"{end}_{vco_startup.label(target)}"
            bands = calibration["bands"]
            lines += [(f"band_{tag}", bands[0])] + [(f"band_{tag}_other", band) for band in bands[1:]]
            margins = []
            for band in bands:
                crossing = crossings[(end, target, band, calibration["code"])]
                margins.append(crossing["margin"])
                name = tag if len(bands) == 1 else f"{tag}_band{band}"
                for k, step in enumerate(crossing["steps"]):
                    if step["lost"]:
                        lines.append((f"lost_{name}_step{k}", step["lost"]))
                    else:
                        lines.append((f"vtune_{name}_step{k}", round(step["vtune"], 4)))
            lines += [(f"classc_code_{tag}", calibration["code"]), (f"raises_{tag}", calibration["raises"]),
                      (f"margin_needed_{tag}", max(margins))]
            if calibration["state"] != "acquire":
                lines.append((f"state_{tag}", calibration["state"]))

    # the walk from a floor one code above the failing code, and what its part lost
    if floor is not None:
        lost = sum(step["lost"] for target, calibration in floor["calibrations"].items()
                   for band in calibration["bands"]
                   for step in crossings[(floor["end"], target, band, calibration["code"])]["steps"])
        lines += [("floor_case_floor", floor["floor"]), ("floor_case_failing_code", floor["failing"]),
                  ("floor_case_classc_code", floor["code"]), ("floor_case_lost", lost)]

    # rows over every crossing once
    vtunes = [step["vtune"] for crossing in crossings.values() for step in crossing["steps"] if not step["lost"]]
    lost = sum(step["lost"] for crossing in crossings.values() for step in crossing["steps"])
    if vtunes:
        low, high = vtune_span(vtunes)
        lines += [("drift_vtune_min_v", round(low, 4)), ("drift_vtune_max_v", round(high, 4))]
    lines += [("drift_amp_lost", lost),
              ("margin_needed_codes", max(crossing["margin"] for crossing in crossings.values()))]
    return lines


def stops(calibrations, floor=None):
    """Calibrations that ended in BAND_FAIL or NO_START, as (end, target, state)."""
    found = [(end, target, calibration) for end, by_target in calibrations.items()
             for target, calibration in by_target.items()]
    if floor is not None:
        found += [(floor["end"], target, calibration) for target, calibration in floor["calibrations"].items()]
    stopped = []
    for end, target, calibration in found:
        entry = (end, target, calibration["state"])
        if calibration["state"] != "acquire" and entry not in stopped:
            stopped.append(entry)
    return stopped


def measure():
    try:
        site = corner.Corner.from_env(bench="vco_drift")
        if not hold_lib.COIL.is_file():
            raise MeasureError(f"vco_drift: {hold_lib.COIL} does not exist")
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 2

    try:
        print(f"vco_drift: corner {site.name}, ends {ENDS}, margin {control.MARGIN}, floor {control.FLOOR_CODE}, "
              f"start-up code {STARTUP_CODE}", flush=True)
        drift = Drift(site.workdir, site.header.read_text(), site.netlist, echo=lambda line: print(line, flush=True))
        calibrations, crossings, floor = drift.run(walk_guess(vco_startup.guess_failing(site.name), site.vdd))
        lines = summary(drift, calibrations, crossings, floor)
    except (MeasureError, OSError, ValueError) as error:
        print(f"vco_drift: failed, {error}", file=sys.stderr)
        return 1
    print(f"vco_drift: {drift.cpu:.0f} CPU-s in ngspice", flush=True)
    for name, value in lines:
        print_figure(name, value)

    # a search that ends short of acquisition at a target inside the range fails the bench
    status = 0
    for end, target, state in stops(calibrations, floor):
        print(f"vco_drift: {target / 1e9:.2f} GHz at the {end} end ends in {state.upper()}", file=sys.stderr)
        status = 1
    return status


def scan(corner_name, netlist, workdir):
    """Full scan at one corner with every quasi-static step, written to doc/sweeps with failures."""
    started = time.monotonic()
    workdir = Path(workdir) / f"drift_{corner_name}"
    RESULTS.mkdir(parents=True, exist_ok=True)
    result_path = RESULTS / f"drift_{corner_name}.txt"
    lines = [f"corner = {corner_name}", f"steps = {SCAN_STEPS}", f"margin = {control.MARGIN}",
             f"startup_code = {STARTUP_CODE}", f"netlist = {netlist}"]
    status = 0
    try:
        drift = Drift(workdir, startup_walk.header_text(corner_name), netlist, SCAN_STEPS,
                      echo=lambda line: print(line, flush=True))
        vdd = startup_walk.CORNERS[corner_name][3]
        calibrations, crossings, floor = drift.run(walk_guess(vco_startup.guess_failing(corner_name), vdd))
        lines += [f"{name} = {value}" for name, value in summary(drift, calibrations, crossings, floor)]
        if stops(calibrations, floor):
            status = 1
        for (end, target, band, code), crossing in crossings.items():
            for k, step in enumerate(crossing["steps"]):
                for volt, result in sorted(step["read"].items()):
                    lines.append(f"point_{end}_{vco_startup.label(target)}_band{band}_code{code}_step{k}"
                                 f"_v{round(volt * 1000)} = {step['place']}, {hold_lib.describe(result)}")
    except (MeasureError, OSError, ValueError) as error:
        lines.append(f"failed = {error}")
        status = 1
    lines += [f"cpu_seconds = {corner.cpu_seconds():.0f}", f"wall_seconds = {time.monotonic() - started:.0f}"]
    result_path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"vco_drift: written to {result_path}", flush=True)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description="VCO drift across temperature and supply")
    parser.add_argument("--scan", action="store_true", help="full scan with every step, outside sign-off")
    parser.add_argument("--corner", default="tt", choices=sorted(startup_walk.CORNERS))
    parser.add_argument("--netlist", help="cells file with every leaf cell, for the scan")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "sweeps"))
    args = parser.parse_args(argv)
    if args.scan:
        if not args.netlist:
            parser.error("the scan needs --netlist")
        return scan(args.corner, args.netlist, args.workdir)
    started = time.monotonic()
    try:
        return measure()
    finally:
        corner.report_time("vco_drift", started)


if __name__ == "__main__":
    sys.exit(main())
