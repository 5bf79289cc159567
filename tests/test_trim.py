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

# a line of 0.1 ps/mV whose flip point (0.2 ps) it reaches ERRORS mV off each intended threshold, the
# check run holding the pad at the three intended thresholds
AIMS = {"h": 75.0, "m": 0.0, "l": -70.0}
GAIN = 0.1
FLIP = 0.2


def check_run(errors, gain=GAIN):
    run = {}
    for line in trim.LINES:
        pad = np.array(trim.check_levels(AIMS))
        run[line] = {"mv": pad.tolist(), "ps": (FLIP + gain * (pad - AIMS[line[0]] - errors[line])).tolist()}
    return run


ERRORS = {"he": 2.0, "me": -3.5, "le": 1.0, "ho": -0.5, "mo": 0.25, "lo": 6.0}
FLIPS = {line: FLIP for line in trim.LINES}
GAINS = {line: GAIN for line in trim.LINES}


def test_check_levels_are_the_three_thresholds():
    assert trim.check_levels(AIMS) == [-70.0, 0.0, 75.0]


def test_known_residuals():
    found = trim.found_thresholds(check_run(ERRORS), FLIPS, AIMS, GAINS)
    each, worst = trim.residuals(found, AIMS)
    for line, error in ERRORS.items():
        assert each[line] == pytest.approx(error, abs=1e-9)
    assert worst == pytest.approx(6.0)


def test_sign_and_scale_are_caught():
    # a residual that reads twice the truth, or the intended threshold less the found one, fails here
    found = trim.found_thresholds(check_run(ERRORS), FLIPS, AIMS, GAINS)
    each, _ = trim.residuals(found, AIMS)
    assert each["me"] == pytest.approx(-3.5) and each["me"] != pytest.approx(-7.0)
    assert each["lo"] > 0
    # the first run's slope carries the point: a line twice as steep moves half as far
    found = trim.found_thresholds(check_run(ERRORS, 2 * GAIN), FLIPS, AIMS, {l: 2 * GAIN for l in trim.LINES})
    assert trim.residuals(found, AIMS)[0]["lo"] == pytest.approx(6.0)
    found = trim.found_thresholds(check_run(ERRORS, 2 * GAIN), FLIPS, AIMS, GAINS)
    assert trim.residuals(found, AIMS)[0]["lo"] == pytest.approx(12.0)


def test_threshold_far_from_the_check_point():
    errors = dict(ERRORS, le=-12.0)
    found = trim.found_thresholds(check_run(errors), FLIPS, AIMS, GAINS)
    assert trim.residuals(found, AIMS)[0]["le"] == pytest.approx(-12.0)


def test_transfer_gain_is_the_local_slope():
    # skew = 0.1 pad + 2e-4 pad^2 (ps): slope 0.1 + 4e-4 pad, 0.13 ps/mV at +75 mV and 0.072 at -70
    pad = np.array([-108.0, -32.0, 40.0, 110.0])
    transfer = {"mv": pad.tolist(), "ps": (0.1 * pad + 2e-4 * pad ** 2).tolist()}
    assert trim.transfer_gain(transfer, 75.0) == pytest.approx(0.13)
    assert trim.transfer_gain(transfer, -70.0) == pytest.approx(0.072)
    assert trim.transfer_gain({"mv": [0.0, 50.0], "ps": [1.0, 6.0]}, 20.0) == pytest.approx(0.1)
    with pytest.raises(trim.TrimError):
        trim.transfer_gain({"mv": [0.0, 50.0], "ps": [6.0, 1.0]}, 20.0)
    with pytest.raises(trim.TrimError):
        trim.transfer_gain({"mv": [0.0, 50.0], "ps": [1.0, float("nan")]}, 20.0)


def test_missing_or_garbled_input_fails():
    run = check_run(ERRORS)
    del run["mo"]
    with pytest.raises(trim.TrimError):
        trim.found_thresholds(run, FLIPS, AIMS, GAINS)
    run = check_run(ERRORS)
    run["he"]["ps"][2] = float("nan")
    with pytest.raises(trim.TrimError):
        trim.found_thresholds(run, FLIPS, AIMS, GAINS)
    run = check_run(ERRORS)
    run["le"]["mv"] = [v + 20.0 for v in run["le"]["mv"]]
    with pytest.raises(trim.TrimError):
        trim.found_thresholds(run, FLIPS, AIMS, GAINS)
    run = check_run(ERRORS)
    run["me"] = {"mv": run["me"]["mv"][:2], "ps": run["me"]["ps"][:2]}
    with pytest.raises(trim.TrimError):
        trim.found_thresholds(run, FLIPS, AIMS, GAINS)
    with pytest.raises(trim.TrimError):
        trim.found_thresholds(check_run(ERRORS), FLIPS, AIMS, dict(GAINS, ho=0.0))
    with pytest.raises(trim.TrimError):
        trim.found_thresholds(check_run(ERRORS), {l: FLIP for l in trim.LINES if l != "lo"}, AIMS, GAINS)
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
    # a check point 7 mV high at coarse 40; each coarse code moves the threshold 4 mV (0.4 ps at 0.1 ps/mV)
    tables = {"trim_table_ps": [0.5 * (k - 16) for k in range(32)], "coarse_table_ps": [0.4 * (k - 32) for k in range(64)]}
    check = trim.line_through(75.0, FLIP + GAIN * (75.0 - 82.0), GAIN)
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


