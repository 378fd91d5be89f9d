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
import vco_lib  # noqa: E402
from corner import MeasureError, print_figure  # noqa: E402
from hold_lib import PRESET_VTUNE, STARTUP_CODE, TARGETS_HZ  # noqa: E402

# Margin above the failing code, the reset value of the margin register
CLASSC_MARGIN = 4
FLOOR_CODE = 0
WALK_BAND = 7

# start-up cases: the band of lowest tank resistance at the bottom of vtune, band 0 at the top
STARTUP_CASES = ((7, 0.30), (0, 0.85))

# bands of the co-simulated walk in make sweeps
FIRST_BANDS = {3.20e9: 4, 3.36e9: 1}

# band search as the logic counts
# fb_clk is the VCO over 16 (div2, then the MMD at ratio 8), counted over 192
# reference cycles, and the logic compares in sixteenths of a count.
F_REF = 125e6
SIXTEENTH_HZ = F_REF / 192
HALF_STEP = 51
ACCEPT = 82
SEARCH_STEPS = 3


class Dropped(Exception):
    """amp_ok fell while the sequencer was on band."""

    def __init__(self, band):
        super().__init__(f"amp_ok drops on band {band}")
        self.band = band


# Sequencer rules

def classc_of(failing, margin=CLASSC_MARGIN, startup=STARTUP_CODE, floor=FLOOR_CODE):
    """Class-C code after the walk: the floor when nothing dropped, else failing plus margin up to start-up."""
    if failing < floor:
        return floor
    return min(failing + margin, startup)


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


def walk_failing(judge, guess=None, top=STARTUP_CODE - 1, bottom=FLOOR_CODE):
    """Highest code from top down to bottom that does not hold, or bottom - 1 when all hold.

    The search starts at guess and the code above it. The start-up code above
    top is taken as held, since the start-up cases show it.
    """
    if top < bottom:
        raise MeasureError("empty code range")
    return boundary(judge, bottom - 1, top + 1, None if guess is None else guess + 1) - 1


def search_error(freq, target):
    """Count error of freq against target in sixteenths of a count, as the logic forms it."""
    if not (np.isfinite(freq) and np.isfinite(target)):
        raise MeasureError("search frequency not finite")
    return (freq - target) / SIXTEENTH_HZ


def search_band(target, freq_of):
    """Band the logic's search picks for target, and whether it ends in BAND_FAIL.

    Three counts decide the band bit by bit: a band whose count lies more than
    half a step above the target sends the search to higher band codes, which
    run lower. A fourth count on the chosen band fails beyond ACCEPT.
    """
    result = 0
    for step in range(SEARCH_STEPS):
        bit = SEARCH_STEPS - 1 - step
        band = result | ((1 << bit) - 1)
        if search_error(freq_of(band), target) > HALF_STEP:
            result |= 1 << bit
    error = search_error(freq_of(result), target)
    return result, abs(error) > ACCEPT


def sequencer_end(code, attempt, startup=STARTUP_CODE):
    """Code and band the sequencer ends at, from the class-C code of the walk.

    attempt(code) runs the search and the recheck and returns (band, dropped,
    band_fail). A drop returns to the start-up code and comes down one code
    higher to search again; a drop at the start-up code stops in NO_START.
    """
    raises = 0
    while True:
        band, dropped, band_fail = attempt(code)
        if not dropped:
            state = "band_fail" if band_fail else "acquire"
            return {"code": code, "band": band, "raises": raises, "state": state}
        if code >= startup:
            return {"code": code, "band": band, "raises": raises, "state": "no_start"}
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
    bands = [int(end["band"]) for end in ends]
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
    """Failing code that the corner's class-C code implies, where the walk starts looking."""
    try:
        return vco_lib.classc_code(name) - CLASSC_MARGIN
    except MeasureError:
        return None


def walk(bench, guess, echo=print):
    """Failing code of the walk band, from walk points bypassed as in the product's walk."""
    def judge(codes):
        return [result["held"] for result in bench.run([hold_lib.walk_hold(WALK_BAND, code) for code in codes])]

    failing = walk_failing(judge, guess)
    echo(f"walk: band {WALK_BAND} fails at code {failing}, class-C code {classc_of(failing)}")
    return failing


