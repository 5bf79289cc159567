#!/usr/bin/env python3
"""Residual threshold offset after trim at the pad, over receiver copies with independent mismatch.

Each copy of the receiver's threshold path (termination, the two converters, six line and buffer pairs,
six detectors) runs in decks of its own, drawing its mismatch from its own named seed (SEEDS): a copy in
a deck with others would share their time step. For each copy: the transfer of every line at its middle
codes with the pad at the four level means (the first run) and its detectors' flip points (the flip
run); offset calibration of M as the logic does it (TX high impedance, pad at Vref, taps at zero), H and
L left at trim 16; each line placed by coarse code at the midpoint of its own two level codes; then a
run at those codes with the pad held at each intended threshold (the check run), whose arrival
difference, carried to the detector's flip point along the slope of the line's first run there, gives
the pad voltage where the decision flips. The residual is that voltage less the intended one. One
phase of a copy without mismatch gives each role's own threshold and coarse reach, against which the
untrimmed offsets and the reach are taken; M's trim table and the coarse table come from single cells
at every fourth (trim) and eighth (coarse) code, straight between them."""

import argparse
import functools
import importlib.util
import json
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from initap import codes, dvtcmeasure, lane, spice, tapmeasure  # noqa: E402
from initap.model import params as modelparams, pin  # noqa: E402

# one copy a seed, each in decks of its own
SEEDS = (21, 22)
LINES = ("he", "me", "le", "ho", "mo", "lo")
ROLES = {"h": (2, 3), "m": (1, 2), "l": (0, 1)}    # the level means each role's walk visits
WORKERS = 3
CELLS = ["rx_term", "rx_dvtc", "rx_tline", "rx_tbuf", "rx_pd"]

UI = lane.UI
PERIOD = 2 * UI
# each converter of a copy has a pad and termination of its own, whose level steps 30 ps before that
# converter's launch and holds for a period: a pad shared by both phases leaves too little room between
# the odd converter's window and the even one's at ss; each pad is read 40 ps after its launch
LAUNCH0 = 50e-12
STEP_BEFORE = 30e-12
READ_AFTER = 40e-12
# one period at the first level before the first one read: the first conversion from rest arrives
# 0.23 ps off the second at ss (0.005 at tt), the second within 0.01 ps of the third; a deck stops where
# converted_edge stops looking after the last launch (edges come 0.8 to 1.3 periods after their launch)
WARM = 1
TAIL = 1.5
# the nominal phase holds the pad at the four level means, as the copies' first runs do, so that its
# centres are interpolated as their thresholds are (the transfer's bow moves a centre by up to 3.6 mV
# between grids of 50 and 100 mV), and at these two more, for the ends of each role's coarse reach
REACH_MV = (-200.0, 200.0)
TRAN = "tran 0.5p {stop:.4e} 0 1.5p uic"
OPTIONS = ".option method=trap rshunt=1e12 klu"
EN_EDGE = 18e-12
# detector flip run: the lane bench's leads and read-out, one lead a period
FLIP_PS = np.arange(-1.5, 1.501, 0.25)
FLIP_START = 0.25e-9
FLIP_WIDTH = 75e-12
FLIP_READ = 100e-12
SELECT_LOAD = {"up": "3.4f", "dn": "3.4f", "q": "7.2f", "qb": "7.2f"}
# offset calibration: one batch is 8 words of 8 symbols of a phase (initap_offset_cal, BATCH_WORDS)
CAL_SAMPLES = 64
SIGMAS = 4.0
# the pad as read lies up to 3.6 mV off the level asked (ff: the termination's own level is not vdd/2);
# a check point further off its threshold than this is a fault of the bench
CHECK_OFF_MV = 10.0
# code tables from single cells at these codes, straight between them: against every code's own run at
# tt, within 0.04 ps (coarse) and 0.036 ps (trim)
TABLE_TRIMS = (0, 4, 8, 12, 16, 20, 24, 28, 31)
TABLE_COARSES = (0, 8, 16, 24, 32, 40, 48, 56, 63)


class TrimError(ValueError):
    """Input that the trim bench's arithmetic cannot use."""


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"no earlier run's file at {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TrimError(f"{path} is not JSON: {error}") from None


@functools.lru_cache(maxsize=None)
def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---------------------------------------------------------------- arithmetic

def pad_at(pad_mv, skew_ps, target_ps):
    """Pad voltage (mV) at which a line's arrival difference reaches TARGET_PS: the cubic through the four
    nearest points inside the measured range (linear with fewer points), straight past the ends by the
    end steps. The difference must rise with the pad."""
    pad = np.asarray(pad_mv, dtype=float)
    skew = np.asarray(skew_ps, dtype=float)
    if pad.size < 2 or pad.shape != skew.shape or not (np.all(np.isfinite(pad)) and np.all(np.isfinite(skew))):
        raise TrimError("a transfer needs two or more finite pad and arrival points of one length")
    order = np.argsort(pad)
    pad, skew = pad[order], skew[order]
    if not np.all(np.diff(skew) > 0):
        raise TrimError("the arrival difference does not rise with the pad")
    if not math.isfinite(target_ps):
        raise TrimError("the flip point is not finite")
    if target_ps < skew[0]:
        return float(pad[0] + (target_ps - skew[0]) * (pad[1] - pad[0]) / (skew[1] - skew[0]))
    if target_ps > skew[-1]:
        return float(pad[-1] + (target_ps - skew[-1]) * (pad[-1] - pad[-2]) / (skew[-1] - skew[-2]))
    if pad.size >= 4:
        return float(tapmeasure.crossing_mv(pad.tolist(), skew.tolist(), target_ps))
    return float(np.interp(target_ps, skew, pad))


