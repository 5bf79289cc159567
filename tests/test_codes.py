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
    # h1 20 mV a level step is 60 mV of full swing; at 0.1 ps/mV and 0.3 ps a code that is 20 codes
    assert codes.tap_code(20.0, 0.1, 0.3) == (20, pytest.approx(20.0))
    assert codes.tap_code(20.0, 0.2, 0.3)[0] == 40
    assert codes.tap_code(-5.0, 0.1, 0.3) == (0, 0.0)


# a line pair whose t(N) - t(P) rises 0.1 ps a mV, 2 ps high at the termination's midpoint
VOLTS = np.array([-111.0, -74.0, -37.0, 0.0, 37.0, 74.0, 111.0])
SKEW = 2.0 + 0.1 * VOLTS


def test_arrival_and_gain_of_a_known_transfer_in_both_orders():
    assert codes.arrival_at(VOLTS, SKEW, 50.0) == pytest.approx(7.0)
    assert codes.arrival_at(VOLTS[::-1], SKEW[::-1], -50.0) == pytest.approx(-3.0)
    assert codes.gain_at(VOLTS, SKEW, 74.0) == pytest.approx(0.1)
    bent = 2.0 + 0.1 * VOLTS + 2e-4 * VOLTS ** 2
    assert codes.gain_at(VOLTS, bent, 90.0) > codes.gain_at(VOLTS, bent, -90.0)


def test_trim_cancels_the_offset_with_the_right_sign():
    # 2 ps of N late at 0 mV: the line must be shortened by 2 ps, 4 codes of 0.5 ps
    placed = codes.place(VOLTS, SKEW, 0.0, 0.0, 0.5)
    assert placed["trim"] == 12 and placed["trim_wanted"] == pytest.approx(12.0)
    assert placed["coarse"] == codes.COARSE_MID
    # a detector that flips at +1 ps needs 2 codes less shortening
    assert codes.place(VOLTS, SKEW, 1.0, 0.0, 0.5)["trim"] == 14
    assert codes.place(VOLTS, -SKEW[::-1] + 4.0, 0.0, 0.0, 0.5)["trim"] == 12


def test_coarse_places_h_above_and_l_below():
    # after the trim, the pair crosses at 0 mV; H at +74 mV needs the buffer 7.4 ps longer
    high = codes.place(VOLTS, SKEW, 0.0, 74.0, 0.5, 0.4)
    low = codes.place(VOLTS, SKEW, 0.0, -74.0, 0.5, 0.4)
    assert high["coarse_wanted"] == pytest.approx(32 + 7.4 / 0.4)
    assert low["coarse_wanted"] == pytest.approx(32 - 7.4 / 0.4)
    assert high["coarse"] == 50 and low["coarse"] == 14
    assert abs(high["residual_mv"]) <= 0.5 * 0.4 / 0.1 + 1e-9


def test_clipping_is_seen():
    placed = codes.place(VOLTS, SKEW + 20.0, 0.0, 74.0, 0.5, 0.4)
    assert codes.clipped(placed["trim"], codes.TRIM_MAX)
    assert not codes.clipped(31, codes.TRIM_MAX) and codes.clipped(64, codes.COARSE_MAX)


def test_flip_point_in_both_orders():
    leads = np.arange(-1.0, 1.01, 0.25)
    decided = (leads > 0.3).astype(int)
    assert codes.flip_point(leads, decided) == pytest.approx(0.375)
    assert codes.flip_point(leads[::-1], decided[::-1]) == pytest.approx(0.375)
    with pytest.raises(codes.CodeError):
        codes.flip_point(leads, np.ones_like(decided))
    stray = decided.copy()
    stray[0] = 1
    with pytest.raises(codes.CodeError):
        codes.flip_point(leads, stray)


def test_bad_input_fails():
    with pytest.raises(codes.CodeError):
        codes.arrival_at(VOLTS, SKEW, 150.0)
    with pytest.raises(codes.CodeError):
        codes.arrival_at(VOLTS, -SKEW, 0.0)
    with pytest.raises(codes.CodeError):
        codes.arrival_at(VOLTS[:3], SKEW, 0.0)
    with pytest.raises(codes.CodeError):
        codes.place(VOLTS, SKEW, 0.0, 74.0, 0.0, 0.4)
    with pytest.raises(codes.CodeError):
        codes.cursors([0, 1], [0, float("nan")], UI, 0.5)
    with pytest.raises(codes.CodeError):
        codes.tap_code(20.0, 0.1, 0.0)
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
