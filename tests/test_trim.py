import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "bench" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim = load()

# a line of 0.1 ps/mV whose flip point (0.2 ps) it reaches at +2 mV off each intended threshold,
# the held points as a check run holds them
AIMS = {"h": 75.0, "m": 0.0, "l": -70.0}
GAIN = 0.1
FLIP = 0.2


def check_run(errors):
    run = {}
    for line in trim.LINES:
        pad = np.array(sorted(AIMS[t] + d for t in "hml" for d in trim.CHECK_MV))
        run[line] = {"mv": pad.tolist(), "ps": (FLIP + GAIN * (pad - AIMS[line[0]] - errors[line])).tolist()}
    return run


ERRORS = {"he": 2.0, "me": -3.5, "le": 1.0, "ho": -0.5, "mo": 0.25, "lo": 6.0}
FLIPS = {line: FLIP for line in trim.LINES}


def test_known_residuals():
    found = trim.found_thresholds(check_run(ERRORS), FLIPS, AIMS)
    each, worst = trim.residuals(found, AIMS)
    for line, error in ERRORS.items():
        assert each[line] == pytest.approx(error, abs=1e-9)
    assert worst == pytest.approx(6.0)


def test_sign_and_scale_are_caught():
    # a residual that reads twice the truth, or the intended threshold less the found one, fails here
    found = trim.found_thresholds(check_run(ERRORS), FLIPS, AIMS)
    each, _ = trim.residuals(found, AIMS)
    assert each["me"] == pytest.approx(-3.5) and each["me"] != pytest.approx(-7.0)
    assert each["lo"] > 0


def test_threshold_past_the_held_points():
    errors = dict(ERRORS, le=-12.0)
    found = trim.found_thresholds(check_run(errors), FLIPS, AIMS)
    assert trim.residuals(found, AIMS)[0]["le"] == pytest.approx(-12.0)


def test_missing_or_garbled_input_fails():
    run = check_run(ERRORS)
    del run["mo"]
    with pytest.raises(trim.TrimError):
        trim.found_thresholds(run, FLIPS, AIMS)
    run = check_run(ERRORS)
    run["he"]["ps"][4] = float("nan")
    with pytest.raises(trim.TrimError):
        trim.found_thresholds(run, FLIPS, AIMS)
    run = check_run(ERRORS)
    run["le"]["ps"] = run["le"]["ps"][::-1]
    with pytest.raises(trim.TrimError):
        trim.found_thresholds(run, FLIPS, AIMS)
    with pytest.raises(trim.TrimError):
        trim.residuals({line: 0.0 for line in trim.LINES if line != "ho"}, AIMS)


def test_offset_walk_keeps_the_nearer_code():
    # thresholds fall 5 mV a code from +12 mV at code 16: codes 18 (+2) and 19 (-3) straddle Vref;
    # with noise wide enough to grade the counts the walk keeps 18, with none it keeps the later 19
    thresholds = [12.0 - 5.0 * (code - 16) for code in range(32)]
    assert trim.offset_walk(thresholds, 3.0) == (18, False)
    assert trim.offset_walk(thresholds, 0.05) == (19, False)
    assert trim.offset_walk([100.0] * 32, 0.5) == (31, True)


def test_middle_of_rounds_ties_to_even():
    assert trim.middle_of(40, 50) == 45
    assert trim.middle_of(40, 51) == 46
    assert trim.middle_of(41, 50) == 46
    assert trim.middle_of(42, 49) == 46


def test_nearest_code_bridges_from_the_check():
    # a check run 7 mV high at coarse 40; each coarse code moves the threshold 4 mV (0.4 ps at 0.1 ps/mV)
    tables = {"trim_table_ps": [0.5 * (k - 16) for k in range(32)], "coarse_table_ps": [0.4 * (k - 32) for k in range(64)]}
    pad = np.array([60.0, 75.0, 90.0])
    check = {"mv": pad.tolist(), "ps": (FLIP + GAIN * (pad - 82.0)).tolist()}
    code, error = trim.nearest_code(check, FLIP, tables, 16, 40, 75.0)
    assert code == 38 and error == pytest.approx(-1.0)


def test_place_counts_levels_out_of_range():
    # a line 4 mV a code from -130 mV at code 0: the levels at -40 and +30 take codes 22 and 40
    thresholds = [-130.0 + 4.0 * code for code in range(64)]
    assert trim.place(thresholds, -40.0, 30.0) == (middle := trim.middle_of(22, 40), 0) and middle == 31
    # a level beyond code 63's threshold by more than a step is a code out of range; one within a step is not
    assert trim.place(thresholds, 61.0, 130.0) == (trim.middle_of(48, 63), 1)
    assert trim.place(thresholds, 61.0, 124.0)[1] == 0
    assert trim.place(thresholds, -150.0, 130.0)[1] == 2
    with pytest.raises(trim.TrimError):
        trim.place(thresholds[:-1], -40.0, 30.0)


def test_reach_margins_take_sigma_outward():
    low, high = trim.reach_margins(-60.0, 190.0, 40.0, 110.0, 16.0)
    assert low == pytest.approx(40.0 - 64.0 + 60.0)
    assert high == pytest.approx(190.0 - 110.0 - 64.0)
    assert trim.reach_margins(-60.0, 190.0, 40.0, 110.0, 25.0)[1] < 0
    for bad in ((190.0, -60.0, 40.0, 110.0, 16.0), (-60.0, 190.0, 110.0, 40.0, 16.0),
                (-60.0, 190.0, 40.0, 110.0, -1.0), (-60.0, float("nan"), 40.0, 110.0, 16.0)):
        with pytest.raises(trim.TrimError):
            trim.reach_margins(*bad)


CELLS = """.subckt rx_tline in out t_0 t_1 t_2 t_3 t_4 c_1 c_2 c_3 c_4 c_5 w2_0 s1h
+ w3_0 vdd vss
+ params: lift=0
.ends
.subckt rx_tbuf in out c_0 c_1 c_2 c_3 c_4 c_5 t_1 t_2 t_3 t_4 w1_0 vdd vss
+ params: lift=0
.ends
"""


def test_cells_are_wired_from_their_ports():
    # each cell takes its own code and the upper bits of the pair's other one
    line = trim.cell_line(CELLS, "line", "lhe", "tn", "nhe", 17, 34, 15)
    assert line == "Xlhe tn nhe vdd 0 0 0 vdd vdd 0 0 0 vdd 0 0 0 vdd 0 rx_tline lift=15"
    buf = trim.cell_line(CELLS, "buf", "bme", "tp", "pme", 32, 18)
    assert buf == "Xbme tp pme 0 0 0 0 0 vdd vdd 0 0 vdd 0 vdd 0 rx_tbuf"
    with pytest.raises(trim.TrimError):
        trim.subckt_ports(CELLS, "rx_pd")
