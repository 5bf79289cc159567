"""Arithmetic of the phase-detector bench: crossings, tau, and the retimed output's latency."""

import math

from initap.tapmeasure import MeasureError, _numbers  # noqa: F401 (shared with the tap arithmetic)


def tau(slow_ps, fast_ps, ratio):
    """Regeneration time constant from resolve times at two input differences RATIO apart:
    t = t0 + tau ln(T0 / dt), so tau = (t(dt / ratio) - t(dt)) / ln(ratio)."""
    slow, fast, ratio = _numbers([slow_ps, fast_ps, ratio], "tau inputs", 3)
    if ratio <= 1:
        raise MeasureError("ratio of the input differences must exceed 1")
    if slow < fast:
        raise MeasureError("the smaller input difference resolved first")
    return (slow - fast) / math.log(ratio)


def distinct_times(times, *columns):
    """Drop the earlier of samples that share a time (ngspice writes a breakpoint twice); time that
    runs backwards is an error. Returns times and columns as lists."""
    t = _numbers(times, "times", 2)
    cols = [_numbers(c, "values", 2) for c in columns]
    if any(len(c) != len(t) for c in cols):
        raise MeasureError("times and values differ in length")
    keep = []
    for k in range(len(t)):
        if k + 1 < len(t) and t[k + 1] == t[k]:
            continue
        if keep and t[k] < t[keep[-1]]:
            raise MeasureError("time runs backwards")
        keep.append(k)
    return [t[k] for k in keep], [[c[k] for k in keep] for c in cols]


def crossings(times, values, level):
    """Times where VALUES crosses LEVEL, linearly interpolated, with the level after each (1 above)."""
    t = _numbers(times, "times", 2)
    v = _numbers(values, "values", 2)
    if len(t) != len(v):
        raise MeasureError("times and values differ in length")
    if any(b <= a for a, b in zip(t, t[1:])):
        raise MeasureError("time does not increase")
    out = []
    for k in range(len(t) - 1):
        below0, below1 = v[k] <= level, v[k + 1] <= level
        if below0 != below1:
            at = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
            out.append((at, int(below0)))
    return out


def decision(dt_ps):
    """Decision that an input difference asks for: 1 when the P edge (a) leads, that is dt > 0."""
    (value,) = _numbers([dt_ps], "dt")
    if value == 0:
        raise MeasureError("a zero input difference has no decision")
    return int(value > 0)


def latency(launches, changes, decisions, start, period):
    """Latency of the retimed output over cycles of alternating decisions.

    LAUNCHES: launch time of each cycle; DECISIONS: the decision each cycle asks for, each the opposite
    of the one before, so that every cycle changes d once; CHANGES: d's crossings (time, level after);
    START: a time after cycle 0's decision is in d and before cycle 1's can be. The k-th change after
    START carries cycle k. Returns rows (cycle, launch to change, carried level, launch to change in
    whole CK6 periods, rounded) and the one latency in periods: the whole periods from a launch to the
    middle of the window in which d holds that launch's decision in every cycle (from the latest change
    to the earliest change one period on), where a flop that takes d once a period samples it. Raises
    when a change carries the wrong level, when the changes and cycles disagree in number, or when the
    changes spread over a period or more, so that no instant holds every cycle's decision."""
    launches = _numbers(launches, "launches", 2)
    decisions = [int(d) for d in decisions]
    if len(decisions) != len(launches):
        raise MeasureError("launches and decisions differ in number")
    if any(d not in (0, 1) for d in decisions):
        raise MeasureError("decisions are 0 or 1")
    if any(a == b for a, b in zip(decisions, decisions[1:])):
        raise MeasureError("decisions must alternate")
    start, period = _numbers([start, period], "start and period", 2)
    if period <= 0:
        raise MeasureError("period must be positive")
    if changes is None:
        raise MeasureError("changes: missing")
    after = [(float(t), int(level)) for t, level in changes if float(t) > start]
    if len(after) != len(launches) - 1:
        raise MeasureError(f"{len(after)} changes of d after the start for {len(launches) - 1} cycles")
    rows = []
    for cycle, (time, level) in enumerate(after, start=1):
        if level != decisions[cycle]:
            raise MeasureError(f"cycle {cycle}: d changed to {level}, the decision is {decisions[cycle]}")
        delay = time - launches[cycle]
        rows.append((cycle, delay, level, math.floor(delay / period + 0.5)))
    delays = [row[1] for row in rows]
    try:
        stable_from, stable_to, _ = window(delays, period)
    except MeasureError:
        raise MeasureError(f"latency varies: d changes {min(delays):.4g} to {max(delays):.4g} after its "
                           f"launch, a period ({period:.4g}) or more apart") from None
    return rows, math.floor(0.5 * (stable_from + stable_to) / period)


def window(delays, period):
    """Where d is stable, relative to its own launch: from the latest change to the earliest change of
    the next cycle. Returns (start, end, width)."""
    delays = _numbers(delays, "delays", 1)
    (period,) = _numbers([period], "period")
    start, end = max(delays), min(delays) + period
    if end <= start:
        raise MeasureError("d is never stable")
    return start, end, end - start
