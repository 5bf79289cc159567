#!/usr/bin/env python3
"""Phase-detector bench: arbiter resolve time and tau at the real select load, and the latency of the
retimed output d over alternating 0.1 ps and 10 ps decisions."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from initap import pdmeasure, spice  # noqa: E402

PERIOD = 166.7          # CK6, one phase's launches
EDGE = 18.0             # bench source edges
LAUNCH = 20.0           # first launch at the source
ARRIVAL = 127.5         # source offset: the edges reach the detector about 120 ps after the launch at tt
WIDTH = {"tt": 115.0, "ss": 131.0, "ff": 108.0}   # launch pulse width, rxclock bench en_width_ps
RESOLVE_DT = 0.1
TAU_DT = 0.01
SELECT_FINS = 87        # three banks' select gates, 1.7 fF each (gmid table rvt tt cgg 0.058 fF a fin)
SELECT_WIRE = "1f"      # select route across three cells
IDLE_LIMIT = 0.3        # of vdd, a grant as the next edges arrive
# cycle 0 sets the state; the rest alternate in sign and mix 0.1 ps and 10 ps decisions
CYCLE_DT = [10.0, -0.1, 10.0, -10.0, 0.1, -0.1, 10.0, -0.1, 0.1, -10.0]


def device(name, drain, gate, source, bulk, model, fins):
    return (f"N{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins} "
            f"asej={{{fins}*1.458e-15}} adej={{{fins}*1.458e-15}} psej={{{fins}*1.08e-7}} pdej={{{fins}*1.08e-7}}\n")


def chain(tag, starts, width, out):
    """Bench source, a high pulse from each start (ps), through 50 ohm and two inverters; the second
    is the 4-fin output stage of a line or buffer."""
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.4f}p 0", f"{start + EDGE:.4f}p {{vdd}}", f"{start + width:.4f}p {{vdd}}",
                   f"{start + width + EDGE:.4f}p 0"]
    src, mid = f"src_{tag}", f"mid_{tag}"
    return (f"v{tag} {src} vss pwl({' '.join(points)})\n"
            f"r{tag} {src} {src}r 50\n"
            + device(f"{tag}1p", mid, f"{src}r", "vdd", "vdd", "pmos_lvt", 2)
            + device(f"{tag}1n", mid, f"{src}r", "vss", "vss", "nmos_lvt", 2)
            + device(f"{tag}2p", out, mid, "vdd", "vdd", "pmos_lvt", 4)
            + device(f"{tag}2n", out, mid, "vss", "vss", "nmos_lvt", 4))


def select_load(node):
    """Select gates of three cells and their route."""
    return (device(f"sel_{node}", "vss", node, "vss", "vss", "nmos_rvt", SELECT_FINS)
            + f"cwire_{node} {node} vss {SELECT_WIRE}\n")


def detector(tag, starts_a, starts_b, width):
    """One detector with its inputs, its real loads, and two demux flops on d (clock held low)."""
    nodes = {p: f"{p}_{tag}" for p in ("a", "b", "up", "dn", "q", "qb", "d")}
    text = chain(f"{tag}a", starts_a, width, nodes["a"]) + chain(f"{tag}b", starts_b, width, nodes["b"])
    text += f"Xpd_{tag} {' '.join(nodes[p] for p in ('a', 'b', 'up', 'dn', 'q', 'qb', 'd'))} vdd vss rx_pd\n"
    text += "".join(select_load(nodes[p]) for p in ("up", "dn", "q", "qb"))
    text += "".join(f"Xdmx{k}_{tag} {nodes['d']} vss dq{k}_{tag} vdd vss rx_dmx\n" for k in (0, 1))
    # with its clock held low the flop's slave is closed and its output floats: give the operating point a value
    text += "".join(f".ic v(dq{k}_{tag})=0\n" for k in (0, 1))
    return text


def deck(context, title, body, stop_ps, control=""):
    return (f"* pd bench {title} {context['corner']}\n.include {context['header']}\n.include {context['netlist']}\n"
            ".param mism=0\nvss vss 0 0\nvdd vdd vss {vdd}\n" + body
            + f".tran 0.1p {stop_ps:.1f}p\n.option maxstep=0.5p method=gear rshunt=1e12 reltol=3e-4\n" + control + ".end\n")


def width(context):
    return WIDTH.get(context["process"], WIDTH["tt"])


def arbiter(context):
    """The P edge (a) ahead of the N edge (b) by 0.1 ps and by 0.01 ps: later input to up, 50 % to 50 %."""
    body, measures = "", ""
    for tag, dt in (("r", RESOLVE_DT), ("t", TAU_DT)):
        body += detector(tag, [LAUNCH], [LAUNCH + dt], width(context))
        measures += (f".meas tran grant_{tag} trig v(b_{tag}) val={{vdd/2}} rise=1 "
                     f"targ v(up_{tag}) val={{vdd/2}} rise=1\n"
                     f".meas tran wrong_{tag} max v(dn_{tag}) from=0 to={LAUNCH + 150}p\n")
    required = ["grant_r", "grant_t", "wrong_r", "wrong_t"]
    figures, _ = spice.run(deck(context, "arbiter", body + measures, LAUNCH + 200), context["dir"], "arbiter",
                           required=required)
    if max(figures["wrong_r"], figures["wrong_t"]) > 0.5 * context["vdd"]:
        raise spice.SimError("arbiter: dn rose although a led")
    resolve = figures["grant_r"] * 1e12
    slow = figures["grant_t"] * 1e12
    return {"pd_resolve_ps": resolve, "pd_resolve_tau_dt_ps": slow,
            "pd_tau_ps": pdmeasure.tau(slow, resolve, RESOLVE_DT / TAU_DT)}


def latency(context):
    """Launch pulses and the edges they give the detector, one decision a cycle."""
    launches = [LAUNCH + k * PERIOD for k in range(len(CYCLE_DT))]
    w = width(context)
    starts_a = [t + ARRIVAL - dt / 2 for t, dt in zip(launches, CYCLE_DT)]
    starts_b = [t + ARRIVAL + dt / 2 for t, dt in zip(launches, CYCLE_DT)]
    body = chain("en", launches, w, "en") + "cen en vss 6f\n" + detector("l", starts_a, starts_b, w)
    vectors = ["v(en)", "v(a_l)", "v(b_l)", "v(up_l)", "v(dn_l)", "v(q_l)", "v(d_l)"]
    stop = launches[-1] + ARRIVAL + w + 200
    control = f".control\nrun\nwrdata latency.txt {' '.join(vectors)}\n.endc\n"
    spice.run(deck(context, "latency", body, stop, control), context["dir"], "latency")
    t, columns = spice.read_wrdata(context["dir"] / "latency.txt", len(vectors))
    times, columns = pdmeasure.distinct_times([x * 1e12 for x in t], *columns)
    wave = dict(zip(vectors, columns))
    half = context["vdd"] / 2
    en = [c for c, level in pdmeasure.crossings(times, wave["v(en)"], half) if level == 1]
    if len(en) != len(launches):
        raise spice.SimError(f"{len(en)} launch pulses found, {len(launches)} sent")
    later = []
    for n in range(len(launches)):
        rises = [max(c for c, level in pdmeasure.crossings(times, wave[v], half)
                     if level == 1 and c < en[n] + ARRIVAL + 40) for v in ("v(a_l)", "v(b_l)")]
        later.append(max(rises))
    decisions = [pdmeasure.decision(dt) for dt in CYCLE_DT]
    changes = pdmeasure.crossings(times, wave["v(d_l)"], half)
    start = later[1]
    before = [v for x, v in zip(times, wave["v(d_l)"]) if x < start][-1]
    if (before > half) != bool(decisions[0]):
        raise spice.SimError("d does not hold cycle 0's decision when cycle 1's edges arrive")
    rows, cycles = pdmeasure.latency(en, changes, decisions, start, PERIOD)
    # both grants low when the next edges arrive: sampled as the earlier input crosses a quarter of vdd
    idle = []
    for n in range(len(launches)):
        at = min(max(c for c, level in pdmeasure.crossings(times, wave[v], context["vdd"] / 4)
                     if level == 1 and c < en[n] + ARRIVAL + 40) for v in ("v(a_l)", "v(b_l)"))
        k = max(i for i, x in enumerate(times) if x <= at)
        idle.append(max(wave["v(up_l)"][k], wave["v(dn_l)"][k]))
    delays = [row[1] for row in rows]
    start_ps, end_ps, span = pdmeasure.window(delays, PERIOD)
    after_input = [row[1] - (later[row[0]] - en[row[0]]) for row in rows]
    figures = {
        "d_latency_cycles": cycles,
        "d_change_min_ps": min(delays),
        "d_change_max_ps": max(delays),
        "d_change_spread_ps": max(delays) - min(delays),
        "d_after_input_ps": sum(after_input) / len(after_input),
        "d_window_start_ps": start_ps,
        "d_window_end_ps": end_ps,
        "d_window_ps": span,
        "input_arrival_ps": sum(later[n] - en[n] for n in range(len(en))) / len(en),
        "idle_grant_max_v": max(idle),
    }
    # below the write gates' and select switches' thresholds (lvt and rvt)
    if max(idle) > IDLE_LIMIT * context["vdd"]:
        raise spice.SimError(f"a grant is high while the detector is idle ({max(idle):.3f} V)")
    notes = ["# cycle dt_ps launch_to_d_ps d carries_cycle periods"]
    notes += [f"# {n} {CYCLE_DT[n]:+.2f} {delay:.2f} {level} {n} {periods}" for n, delay, level, periods in rows]
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--parts", default="arbiter,latency")
    known = parser.parse_known_args(argv)[0]
    parts = known.parts.split(",")
    try:
        if not parts or any(p not in ("arbiter", "latency") for p in parts):
            raise spice.SimError(f"unknown part in '{known.parts}' (arbiter, latency)")
        context = spice.bench_context("pd", ["rx_pd", "rx_dmx"], argv)
        figures, notes = {}, []
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = []
            if "arbiter" in parts:
                jobs.append(pool.submit(lambda: (arbiter(context), [])))
            if "latency" in parts:
                jobs.append(pool.submit(latency, context))
            for job in jobs:
                found, lines = job.result()
                figures.update(found)
                notes += lines
        for key, value in figures.items():
            print(f"{key} = {value:.4g}")
        for line in notes:
            print(line)
    except (spice.SimError, pdmeasure.MeasureError, ValueError) as error:
        print(f"pd: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
