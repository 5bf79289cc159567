"""First-cut code finder for the transistor lane: trims, coarse thresholds and tap weights.

The training logic on the model replaces it. Conventions: the 5-bit trim sits on the N line (16 is
its middle, a higher code lengthens the line and lowers the threshold); the 6-bit coarse sits on the
P buffer (32 is its middle, a higher code lengthens the buffer and raises the threshold). A tap code
of 0 gives no tap; the tap's full swing (previous symbol from the lowest to the highest level, all
three decisions flipped) is code x the full-swing LSB.
"""

import numpy as np

class CodeError(ValueError):
    """Input that the code finder can't use."""


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise CodeError(f"{name} is empty or not finite")
    return values


def cursors(time, pulse, ui, peak_time, before=1, after=4):
    """Samples of a pulse response at peak_time + k ui for k = -before .. after."""
    time = _finite("time", time)
    pulse = _finite("pulse", pulse)
    if time.shape != pulse.shape or np.any(np.diff(time) <= 0):
        raise CodeError("time must rise and match the pulse")
    offsets = np.arange(-before, after + 1)
    instants = peak_time + offsets * ui
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise CodeError("the pulse response is too short for the cursors asked")
    return dict(zip(offsets.tolist(), np.interp(instants, time, pulse).tolist()))


def subeye_isi(values, taps=2):
    """ISI-limited inner sub-eye, as a share of the level spacing at DC: h0 - 3 sum|residual|.

    values maps cursor index to sample (0 the main); cursors 1..taps are cancelled by the DFE."""
    if 0 not in values:
        raise CodeError("no main cursor")
    residual = sum(abs(v) for k, v in values.items() if k != 0 and not 1 <= k <= taps)
    return values[0] - 3.0 * residual


def best_phase(time, pulse, ui, taps=2, steps=64, before=1, after=4):
    """Sampling instant, within one UI around the peak, that opens the ISI-limited sub-eye most."""
    time = _finite("time", time)
    pulse = _finite("pulse", pulse)
    peak = time[int(np.argmax(pulse))]
    best = None
    for instant in peak + np.linspace(-0.5, 0.5, steps, endpoint=False) * ui:
        try:
            values = cursors(time, pulse, ui, instant, before, after)
        except CodeError:
            continue
        eye = subeye_isi(values, taps)
        if best is None or eye > best[0]:
            best = (eye, instant, values)
    if best is None:
        raise CodeError("no phase fits inside the pulse response")
    return best[1], best[2]


TRIM_MID = 16
TRIM_MAX = 31
COARSE_MID = 32
COARSE_MAX = 63
TAP_MAX = 31


def tap_code(cursor_mv, gain_ps_per_mv, swing_lsb_ps):
    """Tap weight code for one post-cursor, and the code wanted before clipping.

    The threshold must move by the cursor (mV a level step) for each level step of the previous
    symbol, so the full swing over the three banks is 3 x cursor; one code moves the full swing by
    SWING_LSB_PS, which the converter's gain turns into mV."""
    if swing_lsb_ps <= 0 or gain_ps_per_mv <= 0:
        raise CodeError("tap step and converter gain must be positive")
    if not np.isfinite(cursor_mv):
        raise CodeError("cursor is not finite")
    wanted = 3.0 * max(cursor_mv, 0.0) * gain_ps_per_mv / swing_lsb_ps
    return int(round(wanted)), wanted


def arrival_at(volts_mv, skew_ps, at_mv):
    """Arrival difference t(N) - t(P) of a line pair at a pad voltage, interpolated from a transfer
    measured at VOLTS_MV; the transfer rises with the pad and must bracket AT_MV."""
    volts_mv = _finite("voltages", volts_mv)
    skew_ps = _finite("arrival differences", skew_ps)
    if volts_mv.shape != skew_ps.shape or volts_mv.size < 2:
        raise CodeError("one arrival difference a voltage, two or more")
    order = np.argsort(volts_mv)
    volts_mv, skew_ps = volts_mv[order], skew_ps[order]
    if np.any(np.diff(skew_ps) <= 0):
        raise CodeError("the arrival difference does not rise with the pad")
    if not volts_mv[0] <= at_mv <= volts_mv[-1]:
        raise CodeError(f"{at_mv:.1f} mV lies outside the measured transfer")
    return float(np.interp(at_mv, volts_mv, skew_ps))


def gain_at(volts_mv, skew_ps, at_mv):
    """Local gain of the transfer in ps/mV at AT_MV, from the slope of the bracketing points."""
    volts_mv = _finite("voltages", volts_mv)
    skew_ps = _finite("arrival differences", skew_ps)
    order = np.argsort(volts_mv)
    volts_mv, skew_ps = volts_mv[order], skew_ps[order]
    index = int(np.clip(np.searchsorted(volts_mv, at_mv), 1, volts_mv.size - 1))
    slope = (skew_ps[index] - skew_ps[index - 1]) / (volts_mv[index] - volts_mv[index - 1])
    if slope <= 0:
        raise CodeError("the arrival difference does not rise with the pad")
    return float(slope)


def place(volts_mv, skew_ps, flip_ps, target_mv, trim_ps, coarse_ps=None):
    """Trim and coarse codes of one threshold, as the training sequence sets them.

    The detector decides up when t(N) - t(P) exceeds FLIP_PS. A higher trim code lengthens the N line
    by TRIM_PS, a higher coarse code the P buffer by COARSE_PS. The trim cancels the offset with the
    pad at the termination's midpoint (0 mV); the coarse code then moves the threshold to TARGET_MV.
    Without COARSE_PS (the M threshold) the coarse code stays at its middle. Returns the codes, the
    codes wanted before rounding, and the threshold's error in mV after rounding."""
    if trim_ps <= 0 or (coarse_ps is not None and coarse_ps <= 0):
        raise CodeError("trim and coarse steps must be positive")
    trim_wanted = TRIM_MID + (flip_ps - arrival_at(volts_mv, skew_ps, 0.0)) / trim_ps
    trim = int(round(trim_wanted))
    coarse_wanted = float(COARSE_MID)
    coarse = COARSE_MID
    if coarse_ps is not None:
        at_target = arrival_at(volts_mv, skew_ps, target_mv)
        coarse_wanted = COARSE_MID + (at_target + (trim - TRIM_MID) * trim_ps - flip_ps) / coarse_ps
        coarse = int(round(coarse_wanted))
    residual_ps = (trim - trim_wanted) * trim_ps if coarse_ps is None else -(coarse - coarse_wanted) * coarse_ps
    gain = gain_at(volts_mv, skew_ps, target_mv)
    return {"trim": trim, "coarse": coarse, "trim_wanted": trim_wanted, "coarse_wanted": coarse_wanted,
            "gain_ps_per_mv": gain, "residual_mv": residual_ps / gain}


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


def clipped(code, top):
    """A code outside 0..TOP, which the code finder reports as an error."""
    return not 0 <= code <= top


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
