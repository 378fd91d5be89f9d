"""Self-checking cases for jiafrac_ctrl around the behavioural loop."""

import bisect
import math
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import analog_model as am
from model import control

# Register words
CONTROL, DIVIDER, SEED, LADDER, BAND, PUMP, STATUS, COUNT = range(8)
RUN, MANUAL, DITHER, RESTART = 1, 2, 4, 8

# Sequencer states
IDLE, START, WALK, SEARCH, RECHECK, ACQUIRE, LOCKED, BAND_FAIL, NO_START, DESCEND = range(10)
STATE_NAMES = ["IDLE", "START", "WALK", "SEARCH", "RECHECK", "ACQUIRE", "LOCKED", "BAND_FAIL", "NO_START",
               "DESCEND"]
BYPASS_STATES = {IDLE, START, WALK, DESCEND, NO_START}
BOOST_STATES = {IDLE, START, WALK, DESCEND}
CLOSED_STATES = {ACQUIRE, LOCKED}

# Ladder and band register defaults, sequencer timing and search step
STARTUP_CODE = control.STARTUP_CODE
CLASSC_CODE = control.parameter("CLASSC_CODE_RESET")
FLOOR_CODE = control.FLOOR_CODE
MARGIN = control.MARGIN
WALK_BAND = control.WALK_BAND
DWELL_CYCLES = control.DWELL_CYCLES
BOOST_CYCLES = control.BOOST_CYCLES
HALF_STEP = control.HALF_STEP
T_REF_PS = round(1e12 / control.F_REF)

# Cycles from amp_ok at the pin to the sequencer's next state
AMP_OK_LATENCY = control.AMP_OK_SYNC_CYCLES + 1

# Band presets of the vco bench at tt. The search's half step and acceptance
# come from their spacing, so every case runs on these bands. A plan of wider
# steps leaves targets between bands that the search rightly fails.
PRESETS_TT = Path(__file__).resolve().parents[2] / "tests" / "cases" / "vco_presets_tt.txt"


def ladder_word(startup=STARTUP_CODE, classc=CLASSC_CODE, floor=FLOOR_CODE, margin=MARGIN):
    """LADDER register value."""
    return margin << 12 | floor << 8 | classc << 4 | startup


def status_fields(status):
    """STATUS register fields by name."""
    return {"state": status & 0xF, "lock": status >> 4 & 1, "amp_ok": status >> 5 & 1,
            "band": status >> 6 & 7, "ladder": status >> 9 & 0xF, "classc": status >> 13 & 0xF,
            "failing": status >> 17 & 0xF, "failing_seen": status >> 21 & 1, "bypass": status >> 22 & 1,
            "lowest": status >> 23 & 0xF, "ceiling": status >> 27 & 1, "raises": status >> 28 & 0xF}


def divider_word(n):
    """Integer and 20-bit fraction of N for the DIVIDER register."""
    n_int = math.floor(n)
    n_frac = round((n - n_int) * 2**20)
    if n_frac == 2**20:
        n_int, n_frac = n_int + 1, 0
    return n_int, n_frac


