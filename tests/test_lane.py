import numpy as np
import pytest

from initap import lane


def test_pwl_edges_at_bit_boundaries():
    text = lane.pwl([0, 1, 1, 0], 100e-12, 0.0, edge=20e-12, low=0.0, high=0.7)
    points = [float(v) for v in text[4:-1].split()]
    times, volts = points[0::2], points[1::2]
    assert times[1] == pytest.approx(90e-12) and times[2] == pytest.approx(110e-12)
    assert volts[2] == pytest.approx(0.7) and volts[-1] == pytest.approx(0.0)
    assert times[-1] == pytest.approx(310e-12)


def test_pwl_rejects_bad_edge():
    with pytest.raises(lane.LaneError):
        lane.pwl([0, 1], 10e-12, 0.0, edge=20e-12, high=1.0)


def test_crossings_of_a_known_ramp():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.sin(2 * np.pi * 2e9 * (time + 0.1e-9))
    rising = lane.crossings(time, wave, 0.0, rising=True)
    falling = lane.crossings(time, wave, 0.0, rising=False)
    assert rising == pytest.approx([0.4e-9, 0.9e-9], abs=1e-13)
    assert falling == pytest.approx([0.15e-9, 0.65e-9], abs=1e-13)


def test_align_finds_a_known_latency():
    rng = np.random.default_rng(3)
    sent = rng.integers(0, 4, 127)
    received = np.concatenate([rng.integers(0, 4, 5), sent, rng.integers(0, 4, 9)])
    offset, errors, runner_up = lane.align(sent, received, range(0, 14))
    assert (offset, errors) == (5, 0) and runner_up > 60
    received[20] = (received[20] + 1) % 4
    assert lane.align(sent, received, range(0, 14))[:2] == (5, 1)


def test_align_without_room_fails():
    with pytest.raises(lane.LaneError):
        lane.align(np.zeros(10), np.zeros(5), range(3))


def test_energy_of_a_known_load():
    # 1 mA from 0.7 V for 10 ns over 100 bits: 70 fJ a bit
    time = np.linspace(0, 20e-9, 2001)
    current = np.full_like(time, 1e-3)
    assert lane.energy_per_bit(time, {"vdd": current}, {"vdd": 0.7}, 5e-9, 15e-9, 100) == pytest.approx(0.07)
    with pytest.raises(lane.LaneError):
        lane.energy_per_bit(time, {"vdd": current}, {}, 5e-9, 15e-9, 100)
    with pytest.raises(lane.LaneError):
        lane.energy_per_bit(time, {"vdd": current}, {"vdd": 0.7}, 5e-9, 25e-9, 100)


def test_sample_outside_fails():
    with pytest.raises(lane.LaneError):
        lane.sample([0, 1], [0, 1], [2], 0.5)
