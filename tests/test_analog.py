import numpy as np
import pytest

from initap.model import analog, pin
from initap.model.params import LINES, ParamsError, validate

UI = 83.333e-12
SLOPE = 100e-12          # s/V, every line


def inputs(cursors=(0.002, 0.074, 0.020, 0.008), noise_v=0.6e-3):
    """Small inputs with straight lines through 0 V at their flip point."""
    row = list(cursors)
    lines = {name: {"pad_v": [-0.2, 0.0, 0.2], "skew_s": [-0.2 * SLOPE, 0.0, 0.2 * SLOPE], "flip_s": 0.0}
             for name in LINES}
    return validate({
        "corner": "tt", "seed": 1, "ui_s": UI,
        "pulse": {"mid_v": 0.0, "first": -1, "phase_s": [-UI / 2, 0.0, UI / 2], "cursors_v": [row] * 3},
        "crosstalk": [{"name": "lower", "first": -1, "phase_s": [-UI / 2, 0.0, UI / 2], "cursors_v": [[0.0005, 0.002, 0.001]] * 3}],
        "supply_term_v": 0.0,
        "converter": {"aperture_s": 0.0, "noise_v": 0.0, "gain_s_per_v": SLOPE},
        "noise_v": noise_v, "jitter_s": 0.0, "lines": lines,
        "steps": {"trim_s": 0.5e-12, "coarse_s": 0.4e-12, "tap1_swing_s": 0.33e-12, "tap2_swing_s": 0.37e-12},
    })


def quiet(params, latency, **cases):
    return analog.Byte(params, latency=[latency] * analog.PINS, draws=False, noise=False, crosstalk=False, **cases)


def planes(levels):
    """tx_msb, tx_lsb bytes a pin for one half-word of levels (pins, 8)."""
    weights = 1 << np.arange(analog.SYMBOLS)
    return ((levels >> 1) * weights).sum(axis=1), ((levels & 1) * weights).sum(axis=1)


def run(byte, levels, hiz=False, mon_en=True):
    """Per symbol bits (threshold h m l mon, pin, symbol) for levels (pins, count)."""
    out = []
    for start in range(0, levels.shape[1], analog.SYMBOLS):
        msb, lsb = planes(levels[:, start:start + analog.SYMBOLS])
        flags = np.full(analog.PINS, hiz), np.full(analog.PINS, mon_en)
        out.append(np.array(byte.step(msb, lsb, *flags)))
    words = np.stack(out, axis=-1)                                       # (4, pins, halfword)
    bits = (words[..., None] >> np.arange(analog.SYMBOLS)) & 1
    return bits.reshape(4, analog.PINS, -1)


def test_clean_pulse_m_line():
    byte = quiet(inputs(), latency=3)
    levels = np.zeros((analog.PINS, 64), dtype=int)
    levels[:, 20] = 3
    bits = run(byte, levels)
    m = bits[1, 0]
    expected = np.zeros(64, dtype=int)
    expected[23] = 1
    assert m[8:].tolist() == expected[8:].tolist()


def test_latency_shifts_stream_exactly():
    params = inputs(cursors=(0.0, 0.074, 0.0, 0.0))
    rng = np.random.default_rng(5)
    levels = rng.integers(0, 4, (analog.PINS, 256))
    def placed(latency):
        byte = quiet(params, latency)
        coarse = np.full((analog.PINS, 2, 4), 32)
        coarse[:, :, 0], coarse[:, :, 2] = 50, 14
        byte.codes(np.full((analog.PINS, 2, 4), 16), coarse, np.zeros(8), np.zeros(8))
        return byte
    for latency in (1, 7, 16, 37):
        bits = run(placed(latency), levels)
        decided = bits[0] + bits[1] + bits[2]
        assert np.array_equal(decided[:, latency:], levels[:, :256 - latency])
    early = run(placed(5), levels)
    late = run(placed(8), levels)
    assert np.array_equal(late[:, :, 8 + 3:], early[:, :, 8:-3])


