#!/usr/bin/env python3
"""The transistor lane: block runs at the lane's seed, the model's inputs, the codes that the training
logic finds on the model, then PRBS-7 through pads and channel, compared at the receiver's 1.5 GHz demux
words, and the model's margins against the transistors'. With --bench model it stops after the model."""

import argparse
import json
import os
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from initap import codes, lane, prbs, spice  # noqa: E402
from initap import dvtcmeasure  # noqa: E402
from initap.model import params as modelparams, pin  # noqa: E402

CELLS = [
    "tx_mux2", "tx_mux2hr", "tx_predrv", "tx_sst", "tx_level", "tx_ckbuf",
    "rx_term", "rx_dvtc", "rx_tline", "rx_tbuf", "rx_pd", "rx_dcopy", "rx_dmx", "rx_ckrx", "rx_ckbuf",
]
SEED = 11
LINES = ["he", "me", "le", "ho", "mo", "lo"]
PERIOD = 2 * lane.UI
COMPARED = 127
CLOSED_CORNERS = ["tt"]
# block runs side by side (--jobs): five under the sign-off, whose CI machine has 8 cores
WORKERS = 5

# trapezoidal integration puts the ladder's far-end edges within 0.2 ps of a 0.1 ps run where Gear at
# the same step misses by 0.8 ps; 1.5 ps is the largest step the detector edges allow (doc: Lane, CPU)
OPTIONS = ".option method=trap rshunt=1e12 klu"
TRAN = "tran 0.5p {stop:.4e} 0 1.5p uic"

# receiver timing run: pad settings held two CK6 periods each, read in the second
TIMING_MV = [-111.0, -74.0, -37.0, 0.0, 37.0, 74.0, 111.0]
TIMING_START = 0.5e-9
TIMING_HOLD = 2 * PERIOD
TIMING_GUARD = 60e-12

# detector run: the P edge leads the N edge by each of these, one CK6 period each
FLIP_PS = np.arange(-1.5, 1.501, 0.25)
FLIP_START = 0.5e-9
# the lines' outputs stay high about 72 ps of each 167 ps at tt and ss (receiver timing run), so the
# detector gets the rest of the period to reset, as it does in the receiver
FLIP_WIDTH = 75e-12

# timing of the receive path (doc: Phase detector, Retiming; Lane bench, The lane deck).
# The converter samples the pad about 30 ps after its launch at tt (the middle of its aperture, dvtc
# bench: 18 to 42 ps after en), so the launch is placed that much ahead of a symbol's centre.
SAMPLE_AFTER_LAUNCH = {"tt": 30e-12, "ss": 40e-12, "ff": 24e-12}
# In the lane at tt each decision's d changes 138 to 198 ps after its launch on the even phase and 108
# to 183 on the odd (the H lines are the shortest since the coarse ranges were centred, and a decision
# for up waits for dn's clear; lane run at tt of the commit that renamed the demux's retiming nodes).
# ck3 at tt is 267 ps after an even launch: at 260 ps the odd demux flops miss.
D_CHANGE = {"tt": 200e-12, "ss": 230e-12, "ff": 160e-12}
CK3_AFTER_LAUNCH = {"tt": 267e-12, "ss": 260e-12, "ff": 260e-12}
CK15_AFTER_CK3 = 230e-12
# a grant carries three cells' tap-1 select buffers and the route, q and qb three cells' tap-2 selects
SELECT_LOAD = {"up": "3.4f", "dn": "3.4f", "q": "7.2f", "qb": "7.2f"}
WORD_LOAD_FINS = 2


def progress(name, start=None):
    """One line as a run starts and one as it ends, so that a user sees where the minutes go."""
    if start is None:
        sys.stdout.write(f"# run {name}: started\n")
        sys.stdout.flush()
        return (clock.time(),)
    sys.stdout.write(f"# run {name}: done in {clock.time() - start:.0f} s\n")
    sys.stdout.flush()


def run_logged(name, job, *args):
    start = progress(name)
    try:
        return job(*args)
    finally:
        progress(name, *start)


def code_sources(code_set):
    """The receiver's code ports, in its port order, as static sources from the core supply."""
    ports, sources = [], []
    for line in LINES:
        for field, width in (("t", 5), ("c", 6)):
            for index, bit in enumerate(codes.bits(code_set[field + line], width)):
                node = f"{field}{line}_{index}"
                ports.append(node)
                sources.append(f"Vcd_{node} {node} 0 {{{bit}*vdd}}")
    for field in ("w2", "w1"):
        for index, bit in enumerate(codes.bits(code_set[field])):
            node = f"{field}_{index}"
            ports.append(node)
            sources.append(f"Vcd_{node} {node} 0 {{{bit}*vdd}}")
    return ports, sources


def word_nodes():
    return [f"w{k}{line}" for line in LINES for k in range(4)]


def rx_lines(pad, wckp, wckn, ck3, ck15, code_set, vdd_node="vdd_r", vddq_node="vddq_r", word_load=False):
    """The receiver instance, its code sources and, in the lane, the logic's input on every word."""
    ports, sources = code_sources(code_set)
    words = word_nodes()
    # taps 3 and 4 off: mode bit and codes w3, w4 at 0 (the specification's two-tap receiver)
    taps34 = [f"w{tap}_{k}" for tap in (3, 4) for k in range(3)] + ["taps34"]
    instance = " ".join(["xrx", pad, wckp, wckn, ck3, ck15] + ports + words + [vdd_node, vddq_node, "0"] + taps34 + ["rx"])
    lines = [instance] + sources + [f"Vcd_{node} {node} 0 0" for node in taps34]
    if word_load:
        for node in words:
            for polarity, rail in (("p", vdd_node), ("n", "0")):
                lines.append(f"Nld{polarity}_{node} ld_{node} {node} {rail} {rail} {polarity}mos_rvt l=20n "
                             f"nfin={WORD_LOAD_FINS} asej={{{WORD_LOAD_FINS}*1.458e-15}} adej={{{WORD_LOAD_FINS}*1.458e-15}} "
                             f"psej={{{WORD_LOAD_FINS}*1.08e-7}} pdej={{{WORD_LOAD_FINS}*1.08e-7}}")
    return lines


def rx_supply_lines(vdd):
    # the run starts from uic: the latches' metastable operating point stalls the solver
    lines = lane.supply_lines("vdd_r", "vdd_r", {}) + lane.supply_lines("vddq_r", "vddq_r", {})
    return lines + [f".ic v(vdd_r)={vdd} v(vddq_r)={vdd} v(vdd_r_esr)=0 v(vddq_r_esr)=0 v(xrx.vref)={vdd / 2}"]


def clock_lines(delay, vdd, stop, vddq_node="vddq_r", ladder=True):
    """Forwarded clock: differential 6 GHz from the bench through the two ladder copies.

    Without the ladder (the timing run, where the phase does not matter) the bench drives the pins."""
    half = PERIOD / 2
    edge = lane.EDGE if ladder else 30e-12
    wave_p = f"PULSE(0 {vdd} {delay:.4e} {edge:.3e} {edge:.3e} {half - edge:.4e} {PERIOD:.5e})"
    wave_n = f"PULSE({vdd} 0 {delay:.4e} {edge:.3e} {edge:.3e} {half - edge:.4e} {PERIOD:.5e})"
    if ladder:
        lines = lane.source_lines("wckp", "wck_txp", wave_p, stop=stop)
        lines += lane.source_lines("wckn", "wck_txn", wave_n, stop=stop)
        lines += ["xwck wck_txp wck_txn wckp wckn 0 channel_clock"]
    else:
        lines = lane.source_lines("wckp", "wckp", wave_p, stop=stop)
        lines += lane.source_lines("wckn", "wckn", wave_n, stop=stop)
    lines += lane.termination_lines("wckp", "wckp", vddq_node) + lane.termination_lines("wckn", "wckn", vddq_node)
    return lines


def demux_clock_lines(first_ck3, vdd, stop):
    """ck3 and ck15 from the bench through 50 ohm with real edges; ck3 rises at FIRST_CK3."""
    lines = []
    for name, period, first in (("ck3", 2 * PERIOD, first_ck3), ("ck15", 4 * PERIOD, first_ck3 + CK15_AFTER_CK3)):
        lines += lane.source_lines(name, name, clock_wave(first, period, vdd), stop=stop)
    return lines


