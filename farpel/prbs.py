"""PRBS sequences"""

import numpy as np

TAPS = {7: (7, 6), 15: (15, 14)}


def prbs(order, count, seed=None):
    """Bits of PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1), first bit first."""
    if order not in TAPS:
        raise ValueError(f"no PRBS{order}")
    first, second = TAPS[order]
    mask = (1 << order) - 1
    state = mask if seed is None else seed & mask
    if state == 0:
        raise ValueError("a PRBS seed of zero locks up")
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | new) & mask
        bits[index] = new
    return bits


def words(bits, width=16):
    """Group bits into words, bit 0 of each word first on the line."""
    count = len(bits) // width
    return np.asarray(bits[: count * width]).reshape(count, width)
