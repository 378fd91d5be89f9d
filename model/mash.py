"""MASH 1-1-1 modulator"""

import numpy as np

WIDTH = 20


def fraction_word(n):
    """Split N into the integer part and the 20-bit fractional word."""
    integer = int(np.floor(n))
    frac = int(round((n - integer) * (1 << WIDTH)))
    if frac == 1 << WIDTH:
        integer, frac = integer + 1, 0
    return integer, frac


def mash111(frac, cycles, seed=(0, 0, 0)):
    """Output y (-3 to +4) of three cascaded first-order accumulators."""
    if not 0 <= frac < 1 << WIDTH:
        raise ValueError(f"fractional word {frac} outside {WIDTH} bits")
    modulus = 1 << WIDTH
    acc1, acc2, acc3 = seed
    c2_last = c3_last = c3_prev = 0
    out = np.empty(cycles, dtype=int)
    for k in range(cycles):
        acc1 += frac
        c1, acc1 = divmod(acc1, modulus)
        acc2 += acc1
        c2, acc2 = divmod(acc2, modulus)
        acc3 += acc2
        c3, acc3 = divmod(acc3, modulus)

        # Recombine as c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3
        out[k] = c1 + c2 - c2_last + c3 - 2 * c3_last + c3_prev
        c2_last, c3_prev, c3_last = c2, c3_last, c3
    return out


def moduli(n, cycles, seed=(0, 0, 0)):
    """MMD ratios P for each fb cycle at an average of N."""
    integer, frac = fraction_word(n)
    return integer + mash111(frac, cycles, seed)
