"""Cold start and band choice"""

import math
import re
from pathlib import Path

import numpy as np

from . import control, mash
from .loop import K_BOLTZMANN
from .params import F_REF, PLAN
from .timedomain import LoopSimulator

WINDOW = 32
LOCK_PPM = 50.0

# A return to the start-up code steps the gate up from the failing code with
# the filter bypassed, and no run of this bench times that step. The slowest
# one-code step of gate_bias took 119 ns (ss, code 12 to 13, on the
# schematic), so that run's figure is charged at every return.
GATE_STEP_SETTLE_S = 119e-9
GATE_STEP_RUN = "benches/checks/ladder.py, ss, step 12 to 13, schematic"

# sizing study of the acquisition's tail
# The wider loop scales the whole pump and divides R1 by the root of the
# scale, which keeps the damping. The offset scales too, so the static error
# stays: with the offset left as it was, a scratch run kicked the loop by
# 2000 to 3000 ppm at the switch back. The trim turns the check count's
# residual into volts at the plan's Kvco, since the logic cannot know the
# part's own.
WIDE_SCALE = 4
WIDE_SWITCH_CYCLES = (256, 384)
TRIM_GAIN_HZ_V = PLAN["kvco"]
TRIM_BITS = 4
TRIM_LSB_V = 0.020

_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MissingBand(ValueError):
    """The search needs a band whose preset was not measured."""

    def __init__(self, band):
        super().__init__(f"the band search needs the preset of band {band}, which was not measured")
        self.band = band


class SearchFailure(ValueError):
    """The logic's search can end in BAND_FAIL."""


# Band search as the logic runs it

def count_step_hz(f_ref=F_REF):
    """VCO frequency of one count of the band search."""
    return 2 * control.SEARCH_RATIO * f_ref / control.COUNT_WINDOW


def search_target(target_hz, f_ref=F_REF):
    """The logic's target in sixteenths of a count for a VCO frequency."""
    return control.target_sixteenths(target_hz / (2 * f_ref))


def search_outcomes(presets, target_hz, f_ref=F_REF):
    """Every (band, fail) the logic's search can end at, from the frequency of each band at the preset."""
    def frequency_of(band):
        if band not in presets:
            raise MissingBand(band)
        return presets[band]

    return control.search_outcomes(frequency_of, search_target(target_hz, f_ref), f_ref=f_ref)


def missing_bands(presets, targets, f_ref=F_REF):
    """Bands that the search needs next for targets and presets lacks.

    Each target's search stops at its first missing band, so the caller
    measures these and asks again until nothing is missing.
    """
    missing = set()
    for target in targets:
        try:
            search_outcomes(presets, target, f_ref)
        except MissingBand as error:
            missing.add(error.band)
    return sorted(missing)


def search_bands(presets, target_hz, f_ref=F_REF):
    """Bands the search can return for a target; an outcome in BAND_FAIL raises SearchFailure."""
    outcomes = search_outcomes(presets, target_hz, f_ref)
    failed = sorted({band for band, fail in outcomes if fail})
    if failed:
        target = search_target(target_hz, f_ref)
        readings = "; ".join(f"band {band} at {presets[band] / 1e9:.4f} GHz reads "
                             + " or ".join(str(16 * count - target) for count in control.counts(presets[band], f_ref))
                             for band in failed)
        raise SearchFailure(f"the band search can end in BAND_FAIL at {target_hz / 1e9:.4f} GHz ({readings} "
                            f"sixteenths from the target, accepted within {control.ACCEPT})")
    return sorted({band for band, _ in outcomes})


def boundary_targets(presets, low, high):
    """Midpoints between the presets of bands adjacent in code that lie within low to high."""
    codes = sorted(presets)
    middles = [0.5 * (presets[band] + presets[band + 1]) for band in codes if band + 1 in presets]
    return sorted(float(f) for f in middles if low <= f <= high)


# Start from device noise

