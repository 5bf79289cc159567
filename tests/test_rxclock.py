import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import rxclock  # noqa: E402
from initap import spice  # noqa: E402
from initap.spice import SimError  # noqa: E402

PERIOD = 1 / 6e9


def square(high, period=PERIOD, cycles=8, edge=10e-12, step=0.25e-12):
    """A trapezoid clock, 0 to 1 V, rising through 0.5 V at k * period, high for `high` at 0.5 V."""
    t = np.arange(0, cycles * period, step)
    phase = np.mod(t, period)
    rise = np.clip(phase / edge + 0.5, 0, 1)
    fall = np.clip((high - phase) / edge + 0.5, 0, 1)
    v = np.minimum(rise, fall)
    v[phase > period - edge / 2] = np.clip((phase[phase > period - edge / 2] - period) / edge + 0.5, 0, 1)
    return t, v


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert rxclock.crossings(t, v, 0.25, +1) == pytest.approx([0.25])
    assert rxclock.crossings(t, v, 0.25, -1) == pytest.approx([2.75])


def test_duty_error_of_known_square():
    t, v = square(high=PERIOD / 2 + 3e-12)
    assert rxclock.duty_error(t, v, 0.5, PERIOD, after=0.1e-9) == pytest.approx(3e-12, abs=0.05e-12)
    t, v = square(high=PERIOD / 2 - 2e-12)
    assert rxclock.duty_error(t, v, 0.5, PERIOD, after=0.1e-9) == pytest.approx(-2e-12, abs=0.05e-12)


def test_duty_error_wrong_period_raises():
    t, v = square(high=PERIOD / 2, period=1.2 * PERIOD)
    with pytest.raises(SimError):
        rxclock.duty_error(t, v, 0.5, PERIOD)


def test_flat_waveform_raises():
    t = np.linspace(0, 1e-9, 500)
    with pytest.raises(SimError):
        rxclock.duty_error(t, np.zeros_like(t), 0.5, PERIOD)


def test_garbled_waveform_raises():
    t, v = square(high=PERIOD / 2)
    v[100] = np.nan
    with pytest.raises(SimError):
        rxclock.duty_error(t, v, 0.5, PERIOD)
    with pytest.raises(SimError):
        rxclock.crossings(t[::-1], v, 0.5, +1)
    with pytest.raises(SimError):
        rxclock.crossings(t[:10], v, 0.5, +1)


def test_half_period_skew():
    first = np.arange(5) * PERIOD
    second = first + PERIOD / 2 + 1.5e-12
    assert rxclock.half_period_skew(first, second, PERIOD) == pytest.approx(1.5e-12)
    with pytest.raises(SimError):
        rxclock.half_period_skew(first, second[:1], PERIOD)


def test_first_passing():
    offsets = np.arange(-5, 6) * 1e-12
    passed = offsets >= 2e-12
    passed[0] = True  # a pass far below the edge does not count
    assert rxclock.first_passing(offsets, passed) == pytest.approx(2e-12)
    with pytest.raises(SimError):
        rxclock.first_passing(offsets, offsets < 0)
    with pytest.raises(SimError):
        rxclock.first_passing(offsets, np.ones(offsets.size, bool))


def test_best_phase_two_streams():
    # even data changes at 15 ps, odd at 98.3 ps
    changes = np.array([15e-12, 15e-12 + PERIOD / 2])
    phase, setup_slack, hold_slack = rxclock.best_phase(changes, PERIOD, 20e-12, -5e-12)
    # between the even and the odd change, or between the odd and the next even one
    centres = [(15e-12 + 20e-12 + 15e-12 + PERIOD / 2 + 5e-12) / 2,
               (15e-12 + PERIOD / 2 + 20e-12 + 15e-12 + PERIOD + 5e-12) / 2]
    assert min(abs(phase - c) for c in centres) < 0.1e-12
    assert setup_slack == pytest.approx(hold_slack, abs=0.2e-12)
    assert setup_slack == pytest.approx((PERIOD / 2 - 15e-12) / 2, abs=0.2e-12)


def test_slack():
    changes = np.array([0.0, 100e-12, 200e-12])
    setup_slack, hold_slack = rxclock.slack([40e-12, 160e-12], changes, 10e-12, 5e-12)
    assert setup_slack == pytest.approx(30e-12)
    assert hold_slack == pytest.approx(35e-12)
    with pytest.raises(SimError):
        rxclock.slack([500e-12], changes, 10e-12, 5e-12)


def test_prbs7_period():
    bits = rxclock.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_tree_model_deserialises():
    # symbols every PERIOD from 0; stage 1 samples mid-symbol, stage 2 mid-way through 3 GHz words
    bits = rxclock.prbs7(64)
    changes = np.arange(64) * PERIOD
    ck3o = 0.5 * PERIOD + np.arange(30) * 2 * PERIOD
    ck3ob = ck3o + PERIOD
    ck15o = ck3o[0] + 40e-12 + PERIOD + np.arange(14) * 4 * PERIOD
    ck15ob = ck15o + 2 * PERIOD
    words = rxclock.tree_model(changes, bits, ck3o, ck3ob, ck15o, ck15ob)
    assert words.shape == (4, ck15o.size)
    # in time order w3, w1, w2, w0 hold four consecutive symbols; the word at ck15o[k] ends with
    # the symbol that ck3o sampled last before ck15o[k]
    for k in range(2, 12):
        last = int(np.floor(ck15o[k] / PERIOD - 0.5)) // 2 * 2
        assert [int(words[bit][k]) for bit in (3, 1, 2, 0)] == bits[last - 3:last + 1]


def test_sample_before_start_raises():
    with pytest.raises(SimError):
        rxclock.sample([1.0, 2.0], [0, 1], [0.5])
    assert list(rxclock.sample([1.0, 2.0], [0, 1], [0.5, 1.5], unknown=-1)) == [-1, 0]


@pytest.mark.parametrize("ck", [0, 1])
@pytest.mark.parametrize("d", [0, 1])
def test_demux_flop_holds_a_parked_clock_slow_and_cold(tmp_path, ck, d):
    """Issue 2, slow and cold (ss devices at 0 C, 0.665 V): with the clock parked, the flop's stored
    nodes sit at a rail. The clocked-CMOS flop without keepers left the closed latch's node to leakage
    there, and ngspice found no operating point for the clock bench."""
    (tmp_path / "header.spice").write_text(spice.header_text("ss", {"temp": 0}))
    spice.cells_netlist(["rx_dmx"], tmp_path / "cells.spice")
    deck = f"""dmx parked
.include {tmp_path / 'header.spice'}
.param mism=0
.include {tmp_path / 'cells.spice'}
Vdd vdd 0 {{vdd}}
Vck ck 0 {{{ck}*vdd}}
Vd d 0 {{{d}*vdd}}
Xf d ck q vdd 0 rx_dmx
Xl q ck ql vdd 0 rx_dmx
.control
op
echo "m = $&v(xf.m)"
echo "q = $&v(q)"
echo "vdd = $&v(vdd)"
.endc
.end
"""
    figures, log = spice.run(deck, tmp_path, "parked", required=["m", "q", "vdd"])
    assert "stepping failed" not in log
    for node in ("m", "q"):
        share = figures[node] / figures["vdd"]
        assert share < 0.05 or share > 0.95, (node, share)
    if ck == 0:
        # the master is open: m is the inverse of d
        assert (figures["m"] > figures["vdd"] / 2) == (d == 0)
