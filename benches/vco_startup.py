#!/usr/bin/env python3
"""VCO start-up, class-C walk and band search"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner  # noqa: E402
import hold_lib  # noqa: E402
import step_lib  # noqa: E402
import vco_lib  # noqa: E402
from corner import MeasureError, print_figure  # noqa: E402
from hold_lib import PRESET_VTUNE, STARTUP_CODE, TARGETS_HZ  # noqa: E402
from model import control  # noqa: E402

# start-up cases: the band of lowest tank resistance at the bottom of vtune, band 0 at the top
STARTUP_CASES = ((7, 0.30), (0, 0.85))


class Dropped(Exception):
    """amp_ok fell while the sequencer was on band."""

    def __init__(self, band):
        super().__init__(f"amp_ok drops on band {band}")
        self.band = band


# Sequencer rules

def boundary(judge, low, high, guess=None):
    """Lowest code that holds above low, taken as failing, up to high, taken as held.

    judge(codes) returns one held flag a code and may run them at once. The
    first round tries guess and the code below it. While every code so far has
    held, or every one has failed, the next probe steps away by 1, 2, 4 codes,
    and bisection ends the search.
    """
    first_low, first_high = low, high
    probes = [] if guess is None else [code for code in (guess - 1, guess) if low < code < high]
    step = 1
    while high - low > 1:
        if not probes:
            if guess is not None and low == first_low:
                probes = [max(low + 1, high - step)]
            elif guess is not None and high == first_high:
                probes = [min(high - 1, low + step)]
            else:
                probes = [(low + high) // 2]
            step *= 2
        for code, flag in zip(probes, judge(probes)):
            if flag:
                high = min(high, code)
            else:
                low = max(low, code)
        if low >= high:
            raise MeasureError(f"code {high} holds while code {low} above it does not")
        probes = []
    return high


def walk_failing(judge, guess=None, top=STARTUP_CODE - 1, bottom=control.FLOOR_CODE):
    """Highest code from top down to bottom that does not hold, or bottom - 1 when all hold.

    The search starts at guess and the code above it. The start-up code above
    top is taken as held, since the start-up cases show it.
    """
    if top < bottom:
        raise MeasureError("empty code range")
    return boundary(judge, bottom - 1, top + 1, None if guess is None else guess + 1) - 1


def search_target(target):
    """Target of the logic's search in sixteenths of a count, for a VCO frequency in Hz."""
    if not (np.isfinite(target) and target > 0):
        raise MeasureError(f"target {target} is not a positive frequency")
    return control.target_sixteenths(target / (2 * control.F_REF))


def search_bands(target, freq_of):
    """Bands the logic's search can end at for target, and whether any of them ends in BAND_FAIL.

    The search runs as control.search_outcomes does, with each count read in
    both roundings of its window, so two bands come back where the counter's
    phase decides between them.
    """
    outcomes = control.search_outcomes(freq_of, search_target(target))
    if not outcomes:
        raise MeasureError(f"the search gave no band for {target / 1e9:.3f} GHz")
    return sorted({band for band, _ in outcomes}), any(fail for _, fail in outcomes)


def sequencer_end(code, attempt, startup=STARTUP_CODE):
    """Code and bands the sequencer ends at, from the class-C code of the walk.

    attempt(code) runs the search and the recheck and returns (bands, dropped,
    band_fail). A drop returns to the start-up code and comes down one code
    higher to search again; a drop at the start-up code stops in NO_START.
    """
    raises = 0
    while True:
        bands, dropped, band_fail = attempt(code)
        if not dropped:
            state = "band_fail" if band_fail else "acquire"
            return {"code": code, "bands": bands, "raises": raises, "state": state}
        if code >= startup:
            return {"code": code, "bands": bands, "raises": raises, "state": "no_start"}
        code += 1
        raises += 1


def startup_failures(times):
    """Start-up cases that never reached amp_ok."""
    times = list(times)
    if not times:
        raise MeasureError("no start-up case ran")
    for value in times:
        if value is not None and not (np.isfinite(value) and value > 0):
            raise MeasureError(f"start-up time {value} is not a positive time")
    return sum(value is None for value in times)


def code_error(table_code, ends):
    """Largest distance between the table's class-C code and the codes the sequencer ends at."""
    ends = list(ends)
    if not ends:
        raise MeasureError("no sequencer code")
    return max(abs(int(table_code) - int(code)) for code in ends)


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


def searchable_bands(ends):
    """Every band between the bands chosen for the ends of the lock range, which the search can choose."""
    bands = [int(band) for end in ends for band in end["bands"]]
    if not bands:
        raise MeasureError("no band was chosen")
    return list(range(min(bands), max(bands) + 1))


