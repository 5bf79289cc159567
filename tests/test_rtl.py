import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from initap import prbs

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = sorted(RTL.glob("*.sv"))
MODULES = [path.stem for path in SOURCES]
PRBS_WORDS = 48
PRBS_SEED = 0x5A0F3C96      # the generators' load value


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, cwd=None, timeout=900):
    return subprocess.run([str(part) for part in command], capture_output=True, text=True, cwd=cwd, timeout=timeout)


def test_sources_present():
    assert {"initap_pin", "initap_engine", "initap_byte"} <= set(MODULES)
    for path in SOURCES:
        declared = re.findall(r"^\s*module\s+(\w+)", path.read_text(), re.MULTILINE)
        assert declared == [path.stem], f"{path.name} must hold the one module {path.stem}"


@pytest.mark.parametrize("module", MODULES)
def test_lint(module):
    result = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", module] + SOURCES)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    assert "%Warning" not in text and "%Error" not in text, text


LATCHES = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_*"


def yosys(tmp_path, name, script):
    result = run([tool("yosys"), "-q", "-l", tmp_path / f"{name}.log", "-p", script], cwd=tmp_path)
    log = (tmp_path / f"{name}.log").read_text() if (tmp_path / f"{name}.log").exists() else ""
    assert result.returncode == 0, result.stdout + result.stderr + log[-4000:]
    assert not re.search(r"^ERROR", log, re.MULTILINE)
    return log


def test_byte_elaborates_without_latches(tmp_path):
    # every process of the whole byte turned into logic; the full byte's synthesis is the flow's
    sources = " ".join(str(path) for path in SOURCES)
    yosys(tmp_path, "byte", f"read_slang {sources} --top initap_byte; hierarchy -top initap_byte; proc; "
                            f"check -assert; select -assert-none {LATCHES}")


@pytest.mark.parametrize("top", ["initap_pin", "initap_engine", "initap_regs"])
def test_synthesis_has_no_latches(tmp_path, top):
    sources = " ".join(str(path) for path in SOURCES)
    log = yosys(tmp_path, top, f"read_slang {sources} --top {top}; synth -top {top}; check -assert; "
                               f"select -assert-none {LATCHES}; stat")
    assert "$_DFF" in log, "the netlist holds no flops"


PRBS_BENCH = """
`timescale 1ps/1ps
module tb_prbs;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic load = 1'b0;
    logic [31:0] bits7, bits15, bits31;
    initap_prbs_gen gen7 (.clk(clk), .rst_n(rst_n), .load(load), .order(2'd0), .bits(bits7));
    initap_prbs_gen gen15 (.clk(clk), .rst_n(rst_n), .load(load), .order(2'd1), .bits(bits15));
    initap_prbs_gen gen31 (.clk(clk), .rst_n(rst_n), .load(load), .order(2'd2), .bits(bits31));
    always #500 clk = ~clk;
    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        repeat (WORDS) begin
            $display("word %h %h %h", bits7, bits15, bits31);
            @(negedge clk);
        end
        $finish;
    end
endmodule
"""


def icarus(tmp_path, top, text, sources):
    """Compile the bench TEXT (module TOP) with SOURCES in Icarus, run it and return its output."""
    bench = tmp_path / f"{top}.sv"
    bench.write_text(text)
    image = tmp_path / f"{top}.vvp"
    compiled = run([tool("iverilog"), "-g2012", "-s", top, "-o", image, bench] + list(sources))
    assert compiled.returncode == 0, compiled.stderr
    simulated = run([tool("vvp"), "-n", image], cwd=tmp_path)
    assert simulated.returncode == 0, simulated.stderr
    return simulated


def test_prbs_generators_match_polynomials(tmp_path):
    simulated = icarus(tmp_path, "tb_prbs", PRBS_BENCH.replace("WORDS", str(PRBS_WORDS)), [RTL / "initap_prbs_gen.sv"])
    words = re.findall(r"^word ([0-9a-f]{8}) ([0-9a-f]{8}) ([0-9a-f]{8})$", simulated.stdout, re.MULTILINE)
    assert len(words) == PRBS_WORDS, simulated.stdout
    for column, order in enumerate((7, 15, 31)):
        got = np.array([(int(word[column], 16) >> k) & 1 for word in words for k in range(32)], dtype=np.uint8)
        want = prbs.prbs(order, 32 * PRBS_WORDS, seed=PRBS_SEED)
        assert np.array_equal(got, want), f"PRBS-{order} differs from bit {int(np.argmax(got != want))}"


