#!/usr/bin/env python3
"""Flow bench: the byte's logic through the kit's stock OpenROAD flow (ORFS under $FLOW_HOME) on ASAP7.

Synthesis at the slow corner, placement, clock tree, repair at both corners and routing with the
settings of bench/flow.mk and the constraints of bench/flow.sdc; then bench/flow_timing.tcl times the
routed result with OpenRCX parasitics at the slow and fast corners, one report_checks a corner and a
side. Prints setup_slack_ns and hold_slack_ns (worst of both corners, and each corner's),
route_violations (the detailed router's last count, no fewer than its report lists), core_period_ns
and fast_period_ns (clk_word's and clk_half's period as timed), derate_pct (the smallest early or late
derate on cells and nets as timed), registers and cells after synthesis, and the run's wall and CPU
minutes. A missing tool, file or report line, a failed step or a time-out ends it non-zero.

    python3 bench/flow.py [--top initap_byte] [--rtl rtl ...] [--dir /tmp/flow-NAME] [--cores 3] [--minutes 170]
    python3 bench/flow.py --top initap_flowdev --rtl rtl --rtl tests/cases/flow   (the development top)
    python3 bench/flow.py --image doc/plots/flow_layout_dev.png --dir /tmp/flow-NAME   (picture of a routed run)
"""

import argparse
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
CONFIG = BENCH / "flow.mk"
SDC = BENCH / "flow.sdc"
TIMING = BENCH / "flow_timing.tcl"
IMAGE = BENCH / "flow_image.tcl"
PLATFORM = "asap7"
VARIANT = "base"
CORES = 3                    # the machine is shared with ngspice runs
TIMEOUT_MIN = 170            # the byte takes about two hours on three threads
TIMING_TIMEOUT_S = 900
WORD_CLOCK = "clk_word"
HALF_CLOCK = "clk_half"
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)", re.MULTILINE)
VIOLATIONS = re.compile(r"Number of violations = (\d+)")
DERATE = re.compile(r"^set_timing_derate\s+(.*?)\s+(-?\d+(?:\.\d+)?)\s*$", re.MULTILINE)
REGISTER_CELL = re.compile(r"^(ASYNC_DFF|DFF|SDF|DHL|DLL)")


class FlowError(RuntimeError):
    """The flow or its timing could not run or could not be read."""


CHILDREN = set()