def clock_wave(first, period, vdd):
    """A bench clock of PERIOD whose rising edge crosses half supply at FIRST (and a period apart)."""
    start = first - lane.EDGE / 2
    while start - period > 0:
        start -= period
    return (f"PULSE(0 {vdd} {start:.5e} {lane.EDGE:.3e} {lane.EDGE:.3e} "
            f"{period / 2 - lane.EDGE:.5e} {period:.5e})")


def deck_head(ctx, title, includes=("rx.sp",)):
    """The lane's seed (or the context's own, as the trim bench gives it) comes first: ngspice keeps the
    first .option seed it reads."""
    lines = [title, f".option seed={ctx.get('seed', SEED)}", f".include {ctx['header']}", f".include {ctx['netlist']}"]
    lines += [f".include {ROOT / 'spice' / name}" for name in includes]
    return lines + [".param mism=1", OPTIONS]


def zero_codes():
    code_set = {"w1": 0, "w2": 0}
    for line in LINES:
        code_set["c" + line] = codes.COARSE_MID
        code_set["t" + line] = codes.TRIM_MID
    return code_set


# ---------------------------------------------------------------- receiver timing run at the seed

def timing_deck(ctx, code_set=None, pad_mv=TIMING_MV):
    """The receiver at the lane's seed, codes at their middles (or CODE_SET) and taps off, with the pad
    held at each of PAD_MV (from the termination's midpoint) for two CK6 periods."""
    vdd = ctx["vdd"]
    volts = np.array(pad_mv) / 1e3
    # thevenin of the termination is vddq/2 behind 50 ohm, so a 50 ohm source at vddq/2 + 2v puts
    # about v on the pad; the run reads the pad itself
    source = vdd / 2 + 2 * np.concatenate([[volts[0]], volts])
    wave = lane.pwl(source, TIMING_HOLD, TIMING_START - TIMING_HOLD)
    stop = TIMING_START + TIMING_HOLD * len(volts) + 0.3e-9
    lines = deck_head(ctx, "receiver timing at the lane's seed")
    lines += rx_lines("pad", "wckp", "wckn", "ck3", "ck15", code_set or zero_codes())
    lines += rx_supply_lines(vdd)
    lines += lane.source_lines("pad", "pad", wave, stop=stop)
    lines += clock_lines(0.0, vdd, stop, ladder=False)
    lines += ["Vck3 ck3 0 0", "Vck15 ck15 0 0"]
    probes = ["v(pad)", "v(xrx.vref)", "v(xrx.en_e)", "v(xrx.en_o)"]
    probes += [f"v(xrx.p{line})" for line in LINES] + [f"v(xrx.n{line})" for line in LINES]
    lines += [".control", f"save {' '.join(probes)}", TRAN.format(stop=stop),
              f"wrdata timing.dat {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def first_after(edges, start, within):
    later = edges[(edges > start) & (edges < start + within)]
    if later.size == 0:
        raise lane.LaneError("an edge is missing after a launch")
    return later[0]


def converted_edge(edges, launch):
    """The edge that a launch's conversion puts on a detector input. It arrives 140 to 170 ps after the
    launch at tt and about 206 ps at ss, so the previous conversion's edge can follow a launch by 40 ps;
    a conversion's own edge is looked for from half a period to one and a half periods after it."""
    return first_after(edges, launch + PERIOD / 2, PERIOD)


def run_timing(ctx, code_set=None, pad_mv=TIMING_MV, name="timing"):
    """Each line pair's arrival difference t(N) - t(P) at its detector against the pad, in ps and mV."""
    text, probes = timing_deck(ctx, code_set, pad_mv)
    spice.run(text, ctx["dir"] / name, "timing")
    time, waves = spice.read_wrdata(ctx["dir"] / name / "timing.dat", len(probes))
    half = ctx["vdd"] / 2
    pad = waves[0] - waves[1]
    result = {line: {"mv": [], "ps": []} for line in LINES}
    for line in LINES:
        en = waves[2] if line.endswith("e") else waves[3]
        launches = lane.crossings(time, en, half, rising=True)
        p_edges = lane.crossings(time, column(probes, waves, f"v(xrx.p{line})"), half, rising=True)
        n_edges = lane.crossings(time, column(probes, waves, f"v(xrx.n{line})"), half, rising=True)
        for step in range(len(pad_mv)):
            # a launch that neither the pad's step before it nor the one after it disturbs
            left = TIMING_START + step * TIMING_HOLD
            inside = launches[(launches > left + TIMING_GUARD) & (launches < left + TIMING_HOLD - TIMING_GUARD)]
            if inside.size == 0:
                raise lane.LaneError(f"line {line}: no launch inside step {step}")
            launch = inside[np.argmin(np.abs(inside - left - TIMING_HOLD / 2))]
            skew = converted_edge(n_edges, launch) - converted_edge(p_edges, launch)
            result[line]["mv"].append(float(np.interp(launch, time, pad)) * 1e3)
            result[line]["ps"].append(skew * 1e12)
    return result


# ---------------------------------------------------------------- detector offsets at the seed

def chain(tag, edges, out, vdd):
    """A bench edge source through 50 ohm and two inverters, as a line's output stage delivers it."""
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        points += [(rise - lane.EDGE / 2, 0.0), (rise + lane.EDGE / 2, vdd),
                   (fall - lane.EDGE / 2, vdd), (fall + lane.EDGE / 2, 0.0)]
    wave = "PWL(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in points) + ")"
    lines = [f"V{tag} src_{tag} 0 {wave}", f"R{tag} src_{tag} in_{tag} 50"]
    for stage, node_in, node_out, fins in ((1, f"in_{tag}", f"mid_{tag}", 2), (2, f"mid_{tag}", out, 4)):
        for polarity, rail in (("p", "vdd"), ("n", "0")):
            lines.append(f"Nch{stage}{polarity}_{tag} {node_out} {node_in} {rail} {rail} {polarity}mos_lvt l=20n "
                         f"nfin={fins} asej={{{fins}*1.458e-15}} adej={{{fins}*1.458e-15}} "
                         f"psej={{{fins}*1.08e-7}} pdej={{{fins}*1.08e-7}}")
    return lines


