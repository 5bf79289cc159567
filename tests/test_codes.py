import numpy as np
import pytest

from initap import codes

UI = 83.333e-12


def synthetic_pulse(h0=0.62, h1=0.2, h2=0.08, h3=0.03, pre=0.05):
    # piecewise-linear pulse through known cursors at 1 ns + k ui
    peak = 1e-9
    points = {-2: 0.0, -1: pre, 0: h0, 1: h1, 2: h2, 3: h3, 4: 0.0, 5: 0.0}
    anchors = np.array([peak + k * UI for k in points])
    values = np.array(list(points.values()))
    time = np.linspace(0, 2e-9, 4001)
    return time, np.interp(time, anchors, values), peak


def test_cursors_known():
    time, pulse, peak = synthetic_pulse()
    values = codes.cursors(time, pulse, UI, peak, before=1, after=3)
    assert values[0] == pytest.approx(0.62, abs=1e-3)
    assert values[1] == pytest.approx(0.2, abs=1e-3)
    assert values[2] == pytest.approx(0.08, abs=1e-3)
    assert values[-1] == pytest.approx(0.05, abs=1e-3)


def test_subeye_counts_only_residual():
    values = {-1: 0.05, 0: 0.62, 1: 0.2, 2: 0.08, 3: 0.03}
    assert codes.subeye_isi(values, taps=2) == pytest.approx(0.62 - 3 * 0.08)
    assert codes.subeye_isi(values, taps=1) == pytest.approx(0.62 - 3 * 0.16)


def test_best_phase_is_the_anchor():
    time, pulse, peak = synthetic_pulse()
    instant, values = codes.best_phase(time, pulse, UI, steps=128)
    assert abs(instant - peak) < UI / 16
    assert values[0] == pytest.approx(0.62, abs=0.02)


def test_tap_code_from_cursor():
    # h1 0.2 of a 116.7 mV spacing over three steps is 70 mV of swing; at 2.5 mV a code that is 28
    code, flag = codes.tap_code(0.2, 116.67, 2.5)
    assert code == 28 and not flag
    code, flag = codes.tap_code(0.4, 116.67, 2.5)
    assert code == 31 and flag
    assert codes.tap_code(-0.1, 116.67, 2.5) == (0, False)


def test_trim_sign_and_ends():
    # a threshold 9 mV high with a 3 mV step needs the line 3 codes longer
    assert codes.trim_code(9.0, 3.0) == (19, False)
    assert codes.trim_code(-9.0, 3.0) == (13, False)
    assert codes.trim_code(90.0, 3.0) == (31, True)
    assert codes.trim_code(-90.0, 3.0) == (0, True)


def test_coarse_sign():
    # the H threshold sits above the crossing, so its line is shortened: a lower code
    assert codes.coarse_code(72.0, 6.0) == (4, False)
    assert codes.coarse_code(-72.0, 6.0) == (28, False)


def test_threshold_scan_known_and_both_orders():
    volts = np.arange(-20, 21, 2.0)
    decisions = (volts > 5).astype(int)
    assert codes.threshold_from_scan(volts, decisions) == pytest.approx(5.0)
    assert codes.threshold_from_scan(volts[::-1], decisions[::-1]) == pytest.approx(5.0)


def test_threshold_scan_one_stray_decision():
    volts = np.arange(-20, 21, 2.0)
    decisions = (volts > 5).astype(int)
    decisions[2] = 1
    assert abs(codes.threshold_from_scan(volts, decisions) - 5.0) <= 2.0


def test_bad_input_fails():
    with pytest.raises(codes.CodeError):
        codes.threshold_from_scan([0, 1, 2], [1, 1, 1])
    with pytest.raises(codes.CodeError):
        codes.threshold_from_scan([0, 1, 2], [0, 2, 1])
    with pytest.raises(codes.CodeError):
        codes.cursors([0, 1], [0, float("nan")], UI, 0.5)
    with pytest.raises(codes.CodeError):
        codes.trim_code(1.0, 0.0)
    with pytest.raises(codes.CodeError):
        codes.bits(32)


def test_fit_cursors_known():
    rng = np.random.default_rng(5)
    levels = rng.integers(0, 4, 200)
    truth = {-1: 0.004, 0: 0.072, 1: 0.025, 2: 0.008, 3: 0.002, 4: 0.0}
    centred = levels - 1.5
    samples = np.full(len(levels), 0.35)
    for k, g in truth.items():
        samples += g * np.roll(centred, k)
    values, mid, residual = codes.fit_cursors(levels, samples, before=1, after=4)
    for k, g in truth.items():
        assert values[k] == pytest.approx(g, abs=1e-9)
    assert mid == pytest.approx(0.35) and residual < 1e-9


def test_fit_cursors_needs_symbols():
    with pytest.raises(codes.CodeError):
        codes.fit_cursors([0, 1, 2], [0.1, 0.2, 0.3])
