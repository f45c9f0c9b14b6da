"""Light test patterns: PRBS7, PRBS15 and a bit stream as PWL points."""

from . import MeasureError


def prbs7(seed=0x7F):
    """The 127-bit PRBS7 of x^7 + x^6 + 1, as a list of 0/1.

    Fibonacci register: each new bit is b[n] = b[n-7] xor b[n-6], and the
    register's 7 bits start at `seed` (bit 0 the newest, bit 6 the oldest).
    The list is the 127 new bits, one full period.
    """
    return _prbs(7, seed)


def prbs15(seed=0x7FFF):
    """The 32767-bit PRBS15 of x^15 + x^14 + 1, as a list of 0/1: b[n] =
    b[n-15] xor b[n-14], the register as in prbs7."""
    return _prbs(15, seed)


def _prbs(order, seed):
    """One period of the PRBS of x^order + x^(order-1) + 1 (order 7 or 15)."""
    mask = (1 << order) - 1
    state = int(seed) & mask
    if state == 0 or int(seed) != state:
        raise MeasureError(f"prbs{order}: seed must be 1..{mask:#x}, got {seed!r}")
    bits = []
    for _ in range(mask):
        new = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | new) & mask
        bits.append(new)
    return bits


def pwl(bits, bit_period, edge, low, high, t0=0.0):
    """PWL points [(t, v), ...] of a bit stream.

    Bit i occupies [t0 + i*bit_period, t0 + (i+1)*bit_period) at `high` for a 1
    and `low` for a 0. Where the value changes, it ramps linearly from the bit
    boundary over `edge` seconds (full ramp time, 0 < edge < bit_period), so the
    50% point lies edge/2 after the boundary. The points start at (t0, first
    level) and end at (t0 + len(bits)*bit_period, last level).
    """
    bits = list(bits)
    if not bits:
        raise MeasureError("pwl: empty bit stream")
    if any(b not in (0, 1) for b in bits):
        raise MeasureError("pwl: bits must be 0 or 1")
    if not (bit_period > 0 and 0 < edge < bit_period):
        raise MeasureError(f"pwl: need 0 < edge < bit_period, got edge={edge} bit_period={bit_period}")
    level = {0: float(low), 1: float(high)}
    points = [(float(t0), level[bits[0]])]
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            tb = t0 + i * bit_period
            points.append((tb, level[bits[i - 1]]))
            points.append((tb + edge, level[bits[i]]))
    points.append((t0 + len(bits) * bit_period, level[bits[-1]]))
    return points

