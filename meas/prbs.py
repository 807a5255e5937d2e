"""PRBS7 and PRBS31 reference sequences."""

import numbers

PRBS7_PERIOD = 127
PRBS31_PERIOD = 2**31 - 1


def _fibonacci(name, count, seed, length, tap):
    if isinstance(count, bool) or not isinstance(count, numbers.Integral):
        raise ValueError(f"{name}: count must be a whole number, got {count!r}")
    if count < 0:
        raise ValueError(f"{name}: count must not be negative, got {count}")
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral):
        raise ValueError(f"{name}: seed must be a whole number, got {seed!r}")
    mask = (1 << length) - 1
    if not 0 < seed <= mask:
        raise ValueError(f"{name}: seed must be a nonzero {length}-bit value, got {seed:#x}")

    state = int(seed)
    bits = []
    for _ in range(int(count)):
        bits.append((state >> (length - 1)) & 1)
        feedback = ((state >> (length - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | feedback) & mask
    return bits


def prbs7(count, seed=0x7F):
    """Return `count` bits of PRBS7 (x^7 + x^6 + 1) as a list of 0/1.

    Fibonacci form: the register shifts left, the output is the bit shifted
    out of stage 7, and stages 7 and 6 feed back into stage 1. The first seven
    bits are the seed, MSB first, and bit n + 7 = bit n XOR bit n + 1.
    """
    return _fibonacci("prbs7", count, seed, 7, 6)


def prbs31(count, seed=0x7FFFFFFF):
    """Return `count` bits of PRBS31 (x^31 + x^28 + 1) as a list of 0/1.

    Same form as prbs7(): the first 31 bits are the seed, MSB first, and
    bit n + 31 = bit n XOR bit n + 3.
    """
    return _fibonacci("prbs31", count, seed, 31, 28)


def lane_bits(bits, rate):
    """The 16 Gb/s bits that carry `bits` at `rate` Gb/s (16 or 8).

    At 8 Gb/s the serialiser doubles every bit, so bit n fills lane bits 2n and 2n + 1.
    """
    if isinstance(rate, bool) or rate not in (16, 8):
        raise ValueError(f"lane_bits: rate must be 16 or 8 Gb/s, got {rate!r}")
    checked = list(bits)
    if any(bit not in (0, 1) or isinstance(bit, bool) for bit in checked):
        raise ValueError("lane_bits: bits must be 0 or 1")
    if rate == 16:
        return checked
    return [bit for bit in checked for _ in range(2)]
