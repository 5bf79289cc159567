#!/usr/bin/env python3
"""Logic bench: the byte's training in Verilator under cocotb, each pin's analog side the model.

Cases: nominal training on the tt, ss and ff inputs; all sixteen word offsets over two runs of eight
pins; a first post-cursor beyond the tap range (flag_tap); an offset beyond the trim range (flag_trim);
a stuck monitor (flag_timeout); reset in the middle of training; the H lines 40 mV high at ff, which
their level walks absorb with the trim at its middle. Every case runs with taps 3 and 4 off, their
reset state, and checks that every pin drives w3 = w4 = 0. Prints one line a case, then
failures = N (failed checks over all cases), failures_tt_ff = N (the same over the cases on the tt
and ff inputs), failures_nominal_tt_ff = N (the nominal cases on the tt and ff inputs),
failures_nominal_tt = N (the nominal case on the tt inputs) and cases = N.
A missing tool or input, a failed build or a
case that could not run ends it non-zero. Inputs whose lines are null (a corner where the receiver's timing
run failed) take the tt line transfers scaled by the converter gain ratio, flip points as at tt; the
bench says so in one line and writes that copy to its run folder, never to the inputs file.

    python3 bench/logic.py [--tt P] [--ss P] [--ff P] [--plot PNG] [--only CASE] [--rtl DIR]
    python3 bench/logic.py --train PARAMS_JSON --latency N --out CODES_JSON [--seed S] [--order 2]

--train trains one pin on exactly those inputs (no drawn spread) on PRBS-31 unless --order says other.
"""

import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from initap.model import params as model_params  # noqa: E402
from initap.model.params import LINES, ParamsError  # noqa: E402

TB = ROOT / "tests" / "cocotb"
RTL = ROOT / "rtl"
TOP = "initap_tb"
MODULE = "test_byte"
PINS = 8
JOBS = 2
LIMIT_WORDS = 48000          # past eight pins' time-outs served in turn, 8 x 5764 words
AFTER_WORDS = 2048           # PRBS words checked after done
WORD_PIPELINE = 8            # word_offset = latency + 8 mod 16: transmit register, bench, deserialiser
TRIM_CODES = 1
COARSE_CODES = 2
TAP_CODES = 3
H_OFFSET_V = 0.04            # h_offset_ff: every H line this far above its drawn offset
TRACE_PIN = 0


class BenchError(RuntimeError):
    """The bench itself could not run: a tool, an input, the build or a case."""


def folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ROOT / "runs" / "logic").resolve()


# building and running

def runner():
    try:
        import cocotb_tools.runner as cocotb_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed for {sys.executable}: {error}") from None
    if shutil.which("verilator") is None:
        raise BenchError("verilator is not on PATH")
    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = JOBS
    return cocotb_runner.get_runner("verilator")


def sources(folders):
    files = [path for where in folders for path in sorted(Path(where).glob("*.sv"))]
    if not any(path.name == "initap_byte.sv" for path in files):
        raise BenchError(f"no RTL: initap_byte.sv is missing from {' '.join(str(where) for where in folders)}")
    return [TB / "initap_tb.sv"] + files


def build(run, folders):
    """Verilate and compile the bench top into RUN/build, unless the binary is newer than every source
    and was built with the same arguments."""
    files = sources(folders)
    arguments = ["--timing", "-j", str(JOBS), "-Wno-fatal", "-Wall", "-Wno-DECLFILENAME", "-Wno-UNUSEDSIGNAL",
                 "-Wno-UNUSEDPARAM"]
    log = run / "build.log"
    binary = run / "build" / TOP
    stamp = run / "build" / "sources.json"
    listed = json.dumps([str(path) for path in files] + arguments)
    sim = runner()
    if binary.is_file() and stamp.is_file() and stamp.read_text() == listed and log.is_file() \
            and all(path.stat().st_mtime < binary.stat().st_mtime for path in files):
        print(f"# {TOP} is up to date in {binary.parent}")
    else:
        try:
            sim.build(sources=files, hdl_toplevel=TOP, build_dir=run / "build", timescale=("1ps", "1ps"),
                      build_args=arguments, log_file=log)
        except (RuntimeError, subprocess.CalledProcessError, SystemExit, OSError) as error:
            raise BenchError(f"the Verilator build failed ({error}); see {log}") from None
        stamp.write_text(listed)
        warnings = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("%Warning")]
        print(f"# built {TOP} with Verilator ({len(warnings)} warnings, {log})")