def test_streaming_matches_pin_model():
    params = inputs()
    byte = quiet(params, latency=4)
    trim = np.full((analog.PINS, 2, 4), 16)
    coarse = np.full((analog.PINS, 2, 4), 32)
    coarse[:, :, 0], coarse[:, :, 2], coarse[:, :, 3] = 50, 14, 60
    w1, w2 = np.full(analog.PINS, 17), np.full(analog.PINS, 7)
    byte.codes(trim, coarse, w1, w2)
    rng = np.random.default_rng(9)
    levels = rng.integers(0, 4, (analog.PINS, 400))
    bits = run(byte, levels)
    pad = np.concatenate([np.zeros(4), pin.pad_samples(params, levels[0])[:396]])
    result = pin.decide(params, pad, analog.pin_codes(trim, coarse, w1, w2, 0), start=(0, 0))
    even = np.arange(400) % 2 == 0
    for k, threshold in enumerate(analog.THRESHOLDS):
        lines = result["lines"]
        reference = np.where(even, lines[pin.line_name(threshold, "e")]["decision"],
                             lines[pin.line_name(threshold, "o")]["decision"])
        assert np.array_equal(bits[k, 0], reference), threshold


def test_stuck_monitor_stays_zero():
    byte = analog.Byte(inputs(), latency=[9] * analog.PINS, seed=3, stuck_monitor={2})
    byte.codes(np.full((analog.PINS, 2, 4), 16), np.full((analog.PINS, 2, 4), 32), np.zeros(8), np.zeros(8))
    levels = np.random.default_rng(2).integers(0, 4, (analog.PINS, 512))
    bits = run(byte, levels)
    assert bits[3, 2].sum() == 0
    assert bits[3, 3].sum() > 50
    assert run(byte, levels, mon_en=False)[3].sum() == 0


def test_hiz_rests_at_vref():
    byte = quiet(inputs(), latency=2)
    levels = np.full((analog.PINS, 64), 3)
    run(byte, levels, hiz=True)
    assert np.all(byte.pad == 0.0)


def test_cases_move_the_expected_codes():
    params = inputs()
    byte = analog.Byte(params, latency=[5] * 8, draws=False, h1_scale={1: 2.0}, line_offset_v={(2, "me"): 0.1})
    plain, scaled, shifted = byte.expected(0), byte.expected(1), byte.expected(2)
    assert plain["w1"] == pytest.approx(0.020 * SLOPE / (0.33e-12 / 3))
    assert scaled["w1"] == pytest.approx(2 * plain["w1"])
    assert shifted["tme"] - plain["tme"] == pytest.approx(0.1 * SLOPE / 0.5e-12)
    assert plain["che"] == pytest.approx(32 + 0.074 * SLOPE / 0.4e-12)
    assert plain["cme"] == pytest.approx(32)
    assert plain["the"] == plain["tle"] == analog.TRIM_MID != shifted["tme"]
    with pytest.raises(ParamsError):
        analog.Byte(params, latency=[0] * 8)



def test_taps_3_and_4_add_nothing_without_tables():
    byte = quiet(inputs(), latency=4)
    trim, coarse = np.full((analog.PINS, 2, 4), 16), np.full((analog.PINS, 2, 4), 32)
    w1, w2 = np.full(analog.PINS, 17), np.full(analog.PINS, 7)
    byte.codes(trim, coarse, w1, w2)
    two_taps = byte.threshold.copy()
    byte.codes(trim, coarse, w1, w2, np.full(analog.PINS, 7), np.full(analog.PINS, 5))
    assert np.array_equal(byte.threshold, two_taps)
    codes = analog.pin_codes(trim, coarse, w1, w2, 3, np.full(analog.PINS, 7), np.full(analog.PINS, 5))
    assert (codes["w3"], codes["w4"]) == (7, 5)
    assert "w3" not in analog.pin_codes(trim, coarse, w1, w2, 3)
    with pytest.raises(ParamsError):
        byte.codes(trim, coarse, w1, w2, np.full(analog.PINS, 8), 0)
