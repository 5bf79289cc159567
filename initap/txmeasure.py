"""Level mismatch ratio of four PAM-4 levels (IEEE 802.3 style) and level decoding at the pad."""

import math


def rlm(levels):
    """RLM of four level voltages, lowest level first or last.

    Vmid = (V0 + V3) / 2, ES1 = (V1 - Vmid) / (V0 - Vmid), ES2 = (V2 - Vmid) / (V3 - Vmid),
    RLM = min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2)."""
    if levels is None or isinstance(levels, (str, bytes)):
        raise ValueError("rlm needs four numbers")
    values = list(levels)
    if len(values) != 4:
        raise ValueError(f"rlm needs four levels, got {len(values)}")
    try:
        values = [float(v) for v in values]
    except (TypeError, ValueError) as error:
        raise ValueError(f"rlm levels must be numbers: {levels!r}") from error
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"rlm levels must be finite: {values}")
    if values[0] > values[3]:
        values = values[::-1]
    v0, v1, v2, v3 = values
    if not v0 < v1 < v2 < v3:
        raise ValueError(f"levels are not in order: {values}")
    mid = (v0 + v3) / 2
    es1 = (v1 - mid) / (v0 - mid)
    es2 = (v2 - mid) / (v3 - mid)
    return min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2)


def decode(samples, levels):
    """Level index 0..3 of each sample, by the midpoints between the four measured levels."""
    ordered = sorted(float(v) for v in levels)
    if len(ordered) != 4:
        raise ValueError("decode needs four levels")
    edges = [(ordered[k] + ordered[k + 1]) / 2 for k in range(3)]
    return [sum(1 for e in edges if float(s) > e) for s in samples]
