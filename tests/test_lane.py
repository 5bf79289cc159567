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


PERIOD = 2 * lane.UI


def clocks(count, phase3=70e-12, phase15=300e-12):
    """Rising edges of ck3o, ck3ob (3 GHz) and ck15o, ck15ob (1.5 GHz) over COUNT 1.5 GHz periods."""
    ck3o = phase3 + np.arange(2 * count) * 2 * PERIOD
    ck15o = phase15 + np.arange(count) * 4 * PERIOD
    return ck3o, ck3o + PERIOD, ck15o, ck15o + 2 * PERIOD


def test_tree_puts_four_decisions_in_time_order():
    # a stream whose decision k changes 20 ps after launch k; launch k at k periods
    count = 6
    changes = np.arange(4 * count + 4) * PERIOD + 20e-12
    index = np.arange(changes.size)
    words = lane.tree_words(changes, index, *clocks(count))[:, 1:]
    newest = words[0]
    assert np.all(np.diff(newest) == 4)
    # w3, w1, w2, w0 are four consecutive decisions, w0 the newest
    assert np.all(words[2] == newest - 1) and np.all(words[1] == newest - 2) and np.all(words[3] == newest - 3)


def test_wrong_latency_and_swapped_bits_fail():
    rng = np.random.default_rng(7)
    levels = rng.integers(0, 4, 60)
    count = 6
    changes = np.arange(levels.size) * PERIOD + 20e-12
    carried = lane.tree_words(changes, np.arange(levels.size), *clocks(count))
    ok = carried[:, 1:]
    expected = lane.decision_bits(levels[ok], "m")
    assert lane.compare_words(expected, expected) == 0
    late = lane.decision_bits(levels[ok - 1], "m")
    assert lane.compare_words(late, expected) > 0
    swapped = expected[[0, 2, 1, 3]]
    assert lane.compare_words(swapped, expected) > 0


def test_symbol_errors_decode_the_thermometer():
    sent = np.array([0, 1, 2, 3, 2, 1])
    carried = {t: np.arange(6) for t in "hml"}
    bits = {t: lane.decision_bits(sent, t) for t in "hml"}
    assert lane.symbol_errors(sent, carried, bits) == 0
    bits["m"] = bits["m"].copy()
    bits["m"][3] = 0
    assert lane.symbol_errors(sent, carried, bits) == 1
    carried["l"] = np.array([0, 1, 2, 3, 4, 4])
    with pytest.raises(lane.LaneError):
        lane.symbol_errors(sent, carried, bits)


def test_decision_bits_and_bad_input():
    assert list(lane.decision_bits([0, 1, 2, 3], "h")) == [0, 0, 0, 1]
    assert list(lane.decision_bits([0, 1, 2, 3], "l")) == [0, 1, 1, 1]
    with pytest.raises(lane.LaneError):
        lane.decision_bits([0], "x")
    with pytest.raises(lane.LaneError):
        lane.tree_words([0.0], [1], [], [1.0], [1.0], [1.0])
    with pytest.raises(lane.LaneError):
        lane.compare_words(np.zeros((4, 2)), np.zeros((4, 3)))


def test_wave_points_of_pwl_and_pulse():
    assert lane.wave_points("PWL(0 0 1e-9 0.7)", 2e-9) == [(0.0, 0.0), (1e-9, 0.7)]
    points = lane.wave_points("PULSE(0 0.7 1e-10 2e-11 2e-11 6e-11 1.6e-10)", 4e-10)
    assert points[1:5] == [(1e-10, 0.0), (1.2e-10, 0.7), (1.8e-10, 0.7), (2e-10, 0.0)]
    assert points[5][0] == pytest.approx(2.6e-10) and len(points) == 9
    with pytest.raises(lane.LaneError):
        lane.wave_points("SIN(0 1 1e9)", 1e-9)
    with pytest.raises(lane.LaneError):
        lane.wave_points("PWL(0 0 1e-9)", 1e-9)
    lines = lane.source_lines("ck", "ck", "PULSE(0 0.7 1e-10 2e-11 2e-11 6e-11 1.6e-10)", stop=4e-10)
    assert lines[0].startswith("Bck ck_src 0 V=pwl(time, 0.00000e+00, 0") and lines[1] == "Rck ck_src ck 50.0"
    # the last value is held past the stop, since pwl() would carry the last slope on
    assert lines[0].endswith("1.40000e-09, 0)")
    assert lane.time_function("x", "PWL(0 0.3)", 1e-9) == "0.3"


def test_levelling_current_follows_the_level_table():
    lines = lane.sst_model_lines("n0", "pad_n0", "vddq_t", np.array([0, 3, 1]), 1e-9, levelling_ma=(3.87, 1.06, 0.0, 0.35))
    source = [line for line in lines if line.startswith("Blev_n0")]
    assert source == ["Blev_n0 vddq_t 0 I=pwl(v(lv_n0), 0, 3.8700e-03, 1, 1.0600e-03, 2, 0.0000e+00, 3, 3.5000e-04)"]
    assert not any(line.startswith("Blev") for line in lane.sst_model_lines("n1", "p", "vddq_t", np.array([1]), 0.0))
    with pytest.raises(lane.LaneError):
        lane.sst_model_lines("n2", "p", "vddq_t", np.array([1]), 0.0, levelling_ma=(1.0, 2.0, 3.0))
    with pytest.raises(lane.LaneError):
        lane.sst_model_lines("n3", "p", "vddq_t", np.array([1]), 0.0, levelling_ma=(1.0, -2.0, 3.0, 0.0))