DFE_BENCH = """
`timescale 1ps/1ps
module tb_dfe;
    logic clk_word = 1'b0;
    logic clk_half = 1'b0;
    logic rst_n = 1'b0;
    logic [7:0][7:0] tx_msb, tx_lsb, rx_h, rx_m, rx_l, rx_mon;
    logic [7:0] tx_hiz, mon_en;
    logic [7:0][3:0][4:0] trim_even, trim_odd;
    logic [7:0][3:0][5:0] coarse_even, coarse_odd;
    logic [7:0][4:0] tap1, tap2;
    logic [7:0][2:0] tap3, tap4;
    logic [7:0][31:0] data_word, rx_word;
    logic [7:0] reg_addr = '0;
    logic [31:0] reg_wdata = '0;
    logic reg_write = 1'b0;
    logic [31:0] reg_rdata;
    logic [31:0] value;
    initap_byte dut (.*);
    always begin
        #333 clk_half = 1'b1;
        clk_word = !clk_word;
        #333 clk_half = 1'b0;
    end
    task automatic write(input logic [7:0] address, input logic [31:0] data);
        @(negedge clk_word);
        reg_addr = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge clk_word);
        reg_write = 1'b0;
    endtask
    task automatic read(input logic [7:0] address, input string label);
        @(negedge clk_word);
        reg_addr = address;
        @(negedge clk_word);
        $display("%s %h", label, reg_rdata);
    endtask
    task automatic show(input string label);
        $write("%s taps", label);
        for (int p = 0; p < 8; p++) $write(" %0d/%0d", tap3[p], tap4[p]);
        $write(" trims");
        for (int k = 0; k < 4; k++) $write(" %0d/%0d", trim_even[2][k], trim_odd[2][k]);
        $display("");
    endtask
    initial begin
        {rx_h, rx_m, rx_l, rx_mon, data_word} = '0;
        repeat (4) @(posedge clk_word);
        @(negedge clk_word) rst_n = 1'b1;
        repeat (4) @(posedge clk_word);
        show("reset");
        read(8'h02, "version");
        read(8'h03, "dfe");
        write(8'h03, 32'h0305_0001);
        @(negedge clk_word);
        show("on");
        read(8'h03, "dfe");
        read(8'h34, "taps2");
        write(8'h00, 32'h0000_0004);
        repeat (2) @(negedge clk_word);
        show("offset");
        repeat (40) @(negedge clk_word);
        show("calibrated");
        read(8'h12, "status2");
        write(8'h03, 32'h0305_0000);
        @(negedge clk_word);
        show("off");
        $finish;
    end
endmodule
"""


def test_taps_3_and_4_mode_and_offset_calibration(tmp_path):
    simulated = icarus(tmp_path, "tb_dfe", DFE_BENCH, SOURCES)
    lines = {line.split()[0]: line.split()[1:] for line in simulated.stdout.splitlines() if line.strip()}
    assert set(lines) >= {"reset", "version", "dfe", "on", "taps2", "offset", "calibrated", "status2", "off"}, \
        simulated.stdout
    def taps(label):
        return lines[label][1:9]
    def trims(label):
        return [tuple(int(code) for code in pair.split("/")) for pair in lines[label][10:14]]
    # two-tap mode at reset, then w3 = 5 and w4 = 3 from the dfe register at every pin, a word after the write
    assert taps("reset") == ["0/0"] * 8
    assert lines["version"] == ["00010100"]
    assert lines["dfe"] == ["03050001"]
    assert taps("on") == ["5/3"] * 8
    assert lines["taps2"] == ["03050000"]
    # pin 2 in offset calibration has taps 3 and 4 off; the others keep them
    assert taps("offset") == ["5/3"] * 2 + ["0/0"] + ["5/3"] * 5
    assert int(lines["status2"][0], 16) >> 8 & 15 == 1
    # with every decision 0 the m and monitor trims walk up; h and l stay at the middle
    h, m, l, monitor = trims("calibrated")
    assert h == l == (16, 16)
    assert m[0] == m[1] == monitor[0] == monitor[1] > 16
    assert trims("offset") == [(16, 16)] * 4
    assert taps("off") == ["0/0"] * 8


def reset_bench(*arguments):
    tool("iverilog")
    tool("vvp")
    return run([sys.executable, ROOT / "bench" / "reset.py", *arguments], cwd=ROOT)


def unknown_outputs(result):
    found = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and len(found) == 1, result.stdout + result.stderr
    return int(found[0])


def test_reset_bench_all_outputs_known(tmp_path):
    assert unknown_outputs(reset_bench("--dir", tmp_path)) == 0


def test_reset_bench_sees_a_flop_without_reset(tmp_path):
    fault = tmp_path / "rtl"
    shutil.copytree(RTL, fault)
    pin = fault / "initap_pin.sv"
    text = pin.read_text()
    line = "            tap1         <= '0;\n"
    assert line in text
    pin.write_text(text.replace(line, "", 1))
    assert unknown_outputs(reset_bench("--dir", tmp_path / "run", "--rtl", fault)) == 8 * 5


def test_reset_bench_fails_on_broken_source(tmp_path):
    fault = tmp_path / "rtl"
    shutil.copytree(RTL, fault)
    (fault / "initap_regs.sv").write_text("module initap_regs (\n")
    result = reset_bench("--dir", tmp_path / "run", "--rtl", fault)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
    assert "iverilog failed" in result.stderr
