import importlib.util
import math
from dataclasses import replace

import numpy as np
import pytest

from initap import channel, spice

BENCH = spice.ROOT / "bench" / "channel.py"


def bench_module():
    spec = importlib.util.spec_from_file_location("channel_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def decibels(value):
    return 20 * np.log10(np.abs(value))


def test_lossless_ladder_delay_and_level(tmp_path):
    segments = channel.lossless(100e-12, 40)
    text = channel.clock_netlist(segments, "lossless")
    assert not [line for line in text.splitlines() if line[:1] == "R"]
    frequency, s = channel.sparameters(
        text, "lossless", ["txp", "txn", "rxp", "rxn"], [("txp", "rxp")], (101, 0, 2e9), tmp_path, "lossless"
    )
    s21 = s[("rxp", "txp")]
    band = (frequency > 5e7) & (frequency <= 2e9)
    delay = channel.group_delay(frequency[band], s21[band])
    assert delay == pytest.approx(100e-12, rel=0.02)
    assert np.max(np.abs(decibels(s21[frequency <= 1e9]))) < 0.1


def test_rc_lowpass_corner(tmp_path):
    text = ".subckt lowpass in out gnd\nR1 in out 50\nC1 out gnd 1p\n.ends lowpass\n"
    frequency, s = channel.sparameters(text, "lowpass", ["in", "out"], [("in", "out")], (2001, 0, 20e9), tmp_path, "rc")
    s21 = s[("out", "in")]
    # 50 ohm source plus the series 50 ohm, against the 50 ohm load
    expected = 1 / (2 * math.pi * (100 * 50 / 150) * 1e-12)
    corner = channel.crossing(frequency, decibels(s21) - decibels(s21[0]), -3.0103)
    assert corner == pytest.approx(expected, rel=0.02)
    assert abs(s21[0]) == pytest.approx(2 * 50 / 150, rel=1e-3)


def test_coupled_ladder_follows_distributed_lines_and_port_order(tmp_path):
    base = channel.CHANNEL[1]
    segment = replace(base, name="short", length=4e-3, cells=10, coupling_l=(0.20, 0.05), coupling_c=(0.05, 0.02))
    text = channel.data_netlist((segment,), "short")
    ports = ["tx0", "tx1", "tx2", "rx0", "rx1", "rx2"]
    drives = [("tx1", "rx1"), ("tx0", "rx1"), ("tx2", "rx1")]
    frequency, s = channel.sparameters(text, "short", ports, drives, (41, 0, 8e9), tmp_path, "short")
    reference = channel.coupled_sparameters((segment,), frequency)
    band = slice(1, None)
    assert np.max(np.abs(decibels(s[("rx1", "tx1")]) - decibels(reference[:, 4, 1]))) < 0.05
    for (sense, drive), column in (((4, 0), ("rx1", "tx0")), ((4, 2), ("rx1", "tx2"))):
        assert np.max(np.abs(decibels(s[column][band]) - decibels(reference[band, sense, drive]))) < 0.1
    # the stronger neighbour is line 0
    assert np.all(np.abs(s[("rx1", "tx0")][band]) > 2 * np.abs(s[("rx1", "tx2")][band]))


def test_distributed_three_lines_reduce_to_scikit_rf_line():
    segments = tuple(replace(s, coupling_l=(0.0, 0.0), coupling_c=(0.0, 0.0)) for s in channel.CHANNEL)
    frequency = np.linspace(1e8, 18e9, 12)
    three = channel.coupled_sparameters(segments, frequency)
    single = channel.distributed_s21(segments, frequency)
    assert np.max(np.abs(three[:, 4, 1] - single)) < 1e-6
    assert np.max(np.abs(three[:, 4, 0])) < 1e-9


def test_branch_fits_follow_the_physical_line():
    frequency = np.linspace(1e9, 18e9, 40)
    for segment in channel.CHANNEL:
        resistance, _, conductance, _ = channel.rlgc(segment, frequency)
        series, shunt = channel.ladder_rlgc(segment, frequency)
        scale = 8.686 * segment.length
        assert np.max(np.abs(series.real - resistance)) * scale / (2 * channel.Z0) < 0.1
        assert np.max(np.abs(shunt.real - conductance)) * scale * channel.Z0 / 2 < 0.05


def test_committed_netlists_are_generated():
    for path, text in ((channel.DATA_NETLIST, channel.data_netlist()), (channel.CLOCK_NETLIST, channel.clock_netlist())):
        assert path.read_text() == text
        assert path.read_text().startswith(channel.GENERATED)
    assert ".subckt channel_data tx0 tx1 tx2 rx0 rx1 rx2 gnd" in channel.DATA_NETLIST.read_text()
    assert ".subckt channel_clock txp txn rxp rxn gnd" in channel.CLOCK_NETLIST.read_text()
    for segment in channel.CHANNEL:
        assert segment.delay / segment.cells < 0.1 / 18e9 / 2


def test_garbled_or_missing_ac_data_raises(tmp_path):
    with pytest.raises(spice.SimError):
        channel.read_complex(tmp_path / "absent.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 1.0 0.0\n 1e9 nan 0.1\n 2e9 0.5\n")
    with pytest.raises(spice.SimError):
        channel.read_complex(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text(" 0.0 1.0 0.0\n 1e9 0.9 0.1\n")
    with pytest.raises(spice.SimError):
        channel.read_complex(short, 2)


def test_failed_ngspice_run_raises(tmp_path):
    text = ".subckt broken in out gnd\nX1 in out gnd missing_block\n.ends broken\n"
    with pytest.raises(spice.SimError):
        channel.sparameters(text, "broken", ["in", "out"], [("in", "out")], (11, 0, 1e9), tmp_path, "broken")


def test_inverse_response_of_a_through_is_half_the_pulse():
    bench = bench_module()
    frequency = np.arange(0, 200e9 + 1, 50e6)
    time, wave = bench.inverse_response(frequency, np.ones_like(frequency, dtype=complex), 0.5e-12)
    above = time[wave >= 0.25]
    assert wave.max() == pytest.approx(0.5, abs=0.01)
    assert above[-1] - above[0] == pytest.approx(bench.UNIT, abs=1.5e-12)
    assert above[0] == pytest.approx(bench.DELAY + bench.EDGE / 2, abs=1.5e-12)


def test_cursors_of_an_exponential_tail():
    bench = bench_module()
    step = bench.STEP
    time = np.arange(0, 3e-9, step)
    start = 500e-12
    tau = bench.UNIT / 2
    wave = np.where(time >= start, np.exp(-(time - start) / tau), 0.0)
    subeye, offset, taps, residual = bench.cursors(time, 0.5 * wave, 0.5)
    assert offset == pytest.approx(0.0, abs=step)
    assert taps[0] == pytest.approx(1.0, abs=0.01)
    assert taps[1] == pytest.approx(math.exp(-2), rel=0.02)
    assert taps[-1] == pytest.approx(0.0, abs=1e-12)
    tail = math.exp(-6) / (1 - math.exp(-2))
    assert residual == pytest.approx(tail, rel=0.05)
    assert subeye == pytest.approx(700 / 6 * (1 - 3 * tail), rel=0.01)


def test_bench_fails_on_a_missing_netlist(tmp_path, monkeypatch, capsys):
    bench = bench_module()
    monkeypatch.setattr(bench.channel, "DATA_NETLIST", tmp_path / "absent.sp")
    assert bench.main(["--dir", str(tmp_path)]) == 1
    assert "absent.sp" in capsys.readouterr().err
