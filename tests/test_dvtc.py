import math

import numpy as np
import pytest

from initap import dvtcmeasure


def test_linear_transfer_gives_its_slope():
    dv = np.arange(-0.12, 0.1201, 0.01)
    dt = 3.0 - 90.0 * dv
    assert dvtcmeasure.smallest_gain(dv, dt) == pytest.approx(90.0)
    assert dvtcmeasure.mean_gain(dv, dt) == pytest.approx(90.0)
    assert dvtcmeasure.value_at(dv, dt, 0.0) == pytest.approx(3.0)


def test_dip_gives_the_smallest_local_gain():
    dv = [-0.02, -0.01, 0.0, 0.01, 0.02]
    dt = [2.0, 1.0, 0.0, -0.5, -1.5]
    gains = dvtcmeasure.local_gains(dv, dt)
    assert list(gains) == pytest.approx([100.0, 100.0, 50.0, 100.0])
    assert dvtcmeasure.smallest_gain(dv, dt) == pytest.approx(50.0)


def test_rising_transfer_gives_a_negative_gain():
    assert dvtcmeasure.smallest_gain([0.0, 0.1], [0.0, 5.0]) == pytest.approx(-50.0)


def test_aperture_of_a_linear_step_response():
    times = np.arange(-20.0, 61.0, 1.0)
    dt = np.clip(10.0 - 10.0 * times / 20.0, 0.0, 10.0)
    width, start, end = dvtcmeasure.aperture(times, dt)
    assert start == pytest.approx(2.0)
    assert end == pytest.approx(18.0)
    assert width == pytest.approx(16.0)


def test_aperture_of_a_falling_transfer_step():
    times = np.arange(0.0, 41.0, 2.0)
    dt = np.clip(-4.0 + 8.0 * (times - 10.0) / 20.0, -4.0, 4.0)
    width, _, _ = dvtcmeasure.aperture(times, dt)
    assert width == pytest.approx(16.0)


def test_aperture_without_a_change_raises():
    with pytest.raises(dvtcmeasure.MeasureError):
        dvtcmeasure.aperture([0, 1, 2, 3], [1.0, 1.0, 1.1, 1.0])


@pytest.mark.parametrize("shifts, name, value", [
    ({"h": 0.2, "m": -0.4}, "m", 0.4),
    ({"m": -0.4, "h": 0.2}, "m", 0.4),
    ({"l": 0.1, "h": -0.3}, "h", 0.3),
    ({"h": -0.3, "l": 0.1}, "h", 0.3),
])
def test_worst_shift_in_both_orders(shifts, name, value):
    assert dvtcmeasure.worst_shift(shifts) == (name, pytest.approx(value))


@pytest.mark.parametrize("dv, dt", [
    (None, [1.0, 2.0]),
    ([0.0, 0.1], None),
    ([0.0, 0.1, 0.2], [1.0, 2.0]),
    ([0.0, 0.1], [1.0, float("nan")]),
    ([0.0, "x"], [1.0, 2.0]),
    ([0.1, 0.0], [1.0, 2.0]),
    ([0.0], [1.0]),
])
def test_garbled_transfer_raises(dv, dt):
    with pytest.raises(dvtcmeasure.MeasureError):
        dvtcmeasure.smallest_gain(dv, dt)


def test_garbled_shifts_raise():
    for shifts in ({}, {"h": float("nan")}, {"h": "x"}, {"h": None}):
        with pytest.raises(dvtcmeasure.MeasureError):
            dvtcmeasure.worst_shift(shifts)


def test_missing_figure_raises():
    with pytest.raises(dvtcmeasure.MeasureError):
        dvtcmeasure.figure({"tp": 1.0}, "tn")
    with pytest.raises(dvtcmeasure.MeasureError):
        dvtcmeasure.figure({"tn": math.inf}, "tn")
    assert dvtcmeasure.figure({"tn": 2.0}, "TN") == 2.0


def test_value_outside_the_range_raises():
    with pytest.raises(dvtcmeasure.MeasureError):
        dvtcmeasure.value_at([0.0, 0.1], [1.0, 0.0], 0.2)


def test_gain_ratio_and_symmetry_of_a_cubic_transfer():
    # dT = -(100 x + 1000 x^3): local gain 100 + 3000 x^2, symmetric about 0
    dv = np.arange(-0.12, 0.1201, 0.01)
    dt = -(100.0 * dv + 1000.0 * dv ** 3)
    gains = dvtcmeasure.local_gains(dv, dt)
    assert dvtcmeasure.gain_ratio(dv, dt) == pytest.approx(gains.max() / gains.min())
    top = 100 + 1000 * (0.12 ** 3 - 0.11 ** 3) / 0.01
    bottom = 100 + 1000 * 0.01 ** 3 / 0.01
    assert dvtcmeasure.gain_ratio(dv, dt) == pytest.approx(top / bottom)
    assert dvtcmeasure.gain_symmetry(dv, dt) == pytest.approx(1.0)


def test_gain_symmetry_of_a_quadratic_transfer():
    # dT = -(100 x + 500 x^2): gain 100 + 1000 x, 30 at -70 mV and 170 at +70 mV
    dv = np.arange(-0.12, 0.1201, 0.01)
    dt = -(100.0 * dv + 500.0 * dv ** 2)
    assert dvtcmeasure.gain_over(dv, dt, -0.07) == pytest.approx(30.0)
    assert dvtcmeasure.gain_over(dv, dt, 0.07) == pytest.approx(170.0)
    assert dvtcmeasure.gain_symmetry(dv, dt) == pytest.approx(30.0 / 170.0)