def run_case(spec_path):
    """One case in this process (the bench starts one such process a case)."""
    spec = json.loads(Path(spec_path).read_text())
    sim = runner()
    for path in (str(ROOT), str(TB)):
        if path not in sys.path:
            sys.path.insert(0, path)
    where = Path(spec["dir"])
    sim.test(test_module=MODULE, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=spec["build"], test_dir=where,
             extra_env={"INITAP_CASE": str(spec_path)}, results_xml=str(where / "results.xml"),
             log_file=where / "sim.log")
    if not Path(spec["result"]).is_file():
        raise BenchError(f"case {spec['name']} wrote no result; see {where / 'sim.log'}")


def launch(spec):
    where = Path(spec["dir"])
    where.mkdir(parents=True, exist_ok=True)
    result = Path(spec["result"])
    if result.exists():
        result.unlink()
    path = where / "case.json"
    path.write_text(json.dumps(spec, indent=1) + "\n")
    done = subprocess.run([sys.executable, str(Path(__file__).resolve()), "--run-case", str(path)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (where / "runner.log").write_text(done.stdout)
    if done.returncode != 0 or not result.is_file():
        tail = "\n".join(done.stdout.splitlines()[-5:])
        return spec["name"], None, f"case {spec['name']} could not run (exit {done.returncode}):\n{tail}"
    return spec["name"], json.loads(result.read_text()), None


# the cases

def spec_of(run, name, params, seed, order, **extra):
    where = run / name
    spec = {"name": name, "params": str(params), "seed": seed, "prbs_order": order, "latency": None,
            "draws": True, "pins": list(range(PINS)), "trace_pin": TRACE_PIN, "limit_words": LIMIT_WORDS,
            "after_words": AFTER_WORDS, "dir": str(where), "build": str(run / "build"),
            "result": str(where / "result.json")}
    spec.update(extra)
    return spec


def cases(run, inputs):
    offsets_low = [12 + index for index in range(PINS)]
    return [
        (spec_of(run, "nominal_tt", inputs["tt"], 21, 2), "nominal"),
        (spec_of(run, "nominal_ss", inputs["ss"], 22, 1), "nominal"),
        (spec_of(run, "nominal_ff", inputs["ff"], 23, 0), "nominal"),
        (spec_of(run, "offsets_low", inputs["tt"], 24, 2, latency=offsets_low), "offsets"),
        (spec_of(run, "offsets_high", inputs["tt"], 25, 2, latency=[value + PINS for value in offsets_low]),
         "offsets"),
        (spec_of(run, "tap_range", inputs["tt"], 26, 2, h1_scale={"0": 2.2, "5": 2.8}), "flags"),
        (spec_of(run, "trim_range", inputs["tt"], 27, 2, line_offset_v={"1:me": 0.15, "6:mo": -0.15}), "flags"),
        (spec_of(run, "stuck_monitor", inputs["tt"], 28, 2, stuck_monitor=[3]), "flags"),
        (spec_of(run, "reset_mid", inputs["tt"], 29, 2, reset_at=600), "nominal"),
        (spec_of(run, "h_offset_ff", inputs["ff"], 30, 2,
                 line_offset_v={f"{index}:{line}": H_OFFSET_V for index in range(PINS) for line in ("he", "ho")}),
         "nominal"),
    ]


# judging

def flags_of(pin):
    return [name for name in ("flag_trim", "flag_tap", "flag_timeout") if pin[name]]


def clean(pin):
    """done with no flag, and the PRBS checker locked with no error after done."""
    misses = []
    if not pin["done"]:
        misses.append(f"pin {pin['pin']} not done (state {pin['state']})")
    elif flags_of(pin):
        misses.append(f"pin {pin['pin']} ended with {' '.join(flags_of(pin))}")
    if not pin["checker_lock"] or pin["error_count"] != 0:
        misses.append(f"pin {pin['pin']} PRBS lock {pin['checker_lock']} errors {pin['error_count']}")
    return misses, 2


def near(pin):
    """Codes near the model's: trims, H, M and L coarse at the level midpoints, the monitor at level 3, taps."""
    codes, model = pin["codes"], pin["model"]
    misses = []
    groups = (("trims", [f"t{name}" for name in LINES], TRIM_CODES),
              ("H/M/L coarse", ["che", "cho", "cme", "cmo", "cle", "clo"], COARSE_CODES),
              ("monitor level", ["cmone", "cmono"], COARSE_CODES),
              ("w1", ["w1"], TAP_CODES), ("w2", ["w2"], TAP_CODES))
    for label, keys, allowed in groups:
        off = [f"{key} {codes[key]} (model {model[key]:.1f})" for key in keys if abs(codes[key] - model[key]) > allowed]
        if off:
            misses.append(f"pin {pin['pin']} {label}: " + ", ".join(off))
    return misses, len(groups)


def agree(pin):
    """The register map's codes are the ones at the analog ports."""
    registers = pin["registers"]
    off = [name for name, value in pin["ports"].items() if registers[name] != value]
    return ([f"pin {pin['pin']} registers differ from the ports in {' '.join(off)}"] if off else []), 1


def two_taps(pin):
    """Taps 3 and 4 off at the ports, as their mode bit's reset value leaves them."""
    on = [f"{name} {pin['ports'][name]}" for name in ("tap3", "tap4") if pin["ports"][name] != 0]
    return ([f"pin {pin['pin']} in two-tap mode drives {', '.join(on)}"] if on else []), 1


def judge(kind, spec, result):
    misses, checks = [], 0
    for pin in result["pins"]:
        index = pin["pin"]
        for check in (agree, two_taps):
            found, count = check(pin)
            misses += found
            checks += count
        if kind == "nominal":
            for check in (clean, near):
                found, count = check(pin)
                misses += found
                checks += count
        elif kind == "offsets":
            found, count = clean(pin)
            misses += found
            expected = (pin["latency"] + WORD_PIPELINE) % 16
            if pin["word_offset"] != expected:
                misses.append(f"pin {index} latency {pin['latency']}: word_offset {pin['word_offset']}, "
                              f"expected {expected}")
            checks += count + 1
        else:
            wanted = ("flag_tap" if str(index) in spec.get("h1_scale", {}) else
                      "flag_trim" if any(key.startswith(f"{index}:") for key in spec.get("line_offset_v", {})) else
                      "flag_timeout" if index in spec.get("stuck_monitor", []) else None)
            if wanted is None:
                found, count = clean(pin)
                misses += found
                checks += count
            else:
                checks += 2
                if not pin["done"]:
                    misses.append(f"pin {index} not ended (state {pin['state']})")
                if not pin[wanted]:
                    misses.append(f"pin {index} without {wanted} (flags: {' '.join(flags_of(pin)) or 'none'})")
    return misses, checks


# the training trace

def plot_trace(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = result["trace"]
    words = [0.0] + [max(entry[0], 0.0) for entry in trace[1:]] + [result["words"]]
    steps = [entry[1] for entry in trace] + [trace[-1][1]]
    fig, (left, right) = plt.subplots(1, 2, figsize=(6, 3.5), dpi=100, sharex=True)
    for name in LINES:
        left.step(words, [codes["t" + name] for codes in steps], where="post", lw=0.9, label=name)
    for key, label in (("che", "H e"), ("cho", "H o"), ("cme", "M e"), ("cmo", "M o"), ("cle", "L e"),
                       ("clo", "L o"), ("cmone", "mon e"), ("cmono", "mon o"), ("w1", "w1"), ("w2", "w2")):
        right.step(words, [codes[key] for codes in steps], where="post", lw=0.9, label=label)
    left.set_ylabel("trim code")
    right.set_ylabel("coarse / tap code")
    for axis in (left, right):
        axis.set_xlabel("words after train_start")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=5, ncol=2, loc="best")
    fig.suptitle(f"training trace, pin {result['trace_pin']}, model, typical inputs", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# entries

def borrowed_lines(params, typical, run):
    """Inputs without line transfers take the typical ones scaled by the converter gain ratio, flip points
    as typical; written to the run folder, the inputs file left as it is."""
    if typical["lines"] is None:
        raise BenchError("the typical inputs have no line transfers to lend")
    ratio = params["converter"]["gain_s_per_v"] / typical["converter"]["gain_s_per_v"]
    own = dict(params)
    own["lines"] = {name: {"pad_v": line["pad_v"], "skew_s": line["skew_s"] * ratio, "flip_s": line["flip_s"],
                           "measured": False} for name, line in typical["lines"].items()}
    own["sources"] = dict(params.get("sources", {}),
                          lines=f"tt line transfers x {ratio:.3f} (converter gain ratio), tt flip points")
    own.pop("lines_missing", None)
    path = run / f"model_{params['corner']}_lines.json"
    model_params.save(own, path)
    print(f"# {params['corner']} lines are tt transfers scaled to the {params['corner']} converter gain "
          f"(x {ratio:.3f}), flip points as at tt, because the receiver's lines do not run at "
          f"{params['corner']} ({params['lines_missing']})")
    return path


def load_one(path, label):
    try:
        return model_params.load(path)
    except ParamsError as error:
        raise BenchError(f"model inputs {label}: {error}") from None


def load_inputs(paths, run):
    inputs, loaded = {}, {}
    for corner, path in paths.items():
        path = Path(path)
        params = load_one(path, f"at {corner}")
        if params["corner"] != corner:
            raise BenchError(f"{path} holds the {params['corner']} corner, not {corner}")
        inputs[corner], loaded[corner] = path.resolve(), params
    for corner, params in loaded.items():
        if params["lines"] is None:
            inputs[corner] = borrowed_lines(params, loaded["tt"], run)
    return inputs


# the plain trainings of eight drawn pins on the tt and ff inputs
NOMINAL_TT_FF = ("nominal_tt", "nominal_ff")


def bench(args):
    run = folder()
    run.mkdir(parents=True, exist_ok=True)
    inputs = load_inputs({"tt": args.tt, "ss": args.ss, "ff": args.ff}, run)
    for corner, path in inputs.items():
        print(f"# {corner} inputs: {path}")
    build(run, args.rtl or [RTL])
    work = [(spec, kind) for spec, kind in cases(run, inputs) if not args.only or spec["name"] in args.only]
    with ThreadPoolExecutor(JOBS) as pool:
        outcomes = list(pool.map(launch, [spec for spec, _ in work]))
    failures, failures_tt_ff, failures_nominal, failures_typical, ran, broken = 0, 0, 0, 0, 0, []
    for (spec, kind), (name, result, error) in zip(work, outcomes):
        if error:
            broken.append(error)
            print(f"case {name}: could not run")
            continue
        ran += 1
        misses, checks = judge(kind, spec, result)
        failures += len(misses)
        if spec["params"] != str(inputs["ss"]):
            failures_tt_ff += len(misses)
        if name in NOMINAL_TT_FF:
            failures_nominal += len(misses)
        if name == "nominal_tt":
            failures_typical += len(misses)
        longest = max((pin["done_word"] or 0) for pin in result["pins"])
        verdict = "pass" if not misses else f"{len(misses)} miss{'es' if len(misses) > 1 else ''}"
        print(f"case {name}: {verdict} of {checks} checks, trained in {longest} words")
        for miss in misses:
            print(f"    miss: {miss}")
        if name == "nominal_tt":
            plot_trace(result, args.plot or run / "training_trace.png")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"failures = {failures}")
    print(f"failures_tt_ff = {failures_tt_ff}")
    print(f"failures_nominal_tt_ff = {failures_nominal}")
    print(f"failures_nominal_tt = {failures_typical}")
    print(f"cases = {ran}")
    print(f"cpu_minutes = {cpu / 60:.2f}")
    if broken:
        raise BenchError("\n".join(broken))


def train(args):
    run = folder()
    run.mkdir(parents=True, exist_ok=True)
    path = Path(args.train).resolve()
    params = load_one(path, "to train on")
    if params["lines"] is None:
        path = borrowed_lines(params, load_one(Path(args.tt), "at tt"), run)
    print(f"# training one pin on {args.train}, PRBS order code {args.order}, latency {args.latency} symbols, "
          f"seed {args.seed}")
    build(run, args.rtl or [RTL])
    spec = spec_of(run, f"train_{params['corner']}", path, args.seed, args.order,
                   latency=[args.latency] * PINS, draws=False, pins=[0], after_words=AFTER_WORDS)
    name, result, error = launch(spec)
    if error:
        raise BenchError(error)
    pin = result["pins"][0]
    codes = {key: int(pin["codes"][key]) for key in ["w1", "w2"] + [p + n for n in LINES for p in "tc"]}
    print(json.dumps(codes))
    flags = flags_of(pin)
    if not pin["done"] or flags:
        print(f"training ended {'with ' + ' '.join(flags) if flags else 'without done'} "
              f"(state {pin['state']}); no codes written", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(codes, indent=1) + "\n")
    return 0


def main():
    parser = argparse.ArgumentParser(description="logic bench: the byte's training in Verilator around the model")
    cases_dir = ROOT / "tests" / "cases"
    parser.add_argument("--tt", default=cases_dir / "model_tt.json")
    parser.add_argument("--ss", default=cases_dir / "model_ss.json")
    parser.add_argument("--ff", default=cases_dir / "model_ff.json")
    parser.add_argument("--plot", default=None, help="training trace PNG (default: in the run folder)")
    parser.add_argument("--train", default=None, help="train one pin on these model inputs")
    parser.add_argument("--latency", type=int, default=20, help="symbols, tx to rx, for --train")
    parser.add_argument("--seed", type=int, default=1, help="noise seed for --train")
    parser.add_argument("--order", type=int, default=2, choices=[0, 1, 2],
                        help="prbs_order for --train (2: PRBS-31)")
    parser.add_argument("--out", default=None, help="codes JSON for --train")
    parser.add_argument("--only", action="append", default=None, help="run only this case (repeatable)")
    parser.add_argument("--rtl", action="append", default=None, help="RTL folder (default rtl/)")
    parser.add_argument("--run-case", default=None, help=argparse.SUPPRESS)
    args = parser.parse_args()
    try:
        if args.run_case:
            run_case(args.run_case)
            return 0
        if args.train:
            if not args.out:
                raise BenchError("--train needs --out")
            return train(args)
        bench(args)
        return 0
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
