"""First-cut code finder for the transistor lane: trims, coarse thresholds and tap weights.

The training logic on the model replaces it. Conventions: coarse and trim codes are offset binary
(16 places the threshold where the converter's outputs cross); a higher code lengthens the N path and
lowers the threshold. A tap code of 0 gives no tap; the tap's full swing (previous symbol from the lowest
to the highest level, all three decisions flipped) is code x the full-swing LSB.
"""

import numpy as np

CODE_MAX = 31
CODE_MID = 16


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


def tap_code(cursor, spacing_mv, swing_lsb_mv):
    """Tap weight code for one post-cursor.

    The threshold must move by cursor x spacing for each level step of the previous symbol, so the full
    swing over three steps is 3 x cursor x spacing. Returns (code, flag) where flag is set when the
    cursor needs more than the code's end."""
    if swing_lsb_mv <= 0 or spacing_mv <= 0:
        raise CodeError("tap step and level spacing must be positive")
    wanted = 3.0 * max(cursor, 0.0) * spacing_mv / swing_lsb_mv
    code = int(round(wanted))
    return min(code, CODE_MAX), code > CODE_MAX


def trim_code(offset_mv, lsb_mv, current=CODE_MID):
    """Trim code that cancels a measured threshold offset (measured less intended, in mV at the pad).

    A threshold that sits high needs a longer N path, so a higher code. Returns (code, flag) with flag
    set when the code would leave 0..31."""
    if lsb_mv <= 0:
        raise CodeError("the trim step must be positive")
    if not np.isfinite(offset_mv):
        raise CodeError("offset is not finite")
    code = current + int(round(offset_mv / lsb_mv))
    clipped = min(max(code, 0), CODE_MAX)
    return clipped, clipped != code


def coarse_code(target_mv, lsb_mv):
    """Coarse code for a threshold TARGET_MV above the converter's crossing (negative: below)."""
    if lsb_mv <= 0:
        raise CodeError("the coarse step must be positive")
    code = CODE_MID - int(round(target_mv / lsb_mv))
    clipped = min(max(code, 0), CODE_MAX)
    return clipped, clipped != code


def bits(code, width=5):
    if not 0 <= code < (1 << width):
        raise CodeError(f"code {code} does not fit {width} bits")
    return [(code >> k) & 1 for k in range(width)]


def threshold_from_scan(voltages, decisions):
    """Flip voltage of a decision against a pad voltage that was stepped through a range.

    decisions are 1 above the threshold. The estimate counts the zeros, so one stray decision moves it
    by one step and no more. A scan that never flips, or whose first decision is already 1, has no
    threshold inside its range."""
    voltages = _finite("voltages", voltages)
    decisions = np.asarray(decisions)
    if decisions.shape != voltages.shape:
        raise CodeError("one decision a voltage")
    if not np.all(np.isin(decisions, (0, 1))):
        raise CodeError("decisions must be 0 or 1")
    order = np.argsort(voltages)
    voltages = voltages[order]
    decisions = decisions[order]
    if decisions[0] == 1 or decisions[-1] == 0:
        raise CodeError("the threshold lies outside the scanned range")
    zeros = int(np.count_nonzero(decisions == 0))
    return 0.5 * (voltages[zeros - 1] + voltages[zeros])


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
