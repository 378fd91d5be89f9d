"""Behavioural analog loop around jiafrac_ctrl, one update a reference cycle."""

import math
from dataclasses import dataclass, field

F_REF = 125e6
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

# Counting with the divider at ratio 8 over 192 reference cycles
SEARCH_RATIO = 8
COUNT_WINDOW = 192 * T_REF


def band_centre(band):
    """VCO frequency of a band at the preset voltage."""
    if not 0 <= band <= 7:
        raise ValueError(f"band {band} outside 0 to 7")
    return BAND_TOP_HZ * (1.0 - BAND_STEP) ** band


def vco_frequency(band, vtune):
    """VCO frequency for a band and control voltage, flat outside the usable range."""
    v = min(max(vtune, V_LOW), V_HIGH)
    return band_centre(band) * (1.0 + BAND_WIDTH * (v - V_PRESET) / (V_HIGH - V_LOW))


def expected_count(frequency):
    """Feedback edges counted in the search window (not rounded)."""
    return frequency / (2 * SEARCH_RATIO) * COUNT_WINDOW


def nearest_band(frequency):
    """Band whose preset frequency lies nearest a target."""
    return min(range(8), key=lambda b: abs(band_centre(b) - frequency))


def pfd_error(theta):
    """Wrap a phase difference in reference cycles into the PFD range (-1, 1)."""
    wraps = math.trunc(theta)
    return theta - wraps, wraps


@dataclass
class AmplitudeModel:
    """Class-C oscillator seen through the peak detector and comparator.

    The oscillator starts at or above start_code, keeps running down to
    hold_code and stops below it within a nanosecond. amp_ok needs the
    oscillator running at or above amp_code of the band.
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

    def step(self, ladder, band):
        # Start or stop the oscillator
        if self.running and ladder < self.hold_code[band]:
            self.running = False
            self.start_timer = 0
        elif not self.running:
            if ladder >= self.start_code:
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
        elif ladder >= self.amp_code[band]:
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
class LoopModel:
    """Phase-domain loop: PFD, pump, filter and VCO, one update a cycle."""

    amplitude: AmplitudeModel = field(default_factory=AmplitudeModel)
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
        f = vco_frequency(band, self.vtune_mean)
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

    def step(self, ref_cycles, fb_phase, band, ladder, preset, pump_enable):
        """Advance one reference cycle.

        ref_cycles counts reference edges and fb_phase the feedback edges
        (with the fraction of the current period) at this reference edge.
        """
        self.amplitude.step(ladder, band)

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
