#!/usr/bin/env python3
"""The transistor lane: block runs, first-cut codes, then PRBS-7 through pads and channel."""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from initap import codes, lane, prbs, spice  # noqa: E402

CELLS = [
    "tx_mux2", "tx_mux2hr", "tx_predrv", "tx_sst", "tx_ckbuf",
    "rx_term", "rx_dvtc", "rx_tline", "rx_tbuf", "rx_pd", "rx_dmx", "rx_ckrx", "rx_ckbuf",
]
SEED = 11
LINES = ["he", "me", "le", "ho", "mo", "lo"]
PERIOD = 2 * lane.UI
LEVEL_STEP = 0.7 / 6
COMPARED = 127
CLOSED_CORNERS = ["tt"]
GRANT_EARLIEST = 130e-12


# the receiver instance comes first in every deck, so that its mismatch draws are the same in all

def rx_lines(pad, wckp, wckn, ck3, ck15, code_set, vdd_node="vdd_r", vddq_node="vddq_r"):
    """The receiver instance and its code bits as static sources from the core supply."""
    ports = [pad, wckp, wckn, ck3, ck15]
    sources = []
    for line in LINES:
        for field in ("c", "t"):
            value = code_set[field + line]
            for index, bit in enumerate(codes.bits(value)):
                node = f"{field}{line}_{index}"
                ports.append(node)
                sources.append(f"Vcd_{node} {node} 0 {{{bit}*vdd}}")
    for field in ("w2", "w1"):
        for index, bit in enumerate(codes.bits(code_set[field])):
            node = f"{field}_{index}"
            ports.append(node)
            sources.append(f"Vcd_{node} {node} 0 {{{bit}*vdd}}")
    ports += [f"d{line}" for line in LINES]
    ports += [vdd_node, vddq_node, "0"]
    instance = "xrx " + " ".join(ports) + " rx"
    return [instance] + sources


def rx_supply_lines(vdd):
    # the run starts from uic: the latches' metastable operating point stalls the solver
    lines = lane.supply_lines("vdd_r", "vdd_r", {}) + lane.supply_lines("vddq_r", "vddq_r", {})
    return lines + [f".ic v(vdd_r)={vdd} v(vddq_r)={vdd} v(vdd_r_esr)=0 v(vddq_r_esr)=0 v(xrx.vref)={vdd / 2}"]


def clock_lines(delay, vdd, vddq_node="vddq_r", ladder=True):
    """Forwarded clock: differential 6 GHz from the bench through the two ladder copies.

    Without the ladder (threshold scans, where the phase does not matter) the bench drives the pins."""
    half = PERIOD / 2
    edge = lane.EDGE if ladder else 30e-12
    wave_p = f"PULSE(0 {vdd} {delay:.4e} {edge:.3e} {edge:.3e} {half - edge:.4e} {PERIOD:.5e})"
    wave_n = f"PULSE({vdd} 0 {delay:.4e} {edge:.3e} {edge:.3e} {half - edge:.4e} {PERIOD:.5e})"
    if ladder:
        lines = lane.source_lines("wckp", "wck_txp", wave_p) + lane.source_lines("wckn", "wck_txn", wave_n)
        lines += ["xwck wck_txp wck_txn wckp wckn 0 channel_clock"]
    else:
        lines = lane.source_lines("wckp", "wckp", wave_p) + lane.source_lines("wckn", "wckn", wave_n)
    lines += lane.termination_lines("wckp", "wckp", vddq_node) + lane.termination_lines("wckn", "wckn", vddq_node)
    return lines


def deck_head(ctx, title):
    return [
        title,
        f".option seed={SEED}",
        f".include {ctx['header']}",
        f".include {ctx['netlist']}",
        f".include {ROOT / 'spice' / 'rx.sp'}",
        f".include {ROOT / 'bench' / 'channel_clock.sp'}",
        ".param mism=1",
        ".option method=gear rshunt=1e12 klu",
    ]


