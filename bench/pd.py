#!/usr/bin/env python3
"""Phase-detector bench: arbiter resolve time and tau at the real select load, and the latency of the
retimed output d over alternating 0.1 ps and 10 ps decisions; each input comes from a threshold line."""

import argparse
import importlib.util
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from initap import pdmeasure, spice  # noqa: E402

PERIOD = 166.7          # CK6, one phase's launches
EDGE = 18.0             # bench source edges
LAUNCH = 20.0           # first launch at the source
ARRIVAL = 20.0          # source offset: with the line the edges reach the detector 80 to 130 ps after the launch

RESOLVE_DT = 0.1
TAU_DT = 0.01
SELECT_CELLS = 4        # the three lines or buffers of the other phase (or of the own) and the monitor's
SELECT_WIRE = "1f"      # select route across four cells
SPICE = Path(__file__).resolve().parent.parent / "spice"
OUT_STAGE = tuple(spice.device_fins((SPICE / "rx_dvtc.sp").read_text(), "rx_dvtc", name)
                  for name in ("trip_p_p", "drive_p_p"))
LINE_TEXT = (SPICE / "rx_tline.sp").read_text()
OTHER_CELLS = 3                     # the other two lines of a phase and the monitor's on the output
# the line at its heaviest codes (design review D4): trim 31 and coarse 0 (its halves of both banks on),
# tap-2 code 0, tap-1 code 31 with its three banks selected, taps 3 and 4 at code 7 and selected
LINE_PORTS = ("vdd vdd vdd vdd vdd  vss vss vss vss vss  vss vss vss vss vss  vdd vdd vdd vdd vdd"
              "  vss vss vss vdd vdd vdd  vdd vdd vdd vdd vdd vdd  vdd vdd vdd vdd vdd vdd")
GRANT_LIMIT = 0.3       # of vdd: the grant that does not carry the decision, as the next edges arrive
# cycle 0 sets the state; the rest alternate in sign and mix 0.1 ps and 10 ps decisions
CYCLE_DT = [10.0, -0.1, 10.0, -10.0, 0.1, -0.1, 10.0, -0.1, 0.1, -10.0]


def device(name, drain, gate, source, bulk, model, fins):
    return (f"N{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins} "
            f"asej={{{fins}*1.458e-15}} adej={{{fins}*1.458e-15}} psej={{{fins}*1.08e-7}} pdej={{{fins}*1.08e-7}}\n")


def chain(tag, starts, width, out):
    """Bench source, a high pulse from each start (ps), through 50 ohm and two inverters of the
    converter's output stage's sizes, the inputs of the three other cells on that output, and a
    threshold line at its heaviest codes (LINE_PORTS), whose tap-1 node is the detector's input."""
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.4f}p 0", f"{start + EDGE:.4f}p {{vdd}}", f"{start + width:.4f}p {{vdd}}",
                   f"{start + width + EDGE:.4f}p 0"]
    src, mid = f"src_{tag}", f"mid_{tag}"
    return (f"v{tag} {src} vss pwl({' '.join(points)})\n"
            f"r{tag} {src} {src}r 50\n"
            + device(f"{tag}1p", mid, f"{src}r", "vdd", "vdd", "pmos_lvt", OUT_STAGE[0])
            + device(f"{tag}1n", mid, f"{src}r", "vss", "vss", "nmos_lvt", OUT_STAGE[0])
            + device(f"{tag}2p", f"in_{tag}", mid, "vdd", "vdd", "pmos_lvt", OUT_STAGE[1])
            + device(f"{tag}2n", f"in_{tag}", mid, "vss", "vss", "nmos_lvt", OUT_STAGE[1])
            + spice.port_load(LINE_TEXT, "rx_tline", "in", f"oc_{tag}_", f"in_{tag}", OTHER_CELLS)
            + f"Xline_{tag} in_{tag} {out} {LINE_PORTS} vdd vss rx_tline\n")


def en_chain(starts, width):
    """The launch pulse, from a bench source through 50 ohm and two inverters."""
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.4f}p 0", f"{start + EDGE:.4f}p {{vdd}}", f"{start + width:.4f}p {{vdd}}",
                   f"{start + width + EDGE:.4f}p 0"]
    return (f"ven src_en vss pwl({' '.join(points)})\nren src_en src_enr 50\n"
            + device("en1p", "mid_en", "src_enr", "vdd", "vdd", "pmos_lvt", 4)
            + device("en1n", "mid_en", "src_enr", "vss", "vss", "nmos_lvt", 4)
            + device("en2p", "en", "mid_en", "vdd", "vdd", "pmos_lvt", 8)
            + device("en2n", "en", "mid_en", "vss", "vss", "nmos_lvt", 8)
            + "cen en vss 6f\n")


