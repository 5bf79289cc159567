#!/usr/bin/env python3
"""Residual threshold offset after trim at the pad, over a fixed list of mismatch seeds.

For each seed: the receiver with its trims at their middles and its coarse codes near where each line
will work (the lane's timing run) and its six detectors (the lane's flip run); offset calibration as the
logic does it (TX high impedance, pad at Vref, taps at zero); H, M and L each placed by coarse code at
the midpoint of its own two level codes, as the logic places them; then one receiver run at those codes
with the pad held about each intended threshold, which finds the pad voltage where each decision flips.
The residual is that voltage less the intended one."""

import argparse
import importlib.util
import json
import math
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from initap import codes, dvtcmeasure, lane, spice  # noqa: E402
from initap.model import params as modelparams, pin  # noqa: E402

SEEDS = (21, 22, 23, 24, 25)
LINES = ("he", "me", "le", "ho", "mo", "lo")
WORKERS = 2

# offset calibration: one batch is 8 words of 8 symbols of a phase (initap_offset_cal, BATCH_WORDS)
CAL_SAMPLES = 64
# check run: the pad held at each intended threshold and this far either side
CHECK_MV = (-8.0, 0.0, 8.0)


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


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---------------------------------------------------------------- arithmetic

def pad_at(pad_mv, skew_ps, target_ps):
    """Pad voltage (mV) at which a line's arrival difference reaches TARGET_PS, linear between the
    measured points and straight past the ends by the end steps. The difference must rise with the pad."""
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
    """Midpoint of two codes, to the nearest code with ties to the even one (initap_pin, middle_of)."""
    total = lower + upper
    half = total >> 1
    return half + (total & 1 & half)


def place(thresholds_mv, lower_mv, upper_mv):
    """A line's coarse code at the midpoint of its own codes for the two level means around it, each the
    code whose threshold lies nearest the level (where the level's spread of pad values leaves the walk)."""
    thresholds = np.asarray(thresholds_mv, dtype=float)
    if thresholds.size != codes.COARSE_MAX + 1:
        raise TrimError("one threshold a coarse code is needed")
    found = []
    for level in (lower_mv, upper_mv):
        code = int(np.argmin(np.abs(thresholds - level)))
        if code in (0, codes.COARSE_MAX) and abs(thresholds[code] - level) > abs(thresholds[1] - thresholds[0]):
            raise TrimError(f"a level at {level:.1f} mV lies outside the coarse range "
                            f"({thresholds[0]:.1f} to {thresholds[-1]:.1f} mV)")
        found.append(code)
    return middle_of(*sorted(found))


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


def first_codes(tables, aims, gain_ps_per_mv):
    """Codes of the first run: trims at their middle, coarse codes where the nominal gain and the coarse
    table put each intended threshold, so that each line's transfer is measured near where it will work
    and the tables bridge only a few codes."""
    code_set = {"w1": 0, "w2": 0}
    for line in LINES:
        code = pin.code_for(tables["coarse_table_ps"], gain_ps_per_mv * aims[line[0]])
        code_set["t" + line] = codes.TRIM_MID
        code_set["c" + line] = int(np.clip(round(code), 0, codes.COARSE_MAX))
    return code_set


def plan(timing, flips, tables, aims, sigma_mv, first):
    """Codes for one seed from its transfers at the FIRST codes: each line's trim from the offset walk at
    coarse 32, then its coarse code from its own two level codes. Also each line's untrimmed offset (at
    trim 16 and coarse 32) and the threshold predicted at the codes chosen."""
    code_set = {"w1": 0, "w2": 0}
    offsets, predicted, flags = {}, {}, []
    for line in LINES:
        transfer, flip = timing[line], flips[line]
        at = (first["t" + line], first["c" + line])
        offsets[line] = threshold_mv(transfer, flip, tables, codes.TRIM_MID, codes.COARSE_MID, at)
        by_trim = [threshold_mv(transfer, flip, tables, t, codes.COARSE_MID, at) for t in range(codes.TRIM_MAX + 1)]
        trim, flagged = offset_walk(by_trim, sigma_mv)
        if flagged:
            flags.append(line)
        by_coarse = [threshold_mv(transfer, flip, tables, trim, c, at) for c in range(codes.COARSE_MAX + 1)]
        low = {"h": 2, "m": 1, "l": 0}[line[0]]
        coarse = place(by_coarse, *aims["means"][low:low + 2])
        code_set["t" + line], code_set["c" + line] = trim, coarse
        predicted[line] = threshold_mv(transfer, flip, tables, trim, coarse, at)
    return code_set, offsets, predicted, flags


def check_levels(aims):
    """Pad voltages (mV) of the check run: each intended threshold and CHECK_MV about it."""
    return sorted(aims[t] + d for t in "hml" for d in CHECK_MV)


