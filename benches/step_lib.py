"""Stepped walk and band changes"""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

import hold_lib
import pump_lib
import vco_lib
import vco_point
from corner import MeasureError
from model import control

# logic timing
# The deck's reference source rises in the middle of its first period. A
# register's output reaches the kit buffer's input REGISTER_DELAY after the
# source edge, about 0.1 ns after the buffered edge, as a flop's would.
T_REF = vco_point.T_REF
FIRST_EDGE = T_REF / 2
REGISTER_DELAY = 0.2e-9
BIT_EDGE = 50e-12
EDGE_TOLERANCE = 1e-9
SAMPLE_LEAD = 0.1e-9
DWELL = control.DWELL_CYCLES

# stepped walk
# The walk starts one code above the corner's known failing code, settled
# from its own operating point as a class-C point is, and steps down at the
# logic's dwell, from a first step SETTLE_CYCLES edges in, until amp_ok falls.
# amp_ok must be high from ARM on, and the start code steady before the first
# step, or the walk starts two codes higher.
SETTLE_CYCLES = 8
ARM = 20e-9
START_ABOVE = 1
RESTART_STEP = 2
WALK_COLUMNS = ("outp", "outn", "itank", "icore", "amp_ok", "vgate", "ref_clk")
WALK_SAVED = ("v(outp)", "v(outn)", "i(vtank)", "i(vcore)", "v(amp_ok)", "v(vgate)", "v(ref_clk)")

# band changes of the search
# The first trial counts band 3 and the second band 5 after a count above the
# target. Each change starts settled on its first band at the class-C code,
# with the vgate filter engaged and vtune on the loop filter's preset tap. The
# band moves at the first reference edge from CHANGE_AT, 20 ns after the
# engage, and the last window ends CHANGE_READ later.
FIRST_TRIAL = control.trial_band(0, 0)
SECOND_TRIAL = control.trial_band(1, 1 << (control.SEARCH_STEPS - 1))
CHANGES = ((control.WALK_BAND, FIRST_TRIAL), (FIRST_TRIAL, SECOND_TRIAL))
PRESET_FRACTION = 0.48
CHANGE_AT = 50e-9
CHANGE_READ = 160e-9
DIP_SPAN = 60e-9
CHANGE_LEAD = 15e-9


# Schedules

def edge_time(edge):
    """Time of reference edge number edge at the source."""
    return FIRST_EDGE + edge * T_REF


def first_edge_after(time):
    """Number of the first reference edge at or after time."""
    return max(0, math.ceil((time - FIRST_EDGE) / T_REF - 1e-9))


def bus_lines(name, changes, width, vdd):
    """Logic outputs of a bus through kit buffers, as the top level takes them.

    changes lists (edge, value) in order, the first at edge None for the
    value from time zero. Each bit's source sits behind 1 kohm.
    """
    if not changes or changes[0][0] is not None:
        raise MeasureError(f"bus {name} has no value from time zero")
    lines = [f"* {name} bits through kit buffers"]
    for position, bit in enumerate(reversed(range(width))):
        points = [(0.0, vco_lib.code_bits(changes[0][1], width)[position])]
        for edge, value in changes[1:]:
            level = vco_lib.code_bits(value, width)[position]
            if level != points[-1][1]:
                start = edge_time(edge) + REGISTER_DELAY
                if start <= points[-1][0]:
                    raise MeasureError(f"bus {name} changes out of order at edge {edge}")
                points += [(start, points[-1][1]), (start + BIT_EDGE, level)]
        if len(points) == 1:
            source = f"{points[0][1] * vdd:g}"
        else:
            source = "pwl(" + " ".join(f"{time:.6e} {level * vdd:g}" if time else f"0 {level * vdd:g}"
                                       for time, level in points) + ")"
        lines += [f"v{name}{bit} {name}src{bit} 0 {source}",
                  f"r{name}{bit} {name}src{bit} {name}in{bit} 1k",
                  f"xbuf{name}{bit} {name}{bit} {name}in{bit} vdd 0 sg13g2_buf_1"]
    return lines


def preset_vtune(vdd):
    """vtune at the loop filter's preset tap."""
    return PRESET_FRACTION * vdd


def level_lines(name, level, vdd):
    """One logic output held at level through a kit buffer."""
    return [f"v{name} {name}src 0 {level * vdd:g}", f"r{name} {name}src {name}in 1k",
            f"xbuf{name} {name} {name}in vdd 0 sg13g2_buf_1"]


# Stepped walk