def select_load(netlist, node, port):
    """Four cells' selects on a detector output, taken through their PORT from the netlist (s1h, a tap-1
    select buffer, on a grant; s2h, the tap-2 select switches, on q and qb), and the route."""
    return spice.port_load(netlist, "rx_tline", port, f"ld_{node}_", node, SELECT_CELLS) + \
        f"cwire_{node} {node} vss {SELECT_WIRE}\n"


def detector(context, tag, starts_a, starts_b, width):
    """One detector with its inputs, its real loads, and two demux flops on d (clock held low). Its
    select latch starts at dn, so that the first decision (a first) is a change."""
    nodes = {p: f"{p}_{tag}" for p in ("a", "b", "up", "dn", "q", "qb", "d")}
    text = chain(f"{tag}a", starts_a, width, nodes["a"]) + chain(f"{tag}b", starts_b, width, nodes["b"])
    text += f"Xpd_{tag} {' '.join(nodes[p] for p in ('a', 'b', 'up', 'dn', 'q', 'qb', 'd'))} vdd vss rx_pd\n"
    text += f".ic v({nodes['up']})=0 v({nodes['dn']})={context['vdd']}\n"
    netlist = Path(context["netlist"]).read_text()
    text += "".join(select_load(netlist, nodes[p], "s1h" if p in ("up", "dn") else "s2h") for p in ("up", "dn", "q", "qb"))
    # q also feeds the other phase's copy of this decision for tap 3 (rx_dcopy, its master's input)
    text += spice.port_load(netlist, "rx_dcopy", "d_h", f"ld_{nodes['q']}_copy_", nodes["q"], 1)
    text += "".join(f"Xdmx{k}_{tag} {nodes['d']} vss dq{k}_{tag} vdd vss rx_dmx\n" for k in (0, 1))
    # with its clock held low the flop's slave is closed and its output floats: give the operating point a value
    text += "".join(f".ic v(dq{k}_{tag})=0\n" for k in (0, 1))
    return text


def deck(context, title, body, stop_ps, control="", step="0.1p"):
    """STEP is the transient's step and, as ngspice takes it, its largest: 0.1 ps where the arbiter's
    inputs are 0.1 ps apart, 0.5 ps for the latency deck (its figures within 0.02 ps of a 0.1 ps run at
    ss, a quarter of the CPU). rshunt puts 1 Gohm from every node to ground: with 1 Tohm the arbiter deck
    had no operating point at ss and 0 °C (the lines' off tap-bank devices leave their inner nodes to
    leakage), and a 1 fF node's time constant on it is 1 us against a run of under 1 ns."""
    return (f"* pd bench {title} {context['corner']}\n.include {context['header']}\n.include {context['netlist']}\n"
            ".param mism=0\nvss vss 0 0\nvdd vdd vss {vdd}\n" + body
            + f".tran {step} {stop_ps:.1f}p\n.option maxstep=0.5p method=gear rshunt=1e9 reltol=3e-4\n" + control + ".end\n")