def threshold_mv(transfer, flip_ps, tables, trim, coarse, measured=(codes.TRIM_MID, codes.COARSE_MID)):
    """Pad threshold of a line at a trim and coarse code, from its transfer measured at the codes
    MEASURED: its decision is up where the arrival difference plus the trim's shift less the coarse's
    (each against the measured code) passes the detector's flip point."""
    trim_table, coarse_table = tables["trim_table_ps"], tables["coarse_table_ps"]
    shift = (trim_table[trim] - trim_table[measured[0]]) - (coarse_table[coarse] - coarse_table[measured[1]])
    return pad_at(transfer["mv"], transfer["ps"], flip_ps - shift)


def ones(threshold, level, sigma, samples):
    """Expected ones of SAMPLES decisions with the pad at LEVEL (mV) and Gaussian noise SIGMA (mV)."""
    return int(round(samples * 0.5 * (1 + math.erf((level - threshold) / (sigma * math.sqrt(2))))))


def offset_walk(thresholds_mv, sigma_mv, samples=CAL_SAMPLES, start=codes.TRIM_MID):
    """The trim code that initap_offset_cal settles on with the pad at Vref: step the trim one code a
    batch toward half ones (too many ones steps it down), stop when the count crosses half and keep the
    code whose count is nearer half (the later one on a tie), or stop at an end. Returns the code and
    whether it stopped at an end (flag_trim)."""
    if len(thresholds_mv) != codes.TRIM_MAX + 1 or not sigma_mv > 0:
        raise TrimError("one threshold a trim code and a positive noise are needed")
    half = samples // 2
    code, direction, last = start, 0, None
    for _ in range(2 * len(thresholds_mv)):
        total = ones(thresholds_mv[code], 0.0, sigma_mv, samples)
        if total == half:
            return code, False
        want = 1 if total < half else -1
        if direction == -want:
            if abs(last - half) < abs(total - half):
                code -= direction
            return code, False
        if code + want < 0 or code + want > codes.TRIM_MAX:
            return code, True
        code, direction, last = code + want, want, total
    raise TrimError("the offset walk did not settle")


def middle_of(lower, upper):
    """Midpoint of two whole codes, to the nearest code with ties to the even one (the level walk now uses half codes: signoff/pending, trim_bench_half_codes)."""
    total = lower + upper
    half = total >> 1
    return half + (total & 1 & half)


def level_code(thresholds_mv, level_mv):
    """The coarse code whose threshold lies nearest LEVEL_MV (where the level's spread of pad values
    leaves a walk), and whether the level lies past an end of the range by more than a step (a walk
    that ends there keeps wanting past the end: a code out of range)."""
    thresholds = np.asarray(thresholds_mv, dtype=float)
    if thresholds.size != codes.COARSE_MAX + 1 or not np.all(np.isfinite(thresholds)):
        raise TrimError("one finite threshold a coarse code is needed")
    code = int(np.argmin(np.abs(thresholds - level_mv)))
    outside = (code in (0, codes.COARSE_MAX)
               and abs(thresholds[code] - level_mv) > abs(thresholds[1] - thresholds[0]))
    return code, bool(outside)


def place(thresholds_mv, lower_mv, upper_mv):
    """A line's coarse code at the midpoint of its own codes for the two level means around it, and
    how many of those two codes lie out of range."""
    found = [level_code(thresholds_mv, level) for level in (lower_mv, upper_mv)]
    return middle_of(*sorted(code for code, _ in found)), sum(outside for _, outside in found)


def reach_margins(low_mv, high_mv, lower_mean_mv, upper_mean_mv, sigma_mv, sigmas=SIGMAS):
    """Margins (mV) of a coarse range LOW_MV to HIGH_MV at the pad over the level means a walk visits,
    each moved by SIGMAS sigma of untrimmed offset away from the range's middle: below and above. A
    negative margin is a mean plus offset that the coarse does not reach."""
    values = (low_mv, high_mv, lower_mean_mv, upper_mean_mv, sigma_mv)
    if not all(math.isfinite(v) for v in values) or sigma_mv < 0 or not low_mv < high_mv:
        raise TrimError("a reach needs finite ends, low below high, and a sigma of zero or more")
    if not lower_mean_mv <= upper_mean_mv:
        raise TrimError("the lower level mean lies above the upper one")
    return lower_mean_mv - sigmas * sigma_mv - low_mv, high_mv - (upper_mean_mv + sigmas * sigma_mv)


def targets(params):
    """Level means at the pad (mid level, the main cursor as the converter samples it at the symbol
    centre, each level's settled error) and the intended thresholds at the midpoints of neighbouring
    levels, all in mV."""
    pulse = params["pulse"]
    main = float(pin.sampled_cursors(params, pulse, 0.0)[-pulse["first"]])
    if not main > 0:
        raise TrimError("the main cursor is not positive")
    means = [1e3 * (pulse["mid_v"] + main * (k - 1.5) + pulse["level_error_v"][k]) for k in range(4)]
    return {"means": means, "h": 0.5 * (means[2] + means[3]), "m": 0.5 * (means[1] + means[2]),
            "l": 0.5 * (means[0] + means[1]),
            "main_mv": main * 1e3}