def band_drops(held):
    """Bands, of {band: held}, that lose the class-C code."""
    if not held:
        raise MeasureError("no band was held at the class-C code")
    return sum(not flag for flag in held.values())


def label(target):
    return f"{target / 1e9:.2f}".replace(".", "p")


# Runs

def guess_failing(name):
    """Failing code of the corner's table, where the walk starts looking."""
    return vco_lib.FAILING_CODES.get(name)


def walk(bench, guess, echo=print, floor=control.FLOOR_CODE):
    """Failing code of the walk band, from walk points bypassed as in the product's walk.

    A walk that holds down to floor gives floor - 1, as the logic counts it.
    """
    def judge(codes):
        return [result["held"] for result in
                bench.run([hold_lib.walk_hold(control.WALK_BAND, code) for code in codes])]

    failing = walk_failing(judge, guess, bottom=floor)
    echo(f"walk: band {control.WALK_BAND} fails at code {failing} above floor {floor}, "
         f"class-C code {control.classc_code(failing, floor=floor)}")
    return failing


def calibrate(bench, target, failing, echo=print, floor=control.FLOOR_CODE):
    """The sequencer from the class-C code of the walk: search, recheck and raises, for one target."""
    points = {}

    def attempt(code):
        def freq_of(band):
            if (band, code) not in points:
                result = bench.run([hold_lib.engaged_hold(band, PRESET_VTUNE, code, failing)])[0]
                points[(band, code)] = result
                echo(f"search: {target / 1e9:.2f} GHz, band {band} at code {code}: "
                     f"{result['freq'] / 1e9:.4f} GHz, {'held' if result['held'] else 'drops'}")
            result = points[(band, code)]
            if not result["held"]:
                raise Dropped(band)
            return result["freq"]

        # A drop on either rounding's path is a drop in some counter phase
        try:
            bands, band_fail = search_bands(target, freq_of)
        except Dropped as drop:
            return [drop.band], True, False
        return bands, False, band_fail

    end = sequencer_end(control.classc_code(failing, floor=floor), attempt)
    end["points"] = {band: points[(band, end["code"])] for band in end["bands"]}
    echo(f"sequencer: {target / 1e9:.2f} GHz ends at code {end['code']} on band "
         f"{' or '.join(str(band) for band in end['bands'])} after {end['raises']} raises, {end['state']}")
    return end