def flip_deck(ctx):
    """The six detectors first, in the receiver's order, so that they draw the lane's mismatch; each
    sees its P edge lead its N edge by each of FLIP_PS in turn."""
    vdd = ctx["vdd"]
    lines = deck_head(ctx, "detector offsets at the lane's seed", includes=())
    for line in LINES:
        lines.append(f"xpd{line} a_{line} b_{line} up_{line} dn_{line} q_{line} qb_{line} d_{line} vdd 0 rx_pd")
    lines += ["Vdd vdd 0 {vdd}"]
    width = FLIP_WIDTH
    for line in LINES:
        starts = FLIP_START + np.arange(len(FLIP_PS)) * PERIOD
        lines += chain(f"a{line}", [(s, s + width) for s in starts], f"a_{line}", vdd)
        lines += chain(f"b{line}", [(s + dt * 1e-12, s + width) for s, dt in zip(starts, FLIP_PS)], f"b_{line}", vdd)
        for port in ("up", "dn", "q", "qb"):
            lines.append(f"Cld_{port}_{line} {port}_{line} 0 {SELECT_LOAD[port]}")
    stop = FLIP_START + len(FLIP_PS) * PERIOD
    probes = []
    for line in LINES:
        probes += [f"v(a_{line})", f"v(b_{line})", f"v(up_{line})", f"v(dn_{line})"]
    lines += [".control", f"save {' '.join(probes)}", f"tran 0.5p {stop:.4e} 0 1p",
              f"wrdata flip.dat {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


FLIP_READ = 100e-12     # a decision is read this long after the later edge, from the latched grants


def run_flips(ctx):
    """Each detector's flip point: the lead of P over N (ps) at which its decision turns from dn to up.
    The grants are latched, so each cycle's decision is the higher grant FLIP_READ after its later edge."""
    text, probes = flip_deck(ctx)
    spice.run(text, ctx["dir"] / "flip", "flip")
    time, waves = spice.read_wrdata(ctx["dir"] / "flip" / "flip.dat", len(probes))
    half = ctx["vdd"] / 2
    flips = {}
    for index, line in enumerate(LINES):
        a, b, up, dn = waves[4 * index:4 * index + 4]
        a_rise = lane.crossings(time, a, half, rising=True)
        b_rise = lane.crossings(time, b, half, rising=True)
        leads, decided = [], []
        for cycle in range(len(FLIP_PS)):
            left = FLIP_START + cycle * PERIOD - PERIOD / 4
            ta = first_after(a_rise, left, PERIOD / 2)
            tb = first_after(b_rise, left, PERIOD / 2)
            at = min(np.searchsorted(time, max(ta, tb) + FLIP_READ), len(time) - 1)
            high, low = max(up[at], dn[at]), min(up[at], dn[at])
            if high < 0.7 * ctx["vdd"] or low > 0.3 * ctx["vdd"]:
                raise lane.LaneError(f"detector {line} made no decision at a lead of {FLIP_PS[cycle]:.2f} ps")
            decided.append(int(up[at] > dn[at]))
            leads.append((tb - ta) * 1e12)
        flips[line] = codes.flip_point(leads, decided)
    return flips


def column(probes, waves, name):
    return waves[probes.index(name)]


# ---------------------------------------------------------------- transmitter, channel and clock

# the three bench clocks rise together at T0 and the 1.5 GHz stage takes word n at T0 + n WORD; its
# first symbol reaches the pad one latency later (doc: Transmitter, serialisation)
T0 = 0.5e-9
WORD = 8 * lane.UI
TX_LATENCY = {"tt": 362e-12, "ss": 399e-12, "ff": 338e-12}
PAD_SYMBOLS = 48


def tx_source_lines(levels, vdd, stop):
    """Bench data (changing at the falling edges of ck15) and the three clocks for the transmitter."""
    if len(levels) % 8:
        raise lane.LaneError("the transmitter takes whole words of eight symbols")
    msb, lsb = prbs.level_to_planes(levels)
    lines = []
    for plane, bits in (("dm", msb), ("dl", lsb)):
        for k in range(8):
            wave = lane.pwl(bits[k::8], WORD, T0 - WORD / 2, low=0.0, high=vdd)
            lines += lane.source_lines(f"{plane}_{k}", f"{plane}_{k}", wave, stop=stop)
    for name, period in (("ck6", WORD / 4), ("tck3", WORD / 2), ("tck15", WORD)):
        lines += lane.source_lines(name, name, clock_wave(T0, period, vdd), stop=stop)
    return lines


def tx_instance(pad, vdd_node, vddq_node):
    ports = [f"dm_{k}" for k in range(8)] + [f"dl_{k}" for k in range(8)]
    return [f"xtx {' '.join(ports)} ck6 tck3 tck15 {pad} {vdd_node} {vddq_node} 0 tx"]


def coupled_neighbours(count):
    """The levels of the two neighbours on the coupled lines, as neighbour_lines sends them."""
    return [lane.neighbour_levels(100 + index, count + 40)[:count] for index in range(2)]


def neighbour_lines(count_symbols, corner, stop, switching=True, align=0.0):
    """Seven neighbours at each end: the two nearest drive the coupled lines. Their edges leave the
    transmit end ALIGN after the nominal latency, where the pad run found the victim's own edges, so
    that the byte switches together as one clock launches it."""
    lines = []
    start = T0 + TX_LATENCY[corner] - lane.UI / 2 + align
    for index in range(7):
        levels = lane.neighbour_levels(100 + index, count_symbols) if switching else np.full(count_symbols, 1)
        name = f"nt{index}"
        levelling = lane.LEVELLING_MA[corner]
        if index < 2:
            lines += lane.sst_model_lines(name, f"agt{index}", "vddq_t", levels, start, stop=stop,
                                          levelling_ma=levelling)
        else:
            pad = f"pad_{name}"
            lines += lane.sst_model_lines(name, pad, "vddq_t", levels, start, stop=stop, levelling_ma=levelling)
            lines += [f"Rld_{name} {pad} far_{name} 50", f"Vfar_{name} far_{name} 0 {{vdd/2}}"]
    for index in range(7):
        name = f"nr{index}"
        if index < 2:
            lines += lane.termination_lines(name, f"agr{index}", "vddq_r")
        else:
            levels = lane.neighbour_levels(200 + index, count_symbols) if switching else np.full(count_symbols, 1)
            wave = lane.pwl(levels / 3.0, lane.UI, start + 0.5e-9)
            lines += [lane.level_source(f"lvl_{name}", f"rm_{name}", wave, stop), f"Brm_{name} src_{name} 0 V=v(rm_{name})*v(vddq_t)",
                      f"Rrm_{name} src_{name} pad_{name} 50"]
            lines += lane.termination_lines(name, f"pad_{name}", "vddq_r")
    lines += ["xch agt0 pad_tx agt1 agr0 pad agr1 0 channel_data"]
    return lines


def supply_all_lines(vdd):
    lines = lane.supply_lines("vdd_r", "vdd_r", {"vdd_rx": "vdd_rx"})
    lines += lane.supply_lines("vddq_r", "vddq_r", {"vddq_rx": "vddq_rx"})
    lines += lane.supply_lines("vdd_t", "vdd_t", {"vdd_tx": "vdd_tx"})
    lines += lane.supply_lines("vddq_t", "vddq_t", {"vddq_tx": "vddq_tx"})
    nodes = ["vdd_r", "vddq_r", "vdd_t", "vddq_t", "vdd_rx", "vddq_rx", "vdd_tx", "vddq_tx"]
    ic = " ".join(f"v({node})={vdd}" for node in nodes)
    ic += " " + " ".join(f"v({node}_esr)=0" for node in ["vdd_r", "vddq_r", "vdd_t", "vddq_t"])
    return lines + [f".ic {ic}"]


def pad_deck(ctx, levels):
    """Transmitter, channel and the receiver's termination: the pad waveform for cursors and phase."""
    vdd = ctx["vdd"]
    stop = T0 + len(levels) / 8 * WORD + TX_LATENCY[ctx["corner"]] + 1.0e-9
    lines = deck_head(ctx, "pad waveform", includes=("tx.sp",))
    lines.insert(5, f".include {ROOT / 'bench' / 'channel_data.sp'}")
    lines += ["xterm pad vref vddq_rx 0 rx_term"]
    lines += tx_instance("pad_tx", "vdd_tx", "vddq_tx")
    lines += supply_all_lines(vdd)
    lines += [f".ic v(vref)={vdd / 2}"]
    lines += tx_source_lines(levels, vdd, stop)
    lines += neighbour_lines(len(levels) + 40, ctx["corner"], stop, switching=False)
    probes = ["v(pad)", "v(vref)", "v(pad_tx)"]
    lines += [".control", f"save {' '.join(probes)}", TRAN.format(stop=stop),
              f"wrdata pad.dat {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def run_pad(ctx, levels):
    """Cursors (mV a level step) and the mid level at the pad, at the sampling instant that opens the
    ISI-limited eye most, from the transistor transmitter through the ladder."""
    text, probes = pad_deck(ctx, levels)
    spice.run(text, ctx["dir"] / "pad", "pad")
    time, waves = spice.read_wrdata(ctx["dir"] / "pad" / "pad.dat", len(probes))
    pad, vref = waves[0], waves[1]
    differential = pad - vref
    best = None
    first = 4
    base = T0 + TX_LATENCY[ctx["corner"]]
    for delay in np.arange(0.2e-9, 0.9e-9, 2e-12):
        instants = base + delay + (np.arange(len(levels)) + 0.5) * lane.UI
        if instants[-1] > time[-1]:
            continue
        samples = np.interp(instants, time, differential)
        values, mid, residual = codes.fit_cursors(levels[first:], samples[first:], before=1, after=6)
        eye = values[0] - 3 * sum(abs(v) for k, v in values.items() if k not in (0, 1, 2))
        if best is None or eye > best[0]:
            best = (eye, delay, values, mid, residual)
    if best is None:
        raise lane.LaneError("no sampling instant fits the pad run")
    eye, delay, values, mid, residual = best
    table = pulse_table(time, differential, base + delay, levels, first)
    align = edge_alignment(time, waves[2], levels, T0 + TX_LATENCY[ctx["corner"]] - lane.UI / 2)
    return {"delay": delay, "cursors": values, "mid": mid, "residual": residual, "eye": eye, "align": align,
            **table}


def edge_alignment(time, pad_tx, levels, start):
    """Shift of the transmitter's pad edges against bench edges that start at START: the shift whose
    straight-edged level wave, scaled by least squares, fits the transmit pad best."""
    window = (time > start + 2 * lane.UI) & (time < start + (len(levels) - 2) * lane.UI)
    best = None
    for shift in np.arange(-40e-12, 80.01e-12, 0.5e-12):
        steps = start + shift + np.arange(1, len(levels)) * lane.UI
        index = np.searchsorted(steps, time[window])
        ideal = np.asarray(levels, dtype=float)[index]
        matrix = np.vstack([np.ones(ideal.size), ideal]).T
        solution, *_ = np.linalg.lstsq(matrix, pad_tx[window], rcond=None)
        error = float(np.sum((matrix @ solution - pad_tx[window]) ** 2))
        if best is None or error < best[0]:
            best = (error, shift)
    if best[1] in (-40e-12, 80e-12):
        raise lane.LaneError("the transmitter's edges lie outside the alignment search")
    return float(best[1])


# ---------------------------------------------------------------- pulse responses for the model

# sampling offsets of the model's tables about the symbol centre, past half a UI each side so that the
# converter's aperture and the eye's width fit inside
MODEL_PHASES = np.linspace(-0.6, 0.6, 25) * lane.UI
VICTIM_CURSORS = (-1, 6)
NEIGHBOUR_CURSORS = (-2, 6)


def pulse_table(time, differential, centre0_less_half, levels, first):
    """The victim's cursors at each of MODEL_PHASES about the symbol centre, and each level's settled
    error against the straight line, at the centre."""
    rows, mids = [], []
    for phase in MODEL_PHASES:
        instants = centre0_less_half + (np.arange(len(levels)) + 0.5) * lane.UI + phase
        samples = np.interp(instants, time, differential)
        mid, (cursors,), fitted, residual = codes.fit_sources(samples[first:], [levels[first:]], [VICTIM_CURSORS])
        rows.append(list(cursors.values()))
        mids.append(mid)
        if abs(phase) < 1e-15:
            current = np.asarray(levels[first:])[fitted]
            error = [float(np.mean(residual[current == k])) if np.any(current == k) else 0.0 for k in range(4)]
    return {"table_mid": mids[len(mids) // 2], "table": rows, "level_error": error}


def crosstalk_deck(ctx, levels, align):
    """The victim as a bench driver model sending the lane's symbols, the neighbours as in the lane: the
    coupled cursors of the two nearest and the supply term of the byte's switching."""
    vdd = ctx["vdd"]
    corner = ctx["corner"]
    stop = T0 + TX_LATENCY[corner] + len(levels) * lane.UI + 1.0e-9
    lines = deck_head(ctx, "crosstalk and supply", includes=())
    lines.insert(5, f".include {ROOT / 'bench' / 'channel_data.sp'}")
    lines += ["xterm pad vref vddq_rx 0 rx_term"]
    lines += lane.sst_model_lines("victim", "pad_tx", "vddq_tx", levels,
                                  T0 + TX_LATENCY[corner] - lane.UI / 2 + align, stop=stop,
                                  levelling_ma=lane.LEVELLING_MA[corner])
    lines += supply_all_lines(vdd)
    lines += [f".ic v(vref)={vdd / 2}"]
    lines += neighbour_lines(len(levels) + 40, corner, stop, switching=True, align=align)
    probes = ["v(pad)", "v(vref)", "v(vddq_t)", "v(vddq_r)"]
    lines += [".control", f"save {' '.join(probes)}", TRAN.format(stop=stop),
              f"wrdata crosstalk.dat {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def run_crosstalk(ctx, levels, align):
    text, probes = crosstalk_deck(ctx, levels, align)
    spice.run(text, ctx["dir"] / "crosstalk", "crosstalk")
    time, waves = spice.read_wrdata(ctx["dir"] / "crosstalk" / "crosstalk.dat", len(probes))
    return {"time": time, "waves": waves}


def crosstalk_table(ctx, run, levels, delay):
    """Each coupled neighbour's cursors at MODEL_PHASES (a joint fit with the victim's model driver) and
    the peak-to-peak supply term at the pad over the sequence."""
    time, (pad, vref, vddq_t, vddq_r) = run["time"], run["waves"]
    differential = pad - vref
    neighbours = coupled_neighbours(len(levels))
    base = T0 + TX_LATENCY[ctx["corner"]] + delay
    tables = [[], []]
    for phase in MODEL_PHASES:
        instants = base + (np.arange(len(levels)) + 0.5) * lane.UI + phase
        samples = np.interp(instants, time, differential)
        _, cursors, _, _ = codes.fit_sources(samples, [levels] + neighbours, [VICTIM_CURSORS] + [NEIGHBOUR_CURSORS] * 2)
        for index in range(2):
            tables[index].append(list(cursors[1 + index].values()))
    inside = (time >= base) & (time <= base + len(levels) * lane.UI)
    receive = 0.25 * (vddq_r[inside] - vddq_r[inside].mean()) - (vref[inside] - vref[inside].mean())
    supply = 0.5 * float(np.ptp(vddq_t[inside])) + float(np.ptp(receive))
    return tables, supply


def run_converter(ctx):
    """Gain, aperture and .noise of the converter at this corner (the converter bench's decks)."""
    import importlib.util

    spec = importlib.util.spec_from_file_location("dvtc_bench", ROOT / "bench" / "dvtc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    context = dict(ctx)
    context["dir"] = ctx["dir"] / "converter"
    context["dir"].mkdir(parents=True, exist_ok=True)
    return module.model_inputs(context)


# noise of the lines, buffers and detectors is not simulated (signoff/pending, receiver_noise): the
# model takes their budget shares, 25 + 15 + 15 fs in power, at each corner's converter gain. The
# sampling jitter is the clock receiver's small-signal estimate (0.11 to 0.14 ps) with room for the
# buffers and the forwarded clock's uncorrelated part.
REST_NOISE_S = float(np.sqrt(25e-15 ** 2 + 15e-15 ** 2 + 15e-15 ** 2))
JITTER_ASSUMED_S = 0.3e-12


def clock_deck(ctx):
    vdd = ctx["vdd"]
    lines = [
        "clock path", f".include {ctx['header']}", f".include {ctx['netlist']}",
        f".include {ROOT / 'bench' / 'channel_clock.sp'}", ".param mism=0", OPTIONS,
        "xckrx wckp wckn ck ckb vdd_r 0 rx_ckrx",
        "xckbuf ck ckb 0 0 en_e en_o ck3o ck3ob ck15o ck15ob vdd_r 0 rx_ckbuf",
        "Cld_e en_e 0 6f", "Cld_o en_o 0 6f",
    ]
    lines += lane.supply_lines("vdd_r", "vdd_r", {}) + lane.supply_lines("vddq_r", "vddq_r", {})
    lines += [f".ic v(vdd_r)={vdd} v(vddq_r)={vdd} v(vdd_r_esr)=0 v(vddq_r_esr)=0"]
    lines += clock_lines(0.0, vdd, 4e-9)
    probes = ["v(en_e)", "v(en_o)"]
    lines += [".control", f"save {' '.join(probes)}", TRAN.format(stop=4e-9), f"wrdata clock.dat {' '.join(probes)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def run_clock(ctx):
    """Phase of the even launch pulse (mod one CK6 period) for a bench clock at phase 0."""
    text, probes = clock_deck(ctx)
    spice.run(text, ctx["dir"] / "clock", "clock")
    time, waves = spice.read_wrdata(ctx["dir"] / "clock" / "clock.dat", len(probes))
    rises = lane.crossings(time, waves[0], ctx["vdd"] / 2, rising=True)
    rises = rises[rises > 2e-9]
    if rises.size < 4:
        raise lane.LaneError("the clock path gave too few launch edges")
    periods = np.diff(rises)
    if np.max(np.abs(periods - PERIOD)) > 2e-12:
        raise lane.LaneError("the launch pulse is not periodic at 6 GHz")
    return float(np.mod(rises[-1], PERIOD))


# ---------------------------------------------------------------- steps of the line and buffer

def load_tap_bench():
    import importlib.util

    spec = importlib.util.spec_from_file_location("tap_bench", ROOT / "bench" / "tap.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_steps(ctx, jobs=2):
    """Coarse, trim and full-swing tap steps of a line and its buffer at this corner, in ps (block runs,
    nominal devices)."""
    tap = load_tap_bench()
    context = dict(ctx)
    context["dir"] = ctx["dir"] / "steps"
    context["dir"].mkdir(parents=True, exist_ok=True)
    return tap.lane_steps(context, jobs)


# ---------------------------------------------------------------- the model's inputs

def model_params(ctx, results, levels):
    """The model's inputs at this corner and the lane's seed, from the block runs (initap/model/params.py)."""
    pad_info, timing, flips, steps = results["pad"], results["timing"], results["flip"], results["steps"]
    converter = results["converter"]
    tables, supply = crosstalk_table(ctx, results["crosstalk"], levels, pad_info["delay"])
    noise = float(np.hypot(converter["noise_v"], REST_NOISE_S / converter["gain_s_per_v"]))
    lines, missing = None, None
    if isinstance(timing, str) or isinstance(flips, str):
        missing = "; ".join(item for item in (timing, flips) if isinstance(item, str))
    else:
        lines = {}
        for line in LINES:
            lines[line] = {"pad_v": [v / 1e3 for v in timing[line]["mv"]],
                           "skew_s": [v * 1e-12 for v in timing[line]["ps"]],
                           "flip_s": flips[line] * 1e-12, "measured": True}
        # no monitor line is built (signoff/pending, monitor_lines): each phase's M line stands in
        lines["mone"] = dict(lines["me"], measured=False)
        lines["mono"] = dict(lines["mo"], measured=False)
    phases = MODEL_PHASES.tolist()
    data = {
        "corner": ctx["corner"], "seed": SEED, "ui_s": lane.UI,
        "generated_by": "bench/lane.py --bench model (make model-inputs writes tests/cases/model_CORNER.json)",
        "pulse": {"mid_v": pad_info["table_mid"], "level_error_v": pad_info["level_error"], "first": VICTIM_CURSORS[0],
                  "phase_s": phases, "cursors_v": pad_info["table"]},
        "crosstalk": [{"name": name, "first": NEIGHBOUR_CURSORS[0], "phase_s": phases, "cursors_v": table}
                      for name, table in zip(("lower", "upper"), tables)],
        "supply_term_v": supply,
        "converter": converter,
        "noise_v": noise,
        "jitter_s": JITTER_ASSUMED_S,
        "lines": lines,
        "lines_missing": missing,
        "steps": {"trim_s": steps["trim_lsb_ps"] * 1e-12, "coarse_s": steps["coarse_lsb_ps"] * 1e-12,
                  "tap1_swing_s": steps["tap1_swing_lsb_ps"] * 1e-12, "tap2_swing_s": steps["tap2_swing_lsb_ps"] * 1e-12,
                  **{f"{name}_table_s": [value * 1e-12 for value in steps[f"{name}_table_ps"]]
                     for name in ("trim", "coarse", "tap1", "tap2")}},
        "sources": {
            "pulse": f"pad run: transistor transmitter, ladder and termination, {PAD_SYMBOLS} PRBS-7 symbols, "
                     "cursors fitted at each phase",
            "crosstalk": "crosstalk run: the victim as a bench driver model, the lane's neighbours; joint fit",
            "supply_term_v": "crosstalk run: half the transmit VDDQ bounce and the receive end's share at the pad",
            "converter": "converter bench decks: transfer (gain at 0 V), aperture, .noise",
            "noise_v": "converter .noise in power with the budget shares of lines, buffers, detectors and "
                       "clock (25, 15 and 15 fs, not simulated) at the converter's gain",
            "jitter_s": "assumed: clock receiver small-signal estimate 0.11 to 0.14 ps with room for the "
                        "buffers and the forwarded clock",
            "lines": "receiver timing run at the seed (transistors) and the detector flip run; monitor "
                     "lines are the M lines of their phase (not built)",
            "steps": "tap bench cells at every code, nominal devices, each code on an edge after a reset",
        },
    }
    return modelparams.validate(data), data


def model_figures(params, codes_found=None, plot=None):
    """The statistical eye, and how far each tap's full code reaches against the cursor it cancels at
    the receiver's phase (3 h1 at the pad for tap 1, a full swing of the previous level)."""
    from initap.model import eye

    figures = eye.figures(params, codes_found)
    steps = params["steps"]
    figures["code_step_back_ps"] = max(0.0, -float(min(np.min(np.diff(steps["trim_table_s"])),
                                                       np.min(np.diff(steps["coarse_table_s"]))))) * 1e12
    if params["lines"] is None:
        return figures
    gain = eye.line_gain(params)
    cursors = pin.sampled_cursors(params, params["pulse"], 0.0)
    for tap in (1, 2):
        reach = params["steps"][f"tap{tap}_table_s"][codes.TAP_MAX] / gain
        cursor = cursors[tap - params["pulse"]["first"]]
        figures[f"tap{tap}_reach_mv"] = reach * 1e3
        figures[f"tap{tap}_cover"] = reach / (3 * cursor) if cursor > 0 else float("inf")
    if plot is not None:
        eye.plot_bathtub(params, plot)
    return figures


# ---------------------------------------------------------------- codes from the logic

TRAIN_LATENCY = 23
TRAIN_SEED = 1


def train_codes(ctx, params_path):
    """The codes that the training logic finds in Verilator on the model at this corner and seed."""
    import subprocess

    out = ctx["dir"] / "codes_logic.json"
    command = [sys.executable, str(ROOT / "bench" / "logic.py"), "--train", str(params_path),
               "--latency", str(TRAIN_LATENCY), "--seed", str(TRAIN_SEED), "--order", "2", "--out", str(out)]
    start = progress("training")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(ctx["dir"] / "training")})
    progress("training", *start)
    (ctx["dir"] / "training.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not out.is_file():
        raise lane.LaneError(f"training on the model failed (exit {done.returncode}): "
                             f"{(done.stderr or done.stdout).strip().splitlines()[-1:]}")
    found = json.loads(out.read_text())
    code_set = {"w1": found["w1"], "w2": found["w2"]}
    for line in LINES:
        code_set["t" + line] = found["t" + line]
        code_set["c" + line] = found["c" + line]
    for phase in "eo":
        code_set[f"tmon{phase}"] = found[f"tmon{phase}"]
        code_set[f"cmon{phase}"] = found[f"cmon{phase}"]
    return code_set


# ---------------------------------------------------------------- the lane

def symbol_centre(ctx, pad_info):
    """Time at which the centre of symbol 0 reaches the receiver's pad."""
    return T0 + TX_LATENCY[ctx["corner"]] + pad_info["delay"] + 0.5 * lane.UI


def lane_deck(ctx, levels, code_set, clock_delay, first_ck3, align):
    """The whole transistor lane: receiver first, then transmitter, channel, neighbours and supplies."""
    vdd = ctx["vdd"]
    stop = T0 + TX_LATENCY[ctx["corner"]] + 0.6e-9 + len(levels) * lane.UI + D_CHANGE[ctx["corner"]] + 0.9e-9
    lines = deck_head(ctx, "lane", includes=("rx.sp", "tx.sp"))
    lines.insert(6, f".include {ROOT / 'bench' / 'channel_data.sp'}")
    lines.insert(7, f".include {ROOT / 'bench' / 'channel_clock.sp'}")
    lines += rx_lines("pad", "wckp", "wckn", "ck3", "ck15", code_set, "vdd_rx", "vddq_rx", word_load=True)
    lines += tx_instance("pad_tx", "vdd_tx", "vddq_tx")
    lines += supply_all_lines(vdd)
    lines += [f".ic v(xrx.vref)={vdd / 2}"]
    lines += tx_source_lines(levels, vdd, stop)
    lines += neighbour_lines(len(levels) + 40, ctx["corner"], stop, switching=True, align=align)
    lines += clock_lines(clock_delay, vdd, stop)
    lines += demux_clock_lines(first_ck3, vdd, stop)
    probes = ["v(pad)", "v(xrx.vref)", "v(pad_tx)", "v(xrx.en_e)", "v(xrx.en_o)"]
    probes += ["v(xrx.ck3o)", "v(xrx.ck3ob)", "v(xrx.ck15o)", "v(xrx.ck15ob)"]
    probes += [f"v(xrx.p{line})" for line in LINES] + [f"v(xrx.n{line})" for line in LINES]
    probes += [f"v(xrx.up{line})" for line in LINES] + [f"v(xrx.dn{line})" for line in LINES]
    probes += [f"v(xrx.d{line})" for line in LINES]
    probes += [f"v({node})" for node in word_nodes()]
    supplies = ["vdd_rx", "vddq_rx", "vdd_tx", "vddq_tx"]
    probes += [f"i(vam_{name})" for name in supplies]
    probes += ["v(vdd_r)", "v(vddq_r)", "v(vdd_t)", "v(vddq_t)"]
    lines += [".control", f"save {' '.join(probes)}", TRAN.format(stop=stop),
              f"wrdata lane.dat {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def launch_symbols(ctx, probes, time, waves, centre0, phase, count, settled=0):
    """A phase's launches and the symbol that each converts: the one whose centre its converter meets.

    Launches before symbol SETTLED are not held to a quarter UI: the clock receiver's coupling
    capacitors settle over the first nanosecond and a half."""
    launches = lane.crossings(time, column(probes, waves, f"v(xrx.en_{phase})"), ctx["vdd"] / 2, rising=True)
    position = (launches + SAMPLE_AFTER_LAUNCH[ctx["corner"]] - centre0) / lane.UI
    symbol = np.rint(position).astype(int)
    inside = (symbol >= settled) & (symbol < count)
    if np.any(np.abs(position - symbol)[inside] > 0.25):
        raise lane.LaneError(f"the {phase} conversions miss the symbol centres by more than a quarter UI")
    return launches, symbol


def compare(ctx, levels, preamble, probes, time, waves, centre0):
    """Words read at the demux outputs against the words that the symbols sent must give, at the one
    latency that the receive path's timing fixes: launch k of a phase samples the symbol whose centre
    its converter meets, its detector's d carries that decision from D_CHANGE after the launch, and the tree
    passes it on at the clock edges of the run."""
    vdd = ctx["vdd"]
    half = vdd / 2
    edges = [lane.crossings(time, column(probes, waves, f"v(xrx.{name})"), half, rising=True)
             for name in ("ck3o", "ck3ob", "ck15o", "ck15ob")]
    ck15o = edges[2]
    readable = ck15o[ck15o + 2 * PERIOD < time[-1]]
    figures = {}
    carried, bits, bit_errors = {t: [] for t in "hml"}, {t: [] for t in "hml"}, 0
    compared = range(preamble, preamble + COMPARED)
    for phase in "eo":
        launches, symbol = launch_symbols(ctx, probes, time, waves, centre0, phase, len(levels), preamble)
        if phase == "e":
            figures["even_symbol_parity"] = int(symbol[(symbol >= 0) & (symbol < len(levels))][0] % 2)
        index = lane.tree_words(launches + D_CHANGE[ctx["corner"]], symbol, edges[0], edges[1],
                                edges[2][:readable.size], edges[3])
        keep = (index >= preamble) & (index < preamble + COMPARED)
        for threshold in "hml":
            line = threshold + phase
            read = np.array([lane.sample(time, column(probes, waves, f"v(w{k}{line})"),
                                         readable + 2 * PERIOD, half) for k in range(4)])
            expected = lane.decision_bits(levels[np.clip(index, 0, len(levels) - 1)], threshold)
            bit_errors += lane.compare_words(read[keep], expected[keep])
            carried[threshold].append(index[keep] - preamble)
            bits[threshold].append(read[keep])
        if phase == "e":
            whole = np.all(keep, axis=0)
            newest = index[0, whole]
            figures["latency_ui"] = float(np.mean((readable[whole] - (centre0 + newest * lane.UI)) / lane.UI))
    for threshold in "hml":
        carried[threshold] = np.concatenate([np.ravel(c) for c in carried[threshold]])
        bits[threshold] = np.concatenate([np.ravel(b) for b in bits[threshold]])
    sent = levels[preamble:preamble + COMPARED]
    figures["symbol_errors"] = lane.symbol_errors(sent, carried, bits)
    figures["symbols"] = len(compared)
    figures["bit_errors"] = bit_errors
    return figures


def analyse(ctx, levels, preamble, probes, time, waves, centre0):
    vdd = ctx["vdd"]
    figures = compare(ctx, levels, preamble, probes, time, waves, centre0)
    window = (centre0 + (preamble - 0.5) * lane.UI, centre0 + (preamble + COMPARED - 0.5) * lane.UI)

    # energy of every IP supply over the compared symbols
    currents = {name: column(probes, waves, f"i(vam_{name})") for name in ("vdd_rx", "vddq_rx", "vdd_tx", "vddq_tx")}
    volts = {"vdd_rx": column(probes, waves, "v(vdd_r)"), "vddq_rx": column(probes, waves, "v(vddq_r)"),
             "vdd_tx": column(probes, waves, "v(vdd_t)"), "vddq_tx": column(probes, waves, "v(vddq_t)")}
    latency = TX_LATENCY[ctx["corner"]]
    tx_window = (T0 + latency + preamble * lane.UI, T0 + latency + (preamble + COMPARED) * lane.UI)
    rx_energy = lane.energy_per_bit(time, {k: currents[k] for k in ("vdd_rx", "vddq_rx")},
                                    volts, window[0], window[1], 2 * COMPARED)
    tx_energy = lane.energy_per_bit(time, {k: currents[k] for k in ("vdd_tx", "vddq_tx")},
                                    volts, tx_window[0], tx_window[1], 2 * COMPARED)
    figures["energy_pj_per_bit"] = rx_energy + tx_energy
    figures["energy_rx_pj_per_bit"] = rx_energy
    figures["energy_tx_pj_per_bit"] = tx_energy

    # supply bounce at each end's die, over the compared symbols
    inside = (time >= window[0]) & (time <= window[1])
    for name in ("vddq_t", "vdd_t", "vddq_r", "vdd_r"):
        wave = column(probes, waves, f"v({name})")[inside]
        figures[f"{name}_bounce_mv"] = float(np.ptp(wave)) * 1e3
    # the pad sees up to half the transmit vddq bounce (k = 3) and a quarter of the receive one, less
    # what vref follows of it
    vref = column(probes, waves, "v(xrx.vref)")[inside]
    vddq_r = column(probes, waves, "v(vddq_r)")[inside]
    receive = 0.25 * (vddq_r - vddq_r.mean()) - (vref - vref.mean())
    figures["vref_ripple_mv"] = float(np.ptp(vref)) * 1e3
    figures["pad_supply_term_mv"] = 0.5 * figures["vddq_t_bounce_mv"] + float(np.ptp(receive)) * 1e3

    # phase detector margins: each compared symbol's edge separation at its detector
    margins, converted = {}, {}
    for phase in "eo":
        launches, symbol = converted[phase] = launch_symbols(ctx, probes, time, waves, centre0, phase, len(levels),
                                                                 preamble)
        inside = (symbol >= preamble) & (symbol < preamble + COMPARED)
        figures[f"launch_offset_{phase}_ps"] = float(np.mean(launches[inside] - centre0 - symbol[inside] * lane.UI)) * 1e12
    for line in LINES:
        launches, symbol = converted[line[-1]]
        a = lane.crossings(time, column(probes, waves, f"v(xrx.p{line})"), vdd / 2, rising=True)
        b = lane.crossings(time, column(probes, waves, f"v(xrx.n{line})"), vdd / 2, rising=True)
        gaps = {}
        for launch, index in zip(launches, symbol):
            if not preamble <= index < preamble + COMPARED:
                continue
            gaps[int(index)] = abs(converted_edge(b, launch) - converted_edge(a, launch)) * 1e12
        if not gaps:
            raise lane.LaneError(f"no phase detector edges of line {line} for the compared symbols")
        margins[line] = gaps
        figures[f"pd_margin_{line}_ps"] = min(gaps.values())
    figures["pd_margin_min_ps"] = min(min(gaps.values()) for gaps in margins.values())
    (ctx["dir"] / "pd_margins.json").write_text(json.dumps(margins))

    # tap-1 loop: the other phase's grants are latched, so every change of one must come before an edge
    # reaches the tap-1 node (the line's output) and the next change after it
    setup, hold = [], []
    for line in LINES:
        other = "o" if line.endswith("e") else "e"
        edges = lane.crossings(time, column(probes, waves, f"v(xrx.n{line})"), vdd / 2, rising=True)
        edges = edges[(edges >= window[0]) & (edges <= window[1])]
        changes = []
        for threshold in "hml":
            for grant in ("up", "dn"):
                wave = column(probes, waves, f"v(xrx.{grant}{threshold}{other})")
                changes += [lane.crossings(time, wave, vdd / 2, rising=True),
                            lane.crossings(time, wave, vdd / 2, rising=False)]
        changes = np.sort(np.concatenate(changes))
        for edge in edges:
            before, after = changes[changes < edge], changes[changes > edge]
            if not before.size:
                raise lane.LaneError(f"no grant of phase {other} changed before an edge of line {line}")
            setup.append(edge - before[-1])
            hold.append((after[0] if after.size else time[-1]) - edge)
    if not setup:
        raise lane.LaneError("no tap-1 edge inside the compared window")
    figures["loop_setup_margin_ps"] = min(setup) * 1e12
    figures["loop_hold_margin_ps"] = min(hold) * 1e12
    return figures


def agreement(ctx, params, levels, preamble, code_set, figures, folds=None):
    """The model on the lane's own sequence, neighbours and codes: each detector's smallest time margin
    over the compared symbols against the transistors' (the edge separation at the detector). With
    FOLDS, a list of (terms, symbols), each line carries on those symbols its own terms fitted on the
    other fold."""
    neighbours = coupled_neighbours(len(levels))
    # each phase samples where its launches in the lane fell, the converter's mean sampling instant after
    first_phase = "e" if figures["even_symbol_parity"] == 0 else "o"
    after = params["converter"].get("centroid_s", SAMPLE_AFTER_LAUNCH[ctx["corner"]])
    out, errors, differences = {}, [], []
    pad_v = np.zeros(len(levels))
    for phase in "eo":
        instant = figures[f"launch_offset_{phase}_ps"] * 1e-12 + after
        own = 0 if phase == first_phase else 1
        pad_v[own::2] = pin.pad_samples(params, levels, neighbours, phase_s=instant)[own::2]
        out[f"model_phase_{phase}_ps"] = instant * 1e12
    compared = np.arange(preamble, preamble + COMPARED)
    skews = {line: np.full(len(levels), np.nan) for line in LINES}
    decided = np.full(len(levels), -1)
    own = {}
    for terms, symbols in folds or [(None, compared)]:
        result = pin.decide(params, pad_v, code_set, first_phase=first_phase, lines=LINES, receiver=terms)
        for line in LINES:
            skews[line][symbols] = result["lines"][line]["skew_s"][symbols]
            own[line] = result["lines"][line]["symbols"]
        decided[symbols] = result["levels"][symbols]
    transistors = json.loads((ctx["dir"] / "pd_margins.json").read_text())
    smallest = {}
    for line in LINES:
        mine = np.intersect1d(own[line], compared)
        if np.any(np.isnan(skews[line][mine])):
            raise lane.LaneError(f"the model left a compared symbol of line {line} without a margin")
        smallest[line] = float(np.min(np.abs(skews[line][mine])))
        model = smallest[line] * 1e12
        out[f"model_margin_{line}_ps"] = model
        errors.append(100 * abs(model - figures[f"pd_margin_{line}_ps"]) / figures[f"pd_margin_{line}_ps"])
        for index, gap in transistors[line].items():
            differences.append(abs(skews[line][int(index)]) * 1e12 - gap)
    out["model_symbol_errors"] = int(np.count_nonzero(decided[compared] != levels[compared]))
    out["model_margin_min_ps"] = min(smallest.values()) * 1e12
    out["margin_rms_difference_ps"] = float(np.sqrt(np.mean(np.square(differences))))
    out["margin_error_pct"] = max(errors)
    return out


# ---------------------------------------------------------------- each line's own terms from the lane

# Each line's own response to the symbols around a conversion (pin.RECEIVER_TERMS) is fitted to the
# lane's own arrival differences, in two folds: the terms fitted on the second half of the compared
# symbols are applied to the first half and those fitted on the first half (and the preamble after
# TERMS_WARM) to the second, so that no compared symbol's margin comes from a fit that saw it, and no
# separate receiver run is needed (the plan's CPU shares).
TERMS_WARM = 8


def lane_skews(ctx, params, levels, probes, time, waves, centre0):
    """The pad less Vref over the converter's aperture at each conversion, each line's arrival difference
    t(N) - t(P) at its detector (nan where the line has no conversion of the symbol) and the level that
    the receiver's detectors decided, symbol by symbol, from TERMS_WARM on."""
    half = ctx["vdd"] / 2
    difference = column(probes, waves, "v(pad)") - column(probes, waves, "v(xrx.vref)")
    aperture = params["converter"]["aperture_s"]
    after = params["converter"].get("centroid_s", SAMPLE_AFTER_LAUNCH[ctx["corner"]])
    window = np.linspace(-aperture / 2, aperture / 2, pin.APERTURE_POINTS)
    count = len(levels)
    pad_v = np.full(count, np.nan)
    skews = {line: np.full(count, np.nan) for line in LINES}
    for phase in "eo":
        launches, symbol = launch_symbols(ctx, probes, time, waves, centre0, phase, count, TERMS_WARM)
        for line in (f"h{phase}", f"m{phase}", f"l{phase}"):
            p_edges = lane.crossings(time, column(probes, waves, f"v(xrx.p{line})"), half, rising=True)
            n_edges = lane.crossings(time, column(probes, waves, f"v(xrx.n{line})"), half, rising=True)
            for launch, index in zip(launches, symbol):
                if TERMS_WARM <= index < count and launch + 1.5 * PERIOD < time[-1]:
                    skews[line][index] = converted_edge(n_edges, launch) - converted_edge(p_edges, launch)
                    pad_v[index] = float(np.mean(np.interp(launch + after + window, time, difference)))
    measured = np.arange(TERMS_WARM, count - 1)
    if np.any(np.isnan(pad_v[measured])):
        raise lane.LaneError("the lane left a symbol without a conversion")
    decided = np.zeros(count, dtype=int)
    for index in measured:
        phase = "e" if not np.isnan(skews["me"][index]) else "o"
        decided[index] = sum(int(skews[t + phase][index] > params["lines"][t + phase]["flip_s"]) for t in "hml")
    return pad_v, skews, decided


def fit_terms(params, code_set, pad_v, skews, decided, symbols):
    """Each line's own terms fitted on SYMBOLS (its own phase's among them): the arrival difference less
    the static transfer, the code tables and the tap tables at the receiver's decisions. Returns the
    terms and, per line, the rms before and after the fit."""
    terms, before, after = {}, {}, {}
    for line in LINES:
        mine = symbols[~np.isnan(skews[line][symbols])]
        static = np.array([pin.arrival(params["lines"][line], pad_v[k]) + pin.code_shift(params, code_set, line)
                           + pin.tap_shift(params, code_set, decided[k - 1], decided[k - 2]) for k in mine])
        left = skews[line][mine] - static
        terms[line], after[line] = pin.fit_receiver(pad_v, decided, left, mine)
        before[line] = float(np.sqrt(np.mean(left ** 2)))
    return terms, before, after


def fold_symbols(preamble, count):
    """(fitted, applied) symbol indices of the two folds: each half of the compared symbols takes the
    terms fitted on the other half (the first half's fit also on the preamble from TERMS_WARM on, less
    the two symbols that the terms look back over); the last symbol has no next one and is not fitted."""
    split = preamble + COMPARED // 2
    if preamble < TERMS_WARM + 2 or count < preamble + COMPARED + 1:
        raise lane.LaneError("the lane's sequence is too short for the two folds of the line terms")
    first, second = np.arange(preamble, split), np.arange(split, preamble + COMPARED)
    return [(np.arange(split, count - 1), first), (np.arange(TERMS_WARM + 2, split), second)]


def lane_folds(ctx, params, levels, preamble, code_set, probes, time, waves, centre0):
    """The two folds of each line's own terms, as agreement takes them, and their figures: each line's
    rms before and after the fit (the larger of the two folds) and the receiver's misses."""
    pad_v, skews, decided = lane_skews(ctx, params, levels, probes, time, waves, centre0)
    folds, before, after = [], [], []
    for fitted, applied in fold_symbols(preamble, len(levels)):
        terms, rms_static, rms_fit = fit_terms(params, code_set, pad_v, skews, decided, fitted)
        folds.append((terms, applied))
        before.append(rms_static)
        after.append(rms_fit)
    figures = {}
    for line in LINES:
        figures[f"terms_static_rms_{line}_ps"] = max(b[line] for b in before) * 1e12
        figures[f"terms_fit_rms_{line}_ps"] = max(a[line] for a in after) * 1e12
    compared = slice(preamble, preamble + COMPARED)
    figures["terms_level_misses"] = int(np.count_nonzero(decided[compared] != levels[compared]))
    (ctx["dir"] / "receiver.json").write_text(json.dumps(
        [{"applied_from": int(applied[0]), "applied_to": int(applied[-1]), "terms": terms}
         for terms, applied in folds], indent=1))
    return folds, figures


def eye_plot(ctx, time, pad, vref, centre0, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    span = 2 * lane.UI
    inside = time > centre0 + 16 * lane.UI
    phase = np.mod(time[inside] - centre0 + lane.UI, span)
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(phase * 1e12, (pad[inside] - vref[inside]) * 1e3, ",", color="tab:blue", alpha=0.5)
    axis.axvline(lane.UI * 1e12, color="gray", lw=0.5)
    axis.set_xlabel("time, ps (two UI)")
    axis.set_ylabel("pad - vref, mV")
    axis.set_title(f"receiver pad, lane at {ctx['corner']} (transistors)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def block_runs(ctx, levels, lane_bench, workers=WORKERS):
    """Every block run of the model's inputs, and for the lane the clock phase, WORKERS side by side
    (the steps run's own two decks at a time count as one, so with fewer than three it takes one)."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {
            "pad": pool.submit(run_logged, "pad", run_pad, ctx, levels[:PAD_SYMBOLS]),
            "timing": pool.submit(run_logged, "timing", run_timing, ctx),
            "converter": pool.submit(run_logged, "converter", run_converter, ctx),
            "flip": pool.submit(run_logged, "flip", run_flips, ctx),
            "steps": pool.submit(run_logged, "steps", run_steps, ctx, 2 if workers >= 3 else 1),
        }
        if lane_bench:
            jobs["clock"] = pool.submit(run_logged, "clock", run_clock, ctx)
        align = jobs["pad"].result()["align"]
        jobs["crosstalk"] = pool.submit(run_logged, "crosstalk", run_crosstalk, ctx, levels, align)
        results = {}
        for name, job in jobs.items():
            try:
                results[name] = job.result()
            except (lane.LaneError, codes.CodeError) as error:
                # the sub-eye at the pad needs no line; the model bench goes on without them and says why
                if name not in ("timing", "flip") or lane_bench:
                    raise
                print(f"# {name} run: {error}; the model has no line transfers at {ctx['corner']}")
                results[name] = f"the receiver's {name} run failed at {ctx['corner']}: {error}"
    return results


def print_figures(figures, digits=6):
    for key, value in figures.items():
        print(f"{key} = {value:.{digits}g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor lane, or the model's block runs and eye")
    parser.add_argument("--bench", default="lane", choices=["lane", "model"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stage", default="all", choices=["codes", "all"])
    parser.add_argument("--plot", default=None)
    parser.add_argument("--params-out", default=None, help="also write the model's inputs here")
    parser.add_argument("--reuse", default=None, help="codes.json of an earlier run at this corner")
    parser.add_argument("--jobs", type=int, default=WORKERS, help="block runs side by side (cores)")
    args, _ = parser.parse_known_args(argv)
    if args.jobs < 1:
        raise lane.LaneError("--jobs must be at least 1")
    ctx = spice.bench_context(args.bench, CELLS, argv)
    lane_bench = args.bench == "lane"
    if lane_bench and ctx["corner"] not in CLOSED_CORNERS:
        raise lane.LaneError(f"the lane is closed at {', '.join(CLOSED_CORNERS)} only; at {ctx['corner']} its clock "
                             "phase and code plan are not worked out yet, so it prints no figure")
    levels, preamble = prbs.lane_pattern()
    levels = np.concatenate([levels, levels[preamble:preamble + 1]])
    if args.reuse:
        saved = json.loads(Path(args.reuse).read_text())
        params = modelparams.validate(saved["params"])
        print(f"# codes and model inputs reused from {args.reuse}")
    else:
        results = block_runs(ctx, levels, lane_bench, args.jobs)
        params, data = model_params(ctx, results, levels)
        modelparams.save(params, ctx["dir"] / "params.json")
        if args.params_out:
            modelparams.save(params, args.params_out)
        print(f"# model inputs: {ctx['dir'] / 'params.json'}")
        print_figures(model_figures(params, plot=ctx["dir"] / "bathtub.png"))
        if not lane_bench:
            cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
            return 0
        pad_info = results["pad"]
        code_set = train_codes(ctx, ctx["dir"] / "params.json")
        print("# codes the logic found on the model: " + json.dumps(code_set))
        print_figures({f"code_{key}": value for key, value in code_set.items()})
        centre0 = symbol_centre(ctx, pad_info)
        clock_delay = float(np.mod(centre0 - SAMPLE_AFTER_LAUNCH[ctx["corner"]] - results["clock"], PERIOD))
        print(f"clock_delay_ps = {clock_delay * 1e12:.2f}")
        saved = {"codes": code_set, "clock_delay": clock_delay,
                 "launch_phase": results["clock"],
                 "pad": {"delay": pad_info["delay"], "mid": pad_info["mid"], "cursors": pad_info["cursors"],
                         "align": pad_info["align"]},
                 "timing": results["timing"], "params": data}
        (ctx["dir"] / "codes.json").write_text(json.dumps(saved, indent=1))
        if args.stage == "codes":
            return 0
    pad_info = {"delay": saved["pad"]["delay"], "mid": saved["pad"]["mid"],
                "cursors": {int(k): v for k, v in saved["pad"]["cursors"].items()}}
    centre0 = symbol_centre(ctx, pad_info)
    first_ck3 = saved["clock_delay"] + saved["launch_phase"] + CK3_AFTER_LAUNCH[ctx["corner"]]
    text, probes = lane_deck(ctx, levels, saved["codes"], saved["clock_delay"], first_ck3, saved["pad"]["align"])
    start = progress("lane")
    spice.run(text, ctx["dir"] / "lane", "lane", nice=0)
    progress("lane", *start)
    time, waves = spice.read_wrdata(ctx["dir"] / "lane" / "lane.dat", len(probes))
    figures = analyse(ctx, levels, preamble, probes, time, waves, centre0)
    static = agreement(ctx, params, levels, preamble, saved["codes"], figures)
    figures["margin_error_static_pct"] = static["margin_error_pct"]
    figures["margin_rms_difference_static_ps"] = static["margin_rms_difference_ps"]
    folds, terms_figures = lane_folds(ctx, params, levels, preamble, saved["codes"], probes, time, waves, centre0)
    figures.update(terms_figures)
    figures.update(agreement(ctx, params, levels, preamble, saved["codes"], figures, folds))
    print_figures(figures)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    plot = Path(args.plot) if args.plot else ctx["dir"] / "eye.png"
    eye_plot(ctx, time, column(probes, waves, "v(pad)"), column(probes, waves, "v(xrx.vref)"), centre0, plot)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, lane.LaneError, codes.CodeError, modelparams.ParamsError,
            dvtcmeasure.MeasureError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
