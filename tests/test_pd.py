import math

import pytest

from initap import pdmeasure
from initap.pdmeasure import MeasureError

PERIOD = 166.7


def test_tau_from_two_resolve_times():
    # t = t0 + tau ln(T0 / dt): 4 ps of tau adds 4 ln 10 = 9.21 ps from 0.1 ps to 0.01 ps
    assert pdmeasure.tau(30.0 + 4.0 * math.log(10), 30.0, 10) == pytest.approx(4.0)
    assert pdmeasure.tau(40.0, 30.0, 10) == pytest.approx(10 / math.log(10))


def test_tau_refuses_swapped_times_and_bad_ratio():
    with pytest.raises(MeasureError):
        pdmeasure.tau(30.0, 39.2, 10)
    with pytest.raises(MeasureError):
        pdmeasure.tau(39.2, 30.0, 1)
    with pytest.raises(MeasureError):
        pdmeasure.tau(None, 30.0, 10)


def test_crossings_interpolate_and_give_direction():
    times = [0.0, 10.0, 20.0, 30.0]
    values = [0.0, 1.0, 1.0, 0.0]
    found = pdmeasure.crossings(times, values, 0.25)
    assert [round(t, 6) for t, _ in found] == [2.5, 27.5]
    assert [level for _, level in found] == [1, 0]


def test_crossings_refuse_garbled_input():
    with pytest.raises(MeasureError):
        pdmeasure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(MeasureError):
        pdmeasure.crossings([0.0, 0.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        pdmeasure.crossings("01", [0.0, 1.0], 0.5)


def test_distinct_times_drop_a_repeated_breakpoint():
    times, (values,) = pdmeasure.distinct_times([0.0, 1.0, 1.0, 2.0], [0.0, 0.4, 0.6, 1.0])
    assert times == [0.0, 1.0, 2.0]
    assert values == [0.0, 0.6, 1.0]
    with pytest.raises(MeasureError):
        pdmeasure.distinct_times([0.0, 2.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        pdmeasure.distinct_times([0.0, 1.0, 2.0], [0.0, 1.0])


def test_decision_sign():
    assert pdmeasure.decision(0.1) == 1
    assert pdmeasure.decision(-10.0) == 0
    with pytest.raises(MeasureError):
        pdmeasure.decision(0.0)


def cycles(delays, decisions):
    """Launches one period apart and d changing DELAYS after each, cycle 0 before the start."""
    launches = [100.0 + k * PERIOD for k in range(len(decisions))]
    changes = [(launches[0] + 150.0, decisions[0])]
    changes += [(launches[k] + delays[k - 1], decisions[k]) for k in range(1, len(decisions))]
    return launches, changes


@pytest.mark.parametrize("delays, start, rounded", [
    ([150.0, 140.0, 160.0, 145.0], 120.0, [1, 1, 1, 1]),
    # d changes on both sides of half a period after its launch (the detector at ff): every cycle's
    # decision is held from 116.8 to 248.5 ps after its launch, whose middle is in period 1
    ([81.8, 116.8, 90.0, 100.0], 60.0, [0, 1, 1, 1]),
])
def test_latency_of_one_period(delays, start, rounded):
    decisions = [1, 0, 1, 0, 1]
    launches, changes = cycles(delays, decisions)
    rows, periods = pdmeasure.latency(launches, changes, decisions, launches[1] + start, PERIOD)
    assert periods == 1
    assert [row[0] for row in rows] == [1, 2, 3, 4]
    assert [round(row[1], 6) for row in rows] == delays
    assert [row[3] for row in rows] == rounded


def test_latency_that_varies_fails():
    # the old retiming: a settled decision taken at the next launch, an unsettled one a launch later
    decisions = [1, 0, 1, 0]
    launches, changes = cycles([180.0, 350.0, 180.0], decisions)
    with pytest.raises(MeasureError, match="varies"):
        pdmeasure.latency(launches, changes, decisions, launches[1] + 120.0, PERIOD)


def test_latency_catches_a_wrong_or_missing_decision():
    decisions = [1, 0, 1, 0]
    launches, changes = cycles([150.0, 150.0, 150.0], decisions)
    wrong = changes[:2] + [(changes[2][0], 0)] + changes[3:]
    with pytest.raises(MeasureError, match="changed to"):
        pdmeasure.latency(launches, wrong, decisions, launches[1] + 120.0, PERIOD)
    with pytest.raises(MeasureError, match="changes of d"):
        pdmeasure.latency(launches, changes[:-1], decisions, launches[1] + 120.0, PERIOD)


def test_latency_needs_alternating_decisions():
    with pytest.raises(MeasureError):
        pdmeasure.latency([0.0, PERIOD, 2 * PERIOD], [], [1, 1, 0], 10.0, PERIOD)


def test_window_from_latest_to_earliest_next():
    assert pdmeasure.window([140.0, 160.0, 150.0], PERIOD) == pytest.approx((160.0, 306.7, 146.7))
    with pytest.raises(MeasureError):
        pdmeasure.window([0.0, 200.0], PERIOD)
