import re
import sys
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from initap import lane, spice  # noqa: E402
from initap.spice import SimError  # noqa: E402

CELLS = ["rx_ckrx", "rx_ckbuf", "rx_dmx"]
PERIOD = 1 / 6e9
EDGE = 15e-12
# rx_pd's d changes this long after its own launch pulse rises, with the edges at the detector about
# 120 ps after the launch (pd bench, runs/pd/CORNER): earliest (d rising after a 10 ps decision) and
# latest (d falling after a 0.1 ps decision)
DATA_AFTER_EN = {"tt": (143.2e-12, 167.8e-12), "ss": (159.4e-12, 187.5e-12), "ff": (140.9e-12, 159.7e-12)}
STREAMS = ["eh", "em", "el", "oh", "om", "ol"]
SHOWN = ["eh", "oh"]
SETUP_OFFSETS = np.arange(-4, 41, 2) * 1e-12
HOLD_OFFSETS = np.arange(-24, 21, 2) * 1e-12
PUSHOUT = 0.10
SETTLE = 0.8e-9
# the coupling capacitors of rx_ckrx settle from the start over about 1.5 ns: clock figures from 3 ns
CLOCK_STOP = 4.5e-9
CLOCK_AFTER = 3.0e-9
WORDS = 6
NOISE_NODES = ["out1_p", "out1_n", "out2_p", "out2_n"]
SEEDS = [2, 3, 4, 5, 6]


# ---------------------------------------------------------------- measurement arithmetic

def check_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise SimError("waveform missing or of unequal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SimError("waveform holds non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise SimError("waveform time does not increase")
    return t, v


def crossings(t, v, level, direction):
    """Times where v crosses level, rising (+1) or falling (-1), linearly interpolated."""
    t, v = check_wave(t, v)
    above = v > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def high_times(t, v, level, after=0.0):
    """Widths of the complete high pulses that start after a time."""
    rises = crossings(t, v, level, +1)
    falls = crossings(t, v, level, -1)
    rises = rises[rises >= after]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if len(widths) < 2:
        raise SimError("fewer than two complete pulses")
    return np.array(widths)


def duty_error(t, v, level, period, after=0.0):
    """Mean high time less half the period; a waveform whose period is off raises."""
    rises = crossings(t, v, level, +1)
    rises = rises[rises >= after]
    if rises.size < 3:
        raise SimError("fewer than three rising edges")
    measured = np.mean(np.diff(rises))
    if abs(measured - period) > 0.02 * period:
        raise SimError(f"period {measured * 1e12:.1f} ps, expected {period * 1e12:.1f} ps")
    return float(np.mean(high_times(t, v, level, after)) - period / 2)


def half_period_skew(first, second, period):
    """Mean of (each edge of second less the edge of first before it) less half the period."""
    first = np.asarray(first)
    gaps = []
    for edge in np.asarray(second):
        before = first[first < edge]
        if before.size:
            gaps.append(edge - before[-1])
    if len(gaps) < 2:
        raise SimError("too few edge pairs for a skew")
    gaps = np.array(gaps)
    if np.ptp(gaps) > 0.1 * period:
        raise SimError("edge pairs do not repeat")
    return float(np.mean(gaps) - period / 2)


def first_passing(offsets, passed):
    """Smallest offset from which every larger offset passes."""
    offsets = np.asarray(offsets)
    passed = np.asarray(passed, dtype=bool)
    order = np.argsort(offsets)
    offsets, passed = offsets[order], passed[order]
    if not passed[-1]:
        raise SimError("the largest offset fails: sweep range too short")
    if passed.all():
        raise SimError("every offset passes: sweep range too short")
    last_fail = np.nonzero(~passed)[0][-1]
    return float(offsets[last_fail + 1])


def best_phase(changes, period, setup, hold, start=0.0, span=None, step=0.1e-12):
    """Sampling phase (mod period, searched from start over span) that maximises the worse of setup
    and hold slack over data changes. Returns phase, setup slack, hold slack."""
    changes = np.mod(np.asarray(changes, dtype=float), period)
    if changes.size == 0:
        raise SimError("no data changes")
    phases = np.mod(start + np.arange(0, span or period, step), period)
    after = np.mod(phases[:, None] - changes[None, :], period)
    before = np.mod(changes[None, :] - phases[:, None], period)
    setup_slack = after.min(axis=1) - setup
    hold_slack = before.min(axis=1) - hold
    worst = np.minimum(setup_slack, hold_slack)
    best = int(np.argmax(worst))
    return float(phases[best]), float(setup_slack[best]), float(hold_slack[best])


def slack(edges, changes, setup, hold):
    """Worst setup and hold slack of sampling edges against data change times."""
    changes = np.sort(np.asarray(changes))
    setups, holds = [], []
    for edge in edges:
        before = changes[changes <= edge]
        after = changes[changes > edge]
        if before.size == 0 or after.size == 0:
            continue
        setups.append(edge - before[-1] - setup)
        holds.append(after[0] - edge - hold)
    if not setups:
        raise SimError("no sampling edge lies between data changes")
    return float(min(setups)), float(min(holds))


def sample(times, values, at, unknown=None):
    """Value of a stepwise stream (value k from times[k]) at each instant of at; before the stream
    starts, unknown if given, else an error."""
    index = np.searchsorted(np.asarray(times), np.asarray(at), side="right") - 1
    if np.any(index < 0) and unknown is None:
        raise SimError("sampled before the stream starts")
    values = np.append(np.asarray(values), unknown if unknown is not None else 0)
    return values[index]


def prbs7(count, skip=0):
    state = 0x7F
    bits = []
    for _ in range(count + skip):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits[skip:]


def tree_model(changes, bits, ck3o, ck3ob, ck15o, ck15ob):
    """Ideal logic of one stream's tree at the measured clock edges: the 4 outputs per word (the lane's
    comparison uses the same model)."""
    return lane.tree_words(changes, bits, ck3o, ck3ob, ck15o, ck15ob)


def pwl(times, values, high):
    """Bench PWL of a stepwise 0/1 stream whose crossings fall at the given times."""
    points = [(0.0, values[0] * high)]
    level = values[0]
    for time, value in zip(times[1:], values[1:]):
        if value != level:
            points.append((time - EDGE / 2, level * high))
            points.append((time + EDGE / 2, value * high))
            level = value
    return " ".join(f"{p[0]:.4e} {p[1]:.4f}" for p in points)


# ---------------------------------------------------------------- decks

def device(name, d, g, s, kind, fins):
    body = "vdd" if kind.startswith("p") else "0"
    return (f"{name} {d} {g} {s} {body} {kind} l=20n nfin={fins} asej={{{fins}*1.458e-15}} "
            f"adej={{{fins}*1.458e-15}} psej={{{fins}*1.08e-7}} pdej={{{fins}*1.08e-7}} "
            "delvtrand={mism*agauss(0,sigvt,1)}\n")


def load_inverter(name, node):
    """The input stage of a next flop, as the load of a flop's q."""
    return (device(f"N{name}p", f"{name}_y", node, "vdd", "pmos_rvt", 1)
            + device(f"N{name}n", f"{name}_y", node, "0", "nmos_rvt", 1))


def head(context, mism, header=None):
    header = header or context["header"]
    return (f"* rxclock {context['corner']}\n.include {header}\n.param mism={mism}\n"
            f".include {context['netlist']}\nVdd vdd 0 {{vdd}}\n")


def seeded_header(context, seed, folder):
    """The corner's header with another mismatch seed (a second .option seed is not obeyed)."""
    text = Path(context["header"]).read_text()
    if not re.search(r"^\.option seed=\d+\s*$", text, re.MULTILINE):
        raise SimError("no .option seed line in the header")
    path = Path(folder) / "header_seed.spice"
    path.write_text(re.sub(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.MULTILINE))
    return path


def clock_front(phase3, phase15):
    """wck through 50 ohm into a 100/100 ohm termination at each leg, ck3 and ck15 through 50 ohm.

    wck starts at its mean, so that the coupling capacitors start charged to it; the latches of the
    receiver get a starting state (.ic) because a symmetric operating point does not converge."""
    high = "{vdd}"
    return f"""Vwp swp 0 sin({{vdd/2}} 0.15 6e9 0 0 0)
Vwn swn 0 sin({{vdd/2}} 0.15 6e9 0 0 180)
Rsp swp wckp 50
Rsn swn wckn 50
Rtp1 wckp vdd {{100*rspread}}
Rtp2 wckp 0 {{100*rspread}}
Rtn1 wckn vdd {{100*rspread}}
Rtn2 wckn 0 {{100*rspread}}
Xckrx wckp wckn ck ckb vdd 0 rx_ckrx
Xckbuf ck ckb ck3 ck15 en_e en_o ck3o ck3ob ck15o ck15ob vdd 0 rx_ckbuf
Cen_e en_e 0 {{6f*cspread+cwire}}
Cen_o en_o 0 {{6f*cspread+cwire}}
V3 s3 0 pulse(0 {high} {phase3 - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} {2 * PERIOD / 2 - EDGE:.4e} {2 * PERIOD:.4e})
V15 s15 0 pulse(0 {high} {phase15 - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} {4 * PERIOD / 2 - EDGE:.4e} {4 * PERIOD:.4e})
R3 s3 ck3 50
R15 s15 ck15 50
.ic v(ck)=0 v(ckb)={high}
"""


def tree(data_sources):
    """Each stream 6 -> 3 -> 1.5 GHz with retiming, 9 flops; streams not shown load the clocks with
    the first stage of each flop, the clock pin's only load."""
    text = ""
    for s in STREAMS:
        flops = [("f1a", f"d_{s}", "ck3o", f"q1a_{s}"), ("f1b", f"d_{s}", "ck3ob", f"q1b_{s}"),
                 ("f1r", f"q1b_{s}", "ck3o", f"q1r_{s}"), ("f2a", f"q1a_{s}", "ck15o", f"w0_{s}"),
                 ("f2b", f"q1a_{s}", "ck15ob", f"p1_{s}"), ("f2br", f"p1_{s}", "ck15o", f"w1_{s}"),
                 ("f2c", f"q1r_{s}", "ck15o", f"w2_{s}"), ("f2d", f"q1r_{s}", "ck15ob", f"p3_{s}"),
                 ("f2dr", f"p3_{s}", "ck15o", f"w3_{s}")]
        if s not in SHOWN:
            for name, _, clock, _ in flops:
                text += load_inverter(f"{name}_{s}", clock)
            continue
        text += data_sources.get(s, f"Vd_{s} d_{s} 0 0\n")
        for name, d, clock, q in flops:
            text += f"X{name}_{s} {d} {clock} {q} vdd 0 rx_dmx\n"
        for k in range(4):
            text += load_inverter(f"ld{k}_{s}", f"w{k}_{s}")
    return text


def seed_deck(context, header, stop=CLOCK_STOP):
    """Clock path alone at another mismatch seed; the tree's clock pins as their first stages."""
    shown = SHOWN[:]
    SHOWN.clear()
    try:
        body = tree({})
    finally:
        SHOWN.extend(shown)
    vectors = ["v(ck)", "v(ckb)", "v(en_e)", "v(en_o)"]
    return (head(context, 1, header) + clock_front(1e-9, 1e-9) + body
            + f".tran 0.5p {stop:.4e}\n.control\nrun\nwrdata waves.txt {' '.join(vectors)}\n.endc\n.end\n"), vectors


def run_seed(context, seed, vdd):
    folder = context["dir"] / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    deck, vectors = seed_deck(context, seeded_header(context, seed, folder))
    spice.run(deck, folder, "seed")
    t, w = waves(folder, vectors)
    half = vdd / 2
    en_e = crossings(t, w["v(en_e)"], half, +1)
    en_o = crossings(t, w["v(en_o)"], half, +1)
    return (duty_error(t, w["v(ck)"], half, PERIOD, CLOCK_AFTER),
            half_period_skew(en_e[en_e >= CLOCK_AFTER], en_o[en_o >= CLOCK_AFTER], PERIOD))


def clock_deck(context, phase3, phase15, stop, data_sources=None, extra=(), step="0.5p"):
    vectors = ["v(wckp)", "v(wckn)", "v(ck)", "v(ckb)", "v(en_e)", "v(en_o)", "v(ck3)", "v(ck15)",
               "v(ck3o)", "v(ck3ob)", "v(ck15o)", "v(ck15ob)"] + [f"v(xckrx.{n})" for n in NOISE_NODES] + list(extra)
    return (head(context, 1) + clock_front(phase3, phase15) + tree(data_sources or {})
            + f".tran {step} {stop:.4e}\n.control\nrun\nwrdata waves.txt {' '.join(vectors)}\n.endc\n.end\n"), vectors


FLOP_SETS = {
    # tag: data before 200 ps, from 200 ps, after the swept instant; swept instant is edge - offset
    # for setup rows and edge + offset for hold rows
    "sr": (0, 0, 1, -1, SETUP_OFFSETS),
    "sf": (1, 1, 0, -1, SETUP_OFFSETS),
    "hr": (0, 1, 0, +1, HOLD_OFFSETS),
    "hf": (1, 0, 1, +1, HOLD_OFFSETS),
}


def flop_deck(context, vdd):
    """Flops side by side, each with its own data timing against one clock edge at 300 ps."""
    edge = 300e-12
    text = head(context, 0)
    text += (f"Vck sck 0 pulse(0 {vdd} {100e-12 - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} "
             f"{100e-12 - EDGE:.4e} 200p)\nRck sck fck 50\n")
    names = []
    for tag, (first, middle, last, sign, offsets) in FLOP_SETS.items():
        for k, offset in enumerate(offsets):
            name = f"{tag}{k}"
            at = edge + sign * offset
            points = [(0, first), (200e-12 - EDGE / 2, first), (200e-12 + EDGE / 2, middle),
                      (at - EDGE / 2, middle), (at + EDGE / 2, last)]
            wave = " ".join(f"{p[0]:.4e} {p[1] * vdd:.4f}" for p in points)
            text += f"Vd_{name} sd_{name} 0 pwl({wave})\nRd_{name} sd_{name} d_{name} 50\n"
            text += f"X{name} d_{name} fck q_{name} vdd 0 rx_dmx\n"
            # the slave holds q while ck is low, either way at the operating point: start it at the first value
            text += f".ic v(q_{name})={first * vdd:.4f}\n"
            text += load_inverter(f"l_{name}", f"q_{name}")
            names.append(name)
    vectors = ["v(fck)"] + [f"v(q_{n})" for n in names]
    text += f".tran 0.5p 450p\n.control\nrun\nwrdata waves.txt {' '.join(vectors)}\n.endc\n.end\n"
    return text, vectors, edge


def flop_row(t, q, clock, rising, vdd):
    """Captured value right, clock-to-q, and whether q moved back after its edge."""
    final = q[t >= clock + 120e-12]
    if final.size == 0:
        raise SimError("flop run ends too early")
    captured = final.min() > 0.9 * vdd if rising else final.max() < 0.1 * vdd
    moves = crossings(t, q, vdd / 2, +1 if rising else -1)
    moves = moves[moves > clock - 5e-12]
    if not (captured and moves.size):
        return False, np.inf, False
    delay = moves[0] - clock
    later = q[(t > moves[0]) & (t <= clock + 150e-12)]
    settled = np.nonzero(later > 0.9 * vdd if rising else later < 0.1 * vdd)[0]
    if settled.size == 0:
        return False, np.inf, False
    later = later[settled[0]:]
    glitch = later.min() < 0.8 * vdd if rising else later.max() > 0.2 * vdd
    return True, delay, bool(glitch)


def noise_deck(context, pair):
    """Output noise of one stage of the receiver at its crossing, the operating point with zero input.

    The receiver comes first, as in the clock deck, so that it draws the same mismatch."""
    positive, negative = pair
    return (head(context, 1) + f"""Vwp swp 0 dc {{vdd/2}} ac 1
Vwn swn 0 dc {{vdd/2}}
Rsp swp wckp 50
Rsn swn wckn 50
Xckrx wckp wckn ck ckb vdd 0 rx_ckrx
Rtp1 wckp vdd {{100*rspread}}
Rtp2 wckp 0 {{100*rspread}}
Rtn1 wckn vdd {{100*rspread}}
Rtn2 wckn 0 {{100*rspread}}
Cl_ck ck 0 {{1f*cspread}}
Cl_ckb ckb 0 {{1f*cspread}}
.nodeset v(ck)=0 v(ckb)={{vdd}} v(xckrx.out3_p)={{vdd}} v(xckrx.out3_n)=0
.control
noise v(xckrx.{positive},xckrx.{negative}) Vwp dec 20 1e6 1e11
setplot noise2
print onoise_total
.endc
.end
""")


def random_jitter(noise_rms, t, difference, after):
    """Noise voltage over the mean slope of a differential node at its rising zero crossings."""
    edges = crossings(t, difference, 0.0, +1)
    edges = edges[edges >= after]
    if edges.size < 2:
        raise SimError("too few crossings for a slope")
    slope = np.mean(np.interp(edges, t, np.gradient(difference, t)))
    if slope <= 0 or noise_rms <= 0:
        raise SimError("no slope or no noise")
    return float(noise_rms / slope)


# ---------------------------------------------------------------- runs

def waves(folder, vectors):
    t, columns = spice.read_wrdata(Path(folder) / "waves.txt", len(vectors))
    return t, dict(zip(vectors, columns))


def run_flop(context, vdd):
    folder = context["dir"] / "flop"
    text, vectors, edge = flop_deck(context, vdd)
    spice.run(text, folder, "flop")
    t, w = waves(folder, vectors)
    clock = crossings(t, w["v(fck)"], vdd / 2, +1)
    clock = clock[np.argmin(np.abs(clock - edge))]
    rows = {}
    captures = {}
    for tag, (_, middle, last, _, offsets) in FLOP_SETS.items():
        captures[tag] = last if tag[0] == "s" else middle
        rows[tag] = [flop_row(t, w[f"v(q_{tag}{k})"], clock, captures[tag] == 1, vdd) for k in range(len(offsets))]
    nominal = {1: rows["sr"][-1][1], 0: rows["sf"][-1][1]}
    if not all(np.isfinite(v) for v in nominal.values()):
        raise SimError("flop: no clock-to-q at the earliest data")
    out = {}
    for tag, (_, _, _, _, offsets) in FLOP_SETS.items():
        limit = (1 + PUSHOUT) * nominal[captures[tag]]
        passed = [ok and delay <= limit and not glitch for ok, delay, glitch in rows[tag]]
        out[tag] = first_passing(offsets, passed)
    return {
        "setup": max(out["sr"], out["sf"]),
        "hold": max(out["hr"], out["hf"]),
        "clk_to_q": max(nominal.values()),
        "rows": out,
    }


def clock_figures(t, w, vdd, after):
    half = vdd / 2
    ck_rise = crossings(t, w["v(ck)"], half, +1)
    ck_rise = ck_rise[ck_rise >= after]
    wck = crossings(t, w["v(wckp)"] - w["v(wckn)"], 0.0, +1)
    delay = half_period_skew(wck[wck >= after - PERIOD], ck_rise, 2 * PERIOD) + PERIOD
    en_e = crossings(t, w["v(en_e)"], half, +1)
    en_o = crossings(t, w["v(en_o)"], half, +1)
    return {
        "duty_error": duty_error(t, w["v(ck)"], half, PERIOD, after),
        "duty_error_ckb": duty_error(t, w["v(ckb)"], half, PERIOD, after),
        "skew_eo": half_period_skew(en_e[en_e >= after], en_o[en_o >= after], PERIOD),
        "en_width": float(np.mean(high_times(t, w["v(en_e)"], half, after))),
        "en_width_o": float(np.mean(high_times(t, w["v(en_o)"], half, after))),
        "ckrx_delay": delay,
        "ck_rise": ck_rise,
        "en_e": en_e,
        "en_o": en_o,
    }


def main(argv=None):
    context = spice.bench_context("rxclock", CELLS, argv)
    vdd = context["vdd"]
    folder = context["dir"]

    # pass 1: clock path with the whole tree as load, data held low; flop sweep beside it
    stop1 = CLOCK_STOP
    phase3, phase15 = 1.0e-9, 1.0e-9
    deck1, vectors1 = clock_deck(context, phase3, phase15, stop1)
    with ThreadPoolExecutor(max_workers=2) as pool:
        flop_job = pool.submit(run_flop, context, vdd)
        clock_job = pool.submit(spice.run, deck1, folder / "clock", "clock")
        clock_job.result()
        flop = flop_job.result()
    t1, w1 = waves(folder / "clock", vectors1)
    t, w = t1, w1
    fig = clock_figures(t, w, vdd, SETTLE)
    settled = clock_figures(t, w, vdd, CLOCK_AFTER)
    half = vdd / 2
    ck3_in = crossings(t, w["v(ck3)"], half, +1)
    ck3_out = crossings(t, w["v(ck3o)"], half, +1)
    ck3b_out = crossings(t, w["v(ck3ob)"], half, -1)
    ck15_in = crossings(t, w["v(ck15)"], half, +1)
    ck15_out = crossings(t, w["v(ck15o)"], half, +1)
    ck15b_out = crossings(t, w["v(ck15ob)"], half, -1)
    for label, edges in (("ck3", ck3_in), ("ck3o", ck3_out), ("ck15", ck15_in), ("ck15o", ck15_out)):
        if edges.size == 0:
            raise SimError(f"no rising edge on {label}")
    ck3_delay = ck3_out[0] - ck3_in[0]
    ck15_delay = ck15_out[0] - ck15_in[0]
    ck3_skew = ck3b_out[np.argmin(np.abs(ck3b_out - ck3_out[0]))] - ck3_out[0]
    ck15_skew = ck15b_out[np.argmin(np.abs(ck15b_out - ck15_out[0]))] - ck15_out[0]

    # data plan: each stream changes at its launch edge + 15 ps
    en_e = fig["en_e"][fig["en_e"] >= SETTLE / 2]
    en_o = fig["en_o"][fig["en_o"] >= SETTLE / 2]
    start = en_e[0]
    setup, hold, tcq = flop["setup"], flop["hold"], flop["clk_to_q"]
    d_early, d_late = DATA_AFTER_EN[context["process"]]
    launches_eo = np.concatenate([en_e, en_o])
    # the window from the even change to the odd one; the other half-period is as good
    phase1, _, _ = best_phase(np.concatenate([launches_eo + d_early, launches_eo + d_late]), PERIOD, setup, hold,
                              start=en_e[0] + d_late, span=PERIOD / 2)
    # ck3o rising at phase1 (mod 166.7 ps), then ck15o mid-way through the 3 GHz words
    target3 = start + np.mod(phase1 - start, PERIOD) + 2 * PERIOD
    phase2, _, _ = best_phase(np.array([target3 + tcq]), 2 * PERIOD, setup, hold)
    target15 = target3 + np.mod(phase2 - target3, 2 * PERIOD)
    phase3 = target3 - ck3_delay
    phase15 = target15 - ck15_delay
    words = WORDS
    stop2 = phase15 + (words + 2) * 4 * PERIOD
    symbols = int((stop2 - start) / PERIOD) + 4
    data_sources, plans = {}, {}
    for index, s in enumerate(SHOWN):
        launches = (en_e if s[0] == "e" else en_o)
        first = launches[launches >= start - 1e-15][0]
        bits = prbs7(symbols, skip=17 * index)
        # d rises early (a set of the hold latch) and falls late (a reset)
        changes = first + PERIOD * np.arange(symbols) + np.where(np.array(bits) == 1, d_early, d_late)
        plans[s] = (changes, bits)
        data_sources[s] = f"Vd_{s} sd_{s} 0 pwl({pwl(changes, bits, vdd)})\nRd_{s} sd_{s} d_{s} 50\n"
    extra = [f"v(w{k}_{s})" for s in SHOWN for k in range(4)] + [f"v(d_{s})" for s in SHOWN]
    deck2, vectors2 = clock_deck(context, phase3, phase15, stop2, data_sources, extra, step="1p")
    with ThreadPoolExecutor(max_workers=2) as pool:
        tree_job = pool.submit(spice.run, deck2, folder / "tree", "tree")
        noise = {}
        for stage, pair in (("a", ("out1_p", "out1_n")), ("b", ("out2_p", "out2_n"))):
            figures, _ = spice.run(noise_deck(context, pair), folder / f"noise_{stage}", "noise", required=["onoise_total"])
            noise[stage] = figures["onoise_total"]
        tree_job.result()
    rj_stage1 = random_jitter(noise["a"], t1, w1["v(xckrx.out1_p)"] - w1["v(xckrx.out1_n)"], CLOCK_AFTER)
    rj_stage2 = random_jitter(noise["b"], t1, w1["v(xckrx.out2_p)"] - w1["v(xckrx.out2_n)"], CLOCK_AFTER)
    with ThreadPoolExecutor(max_workers=2) as pool:
        spread = list(pool.map(lambda seed: run_seed(context, seed, vdd), SEEDS))
    t, w = waves(folder / "tree", vectors2)
    fig2 = clock_figures(t, w, vdd, SETTLE)
    duties = [settled["duty_error"]] + [d for d, _ in spread]
    skews = [settled["skew_eo"]] + [k for _, k in spread]
    ck3o = crossings(t, w["v(ck3o)"], half, +1)
    ck3ob = crossings(t, w["v(ck3ob)"], half, +1)
    ck15o = crossings(t, w["v(ck15o)"], half, +1)
    ck15ob = crossings(t, w["v(ck15ob)"], half, +1)
    ck3_pin = crossings(t, w["v(ck3)"], half, +1)
    ck15_pin = crossings(t, w["v(ck15)"], half, +1)
    errors, compared = 0, 0
    setups, holds = [], []
    for s in SHOWN:
        changes, bits = plans[s]
        measured = crossings(t, w[f"v(d_{s})"], half, +1).tolist() + crossings(t, w[f"v(d_{s})"], half, -1).tolist()
        if not measured:
            raise SimError(f"stream {s} never changes")
        edges1 = np.sort(np.concatenate([ck3o, ck3ob]))
        edges1 = edges1[edges1 > changes[0]]
        setups_s, holds_s = slack(edges1, np.sort(measured), setup, hold)
        setups.append(setups_s)
        holds.append(holds_s)
        use3 = ck3o[ck3o > changes[0]]
        use3b = ck3ob[ck3ob > changes[0]]
        stage2_changes = np.sort(use3) + tcq
        for edges, moves in ((np.sort(np.concatenate([ck15o, ck15ob])), stage2_changes),
                             (use3, use3b + tcq), (ck15o, ck15ob + tcq)):
            setup_slack, hold_slack = slack(edges[edges > moves[0]], moves, setup, hold)
            setups.append(setup_slack)
            holds.append(hold_slack)
        word_edges = ck15o[ck15o > use3[2]]
        expected = tree_model(changes, bits, use3, use3b, word_edges, ck15ob[ck15ob > use3[2]])
        for k in range(word_edges.size):
            at = word_edges[k] + 2 * PERIOD
            if at > t[-1] - PERIOD:
                break
            for bit in range(4):
                if expected[bit][k] < 0:
                    continue
                got = int(np.interp(at, t, w[f"v(w{bit}_{s})"]) > half)
                compared += 1
                errors += int(got != expected[bit][k])
    if compared < 4 * len(SHOWN) * (words - 3):
        raise SimError(f"only {compared} demux bits compared")

    ck_tree = fig2["ck_rise"]
    ref = ck_tree[ck_tree <= ck3_pin[-1]][-1]
    ck3_phase = np.mod(ck3_pin[-1] - ref, PERIOD)
    wck_phase = np.mod(ck3_phase + settled["ckrx_delay"], PERIOD)
    ck15_phase = np.mod(ck15_pin[-1] - ck3_pin[ck3_pin <= ck15_pin[-1]][-1], 2 * PERIOD)
    ps = 1e12
    print(f"duty_error_ps = {settled['duty_error'] * ps:.3f}")
    print(f"duty_error_ckb_ps = {settled['duty_error_ckb'] * ps:.3f}")
    print(f"skew_eo_ps = {settled['skew_eo'] * ps:.3f}")
    print(f"seeds = {len(duties)}")
    print(f"duty_error_worst_ps = {max(duties, key=abs) * ps:.3f}")
    print(f"skew_eo_worst_ps = {max(skews, key=abs) * ps:.3f}")
    print(f"en_width_ps = {settled['en_width'] * ps:.2f}")
    print(f"en_width_o_ps = {settled['en_width_o'] * ps:.2f}")
    print(f"ckrx_delay_ps = {settled['ckrx_delay'] * ps:.2f}")
    late = settled["ck_rise"][0]
    print(f"en_delay_ps = {(settled['en_e'][settled['en_e'] > late][0] - late) * ps:.2f}")
    print(f"ckrx_rj_ps = {rj_stage1 * ps:.3f}")
    print(f"ckrx_rj_bound_ps = {rj_stage2 * ps:.3f}")
    print(f"ck3_skew_ps = {ck3_skew * ps:.2f}")
    print(f"ck15_skew_ps = {ck15_skew * ps:.2f}")
    print(f"ck3_delay_ps = {ck3_delay * ps:.2f}")
    print(f"ck15_delay_ps = {ck15_delay * ps:.2f}")
    print(f"dmx_setup_ps = {setup * ps:.1f}")
    print(f"dmx_hold_ps = {hold * ps:.1f}")
    print(f"clk_to_q_ps = {tcq * ps:.2f}")
    print(f"ck3_phase_ps = {ck3_phase * ps:.1f}")
    print(f"ck3_phase_wck_ps = {wck_phase * ps:.1f}")
    print(f"ck15_phase_ck3_ps = {ck15_phase * ps:.1f}")
    print(f"dmx_setup_slack_ps = {min(setups) * ps:.1f}")
    print(f"dmx_hold_slack_ps = {min(holds) * ps:.1f}")
    print(f"dmx_bits = {compared}")
    print(f"dmx_errors = {errors}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SimError as error:
        print(f"rxclock: {error}", file=sys.stderr)
        sys.exit(1)