def found_thresholds(check, flips, aims):
    """Pad voltage (mV) where each line's decision flips in the check run, from the points held about
    its own intended threshold."""
    found = {}
    for line in LINES:
        if line not in check or line not in flips:
            raise TrimError(f"line {line} is missing from the check run or the flip run")
        pad = np.asarray(check[line]["mv"], dtype=float)
        skew = np.asarray(check[line]["ps"], dtype=float)
        if pad.shape != skew.shape or pad.size < len(CHECK_MV):
            raise TrimError(f"line {line}: the check run has too few points")
        if not (np.all(np.isfinite(pad)) and np.all(np.isfinite(skew))):
            raise TrimError(f"line {line}: a check run point is not finite")
        near = np.argsort(np.abs(pad - aims[line[0]]))[:len(CHECK_MV)]
        found[line] = pad_at(pad[near], skew[near], flips[line])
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


# ---------------------------------------------------------------- runs

def code_tables(ctx, tap_bench):
    """Trim and coarse code tables (ps against the middle code) of the tap bench's static runs."""
    context = dict(ctx, dir=ctx["dir"] / "steps")
    context["dir"].mkdir(parents=True, exist_ok=True)
    values = {}
    pulse = tap_bench.converter_run(context)["pulse_ps"]
    for job in tap_bench.code_table_jobs(pulse):
        values.update(tap_bench.run_cycles(context, *job))
    return tap_bench.code_tables(values)


def refine(context, lane_bench, result, aims):
    """A second check run with each line at the coarse code nearest its aim (one step of a walk on the
    line's own decisions, taken from the first check), and the residuals found there."""
    code_set = dict(result["codes"])
    for line in LINES:
        code_set["c" + line] = int(result["near"][line][0])
    check = lane_bench.run_timing(context, code_set, check_levels(aims), name="check2")
    found = found_thresholds(check, result["flips_ps"], aims)
    each, worst = residuals(found, aims)
    return {"codes": code_set, "found_mv": found, "residual_mv": each, "worst_mv": worst, "check": check}


def run_seed(ctx, lane_bench, seed, tables, aims, sigma_mv, gain_ps_per_mv, second=False, reuse=None):
    context = dict(ctx, seed=seed, dir=ctx["dir"] / f"seed{seed}")
    context["dir"].mkdir(parents=True, exist_ok=True)
    lane_bench.progress(f"seed {seed}")
    steps = tables.result()
    if reuse is not None:
        result = read_json(Path(reuse) / f"seed{seed}" / "trim.json")
        if "near" not in result:
            result["near"] = {line: nearest_code(result["check"][line], result["flips_ps"][line], steps,
                                                 result["codes"]["t" + line], result["codes"]["c" + line],
                                                 aims[line[0]]) for line in LINES}
        result["refined"] = refine(context, lane_bench, result, aims)
        (context["dir"] / "trim.json").write_text(json.dumps(result, indent=1))
        return result
    first = first_codes(steps, aims, gain_ps_per_mv)
    timing = lane_bench.run_timing(context, first)
    flips = lane_bench.run_flips(context)
    code_set, offsets, predicted, flags = plan(timing, flips, steps, aims, sigma_mv, first)
    check = lane_bench.run_timing(context, code_set, check_levels(aims), name="check")
    found = found_thresholds(check, flips, aims)
    each, worst = residuals(found, aims)
    near = {line: nearest_code(check[line], flips[line], steps, code_set["t" + line], code_set["c" + line],
                               aims[line[0]]) for line in LINES}
    result = {"seed": seed, "first_codes": first, "codes": code_set, "offsets_mv": offsets, "flags": flags,
              "predicted_mv": predicted, "found_mv": found, "residual_mv": each, "worst_mv": worst, "near": near,
              "flips_ps": flips, "timing": timing, "check": check}
    if second:
        result["refined"] = refine(context, lane_bench, result, aims)
    (context["dir"] / "trim.json").write_text(json.dumps(result, indent=1))
    sys.stdout.write(f"# seed {seed}: done, worst {worst:.2f} mV\n")
    sys.stdout.flush()
    return result


