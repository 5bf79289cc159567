"""PAM-4 level mismatch ratio (IEEE 802.3 style), level decoding at the pad, supply-current ripple."""

import math

import numpy as np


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


def running_mean(t, v, width, step=0.1e-12):
    """V averaged over a sliding window of WIDTH seconds, on a uniform grid of STEP from t[0].

    Returns (grid, mean); the first WIDTH of the grid is left out, where the window is not full."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("running_mean needs matching time and value arrays of two points or more")
    if not (width > 0 and step > 0) or t[-1] - t[0] <= width:
        raise ValueError(f"window {width} does not fit in {t[-1] - t[0]}")
    grid = np.arange(t[0], t[-1], step)
    n = int(round(width / step))
    mean = np.convolve(np.interp(grid, t, v), np.ones(n) / n, mode="valid")
    return grid[n - 1:], mean


def ripple(t, i, start, stop, width=0.0):
    """Peak-to-peak of I between START and STOP; with WIDTH > 0, of its running mean over WIDTH."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != i.shape:
        raise ValueError("ripple needs matching time and current arrays")
    if width > 0:
        t, i = running_mean(t, i, width)
    mask = (t >= start) & (t <= stop)
    if mask.sum() < 3:
        raise ValueError(f"no samples between {start:.3e} and {stop:.3e}")
    return float(np.ptp(i[mask]))