def plan(line, transfer, flip, tables, aims, sigma_mv):
    """Codes for one line from its transfer at the middle codes: M's trim from the offset walk at coarse
    32 (H and L keep trim 16, where M's table shifts nothing: their walks take up their offset, design
    review C9), then its coarse code from its own two level codes. Also the line's coarse range at that trim, the threshold predicted at
    the codes chosen, whether the trim stopped at an end, and the count of level codes out of range."""
    steps = {"trim_table_ps": tables["trim_table_ps"], "coarse_table_ps": tables["coarse_table_ps"]}
    trim, flagged = codes.TRIM_MID, False
    if line[0] == "m":
        by_trim = [threshold_mv(transfer, flip, steps, t, codes.COARSE_MID) for t in range(codes.TRIM_MAX + 1)]
        trim, flagged = offset_walk(by_trim, sigma_mv)
    by_coarse = [threshold_mv(transfer, flip, steps, trim, c) for c in range(codes.COARSE_MAX + 1)]
    low, high = ROLES[line[0]]
    coarse, outside = place(by_coarse, aims["means"][low], aims["means"][high])
    return {"t": trim, "c": coarse, "flag": flagged, "outside": outside, "range_mv": [by_coarse[0], by_coarse[-1]],
            "predicted_mv": by_coarse[coarse]}


def check_levels(aims):
    """Pad voltages (mV) of the check run: the three intended thresholds, rising."""
    return sorted(aims[t] for t in "hml")


def transfer_gain(transfer, pad_mv):
    """Slope (ps/mV) of a line's arrival difference against the pad at PAD_MV: the derivative of the
    cubic through the four points nearest it (the straight line through two or three)."""
    pad = np.asarray(transfer["mv"], dtype=float)
    skew = np.asarray(transfer["ps"], dtype=float)
    if pad.size < 2 or pad.shape != skew.shape or not (np.all(np.isfinite(pad)) and np.all(np.isfinite(skew))):
        raise TrimError("a gain needs two or more finite pad and arrival points of one length")
    near = np.sort(np.argsort(np.abs(pad - pad_mv))[:4])
    degree = 3 if near.size == 4 else 1
    gain = float(np.polyval(np.polyder(np.polyfit(pad[near], skew[near], degree)), pad_mv))
    if not gain > 0:
        raise TrimError("the arrival difference does not rise with the pad")
    return gain


def line_through(pad_mv, skew_ps, gain, half_mv=50.0):
    """A transfer of two points: the line of slope GAIN (ps/mV) through one measured point."""
    if not (math.isfinite(pad_mv) and math.isfinite(skew_ps) and gain > 0):
        raise TrimError("a check point needs a finite pad and arrival difference and a positive gain")
    return {"mv": [pad_mv - half_mv, pad_mv + half_mv], "ps": [skew_ps - gain * half_mv, skew_ps + gain * half_mv]}


def check_transfers(check, aims, gains):
    """Each line's check run as a transfer: its point at its own intended threshold, with the slope of
    its first run there (GAINS, ps/mV)."""
    levels = check_levels(aims)
    found = {}
    for line in LINES:
        if line not in check or line not in gains:
            raise TrimError(f"line {line} is missing from the check run or the gains")
        pad = np.asarray(check[line]["mv"], dtype=float)
        skew = np.asarray(check[line]["ps"], dtype=float)
        if pad.shape != skew.shape:
            raise TrimError(f"line {line}: the check run's pads and arrival differences differ in length")
        if pad.size != len(levels):
            raise TrimError(f"line {line}: the check run holds {pad.size} points, not one a threshold")
        near = levels.index(aims[line[0]])
        if abs(pad[near] - aims[line[0]]) > CHECK_OFF_MV:
            raise TrimError(f"line {line}: the pad read {pad[near]:.1f} mV where {aims[line[0]]:.1f} was asked")
        found[line] = line_through(float(pad[near]), float(skew[near]), gains[line])
    return found


def found_thresholds(check, flips, aims, gains):
    """Pad voltage (mV) where each line's decision flips in the check run: its arrival difference at
    its own intended threshold, carried to its detector's flip point along the slope of its first run."""
    transfers = check_transfers(check, aims, gains)
    found = {}
    for line in LINES:
        if line not in flips:
            raise TrimError(f"line {line} is missing from the flip run")
        found[line] = pad_at(transfers[line]["mv"], transfers[line]["ps"], flips[line])
    return found


def nearest_code(check, flip_ps, tables, trim, coarse, aim_mv, reach=3):
    """The coarse code within REACH of COARSE whose threshold lies nearest AIM_MV, and that threshold
    less the aim, bridged from the check run's transfer at (TRIM, COARSE) by the table's local steps:
    an estimate of where a walk on the line's own decisions would leave it, not a measurement."""
    best = None
    for code in range(max(0, coarse - reach), min(codes.COARSE_MAX, coarse + reach) + 1):
        error = threshold_mv(check, flip_ps, tables, trim, code, (trim, coarse)) - aim_mv
        if best is None or abs(error) < abs(best[1]):
            best = (code, error)
    return best


def residuals(found, aims):
    """Each line's found threshold less its intended one (mV), and the worst magnitude over the lines."""
    out = {}
    for line in LINES:
        if line not in found or not math.isfinite(found[line]):
            raise TrimError(f"no finite threshold for line {line}")
        out[line] = float(found[line] - aims[line[0]])
    return out, max(abs(value) for value in out.values())


def sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise TrimError("a sigma needs two or more finite values")
    return float(np.std(values, ddof=1))