def guarded(failed, job, *args):
    """Run JOB unless another seed has failed; a failure stops the seeds that start after it."""
    if failed.is_set():
        raise TrimError("stopped: another seed failed")
    try:
        return job(*args)
    except Exception:
        failed.set()
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description="residual threshold offset after trim over fixed seeds")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", default=",".join(str(s) for s in SEEDS),
                        help="comma-separated mismatch seeds (the sign-off runs the fixed list)")
    parser.add_argument("--jobs", type=int, default=WORKERS)
    parser.add_argument("--model", default=None, help="model inputs (default tests/cases/model_CORNER.json)")
    parser.add_argument("--refine", action="store_true",
                        help="a second check run at the coarse codes nearest the aims (one more run a seed)")
    parser.add_argument("--reuse", default=None,
                        help="folder of an earlier run at this corner: its seeds' runs are reused and only "
                             "the second check runs")
    args, _ = parser.parse_known_args(argv)
    try:
        seeds = [int(s) for s in args.seeds.split(",")]
    except ValueError:
        raise TrimError(f"seeds must be integers separated by commas, not {args.seeds!r}") from None
    if not seeds or len(set(seeds)) != len(seeds):
        raise TrimError("the seed list is empty or repeats a seed")
    if not 1 <= args.jobs <= WORKERS:
        raise TrimError(f"--jobs must be 1 to {WORKERS}")
    lane_bench = load_bench("lane")
    tap_bench = load_bench("tap")
    ctx = spice.bench_context("trim", [cell for cell in lane_bench.CELLS if cell.startswith("rx_")], argv)
    model_path = Path(args.model) if args.model else ROOT / "tests" / "cases" / f"model_{ctx['corner']}.json"
    params = modelparams.load(model_path)
    if params["corner"] != ctx["corner"]:
        raise TrimError(f"{model_path} holds the {params['corner']} corner, not {ctx['corner']}")
    aims = targets(params)
    sigma_mv = params["noise_v"] * 1e3
    print(f"# model inputs: {model_path} (pulse at {params['corner']}); level means "
          + " ".join(f"{m:.2f}" for m in aims["means"]) + " mV; noise " + f"{sigma_mv:.3f} mV")
    # a seed that fails ends the bench: the seeds not yet started are dropped
    pool = ThreadPoolExecutor(max_workers=args.jobs)
    try:
        if args.reuse:
            saved = read_json(Path(args.reuse) / "trim.json")
            tables = pool.submit(lambda: saved["tables"])
        else:
            tables = pool.submit(code_tables, ctx, tap_bench)
        gain = params["converter"]["gain_s_per_v"] * 1e9
        failed = threading.Event()
        jobs = [pool.submit(guarded, failed, run_seed, ctx, lane_bench, seed, tables, aims, sigma_mv, gain,
                            args.refine or bool(args.reuse), args.reuse) for seed in seeds]
        results = [job.result() for job in jobs]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    steps = tables.result()
    figures = {"residual_mv": max(r["worst_mv"] for r in results)}
    for r in results:
        figures[f"residual_mv_seed{r['seed']}"] = r["worst_mv"]
    offsets = np.array([r["offsets_mv"][line] for r in results for line in LINES])
    figures["offset_sigma_mv"] = float(np.std(offsets, ddof=1)) if offsets.size > 1 else float("nan")
    figures["offset_mean_mv"] = float(np.mean(offsets))
    # the H and L offsets reach coarse 32 through some 17 codes of the nominal table, M's through one
    direct = np.array([r["offsets_mv"][line] for r in results for line in ("me", "mo")])
    figures["offset_sigma_m_mv"] = float(np.std(direct, ddof=1)) if direct.size > 1 else float("nan")

    figures["offset_max_mv"] = float(np.max(np.abs(offsets)))
    figures["trim_flags"] = sum(len(r["flags"]) for r in results)
    # estimate, not a measurement: each line at the coarse code nearest its aim, bridged from the check
    figures["residual_near_mv"] = max(abs(r["near"][line][1]) for r in results for line in LINES)
    if all("refined" in r for r in results):
        figures["residual_refined_mv"] = max(r["refined"]["worst_mv"] for r in results)
        for r in results:
            figures[f"residual_refined_mv_seed{r['seed']}"] = r["refined"]["worst_mv"]
    # how far the check run's threshold lies from the one the middle-code run and the tables predict
    figures["plan_error_mv"] = max(abs(r["found_mv"][line] - r["predicted_mv"][line]) for r in results for line in LINES)
    figures["target_h_mv"], figures["target_m_mv"], figures["target_l_mv"] = aims["h"], aims["m"], aims["l"]
    figures["main_cursor_mv"] = aims["main_mv"]
    figures["trim_lsb_ps"], figures["coarse_lsb_ps"] = steps["trim_lsb_ps"], steps["coarse_lsb_ps"]
    figures["seed_count"] = len(seeds)
    print("# seeds: " + " ".join(str(s) for s in seeds))
    for r in results:
        print(f"# seed {r['seed']}: " + " ".join(
            f"{line} off {r['offsets_mv'][line]:+.1f} t{r['codes']['t' + line]} c{r['codes']['c' + line]} "
            f"pred {r['predicted_mv'][line] - (r['found_mv'][line] - r['residual_mv'][line]):+.2f} "
            f"res {r['residual_mv'][line]:+.2f};" for line in LINES))
        if "refined" in r:
            print(f"# seed {r['seed']} second check: " + " ".join(
                f"{line} c{r['refined']['codes']['c' + line]} near {r['near'][line][1]:+.2f} "
                f"res {r['refined']['residual_mv'][line]:+.2f};" for line in LINES))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    (ctx["dir"] / "trim.json").write_text(json.dumps({"seeds": seeds, "figures": figures, "tables": steps,
                                                      "aims": aims}, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TrimError, spice.SimError, lane.LaneError, codes.CodeError, modelparams.ParamsError,
            dvtcmeasure.MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
