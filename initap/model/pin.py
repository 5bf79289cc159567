"""One pin in the code domain: pad samples from the pulse responses, and each detector's decision and
time margin from its line's transfer, its codes and the taps, symbol by symbol.

Conventions (design review R3): a detector decides up (1: the pad is above its threshold) when the
arrival difference t(N) - t(P) at its inputs exceeds its flip point; the arrival difference rises with
the pad; a higher trim lengthens N (lowers the threshold), a higher coarse code lengthens P (raises it);
a higher previous level raises every threshold by w x swing / 3 a level.
"""

import numpy as np

from initap.model.params import COARSE_MAX, LINES, TAP_MAX, TRIM_MAX, ParamsError

APERTURE_POINTS = 9
THRESHOLDS = ("h", "m", "l", "mon")


def line_name(threshold, phase):
    """Line of a threshold (h m l mon) in a phase (e o)."""
    return f"{threshold}{phase}" if threshold != "mon" else f"mon{phase}"


def cursors_at(pulse, phase_s):
    """Cursors (first, first + 1, ...) at a sampling offset, linear between the tabulated phases."""
    phases = pulse["phase_s"]
    if not phases[0] <= phase_s <= phases[-1]:
        raise ParamsError(f"phase {phase_s * 1e12:.1f} ps lies outside the tabulated pulse")
    table = pulse["cursors_v"]
    return np.array([np.interp(phase_s, phases, table[:, column]) for column in range(table.shape[1])])


def sampled_cursors(params, pulse, phase_s=0.0):
    """Cursors as the converter sees them: the pad averaged over its aperture (a flat window)."""
    aperture = params["converter"]["aperture_s"]
    phases = pulse["phase_s"]
    offsets = np.linspace(-aperture / 2, aperture / 2, APERTURE_POINTS)
    inside = np.clip(phase_s + offsets, phases[0], phases[-1])
    return np.mean([cursors_at(pulse, instant) for instant in inside], axis=0)


def _isi(cursors, first, levels):
    """sum_k c_k (level[n - k] - 1.5), with levels before the sequence at 1.5 (no term)."""
    centred = np.asarray(levels, dtype=float) - 1.5
    total = np.zeros(centred.size)
    for column, value in enumerate(cursors):
        shift = first + column
        if shift >= 0:
            total[shift:] += value * centred[:centred.size - shift]
        else:
            total[:shift] += value * centred[-shift:]
    return total


def pad_samples(params, levels, neighbours=(), phase_s=0.0):
    """Pad less Vref at each symbol's sampling instant: victim and neighbours through their cursors."""
    levels = np.asarray(levels)
    if levels.ndim != 1 or np.any((levels < 0) | (levels > 3)):
        raise ParamsError("levels must be a sequence of 0 to 3")
    pulse = params["pulse"]
    samples = pulse["mid_v"] + _isi(sampled_cursors(params, pulse, phase_s), pulse["first"], levels)
    samples = samples + pulse["level_error_v"][levels.astype(int)]
    if len(neighbours) > len(params["crosstalk"]):
        raise ParamsError("more neighbour sequences than crosstalk responses")
    for sequence, crosstalk in zip(neighbours, params["crosstalk"]):
        sequence = np.asarray(sequence)
        if sequence.shape != levels.shape:
            raise ParamsError("a neighbour's sequence must match the victim's length")
        samples = samples + _isi(sampled_cursors(params, crosstalk, phase_s), crosstalk["first"], sequence)
    return samples


def arrival(line, pad_v):
    """Arrival difference of a line at a pad voltage, straight past the measured ends."""
    pad, skew = line["pad_v"], line["skew_s"]
    pad_v = np.asarray(pad_v, dtype=float)
    low = skew[0] + (pad_v - pad[0]) * (skew[1] - skew[0]) / (pad[1] - pad[0])
    high = skew[-1] + (pad_v - pad[-1]) * (skew[-1] - skew[-2]) / (pad[-1] - pad[-2])
    return np.where(pad_v < pad[0], low, np.where(pad_v > pad[-1], high, np.interp(pad_v, pad, skew)))


def code_shift(params, codes, name):
    """Arrival shift that a line's trim and coarse codes give, against their middles (measured tables)."""
    steps = params["steps"]
    return steps["trim_table_s"][int(codes["t" + name])] - steps["coarse_table_s"][int(codes["c" + name])]


def tap_swing(params, tap, code):
    """Full swing of tap 1 or 2 at a code (previous level 0 to 3), from the measured table."""
    return params["steps"][f"tap{tap}_table_s"][int(code)]


def tap_shift(params, codes, previous, before):
    """Arrival shift of the taps for the decided levels one and two symbols back."""
    return -(tap_swing(params, 1, codes["w1"]) * (previous - 1.5)
             + tap_swing(params, 2, codes["w2"]) * (before - 1.5)) / 3.0


def code_for(table, shift):
    """Fractional code at which a rising table reaches SHIFT, straight past its ends by the end steps."""
    table = np.maximum.accumulate(np.asarray(table, dtype=float))
    if shift < table[0]:
        return (shift - table[0]) / (table[1] - table[0])
    if shift > table[-1]:
        return table.size - 1 + (shift - table[-1]) / (table[-1] - table[-2])
    return float(np.interp(shift, table, np.arange(table.size)))


