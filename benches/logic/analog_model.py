"""Behavioural analog loop around jiafrac_ctrl, one update a reference cycle."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from model import control

F_REF = control.F_REF
T_REF = 1.0 / F_REF

# VCO bands at the preset voltage: code 0 is the highest, steps of 2 %
BAND_TOP_HZ = 3.517e9
BAND_STEP = 0.02
BAND_WIDTH = 0.036
V_PRESET = 0.575
V_LOW = 0.30
V_HIGH = 0.85

# Pump and filter
I_PUMP = 30e-6
R1 = 18e3
C1 = 90e-12
C2 = 3e-12

# Lock sampler window
SAMPLER_WINDOW = 2e-9

# Counting with the divider at the search ratio over the counter's window
SEARCH_RATIO = control.SEARCH_RATIO
COUNT_WINDOW = control.COUNT_WINDOW * T_REF

# Gate bias filter of about 100 kHz, engaged once the class-C code is set
VGATE_TAU = 1.6e-6

# Peak detector threshold, differential peak
AMP_OK_V = 0.8

# Hold runs of the vco_startup bench, one row a corner: the highest ladder
# code that does not hold class C in each band (0 to 7), -1 where every code
# holds, and the differential peak amplitude one code above it. Every value
# here is a placeholder until the transistor hold runs replace it.
HOLD_RUNS = {
    "tt": {"failing_code": (3, 3, 3, 4, 4, 4, 5, 5),
           "amplitude_v": (2.05, 2.05, 2.0, 2.0, 1.95, 1.95, 1.9, 1.9)},
    "ss": {"failing_code": (5, 5, 6, 6, 6, 7, 7, 8),
           "amplitude_v": (1.85, 1.85, 1.8, 1.8, 1.8, 1.75, 1.75, 1.7)},
    "ff": {"failing_code": (-1, -1, -1, -1, -1, 0, 0, 1),
           "amplitude_v": (2.35, 2.35, 2.3, 2.3, 2.3, 2.25, 2.25, 2.2)},
}

# Amplitude gained a code above the lowest code that holds (placeholder)
AMPLITUDE_PER_CODE_V = 0.05

# Transistor timing of the core model, fastest and slowest. A one-code step of
# the gate settles within 10% in 40 to 80 ns through the core's feeds (design
# notes, VCO phase noise bench, section Gate bias: scratch deck of gate_bias and
# bias on the schematic, bypass high, tt, ss and ff). A failing tank stopped 95 ns
# after its step in vco_startup at ff on f6dd944 (band 1, code 1), and within
# 20 ns in the scratch hold runs of the pair alone (design notes, VCO core, section
# Class-C code, power and start-up). The model adds the fade to the settling,
# which is the slow case.
SETTLE_NS = (40.0, 80.0)
FADE_NS = (20.0, 95.0)

# Fraction of a code step left when a failing code stops holding
SUSTAIN_FRACTION = 0.1

# Amplitude of a stopped tank, and the tank's build-up while it holds
STOP_V = 0.05
BUILD_NS = 5.0

# Frequency moved by one ladder code (25 to 35 MHz, the design review, third round, R33)
CODE_STEP_HZ = -30e6


def band_centre(band, presets=None):
    """VCO frequency of a band at the preset voltage, from presets when given."""
    if not 0 <= band <= 7:
        raise ValueError(f"band {band} outside 0 to 7")
    if presets is not None:
        return presets[band]
    return BAND_TOP_HZ * (1.0 - BAND_STEP) ** band


def vco_frequency(band, vtune, presets=None):
    """VCO frequency for a band and control voltage, flat outside the usable range."""
    v = min(max(vtune, V_LOW), V_HIGH)
    return band_centre(band, presets) * (1.0 + BAND_WIDTH * (v - V_PRESET) / (V_HIGH - V_LOW))


def read_presets(path):
    """Band presets from lines of band and frequency in Hz; every band 0 to 7 exactly once."""
    presets = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        try:
            band, frequency = int(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number}: expected a band and a frequency, got {line!r}") from None
        if len(fields) != 2 or not 0 <= band <= 7 or band in presets:
            raise ValueError(f"{path}:{number}: bad or repeated band in {line!r}")
        if not (math.isfinite(frequency) and frequency > 0):
            raise ValueError(f"{path}:{number}: frequency {frequency} is not a positive number")
        presets[band] = frequency
    if sorted(presets) != list(range(8)):
        raise ValueError(f"{path}: bands {sorted(presets)}, 0 to 7 expected")
    return tuple(presets[band] for band in range(8))


def expected_count(frequency):
    """Feedback edges counted in the search window (not rounded)."""
    return frequency / (2 * SEARCH_RATIO) * COUNT_WINDOW


def nearest_band(frequency, presets=None):
    """Band whose preset frequency lies nearest a target."""
    return min(range(8), key=lambda b: abs(band_centre(b, presets) - frequency))


def pfd_error(theta):
    """Wrap a phase difference in reference cycles into the PFD range (-1, 1)."""
    wraps = math.trunc(theta)
    return theta - wraps, wraps


@dataclass
class AmplitudeModel:
    """Class-C oscillator seen through the peak detector and comparator.

    The gate bias follows the ladder at once while the vgate filter is
    bypassed, and with the filter's time constant once it is engaged. The
    oscillator starts with the gate at or above start_code, keeps running
    down to hold_code and stops below it within a nanosecond. amp_ok needs
    the oscillator running with the gate at or above amp_code of the band.
    """

    start_code: int = 10
    hold_code: tuple = (4,) * 8
    amp_code: tuple = (5,) * 8
    start_cycles: int = 100
    rise_cycles: int = 8
    fall_cycles: int = 4
    running: bool = False
    start_timer: int = 0
    good_timer: int = 0
    bad_timer: int = 0
    amp_ok: bool = False
    gate_code: float = None

    def follow_gate(self, ladder, bypass):
        """Gate bias in ladder codes after one reference cycle."""
        if bypass or self.gate_code is None:
            self.gate_code = float(ladder)
        else:
            self.gate_code += (ladder - self.gate_code) * (1.0 - math.exp(-T_REF / VGATE_TAU))
        return self.gate_code

    def step(self, ladder, band, bypass=True):
        gate = self.follow_gate(ladder, bypass)

        # Start or stop the oscillator
        if self.running and gate < self.hold_code[band]:
            self.running = False
            self.start_timer = 0
        elif not self.running:
            if gate >= self.start_code:
                self.start_timer += 1
                if self.start_timer >= self.start_cycles:
                    self.running = True
            else:
                self.start_timer = 0

        # Follow the amplitude with the detector's delays
        if not self.running:
            self.amp_ok = False
            self.good_timer = 0
            self.bad_timer = 0
        elif gate >= self.amp_code[band]:
            self.bad_timer = 0
            self.good_timer += 1
            if self.good_timer >= self.rise_cycles:
                self.amp_ok = True
        else:
            self.good_timer = 0
            self.bad_timer += 1
            if self.bad_timer >= self.fall_cycles:
                self.amp_ok = False
        return self.amp_ok


@dataclass
class CoreAmplitude:
    """Class-C core with the gate, the tank and the detector timed as on transistors.

    failing_code holds the highest ladder code of each band that does not hold
    class C (-1 where every code holds), and amplitude_v the differential peak
    one code above it. While bypassed the gate follows the ladder with the time
    constant that settles a one-code step within 10% in settle_ns, and once
    engaged with the filter's. A running tank holds while the gate stays
    SUSTAIN_FRACTION of a code above the failing code. Below that it fades, and
    amp_ok falls fade_ns after the gate went below. A stopped tank starts again
    after start_cycles with the gate at or above start_code, and amp_ok rises
    rise_cycles after the amplitude has passed AMP_OK_V.
    """

    failing_code: tuple = (4,) * 8
    amplitude_v: tuple = (2.0,) * 8
    settle_ns: float = SETTLE_NS[1]
    fade_ns: float = FADE_NS[1]
    start_code: int = 10
    start_cycles: int = 100
    rise_cycles: int = 8
    substeps: int = 8
    running: bool = False
    amplitude: float = 0.0
    fade_tau: float = None
    start_timer: int = 0
    good_timer: int = 0
    amp_ok: bool = False
    gate_code: float = None

    def __post_init__(self):
        if len(self.failing_code) != 8 or len(self.amplitude_v) != 8:
            raise ValueError("the core needs 8 bands")
        if not (self.settle_ns > 0 and self.fade_ns > 0 and self.substeps >= 1):
            raise ValueError("settling, fade and substeps must be positive")

    def true_failing_code(self, band):
        """Highest code at which the walk must see amp_ok drop in a band, -1 if none."""
        return max(code for code in range(-1, 16) if self.held_amplitude(band, code) < AMP_OK_V)

    def held_amplitude(self, band, gate):
        """Amplitude a running tank settles to at a steady gate, 0 when it does not hold."""
        sustain = self.failing_code[band] + SUSTAIN_FRACTION
        if gate < sustain:
            return 0.0
        above = gate - self.failing_code[band] - 1
        return max(self.amplitude_v[band] + above * AMPLITUDE_PER_CODE_V, STOP_V)

    def follow_gate(self, ladder, bypass, dt=T_REF):
        """Gate bias in ladder codes after dt."""
        if self.gate_code is None:
            self.gate_code = float(ladder)
        tau = self.settle_ns * 1e-9 / math.log(10) if bypass else VGATE_TAU
        self.gate_code += (ladder - self.gate_code) * (1.0 - math.exp(-dt / tau))
        return self.gate_code

    def stop(self):
        self.running = False
        self.amplitude = 0.0
        self.fade_tau = None
        self.start_timer = 0

    def step(self, ladder, band, bypass=True):
        dt = T_REF / self.substeps
        for _ in range(self.substeps):
            gate = self.follow_gate(ladder, bypass, dt)
            target = self.held_amplitude(band, gate)

            # Start a stopped tank
            if not self.running:
                self.start_timer = self.start_timer + 1 if gate >= self.start_code else 0
                if self.start_timer >= self.start_cycles * self.substeps:
                    self.running = True
                    self.amplitude = STOP_V
                continue

            # Fade to amp_ok's threshold in fade_ns from where the tank stood
            if target == 0.0:
                if self.fade_tau is None:
                    ratio = max(self.amplitude / AMP_OK_V, 1.0 + 1e-6)
                    self.fade_tau = self.fade_ns * 1e-9 / math.log(ratio)
                self.amplitude *= math.exp(-dt / self.fade_tau)
                if self.amplitude < STOP_V:
                    self.stop()
            else:
                self.fade_tau = None
                self.amplitude += (target - self.amplitude) * (1.0 - math.exp(-dt / (BUILD_NS * 1e-9)))

        # Sample the comparator once a reference cycle
        if self.running and self.amplitude >= AMP_OK_V:
            self.good_timer += 1
            self.amp_ok = self.amp_ok or self.good_timer >= self.rise_cycles
        else:
            self.good_timer = 0
            self.amp_ok = False
        return self.amp_ok


@dataclass
class StepAmplitude:
    """amp_ok without analog delay, to time the sequencer cycle by cycle.

    The bench calls answer() at each falling edge with the logic's outputs of
    that cycle. amp_ok falls once the ladder and band have stayed drop_cycles
    cycles at a code at or below the band's failing code, so that the sequencer sees the drop in
    the last cycle of the dwell. A stopped tank runs again, with amp_ok, in
    the first cycle that shows the start-up code with the rail up (rail()
    gives the sequencer's rail flag).
    """

    failing_code: tuple = (4,) * 8
    drop_cycles: int = control.DWELL_CYCLES - control.AMP_OK_SYNC_CYCLES
    startup_code: int = control.STARTUP_CODE
    rail: object = None
    running: bool = False
    amp_ok: bool = False
    setting: tuple = None
    cycles: int = 0
    start_timer: int = 0
    gate_code: float = None

    def step(self, ladder, band, bypass=True):
        return self.amp_ok

    def answer(self, ladder, band):
        if (ladder, band) != self.setting:
            self.setting, self.cycles = (ladder, band), 0
        self.cycles += 1
        if self.running and ladder <= self.failing_code[band] and self.cycles >= self.drop_cycles:
            self.running = False
        elif not self.running and ladder >= self.startup_code and self.rail():
            self.running = True
        self.amp_ok = self.running
        return self.amp_ok


def corner_core(corner, **options):
    """Core with transistor timing from a corner's hold runs."""
    try:
        runs = HOLD_RUNS[corner]
    except KeyError:
        raise ValueError(f"no hold runs for corner {corner!r}") from None
    return CoreAmplitude(failing_code=tuple(runs["failing_code"]), amplitude_v=tuple(runs["amplitude_v"]),
                         **options)


def corner_amplitude(corner, **options):
    """Amplitude model of a corner from its hold runs."""
    try:
        runs = HOLD_RUNS[corner]
    except KeyError:
        raise ValueError(f"no hold runs for corner {corner!r}") from None
    failing = runs["failing_code"]
    amplitude = runs["amplitude_v"]
    if len(failing) != 8 or len(amplitude) != 8:
        raise ValueError(f"hold runs of {corner} need 8 bands")
    hold = tuple(code + 1 for code in failing)
    amp = tuple(code + max(0, math.ceil((AMP_OK_V - volts) / AMPLITUDE_PER_CODE_V - 1e-9))
                for code, volts in zip(hold, amplitude))
    return AmplitudeModel(hold_code=hold, amp_code=amp, **options)


def classc_amplitude(corner, band, code):
    """Differential peak amplitude of a corner's band at a ladder code, 0 if it does not hold."""
    runs = HOLD_RUNS[corner]
    above = code - runs["failing_code"][band] - 1
    if above < 0:
        return 0.0
    return runs["amplitude_v"][band] + above * AMPLITUDE_PER_CODE_V


def calibrated_code(failing_code, band, startup_code=control.STARTUP_CODE, floor_code=control.FLOOR_CODE,
                    margin=control.MARGIN, walk_band=control.WALK_BAND):
    """Ladder code the walk should settle on for a core and a chosen band.

    failing_code holds the highest code that does not hold in each band. The
    walk runs on walk_band, where a floor that holds counts as a failing code
    one below the floor, and the recheck raises the code one step at a time.
    """
    code = control.classc_code(failing_code[walk_band], margin, startup_code, floor_code)
    while failing_code[band] >= code:
        code += 1
    return code


@dataclass
class LoopModel:
    """Phase-domain loop: PFD, pump, filter and VCO, one update a cycle."""

    amplitude: AmplitudeModel = field(default_factory=AmplitudeModel)
    presets: tuple = None
    code_step_hz: float = 0.0
    code_reference: float = 7.0
    f_floor: float = 0.0
    f_ceiling: float = math.inf
    vc1: float = V_PRESET
    vtune: float = V_PRESET
    vtune_mean: float = V_PRESET
    frequency: float = band_centre(4)
    offset: int = 0
    closed: bool = False
    error: float = 0.0
    early: bool = False
    late: bool = False

    def vco(self, band):
        f = vco_frequency(band, self.vtune_mean, self.presets)
        if self.code_step_hz and self.amplitude.gate_code is not None:
            f += self.code_step_hz * (self.amplitude.gate_code - self.code_reference)
        return min(max(f, self.f_floor), self.f_ceiling)

    def filter(self, charge):
        """Put a pump charge on C2, then let R1 share it with C1 for a cycle.

        The VCO follows the mean of vtune over the cycle.
        """
        self.vtune += charge / C2
        total = C1 + C2
        mean = (C1 * self.vc1 + C2 * self.vtune) / total
        difference = self.vtune - self.vc1
        tau = R1 * C1 * C2 / total
        decay = math.exp(-T_REF / tau)
        average = difference * tau / T_REF * (1.0 - decay)
        self.vtune_mean = min(max(mean + C1 / total * average, 0.0), 1.2)
        difference *= decay
        self.vtune = min(max(mean + C1 / total * difference, 0.0), 1.2)
        self.vc1 = min(max(mean - C2 / total * difference, 0.0), 1.2)

    def step(self, ref_cycles, fb_phase, band, ladder, preset, pump_enable, bypass=True):
        """Advance one reference cycle.

        ref_cycles counts reference edges and fb_phase the feedback edges
        (with the fraction of the current period) at this reference edge.
        """
        self.amplitude.step(ladder, band, bypass)

        # Compare phases, with a slip for every whole cycle
        theta = ref_cycles - fb_phase - self.offset
        if pump_enable and not self.closed:
            self.offset += round(theta)
            theta -= round(theta)
        wrapped, wraps = pfd_error(theta)
        self.offset += wraps
        self.closed = pump_enable
        self.error = wrapped * T_REF
        self.late = self.error > SAMPLER_WINDOW
        self.early = self.error < -SAMPLER_WINDOW

        # Pump into the filter, or hold the preset
        if preset:
            self.vc1 = V_PRESET
            self.vtune = V_PRESET
            self.vtune_mean = V_PRESET
        elif pump_enable:
            self.filter(I_PUMP * self.error)
        self.frequency = self.vco(band)
        return self.frequency


@dataclass
class DropAmplitude:
    """amp_ok that falls a set number of cycles after the ladder first reaches a code.

    The bench calls answer() at each falling edge with the logic's outputs of
    that cycle. The tank stops once, after cycles at or below code, and runs
    again, with amp_ok, in the first cycle that shows the start-up code with
    the rail up (rail() gives the sequencer's rail flag). arm() readies the
    next drop.
    """

    code: int = 4
    after: int = 1
    startup_code: int = control.STARTUP_CODE
    rail: object = None
    running: bool = False
    amp_ok: bool = False
    cycles: int = 0
    dropped: bool = False
    start_timer: int = 0
    gate_code: float = None

    def arm(self, after):
        self.after, self.cycles, self.dropped = after, 0, False

    def step(self, ladder, band, bypass=True):
        return self.amp_ok

    def answer(self, ladder, band):
        if self.running and not self.dropped and (self.cycles or ladder <= self.code):
            self.cycles += 1
            if self.cycles >= self.after:
                self.running, self.dropped = False, True
        elif not self.running and ladder >= self.startup_code and self.rail():
            self.running = True
        self.amp_ok = self.running
        return self.amp_ok