def calibrate(bench, target, failing, echo=print):
    """The sequencer from the class-C code of the walk: search, recheck and raises, for one target."""
    points = {}

    def attempt(code):
        def freq_of(band):
            result = bench.run([hold_lib.engaged_hold(band, PRESET_VTUNE, code, failing)])[0]
            points[(band, code)] = result
            echo(f"search: {target / 1e9:.2f} GHz, band {band} at code {code}: "
                 f"{result['freq'] / 1e9:.4f} GHz, {'held' if result['held'] else 'drops'}")
            if not result["held"]:
                raise Dropped(band)
            return result["freq"]

        try:
            band, band_fail = search_band(target, freq_of)
        except Dropped as drop:
            return drop.band, True, False
        return band, False, band_fail

    end = sequencer_end(classc_of(failing), attempt)
    end["point"] = points[(end["band"], end["code"])]
    echo(f"sequencer: {target / 1e9:.2f} GHz ends at code {end['code']} on band {end['band']} "
         f"after {end['raises']} raises, {end['state']}")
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
              f"margin {CLASSC_MARGIN}, table class-C code {table_code}", flush=True)
        bench = hold_lib.HoldBench(site.workdir, site.header, site.netlist, site.vdd)
        bench.prepare()

        with ThreadPoolExecutor(max_workers=1 + len(TARGETS_HZ)) as pool:
            # start from a small kick while the walk runs
            starts = pool.submit(bench.run, [hold_lib.startup_hold(band, vtune) for band, vtune in STARTUP_CASES])
            failing = walk(bench, guess_failing(site.name))

            # search and recheck for each target, then the start-up code on the chosen band
            ends = dict(zip(TARGETS_HZ, pool.map(lambda target: calibrate(bench, target, failing), TARGETS_HZ)))
            bands = sorted({end["band"] for end in ends.values()})
            startups = dict(zip(bands, bench.run([hold_lib.Hold(band, PRESET_VTUNE, STARTUP_CODE,
                                                                 ends=hold_lib.WALK_ENDS[:1]) for band in bands])))

            # the walk's code on every band the search can choose
            every = searchable_bands(ends.values())
            code = classc_of(failing)
            holds = dict(zip(every, bench.run([hold_lib.engaged_hold(band, PRESET_VTUNE, code, failing)
                                               for band in every])))
            starts = starts.result()
    except (MeasureError, OSError, ValueError) as error:
        print(f"vco_startup: failed, {error}", file=sys.stderr)
        return 1
    print(f"vco_startup: {bench.cpu:.0f} CPU-s in ngspice for {bench.simulated * 1e9:.0f} ns", flush=True)

    # start-up cases
    status = 0
    times = [result["amp_ok_time"] for result in starts]
    for (band, vtune), value in zip(STARTUP_CASES, times):
        reached = "no amp_ok" if value is None else f"amp_ok after {value * 1e9:.1f} ns"
        print(f"vco_startup: start from {hold_lib.STARTUP_KICK * 1e15:.0f} fC in band {band} at vtune {vtune} V, "
              f"{reached}", flush=True)
        if value is not None:
            print_figure(f"startup_ns_band{band}", value * 1e9, decimals=1)
    print_figure("startup_failures", startup_failures(times))

    # walk and sequencer codes
    print_figure("failing_code", failing)
    print_figure("walk_classc_code", classc_of(failing))
    for target, end in ends.items():
        print_figure(f"band_{label(target)}", end["band"])
        print_figure(f"classc_code_{label(target)}", end["code"])
        print_figure(f"raises_{label(target)}", end["raises"])
        if end["state"] != "acquire":
            print(f"vco_startup: {target / 1e9:.2f} GHz ends in {end['state'].upper()}", file=sys.stderr)
    print_figure("sequencer_stops", sum(end["state"] != "acquire" for end in ends.values()))
    for band, result in holds.items():
        state = "holds" if result["held"] else f"drops ({result['reason']})"
        print(f"vco_startup: band {band} at the walk's class-C code {classc_of(failing)}: {state}", flush=True)
    print_figure("band_drops", band_drops({band: result["held"] for band, result in holds.items()}))
    print_figure("classc_code_error", code_error(table_code, [end["code"] for end in ends.values()]))

    # cut and amplitude at each chosen band
    cuts = []
    amplitudes = []
    for target, end in ends.items():
        band = end["band"]
        startup = startups[band]
        classc = end["point"]
        if not startup["held"]:
            print(f"vco_startup: band {band} does not hold the start-up code, {startup['reason']}", file=sys.stderr)
            status = 1
        amplitude = classc["amplitude"] if classc["held"] else 0.0
        cut = current_cut_pct(startup["current"], classc["current"])
        cuts.append(cut)
        amplitudes.append(amplitude)
        print_figure(f"startup_ma_band{band}", 1e3 * startup["current"], decimals=4)
        print_figure(f"startup_amplitude_v_band{band}", startup["amplitude"], decimals=4)
        print_figure(f"classc_ma_band{band}", 1e3 * classc["current"], decimals=4)
        print_figure(f"classc_amplitude_v_band{band}", amplitude, decimals=4)
        print_figure(f"current_cut_pct_band{band}", cut, decimals=3)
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
