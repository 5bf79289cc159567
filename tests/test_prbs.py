import numpy as np
import pytest

from initap import prbs


def test_prbs7_period_and_balance():
    bits = prbs.prbs(7, 254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], shift))


def test_prbs7_known_start():
    # x^7 + x^6 + 1 from all ones: six zeros appear only after the ones run out
    bits = prbs.prbs(7, 14)
    assert bits.tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_longest_runs():
    bits = prbs.prbs(7, 127)
    doubled = np.concatenate([bits, bits])
    runs = {0: 0, 1: 0}
    length = 1
    for a, b in zip(doubled[:-1], doubled[1:]):
        length = length + 1 if a == b else 1
        runs[int(a)] = max(runs[int(a)], length if a == b else runs[int(a)])
    assert runs[1] == 7 and runs[0] == 6


def test_level_map_each_symbol_once():
    cases = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
    for (g1, g0), level in cases.items():
        assert prbs.gray_to_level(g1, g0) == level
        assert tuple(int(v) for v in prbs.level_to_gray(level)) == (g1, g0)
        msb, lsb = prbs.level_to_planes(level)
        assert 2 * msb + lsb == level


def test_pad_levels_in_order():
    # thevenin vddq k/3 behind 50 ohm into 100/100 ohm: vddq k/6 + vddq/4
    vddq = 0.7
    pads = []
    for g1, g0 in ((0, 0), (0, 1), (1, 1), (1, 0)):
        msb, lsb = prbs.level_to_planes(prbs.gray_to_level(g1, g0))
        pads.append(vddq * (2 * msb + lsb) / 6 + vddq / 4)
    assert np.allclose(pads, [0.175, 0.29167, 0.40833, 0.525], atol=1e-4)
    assert all(b > a for a, b in zip(pads, pads[1:]))


def test_decode_back():
    levels = prbs.symbols(7, 127)
    high = (levels >= 3).astype(int)
    middle = (levels >= 2).astype(int)
    low = (levels >= 1).astype(int)
    assert np.array_equal(prbs.thermometer_to_level(high, middle, low), levels)
    g1, g0 = prbs.level_to_gray(levels)
    bits = prbs.prbs(7, 254)
    assert np.array_equal(g1, bits[0::2]) and np.array_equal(g0, bits[1::2])


def test_symbols_use_every_level():
    counts = np.bincount(prbs.symbols(7, 127), minlength=4)
    assert counts.sum() == 127 and np.all(counts >= 30)


def test_bubble_is_an_error():
    assert prbs.thermometer_to_level([1], [0], [1])[0] == -1


def test_bad_input():
    with pytest.raises(ValueError):
        prbs.prbs(9, 10)
    with pytest.raises(ValueError):
        prbs.gray_to_level(2, 0)
    with pytest.raises(ValueError):
        prbs.level_to_gray(4)
    with pytest.raises(ValueError):
        prbs.prbs(7, 10, seed=0)


def test_lane_pattern():
    pattern, preamble = prbs.lane_pattern()
    assert len(pattern) == 143 and preamble == 16
    assert np.array_equal(pattern[:16], pattern[127:143])
