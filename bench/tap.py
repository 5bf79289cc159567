#!/usr/bin/env python3
"""Tap bench: tap-1 and tap-2 swings, coarse and trim steps, resets, switched fractions, converter gain, tap-1 loop."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from initap import codes, spice, tapmeasure  # noqa: E402

PERIOD = 166.7
EDGE = 18.0
LAUNCH = 20.0
UI = 83.3
STEP = "1p"             # largest time step; steps of 0.01 ps agree with 0.1p runs
# the model's code tables are differences of delays: at 2 ps steps the tap-1 swings at ss stay within
# 0.03 ps of those at 1 ps (single delays move up to 0.13 ps), in two thirds of the time
TABLE_STEP = "2p"
OUT_LOAD = "2f"         # detector input, 33 fins of gate
OTHER_CELLS = 3         # cells beside a bench cell on a converter output: the other two lines (or buffers)
                        # of its phase and the monitor's, as the converter bench loads an output
SELECT_WIRE = "1f"      # select route across four cells
# launch pulse width by corner (receiver clock bench, en_width_ps): the converter in the gain deck runs at
# it, and the width of its output's pulse is every line input's in the bench
LAUNCH_WIDTH = {"tt": 115.0, "ss": 131.0, "ff": 108.0}
# worst even/odd launch skew over the clock bench's seeds (Receiver clock, skew_eo_worst_ps), taken
# against the loop: victims that much earlier for setup and later for hold
LAUNCH_SKEW = {"tt": 2.05, "ss": 3.45, "ff": 1.54}
SETTLE_PS = 0.1
RESOLVE_DT = 0.1
N_SHARE = 0.5           # share of the converter's dT carried by its N edge (complementary converter)
GAIN_PADS_MV = (-60.0, 0.0, 60.0)
SOURCE_OHMS = 50
AC_HZ = 1e9
# code changes, ps after the cycle's input edge, while the node that the bank loads is low at every corner
CHANGE = {"n2": 0.0, "n4": 20.0, "out": 30.0}


def bench_device(name, drain, gate, source, bulk, model, fins):
    return (f"N{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins} "
            f"asej={{{fins}*1.458e-15}} adej={{{fins}*1.458e-15}} psej={{{fins}*1.08e-7}} pdej={{{fins}*1.08e-7}}\n")


def chain(tag, start_ps, out, width, shift=None):
    """Bench source through 50 ohm and two inverters of the converter's output stage's sizes (OUT_STAGE),
    the edge that the converter gives a line, WIDTH ps wide (the converter output's at the corner), with
    the inputs of the other cells on that output. With SHIFT, two pulses only, the second SHIFT ps later
    than a period after the first."""
    src, mid = f"src_{tag}", f"mid_{tag}"
    if shift is not None:
        points = ["0 0"]
        for start in (start_ps, start_ps + PERIOD + shift):
            points += [f"{start:.4f}p 0", f"{start + EDGE:.4f}p {{vdd}}", f"{start + width:.4f}p {{vdd}}",
                       f"{start + width + EDGE:.4f}p 0"]
        source = f"v{tag} {src} vss pwl({' '.join(points)})\n"
    else:
        source = f"v{tag} {src} vss pulse(0 {{vdd}} {start_ps:.4f}p {EDGE}p {EDGE}p {width - EDGE:.2f}p {PERIOD}p)\n"
    return (source
            + f"rsrc_{tag} {src} {src}r 50\n"
            + bench_device(f"chain1p_{tag}", mid, f"{src}r", "vdd", "vdd", "pmos_lvt", OUT_STAGE[0])
            + bench_device(f"chain1n_{tag}", mid, f"{src}r", "vss", "vss", "nmos_lvt", OUT_STAGE[0])
            + bench_device(f"chain2p_{tag}", out, mid, "vdd", "vdd", "pmos_lvt", OUT_STAGE[1])
            + bench_device(f"chain2n_{tag}", out, mid, "vss", "vss", "nmos_lvt", OUT_STAGE[1])
            + cell_inputs(f"oc_{tag}", out, OTHER_CELLS))


def cell_inputs(tag, net, count):
    """COUNT cells' input devices on NET, as they load a converter output: every device of rx_tline whose
    gate is its input, with its rail as in the cell, as one device of the cells' fins together."""
    if not count:
        return ""
    return "".join(bench_device(f"{tag}{name}", f"{tag}{name}_d", net, rail, rail, model, count * fins)
                   for name, model, fins, rail in INPUT_DEVICES)


OUT_STAGE = tuple(spice.device_fins((Path(__file__).resolve().parent.parent / "spice" / "rx_dvtc.sp").read_text(),
                                     "rx_dvtc", name) for name in ("trip_p_p", "drive_p_p"))

INPUT_DEVICES = spice.gate_devices((Path(__file__).resolve().parent.parent / "spice" / "rx_tline.sp").read_text(),
                                   "rx_tline", "in")


def bits(value, width):
    if not 0 <= value < 2 ** width:
        raise spice.SimError(f"code {value} outside 0..{2 ** width - 1}")
    return [(value >> k) & 1 for k in range(width)]


def bus(tag, name, codes, width, change, start):
    """Nets of one code bus: rails for a fixed code, else one pwl source a bit stepping each cycle."""
    if isinstance(codes, int):
        return ["vdd" if b else "vss" for b in bits(codes, width)], ""
    nets, text = [], ""
    for k in range(width):
        net = f"{name}{k}_{tag}"
        points = [f"0 {{vdd*{bits(codes[0], width)[k]}}}"]
        for j in range(1, len(codes)):
            at = start + j * PERIOD + change
            points += [f"{at - 1:.3f}p {{vdd*{bits(codes[j - 1], width)[k]}}}",
                       f"{at + 1:.3f}p {{vdd*{bits(codes[j], width)[k]}}}"]
        text += f"v{net} {net} vss pwl({' '.join(points)})\n"
        nets.append(net)
    return nets, text


def selects(tag, name, levels, change, start):
    """Three select nets: a level (0/1), a net name, or a list of levels a cycle for the first bank."""
    nets, text = [], ""
    for k, level in enumerate(levels):
        if isinstance(level, str):
            nets.append(level)
        elif isinstance(level, int):
            nets.append("vdd" if level else "vss")
        else:
            found, part = bus(f"{tag}{k}", name, list(level), 1, change, start)
            nets += found
            text += part
    return nets, text


def cell(kind, tag, pulse, code=None, w2=0, w1=0, s2=(0, 0, 0), s1=(0, 0, 0), start=LAUNCH, shift=None,
         **taps34):
    """A line (code = trim, 5 bits) or a buffer (code = coarse, 6 bits) behind a bench source whose
    pulse is PULSE ps wide; TAPS34 may give w3, w4 (3 bits) and s3, s4 (three selects each), the pair's
    other code and its lift."""
    return (chain(tag, start, f"in_{tag}", pulse, shift)
            + cell_body(kind, tag, f"in_{tag}", code, w2, w1, s2, s1, start, CHANGE, **taps34))


def cell_body(kind, tag, net_in, code, w2, w1, s2, s1, start, change, w3=0, w4=0, s3=(0, 0, 0), s4=(0, 0, 0),
              lift=0, other=None):
    """A line or buffer on NET_IN with its code and select sources (stepping at START + a period a cycle
    + CHANGE[node]) and the detector's input as load. CODE is the cell's own threshold code (a line's
    trim, a buffer's coarse) and OTHER the pair's other one, whose upper bits the cell carries too (a
    line's coarse, a buffer's trim; the middle code unless given). Taps 3 and 4 sit on the tap-2 node.
    LIFT is the pair's role (coarse units)."""
    width, mid, subckt = (5, 16, "rx_tline") if kind == "line" else (6, 32, "rx_tbuf")
    other_width, other_mid = (6, 32) if kind == "line" else (5, 16)
    code = mid if code is None else code
    other = other_mid if other is None else other
    nets, text = bus(tag, "code", code, width, change["n2"], start)
    found, part = bus(tag, "other", other, other_width, change["n2"], start)
    nets += found[1:]
    text += part
    for name, value, node in (("wtwo", w2, "n4"), ("wone", w1, "out")):
        found, part = bus(tag, name, value, 5, change[node], start)
        nets += found
        text += part
    for name, levels, node in (("stwo", s2, "n4"), ("sone", s1, "out")):
        found, part = selects(tag, name, levels, change[node], start)
        nets += found
        text += part
    for name, value in (("wthree", w3), ("wfour", w4)):
        found, part = bus(tag, name, value, TAP34_BITS, change["n4"], start)
        nets += found
        text += part
    for name, levels in (("sthree", s3), ("sfour", s4)):
        found, part = selects(tag, name, levels, change["n4"], start)
        nets += found
        text += part
    role = f" lift={lift}" if lift else ""
    text += f"X{tag} {net_in} out_{tag} {' '.join(nets)} vdd vss {subckt}{role}\n"
    return text + f"cout_{tag} out_{tag} vss {OUT_LOAD}\n"


def delay_measures(tag, cycles):
    return "".join(f".meas tran d_{tag}_{j} trig v(in_{tag}) val={{vdd/2}} rise={j + 1} "
                   f"targ v(out_{tag}) val={{vdd/2}} rise={j + 1}\n" for j in range(cycles))


def deck(context, body, measures, stop_ps, step=STEP):
    return (f"* tap bench {context['corner']}\n.include {context['header']}\n.include {context['netlist']}\n"
            ".param mism=0\nvss vss 0 0\nvdd vdd vss {vdd}\n" + body + measures
            # a tera-ohm from every node: the operating point of a lone buffer found NaN without it
            + f".tran {step} {stop_ps:.1f}p\n.option maxstep={step} rshunt=1e12\n.end\n")


def run_cycles(context, name, instances, cycles, keep_first=False, step=STEP):
    """Delays in ps of every instance at every cycle: {tag: [delay...]}. The first cycle starts from rest
    rather than from the last reset and is dropped unless KEEP_FIRST."""
    body = "".join(text for _, text in instances)
    measures = "".join(delay_measures(tag, cycles) for tag, _ in instances)
    required = [f"d_{tag}_{j}" for tag, _ in instances for j in range(cycles)]
    stop = LAUNCH + cycles * PERIOD + 60
    figures, _ = spice.run(deck(context, body, measures, stop, step), context["dir"], name, required=required)
    first = 0 if keep_first else 1
    return {tag: [figures[f"d_{tag}_{j}"] * 1e12 for j in range(first, cycles)] for tag, _ in instances}


CODES = list(range(32))
TAP34_BITS = 3
TAP34_CODES = list(range(2 ** TAP34_BITS))
# tap 2 has no row of its own: the bench checks its sign, symmetry and mean shift at a few codes, and the
# model's table of every code comes from the lane bench's own run
TAP2_CODES = [0, 1, 2, 15, 16, 31]


def tap_deck(tap, kind, pulse, codes=CODES):
    """The two decision states of one path over CODES: all three banks selected and none."""
    instances = []
    for state in (1, 0):
        tag = f"{kind}{tap}{'on' if state else 'off'}"
        instances.append((tag, cell(kind, tag, pulse, **{f"w{tap}": codes[:1] + codes, f"s{tap}": (state,) * 3})))
    return (f"tap{tap}_{kind}", instances, len(codes) + 1)


TRIM_STEPS = [16, 0, 15, 17, 31]
COARSE_STEPS = [32, 0, 31, 33, 63]


def statics_deck(pulse):
    """Trim and coarse steps as the pair sees them: a code steps in both cells, the line's and the
    buffer's halves of its bank."""
    trims, coarses = TRIM_STEPS[:1] + TRIM_STEPS, COARSE_STEPS[:1] + COARSE_STEPS
    instances = [("trim", cell("line", "trim", pulse, code=trims)),
                 ("trimb", cell("buf", "trimb", pulse, other=trims)),
                 ("coarse", cell("buf", "coarse", pulse, code=coarses)),
                 ("coarsel", cell("line", "coarsel", pulse, other=coarses)),
                 ("check", cell("line", "check", pulse, w1=31, s1=(1, 1, 1)))]
    return ("statics", instances, len(TRIM_STEPS) + 1)


RESET_CYCLES = 4
# taps 3 and 4 on: tap 2 at code 8, near the 5 or so that the model asks at ss, not at its full code: what
# is left at the next edge is mostly on the tap-1 node, whose low time between edges grows with the cell's
# delay, so a slower cell reads less (the M line at ss: 0.59 ps at code 8, 0.43 at 31)
RESET_W2_34 = 8
ROLES = {"h": "he", "m": "me", "l": "le"}


def role_lifts():
    """Each role's lift in coarse units, from the receiver's line instances."""
    lifts = codes.line_lifts((Path(__file__).resolve().parent.parent / "spice" / "rx.sp").read_text())
    return {role: lifts[line] for role, line in ROLES.items()}


def reset_cells():
    """Tag: (kind, code, other code, tap-2 code, lift, taps 3 and 4) of every cell whose reset is measured,
    each role's line and buffer (the role's lift from the receiver) with tap 1 at its full code and every
    bank selected: at the heaviest codes (the longest trim or coarse with the other code putting the
    cell's half of its bank on), tap 2 at its full code with taps 3 and 4 off, and at RESET_W2_34 with
    taps 3 and 4 on (code 7, every bank selected); and at the fastest codes (tag f..., the shortest trim or
    coarse with the cell's half of the other bank off, tap 2 at 0, taps 3 and 4 off), where the tap-1
    node has least time to empty before the next edge."""
    full = {"w3": 2 ** TAP34_BITS - 1, "w4": 2 ** TAP34_BITS - 1, "s3": (1, 1, 1), "s4": (1, 1, 1)}
    cells = {}
    for role, lift in role_lifts().items():
        for kind, heavy, fast in (("line", (31, 0), (0, 63)), ("buf", (63, 0), (0, 31))):
            tag = f"{'rline' if kind == 'line' else 'rbuf'}{role}"
            cells[tag] = (kind, *heavy, 31, lift, {})
            cells[tag + "34"] = (kind, *heavy, RESET_W2_34, lift, full)
            cells["f" + tag[1:]] = (kind, *fast, 0, lift, {})
    return cells


def reset_decks(pulse):
    """The cells of reset_cells, one deck a cell, so that a cell whose edge does not come through leaves
    the others' figures: the first edge from rest, the others after a reset of the corner's width."""
    return [(f"reset_{tag}", [(tag, cell(kind, tag, pulse, code=code, other=other, w2=w2, w1=31, s2=(1, 1, 1),
                                         s1=(1, 1, 1), lift=lift, **extra))], RESET_CYCLES, True)
            for tag, (kind, code, other, w2, lift, extra) in reset_cells().items()]


def reset_run(context, name, instances, cycles, keep_first):
    """A reset deck's delays, or None where the cell's output makes no edge to measure."""
    try:
        return run_cycles(context, name, instances, cycles, keep_first)
    except spice.SimError:
        return {tag: None for tag, _ in instances}


def reset_figures(values):
    """line_reset_ps: an edge after a reset less one from rest, the worst over every reset cell, as a
    magnitude; each cell's figure in a note (the sign there: an edge that comes early after a reset is a
    node that did not empty). A cell with no edge at its output leaves the figure out, so the row fails
    for want of it, and its note says so."""
    notes, worst = [], {}
    for tag, (kind, code, other, w2, lift, extra) in reset_cells().items():
        delays = values[tag]
        what = (f"{kind} at {'trim' if kind == 'line' else 'coarse'} {code} ({'coarse' if kind == 'line' else 'trim'} "
                f"{other}), lift {lift}, tap 1 at 31, tap 2 at {w2}, taps 3 and 4 "
                + (f"at {extra['w3']} and selected" if extra else "off"))
        if delays is None:
            notes.append(f"# reset {tag} ({what}): no edge at its output, no figure")
            continue
        worst[tag] = tapmeasure.worst([d - delays[0] for d in delays[1:]])
        notes.append(f"# reset {tag} ({what}): {worst[tag]:+.3f} ps; delays by cycle (ps): "
                     + " ".join(f"{d:.2f}" for d in delays))
    figures = {}
    if len(worst) == len(reset_cells()):
        figures["line_reset_ps"] = abs(tapmeasure.worst(list(worst.values())))
    return figures, notes


def resets(context, jobs_allowed):
    """The reset decks alone (part reset)."""
    values = {}
    with ThreadPoolExecutor(max_workers=jobs_allowed) as pool:
        for future in [pool.submit(reset_run, context, *job) for job in reset_decks(context["pulse_ps"])]:
            values.update(future.result())
    return reset_figures(values)


def tap_swings(values, taps):
    """Per tap: full swing by code (threshold time line less buffer, previous low less previous high),
    monotonicity, steps, the code-0 swing, the mean shift, sign and symmetry, from the tap decks' delays."""
    figures, notes = {}, []
    for tap in taps:
        line_on, line_off = values[f"line{tap}on"], values[f"line{tap}off"]
        buf_on, buf_off = values[f"buf{tap}on"], values[f"buf{tap}off"]
        high = [tapmeasure.threshold_time(lo, bo) for lo, bo in zip(line_off, buf_on)]
        low = [tapmeasure.threshold_time(lo, bo) for lo, bo in zip(line_on, buf_off)]
        swings = [tapmeasure.swing(h, lw) for h, lw in zip(high, low)]
        zero = (high[0] + low[0]) / 2
        codes = {"1": CODES, "2": TAP2_CODES}.get(tap, TAP34_CODES)
        figures[f"tap{tap}_range_ps"] = swings[-1]
        figures[f"tap{tap}_monotonic"] = tapmeasure.monotonic(swings)
        figures[f"tap{tap}_lsb_ps"] = tapmeasure.lsb(swings)
        figures[f"tap{tap}_min_step_ps"] = min(tapmeasure.steps(swings))
        figures[f"tap{tap}_zero_code_ps"] = swings[0]
        figures[f"tap{tap}_mean_shift_ps"] = tapmeasure.worst(
            [tapmeasure.mean_shift([(a, b), (c, d)]) for a, b, c, d in zip(line_on, buf_off, line_off, buf_on)])
        figures[f"tap{tap}_sign_ok"] = int(high[-1] < zero < low[-1])
        figures[f"tap{tap}_symmetry_ps"] = tapmeasure.symmetry([zero] * len(codes), high, low)
        notes.append(f"# tap{tap} swing by code (ps): " + " ".join(f"{c}:{s:.3f}" for c, s in zip(codes, swings)))
        if tap in ("3", "4"):
            # the line's own delay at the tap's full code with its selects low, less at code 0: the codes of
            # a tap that is not selected leave the line's timing to the tap-1 stage alone (L4)
            figures[f"tap{tap}_code_shift_ps"] = line_off[-1] - line_off[0]
    return figures, notes


def sweeps(context, jobs_allowed):
    pulse = context["pulse_ps"]
    jobs = [tap_deck("1", "line", pulse), tap_deck("1", "buf", pulse), tap_deck("2", "line", pulse, TAP2_CODES),
            tap_deck("2", "buf", pulse, TAP2_CODES), statics_deck(pulse)]
    values = {}
    with ThreadPoolExecutor(max_workers=jobs_allowed) as pool:
        futures = [pool.submit(run_cycles, context, *job) for job in jobs]
        futures += [pool.submit(reset_run, context, *job) for job in reset_decks(pulse)]
        for future in futures:
            values.update(future.result())

    figures, notes = tap_swings(values, ("1", "2"))
    figures["mean_shift_ps"] = tapmeasure.worst([figures["tap1_mean_shift_ps"], figures["tap2_mean_shift_ps"]])
    figures["sign_ok"] = int(figures["tap1_sign_ok"] and figures["tap2_sign_ok"])
    figures["symmetry_ps"] = tapmeasure.worst([figures["tap1_symmetry_ps"], figures["tap2_symmetry_ps"]])

    # threshold times: line less buffer for a trim code, buffer less line for a coarse code
    trim = {c: line - buf for c, line, buf in zip(TRIM_STEPS, values["trim"], values["trimb"])}
    coarse = {c: buf - line for c, buf, line in zip(COARSE_STEPS, values["coarse"], values["coarsel"])}
    mean = {f"trim{c}": 0.5 * (line + buf) for c, line, buf in zip(TRIM_STEPS, values["trim"], values["trimb"])}
    mean.update({f"coarse{c}": 0.5 * (buf + line) for c, buf, line in zip(COARSE_STEPS, values["coarse"],
                                                                         values["coarsel"])})
    figures.update({
        "coarse_lsb_ps": (coarse[63] - coarse[0]) / 63,
        "coarse_low_ps": coarse[0] - coarse[32],
        "coarse_high_ps": coarse[63] - coarse[32],
        "coarse_max_step_ps": max(coarse[32] - coarse[31], coarse[33] - coarse[32]),
        "trim_lsb_ps": (trim[31] - trim[0]) / 31,
        "trim_low_ps": trim[0] - trim[16],
        "trim_high_ps": trim[31] - trim[16],
        "trim_max_step_ps": max(trim[16] - trim[15], trim[17] - trim[16]),
        "line_delay_ps": values["trim"][0],
        "buffer_delay_ps": values["coarse"][0],
        "track_ps": values["coarse"][0] - values["trim"][0],
        # how far the pair's mean delay, which sets when a detector decides at its threshold, moves over
        # the trim and coarse codes (design review D1)
        "code_mean_shift_ps": max(mean.values()) - min(mean.values()),
    })
    found, lines = reset_figures(values)
    figures.update(found)
    notes += lines
    check = values["check"][-1] - values["line1on"][31]
    if abs(check) > 0.05:
        raise spice.SimError(f"stepped tap-1 code 31 differs from a fixed code by {check:.3f} ps")
    notes.append("# pair mean delay by code (ps): " + " ".join(f"{k}:{v:.2f}" for k, v in mean.items()))
    return figures, notes


def code_table_jobs(pulse):
    """A line and a buffer stepping the trim through every code, and another pair the coarse: each code
    sits in both cells of its pair (the line's and the buffer's halves of its bank)."""
    trims, coarses = [16] + list(range(32)), [32] + list(range(64))
    return [("steps_trim", [("trim", cell("line", "trim", pulse, code=trims)),
                            ("trimb", cell("buf", "trimb", pulse, other=trims))], 33),
            ("steps_coarse", [("coarse", cell("buf", "coarse", pulse, code=coarses)),
                              ("coarsel", cell("line", "coarsel", pulse, other=coarses))], 65)]


def code_tables(values):
    """Each trim and coarse code's threshold time against the middle code, from the two pairs' delays:
    line less buffer for the trim (a higher code lowers the threshold), buffer less line for the coarse."""
    trim = [line - buf for line, buf in zip(values["trim"], values["trimb"])]
    coarse = [buf - line for buf, line in zip(values["coarse"], values["coarsel"])]
    return {"trim_table_ps": [t - trim[16] for t in trim], "coarse_table_ps": [c - coarse[32] for c in coarse],
            "trim_lsb_ps": (trim[31] - trim[0]) / 31, "coarse_lsb_ps": (coarse[63] - coarse[0]) / 63}


def lane_steps(context, jobs_allowed=2):
    """Code tables in ps for the model: each trim and coarse code's delay against the middle code, and
    each tap code's full swing, every code measured on an edge that follows a reset. The banks are not
    binary (each bit's switch adds its own load), so the model takes every code, not a step."""
    pulse = converter_run(context)["pulse_ps"]
    jobs = code_table_jobs(pulse) + [tap_deck("1", "line", pulse), tap_deck("1", "buf", pulse),
                                     tap_deck("2", "line", pulse), tap_deck("2", "buf", pulse)]
    values = {}
    with ThreadPoolExecutor(max_workers=jobs_allowed) as pool:
        for future in [pool.submit(run_cycles, context, *job, step=TABLE_STEP) for job in jobs]:
            values.update(future.result())
    steps = code_tables(values)
    for tap in ("1", "2"):
        high = [tapmeasure.threshold_time(lo, bo) for lo, bo in zip(values[f"line{tap}off"], values[f"buf{tap}on"])]
        low = [tapmeasure.threshold_time(lo, bo) for lo, bo in zip(values[f"line{tap}on"], values[f"buf{tap}off"])]
        swings = [tapmeasure.swing(h, lw) for h, lw in zip(high, low)]
        steps[f"tap{tap}_table_ps"] = swings
        steps[f"tap{tap}_swing_lsb_ps"] = swings[-1] / 31
    return steps


def node_probe(tag, node):
    net = f"out_{tag}" if node == "out" else f"x{tag}.{node}"
    return f"vp_{tag} {net} vss dc 0 ac 1\n"


def fixed_cell(kind, tag, code, w2, w1, s2, s1, w3=0, w4=0, s3=(0, 0, 0), s4=(0, 0, 0)):
    """A cell with fixed codes and selects and its input high, as while an edge passes, so that the reset
    devices are off; the probe's source holds the banked node at 0 V against its pull-up. The pair's other
    code sits at its middle."""
    width, subckt, other = (5, "rx_tline", bits(32, 6)) if kind == "line" else (6, "rx_tbuf", bits(16, 5))
    nets = ["vdd" if b else "vss" for b in bits(code, width) + other[1:] + bits(w2, 5) + bits(w1, 5)]
    nets += [s if isinstance(s, str) else ("vdd" if s else "vss") for s in s2 + s1]
    nets += ["vdd" if b else "vss" for b in bits(w3, TAP34_BITS) + bits(w4, TAP34_BITS)]
    nets += [s if isinstance(s, str) else ("vdd" if s else "vss") for s in s3 + s4]
    return f"X{tag} vdd out_{tag} {' '.join(nets)} vdd vss {subckt}\n"


def lone_switch(tag, netlist, instance):
    """A copy of a cell's switch at the probe: drain on the probe, gate and source grounded."""
    match = re.search(rf"^N{instance}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+l=20n\s+nfin=(\d+)", netlist,
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise spice.SimError(f"no device N{instance} in the cells")
    return bench_device(f"lone_{tag}", f"p_{tag}", "vss", "vss", "vss", match.group(1), int(match.group(2))) + \
        f"vp_{tag} p_{tag} vss dc 0 ac 1\n"


def fractions(context):
    """Switched fraction of every bank's bits and the select load, from node capacitance at 1 GHz."""
    netlist = Path(context["netlist"]).read_text()
    body, probes = "", {}

    def add(tag, kind, node, code=0, w2=0, w1=0, s2=(0, 0, 0), s1=(0, 0, 0), **taps34):
        nonlocal body
        body += fixed_cell(kind, tag, code, w2, w1, s2, s1, **taps34) + node_probe(tag, node)
        probes[tag] = f"vp_{tag}"

    banks = {}
    add("troff", "line", "n2", code=0)
    add("cooff", "buf", "n2", code=0)
    for k in range(5):
        add(f"tr{k}", "line", "n2", code=1 << k)
        body += lone_switch(f"ltr{k}", netlist, f"tr{k}")
        banks.setdefault("trim", []).append((f"ltr{k}", f"tr{k}", "troff"))
    for k in range(6):
        add(f"co{k}", "buf", "n2", code=1 << k)
        body += lone_switch(f"lco{k}", netlist, f"co{k}")
        banks.setdefault("coarse", []).append((f"lco{k}", f"co{k}", "cooff"))
    for tap, node, width in (("1", "out", 5), ("2", "n4", 5), ("3", "n4", TAP34_BITS), ("4", "n4", TAP34_BITS)):
        add(f"w{tap}off", "line", node, 16)
        for k in range(width):
            add(f"w{tap}all{k}", "line", node, 16, **{f"w{tap}": 1 << k, f"s{tap}": (1, 1, 1)})
            add(f"w{tap}one{k}", "line", node, 16, **{f"w{tap}": 1 << k, f"s{tap}": (1, 0, 0)})
            add(f"w{tap}none{k}", "line", node, 16, **{f"w{tap}": 1 << k})
            body += lone_switch(f"lw{tap}c{k}", netlist, f"w{tap}c{k}")
            body += lone_switch(f"lw{tap}s{k}", netlist, f"w{tap}h{k}")
            banks.setdefault(f"tap{tap}_code", []).append((f"lw{tap}c{k}", f"w{tap}all{k}", f"w{tap}off"))
            banks.setdefault(f"tap{tap}_select", []).append((f"lw{tap}s{k}", f"w{tap}one{k}", f"w{tap}none{k}"))
    # select load: the s1h gate of one cell with every tap-1 bit on, selected and not
    for state in (0, 1):
        tag = f"sel{state}"
        body += fixed_cell("line", tag, 16, 0, 31, (0, 0, 0), (f"sp_{tag}", 0, 0))
        body += f"vp_{tag} sp_{tag} vss dc {{vdd*{state}}} ac 1\n"
        probes[tag] = f"vp_{tag}"
    for bank in banks.values():
        for lone, _, _ in bank:
            probes[lone] = f"vp_{lone}"
    lets = "".join(f"let c_{t} = abs(imag({v}#branch))/(2*pi*{AC_HZ})\nprint c_{t}\n" for t, v in probes.items())
    text = (f"* tap bench fractions {context['corner']}\n.include {context['header']}\n.include {context['netlist']}\n"
            ".param mism=0\nvss vss 0 0\nvdd vdd vss {vdd}\n" + body
            # KLU: the operating point of fifty cells held against their pull-ups took 7 CPU minutes without it;
            # the shunt: without it the buffers without a trim mirror stalled it past 7 minutes
            + f".option klu rshunt=1e12\n.control\nac lin 1 {AC_HZ} {AC_HZ}\n" + lets + ".endc\n.end\n")
    figures, _ = spice.run(text, context["dir"], "fractions", required=[f"c_{t}" for t in probes])
    c = {t: figures[f"c_{t}"] * 1e15 for t in probes}
    found, notes = {}, []
    for name, bank in banks.items():
        values = [tapmeasure.switched_fraction(c[lone], c[on], c[off]) for lone, on, off in bank]
        found[f"frac_{name}"] = max(values)
        notes.append(f"# switched fraction {name} by bit: " + " ".join(f"{v:.3f}" for v in values))
    found["frac_max"] = max(found.values())
    found["select_load_ff"] = max(c["sel0"], c["sel1"])
    return found, notes


def converter(tag, context, mv, loads=3):
    """rx_term and rx_dvtc with the pad at vddq/2 + mv through 50 ohm, the inputs of LOADS cells on each
    output; launch from its own two-inverter buffer."""
    r = 100 * context["params"]["rspread"]
    source = context["vdd"] / 2 + mv / 1000 * (1 + SOURCE_OHMS / (r / 2))
    text = f"vsig_{tag} sig_{tag} vss {source:.6f}\nrsig_{tag} sig_{tag} pad_{tag} {SOURCE_OHMS}\n"
    for stage, a, y, fins in ((1, "en_in", f"enm_{tag}", 2), (2, f"enm_{tag}", f"en_{tag}", 6)):
        text += bench_device(f"en{stage}p_{tag}", y, a, "vdd", "vdd", "pmos_rvt", fins)
        text += bench_device(f"en{stage}n_{tag}", y, a, "vss", "vss", "nmos_rvt", fins)
    text += (f"Xterm_{tag} pad_{tag} vref_{tag} vdd vss rx_term\n"
             f"Xdvtc_{tag} pad_{tag} vref_{tag} en_{tag} outp_{tag} outn_{tag} vdd vss rx_dvtc\n")
    for out in (f"outp_{tag}", f"outn_{tag}"):
        text += cell_inputs(f"ld_{out}", out, loads)
    return text


def converter_netlist(context):
    """The converter's netlist: the bench's cell list carries the lines and detectors only, so it is taken
    from spice/ unless the cells include it."""
    netlist = Path(context["netlist"])
    if re.search(r"^\.subckt\s+rx_dvtc\s", netlist.read_text(), re.MULTILINE | re.IGNORECASE):
        return netlist
    return spice.cells_netlist(["rx_term", "rx_dvtc"], Path(context["dir"]) / "gain_cells.spice")


def converter_run(context):
    """The converter at the corner's launch width, run once a bench: gain in ps/V near vref (dT = T(outp)
    - T(outn) at three pad offsets, second launch) and the width of its outputs' pulses at vref, which
    every line input of the bench takes."""
    if "converter" in context:
        return context["converter"]
    width = LAUNCH_WIDTH[context["process"]]
    body = f"ven en_src vss pulse(0 {{vdd}} 40p {EDGE}p {EDGE}p {width - EDGE}p {PERIOD}p)\nren en_src en_in 50\n"
    measures = ""
    for k, mv in enumerate(GAIN_PADS_MV):
        tag = f"g{k}"
        body += converter(tag, context, mv)
        measures += (f".meas tran tp_{tag} when v(outp_{tag})={{vdd/2}} rise=2\n"
                     f".meas tran tn_{tag} when v(outn_{tag})={{vdd/2}} rise=2\n"
                     f".meas tran vp_{tag} find v(pad_{tag}) at={40 + PERIOD}p\n"
                     f".meas tran vr_{tag} find v(vref_{tag}) at={40 + PERIOD}p\n")
    measures += (".meas tran fp_g1 when v(outp_g1)={vdd/2} fall=2\n"
                 ".meas tran fn_g1 when v(outn_g1)={vdd/2} fall=2\n")
    required = [f"{m}_g{k}" for k in range(len(GAIN_PADS_MV)) for m in ("tp", "tn", "vp", "vr")]
    required += ["fp_g1", "fn_g1"]
    netlist = converter_netlist(context)
    text = (f"* tap bench converter {context['corner']}\n.include {context['header']}\n.include {netlist}\n"
            ".param mism=0\nvss vss 0 0\nvdd vdd vss {vdd}\n" + body + measures
            + f".tran 0.2p {40 + 2 * PERIOD + width:.1f}p\n.end\n")
    figures, _ = spice.run(text, context["dir"], "gain", required=required)
    pads = [(figures[f"vp_g{k}"] - figures[f"vr_g{k}"]) * 1000 for k in range(len(GAIN_PADS_MV))]
    dts = [(figures[f"tp_g{k}"] - figures[f"tn_g{k}"]) * 1e12 for k in range(len(GAIN_PADS_MV))]
    pulse = ((figures["fp_g1"] - figures["tp_g1"]) + (figures["fn_g1"] - figures["tn_g1"])) / 2 * 1e12
    if not 0.3 * PERIOD < pulse < PERIOD:
        raise spice.SimError(f"converter output pulse {pulse:.1f} ps wide at a {PERIOD} ps period")
    rise = (figures["tp_g1"] + figures["tn_g1"]) / 2 * 1e12 - (40 + PERIOD)
    context["converter"] = {"gain": tapmeasure.gain(pads, dts), "pads": pads, "dts": dts, "pulse_ps": pulse,
                            "rise_ps": rise}
    return context["converter"]


# reach and steps through the receiver's own transfer: one converter a pad offset, each output carrying
# three cells as in the receiver (a coarse pair, a trim pair and a tap-1 pair), codes stepping a cycle;
# +-220 mV, since the coarse at code 0 sits near -200 mV at ss
TRANSFER_PADS_MV = (-220.0, -110.0, 0.0, 110.0, 220.0)
TRANSFER_COARSE = [32, 0, 63]
TRANSFER_TRIM = [16, 0, 31]
TAP1_STATES = [1, 0, 1]             # 1: previous symbol low (line banks in, buffer banks out)
TRANSFER_LAUNCH = 40.0


def transfer_deck(context, k, mv, group="main"):
    """The converter at pad offset MV and its three pairs; codes change CHANGE before the converter's
    outputs rise, when every cell has reset at every corner. GROUP main: coarse, trim and tap-1 pairs;
    taps34: tap-3 and tap-4 pairs at their full code and a pair at the middle codes, three cells an
    output as in the receiver."""
    width = LAUNCH_WIDTH[context["process"]]
    ahead = context["converter"]["rise_ps"] - 15.0
    change = {"n2": ahead, "n4": ahead, "out": ahead}
    tag = f"x{k}" if group == "main" else f"y{k}"
    body = (f"ven en_src vss pulse(0 {{vdd}} {TRANSFER_LAUNCH}p {EDGE}p {EDGE}p {width - EDGE}p {PERIOD}p)\n"
            "ren en_src en_in 50\n" + converter(tag, context, mv, loads=0))
    n, p = f"outn_{tag}", f"outp_{tag}"
    states = TAP1_STATES[:1] + TAP1_STATES
    pairs = {
        "coarse": (("line", None, {"other": TRANSFER_COARSE[:1] + TRANSFER_COARSE}),
                   ("buf", TRANSFER_COARSE[:1] + TRANSFER_COARSE, {})),
        "trim": (("line", TRANSFER_TRIM[:1] + TRANSFER_TRIM, {}),
                 ("buf", None, {"other": TRANSFER_TRIM[:1] + TRANSFER_TRIM})),
        "tap1": (("line", None, {"w1": 31, "s1": (states, states, states)}),
                 ("buf", None, {"w1": 31, "s1": tuple([1 - x for x in states] for _ in range(3))})),
    }
    if group == "taps34":
        full = 2 ** TAP34_BITS - 1
        pairs = {f"tap{tap}": (("line", None, {f"w{tap}": full, f"s{tap}": (states, states, states)}),
                               ("buf", None, {f"w{tap}": full,
                                              f"s{tap}": tuple([1 - x for x in states] for _ in range(3))}))
                 for tap in ("3", "4")}
        pairs["ref"] = (("line", None, {}), ("buf", None, {}))
    measures = ""
    for name, ((lkind, lcode, lopts), (bkind, bcode, bopts)) in pairs.items():
        for side, kind, net, code, opts in (("n", lkind, n, lcode, lopts), ("p", bkind, p, bcode, bopts)):
            cell_tag = f"{name}{side}_{tag}"
            body += cell_body(kind, cell_tag, net, code, 0, opts.get("w1", 0), (0, 0, 0), opts.get("s1", (0, 0, 0)),
                              TRANSFER_LAUNCH, change, **{key: value for key, value in opts.items()
                                                          if key in ("w3", "w4", "s3", "s4", "other")})
            measures += "".join(f".meas tran t_{cell_tag}_{j} when v(out_{cell_tag})={{vdd/2}} rise={j + 1}\n"
                                for j in range(len(TAP1_STATES) + 1))
    netlist = converter_netlist(context)
    extra = f".include {netlist}\n" if Path(netlist) != Path(context["netlist"]) else ""
    text = (f"* tap bench transfer {context['corner']} {mv:+.0f} mV\n.include {context['header']}\n"
            f".include {context['netlist']}\n{extra}.param mism=0\nvss vss 0 0\nvdd vdd vss {{vdd}}\n"
            + body + measures + f".tran {STEP} {TRANSFER_LAUNCH + (len(TAP1_STATES) + 2) * PERIOD:.1f}p\n"
            f".option maxstep={STEP} rshunt=1e12\n.end\n")
    required = [f"t_{name}{side}_{tag}_{j}" for name in pairs for side in "np" for j in range(len(TAP1_STATES) + 1)]
    figures, _ = spice.run(text, context["dir"], f"transfer{k}" if group == "main" else f"transfer34_{k}",
                           required=required)
    # threshold time of each pair at each measured cycle (the first, from rest, dropped): N less P
    return {name: [(figures[f"t_{name}n_{tag}_{j}"] - figures[f"t_{name}p_{tag}_{j}"]) * 1e12
                   for j in range(1, len(TAP1_STATES) + 1)] for name in pairs}


def transfer(context, jobs_allowed):
    """Each code's threshold at the pad, where its pair's threshold time meets the detector's flip point
    (0 ps at nominal devices), across the pad offsets."""
    with ThreadPoolExecutor(max_workers=jobs_allowed) as pool:
        runs = list(pool.map(lambda item: transfer_deck(context, *item), enumerate(TRANSFER_PADS_MV)))
    pads = list(TRANSFER_PADS_MV)

    def threshold(name, cycle):
        return tapmeasure.crossing_mv(pads, [run[name][cycle] for run in runs])

    coarse = {code: threshold("coarse", j) for j, code in enumerate(TRANSFER_COARSE)}
    trim = {code: threshold("trim", j) for j, code in enumerate(TRANSFER_TRIM)}
    tap1 = {}
    for j, state in enumerate(TAP1_STATES):
        tap1.setdefault(state, []).append(threshold("tap1", j))
    figures = {
        "coarse_lsb_mv": (coarse[63] - coarse[0]) / 63,
        "coarse_high_mv": coarse[63] - coarse[32],
        "coarse_down_mv": coarse[32] - coarse[0],
        "trim_lsb_mv": (trim[0] - trim[31]) / 31,
        "trim_high_mv": trim[16] - trim[31],
        "trim_down_mv": trim[0] - trim[16],
        "tap1_range_mv": min(tap1[0]) - max(tap1[1]),
        "threshold_mid_mv": coarse[32],
    }
    notes = ["# thresholds at the pad through the receiver's transfer (mV): coarse "
             + " ".join(f"{c}:{v:.1f}" for c, v in sorted(coarse.items())) + "; trim "
             + " ".join(f"{c}:{v:.1f}" for c, v in sorted(trim.items())) + "; tap-1 full code, previous low "
             + " ".join(f"{v:.1f}" for v in tap1[1]) + ", previous high " + " ".join(f"{v:.1f}" for v in tap1[0])]
    return figures, notes


# taps 3 and 4 (design review C5): the pad offsets of their transfer decks, closer than the main part's
# because their thresholds lie within about 20 mV of the middle
TAP34_PADS_MV = (-100.0, -50.0, 0.0, 50.0, 100.0)


def taps34(context, jobs_allowed):
    """Taps 3 and 4: each code's full swing in ps on line and buffer decks (monotonic, code 0, the line's
    delay at a code with its selects low), and each tap's full-code reach at the pad through the
    receiver's own transfer (a converter a pad offset, three pairs an output)."""
    pulse = context["pulse_ps"]
    jobs = [tap_deck(tap, kind, pulse, TAP34_CODES) for tap in ("3", "4") for kind in ("line", "buf")]
    values = {}
    with ThreadPoolExecutor(max_workers=jobs_allowed) as pool:
        found = [pool.submit(run_cycles, context, *job) for job in jobs]
        decks = list(pool.map(lambda item: transfer_deck(context, item[0], item[1], "taps34"),
                              enumerate(TAP34_PADS_MV)))
        for future in found:
            values.update(future.result())
    figures, notes = tap_swings(values, ("3", "4"))
    figures["tap34_mean_shift_ps"] = tapmeasure.worst([figures["tap3_mean_shift_ps"], figures["tap4_mean_shift_ps"]])
    figures["tap34_sign_ok"] = int(figures["tap3_sign_ok"] and figures["tap4_sign_ok"])
    figures["tap34_monotonic"] = int(figures["tap3_monotonic"] and figures["tap4_monotonic"])
    figures["tap34_code_shift_ps"] = tapmeasure.worst([figures["tap3_code_shift_ps"], figures["tap4_code_shift_ps"]])
    figures["tap34_zero_code_ps"] = max(abs(figures["tap3_zero_code_ps"]), abs(figures["tap4_zero_code_ps"]))
    pads = list(TAP34_PADS_MV)
    parts = []
    for tap in ("3", "4"):
        levels = {}
        for j, state in enumerate(TAP1_STATES):
            levels.setdefault(state, []).append(tapmeasure.crossing_mv(pads, [run[f"tap{tap}"][j] for run in decks]))
        figures[f"tap{tap}_range_mv"] = min(levels[0]) - max(levels[1])
        parts.append(f"tap-{tap} previous low " + " ".join(f"{v:.2f}" for v in levels[1])
                     + ", previous high " + " ".join(f"{v:.2f}" for v in levels[0]))
    reference = [tapmeasure.crossing_mv(pads, [run["ref"][j] for run in decks]) for j in range(len(TAP1_STATES))]
    notes.append("# taps 3 and 4 at full code, thresholds at the pad through the receiver's transfer (mV): "
                 + "; ".join(parts) + "; the middle pair by cycle " + " ".join(f"{v:.2f}" for v in reference))
    return figures, notes


def pd_ports(context):
    """The rx_pd ports from the netlist, so that a reworked detector (rck dropped) needs no edit here."""
    match = re.search(r"^\.subckt\s+rx_pd\s+([^\n]*)", Path(context["netlist"]).read_text(),
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise spice.SimError("no rx_pd in the cells")
    return match.group(1).split()


def pd(context, tag, a, b, up, dn, q, qb):
    """One phase detector; an rck port, where there is one, is held low (no retiming in this deck)."""
    known = {"a": a, "b": b, "up": up, "dn": dn, "q": q, "qb": qb, "d": f"d_{tag}", "vdd": "vdd", "vss": "vss",
             "rck": "vss"}
    ports = pd_ports(context)
    if any(p.lower() not in known for p in ports):
        raise spice.SimError(f"rx_pd has ports this bench does not know: {ports}")
    return f"Xpd_{tag} {' '.join(known[p.lower()] for p in ports)} rx_pd\n"


def select_loads(context, node, port, cells):
    """The selects of CELLS threshold lines on a detector output, taken through their PORT from the
    netlist (s1h: a tap-1 select buffer; s2h: the tap-2 select switches), and the route."""
    netlist = Path(context["netlist"]).read_text()
    return spice.port_load(netlist, "rx_tline", port, f"ld_{node}_", node, cells) + \
        f"cwire_{node} {node} vss {SELECT_WIRE}\n"


# the tap-1 loop on the codes that training can set (design review D1, D2): every tap at its full code,
# taps 3 and 4 on (code 7) or off (the two-tap mode), the decider's coarse at its reach end
TAP_FULL = {"w1": 31, "w2": 31, "w3": 7, "w4": 7}
LOOP_CASES = [(mode, taps34) for mode in ("setup", "hold") for taps34 in ("on", "off")]
# the decider's balance: its P start moved about the equal half-vdd arrivals until the decision flips
BALANCE_SPAN = 2.5
BALANCE_HALVINGS = 7
# victims' offsets from their own threshold time (setup: earlier, hold: later), ps: the first run puts three
# victims of one role at both ends and the middle, each later run three inside the bracket, down to 2 ps
LOOP_BRACKET = {"setup": (-20.0, 76.0), "hold": (10.0, 190.0)}
LOOP_BRACKET_PS = 2.0


def loop_codes(mode, taps34, lifts):
    """Codes of the decider and the victims, each at its worst for MODE. Setup: the decider as late as its
    codes make it (the heaviest role's line at trim 31, the buffer at coarse 63 with every bank selected),
    the victim as early (the lightest role's line at trim 0, its taps 2 to 4 out); hold the other way. The
    victims' tap-1 bank follows the decider's dn; their buffer, which sets their threshold time, sits at
    coarse 32 with the opposite taps."""
    weights = dict(TAP_FULL) if taps34 == "on" else dict(TAP_FULL, w3=0, w4=0)
    slow = mode == "setup"

    def taps(selected, tap1=None):
        level = (1, 1, 1) if selected else (0, 0, 0)
        found = dict(weights, s2=level, s3=level, s4=level, s1=level)
        if tap1 is not None:
            found["s1"] = tap1
        return found

    heavy, light = min(lifts, key=lifts.get), max(lifts, key=lifts.get)
    decider, victim = (heavy, light) if slow else (light, heavy)
    return {
        "decider": {"trim": 31 if slow else 0, "coarse": 63 if slow else 0, "lift": lifts[decider],
                    "line": taps(not slow), "buf": taps(slow), "role": decider},
        "victim": {"trim": 0 if slow else 31, "lift": lifts[victim], "role": victim,
                   "line": taps(not slow, tap1=("dn_dec", 0, 0)), "buf": taps(slow, tap1=(0, 0, 0))},
    }


def loop_decider(context, codes_of, excess, correction):
    """The decider from rest, its N edge at its threshold by the buffer's excess (split by N_SHARE) and its
    P start moved by CORRECTION; a period later P leads by 10 ps, the opposite decision that releases a
    latched grant. Its grants and tap-2 outputs carry four cells' selects each."""
    pulse = context["pulse_ps"]
    t0 = LAUNCH + PERIOD
    start_n = t0 + N_SHARE * excess
    start_p = t0 - (1 - N_SHARE) * excess + correction
    d = codes_of["decider"]
    body = (cell("line", "decn", pulse, code=d["trim"], other=d["coarse"], start=start_n, shift=10.0, lift=d["lift"],
                 **d["line"])
            + cell("buf", "decp", pulse, code=d["coarse"], other=d["trim"], start=start_p, shift=0.0, lift=d["lift"],
                   **d["buf"]))
    body += pd(context, "dec", "out_decp", "out_decn", "up_dec", "dn_dec", "q_dec", "qb_dec")
    body += f".ic v(up_dec)={context['vdd']} v(dn_dec)=0\n"
    body += select_loads(context, "up_dec", "s1h", 4) + select_loads(context, "q_dec", "s2h", 4)
    body += select_loads(context, "qb_dec", "s2h", 4)
    measures = (f".meas tran arrive_n when v(out_decn)={{vdd/2}} td={t0:.1f}p rise=1\n"
                f".meas tran arrive_p when v(out_decp)={{vdd/2}} td={t0:.1f}p rise=1\n")
    return body, measures, start_n, start_p


def loop_calibrate(context, name, codes_of):
    """The decider's and the victim pair's delays at their codes, source to the detector input's half-vdd
    crossing: the decider from rest with both starts equal, the victim's line (bank connected long
    before) and buffer on their second cycle."""
    t0 = LAUNCH + PERIOD
    body, measures, start_n, start_p = loop_decider(context, codes_of, 0.0, 0.0)
    body += select_loads(context, "dn_dec", "s1h", 4)
    v = codes_of["victim"]
    body += cell("line", "cvl", context["pulse_ps"], code=v["trim"], start=t0, lift=v["lift"],
                 **dict(v["line"], s1=(1, 0, 0)))
    body += cell("buf", "cvb", context["pulse_ps"], code=32, other=v["trim"], start=t0, lift=v["lift"], **v["buf"])
    measures += "".join(f".meas tran arrive_{tag} when v(out_{tag})={{vdd/2}} rise=2\n" for tag in ("cvl", "cvb"))
    figures, _ = spice.run(deck(context, body, measures, t0 + 2 * PERIOD), context["dir"], name,
                           required=["arrive_n", "arrive_p", "arrive_cvl", "arrive_cvb"])
    return {"line": figures["arrive_n"] * 1e12 - start_n, "buf": figures["arrive_p"] * 1e12 - start_p,
            "victim_line": figures["arrive_cvl"] * 1e12 - t0 - PERIOD,
            "victim_buf": figures["arrive_cvb"] * 1e12 - t0 - PERIOD}


def loop_decision(context, name, codes_of, excess, correction, mean):
    """The decider's first decision (1: dn, N first) and its P less N arrival at half vdd (ps), read half a
    period after its edges (MEAN ps from their sources), half a period before the next ones."""
    t0 = LAUNCH + PERIOD
    body, measures, _, _ = loop_decider(context, codes_of, excess, correction)
    body += select_loads(context, "dn_dec", "s1h", 4)
    read = t0 + mean + 0.5 * PERIOD
    measures += (f".meas tran up_end find v(up_dec) at={read:.1f}p\n"
                 f".meas tran dn_end find v(dn_dec) at={read:.1f}p\n")
    figures, _ = spice.run(deck(context, body, measures, read + 1.0), context["dir"], name,
                           required=["arrive_n", "arrive_p", "up_end", "dn_end"])
    return int(figures["dn_end"] > figures["up_end"]), (figures["arrive_p"] - figures["arrive_n"]) * 1e12


def loop_balance(context, name, codes_of, excess, mean):
    """The P start correction at which the decision flips from up (P earlier) to dn, by bisection, and the
    P less N arrival at half vdd there: the balance point's offset from equal half-vdd crossings."""
    low, high = -BALANCE_SPAN, BALANCE_SPAN
    arrival = None
    for count in range(BALANCE_HALVINGS):
        middle = 0.5 * (low + high)
        decided, arrival = loop_decision(context, f"{name}_bal{count}", codes_of, excess, middle, mean)
        if decided:
            high = middle
        else:
            low = middle
    if high >= BALANCE_SPAN - 1e-9 or low <= -BALANCE_SPAN + 1e-9:
        raise tapmeasure.MeasureError(f"loop {name}: the balance lies outside +-{BALANCE_SPAN} ps of equal arrivals")
    return 0.5 * (low + high), arrival


def loop_victims(context, name, codes_of, excess, correction, static, offsets, mode):
    """The decider 0.1 ps from its balance, N first, so that its dn connects a bank of three victim lines
    of one role, each placed at its own threshold time a UI later, moved by its offset and by the launch
    skew against it; each victim's second edge (after a reset), source to its detector input, in ps."""
    t0 = LAUNCH + PERIOD
    body, measures, _, _ = loop_decider(context, codes_of, excess, correction + RESOLVE_DT)
    body += select_loads(context, "dn_dec", "s1h", 1)
    v = codes_of["victim"]
    skew = LAUNCH_SKEW[context["process"]] * (-1 if mode == "setup" else 1)
    sign = -1 if mode == "setup" else 1
    starts = []
    for k, offset in enumerate(offsets):
        start = t0 + UI + N_SHARE * (static["victim_buf"] - static["victim_line"]) + sign * offset + skew
        starts.append(start)
        body += cell("line", f"vic{k}", context["pulse_ps"], code=v["trim"], start=start - PERIOD, lift=v["lift"],
                     **v["line"])
        measures += f".meas tran arrive_vic{k} when v(out_vic{k})={{vdd/2}} rise=2\n"
    measures += (f".meas tran grant trig v(out_decn) val={{vdd/2}} td={t0:.1f}p rise=1 "
                 f"targ v(dn_dec) val={{vdd/2}} td={t0:.1f}p rise=1\n")
    stop = max(starts) + static["victim_line"] + 40
    required = ["grant"] + [f"arrive_vic{k}" for k in range(len(offsets))]
    figures, _ = spice.run(deck(context, body, measures, stop), context["dir"], name, required=required)
    return [figures[f"arrive_vic{k}"] * 1e12 - s for k, s in enumerate(starts)], figures["grant"] * 1e12


def loop_bracket(points, tolerance, name="case"):
    """The first offset whose error passes TOLERANCE (POINTS: offset from the safe side, ps: error, ps)
    and the settled offset just before it."""
    ordered = sorted(points.items())
    failed = [o for o, e in ordered if abs(e) > tolerance]
    if not failed:
        raise tapmeasure.MeasureError(f"loop {name}: every victim settled; widen the bracket")
    settled = [o for o, e in ordered if o < failed[0]]
    if not settled:
        raise tapmeasure.MeasureError(f"loop {name}: the safest victim is not settled")
    return max(settled), failed[0]


def loop_case(context, mode, taps34, lifts):
    """One case's margin: calibration, the decider's balance, then victims whose select error (delay less
    that of the victim at the bracket's safe end) is bracketed where it crosses SETTLE_PS, three offsets a
    run, until the bracket is LOOP_BRACKET_PS or narrower; the margin is interpolated inside it."""
    name = f"{mode}_{taps34}"
    codes_of = loop_codes(mode, taps34, lifts)
    static = loop_calibrate(context, f"{name}_cal", codes_of)
    excess = static["buf"] - static["line"]
    balance, arrival = loop_balance(context, name, codes_of, excess, 0.5 * (static["buf"] + static["line"]))
    safe, unsafe = LOOP_BRACKET[mode]
    offsets = [safe, 0.5 * (safe + unsafe), unsafe]
    delays, grant = loop_victims(context, f"{name}_run0", codes_of, excess, balance, static, offsets, mode)
    reference = delays[0]
    if abs(reference - static["victim_line"]) > 0.3:
        raise tapmeasure.MeasureError(f"loop {name}: the safest victim {reference:.2f} ps against "
                                      f"{static['victim_line']:.2f} ps static")
    points = dict(zip(offsets, [d - reference for d in delays]))
    run = 1
    while True:
        low, high = loop_bracket(points, SETTLE_PS, name)
        if high - low <= LOOP_BRACKET_PS:
            break
        inside = [low + (high - low) * k / 4 for k in (1, 2, 3)]
        found, _ = loop_victims(context, f"{name}_run{run}", codes_of, excess, balance, static, inside, mode)
        points.update(zip(inside, [d - reference for d in found]))
        run += 1
    margin = tapmeasure.margin([low, high], [points[low], points[high]], SETTLE_PS)
    return {"margin": margin, "balance": balance, "arrival": arrival, "grant": grant, "points": points,
            "decider": codes_of["decider"]["role"], "victim": codes_of["victim"]["role"],
            "reference_less_static": reference - static["victim_line"],
            "delays": (static["line"], static["buf"])}


def loop(context, jobs_allowed):
    """Setup and hold margins, each the worst of its cases; a case that cannot be measured leaves its row
    without a figure (so it fails) and says why, while the other row stands."""
    lifts = role_lifts()

    def attempt(case):
        try:
            return loop_case(context, *case, lifts)
        except (tapmeasure.MeasureError, spice.SimError) as error:
            return error

    with ThreadPoolExecutor(max_workers=jobs_allowed) as pool:
        found = dict(zip(LOOP_CASES, pool.map(attempt, LOOP_CASES)))
    figures, notes = {}, []
    for (mode, taps34), result in found.items():
        if isinstance(result, Exception):
            notes.append(f"# loop {mode}, taps 3 and 4 {taps34}: no margin measured: {result}")
            continue
        figures[f"loop_{mode}_taps34_{taps34}_ps"] = result["margin"]
        figures[f"loop_{mode}_taps34_{taps34}_balance_ps"] = result["arrival"]
        notes.append(
            f"# loop {mode}, taps 3 and 4 {taps34}: decider {result['decider'].upper()} line and buffer "
            f"{result['delays'][0]:.1f} and {result['delays'][1]:.1f} ps (source to detector input), balance at "
            f"P less N {result['arrival']:+.2f} ps at half vdd (P start moved {result['balance']:+.3f} ps), dn "
            f"{result['grant']:.1f} ps after N at the detector; victim {result['victim'].upper()} (safest less "
            f"static {result['reference_less_static']:+.2f} ps); offset {'earlier' if mode == 'setup' else 'later'} "
            "ps: error ps " + " ".join(f"{o:.1f}:{e:.3f}" for o, e in sorted(result["points"].items())))
    for mode in ("setup", "hold"):
        keys = [f"loop_{mode}_taps34_{t}_ps" for t in ("on", "off")]
        if all(key in figures for key in keys):
            figures[f"loop_{mode}_margin_ps"] = min(figures[key] for key in keys)
    grants = [r["grant"] for (mode, _), r in found.items() if mode == "setup" and not isinstance(r, Exception)]
    if grants:
        figures["loop_grant_ps"] = max(grants)
    notes.append(f"# loop: decider 0.1 ps from its balance; converter dT split {N_SHARE} on the N edge; input pulses "
                 f"{context['pulse_ps']:.1f} ps wide; launch skew {LAUNCH_SKEW[context['process']]} ps against "
                 f"the victims; a victim's error is its delay less the safest victim's, crossing {SETTLE_PS} ps")
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--parts", default="sweeps,fractions,transfer,taps34,loop")
    known = parser.parse_known_args(argv)[0]
    jobs_allowed = max(1, min(2, known.jobs))
    parts = known.parts.split(",")
    try:
        # reset: the reset decks alone, which the sweeps part runs too
        allowed = ("sweeps", "reset", "fractions", "transfer", "taps34", "loop")
        if not parts or any(p not in allowed for p in parts):
            raise spice.SimError(f"unknown part in '{known.parts}' ({', '.join(allowed)})")
        context = spice.bench_context("tap", ["rx_tline", "rx_tbuf", "rx_pd"], argv)
        figures, notes = {}, []
        converter = converter_run(context)
        context["pulse_ps"] = converter["pulse_ps"]
        figures["input_pulse_ps"] = converter["pulse_ps"]
        if "sweeps" in parts:
            found, lines = sweeps(context, jobs_allowed)
            figures.update(found)
            notes += lines
        elif "reset" in parts:
            found, lines = resets(context, jobs_allowed)
            figures.update(found)
            notes += lines
        failures = []
        if "fractions" in parts:
            # a bit that cannot be measured leaves the fraction rows without a figure, and they fail;
            # the rows of the other parts stand on their own decks
            try:
                found, lines = fractions(context)
                figures.update(found)
                notes += lines
            except tapmeasure.MeasureError as error:
                failures.append(f"fractions: no figure: {error}")
        figures["gain_ps_per_v"] = converter["gain"]
        notes.append("# converter: pad less vref (mV), dT (ps): " + " ".join(
            f"{p:.1f}:{t:.2f}" for p, t in zip(converter["pads"], converter["dts"])))
        if "transfer" in parts:
            found, lines = transfer(context, jobs_allowed)
            figures.update(found)
            notes += lines
        if "taps34" in parts:
            found, lines = taps34(context, jobs_allowed)
            figures.update(found)
            notes += lines
        if "loop" in parts:
            found, lines = loop(context, jobs_allowed)
            figures.update(found)
            notes += lines
        print(f"# corner {context['corner']}, schematic, nominal devices, run folder {context['dir']}")
        for key, value in figures.items():
            print(f"{key} = {value:.4g}")
        for line_text in notes:
            print(line_text)
        for line_text in failures:
            print(f"# {line_text}")
    except (spice.SimError, tapmeasure.MeasureError, KeyError) as error:
        print(f"tap: {error}", file=sys.stderr)
        return 1
    spice.print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
