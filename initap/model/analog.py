"""The analog side of the byte's eight pins for the logic bench, streaming one clk_half cycle (eight
symbols) a call.

Each pin is the model of one pin (initap.model.pin) on its own copy of the inputs. From a fixed seed a
pin draws its cursors (each scaled by a few percent), an offset for each line (pad-referred, raising
its threshold), two neighbours' PRBS for crosstalk and its noise. The symbol sent at tx time s reaches
the receiver's pad at rx time s + N, N the pin's latency in symbols:

    pad(t)  = mid + sum_k h_k (x(t - N - k) - 1.5) + e(x(t - N)) + xtalk(t)     driven
            = 0                                                                   tx high impedance
    skew    = arrival(line, pad + noise) - offset slope + trim_table(trim) - coarse_table(coarse)
              - (tap1_table(w1) (d(t-1) - 1.5) + tap2_table(w2) (d(t-2) - 1.5)) / 3
    up      = skew > flip
    d(t)    = up(H) + up(M) + up(L) of the symbol's phase

Even symbols of a half-word are the even phase's, odd symbols the odd phase's; the decided levels
d(t - 1), d(t - 2) of the DFE carry over from one half-word to the next. The codes w3 and w4 of taps 3
and 4 are taken and range-checked, but the inputs hold no table for those banks yet, so they add
nothing to a threshold: the model is the two-tap receiver whatever they are.
"""

import copy

import numpy as np

from initap import prbs
from initap.model import pin
from initap.model.params import COARSE_MID, LINES, TAP34_MAX, TRIM_MID, ParamsError

PINS = 8
SYMBOLS = 8
THRESHOLDS = ("h", "m", "l", "mon")
PHASES = ("e", "o")
CALIBRATED = ("me", "mone", "mo", "mono")   # lines that offset calibration trims
OFFSET_V = 15e-3            # line offset, pad-referred rms
CURSOR_SPREAD = 0.03        # channel spread, each cursor
LATENCY = (10, 41)          # drawn symbol latency, low and high
NEIGHBOUR_ORDER = 15
CROSSTALK_SYMBOLS = 8192    # period of the neighbours' stream
NOISE_BLOCK = 2048          # calls of noise drawn at once
HISTORY = 256               # symbols kept, at least latency + span + a half-word
BUFFER = 8192               # symbols a buffer holds before its history moves back
STATES = 16                 # previous and before decided levels


def slope(line):
    """Mean slope of a line's transfer, s/V."""
    return (line["skew_s"][-1] - line["skew_s"][0]) / (line["pad_v"][-1] - line["pad_v"][0])


def _table(line, points):
    """A line's transfer on POINTS breakpoints: the measured ones, then more along its last segment."""
    pad, skew = np.array(line["pad_v"]), np.array(line["skew_s"])
    extra = points - pad.size
    if extra > 0:
        rise = (skew[-1] - skew[-2]) / (pad[-1] - pad[-2])
        more = pad[-1] + 0.1 * np.arange(1, extra + 1)
        pad = np.concatenate([pad, more])
        skew = np.concatenate([skew, skew[-1] + rise * (more - pad[-extra - 1])])
    return pad, skew


def neighbour_levels(seed, count=CROSSTALK_SYMBOLS):
    """COUNT PAM-4 levels of a neighbour's PRBS from a seed (two bits a symbol, the first as g1)."""
    bits = prbs.prbs(NEIGHBOUR_ORDER, 2 * count, seed=seed)
    return prbs.gray_to_level(bits[0::2], bits[1::2])


