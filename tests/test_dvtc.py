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
