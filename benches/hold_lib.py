"""VCO hold points"""

import os
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import corner
import vco_lib
import vco_point
from corner import COIL, MeasureError

STARTUP_CODE = vco_lib.STARTUP_CODE
LADDER_CODES = tuple(range(16))
PRESET_VTUNE = 0.575
TARGETS_HZ = (3.20e9, 3.36e9)
STEP = vco_point.STEP

# reference clock for the comparator
T_REF = vco_point.T_REF

# walk points, filter bypassed throughout
# vbuf is held at the ladder's own level until WALK_RELEASE, so that the gate
# feeds recharge after the kick in about 20 ns instead of 100 to 200 ns through
# the ladder's output resistance. The windows then run to the end of a
# failing tank's fade.
T_JUDGE = vco_point.WINDOW
WALK_RELEASE = 20e-9
WALK_ENDS = (40e-9, 70e-9, 100e-9)

# engaged points, as vco_point times them
ENGAGE = vco_point.SETTLE
ENGAGED_END = ENGAGE + vco_point.ENGAGE_EDGE + vco_point.READ_DELAY + T_JUDGE
LONG_RUN = vco_point.LONG_RUN
NEAR_FAILING = vco_point.NEAR_FAILING

# start-up cases
START_LIMIT = 1.5e-6
STARTUP_KICK = vco_point.STARTUP_KICK

# held judgement
# A code that cannot sustain class C loses amplitude steadily, a few percent a
# nanosecond near the edge, so a 5% change over the 10 ns window separates it
# from a settled one.
STEADY_TOLERANCE = 0.05
AMPLITUDE_FLOOR = 0.8

# The first core was seen to hold a 1.9 GHz mode at code 13 in some runs, far
# below every band, and such a run counts as lost.
MIN_FREQ = 2.8e9
MIN_CYCLES = 20

COLUMNS = ("outp", "outn", "itank", "icore", "amp_ok", "vgate")
SAVED = ("v(outp)", "v(outn)", "i(vtank)", "i(vcore)", "v(amp_ok)", "v(vgate)")
SETTLED_V = 5e-3
HYSTERESIS = 0.02

# envelope growth after the start-up kick, below the limiting swing
GROWTH_LOW = 0.05
GROWTH_HIGH = 0.4
GROWTH_CYCLES = 4

# first-window stop
# A hold without a limit ends once amp_ok is low inside its first window,
# which judge already counts as lost. The deck's bounds lie 1 fs inside the
# window and its threshold 1 mV below half the supply, so that the stopping
# sample reads inside and low in the wave file however it is rounded there.
# At the bare bounds ngspice stopped on a sample at 30 ns, which judge leaves
# out of a window that opens at 40 ns less 10 ns in floating point.
STOP_EDGE = 1e-15
STOP_MARGIN = 1e-3
NOT_RUN = "not run, the run stopped when amp_ok fell in the first window"

# ngspice processes at once, over every thread of a bench
PARALLEL = 4
RETRY_RELTOL = vco_point.RETRY_RELTOL

# ngspice runs of the co-simulated walk in make sweeps
SLOTS = threading.Semaphore(3)


class UnsettledError(MeasureError):
    pass


# Points

@dataclass(frozen=True)
class Hold:
    """One band, vtune and ladder code from its own operating point, with the comparator clocked."""

    band: int
    vtune: float
    code: int
    ends: tuple = WALK_ENDS
    engage: float = None
    release: float = WALK_RELEASE
    kick: float = vco_point.CLASSC_KICK
    limit: float = None
    label: str = ""

    @property
    def name(self):
        mode = "byp" if self.engage is None else f"e{round(self.engage * 1e9):d}"
        run = f"start{round(self.limit * 1e9):d}" if self.limit else f"{round(self.stop * 1e9):d}ns"
        name = f"c{self.code}_b{self.band}_v{round(self.vtune * 1000):d}_{mode}_{run}"
        return name + (f"_{self.label}" if self.label else "")

    @property
    def stop(self):
        return self.limit if self.limit else max(self.ends, default=0.0)

    @property
    def stops_early(self):
        """True when the run ends once amp_ok falls in the first window.

        A hold at the start-up code always runs to its end, because the
        start-up bench reads its current and amplitude even when it is lost.
        """
        return not self.limit and self.code != STARTUP_CODE

    def windows(self):
        """Judging windows, each T_JUDGE long, checked against the engage."""
        if self.limit:
            return []
        if not self.ends:
            raise MeasureError(f"{self.name} has no window")
        windows = [(end - T_JUDGE, end) for end in sorted(self.ends)]
        opens = self.release if self.engage is None else self.engage + vco_point.ENGAGE_EDGE
        if windows[0][0] < opens:
            raise MeasureError(f"{self.name}: a window opens before {opens * 1e9:g} ns")
        return windows


