#!/usr/bin/env python3
"""Reset bench: every output of initap_byte at 0 or 1 after reset with both clocks running (Icarus)."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "initap_byte"
HALF_PS = 333           # clk_half 1.5 GHz; clk_word 750 MHz rises with every second clk_half edge
RESET_WORDS = 8
AFTER_WORDS = 8
TIMEOUT_S = 300
PORT = re.compile(r"^\s*(input|output)\s+logic\s*((?:\[[^\]]+\]\s*)*)(\w+)\s*,?\s*$")


class BenchError(Exception):
    pass


def ports(source):
    """Direction, packed range and name of each ANSI port of the top module."""
    text = source.read_text()
    match = re.search(rf"module\s+{TOP}\b.*?\)\s*\((.*?)\);", text, re.DOTALL)
    if not match:
        raise BenchError(f"no port list of {TOP} in {source}")
    found = []
    for line in match.group(1).splitlines():
        line = line.split("//")[0]
        if not line.strip() or line.strip().startswith("/*"):
            continue
        port = PORT.match(line)
        if not port:
            raise BenchError(f"cannot read the port line '{line.strip()}' of {TOP}")
        found.append((port.group(1), port.group(2).strip(), port.group(3)))
    if not any(direction == "output" for direction, _, _ in found):
        raise BenchError(f"{TOP} has no outputs")
    return found


def width(packed):
    """Bits of a packed range such as [7:0][3:0][4:0]."""
    bits = 1
    for high, low in re.findall(r"\[([^:\]]+):([^\]]+)\]", packed):
        if not (high.strip().isdigit() and low.strip().isdigit()):
            raise BenchError(f"the range {packed} is not in plain numbers")
        bits *= abs(int(high) - int(low)) + 1
    return bits


def testbench(port_list):
    clocks = {"clk_word", "clk_half", "rst_n"}
    lines = ["`timescale 1ps/1ps", "module tb_reset;"]
    for direction, packed, name in port_list:
        lines.append(f"    logic {packed} {name};".replace("  ", " "))
    lines.append(f"    {TOP} dut (.*);")
    outputs = [(name, width(packed)) for direction, packed, name in port_list if direction == "output"]
    for name, bits in outputs:
        lines.append(f"    wire [{bits - 1}:0] flat_{name} = {name};")
    inputs = [name for direction, _, name in port_list if direction == "input" and name not in clocks]
    lines += [
        "    integer tick = 0;",
        "    integer unknown;",
        "    integer total;",
        "    initial begin",
        "        clk_half = 1'b0;",
        "        clk_word = 1'b0;",
        "    end",
        f"    always #{HALF_PS} begin",
        "        tick = tick + 1;",
        "        clk_half = ~clk_half;",
        "        if (tick % 4 == 1) clk_word = 1'b1;",
        "        if (tick % 4 == 3) clk_word = 1'b0;",
        "    end",
        "    task automatic count_unknown(input string when);",
        "        total = 0;",
    ]
    for name, bits in outputs:
        lines += [
            "        unknown = 0;",
            f"        for (int k = 0; k < {bits}; k++) if ($isunknown(flat_{name}[k])) unknown++;",
            f"        if (unknown != 0) $display(\"unknown %s {name} %0d\", when, unknown);",
            "        total = total + unknown;",
        ]
    lines += [
        "        $display(\"total %s %0d\", when, total);",
        "    endtask",
        "    initial begin",
        "        rst_n = 1'b0;",
    ]
    lines += [f"        {name} = '0;" for name in inputs]
    lines += [
        f"        repeat ({RESET_WORDS}) @(posedge clk_word);",
        "        count_unknown(\"reset\");",
        "        @(negedge clk_half);",
        "        #100 rst_n = 1'b1;",
        f"        repeat ({AFTER_WORDS}) @(posedge clk_word);",
        "        @(negedge clk_word);",
        "        count_unknown(\"released\");",
        "        $finish;",
        "    end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH; the reset bench needs Icarus Verilog (iverilog, vvp)")
    return path


def run(folder, rtl=RTL):
    sources = sorted(rtl.glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog sources in {rtl}")
    iverilog, vvp = tool("iverilog"), tool("vvp")
    bench = folder / "tb_reset.sv"
    bench.write_text(testbench(ports(rtl / f"{TOP}.sv")))
    image = folder / "reset.vvp"
    compiled = subprocess.run([iverilog, "-g2012", "-s", "tb_reset", "-o", str(image), str(bench)]
                              + [str(path) for path in sources],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed (exit {compiled.returncode}):\n{compiled.stderr.strip()}")
    simulated = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                               timeout=TIMEOUT_S, cwd=folder)
    (folder / "simulate.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp failed (exit {simulated.returncode}):\n{simulated.stderr.strip()}")
    totals = dict(re.findall(r"^total (\w+) (\d+)$", simulated.stdout, re.MULTILINE))
    if set(totals) != {"reset", "released"}:
        raise BenchError(f"cannot read the testbench's counts from its output:\n{simulated.stdout.strip()}")
    for line in simulated.stdout.splitlines():
        if line.startswith("unknown "):
            print(f"reset: {line}", file=sys.stderr)
    if int(totals["reset"]):
        print(f"reset: {totals['reset']} output bits unknown while rst_n was low", file=sys.stderr)
    return int(totals["released"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="reset bench (Icarus, no corners)")
    parser.add_argument("--dir", default=None, help="run folder (default: a new folder under runs/reset)")
    parser.add_argument("--rtl", default=str(RTL), help="sources to test (default rtl/; a fault copy elsewhere)")
    args, _ = parser.parse_known_args(argv)
    if args.dir or os.environ.get("SIGNOFF_DIR"):
        folder = Path(args.dir or os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
    else:
        (ROOT / "runs" / "reset").mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix="run_", dir=ROOT / "runs" / "reset"))
    rtl = Path(args.rtl)
    if folder.resolve() == rtl.resolve() or rtl.resolve() in folder.resolve().parents:
        print(f"reset: the run folder must not be inside {rtl}", file=sys.stderr)
        return 2
    try:
        unknown = run(folder, rtl)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
