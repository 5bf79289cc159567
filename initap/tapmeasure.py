"""Arithmetic of the tap and trim benches: swings, monotonicity, worst cases, decision flips, trim choice,
switched fractions, converter gain and loop margins."""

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


def switched_fraction(left_f, on_f, off_f):
    """Fraction of a bit's capacitance left on the node when the bit is off.

    ON_F and OFF_F are the node's capacitance with the bit on and off; LEFT_F is the capacitance that the
    bit's node-side device keeps on the node when off. The bit's capacitance is LEFT_F plus what it
    switches (ON_F - OFF_F)."""
    left, on, off = _numbers([left_f, on_f, off_f], "capacitances", 3)
    switched = on - off
    if left < 0 or switched <= 0:
        raise MeasureError("switched fraction: the bit must add capacitance when on and leave none negative")
    return left / (left + switched)


def gain(pad_mv, dt_ps):
    """Converter gain in ps/V from dT at pad offsets: the least-squares slope, sign made positive because
    dT falls as the pad rises."""
    pads = _numbers(pad_mv, "pad offsets", 2)
    times = _numbers(dt_ps, "dT", 2)
    if len(pads) != len(times):
        raise MeasureError("gain: lists of unequal length")
    mean_v = sum(pads) / len(pads)
    mean_t = sum(times) / len(times)
    spread = sum((v - mean_v) ** 2 for v in pads)
    if spread == 0:
        raise MeasureError("gain: pad offsets are all equal")
    slope = sum((v - mean_v) * (t - mean_t) for v, t in zip(pads, times)) / spread
    if not slope < 0:
        raise MeasureError("gain: dT does not fall as the pad rises")
    return -slope * 1000


def margin(offsets, errors, tolerance):
    """Largest offset at which ERRORS (delay less its settled value, in ps) still stay within TOLERANCE.

    OFFSETS move the victim's edge away from the safe side: errors grow with them. The margin is the
    offset where |error| crosses TOLERANCE, interpolated between the two points that bracket it."""
    offsets = _numbers(offsets, "offsets", 2)
    errors = _numbers(errors, "errors", 2)
    if len(offsets) != len(errors):
        raise MeasureError("margin: lists of unequal length")
    ordered = sorted(zip(offsets, (abs(e) for e in errors)))
    if ordered[0][1] > tolerance:
        raise MeasureError("margin: the safest point is not settled; widen the offsets")
    if ordered[-1][1] <= tolerance:
        raise MeasureError("margin: every point is settled; widen the offsets")
    for (o1, e1), (o2, e2) in zip(ordered, ordered[1:]):
        if e1 <= tolerance < e2:
            return o1 + (tolerance - e1) / (e2 - e1) * (o2 - o1)
    raise MeasureError("margin: no bracket")


def crossing_mv(pad_mv, values_ps, flip_ps=0.0):
    """Pad voltage at which VALUES (a threshold time at each pad offset, rising with the pad) meet FLIP_PS:
    the cubic through the four points nearest the bracketing pair (the two alone when there are only
    two), solved by bisection inside the bracket."""
    pads = _numbers(pad_mv, "pad offsets", 2)
    values = _numbers(values_ps, "threshold times", 2)
    if len(pads) != len(values):
        raise MeasureError("crossing: lists of unequal length")
    points = sorted(zip(pads, values))
    if any(b[0] == a[0] for a, b in zip(points, points[1:])):
        raise MeasureError("crossing: two values at one pad offset")
    if not all(b[1] > a[1] for a, b in zip(points, points[1:])):
        raise MeasureError("crossing: the threshold time does not rise with the pad")
    if not points[0][1] <= flip_ps <= points[-1][1]:
        raise MeasureError(f"crossing: {flip_ps} ps lies outside the pad range "
                           f"{points[0][0]:.0f} to {points[-1][0]:.0f} mV")
    k = next(i for i in range(len(points) - 1) if points[i][1] <= flip_ps <= points[i + 1][1])
    first = min(max(k - 1, 0), max(len(points) - 4, 0))
    near = points[first:first + 4]

    def curve(x):
        total = 0.0
        for i, (xi, yi) in enumerate(near):
            term = yi
            for j, (xj, _) in enumerate(near):
                if j != i:
                    term *= (x - xj) / (xi - xj)
            total += term
        return total - flip_ps

    low, high = points[k][0], points[k + 1][0]
    if curve(low) > 0 or curve(high) < 0:
        # the cubic bends out of the bracket: take the straight line
        (x0, y0), (x1, y1) = points[k], points[k + 1]
        return x0 + (flip_ps - y0) / (y1 - y0) * (x1 - x0)
    for _ in range(60):
        middle = (low + high) / 2
        if curve(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2
