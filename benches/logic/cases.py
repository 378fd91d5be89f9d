"""Self-checking cases for jiafrac_ctrl around the behavioural loop."""

import math

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, Timer

import analog_model as am

# Register words
CONTROL, DIVIDER, SEED, LADDER, BAND, PUMP, STATUS, COUNT = range(8)
RUN, MANUAL, DITHER, RESTART = 1, 2, 4, 8

# Sequencer states
IDLE, START, STEP, SEARCH, RECHECK, ACQUIRE, LOCKED, BAND_FAIL, NO_START = range(9)
STATE_NAMES = ["IDLE", "START", "STEP", "SEARCH", "RECHECK", "ACQUIRE", "LOCKED", "BAND_FAIL", "NO_START"]

# Half a band step of the search in sixteenths of a count (SEARCH_HALF_STEP)
HALF_STEP = 51
T_REF_PS = 8000


def divider_word(n):
    """Integer and 20-bit fraction of N for the DIVIDER register."""
    n_int = math.floor(n)
    n_frac = round((n - n_int) * 2**20)
    if n_frac == 2**20:
        n_int, n_frac = n_int + 1, 0
    return n_int, n_frac


class Bench:
    """Clocks, analog model and checks around the DUT."""

    def __init__(self, dut, name, amplitude=None, running=False):
        self.dut = dut
        self.name = name
        self.model = am.LoopModel(amplitude=amplitude or am.AmplitudeModel())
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
            self.model.step(self.ref_cycles, fb_phase, band, ladder,
                            int(dut.preset.value), int(dut.pump_enable.value))
            self.trace.append((self.ref_cycles, state, lock, band, ladder,
                               self.model.frequency, self.model.amplitude.running))
            await Timer(T_REF_PS // 2, unit="ps")
            dut.ref_clk.value = 0
            dut.amp_ok.value = int(self.model.amplitude.amp_ok)
            dut.early.value = int(self.model.early)
            dut.late.value = int(self.model.late)

    async def feedback(self):
        """Divider output: 2 P VCO periods a cycle, none while the VCO is stopped."""
        dut = self.dut
        t_next = None
        while True:
            if not self.model.amplitude.running:
                dut.fb_clk.value = 0
                self.fb_period = None
                t_next = None
                await Timer(T_REF_PS, unit="ps")
                continue
            now = get_sim_time(unit="ps")
            if t_next is None:
                t_next = now + 1000.0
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


async def lock_from_cold(bench, limit_us=20.0):
    """Start from reset and run to lock; return the lock time in microseconds."""
    await bench.start()
    locked = await bench.run_until({LOCKED, BAND_FAIL, NO_START}, round(30e-6 / am.T_REF))
    bench.log_state()
    time_us = (bench.ref_cycles - bench.reset_cycle) * am.T_REF * 1e6
    bench.check(locked and bench.state() == LOCKED, f"locked ({time_us:.2f} us)")
    bench.check(time_us <= limit_us, f"lock within {limit_us} us ({time_us:.2f} us)")
    return time_us


@cocotb.test()
async def cold_start(dut):
    """Normal cold start to lock on the nearest band at class-C bias."""
    bench = Bench(dut, "cold_start")
    await lock_from_cold(bench)
    expected = am.nearest_band(bench.target)
    bench.check(int(dut.band.value) == expected, f"band {int(dut.band.value)} is the nearest band {expected}")
    bench.check(int(dut.ladder.value) == 6, f"ladder at the class-C code 6 ({int(dut.ladder.value)})")

    # Hold lock and settle to 50 ppm
    since = bench.ref_cycles
    await bench.cycles(250)
    error = bench.mean_error_ppm(250)
    bench.check(abs(error) < 50, f"VCO within 50 ppm of target ({error:.1f} ppm)")
    bench.check(bench.states_seen(since) == {LOCKED}, "lock held for 2 us")
    status = await bench.read(STATUS)
    bench.check(status & 0x1F == LOCKED | 0x10, f"status reads LOCKED with lock ({status:#x})")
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


@cocotb.test()
async def band_boundaries(dut):
    """Targets one count either side of each band decision."""
    bench = Bench(dut, "band_boundaries")
    await bench.start()
    for band in range(7):
        # The decision between band and band + 1 lies half a step below its count
        boundary = am.expected_count(am.band_centre(band)) - HALF_STEP / 16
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
    band = am.nearest_band(bench.target)
    if ppm > 0:
        bench.model.f_floor = bench.target * (1 + ppm * 1e-6)
    else:
        bench.model.f_ceiling = bench.target * (1 + ppm * 1e-6)
    await bench.start()
    await bench.write(BAND, band)
    await bench.write(LADDER, (4 << 4) | 14)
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


async def amplitude_case(dut, name, n, amplitude, expected_ladder):
    bench = Bench(dut, name, amplitude=amplitude)
    bench.n = n
    await bench.start()
    await bench.set_n(n)
    locked = await bench.run_until({LOCKED, BAND_FAIL, NO_START}, round(40e-6 / am.T_REF))
    bench.log_state()
    time_us = (bench.ref_cycles - bench.reset_cycle) * am.T_REF * 1e6
    expected_band = am.nearest_band(bench.target)
    bench.check(locked and bench.state() == LOCKED, f"locked ({time_us:.2f} us)")
    bench.check(int(dut.band.value) == expected_band, f"band {int(dut.band.value)} is the nearest band {expected_band}")
    bench.check(int(dut.ladder.value) == expected_ladder,
                f"ladder one code above the failing code: {expected_ladder} ({int(dut.ladder.value)})")
    first_low = next((e[0] for e in bench.trace if e[4] <= 6), None)
    returned = first_low is not None and any(e[4] == 14 for e in bench.trace if e[0] > first_low)
    bench.check(returned, "ladder went back to the start-up code after the drop")
    return bench


@cocotb.test()
async def amp_drop_after_search(dut):
    """amp_ok falls slowly on the chosen low band, after the search has ended."""
    amplitude = am.AmplitudeModel(amp_code=(5, 5, 5, 5, 5, 7, 7, 7), fall_cycles=400)
    bench = await amplitude_case(dut, "amp_drop_after_search", 12.8, amplitude, 7)
    bench.finish()


@cocotb.test()
async def amp_drop_in_search(dut):
    """amp_ok falls at once on the lowest band, met only in the last count."""
    amplitude = am.AmplitudeModel(amp_code=(5, 5, 5, 5, 5, 5, 5, 7))
    bench = await amplitude_case(dut, "amp_drop_in_search", 12.18, amplitude, 7)
    bench.finish()


@cocotb.test()
async def amp_drop_in_recheck(dut):
    """amp_ok falls on the lowest band during the 16-cycle recheck."""
    # The check count leaves about 215 cycles on band 7 before the recheck
    amplitude = am.AmplitudeModel(amp_code=(5, 5, 5, 5, 5, 5, 5, 7), fall_cycles=222)
    bench = await amplitude_case(dut, "amp_drop_in_recheck", 12.18, amplitude, 7)
    states = [before[1] for before, after in zip(bench.trace, bench.trace[1:])
              if after[4] == 14 and before[4] < 14]
    bench.check(states[:1] == [RECHECK], f"drop met in RECHECK ({[STATE_NAMES[s] for s in states]})")
    bench.finish()


@cocotb.test()
async def classc_stop(dut):
    """The oscillator stops at the class-C code and needs the start-up bias again."""
    amplitude = am.AmplitudeModel(hold_code=(7,) * 8, amp_code=(7,) * 8)
    bench = await amplitude_case(dut, "classc_stop", 13 + 209715 / 2**20, amplitude, 7)
    counts_ok = all(e[6] for e in bench.trace if e[1] == SEARCH)
    bench.check(counts_ok, "oscillator running through every search count")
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
