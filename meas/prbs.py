"""PRBS7 reference sequence."""

import numbers

PRBS7_PERIOD = 127


def prbs7(count, seed=0x7F):
    """Return `count` bits of PRBS7 (x^7 + x^6 + 1) as a list of 0/1.

    Fibonacci form: the register shifts left, the output is the bit shifted
    out of stage 7, and stages 7 and 6 feed back into stage 1. The first seven
    bits are the seed, MSB first, and bit n + 7 = bit n XOR bit n + 1.
    """
    if isinstance(count, bool) or not isinstance(count, numbers.Integral):
        raise ValueError(f"prbs7: count must be a whole number, got {count!r}")
    if count < 0:
        raise ValueError(f"prbs7: count must not be negative, got {count}")
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral):
        raise ValueError(f"prbs7: seed must be a whole number, got {seed!r}")
    if not 0 < seed <= 0x7F:
        raise ValueError(f"prbs7: seed must be a nonzero 7-bit value, got {seed:#x}")

    state = int(seed)
    bits = []
    for _ in range(int(count)):
        bits.append((state >> 6) & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits
