#!/usr/bin/env python3
"""Tap bench: tap-1 and tap-2 swings, coarse and trim steps, sign and symmetry, arbiter and tap-1 loop."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from initap import spice, tapmeasure  # noqa: E402

PERIOD = 166.7
WIDTH = 115.0
EDGE = 18.0
LAUNCH = 20.0
UI = 83.3
SPREAD = 10.0
OUT_LOAD = "0.5f"       # pd input: arbiter and hold gates
IN_LOAD = "0.7f"        # two more lines on the converter output
SELECT_LOAD = "5.5f"    # three banks' select switches, 31 fins each
SELECT_WIRE = "1f"      # select route across three lines
SETTLE_PS = 0.1
RESOLVE_DT = 0.1
TAU_DT = 0.01


def bench_device(name, drain, gate, source, bulk, model, fins):
    return (f"N{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins} "
            f"asej={{{fins}*1.458e-15}} adej={{{fins}*1.458e-15}} psej={{{fins}*1.08e-7}} pdej={{{fins}*1.08e-7}}\n")


def chain(tag, start_ps, out):
    """Bench source through 50 ohm and two inverters, the edge that the converter gives a line."""
    src, mid = f"src_{tag}", f"mid_{tag}"
    return (f"v{tag} {src} vss pulse(0 {{vdd}} {start_ps:.4f}p {EDGE}p {EDGE}p {WIDTH - EDGE}p {PERIOD}p)\n"
            f"rsrc_{tag} {src} {src}r 50\n"
            + bench_device(f"chain1p_{tag}", mid, f"{src}r", "vdd", "vdd", "pmos_lvt", 2)
            + bench_device(f"chain1n_{tag}", mid, f"{src}r", "vss", "vss", "nmos_lvt", 2)
            + bench_device(f"chain2p_{tag}", out, mid, "vdd", "vdd", "pmos_lvt", 4)
            + bench_device(f"chain2n_{tag}", out, mid, "vss", "vss", "nmos_lvt", 4)
            + f"cin_{tag} {out} vss {IN_LOAD}\n")


def bits(value):
    if not 0 <= value <= 31:
        raise spice.SimError(f"code {value} outside 0..31")
    return ["vdd" if (value >> k) & 1 else "vss" for k in range(5)]


def level(on):
    if isinstance(on, str):
        return on
    return "vdd" if on else "vss"


def line(tag, coarse=16, trim=16, w2=0, w1=0, s2=(0, 0, 0), s1=(0, 0, 0), start=LAUNCH):
    text = chain(tag, start, f"in_{tag}")
    nodes = bits(coarse) + bits(trim) + bits(w2) + bits(w1) + [level(s) for s in s2] + [level(s) for s in s1]
    text += f"Xline_{tag} in_{tag} out_{tag} {' '.join(nodes)} vdd vss rx_tline\n"
    return text + f"cout_{tag} out_{tag} vss {OUT_LOAD}\n"


def buffer(tag, w2=0, w1=0, s2=(0, 0, 0), s1=(0, 0, 0), start=LAUNCH):
    text = chain(tag, start, f"in_{tag}")
    nodes = bits(w2) + bits(w1) + [level(s) for s in s2] + [level(s) for s in s1]
    text += f"Xbuf_{tag} in_{tag} out_{tag} {' '.join(nodes)} vdd vss rx_tbuf\n"
    return text + f"cout_{tag} out_{tag} vss {OUT_LOAD}\n"


def delay_measure(tag):
    return (f".meas tran delay_{tag} trig v(in_{tag}) val={{vdd/2}} rise=1 "
            f"targ v(out_{tag}) val={{vdd/2}} rise=1\n")


def deck(context, body, measures, stop_ps):
    return (f"* tap bench {context['corner']}\n.include {context['header']}\n.include {context['netlist']}\n"
            ".param mism=0\nvss vss 0 0\nvdd vdd vss {vdd}\n" + body + measures
            + f".tran 0.1p {stop_ps}p\n.option maxstep=0.5p\n.end\n")


def stop_time(context):
    return {"tt": 125, "ss": 165, "ff": 110}.get(context["process"], 165)


def delays(context, cases, name):
    """Delay in ps of each (tag, text) case, all in one deck."""
    body = "".join(text for _, text in cases)
    measures = "".join(delay_measure(tag) for tag, _ in cases)
    required = [f"delay_{tag}" for tag, _ in cases]
    figures, _ = spice.run(deck(context, body, measures, stop_time(context)), context["dir"], name,
                           required=required)
    return {tag: figures[f"delay_{tag}"] * 1e12 for tag, _ in cases}


HIGH = (0, 1)   # previous symbol above the threshold: line select (dn) low, buffer select (up) high
LOW = (1, 0)


def tap_cases(tap, code):
    """Line and buffer in both decision states with every bank of one tap selected alike."""
    cases = []
    for state, (line_select, buffer_select) in (("high", HIGH), ("low", LOW)):
        for part, select in (("line", line_select), ("buf", buffer_select)):
            selects = {"s1": (0, 0, 0), "s2": (0, 0, 0)}
            selects[tap] = (select,) * 3
            weights = {"w1": 0, "w2": 0}
            weights["w" + tap[1]] = code
            tag = f"{tap}_{code}_{state}_{part}"
            if part == "line":
                text = line(tag, w2=weights["w2"], w1=weights["w1"], s2=selects["s2"], s1=selects["s1"])
            else:
                text = buffer(tag, w2=weights["w2"], w1=weights["w1"], s2=selects["s2"], s1=selects["s1"])
            cases.append((tag, text))
    return cases


def threshold(values, tap, code, state):
    return tapmeasure.threshold_time(values[f"{tap}_{code}_{state}_line"], values[f"{tap}_{code}_{state}_buf"])


def pd_deck(context, dts, name, selects=None, extra="", measures_extra="", stop=None, launch=LAUNCH):
    """Arbiters with the P edge (a) ahead of the N edge (b) by each dt; grants loaded like the selects."""
    body, measures = "", ""
    for k, dt in enumerate(dts):
        tag = f"pd{k}"
        body += chain(f"{tag}a", launch, f"a_{tag}") + chain(f"{tag}b", launch + dt, f"b_{tag}")
        up = f"up_{tag}" if not selects else selects
        body += (f"Xpd_{tag} a_{tag} b_{tag} rck_{tag} {up} dn_{tag} q_{tag} qb_{tag} d_{tag} vdd vss rx_pd\n"
                 f"vrck_{tag} rck_{tag} vss 0\n")
        for port in ("dn", "q", "qb"):
            body += f"cload_{port}_{tag} {port}_{tag} vss {SELECT_LOAD}\n"
        if not selects:
            body += f"cload_up_{tag} up_{tag} vss {SELECT_LOAD}\n"
        measures += (f".meas tran grant_{tag} trig v(b_{tag}) val={{vdd/2}} rise=1 "
                     f"targ v({up}) val={{vdd/2}} rise=1\n")
    return deck(context, body + extra, measures + measures_extra, stop or stop_time(context) + 60)


def arbiter(context):
    dts = [RESOLVE_DT, TAU_DT]
    required = [f"grant_pd{k}" for k in range(len(dts))]
    figures, _ = spice.run(pd_deck(context, dts, "arbiter"), context["dir"], "arbiter", required=required)
    resolve = figures["grant_pd0"] * 1e12
    slow = figures["grant_pd1"] * 1e12
    return resolve, tapmeasure.tau(slow, resolve, RESOLVE_DT / TAU_DT)


def loop_points(context, offsets, name, final):
    """Tap-1 delay of three buffers whose edges reach their outputs OFFSETS ps after the deciding arbiter's
    later input; the arbiter's up drives their s1h selects, as it drives the other phase's buffers."""
    # the deciding arbiter launches late enough that every buffer edge starts after time zero
    launch = LAUNCH + final["delay"]
    body, measures = "", ""
    for k, offset in enumerate(offsets):
        tag = f"late{k}"
        body += buffer(tag, w1=31, s1=("up_sel", 0, 0), start=launch + offset - final["delay"])
        measures += delay_measure(tag)
        measures += (f".meas tran arrive_{tag} trig v(b_pd0) val={{vdd/2}} rise=1 "
                     f"targ v(out_{tag}) val={{vdd/2}} rise=1\n")
    required = ["grant_pd0"] + [f"delay_late{k}" for k in range(len(offsets))] + \
        [f"arrive_late{k}" for k in range(len(offsets))]
    body += f"cwire_sel up_sel vss {SELECT_WIRE}\n"
    text = pd_deck(context, [RESOLVE_DT], name, selects="up_sel", extra=body, measures_extra=measures,
                   stop=launch + stop_time(context) + max(offsets), launch=launch)
    figures, _ = spice.run(text, context["dir"], name, required=required)
    return [(figures[f"arrive_late{k}"] * 1e12, figures[f"delay_late{k}"] * 1e12) for k in range(len(offsets))]


def sweeps(context, jobs_allowed):
    """Delays of lines and buffers over the tap-1 code and decision states, and the static cases."""
    jobs = []
    groups = [list(range(0, 8)), list(range(8, 16)), list(range(16, 24)), list(range(24, 32))]
    for number, codes in enumerate(groups):
        cases = [case for code in codes for case in tap_cases("s1", code)]
        jobs.append((f"tap1_{number}", cases))
    statics = [(f"coarse_{c}", line(f"coarse_{c}", coarse=c)) for c in (0, 15, 16, 17, 31)]
    statics += [(f"trim_{t}", line(f"trim_{t}", trim=t)) for t in (0, 15, 17, 31)]
    statics += tap_cases("s2", 31)
    statics += [("idle_line", line("idle_line", w1=31)), ("idle_buf", buffer("idle_buf", w1=31))]
    jobs.append(("statics", statics))
    values = {}
    with ThreadPoolExecutor(max_workers=jobs_allowed) as pool:
        for future in [pool.submit(delays, context, cases, name) for name, cases in jobs]:
            values.update(future.result())

    codes = range(32)
    high = [threshold(values, "s1", c, "high") for c in codes]
    low = [threshold(values, "s1", c, "low") for c in codes]
    swings = [tapmeasure.swing(h, l) for h, l in zip(high, low)]
    zero = (high[0] + low[0]) / 2
    tap2 = tapmeasure.swing(threshold(values, "s2", 31, "high"), threshold(values, "s2", 31, "low"))
    coarse = [values[f"coarse_{c}"] for c in (0, 15, 16, 17, 31)]
    trim = [values[f"trim_{t}"] for t in (0, 15)] + [values["coarse_16"]] + [values[f"trim_{t}"] for t in (17, 31)]
    pairs = {tap: [(values[f"{tap}_31_{s}_line"], values[f"{tap}_31_{s}_buf"]) for s in ("high", "low")]
             for tap in ("s1", "s2")}
    idle = (values["idle_line"] + values["idle_buf"]) / 2
    figures = {
        "tap1_range_ps": swings[31],
        "tap1_monotonic": tapmeasure.monotonic(swings),
        "tap1_lsb_ps": tapmeasure.lsb(swings),
        "tap1_min_step_ps": min(tapmeasure.steps(swings)),
        "tap1_zero_code_ps": swings[0],
        "tap2_range_ps": tap2,
        "coarse_lsb_ps": (coarse[4] - coarse[0]) / 31,
        "coarse_range_ps": coarse[4] - coarse[0],
        "coarse_low_ps": coarse[0] - coarse[2],
        "coarse_high_ps": coarse[4] - coarse[2],
        "coarse_max_step_ps": max(coarse[2] - coarse[1], coarse[3] - coarse[2]),
        "trim_lsb_ps": (trim[4] - trim[0]) / 31,
        "trim_range_ps": trim[4] - trim[0],
        "trim_max_step_ps": max(trim[2] - trim[1], trim[3] - trim[2]),
        "line_delay_ps": values["coarse_16"],
        "mean_shift_ps": tapmeasure.worst([tapmeasure.mean_shift(p) for p in pairs.values()]),
        "idle_shift_ps": idle - sum(pairs["s1"][0]) / 2,
        "sign_ok": int(high[31] < zero < low[31]),
        "symmetry_ps": tapmeasure.symmetry([zero] * 32, high, low),
    }
    notes = ["# tap1 swing by code (ps): " + " ".join(f"{s:.3f}" for s in swings)]
    return figures, notes


def pulses(tag, starts, out):
    """Bench source with one rising edge at each start (ps), through 50 ohm and two inverters."""
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.4f}p 0", f"{start + EDGE:.4f}p {{vdd}}", f"{start + WIDTH:.4f}p {{vdd}}",
                   f"{start + WIDTH + EDGE:.4f}p 0"]
    return chain(tag, LAUNCH, out).replace(
        f"pulse(0 {{vdd}} {LAUNCH:.4f}p {EDGE}p {EDGE}p {WIDTH - EDGE}p {PERIOD}p)", f"pwl({' '.join(points)})")


def alternating(context):
    """1 when a line, buffer and detector follow winners that alternate at 0.1 ps over three cycles,
    so that the arbiter resets in the time that its inputs stay low."""
    starts = [LAUNCH + k * PERIOD for k in range(4)]
    signs = (1, -1, 1, 1)
    body = pulses("altbuf", starts, "in_altbuf") + pulses(
        "altline", [t + s * RESOLVE_DT for t, s in zip(starts, signs)], "in_altline")
    body += (f"Xline_alt in_altline out_altline {' '.join(bits(16) + bits(16) + ['vss'] * 16)} vdd vss rx_tline\n"
             f"Xbuf_alt in_altbuf out_altbuf {' '.join(['vss'] * 16)} vdd vss rx_tbuf\n"
             "Xpd_alt out_altbuf out_altline vss up_alt dn_alt q_alt qb_alt d_alt vdd vss rx_pd\n")
    body += "".join(f"cload_{p}_alt {p}_alt vss {SELECT_LOAD}\n" for p in ("up", "dn", "q", "qb"))
    # each decision is read as the next cycle's P edge reaches the detector, the last moment it must hold
    measures = "".join(f".meas tran q_alt{k} find v(q_alt) when v(out_altbuf)={{vdd/2}} rise={k + 2}\n"
                       for k in range(3))
    required = [f"q_alt{k}" for k in range(3)]
    figures, _ = spice.run(deck(context, body, measures, starts[-1] + stop_time(context)), context["dir"],
                           "alternating", required=required)
    vdd = context["vdd"]
    got = [figures[f"q_alt{k}"] for k in range(3)]
    wanted = [vdd if s > 0 else 0.0 for s in signs[:3]]
    return int(all(abs(g - w) < 0.25 * vdd for g, w in zip(got, wanted))), got


def decisions(context, jobs_allowed):
    """Arbiter resolve time and tau, and the tap-1 loop closed through a real select load."""
    resolve, tau = arbiter(context)
    reset_ok, levels = alternating(context)
    final = {"delay": delays(context, [("loopref", buffer("loopref", w1=31, s1=(1, 0, 0)))], "loopref")["loopref"]}
    offsets = [resolve + k for k in (6, 10, 14, 18, 22, 40)]
    points = []
    with ThreadPoolExecutor(max_workers=jobs_allowed) as pool:
        parts = [pool.submit(loop_points, context, offsets[k::2], f"loop{k}", final) for k in (0, 1)]
        for part in parts:
            points += part.result()
    loop = tapmeasure.settled([p[0] for p in points], [p[1] for p in points], final["delay"], SETTLE_PS)
    figures = {"pd_resolve_ps": resolve, "pd_tau_ps": tau, "pd_reset_ok": reset_ok, "loop_ps": loop,
               "loop_setup_margin_ps": UI - SPREAD - loop}
    notes = ["# loop points (arrival ps, delay ps): " + " ".join(f"{a:.1f}:{d:.3f}" for a, d in sorted(points))
             + f" settled delay {final['delay']:.3f}",
             "# alternating decisions, q at each sample (V): " + " ".join(f"{v:.3f}" for v in levels)]
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--parts", default="sweeps,decisions")
    known = parser.parse_known_args(argv)[0]
    jobs_allowed = max(1, min(2, known.jobs))
    parts = known.parts.split(",")
    try:
        if not parts or any(p not in ("sweeps", "decisions") for p in parts):
            raise spice.SimError(f"unknown part in '{known.parts}' (sweeps, decisions)")
        context = spice.bench_context("tap", ["rx_tline", "rx_tbuf", "rx_pd"], argv)
        figures, notes = {}, []
        for part, function in (("sweeps", sweeps), ("decisions", decisions)):
            if part in parts:
                found, lines = function(context, jobs_allowed)
                figures.update(found)
                notes += lines
        for key, value in figures.items():
            print(f"{key} = {value:.4g}")
        for line_text in notes:
            print(line_text)
    except (spice.SimError, tapmeasure.MeasureError, KeyError) as error:
        print(f"tap: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
