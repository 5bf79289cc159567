"""Converter figures from measured times: gain over the input range, offset, aperture, worst supply shift."""

import math

import numpy as np


class MeasureError(ValueError):
    """Input that can't give a figure: missing, not finite, too short or out of order."""


def _series(values, name, least=2):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size < least:
        raise MeasureError(f"{name} needs at least {least} values, has {array.size if array.ndim == 1 else array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} has a value that is not finite")
    return array


def _pair(inputs, outputs, least=2):
    x = _series(inputs, "inputs", least)
    y = _series(outputs, "outputs", least)
    if x.size != y.size:
        raise MeasureError(f"{x.size} inputs against {y.size} outputs")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("inputs must rise strictly")
    return x, y


def local_gains(dv_volts, dt_ps):
    """Gain -d(dT)/d(vin) between neighbouring points, ps/V (dT falls as the pad rises)."""
    x, y = _pair(dv_volts, dt_ps)
    return -np.diff(y) / np.diff(x)


def smallest_gain(dv_volts, dt_ps):
    return float(np.min(local_gains(dv_volts, dt_ps)))


def mean_gain(dv_volts, dt_ps):
    """Least-squares slope over the whole range, sign turned so that a falling dT gives a positive gain."""
    x, y = _pair(dv_volts, dt_ps, least=2)
    slope = np.polyfit(x, y, 1)[0]
    return float(-slope)


def value_at(dv_volts, dt_ps, at=0.0):
    """dT at one input, interpolated; the input must lie inside the range."""
    x, y = _pair(dv_volts, dt_ps)
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at} lies outside {x[0]} .. {x[-1]}")
    return float(np.interp(at, x, y))


def _crossing(times, fraction, level):
    """First time the fraction falls through level, interpolated."""
    for k in range(1, len(times)):
        a, b = fraction[k - 1], fraction[k]
        if a >= level > b:
            return times[k - 1] + (a - level) / (a - b) * (times[k] - times[k - 1])
    raise MeasureError(f"the step response never falls through {level:.0%}")


def aperture(step_times_ps, dt_ps, low=0.1, high=0.9, least_change_ps=0.5):
    """10-90 % width of dT against the time of an input step.

    Early steps give the full change of dT, late ones none; the first and last points are the two plateaus."""
    t, y = _pair(step_times_ps, dt_ps, least=4)
    change = y[0] - y[-1]
    if abs(change) < least_change_ps:
        raise MeasureError(f"the step moves dT by {change:.3f} ps only")
    fraction = (y - y[-1]) / change
    start = _crossing(t, fraction, high)
    end = _crossing(t, fraction, low)
    return float(end - start), float(start), float(end)


def worst_shift(shifts):
    """Largest magnitude among named shifts; returns (name, value)."""
    if not shifts:
        raise MeasureError("no shifts given")
    worst_name, worst_value = None, -1.0
    for name, value in shifts.items():
        try:
            number = float(value)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"shift {name} is not numeric") from error
        if not math.isfinite(number):
            raise MeasureError(f"shift {name} is not finite")
        if abs(number) > worst_value:
            worst_name, worst_value = name, abs(number)
    return worst_name, worst_value


def figure(figures, name):
    """A measured value from a parsed log, or an error naming it."""
    if name.lower() not in figures:
        raise MeasureError(f"no value for {name}")
    value = figures[name.lower()]
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value