def walk_hold(band, code, vtune=PRESET_VTUNE):
    """A walk code, bypassed as in the product's walk, read up to the end of a fade."""
    return Hold(band, vtune, code)


def engaged_hold(band, vtune, code, failing=None, long_run=False):
    """A class-C or band-search point, settled bypassed and engaged before its window."""
    ends = (ENGAGED_END,)
    if long_run or (failing is not None and abs(code - failing) <= NEAR_FAILING):
        ends += (LONG_RUN,)
    return Hold(band, vtune, code, ends=ends, engage=ENGAGE, release=vco_point.hold_release(code, ENGAGE))


def startup_hold(band, vtune, limit=START_LIMIT):
    """A start from a small kick at the start-up code, bypassed, run until amp_ok."""
    return Hold(band, vtune, STARTUP_CODE, ends=(), release=0.0, kick=STARTUP_KICK, limit=limit)


# Deck

WIRE_LINES = (
    *vco_point.PORT_WIRE_LINES,
    "cwirepk vpk 0 5f",
    "cwirevref vref 0 5f",
    "cwireok amp_ok 0 5f",
)
DIVIDER_LOAD_LINES = (
    "* next-stage estimates",
    "cdivip divip 0 10f",
    "cdivin divin 0 10f",
    "cdivqp divqp 0 10f",
    "cdivqn divqn 0 10f",
)


def detector_clock_lines(vdd):
    """Reference clock and the clocked comparator behind the peak detector."""
    return [*vco_point.reference_lines(vdd), "xcomp vpk vref ref_clk amp_ok vdd 0 comparator"]


def latch_reset_lines(vdd):
    """Comparator latch reset in the operating point.

    The SR latch has no defined state there (0.8 V at amp_ok at tt), and at
    ff it kept amp_ok high until the first clock edge.
    """
    return ["* comparator latch reset in the operating point", f".ic v(xcomp.q)=0 v(xcomp.qb)={vdd:g}"]


def clocked_tank_lines(vdd, kick):
    """Divider loads, the clocked detector with its latch reset, and the tank's kick."""
    return [
        *DIVIDER_LOAD_LINES,
        "",
        *detector_clock_lines(vdd),
        "",
        *latch_reset_lines(vdd),
        "",
        "* kick the tank",
        vco_point.kick_line(kick),
    ]