@dataclass(frozen=True)
class Walk:
    """The logic's walk on band 7 from start down to floor, one code each DWELL edges."""

    start: int
    vtune: float
    floor: int = control.FLOOR_CODE

    @property
    def name(self):
        return f"walk_c{self.start}_f{self.floor}_v{round(self.vtune * 1000):d}"

    def steps(self):
        """Edge of each step and the code it leaves."""
        if not self.floor <= self.start < control.STARTUP_CODE:
            raise MeasureError(f"a walk from code {self.start} to floor {self.floor}")
        return [(SETTLE_CYCLES + k * DWELL, code) for k, code in enumerate(range(self.start - 1, self.floor - 1, -1))]

    @property
    def first_step(self):
        return edge_time(SETTLE_CYCLES)

    @property
    def stop(self):
        """End of the floor's dwell, where the logic decides that the floor holds."""
        return edge_time(SETTLE_CYCLES + (self.start - self.floor) * DWELL) + REGISTER_DELAY

    def code_after(self, edge):
        """Ladder code that reference edge number edge leaves."""
        code = self.start
        for step, value in self.steps():
            if step <= edge:
                code = value
        return code


def walk_deck(setup, walk, wave, reltol=None):
    """Transient deck of the stepped walk on the whole gate_bias with the rail on."""
    vdd = setup["vdd"]
    release = vco_point.hold_release(walk.start, 0.0)
    lines = vco_point.deck_head(setup, f"stepped walk {walk.name}", reltol)
    lines += [
        "",
        "* gate bias, whole, stepped by the logic",
        vco_point.instance("xgate", setup["split"]["ports"], setup["nets"], vco_point.GATE_CELL),
        *bus_lines("ladder", [(None, walk.start), *walk.steps()], 4, vdd),
        *bus_lines("band", [(None, control.WALK_BAND)], 3, vdd),
        *level_lines("bypass", 1, vdd),
        "",
        *vco_point.vbuf_hold_lines(setup["equivalents"][walk.start]["vth"], f"xgate.{vco_point.LINK_NET}", release),
        "",
        "* pumped rail, on through the walk",
        *level_lines("boost_en", 1, vdd),
        f"xboost ref_clk boost_en vboost vdd 0 {vco_point.BOOST_CELL}",
        "cwireboost vboost 0 5f",
        "",
        *vco_point.aid_lines(setup["core_nets"]),
        "",
        *tank_lines(vdd, walk.vtune),
    ]
    stop = f"stop when v(amp_ok) lt {vdd / 2 - hold_lib.STOP_MARGIN:.6g} when time ge {ARM:.12g}"
    tran = f"tran {vco_point.STEP:g} {walk.stop:.6e} {ARM - 1e-9:.6e} {vco_point.STEP:g}"
    return "\n".join(lines + ["", *vco_point.control_lines(WALK_SAVED, tran, wave, walk.name, stop)])


def tank_lines(vdd, vtune):
    """Wire estimates, vtune at the core pin, the loads, the clocked detector and the kick."""
    return [
        *hold_lib.WIRE_LINES,
        "",
        "* vtune at the core pin",
        f"vtunesrc vtune 0 {vtune:g}",
        "",
        *hold_lib.clocked_tank_lines(vdd, vco_point.CLASSC_KICK),
    ]


def numbered_edges(time, clock, vdd):
    """{edge number: time} of the reference edges in a wave, each within EDGE_TOLERANCE of its place."""
    edges = {}
    for when in pump_lib.crossings(time, clock, vdd / 2):
        number = round((when - FIRST_EDGE) / T_REF)
        if abs(when - edge_time(number)) > EDGE_TOLERANCE or number in edges:
            raise MeasureError(f"reference edge at {when * 1e9:.3f} ns is out of place")
        edges[number] = when
    if not edges or sorted(edges) != list(range(min(edges), max(edges) + 1)):
        raise MeasureError("the wave misses reference edges")
    return edges


def pin_samples(wave, vdd, since):
    """{edge number: amp_ok high} for the edges from since on, read SAMPLE_LEAD before each.

    A wave that ends with amp_ok low adds a low sample at the next edge,
    because the clocked comparator holds its output until then.
    """
    time = wave["time"]
    edges = numbered_edges(time, wave["ref_clk"], vdd)
    samples = {number: bool(np.interp(when - SAMPLE_LEAD, time, wave["amp_ok"]) > vdd / 2)
               for number, when in edges.items() if when - SAMPLE_LEAD >= since}
    if wave["amp_ok"][-1] < vdd / 2:
        following = max(edges) + 1
        if edge_time(following) > time[-1]:
            samples[following] = False
    if not samples:
        raise MeasureError(f"no reference edge after {since * 1e9:g} ns")
    return dict(sorted(samples.items()))


