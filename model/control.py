"""Logic constants and decisions"""

import math
import re
from pathlib import Path

from . import mash

RTL = Path(__file__).resolve().parent.parent / "rtl"
F_REF = 125e6

_DECLARATION = (r"(?:localparam|parameter)\s+(?:int|logic(?:\s*\[[^\]]*\])?)\s+{name}\s*=\s*"
                r"(?:(\d+)?'([bdh]))?([0-9a-fA-F_]+)\s*[,;)\n]")
_BASES = {"b": 2, "d": 10, "h": 16}


def parameter(name, module="jiafrac_ctrl", folder=RTL):
    """Default value of a parameter or localparam of an RTL module."""
    path = Path(folder) / f"{module}.sv"
    text = path.read_text()
    found = re.findall(_DECLARATION.format(name=re.escape(name)), text)
    if len(found) != 1:
        raise ValueError(f"{path.name}: {len(found)} declarations of {name}, one expected")
    _, base, digits = found[0]
    return int(digits.replace("_", ""), _BASES[base or "d"])


# register defaults and sequencer timing of the top level
STARTUP_CODE = parameter("STARTUP_CODE_RESET")
FLOOR_CODE = parameter("FLOOR_CODE_RESET")
MARGIN = parameter("MARGIN_RESET")
WALK_BAND = parameter("BAND_RESET")
DWELL_CYCLES = parameter("DWELL_CYCLES")
DESCENT_CYCLES = parameter("DESCENT_CYCLES")
BOOST_CYCLES = parameter("BOOST_CYCLES")

# band search
HALF_STEP = parameter("SEARCH_HALF_STEP")
ACCEPT = parameter("SEARCH_ACCEPT")
SEARCH_RATIO = parameter("SEARCH_RATIO")
SEARCH_SETTLE = parameter("SETTLE_CYCLES", "band_search")
COUNT_WINDOW = parameter("WINDOW", "freq_counter")
SEARCH_STEPS = 3
SIXTEENTH_HZ = 2 * SEARCH_RATIO * F_REF / COUNT_WINDOW / 16


def classc_code(failing, margin=MARGIN, startup=STARTUP_CODE, floor=FLOOR_CODE):
    """Class-C code the walk ends at for a failing code.

    A floor reached without a drop counts as a failing code one below the
    floor, so a stronger part keeps its margin.
    """
    failing = max(int(failing), floor - 1)
    return max(min(failing + margin, startup), 0)


def target_sixteenths(n):
    """Search target for N in sixteenths of a count, with the logic's truncation."""
    integer, frac = mash.fraction_word(n)
    if COUNT_WINDOW * 16 // SEARCH_RATIO != 384:
        raise ValueError("the target's weights assume a 192-cycle count at ratio 8")
    return integer * 384 + ((frac * 3) >> 13)