def test_gain_over_outside_the_range_raises():
    with pytest.raises(dvtcmeasure.MeasureError):
        dvtcmeasure.gain_over([0.0, 0.05], [1.0, 0.0], 0.05)


def test_gain_ratio_of_a_transfer_that_turns_raises():
    with pytest.raises(dvtcmeasure.MeasureError):
        dvtcmeasure.gain_ratio([0.0, 0.1, 0.2], [0.0, -1.0, 0.0])


def test_white_density_over_a_window():
    # white 2e-11 A/rtHz over 20 ps: var(Q) = S T / 2
    f = np.logspace(6, 13, 1401)
    s = np.full(f.size, 2e-11)
    assert dvtcmeasure.window_charge_variance(f, s, 20e-12) == pytest.approx(4e-22 * 20e-12 / 2, rel=0.01)
    # twice the window, twice the variance; sigma over 1 mA
    assert dvtcmeasure.window_charge_variance(f, s, 40e-12) == pytest.approx(4e-22 * 40e-12 / 2, rel=0.01)
    assert dvtcmeasure.timing_sigma(f, s, 20e-12, 1e-3) == pytest.approx(math.sqrt(4e-22 * 10e-12) / 1e-3, rel=0.01)


def test_trrandom_sigma_matches_the_density():
    # a held value of sigma s for 1 ps puts s^2 1e-12 T on a window, as S T / 2 does
    assert dvtcmeasure.trrandom_sigma(1e-11, 1e-12) == pytest.approx(1e-11 / math.sqrt(2e-12))


def test_pad_sigma_adds_stages_in_power():
    # four stages of 20 fs: 40 fs, at 80 ps/V 0.5 mV
    assert dvtcmeasure.pad_sigma_mv([20e-15] * 4, 80.0) == pytest.approx(0.5)
    assert dvtcmeasure.pad_sigma_mv([30e-15, 40e-15], 100.0) == pytest.approx(0.5)


def test_sample_sigma_of_a_known_set():
    values = [1.0, -1.0] * 10
    assert dvtcmeasure.sample_sigma(values) == pytest.approx(math.sqrt(20 / 19))


@pytest.mark.parametrize("call", [
    lambda: dvtcmeasure.window_charge_variance([1e9, 1e8], [1.0, 1.0], 1e-11),
    lambda: dvtcmeasure.window_charge_variance([1e8, 1e9], [1.0], 1e-11),
    lambda: dvtcmeasure.window_charge_variance([1e8, 1e9], [1.0, float("nan")], 1e-11),
    lambda: dvtcmeasure.window_charge_variance([1e8, 1e9], [1.0, 1.0], 0.0),
    lambda: dvtcmeasure.timing_sigma([1e8, 1e9], [1.0, 1.0], 1e-11, 0.0),
    lambda: dvtcmeasure.trrandom_sigma(-1.0, 1e-12),
    lambda: dvtcmeasure.pad_sigma_mv([], 80.0),
    lambda: dvtcmeasure.pad_sigma_mv([1e-15], 0.0),
    lambda: dvtcmeasure.sample_sigma([1.0, 2.0]),
    lambda: dvtcmeasure.sample_sigma(None),
])
def test_garbled_noise_inputs_raise(call):
    with pytest.raises(dvtcmeasure.MeasureError):
        call()


def load_bench():
    import importlib.util
    from pathlib import Path

    spec = importlib.util.spec_from_file_location("dvtc_bench", Path(__file__).resolve().parent.parent / "bench" / "dvtc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_model_transfer_points_give_the_full_sweeps_gain():
    # the model's gain over SPAN_MV at 0 V reads only points inside its five-point deck, even when each
    # pad lands up to 1 mV off its aim, so it equals the full sweep's on any transfer
    bench = load_bench()
    assert set(bench.MODEL_SWEEP_MV) <= set(bench.SWEEP_MV)
    rng = np.random.default_rng(1)
    full = np.array(bench.SWEEP_MV) / 1000 + rng.uniform(-1e-3, 1e-3, len(bench.SWEEP_MV))
    dt = 2.0 - 95.0 * full - 800.0 * full ** 2 + rng.normal(0.0, 0.01, full.size)
    keep = np.isin(bench.SWEEP_MV, bench.MODEL_SWEEP_MV)
    span = bench.SPAN_MV / 1000
    assert dvtcmeasure.gain_over(full[keep], dt[keep], 0.0, span) == pytest.approx(
        dvtcmeasure.gain_over(full, dt, 0.0, span), rel=1e-12)


def test_model_transfer_deck_holds_its_points_only():
    bench = load_bench()
    ctx = {"header": "h.spice", "netlist": "n.spice", "vdd": 0.7, "params": {"rspread": 1.0}}
    deck = bench.transfer_deck(ctx, bench.MODEL_SWEEP_MV)
    assert sorted(set(__import__("re").findall(r"Xdvtc_(g\d+)", deck))) == sorted(bench.transfer_tags(bench.MODEL_SWEEP_MV))
    assert "xdvtc_g1000." in deck
