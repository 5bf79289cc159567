"""PRBS patterns and the PAM-4 level map shared by logic, benches, model and checker."""

import numpy as np

TAPS = {7: (7, 6), 15: (15, 14), 31: (31, 28)}


def prbs(order, count, seed=None):
    """COUNT bits of PRBS-ORDER (x^7 + x^6 + 1 for order 7), Fibonacci form, seed all ones."""
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}")
    if count < 0:
        raise ValueError("count must not be negative")
    first, second = TAPS[order]
    mask = (1 << order) - 1
    state = mask if seed is None else seed & mask
    if state == 0:
        raise ValueError("an all-zero seed locks the register")
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits[index] = bit
    return bits


def gray_to_level(g1, g0):
    """Level k = 2 MSB + LSB with MSB = g1 and LSB = g1 xor g0."""
    g1 = np.asarray(g1, dtype=np.int64)
    g0 = np.asarray(g0, dtype=np.int64)
    if np.any((g1 < 0) | (g1 > 1) | (g0 < 0) | (g0 > 1)):
        raise ValueError("Gray bits must be 0 or 1")
    return 2 * g1 + (g1 ^ g0)


def level_to_gray(level):
    level = np.asarray(level, dtype=np.int64)
    if np.any((level < 0) | (level > 3)):
        raise ValueError("a PAM-4 level is 0 to 3")
    msb = level >> 1
    lsb = level & 1
    return msb, msb ^ lsb


def level_to_planes(level):
    """MSB and LSB bit planes that the transmitter's 2x and 1x units take."""
    level = np.asarray(level, dtype=np.int64)
    if np.any((level < 0) | (level > 3)):
        raise ValueError("a PAM-4 level is 0 to 3")
    return level >> 1, level & 1


def symbols(order=7, count=127):
    """COUNT PAM-4 levels from PRBS-ORDER, two bits a symbol, the first bit of each pair as g1."""
    bits = prbs(order, 2 * count)
    return gray_to_level(bits[0::2], bits[1::2])


def thermometer_to_level(high, middle, low):
    """Receive decode from the H, M and L decisions; a bubble (H without M, M without L) is an error."""
    high = np.asarray(high, dtype=np.int64)
    middle = np.asarray(middle, dtype=np.int64)
    low = np.asarray(low, dtype=np.int64)
    level = high + middle + low
    bubble = (high > middle) | (middle > low)
    return np.where(bubble, -1, level)


def lane_pattern(preamble=16, compared=127, order=7):
    """The lane's symbols: the last PREAMBLE symbols of the period, then one whole period."""
    period = symbols(order, compared)
    if preamble > compared:
        raise ValueError("the preamble is longer than the period")
    return np.concatenate([period[compared - preamble:], period]), preamble