def tap_bench():
    spec = importlib.util.spec_from_file_location("tap_bench", Path(__file__).resolve().parent / "tap.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def width(context):
    """The corner's launch pulse width, as the tap bench takes it."""
    return context["launch_ps"]


def pulse(context):
    """The converter output's pulse at that launch width, each line input's (the tap bench's converter
    run, made once before the decks)."""
    return context["pulse_ps"]


def arbiter(context):
    """The P edge (a) ahead of the N edge (b) by 0.1 ps and by 0.01 ps: later input to up, 50 % to 50 %."""
    body, measures = "", ""
    for tag, dt in (("r", RESOLVE_DT), ("t", TAU_DT)):
        body += detector(context, tag, [LAUNCH], [LAUNCH + dt], pulse(context))
        measures += (f".meas tran grant_{tag} trig v(b_{tag}) val={{vdd/2}} rise=1 "
                     f"targ v(up_{tag}) val={{vdd/2}} rise=1\n"
                     f".meas tran wrong_{tag} find v(dn_{tag}) at={LAUNCH + ARRIVAL + 240}p\n")
    required = ["grant_r", "grant_t", "wrong_r", "wrong_t"]
    figures, _ = spice.run(deck(context, "arbiter", body + measures, LAUNCH + ARRIVAL + 250), context["dir"], "arbiter",
                           required=required)
    if max(figures["wrong_r"], figures["wrong_t"]) > 0.5 * context["vdd"]:
        raise spice.SimError("arbiter: dn still high although a led")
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
    body = en_chain(launches, w) + detector(context, "l", starts_a, starts_b, pulse(context))
    vectors = ["v(en)", "v(a_l)", "v(b_l)", "v(up_l)", "v(dn_l)", "v(q_l)", "v(d_l)"]
    stop = launches[-1] + ARRIVAL + w + 200
    control = f".control\nrun\nwrdata latency.txt {' '.join(vectors)}\n.endc\n"
    spice.run(deck(context, "latency", body, stop, control, step="0.5p"), context["dir"], "latency")
    t, columns = spice.read_wrdata(context["dir"] / "latency.txt", len(vectors))
    times, columns = pdmeasure.distinct_times([x * 1e12 for x in t], *columns)
    wave = dict(zip(vectors, columns))
    half = context["vdd"] / 2
    en = [c for c, level in pdmeasure.crossings(times, wave["v(en)"], half) if level == 1]
    if len(en) != len(launches):
        raise spice.SimError(f"{len(en)} launch pulses found, {len(launches)} sent")
    later = []
    for n in range(len(launches)):
        rises = [min(c for c, level in pdmeasure.crossings(times, wave[v], half)
                     if level == 1 and c > en[n]) for v in ("v(a_l)", "v(b_l)")]
        later.append(max(rises))
    decisions = [pdmeasure.decision(dt) for dt in CYCLE_DT]
    changes = pdmeasure.crossings(times, wave["v(d_l)"], half)
    start = later[1]
    before = [v for x, v in zip(times, wave["v(d_l)"]) if x < start][-1]
    if (before > half) != bool(decisions[0]):
        raise spice.SimError("d does not hold cycle 0's decision when cycle 1's edges arrive")
    rows, cycles = pdmeasure.latency(en, changes, decisions, start, PERIOD)
    # the grants hold the last decision when the next edges arrive, one high and one low: sampled as the
    # earlier input crosses a quarter of vdd
    held = []
    for n in range(1, len(launches)):
        at = min(min(c for c, level in pdmeasure.crossings(times, wave[v], context["vdd"] / 4)
                     if level == 1 and c > en[n]) for v in ("v(a_l)", "v(b_l)"))
        k = max(i for i, x in enumerate(times) if x <= at)
        up, dn = wave["v(up_l)"][k], wave["v(dn_l)"][k]
        held.append(dn if decisions[n - 1] else up)
        if (up > dn) != bool(decisions[n - 1]):
            raise spice.SimError(f"the grants do not hold cycle {n - 1}'s decision when cycle {n}'s edges arrive")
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
        "held_grant_low_max_v": max(held),
    }
    # the other grant below the select buffers' threshold
    if max(held) > GRANT_LIMIT * context["vdd"]:
        raise spice.SimError(f"the grant that lost is at {max(held):.3f} V as the next edges arrive")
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
        context = spice.bench_context("pd", ["rx_pd", "rx_dmx", "rx_tline", "rx_dcopy"], argv)
        tap = tap_bench()
        context["launch_ps"] = tap.LAUNCH_WIDTH[context["process"]]
        context["pulse_ps"] = tap.converter_run(context)["pulse_ps"]
        figures, notes = {}, []
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = []
            if "arbiter" in parts:
                jobs.append(pool.submit(lambda: (arbiter(context), [])))
            if "latency" in parts:
                jobs.append(pool.submit(latency, context))
            for job in jobs:
                try:
                    found, lines = job.result()
                except pdmeasure.MeasureError as error:
                    # the latency rows are then left without a figure and fail; the arbiter's stand on
                    # their own deck
                    notes.append(f"# latency: no figure: {error}")
                    continue
                figures.update(found)
                notes += lines
        for key, value in figures.items():
            print(f"{key} = {value:.4g}")
        for line in notes:
            print(line)
    except (spice.SimError, pdmeasure.MeasureError, ValueError) as error:
        print(f"pd: {error}", file=sys.stderr)
        return 1
    spice.print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
