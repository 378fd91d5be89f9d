"""Cold start and band choice"""

import numpy as np

from . import mash
from .params import F_REF
from .timedomain import LoopSimulator

# Sequencer timing in reference cycles, from the register and parameter defaults
STARTUP_CODE = 15
FLOOR_CODE = 0
MARGIN = 4
DWELL_CYCLES = 28
DESCENT_CYCLES = 4
BOOST_CYCLES = 32
SEARCH_TRIALS = 4
SEARCH_SETTLE = 16
SEARCH_COUNT = 192
RECHECK = DWELL_CYCLES

# Cycles of the sequencer outside its dwells: the reset synchronizer, one in
# IDLE and one in START that sees amp_ok, and the two flops that synchronize it
RESET_SYNC_CYCLES = 2
START_CYCLES = 1
AMP_OK_SYNC_CYCLES = 2

# The VCO's start from device noise at power-up, up to the first amp_ok, is
# not simulated: the vco_startup bench starts the tank from a 30 fC kick. This
# stays an allowance.
AMPLITUDE_ALLOWANCE_S = 1.5e-6

# Return to the start-up code after the drop at the floor, from the blocks.
# The gate steps with the filter bypassed and the fading tank grows again
# once the gate is a code above the failing one. The slowest one-code step of
# the replica-referred gate_bias took 119 ns (ss, 12 to 13, benches/checks/ladder.py
# on the schematic), and the slowest 30 fC kick reached amp_ok in 12.8 ns
# (vco_startup bench, CI run on 8ac1f15). The logic bench's walk case reads the
# same name.
GATE_STEP_SETTLE_S = 119e-9
KICK_TO_AMP_OK_S = 12.8e-9
RETURN_ALLOWANCE_S = (GATE_STEP_SETTLE_S + KICK_TO_AMP_OK_S
                      + (AMP_OK_SYNC_CYCLES + START_CYCLES) / F_REF)

SEARCH_RATIO = 8
WINDOW = 32
LOCK_PPM = 50.0


def sequence_times(f_ref):
    """Time (s) of each step before acquisition."""
    t_ref = 1.0 / f_ref
    return {
        "rail": BOOST_CYCLES * t_ref,
        "amplitude": AMPLITUDE_ALLOWANCE_S + (RESET_SYNC_CYCLES + 1 + START_CYCLES + AMP_OK_SYNC_CYCLES) * t_ref,
        "walk": walk_cycles() * t_ref + RETURN_ALLOWANCE_S,
        "search": SEARCH_TRIALS * (SEARCH_SETTLE + SEARCH_COUNT) * t_ref,
        "recheck": RECHECK * t_ref,
    }


def describe_times(f_ref):
    """Lines that say which parts of the cold start are allowances and which are estimates."""
    t_ref = 1.0 / f_ref
    return [
        f"allowance AMPLITUDE_ALLOWANCE_S = {AMPLITUDE_ALLOWANCE_S * 1e6:g} us for the VCO's start from "
        f"device noise to the first amp_ok, not simulated",
        f"rail wait of {BOOST_CYCLES} cycles ({BOOST_CYCLES * t_ref * 1e6:.3f} us) after reset, and again at the "
        f"walk's return",
        f"walk of {walk_cycles()} cycles ({walk_cycles() * t_ref * 1e6:.3f} us) from the sequencer's dwells "
        f"and the rail wait",
        f"estimate RETURN_ALLOWANCE_S = {RETURN_ALLOWANCE_S * 1e9:.0f} ns for the return to the start-up code "
        f"(gate step {GATE_STEP_SETTLE_S * 1e9:.0f} ns, kick to amp_ok {KICK_TO_AMP_OK_S * 1e9:.1f} ns, "
        f"{AMP_OK_SYNC_CYCLES + START_CYCLES} cycles), from recorded block runs",
    ]


def walk_cycles(startup=STARTUP_CODE, floor=FLOOR_CODE, margin=MARGIN):
    """Reference cycles of the longest class-C walk with its return to the start-up code.

    The walk dwells at every code from the start-up code down to a drop at
    the floor, waits for the pumped rail, returns, steps down quickly to the
    floor plus the margin and dwells there once more. A drop higher up, or a
    floor that holds, takes less time. A drop in the recheck is left out,
    because it repeats the band search and is the exception.
    """
    if not 0 <= floor < startup <= 15 or margin < 0:
        raise ValueError(f"floor {floor}, start-up code {startup} and margin {margin} out of order")
    walk = (startup - floor + 1) * DWELL_CYCLES
    descent = max(startup - floor - margin, 0) * DESCENT_CYCLES + DWELL_CYCLES
    return walk + BOOST_CYCLES + descent


def count_step_hz(f_ref):
    """VCO frequency of one count of the band search."""
    return 2 * SEARCH_RATIO * f_ref / SEARCH_COUNT


def candidate_bands(presets, target, f_ref):
    """Bands the search can return for a target, from each band's preset frequency.

    The search rounds to the band whose preset frequency is nearest, so a
    band within one count of the nearest one may also be returned.
    """
    distance = {band: abs(f - target) for band, f in presets.items()}
    nearest = min(distance.values())
    return sorted(band for band, d in distance.items() if d <= nearest + count_step_hz(f_ref))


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


def acquisition(p, curve, v_start, phase_start, cycles, seed=(0, 0, 0)):
    """Cycles from preset to 50 ppm for one band and target, with the MASH running."""
    simulator = LoopSimulator(p, frequency=curve.frequency, slope=curve.kvco)
    moduli = mash.moduli(p.n, cycles + 16, seed)
    result = simulator.run(cycles, np.full(3, v_start), phase_start, moduli)
    integer, frac = mash.fraction_word(p.n)
    target = 2 * (integer + frac / (1 << mash.WIDTH)) * p.f_ref
    error = (np.diff(result["vco_phase"]) / p.t_ref / target - 1) * 1e6
    return settled_index(error), result