def check_codes(codes):
    for key, top in (("w1", TAP_MAX), ("w2", TAP_MAX)):
        if key not in codes or not 0 <= codes[key] <= top:
            raise ParamsError(f"code {key} is missing or outside 0..{top}")
    for name in LINES:
        for prefix, top in (("t", TRIM_MAX), ("c", COARSE_MAX)):
            key = prefix + name
            if key not in codes or not 0 <= codes[key] <= top:
                raise ParamsError(f"code {key} is missing or outside 0..{top}")


RECEIVER_TERMS = ("offset_s", "previous_s", "before_s", "next_s_per_v", "own_s_per_v")


def receiver_regressors(pad_v, previous, before, index):
    """The terms of the receiver's own response at symbol INDEX: a constant, the decided levels one and
    two symbols back, the next symbol's pad and the pad of the line's own previous conversion."""
    following = pad_v[index + 1] if index + 1 < pad_v.size else 0.0
    own = pad_v[index - 2] if index >= 2 else 0.0
    return np.array([1.0, previous - 1.5, before - 1.5, following, own])


def receiver_correction(terms, pad_v, previous, before, index):
    values = np.array([terms[name] for name in RECEIVER_TERMS])
    return float(values @ receiver_regressors(pad_v, previous, before, index))


def fit_receiver(pad_v, decided, residual_s, symbols):
    """Least squares of a line's arrival difference less its static transfer, codes and tap tables, on
    the receiver's own terms (RECEIVER_TERMS), over SYMBOLS of a sequence run. Returns the terms and the
    rms left."""
    pad_v = np.asarray(pad_v, dtype=float)
    decided = np.asarray(decided)
    residual_s = np.asarray(residual_s, dtype=float)
    symbols = np.asarray(symbols, dtype=int)
    if pad_v.shape != decided.shape or residual_s.shape != symbols.shape:
        raise ParamsError("one pad sample and one decision a symbol, and one residual a fitted symbol")
    if np.any(symbols < 2) or np.any(symbols + 1 >= pad_v.size):
        raise ParamsError("a fitted symbol needs two symbols before it and one after")
    used = np.unique(np.concatenate([symbols - 2, symbols - 1, symbols, symbols + 1]))
    if not (np.all(np.isfinite(pad_v[used])) and np.all(np.isfinite(residual_s))):
        raise ParamsError("a receiver sequence sample is not finite")
    if symbols.size < 4 * len(RECEIVER_TERMS):
        raise ParamsError("too few symbols for the receiver's terms")
    matrix = np.array([receiver_regressors(pad_v, decided[k - 1], decided[k - 2], k) for k in symbols])
    solution, *_ = np.linalg.lstsq(matrix, residual_s, rcond=None)
    left = residual_s - matrix @ solution
    terms = dict(zip(RECEIVER_TERMS, solution.tolist()))
    return terms, float(np.sqrt(np.mean(left ** 2)))


def decide(params, pad_v, codes, first_phase="e", noise=None, start=(1.5, 1.5), lines=LINES, receiver=None):
    """Decisions of every detector over a sequence of pad samples, with the taps fed by the decided
    levels as the receiver feeds them. noise, if given, maps a line to one pad-referred draw a symbol;
    receiver, if given, maps a line to its own terms from a sequence run at these codes.

    Returns per line the arrival difference at the detector (skew_s, codes and taps in), its margin
    over the flip point (margin_s, positive for up), the decision, and the decided levels."""
    check_codes(codes)
    if params["lines"] is None:
        raise ParamsError(f"no line transfers at this corner: {params['lines_missing']}")
    pad_v = np.asarray(pad_v, dtype=float)
    count = pad_v.size
    result = {}
    for name in lines:
        line = params["lines"][name]
        drawn = np.zeros(count) if noise is None or name not in noise else np.asarray(noise[name], dtype=float)
        if drawn.shape != (count,):
            raise ParamsError(f"noise of line {name} must have one draw a symbol")
        skew = arrival(line, pad_v + drawn) + code_shift(params, codes, name)
        result[name] = {"skew_s": skew, "flip_s": line["flip_s"]}
    levels = np.zeros(count, dtype=int)
    previous, before = start
    phases = ("e", "o") if first_phase == "e" else ("o", "e")
    for index in range(count):
        phase = phases[index % 2]
        shift = tap_shift(params, codes, previous, before)
        level = 0
        for threshold in THRESHOLDS:
            name = line_name(threshold, phase)
            if name not in result:
                continue
            entry = result[name]
            entry["skew_s"][index] += shift
            if receiver is not None and name in receiver:
                entry["skew_s"][index] += receiver_correction(receiver[name], pad_v, previous, before, index)
            if threshold != "mon" and entry["skew_s"][index] > entry["flip_s"]:
                level += 1
        levels[index] = level
        before, previous = previous, level
    for name, entry in result.items():
        entry["margin_s"] = entry["skew_s"] - entry["flip_s"]
        entry["decision"] = (entry["margin_s"] > 0).astype(int)
        own = 0 if name.endswith("e") == (first_phase == "e") else 1
        entry["symbols"] = np.arange(own, count, 2)
    return {"lines": result, "levels": levels}


def smallest_margins(result, within=None):
    """Each detector's smallest edge separation |t(N) - t(P)| over its own phase's symbols, as the lane
    measures it at the detector's inputs; WITHIN limits the symbols (a slice or an index array)."""
    smallest = {}
    for name, entry in result["lines"].items():
        own = entry["symbols"]
        if within is not None:
            own = np.intersect1d(own, np.arange(len(entry["skew_s"]))[within])
        if own.size:
            smallest[name] = float(np.min(np.abs(entry["skew_s"][own])))
    return smallest
