import pytest

from initap.txmeasure import decode, ripple, rlm, running_mean


def test_equal_spacing_is_one():
    assert rlm([175, 291.667, 408.333, 525]) == pytest.approx(1.0, abs=1e-5)
    assert rlm([0, 1, 2, 3]) == pytest.approx(1.0)


def test_compressed_top_by_hand():
    # vmid 1.5; es1 = -0.5 / -1.5 = 1/3; es2 = 0.4 / 1.5; 3 es2 = 0.8
    assert rlm([0, 1, 1.9, 3]) == pytest.approx(0.8)


def test_expanded_inner_by_hand():
    # es1 = -0.6 / -1.5 = 0.4; 2 - 3 es1 = 0.8 is the worst
    assert rlm([0, 0.9, 2, 3]) == pytest.approx(0.8)


def test_either_order_gives_the_same_worst():
    levels = [175, 280, 410, 525]
    assert rlm(levels) == pytest.approx(rlm(levels[::-1]))
    # vmid 350; es1 = 70/175, es2 = 60/175; worst is 3 es2 = 180/175 ... or 2 - 3 es1 = 2 - 210/175
    assert rlm(levels) == pytest.approx(min(180 / 175, 2 - 210 / 175, 210 / 175, 2 - 180 / 175))


@pytest.mark.parametrize("bad", [None, "0123", [0, 1, 2], [0, 1, 2, 3, 4], [0, "x", 2, 3], [0, 2, 1, 3],
                                 [0, 1, 1, 3], [0, float("nan"), 2, 3]])
def test_missing_or_garbled_raises(bad):
    with pytest.raises(ValueError):
        rlm(bad)


def test_decode_by_midpoints():
    assert decode([170, 300, 400, 530, 240], [175, 292, 408, 525]) == [0, 1, 2, 3, 1]


def _bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "bench" / "tx.py"
    spec = importlib.util.spec_from_file_location("tx_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_pattern_is_whole_words_of_known_parts():
    bench = _bench()
    seq, parts = bench.symbols()
    assert len(seq) % 8 == 0
    assert all(seq[parts["level"] + 8 * k + j] == level for k, level in enumerate(bench.LEVEL_WORDS) for j in range(8))
    assert list(seq[parts["alternate"]:parts["alternate"] + 4]) == [0, 3, 0, 3]
    assert parts["end"] - parts["prbs"] == bench.PRBS_SYMBOLS
    with pytest.raises(ValueError):
        bench.symbols(12)


def test_bench_sources_change_at_the_falling_edge_of_ck15():
    bench = _bench()
    text = bench.pwl([0, 1], 0.7).split()
    times = [float(x) for x in text[0::2]]
    middle = (times[1] + times[2]) / 2
    assert middle == pytest.approx(bench.T0 + 0.5 * bench.WORD)


def test_crossings_interpolate():
    import numpy as np

    bench = _bench()
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert list(bench.crossings(t, v, 0.5, 1)) == [0.5, 2.5]
    assert list(bench.crossings(t, v, 0.5, -1)) == [1.5]


def test_ripple_of_a_sine_is_twice_its_amplitude():
    import numpy as np

    t = np.linspace(0, 1e-9, 4001)
    i = 2e-3 + 1.5e-3 * np.sin(2 * np.pi * t / 100e-12)
    # twice the amplitude, not the amplitude; the sign does not matter here (the running mean keeps it)
    assert ripple(t, i, 0, 1e-9) == pytest.approx(3e-3, rel=1e-3)
    assert ripple(t, -i, 0, 1e-9) == pytest.approx(3e-3, rel=1e-3)


def test_running_mean_keeps_the_level_and_the_sign():
    import numpy as np

    # a square wave of 1 and 3 mA, one UI each: the mean over two UI is 2 mA; over 1.5 UI it swings between
    # (1 + 1.5) / 1.5 and (3 + 0.5) / 1.5 mA, 2/3 mA peak-to-peak
    ui = 80e-12
    t = np.linspace(0, 1.6e-9, 16001)
    i = np.where((t // ui) % 2 == 0, 1e-3, 3e-3)
    grid, mean = running_mean(t, i, 2 * ui)
    assert np.all(np.abs(mean - 2e-3) < 2e-5)
    assert np.all(running_mean(t, -i, 2 * ui)[1] < 0)
    assert ripple(t, i, 0.2e-9, 1.4e-9, width=2 * ui) < 4e-5
    assert ripple(t, i, 0.2e-9, 1.4e-9, width=1.5 * ui) == pytest.approx(2e-3 / 3, rel=0.01)


@pytest.mark.parametrize("args", [([], [], 0, 1), ([0, 1e-9], [1, 2, 3], 0, 1e-9),
                                  ([0, 1e-12, 2e-12], [1, 2, 3], 5e-9, 6e-9)])
def test_ripple_without_samples_raises(args):
    with pytest.raises(ValueError):
        ripple(*args)


def test_running_mean_longer_than_the_record_raises():
    with pytest.raises(ValueError):
        running_mean([0, 1e-10], [1, 1], 2e-10)