def measure():
    try:
        site = corner.Corner.from_env(bench="vco_startup")
        if not hold_lib.COIL.is_file():
            raise MeasureError(f"vco_startup: {hold_lib.COIL} does not exist")
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 2

    try:
        table_code = vco_lib.classc_code(site.name)
        print(f"vco_startup: corner {site.name}, vdd {site.vdd} V, {site.temp} C, start-up code {STARTUP_CODE}, "
              f"margin {control.MARGIN}, floor {control.FLOOR_CODE}, half step {control.HALF_STEP}, "
              f"acceptance {control.ACCEPT}, table class-C code {table_code}", flush=True)
        bench = hold_lib.HoldBench(site.workdir, site.header, site.netlist, site.vdd)

        with ThreadPoolExecutor(max_workers=3 + len(TARGETS_HZ)) as pool:
            # walk stepped under a running tank, and the search's band changes at the table's code
            stepped = pool.submit(step_lib.stepped_walk, bench, guess_failing(site.name))
            speculated = pool.submit(step_lib.band_changes, bench, table_code)

            # start from a small kick while the walk runs
            starts = pool.submit(bench.run, [hold_lib.startup_hold(band, vtune) for band, vtune in STARTUP_CASES])
            failing = walk(bench, guess_failing(site.name))
            code = control.classc_code(failing)

            # search and recheck for each target, then the start-up code on every band returned
            ends = dict(zip(TARGETS_HZ, pool.map(lambda target: calibrate(bench, target, failing), TARGETS_HZ)))
            bands = sorted({band for end in ends.values() for band in end["bands"]})
            startups = dict(zip(bands, bench.run([hold_lib.Hold(band, PRESET_VTUNE, STARTUP_CODE,
                                                                ends=hold_lib.WALK_ENDS[:1])
                                                  for band in bands])))

            # the walk's code on every band the search can choose
            every = searchable_bands(ends.values())
            holds = dict(zip(every, bench.run([hold_lib.engaged_hold(band, PRESET_VTUNE, code, failing)
                                               for band in every])))
            starts = starts.result()

            # band changes again where the stepped walk ends at another code
            walked = stepped.result()
            stepped_code = control.classc_code(walked["failing"])
            changes = speculated.result()
            if stepped_code != table_code:
                changes = step_lib.band_changes(bench, stepped_code)
    except (MeasureError, OSError, ValueError) as error:
        print(f"vco_startup: failed, {error}", file=sys.stderr)
        return 1
    print(f"vco_startup: {bench.cpu:.0f} CPU-s in ngspice for {bench.simulated * 1e9:.0f} ns", flush=True)

    # start-up cases
    status = 0
    times = [result["amp_ok_time"] for result in starts]
    growths = {}
    for (band, vtune), result in zip(STARTUP_CASES, starts):
        value = result["amp_ok_time"]
        reached = "no amp_ok" if value is None else f"amp_ok after {value * 1e9:.1f} ns"
        print(f"vco_startup: start from {hold_lib.STARTUP_KICK * 1e15:.0f} fC in band {band} at vtune {vtune} V, "
              f"{reached}", flush=True)
        if value is not None:
            print_figure(f"startup_ns_band{band}", value * 1e9, decimals=1)
            growths[band] = result["growth_rate"] * 1e-9
            print_figure(f"growth_per_ns_band{band}", growths[band], decimals=4)
    print_figure("startup_failures", startup_failures(times))
    if len(growths) == len(STARTUP_CASES):
        print_figure("growth_per_ns", worst(growths.values()), decimals=4)

    # walk and sequencer codes
    print_figure("failing_code", failing)
    print_figure("walk_classc_code", code)
    for target, end in ends.items():
        first, *others = end["bands"]
        print_figure(f"band_{label(target)}", first)
        for other in others:
            print_figure(f"band_{label(target)}_other", other)
        print_figure(f"classc_code_{label(target)}", end["code"])
        print_figure(f"raises_{label(target)}", end["raises"])
        if end["state"] != "acquire":
            print(f"vco_startup: {target / 1e9:.2f} GHz ends in {end['state'].upper()}", file=sys.stderr)
            status = 1
    print_figure("sequencer_stops", sum(end["state"] != "acquire" for end in ends.values()))
    for band, result in holds.items():
        state = "holds" if result["held"] else f"drops ({result['reason']})"
        print(f"vco_startup: band {band} at the walk's class-C code {code}: {state}", flush=True)
    print_figure("band_drops", band_drops({band: result["held"] for band, result in holds.items()}))
    print_figure("stepped_failing_code", walked["failing"])
    print_figure("stepped_classc_code", stepped_code)
    print_figure("classc_code_error", code_error(table_code, [end["code"] for end in ends.values()] + [stepped_code]))

    # band changes of the search under a running tank
    for result in changes:
        change = result["change"]
        state = "holds" if result["held"] else f"drops ({result['reason']})"
        print(f"vco_startup: band {change.first} to {change.second} at code {change.code}: {state}", flush=True)
        print_figure(f"band_change_v_{change.label}", result["amplitude"], decimals=4)
        print_figure(f"band_change_dip_v_{change.label}", result["dip"], decimals=4)
    print_figure("band_change_drops", step_lib.drops(changes))

    # cut and amplitude at every band returned, the worse where a target has two
    figures = {}
    cuts = []
    amplitudes = []
    for end in ends.values():
        for band, classc in end["points"].items():
            startup = startups[band]
            if not startup["held"]:
                print(f"vco_startup: band {band} does not hold the start-up code, {startup['reason']}",
                      file=sys.stderr)
                status = 1
            amplitude = classc["amplitude"] if classc["held"] else 0.0
            cut = current_cut_pct(startup["current"], classc["current"])
            cuts.append(cut)
            amplitudes.append(amplitude)
            if band not in figures or cut < figures[band]["cut"]:
                figures[band] = {"startup": startup, "classc": classc, "amplitude": amplitude, "cut": cut}
    for band, figure in sorted(figures.items()):
        print_figure(f"startup_ma_band{band}", 1e3 * figure["startup"]["current"], decimals=4)
        print_figure(f"startup_amplitude_v_band{band}", figure["startup"]["amplitude"], decimals=4)
        print_figure(f"classc_ma_band{band}", 1e3 * figure["classc"]["current"], decimals=4)
        print_figure(f"classc_amplitude_v_band{band}", figure["amplitude"], decimals=4)
        print_figure(f"current_cut_pct_band{band}", figure["cut"], decimals=3)
    print_figure("current_cut_pct", worst(cuts), decimals=3)
    print_figure("amplitude_diff_v", worst(amplitudes), decimals=4)
    return status


def main():
    started = time.monotonic()
    try:
        return measure()
    finally:
        corner.report_time("vco_startup", started)


if __name__ == "__main__":
    sys.exit(main())