def test_full_table_runs_straight_between_measured_codes():
    # delays 40, 44, 50, 53, 57 ps at codes 0, 8, 16, 24, 31: code 4 lies halfway from 40 to 44, code 28
    # four sevenths of the way from 53 to 57, and every entry is taken against code 16 (50 ps)
    table = trim.full_table((0, 8, 16, 24, 31), (40.0, 44.0, 50.0, 53.0, 57.0), 32, 16)
    assert len(table) == 32 and table[16] == 0.0
    assert table[0] == pytest.approx(-10.0)
    assert table[4] == pytest.approx(-8.0)
    assert table[20] == pytest.approx(1.5)
    assert table[28] == pytest.approx(3.0 + 4.0 * 4 / 7)
    assert table[31] == pytest.approx(7.0)


def test_full_table_refuses_bad_codes():
    for measured, delays, count, mid in (((0, 8, 31), (1.0, 2.0), 32, 8),          # lengths differ
                                         ((1, 16, 31), (1.0, 2.0, 3.0), 32, 16),   # does not start at 0
                                         ((0, 16, 30), (1.0, 2.0, 3.0), 32, 16),   # does not end at 31
                                         ((0, 20, 16, 31), (1.0, 2.0, 3.0, 4.0), 32, 16),  # not rising
                                         ((0, 8, 31), (1.0, 2.0, 3.0), 32, 16),    # middle code missing
                                         ((0, 16, 31), (1.0, float("nan"), 3.0), 32, 16)):
        with pytest.raises(trim.TrimError):
            trim.full_table(measured, delays, count, mid)


def test_seeds_are_named_and_distinct():
    assert trim.parse_seeds("21,22") == [21, 22]
    assert trim.parse_seeds(",".join(str(s) for s in trim.SEEDS)) == list(trim.SEEDS)
    for bad in ("21,x", "21,21", "", "0", ",".join(str(s) for s in range(1, 14))):
        with pytest.raises(trim.TrimError):
            trim.parse_seeds(bad)


CELLS_PD = CELLS + """.subckt rx_pd a b up dn q qb d vdd vss
.ends
"""


def test_deck_holds_the_phases_asked_and_stops_after_the_last_launch(tmp_path):
    ctx = {"vdd": 0.7, "process": "tt", "params": {"rspread": 1.0}, "header": tmp_path / "h.sp",
           "netlist": tmp_path / "n.sp"}
    codes_mid = trim.middle_codes()
    lifts = {line: 0 for line in trim.LINES}
    deck, probes, stop = trim.slice_deck(ctx, CELLS_PD, [codes_mid], lifts, (-100.0, 0.0, 100.0), 21, 0, "e")
    assert "Xdvtc_o_0" not in deck and "Xdvtc_e_0" in deck and "v(pho_0)" not in probes
    assert ".option seed=21" in deck and ".param mism=0" in deck
    # three levels on the even phase after WARM: the last launch WARM + 2 periods after the first, then
    # the tail
    assert stop == pytest.approx(trim.LAUNCH0 + (trim.WARM + 2 + trim.TAIL) * trim.PERIOD)
    deck, probes, stop = trim.slice_deck(ctx, CELLS_PD, [codes_mid], lifts, (-100.0, 0.0, 100.0), 22, 1)
    assert "Xdvtc_o_0" in deck and "v(pho_0)" in probes
    assert stop == pytest.approx(trim.LAUNCH0 + (trim.WARM + 2 + trim.TAIL) * trim.PERIOD + trim.UI)
    # the detectors come first, as in the flip run, so that both draw the same mismatch
    assert deck.index("Xpdhe_0") < deck.index("Xterm_e_0")


def test_nominal_levels_and_the_points_at_the_means():
    aims = {"means": [-108.0, -32.0, 40.0, 110.0]}
    levels = trim.nominal_levels(aims)
    assert levels == [-200.0, -108.0, -32.0, 40.0, 110.0, 200.0]
    # the pad as read lies off the level asked; the points are taken by their level
    transfer = {"mv": [v - 3.5 for v in levels], "ps": [0.1 * v for v in levels]}
    picked = trim.at_means(transfer, levels, aims)
    assert picked["mv"] == pytest.approx([v - 3.5 for v in aims["means"]])
    assert picked["ps"] == pytest.approx([0.1 * v for v in aims["means"]])
    with pytest.raises(trim.TrimError):
        trim.at_means({"mv": transfer["mv"][:5], "ps": transfer["ps"][:5]}, levels, aims)
    with pytest.raises(trim.TrimError):
        trim.nominal_levels({"means": [-108.0, -32.0, 40.0, 199.5]})
