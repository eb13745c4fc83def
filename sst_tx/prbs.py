"""Pseudo-random bit sequences from Fibonacci shift registers."""

import numpy as np

# feedback taps of x^n + x^k + 1, as register stages
TAPS = {7: (7, 6), 9: (9, 5), 11: (11, 9)}


class PrbsError(ValueError):
    pass


def prbs(order, count, seed=None):
    """The first count bits of PRBS<order> as a uint8 array.

    The register holds stages 1 to order, stage 1 being the least significant
    bit of seed (all ones by default). On every step the XOR of the two tap
    stages is shifted into stage 1 and is also the output bit.
    """
    if order not in TAPS:
        raise PrbsError(f"no PRBS{order}; known orders are {sorted(TAPS)}")
    mask = (1 << order) - 1
    state = mask if seed is None else int(seed)
    if state <= 0 or state > mask:
        raise PrbsError(f"PRBS{order} seed must be 1 to {mask}, not {seed}")
    if count < 0:
        raise PrbsError("bit count must not be negative")

    high, low = TAPS[order]
    bits = np.empty(int(count), dtype=np.uint8)
    for index in range(int(count)):
        bit = ((state >> (high - 1)) ^ (state >> (low - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits[index] = bit
    return bits


def period(order):
    return (1 << order) - 1