def nominal_levels(aims):
    """Pad levels (mV) of the nominal phase: the four level means and REACH_MV, rising."""
    levels = sorted(list(aims["means"]) + list(REACH_MV))
    if not all(b - a > 1.0 for a, b in zip(levels, levels[1:])):
        raise TrimError("the level means and the reach pads must lie apart, rising")
    return levels


def at_means(transfer, levels, aims):
    """The points of a transfer run over LEVELS that were held at the four level means (the pad as read
    lies up to 3.6 mV off the level asked, CHECK_OFF_MV)."""
    if len(transfer["mv"]) != len(levels) or len(transfer["ps"]) != len(levels):
        raise TrimError("the transfer does not hold one point a level")
    keep = [list(levels).index(mean) for mean in aims["means"]]
    return {"mv": [transfer["mv"][i] for i in keep], "ps": [transfer["ps"][i] for i in keep]}


def full_table(measured, delays_ps, count, mid):
    """Every code's delay (ps) against code MID, straight between the MEASURED codes' DELAYS_PS; the
    measured codes must rise from 0 to COUNT - 1 and hold MID."""
    measured = np.asarray(measured, dtype=int)
    delays = np.asarray(delays_ps, dtype=float)
    if measured.shape != delays.shape or measured.size < 2 or not np.all(np.isfinite(delays)):
        raise TrimError("one finite delay a measured code is needed")
    if measured[0] != 0 or measured[-1] != count - 1 or not np.all(np.diff(measured) > 0):
        raise TrimError(f"the measured codes must rise from 0 to {count - 1}")
    if mid not in measured:
        raise TrimError(f"the middle code {mid} is not measured")
    table = np.interp(np.arange(count), measured, delays)
    return (table - table[mid]).tolist()


def parse_seeds(text):
    """A comma list of distinct mismatch seeds, 1 to 12 of them."""
    try:
        seeds = [int(word) for word in text.split(",")]
    except ValueError:
        raise TrimError(f"--seeds takes a comma list of integers, not '{text}'") from None
    if not 1 <= len(seeds) <= 12 or len(set(seeds)) != len(seeds) or min(seeds) < 1:
        raise TrimError("--seeds takes 1 to 12 distinct positive seeds")
    return seeds


# ---------------------------------------------------------------- the cells as the receiver wires them