class Byte:
    """Eight pins' analog side. LATENCY: one symbol count a pin, or None to draw them.

    draws: per-pin cursors and offsets from the seed (False: every pin on the inputs as given);
    noise, crosstalk: off for known answers. Cases: h1_scale {pin: factor} on the first post-cursor,
    line_offset_v {(pin, line): volts} added to a threshold, stuck_monitor: pins whose rx_mon stays 0."""

    def __init__(self, params, latency=None, seed=1, draws=True, noise=True, crosstalk=True,
                 h1_scale=None, line_offset_v=None, stuck_monitor=()):
        rng = np.random.default_rng(seed)
        if latency is None:
            latency = rng.integers(LATENCY[0], LATENCY[1] + 1, PINS)
        self.latency = np.array(latency, dtype=int)
        first = params["pulse"]["first"]
        span = params["pulse"]["cursors_v"].shape[1]
        if self.latency.shape != (PINS,):
            raise ParamsError("one latency a pin")
        if np.any(self.latency < -first) or np.any(self.latency > HISTORY - span - SYMBOLS):
            raise ParamsError(f"latency must lie in {-first} .. {HISTORY - span - SYMBOLS}")

        # each pin's copy of the inputs
        self.params = []
        h1_scale = h1_scale or {}
        line_offset_v = line_offset_v or {}
        for index in range(PINS):
            own = copy.deepcopy(params)
            cursors = own["pulse"]["cursors_v"]
            if draws:
                cursors *= 1 + CURSOR_SPREAD * rng.standard_normal(cursors.shape[1])
            cursors[:, 1 - first] *= h1_scale.get(index, 1.0)
            for name in LINES:
                line = own["lines"][name]
                offset = (OFFSET_V * rng.standard_normal() if draws else 0.0) + line_offset_v.get((index, name), 0.0)
                line["offset_v"] = offset
                line["skew_s"] = line["skew_s"] - offset * slope(line)
            self.params.append(own)
        for index, name in line_offset_v:
            if name not in LINES or not 0 <= index < PINS:
                raise ParamsError(f"no line {name} at pin {index}")

        # victim cursors as sampled, per pin
        self.first = first
        self.cursors = np.array([pin.sampled_cursors(own, own["pulse"]) for own in self.params])

        # neighbours' crosstalk, one periodic stream a pin
        self.crosstalk = np.zeros((PINS, CROSSTALK_SYMBOLS))
        if crosstalk:
            for index, own in enumerate(self.params):
                for response in own["crosstalk"]:
                    levels = neighbour_levels(int(rng.integers(1, 2 ** NEIGHBOUR_ORDER)))
                    values = pin.sampled_cursors(own, response)
                    for column, value in enumerate(values):
                        shift = response["first"] + column
                        self.crosstalk[index] += value * (np.roll(levels, shift) - 1.5)

        # line transfers, one table a line, per pin (lines in LINES order: e h m l mon, o h m l mon)
        points = max(line["pad_v"].size for line in params["lines"].values())
        tables = [[_table(own["lines"][name], points) for name in LINES] for own in self.params]
        self.pad_points = np.array([[table[0] for table in row] for row in tables]).reshape(PINS, 2, 4, points)
        skew = np.array([[table[1] for table in row] for row in tables]).reshape(PINS, 2, 4, points)
        self.rise = np.diff(skew, axis=-1) / np.diff(self.pad_points, axis=-1)
        self.skew_points = skew
        self.flip = np.array([params["lines"][name]["flip_s"] for name in LINES]).reshape(2, 4)
        steps = params["steps"]
        self.trim_table, self.coarse_table = steps["trim_table_s"], steps["coarse_table_s"]
        self.tap_tables = np.array([steps["tap1_table_s"], steps["tap2_table_s"]]) / 3.0
        centred = np.arange(4) - 1.5
        self.tap_levels = np.stack(np.meshgrid(centred, centred, indexing="ij"))    # (2, previous, before)

        # streaming state
        self.noise_v = params["noise_v"] if noise else 0.0
        self.noise_rng = np.random.default_rng([seed, 1])
        self.noise = None
        self.enabled = np.ones(PINS, dtype=bool)
        self.enabled[list(stuck_monitor)] = False
        self.lag = -first
        self.symbols = np.zeros((PINS, 3, BUFFER))           # centred level, settled pad, driven
        self.pad_tx = np.zeros((PINS, BUFFER))
        self.position = HISTORY
        self.state = np.zeros(PINS, dtype=int)
        self.calls = 0
        # isi(done + i) = sum_j x(here - reach + j) toeplitz[j, i], each pin's cursors on a band
        self.reach = span - 1
        self.toeplitz = np.zeros((PINS, self.reach + SYMBOLS, SYMBOLS))
        for column in range(SYMBOLS):
            self.toeplitz[:, column:column + span, column] = self.cursors[:, ::-1]
        crossing = np.arange(PINS)[:, None] * BUFFER + np.arange(SYMBOLS)[None, :] - self.latency[:, None]
        self.receive = crossing.ravel()
        self.symbol_rows = (np.arange(PINS)[:, None] * SYMBOLS + np.arange(SYMBOLS)[None, :]) * STATES
        self.crosstalk = np.concatenate([self.crosstalk, self.crosstalk[:, :SYMBOLS]], axis=1)
        grid = np.arange(256)[:, None] >> np.arange(SYMBOLS)
        levels = 2 * (grid[:, None, :] & 1) + (grid[None, :, :] & 1)
        self.level_table = np.stack([levels - 1.5, params["pulse"]["mid_v"] + params["pulse"]["level_error_v"][levels],
                                     np.ones(levels.shape)], axis=2)
        self.count_weights = np.array([4, 4, 4, 0], dtype=np.uint8)
        self.state_before = np.arange(STATES) // 4
        self.codes(np.full((PINS, 2, 4), TRIM_MID), np.full((PINS, 2, 4), COARSE_MID), np.zeros(PINS), np.zeros(PINS))

    def codes(self, trim, coarse, w1, w2, w3=0, w4=0):
        """Set every pin's codes: trim (pins, phase e o, threshold h m l mon) 0..31, coarse likewise
        0..63, w1 and w2 a code a pin, w3 and w4 (0..7) a code a pin or one for all, which add nothing
        (no tables for taps 3 and 4). Each detector's threshold is found at the pad, for every pair of
        previous decided levels, by inverting its line's transfer."""
        for name, code in (("w3", w3), ("w4", w4)):
            if np.any((np.asarray(code) < 0) | (np.asarray(code) > TAP34_MAX)):
                raise ParamsError(f"code {name} lies outside 0..{TAP34_MAX}")
        trim, coarse = np.asarray(trim, dtype=int), np.asarray(coarse, dtype=int)
        taps = np.stack([self.tap_tables[0][np.asarray(w1, dtype=int)], self.tap_tables[1][np.asarray(w2, dtype=int)]],
                        axis=1)
        shift = -np.einsum("pt,tab->pab", taps, self.tap_levels).reshape(PINS, 1, 1, STATES)
        codes = (self.trim_table[trim] - self.coarse_table[coarse])[..., None]
        target = self.flip[None, :, :, None] - codes - shift                 # skew that flips (P, 2, 4, 16)
        inner = self.skew_points[..., 1:-1]
        segment = (target[..., None] > inner[:, :, :, None, :]).sum(axis=-1)
        start = np.take_along_axis(self.skew_points, segment, axis=-1)
        self.threshold = np.take_along_axis(self.pad_points, segment, axis=-1) \
            + (target - start) / np.take_along_axis(self.rise, segment, axis=-1)

    def step(self, tx_msb, tx_lsb, tx_hiz, mon_en):
        """Every pin's rx_h, rx_m, rx_l, rx_mon bytes for one half-word. tx_msb, tx_lsb: a byte a pin,
        bit i the i-th symbol in time; tx_hiz, mon_en: a flag a pin."""
        if self.position + SYMBOLS > BUFFER:
            keep = HISTORY
            self.symbols[..., :keep] = self.symbols[..., self.position - keep:self.position]
            self.pad_tx[:, :keep] = self.pad_tx[:, self.position - keep:self.position]
            self.position = keep
        here = self.position
        on = ~np.asarray(tx_hiz, dtype=bool)
        self.symbols[:, :, here:here + SYMBOLS] = self.level_table[tx_msb, tx_lsb] * on[:, None, None]

        # pad at the transmit time, the pre-cursors' symbols late
        done = here - self.lag
        isi = np.matmul(self.symbols[:, None, 0, here - self.reach:here + SYMBOLS], self.toeplitz)[:, 0, :]
        slot = self.calls * SYMBOLS % CROSSTALK_SYMBOLS
        rest, on = self.symbols[:, 1, done:done + SYMBOLS], self.symbols[:, 2, done:done + SYMBOLS]
        self.pad_tx[:, done:done + SYMBOLS] = rest + on * (isi + self.crosstalk[:, slot:slot + SYMBOLS])

        # pad at the receiver, each pin its latency later
        pad = self.pad_tx.ravel().take(self.receive + here)
        if self.noise is None or self.calls % NOISE_BLOCK == 0:
            self.noise = self.noise_v * self.noise_rng.standard_normal((NOISE_BLOCK, PINS, 2, 4, SYMBOLS // 2))
        volts = pad.reshape(PINS, SYMBOLS // 2, 2).transpose(0, 2, 1)[:, :, None, :] \
            + self.noise[self.calls % NOISE_BLOCK]

        # each detector for every previous pair, then the DFE's path through them
        up = volts[..., None] > self.threshold[:, :, :, None, :]              # (P, phase, threshold, slot, state)
        up = up.transpose(0, 3, 1, 2, 4).reshape(PINS, SYMBOLS, 4, STATES)
        following = np.matmul(self.count_weights, up.view(np.uint8)) + self.state_before
        following = following.ravel()
        states = np.empty((PINS, SYMBOLS), dtype=int)
        state = self.state
        for index in range(SYMBOLS):
            states[:, index] = state
            state = following.take(self.symbol_rows[:, index] + state)
        self.state = state
        chosen = up.reshape(PINS * SYMBOLS, 4, STATES)[np.arange(PINS * SYMBOLS), :, states.ravel()]
        out = np.packbits(chosen.reshape(PINS, SYMBOLS, 4), axis=1, bitorder="little")[:, 0, :]
        out[:, 3] *= np.asarray(mon_en, dtype=bool) & self.enabled
        self.pad = pad.reshape(PINS, SYMBOLS)
        self.position += SYMBOLS
        self.calls += 1
        return out[:, 0], out[:, 1], out[:, 2], out[:, 3]

    # what the model says is right

    def expected(self, index, trim=None):
        """Pin INDEX's codes as the model places them: M and monitor trims where the detector at the
        pad's rest (taps off, coarse at its middle) flips, H and L trims at their middle; for the given
        trims (the expected ones if None) H, M and L coarse at the level midpoints and the monitor at
        level 3; w1 and w2 worth the first two post-cursors; as real numbers."""
        own = self.params[index]
        steps = own["steps"]
        mid = own["pulse"]["mid_v"]
        main = self.cursors[index, -self.first]
        error = own["pulse"]["level_error_v"]
        codes = {}
        for name in LINES:
            line = own["lines"][name]
            rest = pin.code_for(steps["trim_table_s"], line["flip_s"] - float(pin.arrival(line, 0.0)))
            codes["t" + name] = rest if name in CALIBRATED else float(TRIM_MID)
        trim = trim or {key: value for key, value in codes.items()}
        targets = {"h": mid + main + (error[2] + error[3]) / 2, "m": mid + (error[1] + error[2]) / 2,
                   "l": mid - main + (error[0] + error[1]) / 2, "mon": mid + 1.5 * main + error[3]}
        for threshold, pad_v in targets.items():
            for phase in PHASES:
                name = pin.line_name(threshold, phase)
                line = own["lines"][name]
                trimmed = float(np.interp(trim["t" + name], np.arange(steps["trim_table_s"].size), steps["trim_table_s"]))
                shift = float(pin.arrival(line, pad_v)) - line["flip_s"] + trimmed
                codes["c" + name] = pin.code_for(steps["coarse_table_s"], shift)
        # the taps' worth at the lines' slope between the levels
        rise = np.mean([(float(pin.arrival(own["lines"][pin.line_name(threshold, phase)], pad_v + 0.01))
                         - float(pin.arrival(own["lines"][pin.line_name(threshold, phase)], pad_v - 0.01))) / 0.02
                        for threshold, pad_v in (("h", targets["h"]), ("m", mid), ("l", targets["l"]))
                        for phase in PHASES])
        codes["w1"] = pin.code_for(steps["tap1_table_s"], 3.0 * self.cursors[index, 1 - self.first] * rise)
        codes["w2"] = pin.code_for(steps["tap2_table_s"], 3.0 * self.cursors[index, 2 - self.first] * rise)
        return codes


def pin_codes(trim, coarse, w1, w2, index, w3=None, w4=None):
    """One pin's codes as pin.decide takes them, from the arrays that Byte.codes takes; w3 and w4 as
    well where given."""
    codes = {"w1": int(w1[index]), "w2": int(w2[index])}
    codes.update({key: int(value[index]) for key, value in (("w3", w3), ("w4", w4)) if value is not None})
    for p, phase in enumerate(PHASES):
        for k, threshold in enumerate(THRESHOLDS):
            name = pin.line_name(threshold, phase)
            codes["t" + name] = int(trim[index][p][k])
            codes["c" + name] = int(coarse[index][p][k])
    return codes