def hold_deck(setup, hold, wave, reltol=None):
    """Transient deck of one hold point on the ladder's Thevenin equivalent."""
    vdd = setup["vdd"]
    equivalent = setup["equivalents"][hold.code]
    windows = hold.windows()
    lines = vco_point.deck_head(setup, f"vco hold point {hold.name}", reltol)
    lines += ["", *vco_point.equivalent_lines(setup, hold.code)]
    if hold.release > 0:
        lines += ["", *vco_point.vbuf_hold_lines(equivalent["vth"], vco_point.LINK_NET, hold.release)]
    if hold.engage is None:
        bypass = f"vbypass bypasssrc 0 {vdd:g}"
    else:
        edge = hold.engage + vco_point.ENGAGE_EDGE
        bypass = f"vbypass bypasssrc 0 pwl(0 {vdd:g} {hold.engage:.6e} {vdd:g} {edge:.6e} 0)"
    lines += [
        "",
        *WIRE_LINES,
        "",
        "* vtune at the core pin",
        f"vtunesrc vtune 0 {hold.vtune:g}",
        "",
        "* band bits and filter bypass",
        *vco_point.bit_lines("band", vco_lib.code_bits(hold.band, 3), vdd),
        bypass,
        "rbypass bypasssrc bypass 1k",
        "",
        *vco_point.boost_lines(setup, hold.code, hold.release if hold.release > 0 else None),
        "",
        *([*vco_point.aid_lines(setup["core_nets"]), ""] if hold.engage is not None and hold.code != STARTUP_CODE
          else []),
        *clocked_tank_lines(vdd, hold.kick),
        "",
        ".control",
        *corner.CONTROL_LINES,
        "save " + " ".join(SAVED),
    ]
    lines += stop_lines(hold, vdd)
    start = 0.0 if hold.limit else max(0.0, windows[0][0] - 1e-9)
    lines += [
        f"tran {STEP:g} {hold.stop:.6e} {start:.6e} {STEP:g}",
        f"wrdata {wave} " + " ".join(SAVED),
        f"echo hold: {hold.name} written",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def stop_lines(hold, vdd):
    """Stop conditions of a hold's transient.

    ngspice stops where every when clause of one stop command holds. amp_ok
    must come first, because ngspice puts a time step break at the value of a
    first clause on time, and that break moved the steps of every held point.
    """
    if hold.limit:
        return [f"stop when v(amp_ok) > {vdd / 2:g}"]
    if not hold.stops_early:
        return []
    start, stop = hold.windows()[0]
    return [f"stop when v(amp_ok) lt {vdd / 2 - STOP_MARGIN:.6g} "
            f"when time ge {start + STOP_EDGE:.12g} when time le {stop - STOP_EDGE:.12g}"]


# Runs

def stop_reason(job, hold, vdd):
    """Why a hold run stopped short, or None when it ran to its end or stopped as its deck allows.

    A start-up case may end at amp_ok, and any other hold once amp_ok is low
    in its first window. A condition stop anywhere else raises, since a rerun
    would not help.
    """
    try:
        log = job.log.read_text(errors="replace")
    except OSError:
        return "no log"
    if vco_point.STOP_MESSAGE in log.lower():
        return "timestep too small"
    if "condition met" in log:
        if hold.limit:
            return None
        if not hold.stops_early:
            raise MeasureError(f"{hold.name} stopped at a condition its deck does not set, see {job.log}")
        if "tran simulation interrupted" not in log:
            raise MeasureError(f"{hold.name} met its stop condition but ran on, see {job.log}")
        if first_window_stop(hold, read_wave(job.wave), vdd) is None:
            raise MeasureError(f"{hold.name} met its stop condition but its wave runs to the end, see {job.log}")
        return None
    if not vco_lib.wave_complete(str(job.wave), job.stop):
        return "wave short of its stop"
    return None


class HoldBench:
    """Hold points at one temperature and supply, each simulated once however often asked for.

    Threads of a bench may ask at once. Every ngspice run of a hold takes one
    of the shared slots, so the bench as a whole keeps to PARALLEL processes.
    The ladder is solved at a code the first time a hold asks for it.
    """

    def __init__(self, workdir, header, netlist, vdd, slots=None, echo=print):
        self.workdir = Path(workdir).resolve()
        self.points = vco_point.PointBench(self.workdir, header, netlist, vdd, PARALLEL, echo)
        self.setup = self.points.setup
        self.vdd = float(vdd)
        self.slots = slots if slots is not None else threading.Semaphore(PARALLEL)
        self.echo = echo
        self.lock = threading.Lock()
        self.solving = threading.Lock()
        self.entries = {}
        self.cpu = 0.0
        self.simulated = 0.0

    def prepare(self, codes=LADDER_CODES):
        """Thevenin equivalents of the ladder and quiet output stages at codes not solved yet."""
        with self.solving:
            new = sorted(code for code in set(codes) if not self.solved(code))
            if new:
                self.charged(lambda: self.points.equivalents(new))

    def solved(self, code):
        quiet = code == STARTUP_CODE or code in self.setup.get("quiet", {})
        return code in self.setup["equivalents"] and quiet

    def boost(self):
        """Settled rail at the start-up code, from its own run the first time it is needed."""
        with self.solving:
            self.charged(self.points.boost_level)

    def charged(self, work):
        """Run work on the point bench and add the CPU it spent to this bench's, also when it fails."""
        before = self.points.cpu
        try:
            work()
        finally:
            spent = self.points.cpu - before
            with self.lock:
                self.cpu += spent

    def run(self, holds):
        """Results of holds, run in parallel within the slots."""
        holds = list(holds)

        # solve the new codes of the batch together
        self.prepare({hold.code for hold in holds})
        if len(holds) == 1:
            return [self.one(holds[0])]
        with ThreadPoolExecutor(max_workers=len(holds)) as pool:
            return list(pool.map(self.one, holds))

    def one(self, hold):
        self.prepare((hold.code,))
        if hold.code == STARTUP_CODE and hold.release > 0:
            self.boost()
        with self.lock:
            entry = self.entries.setdefault(hold.name, {"lock": threading.Lock()})
        with entry["lock"]:
            if "result" not in entry:
                entry["result"] = self.simulate(hold)
        return entry["result"]

    def simulate(self, hold):
        job, cpu, reltol = self.execute(hold.name, lambda reltol: hold_deck(self.setup, hold, "@WAVE@", reltol),
                                        hold.stop, lambda job: stop_reason(job, hold, self.vdd))
        result = measure(hold, read_wave(job.wave), self.vdd)
        result.update(cpu=cpu, reltol=reltol)
        with self.lock:
            self.simulated += result["end"]
        self.echo(f"hold: {hold.name} {describe(result)}, {cpu:.0f} CPU-s"
                  + (f", reltol {reltol:g}" if reltol else ""))
        return result

    def execute(self, name, deck, stop, reason_of):
        """Run deck(reltol) in its own folder within the slots, again at RETRY_RELTOL if it stops short.

        reason_of(job) says why a run stopped short, or None. Returns the last
        job, the CPU seconds of every run, which the bench's total also gets,
        and the reltol of the last run.
        """
        folder = self.workdir / name
        cpu = 0.0
        try:
            for reltol in (None, RETRY_RELTOL):
                stem = "retry" if reltol else "point"
                job = vco_point.write_job(folder, name, deck(reltol), stop, stem)
                with self.slots:
                    process, log = corner.start_ngspice(job.deck, job.folder, job.log.name)
                    # Reap the process here, so that its own CPU time is known
                    _, status, usage = os.wait4(process.pid, 0)
                    process.returncode = os.waitstatus_to_exitcode(status)
                    log.close()
                cpu += usage.ru_utime + usage.ru_stime
                reason = reason_of(job)
                if process.returncode == 0 and not reason:
                    return job, cpu, reltol
                reason = reason or f"ngspice exited with {process.returncode}"
                if reltol:
                    raise MeasureError(f"{name} stopped at both reltols ({reason}, see {job.log})")
                self.echo(f"hold: {name} stopped ({reason}), runs again at reltol {RETRY_RELTOL:g}")
        finally:
            with self.lock:
                self.cpu += cpu


def describe(result):
    if "amp_ok_time" in result:
        time = result["amp_ok_time"]
        if time is None:
            return "never gave amp_ok"
        return f"amp_ok after {time * 1e9:.1f} ns, growth {result['growth_rate'] / 1e9:.3f} e-folds a ns"
    text = "holds" if result["held"] else f"fails ({result['reason']})"
    if result.get("stopped") is not None:
        text += f", stopped at {result['stopped'] * 1e9:.1f} ns"
    return f"{text}, {result['freq'] / 1e9:.4f} GHz, {result['amplitude']:.3f} V, {result['current'] * 1e3:.3f} mA"


def read_wave(path):
    """Columns of a hold run's wrdata file."""
    return vco_lib.read_columns(str(path), COLUMNS, rising_time=True)


# Measurements

def amp_ok_time(wave, vdd):
    """First time at which amp_ok rises through half the supply, or None."""
    time = wave["time"]
    level = np.asarray(wave["amp_ok"], dtype=float) - vdd / 2
    if level[0] > 0:
        raise MeasureError("amp_ok is high in the operating point, where the deck resets its latch")
    rises = np.nonzero((level[:-1] <= 0) & (level[1:] > 0))[0]
    if not rises.size:
        return None
    k = rises[0]
    return float(time[k] - level[k] * (time[k + 1] - time[k]) / (level[k + 1] - level[k]))


def measure(hold, wave, vdd):
    """Verdict and figures of one hold point from its wave."""
    end = float(wave["time"][-1])
    if hold.limit:
        # A case without amp_ok has no growth to read, and counts as a start-up failure
        time = amp_ok_time(wave, vdd)
        growth = None if time is None else growth_rate(wave["time"], wave["outp"] - wave["outn"])
        return {"name": hold.name, "amp_ok_time": time, "growth_rate": growth, "end": end}
    stopped = first_window_stop(hold, wave, vdd)
    if stopped is not None:
        return stopped_early(hold, wave, stopped)
    verdicts = [judge(wave, start, stop, vdd) for start, stop in hold.windows()]
    failed = [reason for verdict, reason in verdicts if verdict != "held"]
    start, stop = hold.windows()[-1]
    try:
        figures = window_figures(wave, start, stop)
    except MeasureError:
        diff = wave["outp"] - wave["outn"]
        inside = (wave["time"] >= start) & (wave["time"] <= stop)
        figures = {"current": mean_over(wave["time"], wave["itank"] + wave["icore"], start, stop),
                   "amplitude": float(np.ptp(diff[inside]) / 2), "freq": float("nan"), "cycles": 0}
    return dict(figures, name=hold.name, held=not failed, reason=failed[0] if failed else verdicts[-1][1],
                verdicts=[verdict for verdict, _ in verdicts], reasons=[reason for _, reason in verdicts], end=end,
                stopped=None)


def first_window_stop(hold, wave, vdd):
    """Time at which a hold's run stopped with amp_ok low in its first window, or None if it ran to its end.

    A wave that ends anywhere else, or with amp_ok high, raises.
    """
    time = wave["time"]
    end = float(time[-1])
    if hold.limit or end >= hold.stop * (1 - 1e-6):
        return None
    start, stop = hold.windows()[0]
    if not hold.stops_early:
        raise MeasureError(f"{hold.name} ends at {end * 1e9:.3f} ns, short of {hold.stop * 1e9:g} ns")
    if not start <= end <= stop:
        raise MeasureError(f"{hold.name} ends at {end * 1e9:.3f} ns, outside its first window "
                           f"from {start * 1e9:g} to {stop * 1e9:g} ns")
    if not wave["amp_ok"][-1] < vdd / 2:
        raise MeasureError(f"{hold.name} ends at {end * 1e9:.3f} ns in its first window with amp_ok high")
    return end


def stopped_early(hold, wave, end):
    """A hold lost in its first window, with the figures of the part of that window that ran."""
    start = hold.windows()[0][0]
    time = wave["time"]
    inside = (time >= start) & (time <= end)
    current = amplitude = float("nan")
    if np.count_nonzero(inside) >= 2:
        current = mean_over(time, wave["itank"] + wave["icore"], start, end)
        amplitude = float(np.ptp((wave["outp"] - wave["outn"])[inside]) / 2)
    later = len(hold.windows()) - 1
    return {"current": current, "amplitude": amplitude, "freq": float("nan"), "cycles": 0, "name": hold.name,
            "held": False, "reason": "amp_ok low", "verdicts": ["lost"] * (later + 1),
            "reasons": ["amp_ok low"] + [NOT_RUN] * later, "end": end, "stopped": end}


def rising_crossings(time, value, hysteresis=HYSTERESIS):
    """Times where value rises through zero after going below -hysteresis.

    The hysteresis keeps solver noise around zero, before the kick or after a
    collapse, from counting as cycles.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value differ in shape")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    below = np.cumsum(value < -hysteresis)
    crossings = []
    armed_at = 0
    for index in np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]:
        if below[index] > armed_at:
            armed_at = below[index]
            fraction = -value[index] / (value[index + 1] - value[index])
            crossings.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(crossings)


def envelope(time, diff):
    """Half peak-to-peak and mid time of each whole cycle of diff."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    crossings = rising_crossings(time, diff)
    if len(crossings) < 2:
        return np.empty(0), np.empty(0)
    index = np.searchsorted(time, crossings)
    mids = []
    swings = []
    for first, last, start, stop in zip(index, index[1:], crossings, crossings[1:]):
        cycle = diff[first:last]
        if cycle.size < 4:
            raise MeasureError("too few points in an oscillator cycle")
        mids.append(0.5 * (start + stop))
        swings.append(0.5 * (cycle.max() - cycle.min()))
    return np.array(mids), np.array(swings)


def growth_rate(time, diff, low=GROWTH_LOW, high=GROWTH_HIGH, min_cycles=GROWTH_CYCLES):
    """Growth of the envelope after a kick, in e-folds a second.

    The fit takes ln(swing) against time over the cycles from the last rise
    through low up to the first swing above high, where the tank still grows
    freely.
    """
    mids, swings = envelope(time, diff)
    if not np.all(np.isfinite(swings)):
        raise MeasureError("envelope is not finite")
    above_high = np.nonzero(swings >= high)[0]
    last = above_high[0] if above_high.size else swings.size

    # open the window after the kick's own decay
    # The kick leaves the tank above low at the start-up code, and that swing
    # decays while the pumped rail comes up, so the fit starts at the last
    # rise through low, and no earlier than the smallest swing before high.
    below_low = np.nonzero(swings[:last] < low)[0]
    first = below_low[-1] + 1 if below_low.size else 0
    if last:
        first = max(first, int(np.argmin(swings[:last])))
    if last - first < min_cycles:
        raise MeasureError(f"{last - first} cycles grow from {low} to {high} V, {min_cycles} needed")
    rate = np.polyfit(mids[first:last], np.log(swings[first:last]), 1)[0]
    if not rate > 0:
        raise MeasureError(f"the envelope does not grow ({rate:.3g} e-folds a second)")
    return float(rate)


def window_cycles(time, diff, start, stop, min_cycles=MIN_CYCLES):
    """First and last rising crossing inside [start, stop] and the cycles between."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds too few points")
    crossings = rising_crossings(time[inside], np.asarray(diff, dtype=float)[inside])
    if len(crossings) < min_cycles + 1:
        raise MeasureError(f"{len(crossings)} oscillator cycles in the window, {min_cycles + 1} needed")
    return crossings[0], crossings[-1], len(crossings) - 1


def mean_over(time, value, start, stop):
    """Mean of value over [start, stop] by the trapezoid rule, ends interpolated."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(v, t) / (stop - start))


def window_figures(wave, start, stop, min_cycles=MIN_CYCLES):
    """Core current, amplitude and frequency over the whole cycles in a window."""
    time = wave["time"]
    diff = wave["outp"] - wave["outn"]
    first, last, cycles = window_cycles(time, diff, start, stop, min_cycles)
    mids, swings = envelope(time, diff)
    inside = (mids > first) & (mids < last)
    return {
        "current": mean_over(time, wave["itank"] + wave["icore"], first, last),
        "amplitude": float(np.mean(swings[inside])),
        "freq": cycles / (last - first),
        "cycles": cycles,
    }


def judge(wave, start, stop, vdd, tolerance=STEADY_TOLERANCE, floor=AMPLITUDE_FLOOR):
    """Verdict "held", "drifting" (moving but above floor with amp_ok high) or "lost", and why."""
    time = wave["time"]
    diff = wave["outp"] - wave["outn"]
    if stop - start < T_JUDGE * (1 - 1e-9):
        raise MeasureError(f"judging window of {stop - start:.3g} s is shorter than {T_JUDGE:.3g} s")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError("the run ends before the judging window")
    span = (stop - start) / 5
    try:
        first, last, cycles = window_cycles(time, diff, start, stop, min_cycles=2)
    except MeasureError as error:
        return "lost", str(error)
    if cycles / (last - first) < MIN_FREQ:
        return "lost", f"oscillates at {cycles / (last - first) / 1e9:.3f} GHz"
    try:
        window_cycles(time, diff, start, stop)
    except MeasureError as error:
        return "lost", str(error)
    mids, swings = envelope(time, diff)
    head = swings[(mids >= start) & (mids <= start + span)]
    tail = swings[(mids >= stop - span) & (mids <= stop)]
    if head.size == 0 or tail.size == 0:
        return "lost", "no whole cycle at an end of the window"
    first, last = float(np.mean(head)), float(np.mean(tail))
    inside = (time >= start) & (time <= stop)
    if np.any(wave["amp_ok"][inside] < vdd / 2):
        return "lost", "amp_ok low"
    if last < floor:
        return "lost", f"amplitude {last:.3f} V below {floor} V"
    # A live oscillation is judged only on a settled vgate. A lost one is lost
    # whatever vgate does: once the tank stops, vgate climbs back slowly
    # without the tank's rectified swing (band 1, code 1 at ff).
    # vgate carries a ripple of about 9 mV peak to peak at the tank frequency
    # while the filter is bypassed, so its ends are means over a fifth of the
    # window, six cycles or more, not single samples.
    moved = abs(mean_over(time, wave["vgate"], stop - span, stop) - mean_over(time, wave["vgate"], start, start + span))
    if moved > SETTLED_V:
        raise UnsettledError(f"vgate still moves by {1e3 * moved:.1f} mV in the judging window")
    if abs(last - first) > tolerance * first:
        return "drifting", f"amplitude moves from {first:.3f} to {last:.3f} V"
    return "held", f"amplitude {last:.3f} V"


def interpolate_vtune(vtunes, freqs, target):
    """vtune that gives target by linear interpolation, extended from the end segments."""
    vtunes = np.asarray(vtunes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if vtunes.ndim != 1 or vtunes.shape != freqs.shape or vtunes.size < 2:
        raise MeasureError("vtune and frequency lists must match, two points or more")
    if not (np.all(np.isfinite(vtunes)) and np.all(np.isfinite(freqs))):
        raise MeasureError("vtune or frequency not finite")
    if np.any(np.diff(vtunes) <= 0):
        raise MeasureError("vtune must rise")
    slopes = np.diff(freqs)
    if not (np.all(slopes > 0) or np.all(slopes < 0)):
        raise MeasureError("frequency is not monotonic in vtune")
    order = np.argsort(freqs)
    freqs, vtunes = freqs[order], vtunes[order]
    segment = int(np.clip(np.searchsorted(freqs, target) - 1, 0, freqs.size - 2))
    f0, f1 = freqs[segment], freqs[segment + 1]
    v0, v1 = vtunes[segment], vtunes[segment + 1]
    return float(v0 + (target - f0) * (v1 - v0) / (f1 - f0))


# Co-simulated walk of make sweeps

def load_lines(vdd):
    """Tank loads, bias cell and the clocked amplitude detector."""
    return [
        "* tank loads",
        "xdiv outp outn divip divin divqp divqn ib_div2 vdd 0 div2",
        "cdivip divip 0 10f",
        "cdivin divin 0 10f",
        "cdivqp divqp 0 10f",
        "cdivqn divqn 0 10f",
        "xpeak outp outn vpk vref vdd 0 peak_det",
        "",
        "* bias, with diode loads standing in for the buffers' ibias inputs",
        "xbias ib_div2 ib_out ib_fb ib_gate vdd 0 bias",
        "xloadout ib_out ib_out 0 0 sg13_lv_nmos w=2u l=0.26u",
        "xloadfb ib_fb ib_fb 0 0 sg13_lv_nmos w=2u l=0.26u",
        "",
        *detector_clock_lines(vdd),
    ]


def run_deck(deck, workdir, log_name):
    """Run one deck in batch mode, at most three at once, and return its log text."""
    return corner.run_ngspice(deck, workdir, log_name, SLOTS)