def scan_deck(ctx, code_set, volts, clock_delay):
    """Receiver alone with the pad stepped through VOLTS (relative to vddq/2), two CK6 periods a step."""
    start = 1.0e-9
    hold = 2 * PERIOD
    vddq = ctx["vdd"]
    # thevenin of the termination is vddq/2 behind 50 ohm, so a 50 ohm source at vddq/2 + 2v puts v on the pad
    source = vddq / 2 + 2 * np.concatenate([[volts[0]], volts])
    wave = lane.pwl(source, hold, start - hold, edge=lane.EDGE)
    stop = start + hold * len(volts) + PERIOD
    lines = deck_head(ctx, "receiver threshold scan")
    lines += rx_lines("pad", "wckp", "wckn", "ck3", "ck15", code_set)
    lines += rx_supply_lines(ctx['vdd'])
    lines += lane.source_lines("pad", "pad", wave)
    lines += clock_lines(clock_delay, vddq, ladder=False)
    lines += ["Vck3 ck3 0 0", "Vck15 ck15 0 0"]
    probes = ["v(pad)", "v(xrx.vref)", "v(xrx.en_e)", "v(xrx.en_o)"]
    probes += [f"v(xrx.up{line})" for line in LINES] + [f"v(xrx.dn{line})" for line in LINES]
    lines += [
        ".control",
        f"save {' '.join(probes)}",
        f"tran 0.5p {stop:.4e} 0 1p uic",
        f"wrdata scan.dat {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", start, hold, probes


def grant_decisions(time, up, dn, launches, vdd):
    """The arbiter's decision for each launch: 1 when up rises first in the launch's window, 0 when dn
    does, -1 when neither does (no decision). The window is one CK6 period from GRANT_EARLIEST after the
    launch, which holds the grant at every corner and neither neighbouring cycle's."""
    up_rises = lane.crossings(time, up, vdd / 2, rising=True)
    dn_rises = lane.crossings(time, dn, vdd / 2, rising=True)
    result = []
    for launch in launches:
        low, high = launch + GRANT_EARLIEST, launch + GRANT_EARLIEST + PERIOD
        first_up = up_rises[(up_rises > low) & (up_rises < high)]
        first_dn = dn_rises[(dn_rises > low) & (dn_rises < high)]
        if first_up.size and (not first_dn.size or first_up[0] < first_dn[0]):
            result.append(1)
        elif first_dn.size:
            result.append(0)
        else:
            result.append(-1)
    return np.array(result)


def decisions_per_step(time, waves, volts, start, hold, vdd):
    """Each line's decision at each pad step, from the launch farthest from the step's edges."""
    en_e, en_o = waves[2], waves[3]
    count = len(LINES)
    result = {}
    for index, line in enumerate(LINES):
        launches = lane.crossings(time, en_e if line.endswith("e") else en_o, vdd / 2, rising=True)
        chosen = []
        for step in range(len(volts)):
            left, right = start + step * hold, start + (step + 1) * hold
            inside = launches[(launches > left) & (launches < right)]
            if inside.size == 0:
                raise lane.LaneError(f"no launch of line {line} inside step {step}")
            distance = np.minimum(inside - left, right - inside)
            chosen.append(inside[int(np.argmax(distance))])
        values = grant_decisions(time, waves[4 + index], waves[4 + count + index], chosen, vdd)
        if np.any(values < 0):
            raise lane.LaneError(f"line {line} made no decision at a step")
        result[line] = values
    return result


def run_scan(ctx, code_set, volts, name, lines=LINES, clock_delay=0.0):
    """Thresholds of LINES at the pad, in V from vddq/2, from one stepped-pad run."""
    text, start, hold, probes = scan_deck(ctx, code_set, volts, clock_delay)
    spice.run(text, ctx["dir"] / name, name)
    time, waves = spice.read_wrdata(ctx["dir"] / name / "scan.dat", len(probes))
    decided = decisions_per_step(time, waves, volts, start, hold, ctx["vdd"])
    thresholds = {}
    for line in lines:
        try:
            thresholds[line] = codes.threshold_from_scan(volts, decided[line])
        except codes.CodeError as error:
            raise lane.LaneError(f"line {line}: {error}") from error
    return thresholds, decided


def zero_codes():
    code_set = {"w1": 0, "w2": 0}
    for line in LINES:
        code_set["c" + line] = codes.CODE_MID
        code_set["t" + line] = codes.CODE_MID
    return code_set


# transmitter timing: the three bench clocks rise together at T0 and the 1.5 GHz stage takes word n
# at T0 + n WORD; its first symbol reaches the pad one latency later (docs: Transmitter, serialisation)
T0 = 0.5e-9
WORD = 8 * lane.UI
TX_LATENCY = {"tt": 362e-12, "ss": 399e-12, "ff": 338e-12}


def tx_source_lines(levels, vdd):
    """Bench data (changing at the falling edges of ck15) and the three clocks for the transmitter."""
    if len(levels) % 8:
        raise lane.LaneError("the transmitter takes whole words of eight symbols")
    msb, lsb = prbs.level_to_planes(levels)
    lines = []
    for plane, bits in (("dm", msb), ("dl", lsb)):
        for k in range(8):
            wave = lane.pwl(bits[k::8], WORD, T0 - WORD / 2, low=0.0, high=vdd)
            lines += lane.source_lines(f"{plane}_{k}", f"{plane}_{k}", wave)
    for name, period in (("ck6", WORD / 4), ("ck3", WORD / 2), ("ck15", WORD)):
        start = T0 - lane.EDGE / 2
        while start - period > 0:
            start -= period
        wave = (f"PULSE(0 {vdd} {start:.5e} {lane.EDGE:.3e} {lane.EDGE:.3e} "
                f"{period / 2 - lane.EDGE:.5e} {period:.5e})")
        lines += lane.source_lines(name, name, wave)
    return lines


def tx_instance(pad, vdd_node, vddq_node):
    ports = [f"dm_{k}" for k in range(8)] + [f"dl_{k}" for k in range(8)]
    return [f"xtx {' '.join(ports)} ck6 ck3 ck15 {pad} {vdd_node} {vddq_node} 0 tx"]


def neighbour_lines(count_symbols, switching=True):
    """Seven neighbours at each end: the two nearest drive the coupled lines."""
    lines = []
    start = T0 + TX_LATENCY["tt"] - lane.UI / 2
    for index in range(7):
        levels = lane.neighbour_levels(100 + index, count_symbols) if switching else np.full(count_symbols, 1)
        name = f"nt{index}"
        if index < 2:
            pad = f"agt{index}"
            lines += lane.sst_model_lines(name, pad, "vddq_t", levels, start)
        else:
            pad = f"pad_{name}"
            lines += lane.sst_model_lines(name, pad, "vddq_t", levels, start)
            lines += [f"Rld_{name} {pad} far_{name} 50", f"Vfar_{name} far_{name} 0 {{vdd/2}}"]
    for index in range(7):
        name = f"nr{index}"
        if index < 2:
            lines += lane.termination_lines(name, f"agr{index}", "vddq_r")
        else:
            levels = lane.neighbour_levels(200 + index, count_symbols) if switching else np.full(count_symbols, 1)
            wave = lane.pwl(levels / 3.0, lane.UI, start + 0.5e-9)
            lines += [f"Vrm_{name} rm_{name} 0 {wave}", f"Brm_{name} src_{name} 0 V=v(rm_{name})*v(vddq_t)",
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
    stop = T0 + len(levels) / 8 * WORD + TX_LATENCY["ss"] + 1.0e-9
    lines = [
        "pad waveform", f".option seed={SEED}", f".include {ctx['header']}", f".include {ctx['netlist']}",
        f".include {ROOT / 'spice' / 'tx.sp'}", f".include {ROOT / 'bench' / 'channel_data.sp'}",
        ".param mism=1", ".option method=gear rshunt=1e12 klu",
        "xterm pad vref vddq_rx 0 rx_term",
    ]
    lines += tx_instance("pad_tx", "vdd_tx", "vddq_tx")
    lines += supply_all_lines(vdd)
    lines += [f".ic v(vref)={vdd / 2}"]
    lines += tx_source_lines(levels, vdd)
    lines += neighbour_lines(len(levels) + 40, switching=False)
    probes = ["v(pad)", "v(vref)", "v(pad_tx)"]
    lines += [".control", f"save {' '.join(probes)}", f"tran 1p {stop:.4e} uic",
              f"wrdata pad.dat {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def run_pad(ctx, levels):
    text, probes = pad_deck(ctx, levels)
    spice.run(text, ctx["dir"] / "pad", "pad")
    time, waves = spice.read_wrdata(ctx["dir"] / "pad" / "pad.dat", len(probes))
    pad, vref = waves[0], waves[1]
    differential = pad - vref
    best = None
    first = 4
    base = T0 + TX_LATENCY.get(ctx["corner"], TX_LATENCY["tt"])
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
    return {"delay": delay, "cursors": values, "mid": mid, "residual": residual, "eye": eye,
            "time": time, "pad": pad, "vref": vref}


def clock_deck(ctx):
    vdd = ctx["vdd"]
    lines = [
        "clock path", f".include {ctx['header']}", f".include {ctx['netlist']}",
        f".include {ROOT / 'bench' / 'channel_clock.sp'}", ".param mism=0", ".option method=gear rshunt=1e12 klu",
        "xckrx wckp wckn ck ckb vdd_r 0 rx_ckrx",
        "xckbuf ck ckb 0 0 en_e en_o ck3o ck3ob ck15o ck15ob vdd_r 0 rx_ckbuf",
        "Cld_e en_e 0 6f", "Cld_o en_o 0 6f",
    ]
    lines += lane.supply_lines("vdd_r", "vdd_r", {}) + lane.supply_lines("vddq_r", "vddq_r", {})
    lines += [f".ic v(vdd_r)={vdd} v(vddq_r)={vdd} v(vdd_r_esr)=0 v(vddq_r_esr)=0"]
    lines += clock_lines(0.0, vdd)
    probes = ["v(en_e)", "v(en_o)"]
    lines += [".control", f"save {' '.join(probes)}", "tran 1p 4n uic", f"wrdata clock.dat {' '.join(probes)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def run_clock(ctx):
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
def lane_deck(ctx, levels, code_set, clock_delay):
    """The whole transistor lane: receiver first, then transmitter, channel, neighbours and supplies."""
    vdd = ctx["vdd"]
    stop = T0 + len(levels) / 8 * WORD + TX_LATENCY["ss"] + 1.2e-9
    lines = deck_head(ctx, "lane")
    lines.insert(5, f".include {ROOT / 'spice' / 'tx.sp'}")
    lines.insert(6, f".include {ROOT / 'bench' / 'channel_data.sp'}")
    lines += rx_lines("pad", "wckp", "wckn", "rck3", "rck15", code_set, "vdd_rx", "vddq_rx")
    lines += tx_instance("pad_tx", "vdd_tx", "vddq_tx")
    lines += supply_all_lines(vdd)
    lines += [f".ic v(xrx.vref)={vdd / 2}"]
    lines += tx_source_lines(levels, vdd)
    lines += neighbour_lines(len(levels) + 40, switching=True)
    lines += clock_lines(clock_delay, vdd)
    lines += ["Vrck3 rck3 0 0", "Vrck15 rck15 0 0"]
    probes = ["v(pad)", "v(xrx.vref)", "v(pad_tx)", "v(xrx.en_e)", "v(xrx.en_o)"]
    probes += [f"v(xrx.q{line})" for line in LINES]
    probes += [f"v(xrx.p{line})" for line in LINES] + [f"v(xrx.n{line})" for line in LINES]
    probes += [f"v(xrx.up{line})" for line in LINES] + [f"v(xrx.dn{line})" for line in LINES]
    probes += [f"v(xrx.xl{line}.n5)" for line in LINES]
    probes += [f"v(d{line})" for line in LINES]
    supplies = ["vdd_rx", "vddq_rx", "vdd_tx", "vddq_tx"]
    probes += [f"i(vam_{name})" for name in supplies]
    probes += ["v(vdd_r)", "v(vddq_r)", "v(vdd_t)", "v(vddq_t)"]
    lines += [".control", f"save {' '.join(probes)}", f"tran 1p {stop:.4e} uic",
              f"wrdata lane.dat {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def column(probes, waves, name):
    return waves[probes.index(name)]


def lane_decisions(time, probes, waves, vdd, phase):
    """Each phase's H, M, L decisions, cycle by cycle, from the arbiters' grants."""
    en = column(probes, waves, f"v(xrx.en_{phase})")
    launches = lane.crossings(time, en, vdd / 2, rising=True)
    launches = launches[launches + GRANT_EARLIEST + PERIOD < time[-1]]
    decided = {}
    for level in "hml":
        decided[level] = grant_decisions(time, column(probes, waves, f"v(xrx.up{level}{phase})"),
                                         column(probes, waves, f"v(xrx.dn{level}{phase})"), launches, vdd)
    return launches, decided


def analyse(ctx, levels, preamble, probes, time, waves, pad_info, code_set):
    vdd = ctx["vdd"]
    figures = {}
    received = []
    for phase in "eo":
        launches, decided = lane_decisions(time, probes, waves, vdd, phase)
        level = prbs.thermometer_to_level(decided["h"], decided["m"], decided["l"])
        level = np.where((decided["h"] < 0) | (decided["m"] < 0) | (decided["l"] < 0), -1, level)
        for when, value in zip(launches, level):
            received.append((when, int(value), phase))
    received.sort()
    times = np.array([r[0] for r in received])
    values = np.array([r[1] for r in received])
    phases = [r[2] for r in received]

    # symbol n is sampled near its centre at the receiver pad
    centre0 = T0 + TX_LATENCY.get(ctx["corner"], TX_LATENCY["tt"]) + pad_info["delay"] + 0.5 * lane.UI
    index = np.rint((times - centre0) / lane.UI).astype(int)
    stream = np.full(len(levels) + 8, -2)
    for n, value in zip(index, values):
        if 0 <= n < len(stream):
            stream[n] = value
    compared = levels[preamble:preamble + COMPARED]
    offset, errors, runner_up = lane.align(compared, stream, range(preamble - 2, preamble + 3))
    figures["symbol_errors"] = errors
    figures["symbols"] = len(compared)
    figures["alignment_offset_symbols"] = offset - preamble
    figures["runner_up_errors"] = runner_up
    window = (centre0 + (offset - 0.5) * lane.UI, centre0 + (offset + len(compared) - 0.5) * lane.UI)

    # energy of every IP supply over the compared symbols
    currents = {name: column(probes, waves, f"i(vam_{name})") for name in ("vdd_rx", "vddq_rx", "vdd_tx", "vddq_tx")}
    volts = {"vdd_rx": column(probes, waves, "v(vdd_r)"), "vddq_rx": column(probes, waves, "v(vddq_r)"),
             "vdd_tx": column(probes, waves, "v(vdd_t)"), "vddq_tx": column(probes, waves, "v(vddq_t)")}
    latency = TX_LATENCY.get(ctx["corner"], TX_LATENCY["tt"])
    tx_window = (T0 + latency + offset * lane.UI, T0 + latency + (offset + len(compared)) * lane.UI)
    rx_energy = lane.energy_per_bit(time, {k: currents[k] for k in ("vdd_rx", "vddq_rx")},
                                    volts, window[0], window[1], 2 * len(compared))
    tx_energy = lane.energy_per_bit(time, {k: currents[k] for k in ("vdd_tx", "vddq_tx")},
                                    volts, tx_window[0], tx_window[1], 2 * len(compared))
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

    # phase detector margins: the P edge must win when the pad is above the threshold
    margins = {}
    for line in LINES:
        a = lane.crossings(time, column(probes, waves, f"v(xrx.p{line})"), vdd / 2, rising=True)
        b = lane.crossings(time, column(probes, waves, f"v(xrx.n{line})"), vdd / 2, rising=True)
        smallest = None
        for ta in a:
            if not window[0] <= ta <= window[1] + 0.2e-9:
                continue
            nearest = b[np.argmin(np.abs(b - ta))]
            if abs(nearest - ta) > PERIOD / 2:
                continue
            gap = abs(nearest - ta)
            smallest = gap if smallest is None else min(smallest, gap)
        if smallest is None:
            raise lane.LaneError(f"no phase detector edges of line {line} in the window")
        margins[line] = smallest
        figures[f"pd_margin_{line}_ps"] = smallest * 1e12
    figures["pd_margin_min_ps"] = min(margins.values()) * 1e12

    # tap-1 loop: the other phase's grant must rise before an edge reaches the tap-1 node and fall after it
    setup, hold = [], []
    for line in LINES:
        other = "o" if line.endswith("e") else "e"
        edges = lane.crossings(time, column(probes, waves, f"v(xrx.xl{line}.n5)"), vdd / 2, rising=False)
        edges = edges[(edges >= window[0]) & (edges <= window[1])]
        for threshold in "hml":
            grants = []
            for grant in ("up", "dn"):
                wave = column(probes, waves, f"v(xrx.{grant}{threshold}{other})")
                grants.append((lane.crossings(time, wave, vdd / 2, rising=True),
                               lane.crossings(time, wave, vdd / 2, rising=False)))
            for edge in edges:
                found = None
                for rises, falls in grants:
                    near = rises[(rises > edge - lane.UI) & (rises < edge + lane.UI)]
                    if near.size and (found is None or near[0] < found[0]):
                        later = falls[falls > near[0]]
                        found = (near[0], later[0] if later.size else time[-1])
                if found is None:
                    raise lane.LaneError(f"no grant of {threshold}{other} near an edge of line {line}")
                setup.append(edge - found[0])
                hold.append(found[1] - edge)
    if not setup:
        raise lane.LaneError("no tap-1 edge inside the compared window")
    figures["loop_setup_margin_ps"] = min(setup) * 1e12
    figures["loop_hold_margin_ps"] = min(hold) * 1e12
    return figures


def eye_plot(ctx, time, pad, vref, centre0, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    span = 2 * lane.UI
    inside = time > centre0 + 16 * lane.UI
    phase = np.mod(time[inside] - centre0 + lane.UI, span)
    order = np.argsort(phase)
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(phase * 1e12, (pad[inside] - vref[inside]) * 1e3, ",", color="tab:blue", alpha=0.5)
    axis.axvline(lane.UI * 1e12, color="gray", lw=0.5)
    axis.set_xlabel("time, ps (two UI)")
    axis.set_ylabel("pad - vref, mV")
    axis.set_title(f"receiver pad, lane at {ctx['corner']} (transistors)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def load_tap_bench():
    import importlib.util

    spec = importlib.util.spec_from_file_location("tap_bench", ROOT / "bench" / "tap.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_tap_steps(ctx):
    """Coarse, trim and tap steps of a line and its buffer at this corner, in ps (block runs)."""
    tap = load_tap_bench()
    context = dict(ctx)
    context["dir"] = ctx["dir"] / "tap"
    context["dir"].mkdir(parents=True, exist_ok=True)
    cases = [(f"coarse_{c}", tap.line(f"coarse_{c}", coarse=c)) for c in (0, 16, 31)]
    cases += [(f"trim_{t}", tap.line(f"trim_{t}", trim=t)) for t in (0, 31)]
    cases += tap.tap_cases("s1", 31) + tap.tap_cases("s2", 31)
    values = tap.delays(context, cases, "steps")
    swing1 = tap.threshold(values, "s1", 31, "low") - tap.threshold(values, "s1", 31, "high")
    swing2 = tap.threshold(values, "s2", 31, "low") - tap.threshold(values, "s2", 31, "high")
    return {
        "coarse_lsb_ps": (values["coarse_31"] - values["coarse_0"]) / 31,
        "trim_lsb_ps": (values["trim_31"] - values["trim_0"]) / 31,
        "tap1_swing_lsb_ps": swing1 / 31,
        "tap2_swing_lsb_ps": swing2 / 31,
    }


COARSE_GUESS = 14
TARGET_LINES = {"h": +1.0, "m": 0.0, "l": -1.0}


def find_codes(ctx, pad_info, steps, zero, wide):
    """Trim, coarse and tap codes from the scans, the pad run's cursors and the block steps.

    The converter's gain is not constant, so each H and L line's coarse step is taken from its own
    threshold moved by COARSE_GUESS codes towards its target, and the trim and tap steps from the
    coarse step near the middle."""
    code_set = zero_codes()
    flags = []
    local = {}
    for line in LINES:
        if line[0] in "hl":
            guess = COARSE_GUESS if line[0] == "h" else -COARSE_GUESS
            local[line] = (wide[line] - zero[line]) / guess * 1e3
    coarse_mv = float(np.median(list(local.values())))
    if min(local.values()) <= 0:
        raise lane.LaneError("a coarse code moves its threshold the wrong way")
    mv_per_ps = coarse_mv / steps["coarse_lsb_ps"]
    trim_mv = steps["trim_lsb_ps"] * mv_per_ps
    g0 = pad_info["cursors"][0] * 1e3
    mid = pad_info["mid"] * 1e3
    for line in LINES:
        code, flag = codes.trim_code(zero[line] * 1e3 - mid, trim_mv)
        code_set["t" + line] = code
        if flag:
            flags.append(f"trim of {line} at its end")
        target = TARGET_LINES[line[0]] * g0
        code, flag = codes.coarse_code(target, local.get(line, coarse_mv))
        code_set["c" + line] = code
        if flag:
            flags.append(f"coarse of {line} at its end")
    for tap_index, key in ((1, "tap1_swing_lsb_ps"), (2, "tap2_swing_lsb_ps")):
        cursor_mv = pad_info["cursors"][tap_index] * 1e3
        code, flag = codes.tap_code(cursor_mv, 1.0, steps[key] * mv_per_ps)
        code_set[f"w{tap_index}"] = code
        if flag:
            flags.append(f"tap {tap_index} past its range")
    found = {"mid_mv": mid, "coarse_lsb_mv": coarse_mv, "trim_lsb_mv": trim_mv, "mv_per_ps": mv_per_ps,
             "g0_mv": g0, "g1_mv": pad_info["cursors"][1] * 1e3, "g2_mv": pad_info["cursors"][2] * 1e3}
    for line, value in local.items():
        found[f"coarse_lsb_{line}_mv"] = value
    return code_set, found, flags


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor lane")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stage", default="all", choices=["codes", "all"])
    parser.add_argument("--plot", default=None)
    parser.add_argument("--reuse", default=None, help="codes.json of an earlier run at this corner")
    args, _ = parser.parse_known_args(argv)
    ctx = spice.bench_context("lane", CELLS, argv)
    if ctx["corner"] not in CLOSED_CORNERS:
        raise lane.LaneError(f"the lane is closed at {', '.join(CLOSED_CORNERS)} only; at {ctx['corner']} its clock "
                             "phase and code plan are not worked out yet, so it prints no figure")
    levels, preamble = prbs.lane_pattern()
    levels = np.concatenate([levels, levels[preamble:preamble + 1]])
    if args.reuse:
        saved = json.loads(Path(args.reuse).read_text())
        code_set = saved["codes"]
        pad_info = {"delay": saved["pad"]["delay"], "mid": saved["pad"]["mid"],
                    "cursors": {int(k): v for k, v in saved["pad"]["cursors"].items()}}
        clock_delay = saved["clock_delay"]
        print(f"# codes reused from {args.reuse}")
        return run_lane(ctx, args, levels, preamble, code_set, pad_info, clock_delay)

    # block runs, side by side
    guess = zero_codes()
    for line in LINES:
        if line[0] == "h":
            guess["c" + line] = codes.CODE_MID - COARSE_GUESS
        if line[0] == "l":
            guess["c" + line] = codes.CODE_MID + COARSE_GUESS
    near = np.arange(-0.024, 0.0241, 0.004)
    far = np.arange(0.030, 0.1201, 0.006)
    far = np.ravel(np.column_stack([far, -far]))
    with ThreadPoolExecutor(max_workers=5) as pool:
        zero_job = pool.submit(run_scan, ctx, zero_codes(), near, "scan_zero")
        wide_job = pool.submit(run_scan, ctx, guess, far, "scan_wide", [l for l in LINES if l[0] != "m"])
        pad_job = pool.submit(run_pad, ctx, levels[:64])
        clock_job = pool.submit(run_clock, ctx)
        steps_job = pool.submit(run_tap_steps, ctx)
        zero, _ = zero_job.result()
        wide, _ = wide_job.result()
        pad_info = pad_job.result()
        launch_phase = clock_job.result()
        steps = steps_job.result()

    code_set, found, flags = find_codes(ctx, pad_info, steps, zero, wide)
    for line in LINES:
        print(f"offset_{line}_mv = {zero[line] * 1e3:.2f}")
    for key, value in {**steps, **found}.items():
        print(f"{key} = {value:.4g}")
    print("# codes: " + json.dumps(code_set))
    for flag in flags:
        print(f"# code finder: {flag}")
    # sample the even phase on symbol centres: the launch lands where the pad run's eye is widest
    centre0 = T0 + TX_LATENCY.get(ctx["corner"], TX_LATENCY["tt"]) + pad_info["delay"] + 0.5 * lane.UI
    clock_delay = float(np.mod(centre0 - launch_phase, PERIOD))
    print(f"clock_delay_ps = {clock_delay * 1e12:.2f}")
    saved = {"codes": code_set, "found": found, "flags": flags, "clock_delay": clock_delay,
             "pad": {"delay": pad_info["delay"], "mid": pad_info["mid"], "cursors": pad_info["cursors"]}}
    (ctx["dir"] / "codes.json").write_text(json.dumps(saved, indent=1))
    if args.stage == "codes":
        return 0
    return run_lane(ctx, args, levels, preamble, code_set, pad_info, clock_delay)


def run_lane(ctx, args, levels, preamble, code_set, pad_info, clock_delay):
    centre0 = T0 + TX_LATENCY.get(ctx["corner"], TX_LATENCY["tt"]) + pad_info["delay"] + 0.5 * lane.UI

    text, probes = lane_deck(ctx, levels, code_set, clock_delay)
    spice.run(text, ctx["dir"] / "lane", "lane")
    time, waves = spice.read_wrdata(ctx["dir"] / "lane" / "lane.dat", len(probes))
    figures = analyse(ctx, levels, preamble, probes, time, waves, pad_info, code_set)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    plot = Path(args.plot) if args.plot else ctx["dir"] / "eye.png"
    eye_plot(ctx, time, column(probes, waves, "v(pad)"), column(probes, waves, "v(xrx.vref)"), centre0, plot)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, lane.LaneError, codes.CodeError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