def walk_result(walk, wave, vdd):
    """Failing code of a stepped walk as the logic marks it, and whether the walk started high enough.

    The start code must keep amp_ok high from ARM and hold steady over the
    window before the first step. A walk that reaches the end of the floor's
    dwell without a drop counts as failing one code below the floor.
    """
    time = wave["time"]
    first = walk.first_step
    if time[-1] < first:
        return {"failing": None, "started": False,
                "reason": f"amp_ok low at {time[-1] * 1e9:.1f} ns, before the first step"}
    samples = pin_samples(wave, vdd, ARM)
    before = [high for number, high in samples.items() if edge_time(number) <= first]
    if not all(before):
        return {"failing": None, "started": False, "reason": "amp_ok low before the first step"}
    verdict, reason = hold_lib.judge(wave, first - hold_lib.T_JUDGE, first, vdd)
    if verdict != "held":
        return {"failing": None, "started": False, "reason": f"start code {verdict}: {reason}"}

    numbers = list(samples)
    codes = [walk.code_after(number) for number in numbers]
    codes += [walk.code_after(numbers[-1] + k) for k in range(1, control.AMP_OK_SYNC_CYCLES)]
    failing = control.walk_failing_code(list(samples.values()), codes)
    if failing is None:
        if time[-1] < walk.stop * (1 - 1e-6):
            raise MeasureError(f"{walk.name} ends at {time[-1] * 1e9:.1f} ns with amp_ok high")
        failing = walk.floor - 1
    if failing >= walk.start:
        return {"failing": failing, "started": False, "reason": f"drop at the start code {walk.start}"}

    # amplitude at the end of each dwell that ran whole
    dwells = []
    for step, code in walk.steps():
        end = edge_time(step + DWELL)
        if end > time[-1]:
            break
        figures = hold_lib.window_figures(wave, end - hold_lib.T_JUDGE, end)
        dwells.append((code, figures["amplitude"], figures["current"]))
    return {"failing": failing, "started": True, "reason": "", "dwells": dwells, "end": float(time[-1])}


def walk_reason(job):
    """Why a walk run stopped short, or None when it ran to its end or stopped at the drop."""
    reason = vco_point.stop_reason(job)
    if reason == "wave short of its stop" and "condition met" in job.log.read_text(errors="replace"):
        return None
    return reason


def read_wave(path):
    return vco_lib.read_columns(str(path), WALK_COLUMNS, rising_time=True)


def stepped_walk(bench, guess, echo=print):
    """Failing code of the walk stepped under a running tank, from one code above guess.

    A walk that drops at its start code, or whose start code is not steady,
    starts two codes higher.
    """
    start = guess + START_ABOVE
    while True:
        walk = Walk(max(start, control.FLOOR_CODE), preset_vtune(bench.vdd))
        if walk.start >= control.STARTUP_CODE:
            raise MeasureError(f"the stepped walk cannot start below the start-up code (from {guess})")
        bench.prepare((walk.start,))
        job, cpu, reltol = bench.execute(walk.name, lambda reltol: walk_deck(bench.setup, walk, "@WAVE@", reltol),
                                         walk.stop, walk_reason)
        wave = read_wave(job.wave)
        with bench.lock:
            bench.simulated += float(wave["time"][-1])
        result = walk_result(walk, wave, bench.vdd)
        result.update(cpu=cpu, reltol=reltol, start=walk.start)
        if result["started"]:
            dwells = ", ".join(f"code {code} {amplitude:.3f} V" for code, amplitude, _ in result["dwells"])
            echo(f"walk: stepped from code {walk.start}, amp_ok falls at code {result['failing']} "
                 f"({dwells or 'no whole dwell'}), {cpu:.0f} CPU-s")
            return result
        echo(f"walk: from code {walk.start}: {result['reason']}, starts at code {walk.start + RESTART_STEP}")
        start = walk.start + RESTART_STEP


# Band changes

@dataclass(frozen=True)
class Change:
    """A band change under a running tank at a class-C code, the filter engaged."""

    code: int
    first: int
    second: int
    vtune: float

    @property
    def name(self):
        return f"change_c{self.code}_b{self.first}to{self.second}_v{round(self.vtune * 1000):d}"

    @property
    def edge(self):
        return first_edge_after(CHANGE_AT)

    @property
    def at(self):
        return edge_time(self.edge) + REGISTER_DELAY

    @property
    def stop(self):
        return self.at + CHANGE_READ

    @property
    def label(self):
        return f"{self.first}to{self.second}"