def subckt_ports(text, name):
    """Ports of subcircuit NAME, from its .subckt line and continuations, without its parameters."""
    match = re.search(rf"^\.subckt\s+{name}\s+((?:[^\n]*)(?:\n\+[^\n]*)*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise TrimError(f"no subcircuit {name} in the cells")
    words = match.group(1).replace("\n+", " ").split()
    ports = []
    for word in words:
        if word.lower().startswith("params:") or "=" in word:
            break
        ports.append(word)
    return ports


def cell_line(text, kind, tag, net_in, net_out, code, other, lift=0):
    """A line (trim CODE, coarse OTHER) or buffer (coarse CODE, trim OTHER) as the receiver wires it, taps
    at 0 (every tap code and select port low, whatever taps the cell carries)."""
    subckt = "rx_tline" if kind == "line" else "rx_tbuf"
    trim, coarse = (code, other) if kind == "line" else (other, code)
    bits = {"t": codes.bits(trim, 5), "c": codes.bits(coarse, 6)}
    nets = []
    for port in subckt_ports(text, subckt):
        name = port.lower()
        if name == "in":
            nets.append(net_in)
        elif name == "out":
            nets.append(net_out)
        elif name == "vdd":
            nets.append("vdd")
        elif re.fullmatch(r"[tc]_\d", name):
            nets.append("vdd" if bits[name[0]][int(name[2:])] else "0")
        else:
            nets.append("0")
    extra = f" lift={lift}" if lift else ""
    return f"X{tag} {' '.join(nets)} {subckt}{extra}"


def detector_line(text, tag, p_net, n_net):
    """A detector on a line pair: a takes the buffer (P), b the line (N); its outputs carry the selects
    and route they drive in the receiver."""
    known = {"a": p_net, "b": n_net, "up": f"up_{tag}", "dn": f"dn_{tag}", "q": f"q_{tag}", "qb": f"qb_{tag}",
             "d": f"d_{tag}", "vdd": "vdd", "vss": "0", "rck": "0"}
    ports = subckt_ports(text, "rx_pd")
    if any(p.lower() not in known for p in ports):
        raise TrimError(f"rx_pd has ports this bench does not know: {ports}")
    lines = [f"Xpd{tag} {' '.join(known[p.lower()] for p in ports)} rx_pd"]
    lines += [f"Cld_{port}_{tag} {port}_{tag} 0 {SELECT_LOAD[port]}" for port in ("up", "dn", "q", "qb")]
    return lines


def device(name, drain, gate, source, model, fins):
    return (f"N{name} {drain} {gate} {source} {source} {model} l=20n nfin={fins} asej={{{fins}*1.458e-15}} "
            f"adej={{{fins}*1.458e-15}} psej={{{fins}*1.08e-7}} pdej={{{fins}*1.08e-7}}")


def launch_lines(tag, src):
    """A converter's launch from a bench pulse through 50 ohm and two inverters (2 and 6 fins)."""
    lines = [f"Ren_{tag} {src} enr_{tag} 50"]
    for stage, a, y, fins in ((1, f"enr_{tag}", f"enm_{tag}", 2), (2, f"enm_{tag}", f"en_{tag}", 6)):
        lines.append(device(f"en{stage}p_{tag}", y, a, "vdd", "pmos_rvt", fins))
        lines.append(device(f"en{stage}n_{tag}", y, a, "0", "nmos_rvt", fins))
    return lines


def head(ctx, title, seed, mism):
    """ngspice keeps the first .option seed it reads, so the deck's own comes before the corner header."""
    return [f"* {title}", f".option seed={seed}", f".include {ctx['header']}", f".include {ctx['netlist']}",
            f".param mism={mism}", OPTIONS]


def pad_source(ctx, pad_mv, launch):
    """The bench source behind 50 ohm that holds a pad at PAD_MV from the termination's midpoint, one
    level a period after WARM periods at the first, stepping STEP_BEFORE ahead of each LAUNCH."""
    r = 100 * ctx["params"]["rspread"]
    volts = [ctx["vdd"] / 2 + mv / 1e3 * (1 + 50 / (r / 2)) for mv in pad_mv]
    return lane.pwl([volts[0]] * WARM + volts, PERIOD, launch - STEP_BEFORE, edge=10e-12)


def slice_deck(ctx, text, code_sets, lifts, pad_mv, seed, mism, phases="eo"):
    """Receiver copies, one a code set of CODE_SETS, on the PHASES given: every copy's detectors first
    (the flip run instances them alike, so they draw the same mismatch), then each copy's termination,
    converters and line pairs."""
    vdd = ctx["vdd"]
    width = LAUNCH_WIDTH[ctx["process"]]
    lines_of = [line for line in LINES if line[1] in phases]
    lines = head(ctx, "receiver copies at the pad", seed, mism)
    for k in range(len(code_sets)):
        for line in lines_of:
            lines += detector_line(text, f"{line}_{k}", f"p{line}_{k}", f"n{line}_{k}")
    lines.append("Vdd vdd 0 {vdd}")
    for phase in phases:
        delay = LAUNCH0 + (UI if phase == "o" else 0.0)
        lines.append(f"Vpad_{phase} src_pad_{phase} 0 {pad_source(ctx, pad_mv, delay)}")
        lines.append(f"Ven_{phase} src_en_{phase} 0 PULSE(0 {vdd} {delay - EN_EDGE / 2:.4e} {EN_EDGE:.3e} "
                     f"{EN_EDGE:.3e} {width - EN_EDGE:.4e} {PERIOD:.5e})")
    probes = []
    for k, code_set in enumerate(code_sets):
        for phase in phases:
            tag = f"{phase}_{k}"
            lines += [f"Rpad_{tag} src_pad_{phase} pad_{tag} 50", f"Xterm_{tag} pad_{tag} vref_{tag} vdd 0 rx_term"]
            lines += launch_lines(tag, f"src_en_{phase}")
            lines.append(f"Xdvtc_{tag} pad_{tag} vref_{tag} en_{tag} tp_{tag} tn_{tag} vdd 0 rx_dvtc")
        for line in lines_of:
            phase = line[1]
            lines.append(cell_line(text, "line", f"l{line}_{k}", f"tn_{phase}_{k}", f"n{line}_{k}",
                                   code_set["t" + line], code_set["c" + line], lifts[line]))
            lines.append(cell_line(text, "buf", f"b{line}_{k}", f"tp_{phase}_{k}", f"p{line}_{k}",
                                   code_set["c" + line], code_set["t" + line], lifts[line]))
            probes += [f"v(p{line}_{k})", f"v(n{line}_{k})"]
        probes += [f"v(pad_{p}_{k})" for p in phases] + [f"v(vref_{p}_{k})" for p in phases]
    # vref sits behind 2.5 kohm and 2 pF: it starts at its value rather than charging for 5 ns, and the
    # supply with it, or the start puts the divide of its caps on vref
    lines.append(f".ic v(vdd)={vdd} " + " ".join(f"v(vref_{p}_{k})={vdd / 2} v(pad_{p}_{k})={vdd / 2}"
                                                 for k in range(len(code_sets)) for p in phases))
    last = LAUNCH0 + (WARM + len(pad_mv) - 1) * PERIOD + (UI if "o" in phases else 0.0)
    stop = last + TAIL * PERIOD
    lines += [".control", f"save {' '.join(probes)}", TRAN.format(stop=stop),
              f"wrdata slice.dat {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes, stop


def converted_edge(edges, launch):
    """The edge that a launch's conversion puts on a detector input, looked for from half a period to
    one and a half periods after the launch (the previous conversion's edge can follow a launch)."""
    later = edges[(edges > launch + PERIOD / 2) & (edges < launch + 1.5 * PERIOD)]
    if later.size == 0:
        raise TrimError("an edge is missing after a launch")
    return later[0]


def run_slices(ctx, text, name, code_sets, lifts, pad_mv, seed, mism=1, phases="eo"):
    """Each copy's line pairs' arrival difference t(N) - t(P) at the detector against the pad (mV, ps)."""
    deck, probes, _ = slice_deck(ctx, text, code_sets, lifts, pad_mv, seed, mism, phases)
    spice.run(deck, ctx["dir"] / name, "slice")
    time, waves = spice.read_wrdata(ctx["dir"] / name / "slice.dat", len(probes))
    half = ctx["vdd"] / 2
    result = []
    for k in range(len(code_sets)):
        pads = {p: waves[probes.index(f"v(pad_{p}_{k})")] - waves[probes.index(f"v(vref_{p}_{k})")] for p in phases}
        found = {}
        for line in LINES:
            if line[1] not in phases:
                continue
            pad = pads[line[1]]
            p_edges = lane.crossings(time, waves[probes.index(f"v(p{line}_{k})")], half, rising=True)
            n_edges = lane.crossings(time, waves[probes.index(f"v(n{line}_{k})")], half, rising=True)
            mv, ps = [], []
            for step in range(len(pad_mv)):
                launch = LAUNCH0 + (WARM + step) * PERIOD + (UI if line[1] == "o" else 0.0)
                ps.append((converted_edge(n_edges, launch) - converted_edge(p_edges, launch)) * 1e12)
                mv.append(float(np.interp(launch + READ_AFTER, time, pad)) * 1e3)
            found[line] = {"mv": mv, "ps": ps}
        result.append(found)
    return result


def flip_chain(tag, edges, out, vdd):
    """The lane bench's detector-input chain (a bench edge source through 50 ohm and two inverters)."""
    return load_bench("lane").chain(tag, edges, out, vdd)


def run_flips(ctx, text, name, copies, seed, mism=1, lines_of=LINES):
    """Each detector's flip point (ps): the lead of P over N at which its decision turns from dn to up,
    read from the latched grants FLIP_READ after the later edge. The detectors come first, in the order
    of the copies deck, so that they draw the same mismatch."""
    vdd = ctx["vdd"]
    lines = head(ctx, "detector flip points of the receiver copies", seed, mism)
    tags = [f"{line}_{k}" for k in range(copies) for line in lines_of]
    for tag in tags:
        lines += detector_line(text, tag, f"a_{tag}", f"b_{tag}")
    lines.append("Vdd vdd 0 {vdd}")
    starts = FLIP_START + np.arange(len(FLIP_PS)) * PERIOD
    probes = []
    for tag in tags:
        lines += flip_chain(f"a{tag}", [(s, s + FLIP_WIDTH) for s in starts], f"a_{tag}", vdd)
        lines += flip_chain(f"b{tag}", [(s + dt * 1e-12, s + FLIP_WIDTH) for s, dt in zip(starts, FLIP_PS)],
                            f"b_{tag}", vdd)
        probes += [f"v(a_{tag})", f"v(b_{tag})", f"v(up_{tag})", f"v(dn_{tag})"]
    stop = FLIP_START + len(FLIP_PS) * PERIOD
    lines += [".control", f"save {' '.join(probes)}", f"tran 0.5p {stop:.4e} 0 1p",
              f"wrdata flip.dat {' '.join(probes)}", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", ctx["dir"] / name, "flip")
    time, waves = spice.read_wrdata(ctx["dir"] / name / "flip.dat", len(probes))
    half = vdd / 2
    flips = [{} for _ in range(copies)]
    for index, tag in enumerate(tags):
        a, b, up, dn = waves[4 * index:4 * index + 4]
        a_rise = lane.crossings(time, a, half, rising=True)
        b_rise = lane.crossings(time, b, half, rising=True)
        leads, decided = [], []
        for cycle in range(len(FLIP_PS)):
            left = FLIP_START + cycle * PERIOD - PERIOD / 4
            ta = a_rise[(a_rise > left) & (a_rise < left + PERIOD / 2)]
            tb = b_rise[(b_rise > left) & (b_rise < left + PERIOD / 2)]
            if ta.size == 0 or tb.size == 0:
                raise TrimError(f"detector {tag}: an input edge is missing")
            at = min(np.searchsorted(time, max(ta[0], tb[0]) + FLIP_READ), len(time) - 1)
            if max(up[at], dn[at]) < 0.7 * vdd or min(up[at], dn[at]) > 0.3 * vdd:
                raise TrimError(f"detector {tag} made no decision at a lead of {FLIP_PS[cycle]:.2f} ps")
            decided.append(int(up[at] > dn[at]))
            leads.append((tb[0] - ta[0]) * 1e12)
        line, k = tag.split("_")
        flips[int(k)][line] = codes.flip_point(leads, decided)
    return flips


def code_tables(ctx, tap_bench, lifts):
    """M's trim table and the coarse table, ps of threshold time against the middle code, from pairs with
    nominal devices at the TABLE codes, straight between them: a line and a buffer stepping the trim (line
    less buffer) and another pair stepping the coarse (buffer less line), since each code sits in both
    cells of its pair; one deck, the four cells' edges together. H and L stay at trim 16."""
    context = dict(ctx, dir=ctx["dir"] / "steps")
    context["dir"].mkdir(parents=True, exist_ok=True)
    pulse = tap_bench.converter_run(context)["pulse_ps"]
    if len(TABLE_TRIMS) != len(TABLE_COARSES):
        raise TrimError("the trim and coarse table codes must be as many")
    trims, coarses = [codes.TRIM_MID, *TABLE_TRIMS], [codes.COARSE_MID, *TABLE_COARSES]
    lift = lifts["me"]
    cells = [("trim", tap_bench.cell("line", "trim", pulse, code=trims, lift=lift)),
             ("trimb", tap_bench.cell("buf", "trimb", pulse, other=trims, lift=lift)),
             ("coarse", tap_bench.cell("buf", "coarse", pulse, code=coarses, lift=lift)),
             ("coarsel", tap_bench.cell("line", "coarsel", pulse, other=coarses, lift=lift))]
    found = tap_bench.run_cycles(context, "steps", cells, len(TABLE_TRIMS) + 1)
    trim = [line - buf for line, buf in zip(found["trim"], found["trimb"])]
    coarse = [buf - line for buf, line in zip(found["coarse"], found["coarsel"])]
    tables = {"trim_table_ps": full_table(TABLE_TRIMS, trim, codes.TRIM_MAX + 1, codes.TRIM_MID),
              "coarse_table_ps": full_table(TABLE_COARSES, coarse, codes.COARSE_MAX + 1, codes.COARSE_MID)}
    tables["coarse_lsb_ps"] = (tables["coarse_table_ps"][-1] - tables["coarse_table_ps"][0]) / codes.COARSE_MAX
    tables["trim_lsb_ps"] = (tables["trim_table_ps"][-1] - tables["trim_table_ps"][0]) / codes.TRIM_MAX
    return tables


LAUNCH_WIDTH = {"tt": 115e-12, "ss": 131e-12, "ff": 108e-12}


# ---------------------------------------------------------------- the bench

def middle_codes():
    code_set = {}
    for line in LINES:
        code_set["t" + line], code_set["c" + line] = codes.TRIM_MID, codes.COARSE_MID
    return code_set


def simulate(ctx, text, seeds, lifts, aims, noise_mv, tap_bench, jobs):
    """Every run of the bench, JOBS side by side: each copy's check follows its own first and flip runs
    and the tables; the nominal phase, needed only for the offsets and the reach, goes last. A failed
    run ends the bench, and the runs not yet started are dropped."""
    middle = middle_codes()
    roles_e = tuple(r + "e" for r in "hml")
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        firsts = [pool.submit(run_slices, ctx, text, f"first_s{s}", [middle], lifts, aims["means"], s)
                  for s in seeds]
        tables = pool.submit(code_tables, ctx, tap_bench, lifts)
        flip_runs = [pool.submit(run_flips, ctx, text, f"flip_s{s}", 1, s) for s in seeds]
        first, flips, plans, code_sets, checks = [], [], [], [], []
        for k, seed in enumerate(seeds):
            first.append(firsts[k].result()[0])
            flips.append(flip_runs[k].result()[0])
            plan_k = {line: plan(line, first[k][line], flips[k][line], tables.result(), aims, noise_mv)
                      for line in LINES}
            plans.append(plan_k)
            code_sets.append({f"{f}{line}": plan_k[line][f] for line in LINES for f in "tc"})
            checks.append(pool.submit(run_slices, ctx, text, f"check_s{seed}", [code_sets[k]], lifts,
                                      check_levels(aims), seed))
        nominal = pool.submit(run_slices, ctx, text, "nominal", [middle], lifts, nominal_levels(aims),
                              seeds[0], 0, "e")
        nominal_flips = pool.submit(run_flips, ctx, text, "nominal_flip", 1, seeds[0], 0, roles_e)
        check = [c.result()[0] for c in checks]
        return (first, flips, plans, code_sets, check, nominal.result()[0], nominal_flips.result()[0],
                tables.result())
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="residual threshold offset after trim over receiver copies")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", default=",".join(str(s) for s in SEEDS),
                        help="mismatch seeds, one receiver copy each in decks of its own")
    parser.add_argument("--jobs", type=int, default=WORKERS, help="ngspice runs side by side")
    parser.add_argument("--model", default=None, help="model inputs (default tests/cases/model_CORNER.json)")
    parser.add_argument("--refine", action="store_true",
                        help="a second check run at the coarse codes nearest the aims (one more run a copy)")
    args, _ = parser.parse_known_args(argv)
    if not 1 <= args.jobs <= WORKERS:
        raise TrimError(f"--jobs must be 1 to {WORKERS}")
    seeds = parse_seeds(args.seeds)
    tap_bench = load_bench("tap")
    ctx = spice.bench_context("trim", CELLS, argv)
    text = Path(ctx["netlist"]).read_text()
    lifts = codes.line_lifts((ROOT / "spice" / "rx.sp").read_text())
    model_path = Path(args.model) if args.model else ROOT / "tests" / "cases" / f"model_{ctx['corner']}.json"
    params = modelparams.load(model_path)
    if params["corner"] != ctx["corner"]:
        raise TrimError(f"{model_path} holds the {params['corner']} corner, not {ctx['corner']}")
    aims = targets(params)
    noise_mv = params["noise_v"] * 1e3
    copies = len(seeds)
    print(f"# model inputs: {model_path} (pulse at {params['corner']}); level means "
          + " ".join(f"{m:.2f}" for m in aims["means"]) + f" mV; noise {noise_mv:.3f} mV; lifts "
          + " ".join(f"{r.upper()} {lifts[r + 'e']}" for r in "hml") + f"; seeds {','.join(map(str, seeds))}, "
          + "one copy a seed")
    sys.stdout.flush()
    first, flips, plans, code_sets, check, nominal, nominal_flips, tables = simulate(
        ctx, text, seeds, lifts, aims, noise_mv, tap_bench, args.jobs)

    # each role's own threshold and coarse reach with nominal devices (its even line; the odd one is
    # the same circuit), and each line's untrimmed offset
    steps = {"trim_table_ps": tables["trim_table_ps"], "coarse_table_ps": tables["coarse_table_ps"]}
    centre, reach = {}, {}
    for line in LINES:
        role = line[0] + "e"
        centre[line] = threshold_mv(at_means(nominal[role], nominal_levels(aims), aims), nominal_flips[role],
                                    steps, codes.TRIM_MID, codes.COARSE_MID)
        reach[line] = [threshold_mv(nominal[role], nominal_flips[role], steps, codes.TRIM_MID, c)
                       for c in (0, codes.COARSE_MAX)]
    offsets = [{line: threshold_mv(first[k][line], flips[k][line], steps, codes.TRIM_MID,
                                   codes.COARSE_MID) - centre[line] for line in LINES} for k in range(copies)]
    everything = [offsets[k][line] for k in range(copies) for line in LINES]
    offset_sigma = sigma(everything)

    # each line's slope at its own intended threshold from its first run, which carries its check point
    # to its flip point
    gains = [{line: transfer_gain(first[k][line], aims[line[0]]) for line in LINES} for k in range(copies)]
    results = []
    for k in range(copies):
        found = found_thresholds(check[k], flips[k], aims, gains[k])
        each, worst = residuals(found, aims)
        transfers = check_transfers(check[k], aims, gains[k])
        near = {line: nearest_code(transfers[line], flips[k][line], steps, code_sets[k]["t" + line],
                                   code_sets[k]["c" + line], aims[line[0]]) for line in LINES}
        results.append({"found_mv": found, "residual_mv": each, "worst_mv": worst, "near": near})
    if args.refine:
        refined_sets = [dict(code_sets[k], **{"c" + line: int(results[k]["near"][line][0]) for line in LINES})
                        for k in range(copies)]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            seconds = [pool.submit(run_slices, ctx, text, f"check2_s{seeds[k]}", [refined_sets[k]], lifts,
                                   check_levels(aims), seeds[k]) for k in range(copies)]
            seconds = [f.result()[0] for f in seconds]
        for k in range(copies):
            each, worst = residuals(found_thresholds(seconds[k], flips[k], aims, gains[k]), aims)
            results[k]["refined"] = {"codes": refined_sets[k], "residual_mv": each, "worst_mv": worst}

    figures = {"residual_mv": max(r["worst_mv"] for r in results)}
    for seed, r in zip(seeds, results):
        figures[f"residual_mv_seed{seed}"] = r["worst_mv"]
    if args.refine:
        figures["residual_refined_mv"] = max(r["refined"]["worst_mv"] for r in results)
    figures["offset_sigma_mv"] = offset_sigma
    figures["offset_mean_mv"] = float(np.mean(everything))
    figures["offset_max_mv"] = float(np.max(np.abs(everything)))
    for role in "hml":
        figures[f"offset_sigma_{role}_mv"] = sigma([offsets[k][role + p] for k in range(copies) for p in "eo"])
    figures["trim_flags"] = sum(plans[k][line]["flag"] for k in range(copies) for line in LINES)
    figures["codes_out_of_range"] = sum(plans[k][line]["outside"] for k in range(copies) for line in LINES)
    # the reach: each role's nominal coarse range against the level means its walk visits, each moved
    # 4 sigma of the untrimmed offset outward; and at each copy its own range against its means
    margins = []
    for line in LINES:
        low, high = ROLES[line[0]]
        margins += list(reach_margins(reach[line][0], reach[line][1], aims["means"][low], aims["means"][high],
                                      offset_sigma))
    figures["reach_margin_mv"] = min(margins)
    seed_margins = []
    for k in range(copies):
        for line in LINES:
            low, high = ROLES[line[0]]
            seed_margins += list(reach_margins(*plans[k][line]["range_mv"], aims["means"][low],
                                               aims["means"][high], 0.0))
    figures["seed_reach_margin_mv"] = min(seed_margins)
    figures["plan_error_mv"] = max(abs(results[k]["found_mv"][line] - plans[k][line]["predicted_mv"])
                                   for k in range(copies) for line in LINES)
    figures["residual_near_mv"] = max(abs(r["near"][line][1]) for r in results for line in LINES)
    for role in "hml":
        figures[f"centre_{role}_mv"] = centre[role + "e"]
        figures[f"reach_high_{role}_mv"] = reach[role + "e"][1]
        figures[f"reach_low_{role}_mv"] = reach[role + "e"][0]
    figures["target_h_mv"], figures["target_m_mv"], figures["target_l_mv"] = aims["h"], aims["m"], aims["l"]
    figures["main_cursor_mv"] = aims["main_mv"]
    figures["coarse_lsb_ps"] = tables["coarse_lsb_ps"]
    figures["trim_lsb_ps"] = tables["trim_lsb_ps"]
    figures["copies"] = copies

    for seed, k in zip(seeds, range(copies)):
        print(f"# seed {seed}: " + " ".join(
            f"{line} off {offsets[k][line]:+.1f} flip {flips[k][line]:+.2f} t{code_sets[k]['t' + line]} "
            f"c{code_sets[k]['c' + line]} range {plans[k][line]['range_mv'][0]:.0f}..{plans[k][line]['range_mv'][1]:.0f} "
            f"res {results[k]['residual_mv'][line]:+.2f};" for line in LINES))
        if args.refine:
            print(f"# seed {seed} second check: " + " ".join(
                f"{line} c{results[k]['refined']['codes']['c' + line]} res {results[k]['refined']['residual_mv'][line]:+.2f};"
                for line in LINES))
    print("# nominal: " + " ".join(f"{r.upper()} centre {centre[r + 'e']:+.1f} reach {reach[r + 'e'][0]:.1f}.."
                                   f"{reach[r + 'e'][1]:.1f};" for r in "hml"))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    (ctx["dir"] / "trim.json").write_text(json.dumps(
        {"seeds": seeds, "lifts": lifts, "figures": figures, "tables": tables, "aims": aims, "gains": gains,
         "offsets_mv": offsets, "flips_ps": flips, "codes": code_sets, "first": first, "check": check,
         "nominal": nominal, "nominal_flips_ps": nominal_flips, "results": results}, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TrimError, spice.SimError, lane.LaneError, codes.CodeError, modelparams.ParamsError,
            dvtcmeasure.MeasureError, tapmeasure.MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