def stop(signum, frame):
    """Signal from outside (a time-out of the caller): end the flow's process groups, then this bench."""
    for pid in list(CHILDREN):
        try:
            os.killpg(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    print(f"flow: stopped by signal {signum}", file=sys.stderr)
    sys.exit(1)


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH; the flow bench needs make, yosys and openroad")
    return path


def flow_home(platform):
    home = os.environ.get("FLOW_HOME", "")
    if not home:
        raise FlowError("FLOW_HOME is not set; it must name the OpenROAD flow scripts' flow folder")
    home = Path(home)
    if not (home / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME={home} has no Makefile of the OpenROAD flow scripts")
    if platform != PLATFORM:
        raise FlowError(f"unknown platform '{platform}': this bench's settings are for {PLATFORM} only")
    if not (home / "platforms" / platform / "config.mk").is_file():
        raise FlowError(f"FLOW_HOME={home} has no platform {platform}")
    return home


def environment(cores):
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = str(cores)
    env["TMPDIR"] = "/tmp"                   # yosys-abc hangs under a long TMPDIR with a dumb terminal
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"
    return env


class Run:
    """One run folder: the flow's WORK_HOME and the timing session's outputs."""

    def __init__(self, folder, top, sources, cores, home):
        self.folder = folder
        self.top = top
        self.sources = sources
        self.cores = cores
        self.home = home
        self.env = environment(cores)
        self.work = folder / "orfs"
        self.timing = folder / "timing"
        self.deadline = None

    def make_args(self, *targets):
        return ["make", "-C", str(self.home), "--no-print-directory",
                f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={self.work}", f"FLOW_VARIANT={VARIANT}",
                f"NUM_CORES={self.cores}", f"FLOW_TOP={self.top}",
                f"FLOW_SOURCES={' '.join(str(path) for path in self.sources)}",
                f"FLOW_SDC={SDC}", f"FLOW_BENCH={BENCH}", *targets]

    def remaining(self):
        left = self.deadline - time.monotonic()
        if left <= 0:
            raise FlowError("the flow ran past its time-out")
        return left

    def call(self, args, log, timeout, env=None):
        """Run a command in its own process group, its output to LOG; kill the group on a time-out."""
        with open(log, "w") as stream:
            process = subprocess.Popen(args, stdout=stream, stderr=subprocess.STDOUT, env=env or self.env,
                                       cwd=self.folder, start_new_session=True)
            CHILDREN.add(process.pid)
            try:
                return process.wait(timeout=timeout)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
                raise FlowError(f"{Path(args[0]).name} timed out after {timeout / 60:.1f} minutes; see {log}") \
                    from None
            finally:
                CHILDREN.discard(process.pid)

    def variable(self, name):
        done = subprocess.run(self.make_args(f"print-{name}"), capture_output=True, text=True,
                              env=self.env, timeout=120)
        match = re.search(rf"^{name}: (.*)$", done.stdout, re.MULTILINE)
        if done.returncode != 0 or not match or not match.group(1).strip():
            raise FlowError(f"the flow does not give {name} (exit {done.returncode}): {done.stderr.strip()[-400:]}")
        return match.group(1).strip()

    def dirs(self, kind):
        return self.work / kind / PLATFORM / self.top / VARIANT

    def flow(self):
        log = self.folder / "flow.log"
        code = self.call(self.make_args("route"), log, self.remaining())
        if code != 0:
            tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
            raise FlowError(f"the stock flow failed (exit {code}); see {log}:\n{tail}")
        routed = self.dirs("results") / "5_route.odb"
        if not routed.is_file():
            raise FlowError(f"the flow ended without {routed}")
        return routed

    def time_routed(self, routed):
        self.timing.mkdir(parents=True, exist_ok=True)
        env = dict(self.env)
        env.update({
            "FLOW_ODB": str(routed), "FLOW_SDC": str(SDC), "FLOW_OUT": str(self.timing),
            "FLOW_SLOW_LIBS": self.variable("SLOW_LIB_FILES"), "FLOW_FAST_LIBS": self.variable("FAST_LIB_FILES"),
            "FLOW_SET_RC": self.variable("SET_RC_TCL"), "FLOW_RCX_RULES": self.variable("RCX_RULES"),
        })
        log = self.folder / "timing.log"
        code = self.call([tool("openroad"), "-no_init", "-threads", str(self.cores), "-exit", str(TIMING)],
                         log, min(TIMING_TIMEOUT_S, self.remaining()), env)
        text = log.read_text(errors="replace")
        if code != 0 or "figure time_unit_s" not in text:
            tail = "\n".join(text.splitlines()[-15:])
            raise FlowError(f"the routed timing failed (exit {code}); see {log}:\n{tail}")
        return text


def worst_slack(report, unit_ns):
    """The smallest slack of a report_checks report, in ns; a report with no path cannot be read."""
    text = report.read_text(errors="replace")
    slacks = [float(value) for value, _ in SLACK.findall(text)]
    if not slacks:
        raise FlowError(f"no slack in {report} ({text.strip()[:200] or 'empty'})")
    return min(slacks) * unit_ns


def derate_pct(sdc):
    """The smallest early or late derate on cell and net delays in the SDC that the timer wrote, in %."""
    text = sdc.read_text(errors="replace")
    found = {}
    for options, value in DERATE.findall(text):
        words = options.split()
        side = "early" if "-early" in words else "late" if "-late" in words else None
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words] or ["cell_delay", "net_delay"]
        paths = [path for path in ("data", "clock") if f"-{path}" in words] or ["data", "clock"]
        if side is None or "-cell_check" in words:
            continue
        for kind in kinds:
            for path in paths:
                margin = (1 - float(value)) if side == "early" else (float(value) - 1)
                key = (side, kind, path)
                found[key] = min(found.get(key, margin), margin)
    if "create_clock" not in text:
        raise FlowError(f"{sdc} is not the timer's constraints: it creates no clock")
    needed = [(side, kind, path) for side in ("early", "late") for kind in ("cell_delay", "net_delay")
              for path in ("data", "clock")]
    # a side, kind or path with no derate is timed at 0 %
    return 100 * min(found.get(key, 0.0) for key in needed)


def synthesis_counts(run):
    """Cells and registers of the synthesised netlist, from Yosys's statistics."""
    stat = run.dirs("reports") / "synth_stat.txt"
    if not stat.is_file():
        raise FlowError(f"no synthesis statistics at {stat}")
    text = stat.read_text(errors="replace")
    total = re.findall(r"^\s*(\d+)\s+[\d.E+-]*\s*cells\s*$", text, re.MULTILINE) \
        or re.findall(r"Number of cells:\s+(\d+)", text)
    if not total:
        raise FlowError(f"no cell count in {stat}")
    registers = 0
    listed = 0
    for count, name in re.findall(r"^\s*(\d+)\s+(?:[\d.E+-]+\s+)?(\w+_ASAP7_75t_\w+)\s*$", text, re.MULTILINE):
        listed += int(count)
        if REGISTER_CELL.match(name):
            registers += int(count)
    if listed == 0:
        raise FlowError(f"no cell types listed in {stat}")
    return int(total[-1]), registers


def route_violations(run):
    """The detailed router's last count of violations, and no fewer than its report lists."""
    log = run.dirs("logs") / "5_2_route.log"
    report = run.dirs("reports") / "5_route_drc.rpt"
    for path in (log, report):
        if not path.is_file():
            raise FlowError(f"no {path.name} of the detailed router at {path}")
    counts = VIOLATIONS.findall(log.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"the detailed router's log {log} gives no count of violations")
    listed = len(re.findall(r"^\s*violation type", report.read_text(errors="replace"), re.MULTILINE))
    return max(int(counts[-1]), listed)


def figures(run, text):
    unit = re.search(r"^figure time_unit_s (\S+)$", text, re.MULTILINE)
    unit_ns = float(unit.group(1)) * 1e9
    periods = dict(re.findall(r"^figure period (\S+) (\S+)$", text, re.MULTILINE))
    for clock in (WORD_CLOCK, HALF_CLOCK):
        if clock not in periods:
            raise FlowError(f"the timed constraints have no clock {clock}")
    slack = {}
    for kind, corner, path in re.findall(r"^figure report (setup|hold) (slow|fast) (\S+)$", text, re.MULTILINE):
        slack[(kind, corner)] = worst_slack(Path(path), unit_ns)
    if len(slack) != 4:
        raise FlowError(f"the timing session gave {len(slack)} of its 4 reports")
    cells, registers = synthesis_counts(run)
    result = {}
    for kind in ("setup", "hold"):
        for corner in ("slow", "fast"):
            result[f"{kind}_slack_{corner}_ns"] = round(slack[(kind, corner)], 4)
        result[f"{kind}_slack_ns"] = round(min(slack[(kind, "slow")], slack[(kind, "fast")]), 4)
    result["route_violations"] = route_violations(run)
    result["core_period_ns"] = float(f"{float(periods[WORD_CLOCK]):.7g}")
    result["fast_period_ns"] = float(f"{float(periods[HALF_CLOCK]):.7g}")
    result["derate_pct"] = round(derate_pct(run.timing / "timed.sdc"), 4)
    result["registers"] = registers
    result["cells"] = cells
    return result


def image(run, png):
    routed = run.dirs("results") / "5_route.odb"
    if not routed.is_file():
        raise FlowError(f"no routed result in {routed}; run the flow into that folder first")
    full = run.folder / "layout_full.png"
    env = dict(run.env)
    env.update({"FLOW_ODB": str(routed), "FLOW_PNG": str(full), "QT_QPA_PLATFORM": "offscreen"})
    log = run.folder / "image.log"
    if full.exists():
        full.unlink()
    code = run.call([tool("openroad"), "-no_init", "-exit", str(IMAGE)], log, 600, env)
    if code != 0 or not full.is_file():
        raise FlowError(f"the picture was not written (exit {code}); see {log}")
    from PIL import Image
    # 32 colours keep the page's picture small
    Image.open(full).convert("RGB").quantize(colors=32).save(png, optimize=True)
    print(f"# routed layout picture: {png} ({Path(png).stat().st_size // 1024} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="flow bench: the stock OpenROAD flow on ASAP7 (no corners)")
    parser.add_argument("--top", default="initap_byte")
    parser.add_argument("--rtl", action="append", default=None,
                        help="folder of SystemVerilog sources (repeatable; default rtl/)")
    parser.add_argument("--dir", default=None, help="run folder (default $SIGNOFF_DIR, else /tmp/flow-TOP-PID)")
    parser.add_argument("--cores", type=int, default=CORES)
    parser.add_argument("--platform", default=PLATFORM)
    parser.add_argument("--minutes", type=float, default=TIMEOUT_MIN, help="time-out of the whole run")
    parser.add_argument("--image", default=None, help="write a PNG of the routed run in --dir and stop")
    args, _ = parser.parse_known_args(argv)
    for signum in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP):
        signal.signal(signum, stop)
    try:
        if not 1 <= args.cores <= CORES:
            raise FlowError(f"--cores must be 1 to {CORES}: the machine is shared")
        home = flow_home(args.platform)
        for name in ("make", "yosys", "openroad"):
            tool(name)
        folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or f"/tmp/flow-{args.top}-{os.getpid()}")
        folder = folder.resolve()
        rtl = [Path(where).resolve() for where in (args.rtl or [ROOT / "rtl"])]
        sources = [path for where in rtl for path in sorted(where.glob("*.sv"))]
        if args.image:
            run = Run(folder, args.top, sources, args.cores, home)
            image(run, args.image)
            return 0
        if not any(path.stem == args.top for path in sources):
            raise FlowError(f"no {args.top}.sv in {' '.join(str(where) for where in rtl)}")
        for path in (CONFIG, SDC, TIMING):
            if not path.is_file():
                raise FlowError(f"missing {path}")
        folder.mkdir(parents=True, exist_ok=True)
        if (folder / "orfs").exists():
            shutil.rmtree(folder / "orfs")
        run = Run(folder, args.top, sources, args.cores, home)
        started = time.monotonic()
        run.deadline = started + args.minutes * 60
        routed = run.flow()
        text = run.time_routed(routed)
        result = figures(run, text)
        wall = (time.monotonic() - started) / 60
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        result["wall_minutes"] = round(wall, 2)
        result["cpu_minutes"] = round((used.ru_utime + used.ru_stime) / 60, 2)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"# {args.top} from {' '.join(str(where) for where in rtl)}, run folder {folder}")
    for key, value in result.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