def change_deck(setup, change, wave, reltol=None):
    """Transient deck of one band change on the ladder's equivalent at the class-C code."""
    vdd = setup["vdd"]
    engage = hold_lib.ENGAGE
    release = vco_point.hold_release(change.code, engage)
    lines = vco_point.deck_head(setup, f"band change {change.name}", reltol)
    lines += [
        "",
        *vco_point.equivalent_lines(setup, change.code),
        "",
        *vco_point.vbuf_hold_lines(setup["equivalents"][change.code]["vth"], vco_point.LINK_NET, release),
        "",
        *bus_lines("band", [(None, change.first), (change.edge, change.second)], 3, vdd),
        "",
        "* filter bypass released before the change",
        f"vbypass bypasssrc 0 pwl(0 {vdd:g} {engage:.6e} {vdd:g} {engage + vco_point.ENGAGE_EDGE:.6e} 0)",
        "rbypass bypasssrc bypass 1k",
        "",
        *vco_point.boost_lines(setup, change.code),
        "",
        *vco_point.aid_lines(setup["core_nets"]),
        "",
        *tank_lines(vdd, change.vtune),
    ]
    tran = f"tran {vco_point.STEP:g} {change.stop:.6e} {change.at - CHANGE_LEAD:.6e} {vco_point.STEP:g}"
    return "\n".join(lines + ["", *vco_point.control_lines(WALK_SAVED, tran, wave, change.name)])


def change_result(change, wave, vdd):
    """Whether the tank holds through a band change, with its amplitude at the end and its dip.

    It holds when amp_ok is high at every reference edge after the change
    and the last window is held at or above the detector's trip.
    """
    time = wave["time"]
    if time[-1] < change.stop * (1 - 1e-6):
        raise MeasureError(f"{change.name} ends at {time[-1] * 1e9:.1f} ns, short of {change.stop * 1e9:.1f} ns")
    if time[0] > change.at:
        raise MeasureError(f"{change.name} starts after its change")
    samples = pin_samples(wave, vdd, change.at)
    low = [number for number, high in samples.items() if not high]
    mids, swings = hold_lib.envelope(time, wave["outp"] - wave["outn"])
    after = swings[(mids > change.at) & (mids < change.at + DIP_SPAN)]
    dip = float(after.min()) if after.size else 0.0
    verdict, reason = hold_lib.judge(wave, change.stop - hold_lib.T_JUDGE, change.stop, vdd)
    try:
        amplitude = hold_lib.window_figures(wave, change.stop - hold_lib.T_JUDGE, change.stop)["amplitude"]
    except MeasureError:
        amplitude = 0.0
    if low:
        held, reason = False, f"amp_ok low at {edge_time(low[0]) * 1e9:.0f} ns"
    else:
        held = verdict == "held"
    return {"held": held, "reason": reason, "amplitude": amplitude, "dip": dip, "end": float(time[-1])}


def band_change(bench, change, echo=print):
    """Simulate and judge one band change."""
    bench.prepare((change.code,))
    job, cpu, reltol = bench.execute(change.name, lambda reltol: change_deck(bench.setup, change, "@WAVE@", reltol),
                                     change.stop, vco_point.stop_reason)
    result = change_result(change, read_wave(job.wave), bench.vdd)
    result.update(cpu=cpu, reltol=reltol, change=change)
    with bench.lock:
        bench.simulated += result["end"]
    state = "holds" if result["held"] else f"drops ({result['reason']})"
    echo(f"change: band {change.first} to {change.second} at code {change.code} {state}, "
         f"{result['amplitude']:.3f} V at the end, lowest {result['dip']:.3f} V, {cpu:.0f} CPU-s")
    return result


def band_changes(bench, code, echo=print):
    """Both band changes of the search at a class-C code, side by side."""
    vtune = preset_vtune(bench.vdd)
    changes = [Change(code, first, second, vtune) for first, second in CHANGES]
    with ThreadPoolExecutor(max_workers=len(changes)) as pool:
        return list(pool.map(lambda change: band_change(bench, change, echo), changes))


def drops(results):
    """Band changes after which the tank does not hold."""
    results = list(results)
    if not results:
        raise MeasureError("no band change ran")
    return sum(not result["held"] for result in results)
