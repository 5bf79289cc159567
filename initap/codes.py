"""The receiver's codes and the fits that the lane's block runs make.

Conventions: the 5-bit trim sits on the N line (16 is its middle, a higher code lengthens the line and
lowers the threshold); the 6-bit coarse sits on the P buffer (32 is its middle, a higher code lengthens
the buffer and raises the threshold). Each line's coarse range is centred on its own threshold: the
line carries a lift (coarse units, set by role on its instance in rx: H 13, M 0, L -13), so that at
trim 16 and coarse 32 H and L sit near their own thresholds and M at Vref, and each coarse code
table, taken against code 32, holds for every role. A tap code of 0 gives no tap; the tap's full swing
(previous symbol from the lowest to the highest level, all three decisions flipped) is code x the
full-swing LSB. The training logic finds the codes on the model.
"""

import re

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


def fit_sources(samples, sources, spans):
    """Least squares of sampled pad voltages on a constant and each source's centred levels:
    v[n] = mid + sum_s sum_k g_s[k] (level_s[n - k] - 1.5), k over each source's span (first, last).
    The first and last symbols serve only as history. Returns mid, one {k: g} a source, the rows
    fitted and the residual at each."""
    samples = _finite("samples", samples)
    centred = []
    for levels in sources:
        levels = np.asarray(levels, dtype=float)
        if levels.shape != samples.shape:
            raise CodeError("one sample a symbol of every source")
        centred.append(levels - 1.5)
    lead = max(last for _, last in spans)
    lag = max(-first for first, _ in spans)
    rows = np.arange(max(lead, 0), len(samples) - max(lag, 0))
    unknowns = 1 + sum(last - first + 1 for first, last in spans)
    if rows.size < 4 * unknowns:
        raise CodeError("too few symbols for the cursors asked")
    matrix = [np.ones(rows.size)]
    for levels, (first, last) in zip(centred, spans):
        matrix += [levels[rows - k] for k in range(first, last + 1)]
    matrix = np.array(matrix).T
    solution, *_ = np.linalg.lstsq(matrix, samples[rows], rcond=None)
    residual = samples[rows] - matrix @ solution
    cursors, column = [], 1
    for first, last in spans:
        cursors.append(dict(zip(range(first, last + 1), solution[column:column + last - first + 1].tolist())))
        column += last - first + 1
    return float(solution[0]), cursors, rows, residual


def fit_cursors(levels, samples, before=1, after=4):
    """Least-squares cursors of one sampled PAM-4 waveform: V per level step (cursors -before to
    after), the mid level and the rms residual."""
    mid, (values,), _, residual = fit_sources(samples, [levels], [(-before, after)])
    return values, mid, float(np.sqrt(np.mean(residual ** 2)))


LINE_NAMES = ("he", "me", "le", "ho", "mo", "lo")


def line_lifts(rx_text):
    """Each line's lift in coarse units from the receiver's instance lines (xlhe ... rx_tline lift=13;
    none given is 0), which its buffer (xbhe) must carry too. The even and odd lines of a role must agree."""
    joined = re.sub(r"\n\+", " ", rx_text)
    lifts = {}
    for line in LINE_NAMES:
        found = []
        for prefix, subckt in (("xl", "rx_tline"), ("xb", "rx_tbuf")):
            match = re.search(rf"^{prefix}{line}\s[^\n]*\b{subckt}\b([^\n]*)$", joined, re.MULTILINE | re.IGNORECASE)
            if not match:
                raise CodeError(f"rx has no {subckt} instance {prefix}{line}")
            value = re.search(r"\blift\s*=\s*([-+]?\d+)", match.group(1))
            found.append(int(value.group(1)) if value else 0)
        if found[0] != found[1]:
            raise CodeError(f"line {line} and its buffer have different lifts (the lift is split between them)")
        lifts[line] = found[0]
    for role in "hml":
        if lifts[role + "e"] != lifts[role + "o"]:
            raise CodeError(f"the even and odd {role.upper()} lines have different lifts")
    return lifts