def spice_number(text):
    """Value of a SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * _SUFFIXES.get(match.group(2), 1.0)


def coil_inductance(path, name="coil"):
    """Inductance (H) from outp to outn of the coil subcircuit, the sum of its series inductors."""
    text = Path(path).read_text()
    body = re.search(rf"^\s*\.subckt\s+{name}\s.*?^\s*\.ends", text, re.I | re.M | re.S)
    if not body:
        raise ValueError(f"{path} has no subcircuit {name}")
    values = [spice_number(line.split()[3]) for line in body.group(0).splitlines()
              if re.match(r"\s*l\S*\s+\S+\s+\S+\s+\S+", line, re.I)]
    if not values or any(not (math.isfinite(v) and v > 0) for v in values):
        raise ValueError(f"subcircuit {name} in {path} has no positive inductor")
    return float(sum(values))


def tank_capacitance(inductance, frequency):
    """Differential capacitance (F) that resonates with the coil at a measured frequency."""
    if not (math.isfinite(inductance) and inductance > 0 and math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"inductance {inductance} and frequency {frequency} must be positive")
    return 1.0 / ((2 * math.pi * frequency) ** 2 * inductance)


def thermal_amplitude(capacitance, temperature):
    """Tank noise amplitude sqrt(kT/C) (V) at a temperature in kelvin."""
    if not (math.isfinite(capacitance) and capacitance > 0 and math.isfinite(temperature) and temperature > 0):
        raise ValueError(f"capacitance {capacitance} and temperature {temperature} must be positive")
    return math.sqrt(K_BOLTZMANN * temperature / capacitance)


def noise_start_time(rate, noise_amplitude, kick_amplitude, kick_to_amp_ok):
    """Time (s) from power-up to the first amp_ok for a tank that starts from its own noise.

    The envelope grows at rate (e-folds a second) from the noise amplitude up
    to the kick's starting swing, and then reaches amp_ok as in the kick run.
    """
    if not (math.isfinite(rate) and rate > 0):
        raise ValueError(f"growth rate {rate} is not a positive number")
    if not (math.isfinite(noise_amplitude) and noise_amplitude > 0):
        raise ValueError(f"noise amplitude {noise_amplitude} is not a positive number")
    if not (math.isfinite(kick_amplitude) and kick_amplitude > noise_amplitude):
        raise ValueError(f"kick swing {kick_amplitude} V does not lie above the noise {noise_amplitude} V")
    if kick_to_amp_ok is None or not (math.isfinite(kick_to_amp_ok) and kick_to_amp_ok >= 0):
        raise ValueError(f"kick run's time to amp_ok {kick_to_amp_ok} is not a time")
    return math.log(kick_amplitude / noise_amplitude) / rate + kick_to_amp_ok


# Steps before acquisition

def whole_cycles(time, f_ref=F_REF):
    """A time rounded up to whole reference cycles, since the logic samples amp_ok on ref edges."""
    return math.ceil(time * f_ref - 1e-9) / f_ref


def rail_ready_time(f_ref=F_REF):
    """Time (s) from reset release by which startup_cycles expects amp_ok at the pin.

    amp_ok passes its synchronizer into the START cycle that takes it, so it
    is due that many cycles and one before the walk begins.
    """
    return (control.startup_cycles() - control.AMP_OK_SYNC_CYCLES - 1) / f_ref


def sequence_times(failing, noise_start, f_ref=F_REF):
    """Time (s) and source of each step before acquisition.

    The cycles are the sequencer's as the RTL steps them, with the walk at
    the corner's failing code. The tank starts at reset, because reset
    holds the start-up code and raises boost_en, as the kick run starts
    with the rail, so only a start from noise longer than the rail wait
    adds time at power-up. At a return the tank has faded and starts again.
    """
    t_ref = 1.0 / f_ref
    walk, returns = control.walk_cycles(failing)
    ready = rail_ready_time(f_ref)
    start = whole_cycles(max(noise_start - ready, 0.0), f_ref)
    again = whole_cycles(noise_start + GATE_STEP_SETTLE_S, f_ref)
    return {
        "startup": (control.startup_cycles() * t_ref, f"RTL, {control.startup_cycles()} cycles from reset "
                                                      f"through the rail wait to the walk"),
        "noise_start": (start, f"estimate, the start from noise of {noise_start * 1e9:.1f} ns beyond the "
                               f"{ready * 1e9:.0f} ns by which the rail wait expects amp_ok"),
        "walk": (walk * t_ref, f"RTL, {walk} cycles of the walk at failing code {failing}"),
        "walk_returns": (returns * again, f"estimate, the start from noise and the gate step of "
                                          f"{GATE_STEP_SETTLE_S * 1e9:.0f} ns ({GATE_STEP_RUN}) at each of "
                                          f"{returns} returns to the start-up code"),
        "search": (control.search_cycles() * t_ref, f"RTL, {control.search_cycles()} cycles of four counts"),
        "recheck": (control.recheck_cycles() * t_ref, f"RTL, {control.recheck_cycles()} cycles"),
    }


# Acquisition

def settled_index(freq_error_ppm, window=WINDOW, limit=LOCK_PPM):
    """First cycle after which every window average stays within the limit, or None."""
    error = np.asarray(freq_error_ppm, dtype=float)
    if error.ndim != 1 or error.size < window or not np.all(np.isfinite(error)):
        raise ValueError("frequency error needs a finite sequence longer than the window")
    average = np.convolve(error, np.ones(window) / window, mode="valid")
    outside = np.nonzero(np.abs(average) > limit)[0]
    if outside.size == 0:
        return window
    last = outside[-1]
    if last == average.size - 1:
        return None
    return int(last + 1 + window)


def acquisition(p, curve, v_start, phase_start, cycles, seed=(0, 0, 0), switch=None):
    """Cycles from preset to 50 ppm for one band and target, with the MASH running.

    switch is (cycle, params): the loop runs on p until that reference cycle
    and on params after it.
    """
    simulator = LoopSimulator(p, frequency=curve.frequency, slope=curve.kvco)
    moduli = mash.moduli(p.n, cycles + 16, seed)
    result = simulator.run(cycles, np.full(3, v_start), phase_start, moduli, switch=switch)
    integer, frac = mash.fraction_word(p.n)
    target = 2 * (integer + frac / (1 << mash.WIDTH)) * p.f_ref
    error = (np.diff(result["vco_phase"]) / p.t_ref / target - 1) * 1e6
    return settled_index(error), result


def wide_loop(p, scale=WIDE_SCALE):
    """The loop during a wider acquisition: pump currents times scale, R1 over its root."""
    if not scale > 0:
        raise ValueError(f"pump scale {scale} is not positive")
    return p.with_values(icp_up=scale * p.icp_up, icp_dn=scale * p.icp_dn, i_offset=scale * p.i_offset,
                         r1=p.r1 / math.sqrt(scale))


def preset_trim(count, target, gain=TRIM_GAIN_HZ_V, bits=TRIM_BITS, lsb=TRIM_LSB_V):
    """Preset offset (V) of a signed DAC set from the check count's residual.

    count is the check count, target the search's target in sixteenths. A
    band that reads above the target needs a lower vtune.
    """
    if not (gain > 0 and lsb > 0 and bits >= 1):
        raise ValueError("the trim needs a positive gain, step and width")
    residual_hz = (16 * int(count) - int(target)) * control.SIXTEENTH_HZ
    code = round(-residual_hz / gain / lsb)
    code = min(max(code, -(1 << (bits - 1))), (1 << (bits - 1)) - 1)
    return code * lsb
