#!/usr/bin/env python3
"""Writes bench/select.sp, the select deck of taps 3 and 4 (design review C11): a plain ngspice deck that
signoff runs at each corner as the bench "select". Run it again after a change of the schedule below:
python3 bench/select_gen.py. The deck itself takes every timing from its transistors; this script only
lays out the bench sources, the cycle schedule and the measures.

Both phases, as in the receiver: the launch pulses come from rx_ckbuf on a 6 GHz clock; each phase has a
converter, two lines on its N output that decide its H detector (rx_pd) and are the line victims, one
buffer on its P output that is the buffer victim, and one rx_dcopy, which takes the other phase's
detector (its q) and copies as in rx.sp. The detector's M and L inputs of each rx_dcopy take the same q,
so that every select of taps 3 and 4 moves together (the heaviest switching). The phase's other cells
are the gates they hang on the converter outputs, the grants, the latches' outputs and the selects,
read from the cells' netlists, so that each net carries three cells as in the receiver.

Decisions: each phase's decisions alternate in value every cycle, so that a copy taken a cycle early or
late is wrong, and alternate in size between the earliest and the latest:
- latest: 0.1 ps (one tap-2 bank at code 1 on one deciding line against none on the other), the deciding
  lines at trim 16 with their three tap-1 banks at code 16, the pad at +120 mV (the N edges late); at
  trim 31 and tap-1 code 24 the lines' output pulse at ss is about 29 ps, shorter than the detector's
  34 ps to resolve 0.1 ps, and such a decision is lost whatever copies it (signoff/pending, taps34);
- earliest: half the trim's range (about 10 ps), the earlier line at trim 0 and the later at trim 16,
  no tap-1 bank, the pad at -120 mV (the N edges earliest).
A copy is stressed when a latest decision (the one to be copied) is followed by an earliest one (the one
that overwrites the hold latch); the size pattern gives such pairs in both directions of the decision.
The deciding lines, with taps 3 and 4 at code 7 on the copies' selects, give the line's earliest edge at
the tap-2 node (where the banks of taps 3 and 4 sit) in the earliest cycles and its latest in the latest;
the buffer victim is at coarse 0 where the pad is high (its earliest edge) and 48 where it is low (about
the H threshold's code at ss; at 63 the buffer outlasts the converter's pulse at ss, see line_reset).
The deciding lines' and the buffer's codes change while their nodes are low: 115 ps after the phase's
clock edge at the source at ss (launch and converter take about 120 ps there) and 12 ps at tt and ff
(the next edge starts about 25 ps after the clock at ff); the deck tells ss by its supply, 0.665 V.

Printed (ps): select_setup_ps, the smallest time from a select of taps 3 and 4 reaching 90 % of its swing
to the edge of that cycle reaching its bank (the victim's tap-2 node at 30 % of vdd); select_hold_ps,
the smallest time from the edge's node at 90 % to the select's next change (10 % of its swing);
capture_setup_ps and capture_hold_ps, the copy flops' clock (ckp at 50 %) less the copied latch's
settling (q at 50 %), and the overwriting decision's change less that clock; copy_error, the summed
distance, in vdd, of every measured copy from the decision it should hold (0: every copy right).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from initap import spice  # noqa: E402

PERIOD = 166.7                  # one phase's launches (CK6)
UI = PERIOD / 2
T0 = 100.0                      # first even clock edge at the source
CLOCK_EDGE = 15.0
CYCLES = 8                      # launches a phase
MEASURED = range(4, 7)          # cycles whose copies and edges are measured (copies of taps 3 and 4 valid)
PAD_MV = 120.0
EDGE_START = 0.3                # the edge reaches a bank as its node passes 30 % of vdd
COPY_READ = 140.0               # a copy is read this long after its phase's clock edge at the source
# the deciding lines' and the buffer victim's codes change while their threshold and tap-2 nodes are low,
# which at ss (launch and converter about 120 ps after the clock at the source, the line's input low for
# about 54 ps from 72 ps after the clock) is 105 to 140 ps after the clock, and at tt and ff (the next
# edge about 25 ps after the clock at ff) includes 12 ps; the deck takes the slow corner from its supply
SWITCH_SS = 115.0
SWITCH_OTHER = 12.0
PAD_AFTER = 60.0                # the pad changes between the two phases' apertures
# sizes: L latest (0.1 ps), E earliest (about 10 ps); value = cycle % 2
SIZES = "LELEELEL"
PHASES = ("e", "o")
OTHER = {"e": "o", "o": "e"}
VICTIM_LINES = (0, 31)           # the earliest and the latest line at the tap-2 node; the third line of
VICTIM_BUFS = (0, 63)            # the phase and the third buffer are their inputs' and selects' gates only
ROOT = Path(__file__).resolve().parent.parent


def clock_time(phase, k):
    return T0 + k * PERIOD + (UI if phase == "o" else 0.0)


def value(k):
    return k % 2


def device(name, drain, gate, source, model, fins):
    bulk = "vdd" if model.startswith("pmos") else "vss"
    return (f"N{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins} asej={{{fins}*1.458e-15}} "
            f"adej={{{fins}*1.458e-15}} psej={{{fins}*1.08e-7}} pdej={{{fins}*1.08e-7}}\n")


def pwl(name, net, levels, phase, ramp=4.0):
    """A source stepping to levels[k] (0/1 of vdd) the deck's parameter switch past the phase's clock edge
    of cycle k."""
    points = [f"0 {{vdd*{levels[0]}}}"]
    for k in range(1, len(levels)):
        at = clock_time(phase, k)
        points += [f"{{{at:.2f}e-12+switch}} {{vdd*{levels[k - 1]}}}",
                   f"{{{at + ramp:.2f}e-12+switch}} {{vdd*{levels[k]}}}"]
    return f"v{name} {net} vss pwl({' '.join(points)})\n"


def bits(code, width):
    return ["vdd" if (code >> k) & 1 else "vss" for k in range(width)]


def line_ports(trim, w2, w1, s2, s1, w3, w4, s3, s4):
    return " ".join(trim + w2 + w1 + list(s2) + list(s1) + w3 + w4 + list(s3) + list(s4))


def cell_inputs(tag, net, cells):
    """The input devices of CELLS lines or buffers on a converter output (their gates on the input)."""
    text = ""
    for name, model, fins in (("in_p", "pmos_lvt", 3), ("in_n", "nmos_lvt", 3), ("rinv_p", "pmos_lvt", 16),
                              ("rinv_n", "nmos_lvt", 12)):
        rail = "vdd" if model.startswith("pmos") else "vss"
        text += device(f"ld_{tag}_{name}", f"ld_{tag}_{name}_d", net, rail, model, cells * fins)
    return text


def third_cells(phase, other):
    """The rest of a phase's three lines and three buffers as the gates they hang on the converter
    outputs, the grants, the latches' outputs and the selects, read from the cells' netlists
    (bench/select.sp is written again when they change): the deciding lines take their tap-1 and tap-2
    selects from bench sources, so the grant and qb carry three lines' select gates here; the buffer
    victim carries its own."""
    text = f"* phase {phase}: the other cells of the phase as their gate loads\n"
    for subckt, pins in (("rx_tline", {"in": (f"tn{phase}", 1), "s1h": (f"dn{other}", 3), "s2h": (f"qb{phase}", 3),
                                       "s3h": (f"s3h{phase}", 1), "s3m": (f"s3m{phase}", 1), "s3l": (f"s3l{phase}", 1),
                                       "s4h": (f"s4h{phase}", 1), "s4m": (f"s4m{phase}", 1), "s4l": (f"s4l{phase}", 1)}),
                         ("rx_tbuf", {"in": (f"tp{phase}", 2), "s1h": (f"up{other}", 2), "s2h": (f"q{phase}", 2),
                                      "s3h": (f"p3h{phase}", 2), "s3m": (f"p3m{phase}", 2), "s3l": (f"p3l{phase}", 2),
                                      "s4h": (f"p4h{phase}", 2), "s4m": (f"p4m{phase}", 2), "s4l": (f"p4l{phase}", 2)})):
        netlist = (ROOT / "spice" / f"{subckt}.sp").read_text()
        for port, (net, count) in pins.items():
            text += spice.port_load(netlist, subckt, port, f"{subckt[3:]}{phase}{port}_", net, count)
    return text


def deck():
    out = ["* select deck of taps 3 and 4 (design review C11); generated by python3 bench/select_gen.py, do not edit",
           "* the receiver's launches, converters, lines, buffers, detectors and decision copies in transistors;",
           "* bench sources give the clock, the pad and the deciding lines' codes (see bench/select_gen.py)",
           ".param mism=0",
           "vss vss 0 0",
           "vdd vdd vss {vdd}",
           "* 6 GHz clock at the source, two inverters to CMOS edges, into the launch-pulse buffer"]
    stop = clock_time("o", CYCLES - 1) + 2 * PERIOD
    for name, delay in (("ck", T0), ("ckb", T0 + UI)):
        out.append(f"v{name} {name}_src vss pulse(0 {{vdd}} {delay:.2f}p {CLOCK_EDGE}p {CLOCK_EDGE}p "
                   f"{PERIOD / 2 - CLOCK_EDGE:.2f}p {PERIOD}p)")
        out.append(device(f"{name}1p", f"{name}_m", f"{name}_src", "vdd", "pmos_lvt", 4).rstrip())
        out.append(device(f"{name}1n", f"{name}_m", f"{name}_src", "vss", "nmos_lvt", 4).rstrip())
        out.append(device(f"{name}2p", name, f"{name}_m", "vdd", "pmos_lvt", 8).rstrip())
        out.append(device(f"{name}2n", name, f"{name}_m", "vss", "nmos_lvt", 8).rstrip())
    # ck rises two inverters after T0, ckb a UI later
    out.append("xckbuf ck ckb vss vss en_e en_o ck3o ck3ob ck15o ck15ob vdd vss rx_ckbuf")
    out.append(f".param switch={{vdd < 0.68 ? {SWITCH_SS}e-12 : {SWITCH_OTHER}e-12}}")
    out.append("vmode taps34 vss {vdd}")
    out.append("* taps 3 and 4 at their full code on every victim")
    for tap in (3, 4):
        for k in range(3):
            out.append(f"vw{tap}_{k} w{tap}_{k} vss {{vdd}}")
    # pad: level of each symbol, changing between the two apertures
    out.append("* pad through 50 ohm into the termination; +-120 mV about the midpoint, each symbol's by its size")
    points = ["0 {vdd/2}"]
    symbols = []
    for k in range(CYCLES):
        for phase in PHASES:
            symbols.append((clock_time(phase, k), SIZES[k]))
    previous = None
    for at, size in symbols:
        level = f"{{vdd/2{2 * (PAD_MV if size == 'L' else -PAD_MV) / 1000:+.4f}}}"
        start = at - UI + PAD_AFTER
        if previous is not None:
            points.append(f"{start:.2f}p {previous}")
        points.append(f"{start + 10:.2f}p {level}")
        previous = level
    out.append(f"vpad pad_src vss pwl({' '.join(points)})")
    out.append("rpad pad_src pad 50")
    out.append("xterm pad vref vdd vss rx_term")
    text = "\n".join(out) + "\n"

    for phase in PHASES:
        other = OTHER[phase]
        w3 = [f"w3_{k}" for k in range(3)]
        w4 = [f"w4_{k}" for k in range(3)]
        s3 = (f"s3h{phase}", f"s3m{phase}", f"s3l{phase}")
        s4 = (f"s4h{phase}", f"s4m{phase}", f"s4l{phase}")
        late = [1 if SIZES[k] == "L" else 0 for k in range(CYCLES)]
        early = [1 - x for x in late]
        text += f"\n* phase {phase}: converter, two deciding lines (the line victims), a buffer victim\n"
        text += f"xdvtc{phase} pad vref en_{phase} tp{phase} tn{phase} vdd vss rx_dvtc\n"
        text += pwl(f"late_{phase}", f"late_{phase}", late, phase)
        text += pwl(f"early_{phase}", f"early_{phase}", early, phase)
        # value 1: the detector decides up (a first), so the line on b carries the extra bank
        on_b = [value(k) for k in range(CYCLES)]
        on_a = [1 - value(k) for k in range(CYCLES)]
        for side, on in (("a", on_a), ("b", on_b)):
            # latest: both lines at trim 16 with tap 1 at 16, the later one with one tap-2 bank at
            # code 1 (0.1 ps); earliest: the earlier line at trim 0 with no tap-1 bank, the later at trim 16
            trim = [1 if size == "L" else x for size, x in zip(SIZES, on)]
            bank = [x if size == "L" else 0 for size, x in zip(SIZES, on)]
            text += pwl(f"trim_{side}{phase}", f"trim_{side}{phase}", trim, phase)
            text += pwl(f"s2h_{side}{phase}", f"s2h_{side}{phase}", bank, phase)
            w2 = ["vdd"] + ["vss"] * 4
            w1 = ["vss"] * 4 + [f"late_{phase}"]
            text += (f"xd{side}{phase} tn{phase} {side}{phase} "
                     + line_ports(["vss"] * 4 + [f"trim_{side}{phase}"], w2, w1, (f"s2h_{side}{phase}", "vss", "vss"),
                                  ("vdd",) * 3, w3, w4, s3, s4)
                     + " vdd vss rx_tline\n")
        # the buffer victim: coarse 0 where the pad is high (its earliest edge), 48 where it is low
        zero5 = ["vss"] * 5
        text += (f"xvb{phase} tp{phase} out_vb{phase} "
                 + line_ports(["vss"] * 4 + [f"early_{phase}"] * 2, zero5, zero5, (f"q{phase}", "vss", "vss"),
                              (f"up{other}", "vss", "vss"), w3, w4,
                              (f"p3h{phase}", f"p3m{phase}", f"p3l{phase}"),
                              (f"p4h{phase}", f"p4m{phase}", f"p4l{phase}"))
                 + " vdd vss rx_tbuf\n")
        text += f"cout_vb{phase} out_vb{phase} vss 2f\n"
        text += third_cells(phase, other)
        text += f"xpd{phase} a{phase} b{phase} up{phase} dn{phase} q{phase} qb{phase} d{phase} vdd vss rx_pd\n"
        text += f"cd{phase} d{phase} vss 1f\n"
        text += (f"* phase {phase}: copies of the other phase's decisions (n-3) and of its tap-3 copies (n-4)\n"
                 f"xcp{phase} en_{phase} taps34 q{other} q{other} q{other} c3h{other} c3m{other} c3l{other} "
                 f"c3h{phase} c3m{phase} c3l{phase}\n"
                 f"+ s3h{phase} s3m{phase} s3l{phase} p3h{phase} p3m{phase} p3l{phase} "
                 f"s4h{phase} s4m{phase} s4l{phase} p4h{phase} p4m{phase} p4l{phase} vdd vss rx_dcopy\n")
        text += f"cw_c3{phase} c3h{phase} vss 1f\n"
        for sel in ("s3h", "p3h", "s4h", "p4h"):
            text += f"cw_{sel}{phase} {sel}{phase} vss 1f\n"
    # start states, so that no latch sits at its metastable operating point
    text += "\n* start states: the termination's midpoint (its 2 pF take nanoseconds to charge from 0 V) and the latches\n"
    text += ".ic v(vref)={vdd/2} v(pad)={vdd/2}\n.ic"
    for phase in PHASES:
        text += f" v(up{phase})=0 v(dn{phase})={{vdd}}"
    text += "\n"
    for phase in PHASES:
        for tap in (3, 4):
            for b in "hml":
                q = f"c3{b}{phase}" if tap == 3 else f"xcp{phase}.f4{b}_q"
                text += f".ic v(xcp{phase}.f{tap}{b}_m)={{vdd}} v({q})=0\n"
    text += measures()
    # the detector bench's method and tolerance: with trap, and with KLU, ngspice stopped with a time step
    # too small as the first 0.1 ps decision resolved
    # uic, as the lane: at ff the operating point of the latches and flops is not found (gmin and
    # source stepping fail); the start states above set them and the first cycles are not measured
    text += f"\n.tran 0.2p {stop:.1f}p 0 1p uic\n.option method=gear rshunt=1e12 reltol=3e-4\n.end\n"
    return text


def measures():
    """Per phase and measured cycle: select settling and change, earliest and latest edges at the banks,
    the copy flops' clock, the copied decisions' settling, and the copies' values."""
    text = "\n* measures: times in s, then the figures in ps\n"
    setups, holds, csetups, cholds, errors = [], [], [], [], []
    for phase in PHASES:
        other = OTHER[phase]
        for k in MEASURED:
            t_k = clock_time(phase, k)
            t_next = clock_time(phase, k + 1)
            # copies: tap 3 holds the other phase's cycle k - 2 (symbol n - 3), tap 4 this phase's cycle
            # k - 2 (n - 4): the other phase's tap-3 copy taken at its launch k - 1 (odd) or k - 2 (even
            # phase's copy into the odd one), as the schedule puts the launches
            k3 = k - 2 if phase == "e" else k - 1
            k4 = k - 2
            expected = {3: value(k3), 4: value(k4)}
            for tap in (3, 4):
                for kind, net in (("line", f"s{tap}h{phase}"), ("buf", f"p{tap}h{phase}")):
                    # line select: mode and not the copy; buffer select: mode and the copy
                    level = 1 - expected[tap] if kind == "line" else expected[tap]
                    name = f"{kind}{tap}{phase}{k}"
                    direction = "rise" if level else "fall"
                    settle = 0.9 if level else 0.1
                    leave = 0.1 if level else 0.9
                    text += (f".meas tran sel_{name} when v({net})={{{settle}*vdd}} {direction}=1 td={t_k:.2f}p\n"
                             f".meas tran chg_{name} when v({net})={{{leave}*vdd}} {'fall' if level else 'rise'}=1 "
                             f"td={t_next:.2f}p\n")
                    victims = (f"xda{phase}", f"xdb{phase}") if kind == "line" else (f"xvb{phase}",)
                    # every victim every cycle: the cycles alternate between the earliest and the latest
                    # edges, so the smallest margins over the cycles are those of the extremes
                    for victim in victims:
                        # the node rises once a cycle: cycle k's edge is its (k + 1)-th rise after the start's
                        # settling from uic (a window after the clock would catch the last cycle's latest edge,
                        # which ends after it)
                        text += (f".meas tran first_{name}_{victim} when v({victim}.n4)={{{EDGE_START}*vdd}} "
                                 f"rise={k + 1} td={T0 - 20:.0f}p\n"
                                 f".meas tran last_{name}_{victim} when v({victim}.n4)={{0.9*vdd}} rise={k + 1} "
                                 f"td={T0 - 20:.0f}p\n"
                                 f".meas tran su_{name}_{victim} param='(first_{name}_{victim} - sel_{name})*1e12'\n"
                                 f".meas tran ho_{name}_{victim} param='(chg_{name} - last_{name}_{victim})*1e12'\n")
                        setups.append(f"su_{name}_{victim}")
                        holds.append(f"ho_{name}_{victim}")
                copy = f"c3h{phase}" if tap == 3 else f"xcp{phase}.f4h_q"
                text += (f".meas tran cp{tap}{phase}{k} find v({copy}) at={t_k + COPY_READ:.2f}p\n")
                errors.append(f"abs(cp{tap}{phase}{k}/vdd-{expected[tap]})")
            # capture margins of the tap-3 flop: the other phase's q settles for its cycle k3 and changes
            # for k3 + 1; the clock is this phase's ckp
            text += f".meas tran ck{phase}{k} when v(xcp{phase}.ckp)={{0.5*vdd}} rise=1 td={t_k - 10:.2f}p\n"
            t3 = clock_time(other, k3)
            for tag, cycle, at in (("set", k3, t3), ("over", k3 + 1, clock_time(other, k3 + 1))):
                direction = "rise" if value(cycle) else "fall"
                text += (f".meas tran q{tag}{phase}{k} when v(q{other})={{0.5*vdd}} {direction}=1 "
                         f"td={at + 40:.2f}p\n")
            text += (f".meas tran cs{phase}{k} param='(ck{phase}{k} - qset{phase}{k})*1e12'\n"
                     f".meas tran ch{phase}{k} param='(qover{phase}{k} - ck{phase}{k})*1e12'\n")
            csetups.append(f"cs{phase}{k}")
            cholds.append(f"ch{phase}{k}")

    def smallest(names):
        expr = names[0]
        for name in names[1:]:
            expr = f"min({expr},{name})"
        return expr

    text += f".meas tran select_setup_ps param='{smallest(setups)}'\n"
    text += f".meas tran select_hold_ps param='{smallest(holds)}'\n"
    text += f".meas tran capture_setup_ps param='{smallest(csetups)}'\n"
    text += f".meas tran capture_hold_ps param='{smallest(cholds)}'\n"
    text += f".meas tran copy_error param='{' + '.join(errors)}'\n"
    return text


if __name__ == "__main__":
    Path(__file__).resolve().parent.joinpath("select.sp").write_text(deck())
