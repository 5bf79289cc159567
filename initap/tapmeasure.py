"""Arithmetic of the tap and trim benches: swings, monotonicity, worst cases, decision flips, trim choice."""

import math


class MeasureError(ValueError):
    """Input that the arithmetic can't use."""


def _numbers(values, name, least=1):
    if values is None:
        raise MeasureError(f"{name}: missing")
    if isinstance(values, (str, bytes)):
        raise MeasureError(f"{name}: text where numbers were expected")
    try:
        out = [float(v) for v in values]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a list of numbers") from error
    if len(out) < least:
        raise MeasureError(f"{name}: {len(out)} values, need at least {least}")
    if not all(math.isfinite(v) for v in out):
        raise MeasureError(f"{name}: non-finite value")
    return out


def threshold_time(line_ps, buffer_ps):
    """Threshold time of a line and its buffer: line delay less buffer delay."""
    line, buffer = _numbers([line_ps, buffer_ps], "delays", 2)
    return line - buffer


def swing(high_ps, low_ps):
    """Full tap swing: threshold time with the previous symbol low less that with it high."""
    high, low = _numbers([high_ps, low_ps], "threshold times", 2)
    return low - high


def monotonic(values):
    """1 when every step of VALUES rises, else 0."""
    values = _numbers(values, "values", 2)
    return int(all(b > a for a, b in zip(values, values[1:])))


def steps(values):
    values = _numbers(values, "values", 2)
    return [b - a for a, b in zip(values, values[1:])]


def lsb(values):
    """Mean step from the first to the last value."""
    values = _numbers(values, "values", 2)
    return (values[-1] - values[0]) / (len(values) - 1)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = _numbers(values, "values", 1)
    return max(values, key=abs)


def mean_shift(pairs):
    """Largest movement of the mean of line and buffer delay over (line, buffer) pairs, in the pairs' unit."""
    if not pairs:
        raise MeasureError("mean shift: no pairs")
    means = [sum(_numbers(p, "pair", 2)) / 2 for p in pairs]
    return max(means) - min(means)


def symmetry(zero_ps, plus_ps, minus_ps):
    """Largest asymmetry of the x = +1 and x = -1 threshold shifts about the code-0 threshold.

    Each argument is a list over codes; the shifts are plus - zero and minus - zero, which are equal and
    opposite when the tap is symmetric."""
    zero = _numbers(zero_ps, "zero", 1)
    plus = _numbers(plus_ps, "plus", 1)
    minus = _numbers(minus_ps, "minus", 1)
    if not len(zero) == len(plus) == len(minus):
        raise MeasureError("symmetry: lists of unequal length")
    return worst([(p - z) + (m - z) for z, p, m in zip(zero, plus, minus)])


def tau(late_ps, early_ps, ratio):
    """Regeneration time constant from resolve times at two input differences RATIO apart."""
    late, early = _numbers([late_ps, early_ps], "resolve times", 2)
    if ratio <= 1:
        raise MeasureError("tau: ratio of input differences must exceed 1")
    if late <= early:
        raise MeasureError("tau: the smaller input difference must resolve later")
    return (late - early) / math.log(ratio)


def flip(points):
    """Input time difference at which a decision flips, from (dt, decision) points.

    Decisions are 0 or 1 and must change exactly once along dt; the flip is the midpoint of the two
    points that bracket it."""
    if not points:
        raise MeasureError("flip: no points")
    if any(q not in (0, 1) for _, q in points):
        raise MeasureError("flip: decisions must be 0 or 1; an unresolved one has none")
    ordered = sorted((float(t), int(q)) for t, q in points)
    decisions = [q for _, q in ordered]
    changes = [k for k in range(1, len(ordered)) if decisions[k] != decisions[k - 1]]
    if not changes:
        raise MeasureError("flip: the decision does not change inside the sweep")
    if len(changes) > 1:
        raise MeasureError(f"flip: the decision changes {len(changes)} times")
    k = changes[0]
    return (ordered[k - 1][0] + ordered[k][0]) / 2


def settled(times, delays, final, tolerance):
    """Earliest time from which every delay stays within TOLERANCE of FINAL."""
    times = _numbers(times, "times", 1)
    delays = _numbers(delays, "delays", 1)
    if len(times) != len(delays):
        raise MeasureError("settled: lists of unequal length")
    ordered = sorted(zip(times, delays))
    if abs(ordered[-1][1] - final) > tolerance:
        raise MeasureError("settled: the last delay is not settled")
    first = ordered[-1][0]
    for time, delay in reversed(ordered):
        if abs(delay - final) > tolerance:
            break
        first = time
    return first


def trim_code(offset_ps, shifts_ps):
    """Trim code whose shift of the line best cancels OFFSET_PS.

    OFFSET_PS is the input time difference at which the decision flips (line less buffer arrival);
    SHIFTS_PS[code] is the line's delay at CODE less that at code 16."""
    shifts = _numbers(shifts_ps, "shifts", 2)
    (offset,) = _numbers([offset_ps], "offset")
    return min(range(len(shifts)), key=lambda code: (abs(shifts[code] - offset), abs(code - 16)))


def to_mv(ps, gain_ps_per_v):
    (value,) = _numbers([ps], "time")
    if not gain_ps_per_v > 0:
        raise MeasureError("gain must be positive")
    return value / gain_ps_per_v * 1000
