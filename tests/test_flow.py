import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import flow  # noqa: E402

REPORT = """Startpoint: a (rising edge-triggered flip-flop clocked by clk_word)
Endpoint: b (rising edge-triggered flip-flop clocked by clk_half)
Path Group: clk_half
Path Type: max
                                       12.5000   slack (MET)

Startpoint: c (input port clocked by clk_half)
                                      -31.2500   slack (VIOLATED)
"""

SDC_BOTH = """create_clock -name clk_word -period 1333.3330 [get_ports {clk_word}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

STAT = """
    11815  1.5E+03 cells
      424   37.092   AND2x2_ASAP7_75t_R
     1307  495.458   DFFASRHQNx1_ASAP7_75t_R
       12    2.000   DHLx1_ASAP7_75t_R
      835   60.871   BUFx2_ASAP7_75t_R
"""


def test_worst_slack_is_the_smallest_in_ns(tmp_path):
    report = tmp_path / "setup_slow.rpt"
    report.write_text(REPORT)
    assert flow.worst_slack(report, 1e-3) == pytest.approx(-0.03125)


def test_a_report_without_paths_cannot_be_read(tmp_path):
    report = tmp_path / "hold_fast.rpt"
    report.write_text("No paths found.\n")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(report, 1e-3)


def test_derate_early_and_late_on_cells_and_nets(tmp_path):
    sdc = tmp_path / "timed.sdc"
    sdc.write_text(SDC_BOTH)
    assert flow.derate_pct(sdc) == pytest.approx(5.0)


@pytest.mark.parametrize("lines", [
    "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n",
    "set_timing_derate -early -clock 0.9500\nset_timing_derate -late 1.0500\n",
    "set_timing_derate -late 1.0500\n",
])
def test_a_missing_derate_counts_as_none(tmp_path, lines):
    sdc = tmp_path / "timed.sdc"
    sdc.write_text("create_clock -name clk_word -period 1333.3330 [get_ports {clk_word}]\n" + lines)
    assert flow.derate_pct(sdc) == pytest.approx(0.0)


def test_the_smaller_side_sets_the_derate(tmp_path):
    sdc = tmp_path / "timed.sdc"
    sdc.write_text(SDC_BOTH.replace("1.0500", "1.0300"))
    assert flow.derate_pct(sdc) == pytest.approx(3.0)


def test_cells_and_registers_after_synthesis(tmp_path):
    run = flow.Run(tmp_path, "initap_byte", [], 1, tmp_path)
    stat = run.dirs("reports") / "synth_stat.txt"
    stat.parent.mkdir(parents=True)
    stat.write_text(STAT)
    assert flow.synthesis_counts(run) == (11815, 1319)


def test_route_violations_take_the_last_count(tmp_path):
    run = flow.Run(tmp_path, "initap_byte", [], 1, tmp_path)
    for kind in ("logs", "reports"):
        run.dirs(kind).mkdir(parents=True)
    (run.dirs("logs") / "5_2_route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 204.\n[INFO DRT-0199]   Number of violations = 3.\n")
    (run.dirs("reports") / "5_route_drc.rpt").write_text("")
    assert flow.route_violations(run) == 3


def test_bad_input_is_refused(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--dir", "/tmp/flow-test-none"]) == 1
    assert "FLOW_HOME is not set" in capsys.readouterr().err
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert flow.main(["--platform", "sky130hd", "--dir", "/tmp/flow-test-none"]) == 1
    assert "unknown platform" in capsys.readouterr().err