def counts(frequency, f_ref=F_REF):
    """Counts the search can read for a VCO frequency, one for each rounding of the window."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency {frequency} is not a positive number")
    edges = frequency / (2 * SEARCH_RATIO) * COUNT_WINDOW / f_ref
    return sorted({math.floor(edges), math.ceil(edges)})


def trial_band(step, result):
    """Band that a trial of the search counts: the bits decided so far, then 0 and ones below."""
    if not 0 <= step < SEARCH_STEPS:
        raise ValueError(f"trial {step} outside 0 to {SEARCH_STEPS - 1}")
    bit = SEARCH_STEPS - 1 - step
    if result & ((1 << (bit + 1)) - 1):
        raise ValueError(f"result {result:03b} has bits that trial {step} has not decided")
    return result | ((1 << bit) - 1)


def search_outcomes(frequency_of, target, half_step=HALF_STEP, accept=ACCEPT, f_ref=F_REF):
    """Every (band, fail) the search can end at, over the counter's phase.

    frequency_of(band) gives a band's VCO frequency at the preset. Each of the
    three trials and the check count may read either rounding of its window,
    so the search branches wherever the two readings decide differently.
    """
    outcomes = set()

    def trial(step, result):
        if step == SEARCH_STEPS:
            for count in counts(frequency_of(result), f_ref):
                error = 16 * count - target
                outcomes.add((result, error > accept or error < -accept))
            return
        bit = SEARCH_STEPS - 1 - step
        band = trial_band(step, result)
        for above in sorted({16 * count - target > half_step for count in counts(frequency_of(band), f_ref)}):
            trial(step + 1, result | (int(above) << bit))

    trial(0, 0)
    return sorted(outcomes)


def search_steps(half_spacing_hz, span_hz, accept_fraction=0.45):
    """Half step and acceptance in sixteenths of a count from the measured bands."""
    if not (half_spacing_hz > 0 and span_hz > 0):
        raise ValueError("band spacing and span must be positive")
    return int(half_spacing_hz // SIXTEENTH_HZ), int(accept_fraction * span_hz // SIXTEENTH_HZ)


# sequencer cycles

# Synchronizer and hand-over flops of the RTL
RESET_SYNC_CYCLES = 2
AMP_OK_SYNC_CYCLES = 2
COUNTER_FB_FLOPS = 3
COUNTER_ACK_CYCLES = 2

# VCO range that the search counts
VCO_RANGE_HZ = (3.2e9, 3.36e9)


def startup_cycles():
    """Reference cycles from reset release to the first WALK cycle.

    The reset synchronizer, one cycle in IDLE, the rail wait, and amp_ok
    rising at the pin in the cycle after the rail wait, through its
    synchronizer to the START cycle that takes it.
    """
    return RESET_SYNC_CYCLES + 1 + BOOST_CYCLES + AMP_OK_SYNC_CYCLES + 1


def walk_failing_code(samples, codes, sync=AMP_OK_SYNC_CYCLES):
    """Ladder code that the walk marks as failing, or None while amp_ok holds.

    samples[k] is amp_ok at the pin just before reference edge k, and codes[k]
    the ladder code that edge k leaves. A low sample passes the synchronizer,
    so the sequencer takes it sync edges later, with the code that the edge
    before left.
    """
    samples = [bool(sample) for sample in samples]
    codes = [int(code) for code in codes]
    if not samples or len(codes) != len(samples) + sync - 1:
        raise ValueError(f"{len(samples)} samples need {len(samples) + sync - 1} codes, {len(codes)} given")
    if sync < 1:
        raise ValueError(f"a synchronizer of {sync} flops")
    for edge, sample in enumerate(samples):
        if not sample:
            return codes[edge + sync - 1]
    return None


def walk_cycles(failing, startup=STARTUP_CODE, floor=FLOOR_CODE, margin=MARGIN):
    """Cycles from the first WALK cycle to the first SEARCH cycle, and the returns.

    failing is the band-7 failing code, whose drop the walk sees in the last
    cycle of its dwell. A code below the floor means that the floor holds.
    amp_ok rises at the pin in the first cycle after a return and reaches the
    sequencer through its synchronizer, and the rail is still up from reset.
    The returns are counted so that the model can charge the tank's start
    from noise to each.
    """
    failing = int(failing)
    if not (0 <= floor <= startup <= 15 and margin >= 0):
        raise ValueError(f"floor {floor}, start-up code {startup} and margin {margin} out of order")
    if failing >= startup:
        raise ValueError(f"failing code {failing} at or above the start-up code {startup} stops in NO_START")

    # Floor that holds: a straight step to the class-C code unless it is the floor
    if failing < floor:
        code = classc_code(failing, margin, startup, floor)
        dwell = DWELL_CYCLES if code != floor else 0
        return (startup - floor + 1) * DWELL_CYCLES + dwell, 0

    # Drop, return and descent
    code = classc_code(failing, margin, startup, floor)
    walk = (startup - failing + 1) * DWELL_CYCLES
    start = AMP_OK_SYNC_CYCLES + 1
    descent = (startup - code) * DESCENT_CYCLES + DWELL_CYCLES
    return walk + start + descent, 1


def count_handover_cycles(vco_range_hz=VCO_RANGE_HZ, f_ref=F_REF):
    """Cycles from the counter's gate closing to its done, the worst feedback phase.

    The gate's fall passes two fb_clk flops and the edge flop, and returns
    through two reference flops. Where an fb_clk edge meets a reference edge
    the later reference edge is taken.
    """
    if not all(math.isfinite(frequency) and frequency > 0 for frequency in vco_range_hz):
        raise ValueError(f"VCO range {vco_range_hz} is not positive")
    low = min(vco_range_hz)
    # Round up where the edges meet within float error
    reference_cycles = COUNTER_FB_FLOPS * 2 * SEARCH_RATIO / low * f_ref
    return math.floor(reference_cycles + 1e-9) + 1 + COUNTER_ACK_CYCLES


def search_cycles(vco_range_hz=VCO_RANGE_HZ, f_ref=F_REF):
    """Cycles from the first SEARCH cycle to the first RECHECK cycle.

    Each of the three trials and the check count settles, starts the counter,
    counts the window, waits for the counter's hand-over and takes its done.
    The sequencer takes the search's done one cycle later.
    """
    trial = SEARCH_SETTLE + 1 + COUNT_WINDOW + count_handover_cycles(vco_range_hz, f_ref) + 1
    return (SEARCH_STEPS + 1) * trial + 1


def recheck_cycles():
    """Cycles from the first RECHECK cycle to the first ACQUIRE cycle."""
    return DWELL_CYCLES
