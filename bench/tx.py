"""TX bench: bench data and clocks into the transmitter, 100/100 ohm termination, levels and timing."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from initap import prbs, spice, txmeasure  # noqa: E402

CELLS = ["tx_mux2", "tx_mux2hr", "tx_predrv", "tx_sst", "tx_level", "tx_ckbuf"]
UI = 1e-12 * 1000 / 12          # 83.33 ps
WORD = 8 * UI                   # one ck15 period
T0 = 200e-12                    # first rising edge of all three clocks
EDGE = 17e-12                   # bench source edges
SETTLE = 2                      # words of level 0 before the level words
LEVEL_WORDS = [0, 1, 2, 3]
ALTERNATE_WORDS = 1             # 0, 3, 0, 3 ... for skew and duty
PRBS_SYMBOLS = 32
TAIL = 1                        # words after the pattern for the latency


def symbols(prbs_symbols=PRBS_SYMBOLS):
    """The sent symbol stream, word by word, and the index ranges of each part."""
    if prbs_symbols <= 0 or prbs_symbols % 8:
        raise ValueError("the PRBS part must be whole words of 8 symbols")
    seq = [0] * (8 * SETTLE)
    parts = {"level": len(seq)}
    for level in LEVEL_WORDS:
        seq += [level] * 8
    parts["alternate"] = len(seq)
    seq += [0, 3] * (4 * ALTERNATE_WORDS)
    parts["prbs"] = len(seq)
    bits = prbs.prbs(7, 2 * prbs_symbols)
    seq += [int(x) for x in prbs.gray_to_level(bits[0::2], bits[1::2])]
    parts["end"] = len(seq)
    seq += [0] * (8 * TAIL)
    return np.array(seq), parts


def pwl(values, vdd):
    """A bench PWL that changes at the falling edges of ck15, half a word after the 1.5 GHz stage takes it."""
    points = [(0.0, values[0] * vdd)]
    for n in range(1, len(values)):
        t = T0 + (n - 0.5) * WORD
        points.append((t - EDGE / 2, values[n - 1] * vdd))
        points.append((t + EDGE / 2, values[n] * vdd))
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in points)


def clock(name, period, vdd):
    # 50 % crossing of the rising edge at T0
    return (f"V{name} src_{name} vss pulse(0 {vdd} {T0 - EDGE / 2:.4e} {EDGE:.2e} {EDGE:.2e} "
            f"{period / 2 - EDGE:.4e} {period:.4e})\nR{name} src_{name} {name} 50")


def deck(context, seq):
    vdd = context["vdd"]
    words = len(seq) // 8
    msb, lsb = prbs.level_to_planes(seq)
    lines = [f".include {Path(context['header']).resolve()}", ".param mism=0",
             f".include {Path(context['netlist']).resolve()}",
             f".include {ROOT / 'spice' / 'tx.sp'}", "Vss vss 0 0"]
    lines.append("* supplies through 0.1 nH and damped on-die decoupling; they ramp up so that the start is all zero")
    for supply in ("vdd", "vddq"):
        lines += [f"V{supply} src_{supply} vss pwl(0 0 100p {vdd})", f"L{supply} src_{supply} {supply} 0.1n",
                  f"C{supply} {supply} esr_{supply} 20p", f"R{supply} esr_{supply} vss 0.5"]
    lines += ["* receiver model: 100/100 ohm to its own supply, its pad capacitance",
              f"Vrx vddq_rx vss pwl(0 0 100p {vdd})", "Rt1 pad vddq_rx 100", "Rt2 pad vss 100", "Crx pad vss {cpad*cspread}"]
    lines += [clock("ck6", WORD / 4, vdd), clock("ck3", WORD / 2, vdd), clock("ck15", WORD, vdd)]
    ports = []
    for plane, bits in (("dm", msb), ("dl", lsb)):
        for k in range(8):
            values = bits[k::8]
            lines.append(f"V{plane}_{k} src_{plane}_{k} vss pwl({pwl(values, vdd)})")
            lines.append(f"R{plane}_{k} src_{plane}_{k} {plane}_{k} 50")
            ports.append(f"{plane}_{k}")
    lines.append("* ammeter at the transmitter's vddq pin, on the die side of the supply network")
    lines.append("Vmq vddq vddq_tx 0")
    lines.append(f"Xtx {' '.join(ports)} ck6 ck3 ck15 pad vdd vddq_tx vss tx")
    stop = T0 + (words + 1) * WORD
    probes = ["v(pad)", "i(vvddq)", "i(vvdd)", "v(xtx.msb)", "v(xtx.lsb)", "v(xtx.pu0)", "v(xtx.pd0)",
              "v(xtx.pu8)", "v(xtx.pd8)", "v(xtx.xs0.up)", "v(xtx.xs0.dn)", "v(vddq)", "v(xtx.c6)",
              "v(xtx.c3)", "v(xtx.c15)", "v(ck15)", "i(vmq)"]
    lines += [f".tran 2p {stop:.4e} 0 2p", ".options method=gear reltol=1e-3",
              ".control", "run", f"wrdata tx_wave.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def crossings(t, v, level, direction):
    """Times where V crosses LEVEL (direction +1 rising, -1 falling), linearly interpolated."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in index:
        rising = above[i + 1]
        if direction == 0 or (direction > 0) == rising:
            out.append(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return np.array(out)


def window_mean(t, v, start, stop):
    mask = (t >= start) & (t <= stop)
    if mask.sum() < 3:
        raise spice.SimError(f"no samples between {start:.3e} and {stop:.3e}")
    return float(np.mean(v[mask]))


def edge_time(t, v, low, high, start, stop):
    """Slowest 10-90 % edge (either way) of V between START and STOP."""
    worst = 0.0
    lo, hi = low + 0.1 * (high - low), low + 0.9 * (high - low)
    for direction in (1, -1):
        a = crossings(t, v, lo, direction)
        b = crossings(t, v, hi, direction)
        a = a[(a > start) & (a < stop)]
        b = b[(b > start) & (b < stop)]
        for x in (a if direction > 0 else b):
            later = (b if direction > 0 else a)
            later = later[later > x]
            if len(later) and later[0] - x < 60e-12:
                worst = max(worst, later[0] - x)
    if worst == 0.0:
        raise spice.SimError("no edge found")
    return worst


def measure(context, seq, parts, data):
    t = data[:, 0]
    col = lambda k: data[:, 2 * k + 1]
    pad, iq, idd, msb, lsb = col(0), -col(1), -col(2), col(3), col(4)
    pu0, pd0, pu8, pd8, up0, dn0, vddq = col(5), col(6), col(7), col(8), col(9), col(10), col(11)
    c6, c3, c15, ck15, iqpin = col(12), col(13), col(14), col(15), col(16)
    vdd = context["vdd"]
    rspread = context["params"]["rspread"]
    # latency: the level-1 word's first 50 % crossing between levels 0 and 1
    first = parts["level"] + 8
    word_start = T0 + (first // 8) * WORD
    low = window_mean(t, pad, word_start - 0.5 * WORD, word_start)
    cross = crossings(t, pad, low + 0.04, 1)
    cross = cross[cross > word_start]
    if not len(cross):
        raise spice.SimError("pad never leaves level 0")
    # a first latency from a 40 mV step, refined below at the 0-1 midpoint once the levels are known
    latency = cross[0] - word_start

    def centre(n):
        return word_start + latency + (n - first + 0.5) * UI

    levels, share_p, share_n, currents, pin = [], [], [], [], []
    for k in range(4):
        n0 = parts["level"] + 8 * LEVEL_WORDS.index(k)
        a, b = centre(n0 + 2) - UI / 2, centre(n0 + 7)
        levels.append(window_mean(t, pad, a, b))
        currents.append(window_mean(t, iq, a, b))
        pin.append(window_mean(t, iqpin, a, b))
        vq, vpad = window_mean(t, vddq, a, b), levels[-1]
        if k == 3:
            up = window_mean(t, up0, a, b)
            share_p.append((vq - up) / (vq - vpad))
        if k == 0:
            dn = window_mean(t, dn0, a, b)
            share_n.append(dn / vpad)
    mid01 = (levels[0] + levels[1]) / 2
    cross = crossings(t, pad, mid01, 1)
    cross = cross[cross > word_start - UI]
    latency = cross[0] - word_start
    fig = {"rlm": txmeasure.rlm(levels)}
    for k in range(4):
        fig[f"v{k}_mv"] = levels[k] * 1e3
        fig[f"iq{k}_ma"] = currents[k] * 1e3
    fig["iq_ripple_ma"] = (max(currents) - min(currents)) * 1e3
    for k in range(4):
        fig[f"vddq_level_ma_{k}"] = pin[k] * 1e3
    # driver's output resistance from the swing into the bench's 50 ohm Thevenin termination
    fig["rout_ohm"] = 50 * (vdd / (levels[3] - levels[0]) - 1)
    fig["ron_share_pct"] = 100 * max(share_p + share_n)
    fig["ron_share_p_pct"] = 100 * share_p[0]
    fig["ron_share_n_pct"] = 100 * share_n[0]
    fig["latency_ps"] = latency * 1e12
    # alternate section: msb and lsb toggle each UI
    # the half-rate outputs lead the pad by the pre-driver and driver delay
    a0 = T0 + (parts["alternate"] // 8) * WORD + latency - 90e-12
    a1 = a0 + ALTERNATE_WORDS * WORD
    em = crossings(t, msb, vdd / 2, 0)
    el = crossings(t, lsb, vdd / 2, 0)
    em = em[(em > a0) & (em < a1)]
    el = el[(el > a0) & (el < a1)]
    if len(em) < 7 or len(el) < 7:
        raise spice.SimError("the half-rate outputs do not toggle in the alternate section")
    pairs = [el[np.argmin(np.abs(el - x))] - x for x in em]
    fig["mux_skew_ps"] = float(np.max(np.abs(pairs))) * 1e12
    duty = []
    for edges in (em, el):
        widths = np.diff(edges)
        duty.append(abs(np.mean(widths[0::2]) - np.mean(widths[1::2])) / 2)
    fig["duty_error_ps"] = max(duty) * 1e12
    ckduty = []
    for wave, period in ((c6, WORD / 4), (c3, WORD / 2), (c15, WORD)):
        r = crossings(t, wave, vdd / 2, 1)
        f = crossings(t, wave, vdd / 2, -1)
        r = r[r > T0 + WORD]
        highs = [f[f > x][0] - x for x in r[:-1] if len(f[f > x])]
        ckduty.append(abs(np.mean(highs) - period / 2))
    fig["ckbuf_duty_error_ps"] = max(ckduty) * 1e12
    r15 = crossings(t, c15, vdd / 2, 1)
    fig["ckbuf_delay_ps"] = (r15[r15 > T0][0] - T0) * 1e12
    # pre-driver edges at the sst gates over the alternate and prbs parts
    e0 = T0 + (parts["alternate"] // 8) * WORD
    e1 = T0 + (parts["end"] // 8 + 1) * WORD
    fig["predrv_edge_pu_ps"] = 1e12 * max(edge_time(t, w, 0.0, vdd, e0, e1) for w in (pu0, pu8))
    fig["predrv_edge_pd_ps"] = 1e12 * max(edge_time(t, w, 0.0, vdd, e0, e1) for w in (pd0, pd8))
    fig["predrv_edge_ps"] = max(fig["predrv_edge_pu_ps"], fig["predrv_edge_pd_ps"])
    # pad edges between levels 0 and 3 over the alternate word
    p0 = T0 + (parts["alternate"] // 8) * WORD + latency - UI / 2
    fig["pad_edge_ps"] = 1e12 * edge_time(t, pad, levels[0], levels[3], p0, p0 + ALTERNATE_WORDS * WORD)
    # prbs: sample the pad at each symbol centre, decode by the measured levels
    sent = seq[parts["prbs"]:parts["end"]]
    got = txmeasure.decode([float(np.interp(centre(n), t, pad)) for n in range(parts["prbs"], parts["end"])], levels)
    fig["symbols"] = len(sent)
    fig["symbol_errors"] = int(np.sum(np.array(got) != sent))
    # every symbol of the stream, level words included
    allgot = txmeasure.decode([float(np.interp(centre(n), t, pad)) for n in range(parts["level"], parts["end"])], levels)
    fig["stream_errors"] = int(np.sum(np.array(allgot) != seq[parts["level"]:parts["end"]]))
    pmask = (t > T0 + (parts["prbs"] // 8) * WORD) & (t < T0 + (parts["end"] // 8) * WORD)
    fig["vddq_pp_mv"] = float(np.ptp(vddq[pmask])) * 1e3
    span = t[pmask][-1] - t[pmask][0]
    fig["energy_pj_per_symbol"] = float(np.trapezoid((iq + idd)[pmask], t[pmask])) * vdd / (span / UI) * 1e12
    # the driver's vddq pin over the prbs part: peak-to-peak as drawn and over a one-UI running mean
    p0, p1 = t[pmask][0], t[pmask][-1]
    fig["vddq_ripple_ma"] = txmeasure.ripple(t, iqpin, p0, p1) * 1e3
    fig["vddq_ripple_ui_ma"] = txmeasure.ripple(t, iqpin, p0, p1, width=UI) * 1e3
    fig["vddq_mean_ma"] = float(np.trapezoid(iqpin[pmask], t[pmask])) / span * 1e3
    if fig["vddq_mean_ma"] <= 0:
        raise spice.SimError("the vddq pin current comes out negative: the ammeter is reversed")
    # two bits a symbol
    fig["vddq_energy_pj_per_bit"] = fig["vddq_mean_ma"] * 1e-3 * vdd * UI / 2 * 1e12
    fig["energy_pj_per_bit"] = fig["energy_pj_per_symbol"] / 2
    return fig


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--symbols", type=int, default=PRBS_SYMBOLS)
    extra, _ = parser.parse_known_args(argv)
    context = spice.bench_context("tx", CELLS, argv)
    seq, parts = symbols(extra.symbols)
    text, probes = deck(context, seq)
    spice.run(text, context["dir"], "tx")
    data = np.loadtxt(Path(context["dir"]) / "tx_wave.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(probes):
        raise spice.SimError(f"tx_wave.txt: expected {2 * len(probes)} columns, found {data.shape}")
    fig = measure(context, seq, parts, data)
    print(f"* tx bench at {context['corner']}, schematic (transistors), run folder {context['dir']}")
    for key, value in fig.items():
        print(f"{key} = {value:.6g}")
    spice.print_cpu()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, ValueError, OSError) as error:
        print(f"tx bench failed: {error}", file=sys.stderr)
        sys.exit(1)
