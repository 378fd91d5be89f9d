"""Bit-true model of mash111."""

WIDTH = 20
SEGMENT = 5
SEGMENTS = WIDTH // SEGMENT
LFSR_SEED = 0x5A3C96


def lfsr_step(state):
    feedback = ((state >> 22) ^ (state >> 17)) & 1
    return ((state << 1) | feedback) & 0x7FFFFF


def clamp_ratio(value):
    return min(max(value, 8), 31)


def sequence(n_int, n_frac, seed=0, cycles=100, dither=False):
    """Return P after each fb_clk edge once enable is high.

    The modulator starts from the state it holds while disabled (seed loaded),
    so element k is P after the (k+1)-th enabled edge.
    """
    if not 0 <= n_frac < 1 << WIDTH or not 0 <= seed < 1 << WIDTH:
        raise ValueError("fraction and seed must fit 20 bits")
    mask = (1 << SEGMENT) - 1

    def split(word):
        return [(word >> (SEGMENT * j)) & mask for j in range(SEGMENTS)]

    acc = [split(seed), [0] * SEGMENTS, [0] * SEGMENTS]
    link = [[0] * SEGMENTS for _ in range(3)]
    carry = [0, 0, 0]
    delay1 = [0, 0, 0]
    delay2 = [0, 0, 0]
    y_last = 0
    lfsr = LFSR_SEED
    frac = split(n_frac)
    out = []
    for _ in range(cycles):
        # Register y from the carries before this edge, and the ratio from the last y
        ratio = clamp_ratio(n_int + y_last)
        y_last = delay2[0] + delay1[1] - delay2[1] + carry[2] - 2 * delay1[2] + delay2[2]

        # Advance the carry delays
        delay2 = list(delay1)
        delay1 = list(carry)

        # Step every segment on the old register values
        dither_bit = (lfsr & 1) if dither else 0
        inputs = [frac, acc[0], acc[1]]
        new_acc, new_link = [], []
        for k in range(3):
            sums = [acc[k][j] + inputs[k][j] + (dither_bit if k == 0 and j == 0 else link[k][j])
                    for j in range(SEGMENTS)]
            new_acc.append([value & mask for value in sums])
            new_link.append([0] + [value >> SEGMENT for value in sums[:-1]])
            carry[k] = sums[-1] >> SEGMENT
        acc, link = new_acc, new_link
        lfsr = lfsr_step(lfsr)
        out.append(ratio)
    return out
