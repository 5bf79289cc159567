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


def aperture_centroid(step_times_ps, dt_ps):
    """Time after the launch at which the converter samples, in the mean: the centroid of the weight
    that each instant of the input has on dT (the fall of dT's share against the step time)."""
    t, y = _pair(step_times_ps, dt_ps, least=4)
    change = y[0] - y[-1]
    if abs(change) < 0.5:
        raise MeasureError(f"the step moves dT by {change:.3f} ps only")
    share = (y - y[-1]) / change
    weight = -np.diff(share)
    return float(np.sum(weight * 0.5 * (t[1:] + t[:-1])) / np.sum(weight))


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


def gain_over(dv_volts, dt_ps, centre, span=0.020):
    """Gain -d(dT)/d(vin) over a span centred at one input, from dT interpolated at its two ends, ps/V."""
    x, y = _pair(dv_volts, dt_ps)
    low, high = centre - span / 2, centre + span / 2
    if span <= 0 or low < x[0] or high > x[-1]:
        raise MeasureError(f"{low} .. {high} lies outside {x[0]} .. {x[-1]}")
    return float(-(np.interp(high, x, y) - np.interp(low, x, y)) / span)


def gain_ratio(dv_volts, dt_ps):
    """Largest over smallest local gain; a gain that changes sign or vanishes has no ratio."""
    gains = local_gains(dv_volts, dt_ps)
    if np.min(gains) <= 0:
        raise MeasureError("a local gain is not positive")
    return float(np.max(gains) / np.min(gains))


def gain_symmetry(dv_volts, dt_ps, at=0.070, span=0.020):
    """G(-at) / G(+at), each a gain over span centred there."""
    low = gain_over(dv_volts, dt_ps, -at, span)
    high = gain_over(dv_volts, dt_ps, at, span)
    if low <= 0 or high <= 0:
        raise MeasureError("a gain at +-at is not positive")
    return low / high


def window_charge_variance(freqs_hz, density, window_s):
    """Variance of the charge that a current noise of one-sided density (A/rtHz) puts on a node over a window.

    The window is a boxcar of length T: var(Q) = integral of S(f) (sin(pi f T) / (pi f))^2 df, which for a white
    S is S T / 2. The spectrum is taken as flat below its first point and the integral stops at its last."""
    f = _series(freqs_hz, "frequencies", least=2)
    s = _series(density, "density", least=2)
    if f.size != s.size:
        raise MeasureError(f"{f.size} frequencies against {s.size} densities")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("frequencies must be positive and rise strictly")
    if not (math.isfinite(window_s) and window_s > 0):
        raise MeasureError("the window must be positive")
    power = s ** 2
    weight = (np.sin(np.pi * f * window_s) / (np.pi * f)) ** 2
    below = power[0] * window_s ** 2 * f[0]
    y = power * weight
    return float(below + np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(f)))


def timing_sigma(freqs_hz, density, window_s, current_a):
    """Sigma of a stage's delay: the window's charge noise over the current that crosses the trip."""
    if not (math.isfinite(current_a) and current_a > 0):
        raise MeasureError("the stage current must be positive")
    return math.sqrt(window_charge_variance(freqs_hz, density, window_s)) / current_a


def trrandom_sigma(density, step_s):
    """Standard deviation of a trrandom source that holds each value for step_s, for a white one-sided
    density (A/rtHz): a held value of variance s^2 puts s^2 step_s T on a window T, as S T / 2 does."""
    if not (math.isfinite(density) and density > 0 and math.isfinite(step_s) and step_s > 0):
        raise MeasureError("density and step must be positive")
    return density / math.sqrt(2 * step_s)


def pad_sigma_mv(sigmas_s, gain_ps_per_v):
    """Pad-referred sigma in mV of a dT whose stage sigmas (s) add in power, at a gain in ps/V."""
    values = _series(sigmas_s, "sigmas", least=1)
    if not (math.isfinite(gain_ps_per_v) and gain_ps_per_v > 0):
        raise MeasureError("the gain must be positive")
    return float(math.sqrt(np.sum(values ** 2)) / (gain_ps_per_v * 1e-12) * 1e3)


def sample_sigma(samples, least=10):
    """Sample standard deviation (n - 1) of at least `least` values."""
    values = _series(samples, "samples", least=least)
    return float(np.std(values, ddof=1))
