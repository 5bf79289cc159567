"""The receiver's codes and the fits that the lane's block runs make.

Conventions: the 5-bit trim sits on the N line (16 is its middle, a higher code lengthens the line and
lowers the threshold); the 6-bit coarse sits on the P buffer (32 is its middle, a higher code lengthens
the buffer and raises the threshold). A tap code of 0 gives no tap; the tap's full swing (previous
symbol from the lowest to the highest level, all three decisions flipped) is code x the full-swing LSB.
The training logic finds the codes on the model.
"""

import numpy as np

class CodeError(ValueError):
    """Input that a fit or a code conversion cannot use."""


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise CodeError(f"{name} is empty or not finite")
    return values


TRIM_MID = 16
TRIM_MAX = 31
COARSE_MID = 32
COARSE_MAX = 63
TAP_MAX = 31


def flip_point(leads_ps, decided):
    """Lead of the P edge over the N edge at which a detector's decision turns from 0 to 1: the middle
    between the largest lead decided 0 and the smallest decided 1. The decisions must turn once."""
    leads_ps = _finite("leads", leads_ps)
    decided = np.asarray(decided)
    if decided.shape != leads_ps.shape or not np.all(np.isin(decided, (0, 1))):
        raise CodeError("one decision of 0 or 1 a lead")
    order = np.argsort(leads_ps)
    leads_ps, decided = leads_ps[order], decided[order]
    if decided[0] == 1 or decided[-1] == 0:
        raise CodeError("the detector does not flip inside the leads swept")
    if np.count_nonzero(np.diff(decided) != 0) != 1:
        raise CodeError("the detector's decision turns more than once over the leads swept")
    turn = int(np.argmax(decided))
    return float(0.5 * (leads_ps[turn - 1] + leads_ps[turn]))


def bits(code, width=5):
    if not 0 <= code < (1 << width):
        raise CodeError(f"code {code} does not fit {width} bits")
    return [(code >> k) & 1 for k in range(width)]


def fit_cursors(levels, samples, before=1, after=4):
    """Least-squares cursors of a sampled PAM-4 waveform: V per level step, and the mid level.

    samples[n] is the pad sampled for symbol n; levels[n] is the level sent (0 to 3). The model is
    v[n] = mid + sum_k g[k] (level[n-k] - 1.5); the first `after` and last `before` symbols serve only
    as history."""
    levels = np.asarray(levels, dtype=float)
    samples = _finite("samples", samples)
    if levels.shape != samples.shape:
        raise CodeError("one sample a symbol")
    centred = levels - 1.5
    rows = range(after, len(levels) - before)
    if len(rows) < 4 * (before + after + 2):
        raise CodeError("too few symbols for the cursors asked")
    matrix = np.array([[1.0] + [centred[n - k] for k in range(-before, after + 1)] for n in rows])
    solution, *_ = np.linalg.lstsq(matrix, samples[list(rows)], rcond=None)
    fitted = matrix @ solution
    residual = float(np.sqrt(np.mean((fitted - samples[list(rows)]) ** 2)))
    values = dict(zip(range(-before, after + 1), solution[1:].tolist()))
    return values, float(solution[0]), residual