class Bench:
    """Clocks, analog model and checks around the DUT."""

    def __init__(self, dut, name, amplitude=None, running=False, presets=None, fb_delay_ps=T_REF_PS // 2 + 1000):
        self.dut = dut
        self.name = name
        presets = am.read_presets(PRESETS_TT) if presets is None else presets
        self.model = am.LoopModel(amplitude=amplitude or am.AmplitudeModel(), presets=presets,
                                  frequency=am.band_centre(WALK_BAND, presets))
        self.fb_delay_ps = fb_delay_ps
        self.model.amplitude.running = running
        self.n = 13 + 209715 / 2**20
        self.ref_cycles = 0
        self.fb_edges = 0
        self.fb_last = None
        self.fb_period = None
        self.trace = []
        self.edges = []
        self.misses = []

    @property
    def target(self):
        return 2 * self.n * am.F_REF

    def check(self, condition, text):
        if condition:
            self.dut._log.info("%s: pass: %s", self.name, text)
        else:
            self.dut._log.error("%s: MISS: %s", self.name, text)
            self.misses.append(text)

    def finish(self):
        assert not self.misses, f"{self.name}: {len(self.misses)} missed checks: {self.misses}"

    async def start(self):
        dut = self.dut
        for signal in (dut.ref_clk, dut.fb_clk, dut.amp_ok, dut.early, dut.late,
                       dut.psel, dut.penable, dut.pwrite):
            signal.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.rst_n.value = 0
        cocotb.start_soon(self.reference())
        cocotb.start_soon(self.feedback())
        await self.cycles(10)
        dut.rst_n.value = 1
        self.reset_cycle = self.ref_cycles

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.ref_clk)

    async def reference(self):
        """Reference clock with one model update at each rising edge."""
        dut = self.dut
        while True:
            await Timer(T_REF_PS // 2, unit="ps")
            dut.ref_clk.value = 1
            self.ref_cycles += 1
            now = get_sim_time(unit="ps")
            fb_phase = self.fb_edges
            if self.fb_period:
                fb_phase += min((now - self.fb_last) / self.fb_period, 0.999)
            band = int(dut.band.value)
            ladder = int(dut.ladder.value)
            state = int(dut.state.value)
            lock = int(dut.lock.value)
            bypass = int(dut.vgate_bypass.value)
            preset = int(dut.preset.value)
            pump = int(dut.pump_enable.value)
            boost = int(dut.boost_en.value)
            amp_ok = int(dut.amp_ok.value)
            self.model.step(self.ref_cycles, fb_phase, band, ladder, preset, pump, bypass)
            self.trace.append((self.ref_cycles, state, lock, band, ladder,
                               self.model.frequency, self.model.amplitude.running, bypass,
                               preset, pump, self.model.vtune, now, boost, amp_ok))
            await Timer(T_REF_PS // 2, unit="ps")
            dut.ref_clk.value = 0

            # Let a model without analog delay answer within the cycle
            if hasattr(self.model.amplitude, "answer"):
                self.model.amplitude.answer(int(dut.ladder.value), int(dut.band.value))
            dut.amp_ok.value = int(self.model.amplitude.amp_ok)
            dut.early.value = int(self.model.early)
            dut.late.value = int(self.model.late)

    async def feedback(self):
        """Divider output: 2 P VCO periods a cycle, none while the VCO is stopped.

        The first edge comes fb_delay_ps after the reference edge at which the
        tank started, so that a case can set the counter's phase.
        """
        dut = self.dut
        t_next = None
        while True:
            if not self.model.amplitude.running:
                dut.fb_clk.value = 0
                self.fb_period = None
                t_next = None
                await RisingEdge(dut.ref_clk)
                continue
            now = get_sim_time(unit="ps")
            if t_next is None:
                t_next = now + self.fb_delay_ps
            await Timer(max(1, round(t_next) - now), unit="ps")
            dut.fb_clk.value = 1
            self.fb_edges += 1
            self.fb_last = get_sim_time(unit="ps")
            ratio = int(dut.p.value)
            self.edges.append((self.fb_last, ratio))
            period = 2 * ratio / self.model.frequency * 1e12
            self.fb_period = period
            t_next += period
            await Timer(max(1, round(period / 2)), unit="ps")
            dut.fb_clk.value = 0

    async def write(self, word, data):
        """APB3 write: setup phase, then access phase."""
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = word * 4
        dut.pwdata.value = data
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, word):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.paddr.value = word * 4
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        await Timer(1, unit="ns")
        value = int(dut.prdata.value)
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        return value

    async def set_n(self, n):
        self.n = n
        n_int, n_frac = divider_word(n)
        await self.write(DIVIDER, (n_int << 20) | n_frac)

    async def run_until(self, states, limit):
        """Run until the sequencer enters one of states, or for limit cycles."""
        for _ in range(limit):
            await FallingEdge(self.dut.ref_clk)
            if int(self.dut.state.value) in states:
                return True
        return False

    def state(self):
        return int(self.dut.state.value)

    def states_seen(self, since=0):
        # The trace holds the state before each edge, so skip the edge at since
        return {entry[1] for entry in self.trace if entry[0] > since + 1}

    def mean_error_ppm(self, cycles):
        """VCO frequency error from the feedback edges of the last cycles."""
        start = get_sim_time(unit="ps") - cycles * T_REF_PS
        recent = [edge for edge in self.edges if edge[0] >= start]
        if len(recent) < 2:
            return math.inf
        vco_cycles = sum(2 * ratio for _, ratio in recent[:-1])
        frequency = vco_cycles / (recent[-1][0] - recent[0][0]) * 1e12
        return (frequency / self.target - 1) * 1e6

    def log_state(self):
        state = self.state()
        self.dut._log.info("%s: state %s, band %d, ladder %d, lock %d, VCO %.4f GHz",
                           self.name, STATE_NAMES[state] if state < 9 else state,
                           int(self.dut.band.value), int(self.dut.ladder.value),
                           int(self.dut.lock.value), self.model.frequency / 1e9)


def search_bands(bench, shift_hz=0.0):
    """Bands the logic's search can return for the bench's target, the count rounded both ways.

    shift_hz moves every band, as a change of the ladder code does.
    """
    n = bench.target / (2 * am.F_REF)
    outcomes = control.search_outcomes(lambda band: am.band_centre(band, bench.model.presets) + shift_hz,
                                       control.target_sixteenths(n))
    return sorted(band for band, fail in outcomes if not fail)


def check_band(bench, where=""):
    """Check the band in use against the search's outcomes; return it."""
    band = int(bench.dut.band.value)
    bands = search_bands(bench)
    bench.check(band in bands, f"{where}band {band} is one that the logic's search returns {bands}")
    return band


async def lock_from_cold(bench, limit_us=20.0):
    """Start from reset and run to lock; return the lock time in microseconds."""
    await bench.start()
    locked = await bench.run_until({LOCKED, BAND_FAIL, NO_START}, round(30e-6 / am.T_REF))
    bench.log_state()
    time_us = (bench.ref_cycles - bench.reset_cycle) * am.T_REF * 1e6
    bench.check(locked and bench.state() == LOCKED, f"locked ({time_us:.2f} us)")
    bench.check(time_us <= limit_us, f"lock within {limit_us} us ({time_us:.2f} us)")
    return time_us


# Failing code of the default amplitude model, one below its amplitude code 5
DEFAULT_FAILING = 4
DEFAULT_CLASSC = control.classc_code(DEFAULT_FAILING)


@cocotb.test()
async def cold_start(dut):
    """Normal cold start to lock on the searched band at the class-C code of the walk."""
    bench = Bench(dut, "cold_start")
    await lock_from_cold(bench)
    check_band(bench)
    bench.check(int(dut.ladder.value) == DEFAULT_CLASSC,
                f"ladder at the failing code {DEFAULT_FAILING} plus the margin {MARGIN} ({int(dut.ladder.value)})")

    # Hold lock and settle to 50 ppm
    since = bench.ref_cycles
    await bench.cycles(250)
    error = bench.mean_error_ppm(250)
    bench.check(abs(error) < 50, f"VCO within 50 ppm of target ({error:.1f} ppm)")
    bench.check(bench.states_seen(since) == {LOCKED}, "lock held for 2 us")
    status = status_fields(await bench.read(STATUS))
    bench.check(status["state"] == LOCKED and status["lock"] == 1,
                f"status reads LOCKED with lock ({STATE_NAMES[status['state']]}, {status['lock']})")
    bench.check((status["failing_seen"], status["failing"], status["classc"], status["bypass"])
                == (1, DEFAULT_FAILING, DEFAULT_CLASSC, 0),
                f"status reads failing code {DEFAULT_FAILING}, class-C code {DEFAULT_CLASSC}, filter engaged "
                f"({status})")
    ladder = await bench.read(LADDER)
    bench.check(ladder == ladder_word(), f"LADDER reads its reset values ({ladder:#06x})")
    bench.finish()


def first_entries(bench, since=0):
    """First traced cycle of each state after since."""
    first = {}
    for entry in bench.trace:
        if entry[0] > since + 1:
            first.setdefault(entry[1], entry[0])
    return first


def report_cycles(bench, step, measured, expected):
    """Log a step's measured cycles beside the logic's count and check that they agree."""
    bench.dut._log.info("STEP %s %s measured %s control %s", bench.name, step, measured, expected)
    bench.check(measured == expected, f"{step}: {measured} cycles, control gives {expected}")


@cocotb.test()
async def cold_start_cycles(dut):
    """Cycles of each step of a cold start against the counts of model.control.

    amp_ok answers within the cycle, so that every cycle measured is the logic's own.
    """
    amplitude = am.StepAmplitude(failing_code=(DEFAULT_FAILING,) * 8)
    amplitude.rail = lambda: int(dut.sequencer.rail_ready.value)
    bench = Bench(dut, "cold_start_cycles", amplitude=amplitude)
    await bench.start()
    reached = await bench.run_until({ACQUIRE, BAND_FAIL, NO_START}, round(20e-6 / am.T_REF))
    bench.check(reached and bench.state() == ACQUIRE, f"cold start reached ACQUIRE ({STATE_NAMES[bench.state()]})")
    await bench.cycles(2)

    # The trace gives each cycle's state, so a state entered at edge k first shows at k + 1
    first = first_entries(bench, bench.reset_cycle)
    missing = {WALK, SEARCH, RECHECK, ACQUIRE} - set(first)
    bench.check(not missing, f"every step of the cold start traced (missing {names(sorted(missing))})")
    if not missing:
        walk, returns = control.walk_cycles(DEFAULT_FAILING)
        report_cycles(bench, "startup", first[WALK] - 1 - bench.reset_cycle, control.startup_cycles())
        report_cycles(bench, f"walk failing {DEFAULT_FAILING}", first[SEARCH] - first[WALK], walk)
        report_cycles(bench, "search", first[RECHECK] - first[SEARCH], control.search_cycles())
        report_cycles(bench, "recheck", first[ACQUIRE] - first[RECHECK], control.recheck_cycles())
        starts = [entry for entry in rail_waits(bench, first[WALK]) if entry["from"] == WALK]
        bench.check(len(starts) == returns, f"{len(starts)} returns to the start-up code, control gives {returns}")

    # Walk again from a restart at other failing codes
    for failing in (FLOOR_CODE - 1, FLOOR_CODE, STARTUP_CODE - MARGIN + 1):
        amplitude.failing_code = (failing,) * 8
        since = bench.ref_cycles
        await bench.write(CONTROL, RUN | RESTART)
        reached = await bench.run_until({RECHECK, BAND_FAIL, NO_START}, round(20e-6 / am.T_REF))
        await bench.cycles(2)
        first = first_entries(bench, since)
        if not (reached and bench.state() == RECHECK and {WALK, SEARCH} <= set(first)):
            bench.check(False, f"failing code {failing}: walk ended in the search ({STATE_NAMES[bench.state()]})")
            continue
        walk, returns = control.walk_cycles(failing)
        report_cycles(bench, f"walk failing {failing}", first[SEARCH] - first[WALK], walk)
        starts = [entry for entry in rail_waits(bench, first[WALK]) if entry["from"] == WALK]
        bench.check(len(starts) == returns,
                    f"failing code {failing}: {len(starts)} returns to the start-up code, control gives {returns}")
        status = status_fields(await bench.read(STATUS))
        code = control.classc_code(failing)
        bench.check(status["classc"] == code, f"failing code {failing}: class-C code {code} ({status['classc']})")
    bench.finish()



@cocotb.test()
async def walk_drop_phase(dut):
    """The walk marks the code that control.walk_failing_code reads from amp_ok at the pin.

    amp_ok falls at cycles on both sides of a step, where the synchronizer
    decides between the dwell's code and the next one. The benches read the
    walk's failing code from a stepped transistor run through that function.
    """
    amplitude = am.DropAmplitude(code=DEFAULT_FAILING + 1)
    amplitude.rail = lambda: int(dut.sequencer.rail_ready.value)
    bench = Bench(dut, "walk_drop_phase", amplitude=amplitude)
    await bench.start()
    for after in (1, DWELL_CYCLES - control.AMP_OK_SYNC_CYCLES, DWELL_CYCLES - control.AMP_OK_SYNC_CYCLES + 1,
                  DWELL_CYCLES, DWELL_CYCLES + 1):
        amplitude.arm(after)
        since = bench.ref_cycles
        await bench.write(CONTROL, RUN | RESTART)
        reached = await bench.run_until({SEARCH, BAND_FAIL, NO_START}, round(20e-6 / am.T_REF))
        await bench.cycles(2)
        where = f"amp_ok low {after} cycles after code {amplitude.code}"
        walk = first_cycle(bench, lambda entry: entry[1] == WALK, since)
        back = None if walk is None else first_cycle(bench, lambda entry: entry[1] == START, walk)
        if not (reached and back):
            bench.check(False, f"{where}: walk and return traced ({STATE_NAMES[bench.state()]})")
            continue

        # The trace holds each pin and code before its edge, so entry k + 1 holds the code edge k leaves
        entries = [entry for entry in bench.trace if walk <= entry[0] <= back]
        samples = [entry[13] for entry in entries[:-1]]
        codes = [entry[4] for entry in entries[1:]] + [entries[-1][4]] * (control.AMP_OK_SYNC_CYCLES - 1)
        expected = control.walk_failing_code(samples, codes)
        status = status_fields(await bench.read(STATUS))
        bench.check(status["failing_seen"] == 1 and status["failing"] == expected,
                    f"{where}: status reads failing code {expected} ({status['failing']})")
    bench.finish()

async def expect_band_fail(dut, name, n):
    bench = Bench(dut, name)
    await bench.start()
    await bench.set_n(n)
    ended = await bench.run_until({BAND_FAIL, LOCKED, NO_START, ACQUIRE}, round(20e-6 / am.T_REF))
    bench.log_state()
    bench.check(ended and bench.state() == BAND_FAIL, f"N = {n} ({bench.target / 1e9:.3f} GHz) ends in BAND_FAIL")
    await bench.cycles(500)
    bench.check(bench.states_seen(bench.ref_cycles - 500) == {BAND_FAIL}, "BAND_FAIL holds")
    bench.check(int(dut.preset.value) == 1 and int(dut.lock.value) == 0, "loop stays preset, no lock")
    bench.finish()


@cocotb.test()
async def band_fail_above(dut):
    """A target above every band must end in BAND_FAIL."""
    await expect_band_fail(dut, "band_fail_above", 14.5)


@cocotb.test()
async def band_fail_below(dut):
    """A target below every band must end in BAND_FAIL."""
    await expect_band_fail(dut, "band_fail_below", 11.8)


R43_BAND = 3
SEARCH_PHASES = 12


async def search_from_reset(bench, n, delay_ps):
    """Reset with the tank stopped and run to the end of the search; return the state, band and cycles.

    The feedback clock's first edge comes delay_ps after the tank starts, and
    everything else repeats from one reset to the next, so the delay sets the
    counter's phase. The band is the search's own in its last cycle, because
    BAND_FAIL shows the BAND register instead.
    """
    dut = bench.dut
    dut.rst_n.value = 0
    stop_oscillator(bench)
    bench.fb_delay_ps = delay_ps
    await bench.cycles(10)
    dut.rst_n.value = 1
    since = bench.ref_cycles
    await bench.set_n(n)
    await bench.run_until({RECHECK, BAND_FAIL, NO_START}, round(20e-6 / am.T_REF))
    searched = [entry for entry in bench.trace if entry[0] > since + 1 and entry[1] == SEARCH]
    band = searched[-1][3] if searched else None
    return bench.state(), band, bench.ref_cycles - since


@cocotb.test()
async def band_search_tt_presets(dut):
    """The search on the vco bench's tt presets, over the counter's phase, against control.search_outcomes."""
    bench = Bench(dut, "band_search_tt_presets")
    presets = bench.model.presets
    await bench.start()
    spacing = min(abs(presets[band] - presets[band + 1]) for band in range(7))
    count_hz = 16 * control.SIXTEENTH_HZ
    reach = spacing / 2 + count_hz
    dut._log.info("band_search_tt_presets: narrowest spacing %.1f MHz, a band must lie within %.1f MHz, "
                  "half step %d and acceptance %d sixteenths", spacing / 1e6, reach / 1e6,
                  control.HALF_STEP, control.ACCEPT)

    # Targets at both ends of the range, and beyond either end band
    targets = [(12.8, SEARCH_PHASES), (13.44, SEARCH_PHASES), (presets[7] * 0.97 / (2 * am.F_REF), 3),
               (presets[0] * 1.03 / (2 * am.F_REF), 3)]
    for n, phases in targets:
        target = 2 * n * am.F_REF
        outcomes = control.search_outcomes(lambda band: presets[band], control.target_sixteenths(n))
        must_fail = all(fail for _, fail in outcomes)
        fb_period_ps = 2 * control.SEARCH_RATIO / target * 1e12
        found = []
        for phase in range(phases):
            state, band, cycles = await search_from_reset(bench, n, T_REF_PS + phase * fb_period_ps / phases)
            outcome = (band, state == BAND_FAIL)
            found.append(outcome)
            where = f"N = {n:.4f} ({target / 1e9:.4f} GHz), phase {phase} of {phases}"
            bench.check(state in (RECHECK, BAND_FAIL) and outcome in outcomes,
                        f"{where}: {STATE_NAMES[state]} on band {band} is one of control's outcomes {outcomes}")
            if must_fail:
                bench.check(state == BAND_FAIL, f"{where}: ends in BAND_FAIL ({STATE_NAMES[state]})")
                continue
            miss = presets[band] - target
            bench.check(state == RECHECK and abs(miss) <= reach,
                        f"{where}: band {band} preset {miss / 1e6:+.1f} MHz from the target, within "
                        f"{reach / 1e6:.1f} MHz ({STATE_NAMES[state]}, {cycles} cycles)")
            if n == 12.8:
                bench.check(band != R43_BAND, f"{where}: not band {R43_BAND}, the band of R43 ({band})")
        dut._log.info("band_search_tt_presets: N = %.4f, outcomes %s, found %s", n, outcomes,
                      sorted(set(found)))
        bench.check(len(found) == phases, f"N = {n:.4f}: {len(found)} of {phases} phases searched")
    bench.finish()


@cocotb.test()
async def band_boundaries(dut):
    """Targets one count either side of each band decision."""
    bench = Bench(dut, "band_boundaries")
    await bench.start()
    for band in range(7):
        # The decision between band and band + 1 lies half a step below its count
        boundary = am.expected_count(am.band_centre(band, bench.model.presets)) - HALF_STEP / 16
        for side, expected in ((+1, band), (-1, band + 1)):
            n = (boundary + side) / 24
            await bench.set_n(n)
            await bench.write(CONTROL, RUN | RESTART)
            await bench.run_until({RECHECK, ACQUIRE, BAND_FAIL, NO_START}, 2000)
            chosen = int(dut.band.value)
            bench.check(bench.state() in (RECHECK, ACQUIRE) and chosen == expected,
                        f"count {boundary + side:.2f} (N = {n:.5f}) picks band {expected} "
                        f"(got {chosen}, {STATE_NAMES[bench.state()]})")
    bench.finish()


async def offset_never_locks(dut, name, ppm):
    """Hold the VCO a fixed offset from the target with the loop closed."""
    bench = Bench(dut, name, running=True)
    band = am.nearest_band(bench.target, bench.model.presets)
    if ppm > 0:
        bench.model.f_floor = bench.target * (1 + ppm * 1e-6)
    else:
        bench.model.f_ceiling = bench.target * (1 + ppm * 1e-6)
    await bench.start()
    await bench.write(BAND, band)
    await bench.write(LADDER, ladder_word(classc=4))
    await bench.write(CONTROL, RUN | MANUAL)
    since = bench.ref_cycles
    errors = 0
    for _ in range(5000):
        await FallingEdge(dut.ref_clk)
        errors += bench.model.early or bench.model.late
    error = bench.mean_error_ppm(1000)
    bench.log_state()
    bench.check(abs(error - ppm) < 20, f"VCO held {ppm:+d} ppm off ({error:+.0f} ppm)")
    bench.check(0 < errors < 5000, f"phase leaves the window ({errors} flagged cycles)")
    bench.check(LOCKED not in bench.states_seen(since) and not any(e[2] for e in bench.trace if e[0] > since + 1),
                "never reports lock in 40 us")
    bench.finish()


@cocotb.test()
async def offset_plus_1000ppm(dut):
    """A VCO 1000 ppm fast must never report lock."""
    await offset_never_locks(dut, "offset_plus_1000ppm", +1000)


@cocotb.test()
async def offset_minus_1000ppm(dut):
    """A VCO 1000 ppm slow must never report lock."""
    await offset_never_locks(dut, "offset_minus_1000ppm", -1000)


@cocotb.test()
async def loss_of_lock(dut):
    """Pull the VCO 0.5 % off after lock: lock must drop and stay down."""
    bench = Bench(dut, "loss_of_lock")
    await lock_from_cold(bench)
    await bench.cycles(100)
    bench.model.f_ceiling = bench.target * 0.995
    since = bench.ref_cycles
    dropped = await bench.run_until({ACQUIRE, IDLE, START, NO_START}, 300)
    bench.log_state()
    cycles = bench.ref_cycles - since
    bench.check(dropped and bench.state() == ACQUIRE and int(dut.lock.value) == 0,
                f"lock drops to ACQUIRE within 300 cycles ({cycles})")
    await bench.cycles(1000)
    bench.check(int(dut.lock.value) == 0 and bench.state() == ACQUIRE, "lock stays down while pulled")
    bench.finish()


def stop_oscillator(bench):
    """Stop the model oscillator; it starts again only after a full start time."""
    bench.model.amplitude.running = False
    bench.model.amplitude.start_timer = 0


def first_cycle(bench, condition, since=0):
    """First traced cycle after since that meets condition, or None."""
    return next((entry[0] for entry in bench.trace if entry[0] > since + 1 and condition(entry)), None)


def check_bypass(bench, since=0):
    """The vgate filter is bypassed exactly in the start-up states."""
    wrong = [(entry[0], STATE_NAMES[entry[1]]) for entry in bench.trace
             if entry[0] > since + 1 and entry[7] != (entry[1] in BYPASS_STATES)]
    bench.check(not wrong, f"vgate bypassed in start-up and walk only ({len(wrong)} cycles wrong, first {wrong[:1]})")


def check_boost(bench, since=0):
    """The rail is on in the start-up states and off in the search, acquisition and lock."""
    wrong = [(entry[0], STATE_NAMES[entry[1]]) for entry in bench.trace
             if entry[0] > since + 1 and entry[1] != NO_START and entry[12] != (entry[1] in BOOST_STATES)]
    bench.check(not wrong, f"boost_en high from reset to the class-C code and before each return, low in the "
                f"search and the loop ({len(wrong)} cycles wrong, first {wrong[:1]})")


def rail_waits(bench, since=0):
    """Every entry into START after since, with the ladder, boost_en and amp_ok through it."""
    entries = [entry for entry in bench.trace if entry[0] > since]
    if any(len(entry) < 14 for entry in entries):
        raise ValueError("trace entries carry no boost_en or amp_ok")
    waits = []
    for index in range(1, len(entries)):
        before, entry = entries[index - 1], entries[index]
        if entry[1] != START or before[1] == START or entry[0] <= since + 1:
            continue
        run = [entry]
        for later in entries[index + 1:]:
            if later[1] != START:
                break
            run.append(later)
        to_startup = next((k for k, item in enumerate(run) if item[4] == STARTUP_CODE), None)
        amp_ok = next((k for k, item in enumerate(run) if item[13]), None)
        waits.append({"cycle": entry[0], "from": before[1], "code": before[4], "boost_before": before[12],
                      "length": len(run), "complete": run[-1] is not entries[-1],
                      "boost": all(item[12] for item in run), "to_startup": to_startup,
                      "held": all(item[4] == before[4] for item in run[:to_startup or len(run)]),
                      "running": all(item[6] for item in run), "amp_ok": amp_ok})
    return waits


def check_rail_waits(bench, since=0):
    """boost_en is high through START, and the rail gets its wait before amp_ok is taken.

    A drop with boost_en low holds its code for the wait and reaches the
    start-up code BOOST_CYCLES cycles after the entry into START. A drop with
    boost_en still high goes to the start-up code at once and leaves START
    AMP_OK_LATENCY cycles after amp_ok is back. After reset or a restart the
    ladder is already there.
    """
    waits = rail_waits(bench, since)
    for wait in waits:
        where = f"START at cycle {wait['cycle']} from {STATE_NAMES[wait['from']]} at code {wait['code']}"
        bench.check(wait["boost"], f"{where}: boost_en high throughout")
        if wait["from"] != IDLE and wait["boost_before"]:
            bench.check(wait["to_startup"] == 0, f"{where}: start-up code at once, the rail still up "
                        f"({wait['to_startup']})")
            if wait["complete"]:
                expected = None if wait["amp_ok"] is None else wait["amp_ok"] + AMP_OK_LATENCY
                bench.check(wait["length"] == expected,
                            f"{where}: no rail wait, START ends {AMP_OK_LATENCY} cycles after amp_ok "
                            f"({wait['length']} cycles, amp_ok in cycle {wait['amp_ok']})")
            continue
        expected = 0 if wait["from"] == IDLE else BOOST_CYCLES
        bench.check(wait["to_startup"] == expected and wait["held"],
                    f"{where}: start-up code reached {expected} cycles in, the code held till then "
                    f"({wait['to_startup']}, held {wait['held']})")
        if wait["complete"]:
            bench.check(wait["length"] >= BOOST_CYCLES + 1,
                        f"{where}: amp_ok taken only after the {BOOST_CYCLES}-cycle wait ({wait['length']} cycles)")
    return waits


def check_returned(bench, failing, since=0):
    """The ladder went back to the start-up code after reaching the failing code."""
    low = first_cycle(bench, lambda entry: entry[4] <= failing, since)
    back = low is not None and first_cycle(bench, lambda entry: entry[4] == STARTUP_CODE, low) is not None
    bench.check(back, f"ladder went back to the start-up code after the drop at code {failing}")


async def lock_at(bench, limit_us, since_cycle):
    """Run to lock; return whether it locked, and log the time from since_cycle."""
    locked = await bench.run_until({LOCKED, BAND_FAIL, NO_START}, round(limit_us * 1e-6 / am.T_REF))
    bench.log_state()
    time_us = (bench.ref_cycles - since_cycle) * am.T_REF * 1e6
    bench.check(locked and bench.state() == LOCKED, f"locked ({time_us:.2f} us)")
    return time_us


async def corner_walk(dut, corner):
    """Walk, search and lock against a corner's hold runs at both ends of the range."""
    bench = Bench(dut, f"walk_{corner}", amplitude=am.corner_amplitude(corner))
    failing = am.HOLD_RUNS[corner]["failing_code"]
    await bench.start()
    for n in (12.8, 13.44):
        since = bench.ref_cycles
        await bench.set_n(n)
        await bench.write(CONTROL, RUN | RESTART)
        time_us = await lock_at(bench, 30.0, since)
        bench.check(time_us <= 20.0, f"N = {n}: lock within 20 us ({time_us:.2f} us)")
        band = check_band(bench, f"N = {n}: ")
        code = am.calibrated_code(failing, band)
        bench.check(int(dut.ladder.value) == code, f"N = {n}: ladder at code {code} ({int(dut.ladder.value)})")
        volts = am.classc_amplitude(corner, band, int(dut.ladder.value))
        bench.check(volts >= am.AMP_OK_V, f"N = {n}: model amplitude {volts:.2f} V at the code in use")
        status = status_fields(await bench.read(STATUS))
        if failing[WALK_BAND] >= FLOOR_CODE:
            walked = (1, failing[WALK_BAND])
            check_returned(bench, failing[WALK_BAND], since)
        else:
            walked = (0, 0)
        bench.check((status["failing_seen"], status["failing"]) == walked,
                    f"N = {n}: status reads the walk's failing code {walked} "
                    f"({status['failing_seen']}, {status['failing']})")
        bench.check(status["classc"] == code and status["bypass"] == 0,
                    f"N = {n}: status reads class-C code {code} with the filter engaged ({status})")
        check_bypass(bench, since)
        check_boost(bench, since)
    bench.finish()


@cocotb.test()
async def walk_tt(dut):
    """Class-C walk against the tt hold runs."""
    await corner_walk(dut, "tt")


@cocotb.test()
async def walk_ss(dut):
    """Class-C walk against the ss hold runs."""
    await corner_walk(dut, "ss")


@cocotb.test()
async def walk_ff(dut):
    """Class-C walk against the ff hold runs."""
    await corner_walk(dut, "ff")


def floor_steps(bench, since=0, floor=FLOOR_CODE):
    """Ladder codes after the walk reached the floor, in order, repeats merged."""
    reached = first_cycle(bench, lambda entry: entry[1] == WALK and entry[4] == floor, since)
    codes = []
    for entry in bench.trace:
        if reached and entry[0] >= reached and (not codes or codes[-1] != entry[4]):
            codes.append(entry[4])
    return codes


@cocotb.test()
async def walk_floor(dut):
    """A part that holds at the floor counts as failing one code below it and keeps its margin."""
    amplitude = am.AmplitudeModel(hold_code=(0,) * 8, amp_code=(0,) * 8)
    bench = Bench(dut, "walk_floor", amplitude=amplitude)
    await lock_from_cold(bench)
    held = control.classc_code(FLOOR_CODE - 1)
    bench.check(int(dut.ladder.value) == held,
                f"ladder at the floor {FLOOR_CODE} minus one plus the margin {MARGIN} ({int(dut.ladder.value)})")
    steps = floor_steps(bench)
    bench.check(steps == [FLOOR_CODE, held], f"straight from the floor to code {held}, held there ({steps})")
    walk = first_cycle(bench, lambda entry: entry[1] == WALK)
    bench.check(walk is not None and first_cycle(bench, lambda entry: entry[1] == START, walk) is None,
                "no return to the start-up code")
    status = status_fields(await bench.read(STATUS))
    bench.check((status["failing_seen"], status["classc"]) == (0, held),
                f"status reads no failing code and class-C code {held} ({status})")
    check_bypass(bench)
    check_boost(bench)

    # Stop the oscillator in lock: the rerun holds at the floor but settles one code above the lost one
    since = bench.ref_cycles
    stop_oscillator(bench)
    lost = await bench.run_until(set(range(16)) - {LOCKED}, 100)
    bench.check(lost and bench.state() == START, f"back to START ({STATE_NAMES[bench.state()]})")
    time_us = await lock_at(bench, 30.0, since)
    raised = held + 1
    bench.check(time_us <= 20.0, f"relock within 20 us of the loss ({time_us:.2f} us)")
    bench.check(int(dut.ladder.value) == raised, f"ladder at the lost code plus one ({int(dut.ladder.value)})")
    bench.check({WALK, DESCEND} <= bench.states_seen(since), "walk reran, then a dwell at the raised code")
    status = status_fields(await bench.read(STATUS))
    bench.check((status["failing_seen"], status["classc"], status["lowest"]) == (0, raised, raised),
                f"status reads no failing code, class-C code {raised} and lowest code {raised} ({status})")
    check_bypass(bench, since)
    check_boost(bench, since)
    bench.finish()


@cocotb.test()
async def walk_raised_floor(dut):
    """With a raised floor, a part failing below it keeps its margin over the floor minus one."""
    floor = 3
    bench = Bench(dut, "walk_raised_floor")
    await bench.start()
    await bench.write(LADDER, ladder_word(floor=floor))
    for failing in (floor - 1, floor, floor - 2):
        # The tank stops one code below its hold code, and amp_ok with it
        bench.model.amplitude.hold_code = (failing + 1,) * 8
        bench.model.amplitude.amp_code = (failing + 1,) * 8
        since = bench.ref_cycles
        await bench.write(CONTROL, RUN | RESTART)
        time_us = await lock_at(bench, 30.0, since)
        expected = control.classc_code(failing, floor=floor)
        where = f"floor {floor}, failing code {failing}"
        bench.check(int(dut.ladder.value) == expected, f"{where}: ladder at code {expected} ({int(dut.ladder.value)}, "
                    f"{time_us:.2f} us)")
        status = status_fields(await bench.read(STATUS))
        dropped = failing >= floor
        walked = (int(dropped), failing if dropped else 0, expected, 0)
        bench.check((status["failing_seen"], status["failing"], status["classc"], status["raises"]) == walked,
                    f"{where}: status reads seen, failing, class-C code and raises {walked} ({status})")
        lowest = min(entry[4] for entry in bench.trace if entry[0] > since + 1 and entry[1] == WALK)
        bench.check(lowest == max(failing, floor), f"{where}: walk down to code {max(failing, floor)} ({lowest})")
        if not dropped:
            steps = floor_steps(bench, since, floor)
            bench.check(steps == [floor, expected], f"{where}: straight from the floor to code {expected} ({steps})")
        check_bypass(bench, since)
        check_boost(bench, since)
        check_rail_waits(bench, since)
    bench.finish()


async def amplitude_lost(dut, name, state):
    """Lose the oscillator in a closed-loop state: the whole start-up must rerun."""
    bench = Bench(dut, name)
    if state == LOCKED:
        await lock_from_cold(bench)
    else:
        await bench.start()
        reached = await bench.run_until({state}, round(30e-6 / am.T_REF))
        bench.check(reached, f"reached {STATE_NAMES[state]}")
    await bench.cycles(30)
    bench.check(bench.state() == state, f"still in {STATE_NAMES[state]} before the loss")
    lost_code = int(dut.ladder.value)

    # Heat the part: codes up to 8 no longer hold
    bench.model.amplitude.hold_code = (9,) * 8
    bench.model.amplitude.amp_code = (9,) * 8
    since = bench.ref_cycles
    lost = await bench.run_until(set(range(16)) - {state}, 100)
    bench.check(lost and bench.state() == START and int(dut.ladder.value) == lost_code and int(dut.boost_en.value),
                f"back to START with the rail on, the lost code held for the rail wait "
                f"({STATE_NAMES[bench.state()]}, {int(dut.ladder.value)}, boost_en {int(dut.boost_en.value)})")
    time_us = await lock_at(bench, 30.0, since)
    seen = bench.states_seen(since)
    bench.check({START, WALK, DESCEND, SEARCH, RECHECK} <= seen,
                f"start-up, walk, search and recheck rerun ({sorted(STATE_NAMES[s] for s in seen)})")
    bench.check(time_us <= 20.0, f"relock within 20 us of the loss ({time_us:.2f} us)")
    relock = control.classc_code(8)
    bench.check(int(dut.ladder.value) == relock,
                f"ladder at the new failing code 8 plus {MARGIN} ({int(dut.ladder.value)})")
    bench.check(int(dut.ladder.value) > lost_code,
                f"relock code {int(dut.ladder.value)} above the lost code {lost_code}")
    check_returned(bench, 8, first_cycle(bench, lambda entry: entry[1] == WALK, since))
    check_bypass(bench, since)
    check_boost(bench, since)
    status = status_fields(await bench.read(STATUS))
    bench.check((status["failing_seen"], status["failing"], status["classc"], status["lowest"])
                == (1, 8, relock, lost_code + 1),
                f"status reads failing code 8, class-C code {relock} and lowest code {lost_code + 1} ({status})")
    check_release(bench, math.floor(bench.n))
    bench.finish()


@cocotb.test()
async def amp_lost_in_lock(dut):
    """The oscillator stops in lock: start-up and walk rerun and the loop locks again."""
    await amplitude_lost(dut, "amp_lost_in_lock", LOCKED)


@cocotb.test()
async def amp_lost_in_acquisition(dut):
    """The oscillator stops in acquisition: start-up and walk rerun and the loop locks."""
    await amplitude_lost(dut, "amp_lost_in_acquisition", ACQUIRE)


@cocotb.test()
async def amp_lost_at_startup_code(dut):
    """The oscillator stops in lock at the start-up code: no rerun, NO_START."""
    amplitude = am.AmplitudeModel(hold_code=(13,) * 8, amp_code=(13,) * 8)
    bench = Bench(dut, "amp_lost_at_startup_code", amplitude=amplitude)
    await lock_from_cold(bench)
    bench.check(int(dut.ladder.value) == STARTUP_CODE,
                f"class-C code bounded at the start-up code ({int(dut.ladder.value)})")
    since = bench.ref_cycles
    stop_oscillator(bench)
    ended = await bench.run_until(set(range(16)) - {LOCKED}, 100)
    bench.log_state()
    bench.check(ended and bench.state() == NO_START, f"ends in NO_START ({STATE_NAMES[bench.state()]})")
    await bench.cycles(500)
    bench.check(bench.states_seen(since + 100) == {NO_START}, "NO_START holds")
    bench.check(int(dut.preset.value) == 1 and int(dut.pump_enable.value) == 0 and int(dut.lock.value) == 0,
                "loop preset, pump off, no lock")
    check_bypass(bench, since)
    check_boost(bench, since)
    bench.finish()


def band_7_n(bench):
    """N whose target lies on band 7's preset, which the search meets only in its check count."""
    return am.band_centre(7, bench.model.presets) / (2 * am.F_REF)


async def amplitude_case(dut, name, n, amplitude, expected_ladder):
    """Cold start to lock at N (on band 7's preset when None)."""
    bench = Bench(dut, name, amplitude=amplitude)
    n = band_7_n(bench) if n is None else n
    bench.n = n
    await bench.start()
    await bench.set_n(n)
    time_us = await lock_at(bench, 40.0, bench.reset_cycle)
    check_band(bench)
    bench.check(int(dut.ladder.value) == expected_ladder,
                f"ladder at code {expected_ladder} ({int(dut.ladder.value)}, {time_us:.2f} us)")
    check_bypass(bench)
    check_boost(bench)
    return bench


def drops(bench, since=0):
    """State and ladder code before each return to the start-up code."""
    return [(before[1], before[4]) for before, after in zip(bench.trace, bench.trace[1:])
            if after[0] > since + 1 and after[1] == START and before[1] not in (IDLE, START)]


@cocotb.test()
async def amp_drop_after_search(dut):
    """amp_ok falls slowly on the chosen band, after the recheck has passed."""
    # The walk stops the tank at code 3, and bands 5 to 7 need one code above its class-C code
    walked = control.classc_code(3)
    amplitude = am.AmplitudeModel(amp_code=(5,) * 5 + (walked + 1,) * 3, fall_cycles=400)
    bench = await amplitude_case(dut, "amp_drop_after_search", 12.8, amplitude, walked + 1)
    found = drops(bench)
    bench.check([code for _, code in found] == [3, walked, 3] and found[0][0] == WALK == found[2][0]
                and found[1][0] in (ACQUIRE, LOCKED),
                f"walk drop at code 3, loss in the closed loop at code {walked}, one rerun ({found})")
    status = status_fields(await bench.read(STATUS))
    bench.check((status["failing"], status["classc"], status["lowest"]) == (3, walked + 1, walked + 1),
                f"status reads failing code 3 and class-C code {walked + 1}, raised to the lowest code "
                f"{walked + 1} ({status})")
    bench.finish()


@cocotb.test()
async def amp_drop_in_search(dut):
    """The lowest band weakens after the walk: amp_ok falls at once there, met only in the last count."""
    bench = Bench(dut, "amp_drop_in_search")
    bench.n = band_7_n(bench)
    await bench.start()
    await bench.set_n(bench.n)

    # Weaken band 7 once the walk on it is over, to one code above the class-C code
    searched = await bench.run_until({SEARCH}, round(10e-6 / am.T_REF))
    bench.check(searched, "walk ended in the band search")
    bench.model.amplitude.amp_code = (5,) * 7 + (DEFAULT_CLASSC + 1,)
    time_us = await lock_at(bench, 40.0, bench.reset_cycle)
    check_band(bench)
    bench.check(int(dut.ladder.value) == DEFAULT_CLASSC + 1,
                f"ladder at code {DEFAULT_CLASSC + 1} ({int(dut.ladder.value)}, {time_us:.2f} us)")
    check_bypass(bench)
    check_boost(bench)
    found = drops(bench)
    bench.check(found == [(WALK, DEFAULT_FAILING), (SEARCH, DEFAULT_CLASSC)],
                f"walk drop at code {DEFAULT_FAILING}, then a drop in SEARCH at code {DEFAULT_CLASSC} ({found})")
    after = first_cycle(bench, lambda entry: entry[1] == SEARCH)
    bench.check(after is not None and first_cycle(bench, lambda entry: entry[1] == WALK, after) is None,
                "no second walk after the drop in the search")
    bench.finish()


@cocotb.test()
async def amp_drop_in_recheck(dut):
    """amp_ok falls on the lowest band during the recheck: one raise and a second search."""
    # The check count leaves about 215 cycles on band 7 before the recheck. The
    # walk stops the tank at code 3, and band 7 needs one code above its class-C code.
    walked = control.classc_code(3)
    amplitude = am.AmplitudeModel(amp_code=(5,) * 7 + (walked + 1,), fall_cycles=222)
    bench = await amplitude_case(dut, "amp_drop_in_recheck", None, amplitude, walked + 1)
    found = drops(bench)
    bench.check(found == [(WALK, 3), (RECHECK, walked)],
                f"walk drop at code 3, then a drop in RECHECK at code {walked} ({found})")
    recheck = first_cycle(bench, lambda entry: entry[1] == RECHECK)
    again = recheck and first_cycle(bench, lambda entry: entry[1] == SEARCH, recheck)
    bench.check(again is not None and first_cycle(bench, lambda entry: entry[1] == WALK, recheck) is None,
                "the search runs again after the raise, without a second walk")
    status = status_fields(await bench.read(STATUS))
    bench.check((status["failing"], status["classc"], status["raises"], status["ceiling"]) == (3, walked + 1, 1, 0),
                f"status reads failing code 3, class-C code {walked + 1} after one raise ({status})")
    bench.finish()


@cocotb.test()
async def classc_stop(dut):
    """The oscillator stops in the walk and needs the start-up bias again."""
    amplitude = am.AmplitudeModel(hold_code=(7,) * 8, amp_code=(7,) * 8)
    bench = await amplitude_case(dut, "classc_stop", 13 + 209715 / 2**20, amplitude, control.classc_code(6))
    counts_ok = all(e[6] for e in bench.trace if e[1] == SEARCH)
    bench.check(counts_ok, "oscillator running through every search count")
    check_returned(bench, 6)
    bench.finish()


@cocotb.test()
async def no_start(dut):
    """An oscillator that never starts ends in NO_START with the loop preset."""
    amplitude = am.AmplitudeModel(start_code=16)
    bench = Bench(dut, "no_start", amplitude=amplitude)
    await bench.start()
    ended = await bench.run_until({NO_START, SEARCH, LOCKED}, 1300)
    bench.log_state()
    bench.check(ended and bench.state() == NO_START, "ends in NO_START")
    bench.check(int(dut.preset.value) == 1 and int(dut.pump_enable.value) == 0, "loop preset, pump off")
    bench.finish()


# Release of the preset once the modulator runs

# Longest wait from a close to the release, in reference cycles
RELEASE_LATENCY = 20


def divider_ratio(bench, time_ps, times=None):
    """Ratio that the divider loaded at its last edge before time_ps, or None.

    times may hold the edge times of bench.edges, to save collecting them again.
    """
    times = times if times is not None else [edge[0] for edge in bench.edges]
    index = bisect.bisect_left(times, time_ps) - 1
    return bench.edges[index][1] if index >= 0 else None


def loop_changes(bench, since=0):
    """Cycles at which the sequencer closed the loop and at which preset fell."""
    pairs = [(before, after) for before, after in zip(bench.trace, bench.trace[1:]) if after[0] > since + 1]
    closes = [after[0] for before, after in pairs if after[1] in CLOSED_STATES and before[1] not in CLOSED_STATES]
    releases = [after[0] for before, after in pairs if before[8] and not after[8]]
    return closes, releases


def check_release(bench, n_int, since=0):
    """Preset falls and the pump starts only with the closed word at the divider.

    Return the release latencies in reference cycles.
    """
    entries = [entry for entry in bench.trace if entry[0] > since + 1]
    by_cycle = {entry[0]: entry for entry in entries}
    times = [edge[0] for edge in bench.edges]

    # Check every cycle
    paired = [entry[0] for entry in entries if entry[8] == entry[9]]
    bench.check(not paired, f"preset is the complement of pump_enable ({len(paired)} cycles wrong)")
    opened = [(entry[0], STATE_NAMES[entry[1]]) for entry in entries if entry[9] and entry[1] not in CLOSED_STATES]
    bench.check(not opened, f"pump off and preset on whenever the loop is open ({len(opened)} cycles wrong, "
                f"first {opened[:1]})")
    searching = [entry[0] for entry in entries if entry[9] and divider_ratio(bench, entry[11], times) == am.SEARCH_RATIO]
    bench.check(not searching, f"pump never runs against the search ratio {am.SEARCH_RATIO} ({len(searching)} cycles, "
                f"first {searching[:1]})")
    moved = [entry[0] for entry in entries if entry[8] and entry[10] != am.V_PRESET]
    bench.check(not moved, f"vtune at the preset voltage whenever preset is asserted ({len(moved)} cycles wrong)")
    pulled = [abs(entry[10] - am.V_PRESET) for entry in entries
              if entry[1] in CLOSED_STATES and divider_ratio(bench, entry[11], times) == am.SEARCH_RATIO]
    bench.check(not any(pulled), f"vtune held while the closed loop waits for its ratio ({len(pulled)} cycles, "
                f"largest move {max(pulled, default=0) * 1e3:.1f} mV)")

    # Pair each close with its release
    closes, releases = loop_changes(bench, since)
    latencies = []
    for close in closes:
        release = next((cycle for cycle in releases if cycle >= close), None)
        if release is None or release - close > RELEASE_LATENCY:
            bench.check(False, f"close at cycle {close} released within {RELEASE_LATENCY} cycles ({release})")
            continue
        latencies.append(release - close)
        ratio = divider_ratio(bench, by_cycle[release][11], times)
        bench.check(ratio is not None and ratio != am.SEARCH_RATIO and n_int - 3 <= ratio <= n_int + 4,
                    f"close at cycle {close}: preset falls {release - close} cycles later with ratio {ratio} "
                    f"at the divider, N = {n_int}")
    bench.check(bool(closes) and len(latencies) == len(closes),
                f"every close released ({len(latencies)} of {len(closes)})")
    return latencies


@cocotb.test()
async def preset_waits_for_ratio(dut):
    """Preset falls only with the modulator's ratio at the divider, after each way of closing the loop."""
    bench = Bench(dut, "preset_waits_for_ratio")
    n_int = math.floor(bench.n)
    await lock_from_cold(bench)
    closes, _ = loop_changes(bench)
    bench.check(len(closes) == 1, f"one close from cold ({len(closes)})")

    # Restart from lock and lock again
    await bench.write(CONTROL, RUN | RESTART)
    relocked = await bench.run_until({LOCKED, BAND_FAIL, NO_START}, round(30e-6 / am.T_REF))
    bench.check(relocked and bench.state() == LOCKED, f"relocked after a restart ({STATE_NAMES[bench.state()]})")

    # Reopen for a single cycle in manual mode, twice
    await bench.write(LADDER, ladder_word(classc=int(dut.ladder.value)))
    await bench.write(BAND, int(dut.band.value))
    await bench.write(CONTROL, RUN | MANUAL)
    await bench.cycles(300)
    await bench.write(CONTROL, RUN | MANUAL | RESTART)
    await bench.cycles(300)
    bench.check(bench.state() in CLOSED_STATES, f"closed after the manual restart ({STATE_NAMES[bench.state()]})")

    closes, _ = loop_changes(bench)
    bench.check(len(closes) == 4, f"four closes: cold, restart, manual and manual restart ({len(closes)})")
    latencies = check_release(bench, n_int)
    dut._log.info("preset_waits_for_ratio: release %s cycles after each close", latencies)
    bench.finish()


# Cases on the core model with transistor timing

def state_sequence(bench, since=0):
    """States in the order they were entered after since, repeats merged."""
    sequence = []
    for entry in bench.trace:
        if entry[0] > since + 1 and (not sequence or sequence[-1] != entry[1]):
            sequence.append(entry[1])
    return sequence


def names(states):
    return [STATE_NAMES[state] for state in states]


async def walk_in_band(bench, band):
    """Walk in one band from a restart; return the status once the search has started."""
    await bench.write(BAND, band)
    since = bench.ref_cycles
    await bench.write(CONTROL, RUN | RESTART)
    reached = await bench.run_until({SEARCH, BAND_FAIL, NO_START}, round(10e-6 / am.T_REF))
    status = status_fields(await bench.read(STATUS))
    return reached and bench.state() == SEARCH, status, since


def drop_delay(bench, code, since):
    """Cycles from the step to a code until the return that the drop caused, or None."""
    step = first_cycle(bench, lambda entry: entry[1] == WALK and entry[4] == code, since)
    back = step and first_cycle(bench, lambda entry: entry[1] == START, step)
    return back - step if back else None


async def slow_core_walk(dut, name, corner):
    """Walk every band of a corner's core at the slowest settling and fade."""
    core = am.corner_core(corner, settle_ns=am.SETTLE_NS[1], fade_ns=am.FADE_NS[1])
    bench = Bench(dut, name, amplitude=core)
    await bench.start()
    for band in range(8):
        true_code = core.true_failing_code(band)
        searched, status, since = await walk_in_band(bench, band)
        bench.check(searched, f"band {band}: walk ended in the band search ({STATE_NAMES[bench.state()]})")
        if true_code >= FLOOR_CODE:
            expected = (1, true_code, control.classc_code(true_code))
            delay = drop_delay(bench, true_code, since)
            timing = f", drop {delay} cycles after the step to it"
        else:
            expected = (0, 0, control.classc_code(true_code))
            timing = ""
        found = (status["failing_seen"], status["failing"], status["classc"])
        bench.check(found == expected, f"band {band}: walk records failing code {true_code} and class-C code "
                    f"{expected[2]} (seen, failing, class C: {found}{timing})")
    bench.finish()


@cocotb.test()
async def slow_fade_walk_ss(dut):
    """The walk records the true failing code of a slow core in every band (ss hold runs)."""
    await slow_core_walk(dut, "slow_fade_walk_ss", "ss")


@cocotb.test()
async def slow_fade_walk_tt(dut):
    """The walk records the true failing code of a slow core in every band (tt hold runs)."""
    await slow_core_walk(dut, "slow_fade_walk_tt", "tt")


def recheck_target(band, presets):
    """N whose count lies 1.2 counts on the band side of its decision with the next band up.

    One code higher moves every band down by CODE_STEP_HZ, about 2.9 counts,
    which puts the same N on the other side of that decision.
    """
    boundary = am.expected_count(am.band_centre(band - 1, presets)) - HALF_STEP / 16
    return (boundary - 1.2) / 24


async def heat_band_in_recheck(bench, core, limit_cycles, codes=None):
    """Make the chosen band fail at the ladder code each time the recheck starts.

    Returns the ladder codes of the rechecks so heated. Stops after codes
    rechecks when codes is given, or once the run leaves the start-up states.
    """
    heated = []
    for _ in range(limit_cycles):
        await FallingEdge(bench.dut.ref_clk)
        state = bench.state()
        if state == RECHECK and (not heated or bench.trace[-1][1] != RECHECK):
            band, code = int(bench.dut.band.value), int(bench.dut.ladder.value)
            failing = list(core.failing_code)
            failing[band] = code
            core.failing_code = tuple(failing)
            heated.append(code)
            if codes is not None and len(heated) >= codes:
                return heated
        if state in (LOCKED, BAND_FAIL, NO_START):
            return heated
    return heated


@cocotb.test()
async def recheck_raise_searches_again(dut):
    """A drop in the recheck raises the code by one and searches the band again."""
    core = am.CoreAmplitude(failing_code=(4,) * 8, amplitude_v=(2.0,) * 8)
    bench = Bench(dut, "recheck_raise_searches_again", amplitude=core)
    bench.model.code_step_hz = am.CODE_STEP_HZ
    bench.model.code_reference = 4 + MARGIN
    first_band = 6
    n = recheck_target(first_band, bench.model.presets)
    bench.n = n
    await bench.start()
    await bench.set_n(n)
    heated = await heat_band_in_recheck(bench, core, round(20e-6 / am.T_REF), codes=1)
    walked = control.classc_code(4)
    bench.check(heated == [walked] and int(dut.band.value) == first_band,
                f"first recheck at code {walked} on band {first_band} ({heated}, band {int(dut.band.value)})")
    time_us = await lock_at(bench, 30.0, bench.reset_cycle)
    await bench.cycles(2)

    # Check the order of states, the drop and the final code and band
    sequence = state_sequence(bench, bench.reset_cycle)
    expected = [IDLE, START, WALK, START, DESCEND, SEARCH, RECHECK, START, DESCEND, SEARCH, RECHECK, ACQUIRE,
                LOCKED]
    bench.check(sequence == expected, f"states {names(sequence)}")
    found = drops(bench)
    bench.check(found == [(WALK, 4), (RECHECK, walked)],
                f"walk drop at code 4, then a drop in RECHECK at code {walked} ({found})")
    raised = search_bands(bench, am.CODE_STEP_HZ)
    bench.check(raised == [first_band - 1] and int(dut.band.value) == first_band - 1,
                f"second search picks band {first_band - 1}, the search's only band at code {walked + 1} "
                f"({int(dut.band.value)}, {raised})")
    bench.check(int(dut.ladder.value) == walked + 1,
                f"ladder at class-C code {walked} plus one ({int(dut.ladder.value)})")
    status = status_fields(await bench.read(STATUS))
    bench.check((status["failing"], status["classc"], status["raises"], status["ceiling"]) == (4, walked + 1, 1, 0),
                f"status reads failing code 4, class-C code {walked + 1}, one raise ({status})")
    dut._log.info("recheck_raise_searches_again: locked %.2f us after reset, two searches", time_us)
    check_bypass(bench)
    check_boost(bench)
    bench.finish()


@cocotb.test()
async def recheck_raises_to_ceiling(dut):
    """Rechecks that keep dropping raise the code up to the start-up code, then stop in NO_START."""
    core = am.CoreAmplitude(failing_code=(8,) * 8, amplitude_v=(2.0,) * 8)
    bench = Bench(dut, "recheck_raises_to_ceiling", amplitude=core)
    await bench.start()
    heated = await heat_band_in_recheck(bench, core, round(60e-6 / am.T_REF))
    bench.log_state()
    codes = list(range(control.classc_code(8), STARTUP_CODE + 1))
    bench.check(heated == codes, f"rechecks at codes {codes[0]} to {codes[-1]} ({heated})")
    bench.check(bench.state() == NO_START, f"ends in NO_START ({STATE_NAMES[bench.state()]})")
    sequence = state_sequence(bench, bench.reset_cycle)
    bench.check(sequence.count(SEARCH) == len(codes) and sequence.count(WALK) == 1,
                f"{len(codes)} searches and one walk ({names(sequence)})")
    since = bench.ref_cycles
    await bench.cycles(300)
    bench.check(bench.states_seen(since) == {NO_START}, "NO_START holds")
    bench.check(int(dut.preset.value) == 1 and int(dut.pump_enable.value) == 0 and int(dut.vgate_bypass.value) == 1,
                "loop preset, pump off, filter bypassed")
    status = status_fields(await bench.read(STATUS))
    bench.check((status["failing"], status["classc"], status["raises"], status["ceiling"])
                == (8, STARTUP_CODE, len(codes) - 1, 1),
                f"status reads failing code 8, class-C code {STARTUP_CODE}, {len(codes) - 1} raises and the ceiling "
                f"({status})")
    bench.finish()


@cocotb.test()
async def slow_core_cold_start(dut):
    """Cold start with the longest walk on the slow core: a drop at the floor, lock within 20 us."""
    core = am.CoreAmplitude(failing_code=(FLOOR_CODE,) * 8, amplitude_v=(2.0,) * 8)
    bench = Bench(dut, "slow_core_cold_start", amplitude=core)
    time_us = await lock_from_cold(bench)
    bench.check(int(dut.ladder.value) == FLOOR_CODE + MARGIN,
                f"ladder at the floor plus the margin ({int(dut.ladder.value)})")
    status = status_fields(await bench.read(STATUS))
    bench.check((status["failing_seen"], status["failing"], status["raises"]) == (1, FLOOR_CODE, 0),
                f"status reads the drop at the floor and no raise ({status})")

    # Time the walk, the return and the descent against the logic's count and the core's restart
    walk = first_cycle(bench, lambda entry: entry[1] == WALK)
    search = walk and first_cycle(bench, lambda entry: entry[1] == SEARCH, walk)
    logic_cycles, returns = control.walk_cycles(FLOOR_CODE)
    allowed = logic_cycles + returns * (core.start_cycles + core.rise_cycles)
    cycles = search - walk if search else math.inf
    bench.check(cycles <= allowed, f"walk with its return in {cycles} cycles, the logic's {logic_cycles} and "
                f"{returns} restart of the core allow {allowed}")
    check_returned(bench, FLOOR_CODE)
    check_bypass(bench)
    check_boost(bench)
    dut._log.info("slow_core_cold_start: locked in %.2f us", time_us)
    bench.finish()


# Pumped rail for the start-up code

@cocotb.test()
async def boost_off_in_loop(dut):
    """The rail is on from reset to the class-C code and off in the search, acquisition, lock and manual mode."""
    bench = Bench(dut, "boost_off_in_loop")
    await lock_from_cold(bench)
    await bench.cycles(250)
    check_boost(bench)
    closed = [entry for entry in bench.trace if entry[1] in CLOSED_STATES]
    bench.check(bool(closed) and not any(entry[12] for entry in closed),
                f"boost_en low in every cycle of acquisition and lock ({len(closed)} cycles)")
    searching = [entry for entry in bench.trace if entry[1] in (SEARCH, RECHECK)]
    bench.check(bool(searching) and not any(entry[12] for entry in searching),
                f"boost_en low in the search and the recheck ({len(searching)} cycles)")
    fall = first_cycle(bench, lambda entry: not entry[12])
    before = next((entry for entry in bench.trace if entry[0] == (fall or 0) - 1), None)
    bench.check(before is not None and before[1] == DESCEND and before[4] == DEFAULT_CLASSC,
                f"boost_en falls as the class-C code {DEFAULT_CLASSC} is set (cycle {fall}, "
                f"from {before and STATE_NAMES[before[1]]})")

    # Keep the rail off through a change to manual mode
    since = bench.ref_cycles
    await bench.write(LADDER, ladder_word(classc=int(dut.ladder.value)))
    await bench.write(BAND, int(dut.band.value))
    await bench.write(CONTROL, RUN | MANUAL)
    await bench.cycles(300)
    manual = [entry for entry in bench.trace if entry[0] > since + 1]
    bench.check(not any(entry[12] for entry in manual) and bench.state() in CLOSED_STATES,
                f"boost_en stays low into manual mode ({STATE_NAMES[bench.state()]})")
    bench.finish()


@cocotb.test()
async def no_rail_wait_after_walk_drop(dut):
    """The rail wait at reset only: the walk's drop goes back to the start-up code at once."""
    bench = Bench(dut, "no_rail_wait_after_walk_drop")
    time_us = await lock_from_cold(bench)
    waits = check_rail_waits(bench)
    found = [(wait["from"], wait["code"]) for wait in waits]
    bench.check(found == [(IDLE, STARTUP_CODE), (WALK, DEFAULT_FAILING)],
                f"START after reset and after the walk drop at code {DEFAULT_FAILING} ({found})")
    if len(waits) == 2:
        drop = waits[1]
        bench.check(drop["boost_before"] == 1, "rail still on from reset at the walk drop")

        # The tank keeps running at the failing code, so amp_ok is back before a rail wait would end
        bench.check(drop["amp_ok"] is not None and drop["amp_ok"] < BOOST_CYCLES,
                    f"amp_ok back {drop['amp_ok']} cycles after the return, inside a rail wait's "
                    f"{BOOST_CYCLES} cycles")
        bench.check(drop["length"] < BOOST_CYCLES,
                    f"START after the walk drop lasts {drop['length']} cycles, shorter than the rail wait")
    check_boost(bench)
    check_bypass(bench)
    dut._log.info("no_rail_wait_after_walk_drop: START for %s cycles, locked in %.2f us",
                  [wait["length"] for wait in waits], time_us)
    bench.finish()


@cocotb.test()
async def boost_wait_after_recheck_drop(dut):
    """A drop in the recheck turns the rail on and waits before the return to the start-up code."""
    core = am.CoreAmplitude(failing_code=(4,) * 8, amplitude_v=(2.0,) * 8)
    bench = Bench(dut, "boost_wait_after_recheck_drop", amplitude=core)
    await bench.start()
    walked = control.classc_code(4)
    heated = await heat_band_in_recheck(bench, core, round(20e-6 / am.T_REF), codes=1)
    bench.check(heated == [walked], f"first recheck at code {walked} ({heated})")
    time_us = await lock_at(bench, 30.0, bench.reset_cycle)
    waits = check_rail_waits(bench)
    found = [(wait["from"], wait["code"]) for wait in waits]
    bench.check(found == [(IDLE, STARTUP_CODE), (WALK, 4), (RECHECK, walked)],
                f"START after reset, the walk drop at code 4 and the recheck drop at code {walked} ({found})")
    bench.check(len(waits) == 3 and waits[1]["boost_before"] == 1 and waits[1]["to_startup"] == 0,
                "no rail wait at the walk drop")
    bench.check(len(waits) == 3 and waits[2]["boost_before"] == 0 and waits[2]["to_startup"] == BOOST_CYCLES,
                f"rail off in the recheck, on again at its drop, code {walked} held {BOOST_CYCLES} cycles")
    bench.check(int(dut.ladder.value) == walked + 1,
                f"ladder at class-C code {walked} plus one ({int(dut.ladder.value)})")
    check_boost(bench)
    check_bypass(bench)
    dut._log.info("boost_wait_after_recheck_drop: locked in %.2f us", time_us)
    bench.finish()


@cocotb.test()
async def boost_wait_after_loss_in_lock(dut):
    """A loss of amp_ok in lock turns the rail on and waits before the return to the start-up code."""
    bench = Bench(dut, "boost_wait_after_loss_in_lock")
    await lock_from_cold(bench)
    await bench.cycles(30)
    lost_code = int(dut.ladder.value)

    # Heat the part: codes up to 8 no longer hold
    since = bench.ref_cycles
    bench.model.amplitude.hold_code = (9,) * 8
    bench.model.amplitude.amp_code = (9,) * 8
    lost = await bench.run_until(set(range(16)) - {LOCKED}, 100)
    bench.check(lost and bench.state() == START, f"back to START ({STATE_NAMES[bench.state()]})")
    time_us = await lock_at(bench, 30.0, since)
    waits = check_rail_waits(bench, since)
    found = [(wait["from"], wait["code"]) for wait in waits]
    bench.check(found == [(LOCKED, lost_code), (WALK, 8)],
                f"START after the loss in lock at code {lost_code} and after the walk drop at code 8 ({found})")
    bench.check(bool(waits) and waits[0]["boost_before"] == 0 and waits[0]["to_startup"] == BOOST_CYCLES,
                f"rail off in lock, on again at the loss, code {lost_code} held {BOOST_CYCLES} cycles")
    bench.check(len(waits) == 2 and waits[1]["boost_before"] == 1 and waits[1]["to_startup"] == 0,
                "no rail wait at the rerun's walk drop")
    relock = control.classc_code(8)
    bench.check(int(dut.ladder.value) == relock,
                f"ladder at the new failing code 8 plus {MARGIN} ({int(dut.ladder.value)})")
    check_boost(bench, since)
    check_bypass(bench, since)
    dut._log.info("boost_wait_after_loss_in_lock: relocked %.2f us after the loss", time_us)
    bench.finish()


@cocotb.test()
async def reset_in_walk(dut):
    """A reset in the middle of the walk: the rail on, code 15, the rail wait, then a normal walk."""
    bench = Bench(dut, "reset_in_walk")
    await bench.start()
    for _ in range(round(10e-6 / am.T_REF)):
        await FallingEdge(dut.ref_clk)
        if bench.state() == WALK and int(dut.ladder.value) == 10:
            break
    bench.check(bench.state() == WALK and int(dut.ladder.value) == 10 and bench.model.amplitude.running,
                f"walk at code 10 with the oscillator running ({STATE_NAMES[bench.state()]}, {int(dut.ladder.value)})")

    # Reset for 10 cycles with the oscillator running
    asserted = bench.ref_cycles
    dut.rst_n.value = 0
    await bench.cycles(10)
    dut.rst_n.value = 1
    released = bench.ref_cycles
    held = [entry for entry in bench.trace if asserted < entry[0] <= released]
    bench.check(bool(held) and all(entry[12] and entry[4] == STARTUP_CODE and entry[1] == IDLE for entry in held),
                f"boost_en high and the start-up code in reset ({len(held)} cycles)")
    time_us = await lock_at(bench, 30.0, released)

    # Check the wait with amp_ok available, then a walk from code 15
    waits = check_rail_waits(bench, released)
    bench.check(bool(waits) and waits[0]["from"] == IDLE and waits[0]["running"],
                f"rail wait after the reset with the oscillator running ({waits[:1]})")
    codes = [entry[4] for entry in bench.trace if entry[0] > released + 1 and entry[1] == WALK]
    dwells = [(code, codes.count(code)) for code in range(STARTUP_CODE, DEFAULT_FAILING, -1)]
    bench.check(codes[:1] == [STARTUP_CODE] and all(count == DWELL_CYCLES for _, count in dwells),
                f"walk from code {STARTUP_CODE} with a {DWELL_CYCLES}-cycle dwell at each code down to "
                f"{DEFAULT_FAILING + 1} ({dwells})")
    found = drops(bench, released)
    bench.check(found == [(WALK, DEFAULT_FAILING)], f"one walk drop at code {DEFAULT_FAILING} ({found})")
    status = status_fields(await bench.read(STATUS))
    bench.check((status["failing_seen"], status["failing"], status["classc"], status["raises"])
                == (1, DEFAULT_FAILING, DEFAULT_CLASSC, 0),
                f"status reads failing code {DEFAULT_FAILING} and class-C code {DEFAULT_CLASSC} ({status})")
    check_boost(bench, released)
    check_bypass(bench, released)
    dut._log.info("reset_in_walk: locked %.2f us after the reset was released", time_us)
    bench.finish()
