import importlib.util
import math
import re
from pathlib import Path

import pytest

from initap import codes, tapmeasure

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("tap_bench", ROOT / "bench" / "tap.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tap = load_bench()


def test_threshold_time_is_line_less_buffer():
    assert tapmeasure.threshold_time(70.0, 66.5) == pytest.approx(3.5)
    assert tapmeasure.threshold_time(66.5, 70.0) == pytest.approx(-3.5)


def test_swing_is_low_state_less_high_state():
    # previous symbol high: line faster, threshold time lower
    assert tapmeasure.swing(high_ps=-4.0, low_ps=4.5) == pytest.approx(8.5)
    assert tapmeasure.swing(high_ps=4.5, low_ps=-4.0) == pytest.approx(-8.5)


def test_monotonic_rising_code():
    assert tapmeasure.monotonic([0.0, 0.3, 0.6, 0.9, 1.2]) == 1


def test_monotonic_catches_one_falling_step():
    values = [0.3 * k for k in range(32)]
    values[16] = values[15] - 0.01
    assert tapmeasure.monotonic(values) == 0


def test_monotonic_catches_a_flat_step():
    assert tapmeasure.monotonic([0.0, 0.3, 0.3, 0.9]) == 0


def test_lsb_is_mean_step():
    assert tapmeasure.lsb([0.0, 0.25, 0.5, 0.75, 1.0]) == pytest.approx(0.25)
    assert tapmeasure.lsb([1.0, 0.5]) == pytest.approx(-0.5)


def test_worst_in_both_orders():
    assert tapmeasure.worst([1.0, -3.0, 2.0]) == -3.0
    assert tapmeasure.worst([2.0, -3.0, 1.0]) == -3.0
    assert tapmeasure.worst([-1.0, 4.0]) == 4.0
    assert tapmeasure.worst([4.0, -1.0]) == 4.0


def test_mean_shift():
    pairs = [(70.0, 72.0), (72.0, 70.0), (71.5, 70.0)]
    assert tapmeasure.mean_shift(pairs) == pytest.approx(0.25)


def test_symmetry_zero_when_shifts_mirror():
    zero = [0.5] * 3
    assert tapmeasure.symmetry(zero, [0.5, -1.5, -3.5], [0.5, 2.5, 4.5]) == pytest.approx(0.0)


def test_symmetry_worst_in_both_orders():
    zero = [0.0, 0.0]
    assert tapmeasure.symmetry(zero, [-2.0, -4.0], [2.3, 3.6]) == pytest.approx(-0.4)
    assert tapmeasure.symmetry(zero, [-4.0, -2.0], [3.6, 2.3]) == pytest.approx(-0.4)


def test_tau_from_two_resolve_times():
    # t = t0 + tau ln(1/dt): tau 4 ps, dt 0.1 and 0.01 ps
    late = 20.0 + 4.0 * math.log(1 / 0.01)
    early = 20.0 + 4.0 * math.log(1 / 0.1)
    assert tapmeasure.tau(late, early, 10.0) == pytest.approx(4.0)


def test_tau_rejects_swapped_times():
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.tau(30.0, 40.0, 10.0)


def test_flip_is_midpoint_of_bracket():
    points = [(-0.75, 0), (-0.45, 0), (-0.15, 0), (0.15, 1), (0.45, 1), (0.75, 1)]
    assert tapmeasure.flip(points) == pytest.approx(0.0)
    shuffled = [points[4], points[0], points[3], points[1], points[5], points[2]]
    assert tapmeasure.flip(shuffled) == pytest.approx(0.0)
    assert tapmeasure.flip([(1.0, 1), (2.0, 0)]) == pytest.approx(1.5)


def test_flip_without_change_or_with_two_raises():
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.flip([(0.0, 1), (1.0, 1)])
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.flip([(0.0, 0), (1.0, 1), (2.0, 0)])


def test_flip_refuses_an_unresolved_decision():
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.flip([(0.0, 0), (0.3, None), (0.6, 1)])


def test_settled_time():
    times = [10.0, 20.0, 30.0, 40.0]
    delays = [60.0, 61.5, 61.95, 62.0]
    assert tapmeasure.settled(times, delays, 62.0, 0.1) == 30.0
    assert tapmeasure.settled(list(reversed(times)), list(reversed(delays)), 62.0, 0.1) == 30.0


def test_settled_needs_a_settled_last_point():
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.settled([10.0, 20.0], [60.0, 61.0], 62.0, 0.1)


def test_trim_code_cancels_offset():
    shifts = [0.3 * (code - 16) for code in range(32)]
    # the line is 0.9 ps fast: lengthen it by three steps
    assert tapmeasure.trim_code(0.9, shifts) == 19
    assert tapmeasure.trim_code(-1.25, shifts) == 12
    assert tapmeasure.trim_code(0.0, shifts) == 16


def test_to_mv():
    assert tapmeasure.to_mv(0.8, 80.0) == pytest.approx(10.0)
    assert tapmeasure.to_mv(-0.4, 80.0) == pytest.approx(-5.0)
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.to_mv(0.4, 0.0)


@pytest.mark.parametrize("bad", [None, [], ["a", 1.0], [float("nan"), 1.0], "12"])
def test_missing_or_garbled_input_raises(bad):
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.monotonic(bad)
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.worst(bad if bad != [] else None)


def test_garbled_pairs_raise():
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.mean_shift([])
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.mean_shift([(1.0,)])
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.symmetry([0.0], [1.0, 2.0], [1.0])


def test_switched_fraction_of_a_node_side_switch():
    # 0.06 fF of switch junction left, 0.24 fF switched: a fifth of the bit's 0.30 fF
    assert tapmeasure.switched_fraction(0.06, 10.24, 10.0) == pytest.approx(0.2)
    # the landed line's floating plate: 1.36 fF in series with 4.3 fF left 1.03 fF of 1.36 fF on the node
    assert tapmeasure.switched_fraction(1.03, 11.36, 11.03) == pytest.approx(1.03 / 1.36, rel=1e-3)


def test_switched_fraction_refuses_a_bit_that_adds_nothing():
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.switched_fraction(0.06, 10.0, 10.0)
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.switched_fraction(0.06, 10.0, 10.2)
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.switched_fraction(None, 10.2, 10.0)


def test_gain_is_the_falling_slope_in_ps_per_volt():
    # dT falls 10 ps over +100 mV: 100 ps/V, whatever the offset
    assert tapmeasure.gain([-50.0, 0.0, 50.0], [5.3, 0.3, -4.7]) == pytest.approx(100.0)
    assert tapmeasure.gain([50.0, -50.0], [-6.0, 6.0]) == pytest.approx(120.0)


def test_gain_refuses_a_rising_transfer_or_a_single_pad():
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.gain([-50.0, 50.0], [-5.0, 5.0])
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.gain([10.0, 10.0], [1.0, 2.0])
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.gain([-50.0, 0.0], [1.0])


def test_margin_interpolates_the_crossing():
    # errors grow past 0.1 ps between 0 and 8 ps: 0.05 at 0, 0.25 at 8 -> 2 ps
    offsets = [-16.0, -8.0, 0.0, 8.0, 16.0]
    errors = [0.0, -0.01, -0.05, -0.25, -1.2]
    assert tapmeasure.margin(offsets, errors, 0.1) == pytest.approx(2.0)
    assert tapmeasure.margin(list(reversed(offsets)), list(reversed(errors)), 0.1) == pytest.approx(2.0)


def test_margin_needs_a_settled_and_an_unsettled_point():
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.margin([0.0, 8.0], [0.3, 0.9], 0.1)
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.margin([0.0, 8.0], [0.0, 0.05], 0.1)


def test_crossing_on_a_straight_transfer():
    assert tapmeasure.crossing_mv([-100, 0, 100, 200], [-10, 0, 10, 20], 5) == pytest.approx(50.0)
    assert tapmeasure.crossing_mv([200, -100, 100, 0], [20, -10, 10, 0], -2.5) == pytest.approx(-25.0)


def test_crossing_follows_a_bent_transfer():
    def bent(v):
        return 0.1 * v + 2e-6 * v ** 3

    pads = [-200, -100, 0, 100, 200]
    for aim in (-150.0, -37.0, 12.0, 160.0):
        assert tapmeasure.crossing_mv(pads, [bent(p) for p in pads], bent(aim)) == pytest.approx(aim, abs=1.5)
    # twice as steep moves the crossing by half
    assert tapmeasure.crossing_mv(pads, [2 * bent(p) for p in pads], bent(40.0)) == pytest.approx(20.0, abs=1.0)


def test_crossing_refuses_no_bracket_a_falling_transfer_or_garbled_input():
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.crossing_mv([-100, 0, 100], [-10, 0, 10], 11)
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.crossing_mv([-100, 0, 100], [10, 0, -10], 0)
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.crossing_mv([-100, 0, 100], [-10, 0], 0)
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.crossing_mv([-100, 0, "x"], [-10, 0, 10], 0)
    with pytest.raises(tapmeasure.MeasureError):
        tapmeasure.crossing_mv([0, 0, 100], [-10, 0, 10], 0)


def test_reset_cells_take_every_role_and_the_buffer_with_taps_3_and_4_off_and_on():
    lifts = codes.line_lifts((ROOT / "spice" / "rx.sp").read_text())
    cells = tap.reset_cells()
    assert set(cells) == {f"{kind}{role}{state}" for kind in ("rline", "rbuf") for role in "hml"
                          for state in ("", "34")} | {f"f{kind}{role}" for kind in ("line", "buf") for role in "hml"}
    for role, line in (("h", "he"), ("m", "me"), ("l", "le")):
        for state in ("", "34"):
            assert cells[f"rline{role}{state}"][:3] + cells[f"rline{role}{state}"][4:5] == ("line", 31, 0, lifts[line])
            assert cells[f"rbuf{role}{state}"][:3] + cells[f"rbuf{role}{state}"][4:5] == ("buf", 63, 0, lifts[line])
        # the fastest codes: the cell's own code short and its half of the other bank off, tap 2 at 0
        assert cells[f"fline{role}"][:5] == ("line", 0, 63, 0, lifts[line])
        assert cells[f"fbuf{role}"][:5] == ("buf", 0, 31, 0, lifts[line])
    for tag, (kind, code, other, w2, lift, extra) in cells.items():
        if tag.endswith("34"):
            assert extra == {"w3": 7, "w4": 7, "s3": (1, 1, 1), "s4": (1, 1, 1)} and w2 == tap.RESET_W2_34
        else:
            assert extra == {} and w2 == (0 if tag.startswith("f") else 31)


def test_reset_decks_run_one_cell_a_deck_with_its_lift():
    decks = tap.reset_decks(120.0)
    assert len(decks) == len(tap.reset_cells())
    lifts = {tag: cell[4] for tag, cell in tap.reset_cells().items()}
    for name, instances, cycles, keep_first in decks:
        assert len(instances) == 1 and keep_first
        tag, text = instances[0]
        assert name == f"reset_{tag}"
        instance = re.search(rf"^X{tag}\s.*$", text, re.MULTILINE).group(0)
        subckt = "rx_tline" if "line" in tag else "rx_tbuf"
        assert instance.endswith(f"{subckt} lift={lifts[tag]}" if lifts[tag] else subckt)


def test_reset_figure_is_the_worst_cell_and_a_cell_without_edge_leaves_it_out():
    values = {tag: [100.0, 99.8, 99.8, 99.8] for tag in tap.reset_cells()}
    values["rlineh34"] = [110.0, 109.3, 109.3, 109.3]
    figures, notes = tap.reset_figures(values)
    assert figures["line_reset_ps"] == pytest.approx(0.7)
    assert len(notes) == len(values) and any(n.startswith("# reset rlineh34 ") and "-0.700 ps" in n for n in notes)
    values["rbufm"] = None
    figures, notes = tap.reset_figures(values)
    assert "line_reset_ps" not in figures
    assert any(n.startswith("# reset rbufm ") and "no edge" in n for n in notes)
    assert any(n.startswith("# reset rlineh34 ") and "-0.700 ps" in n for n in notes)


def test_loop_bracket_is_the_first_crossing_and_its_settled_neighbour():
    points = {-20.0: 0.0, 10.0: -0.05, 25.0: -2.2, 17.5: -0.12, 40.0: -2.3}
    assert tap.loop_bracket(points, 0.1) == (10.0, 17.5)
    # the order of the points does not matter, nor a later return under the tolerance
    assert tap.loop_bracket(dict(reversed(list(points.items()))), 0.1) == (10.0, 17.5)
    assert tap.loop_bracket({**points, 30.0: 0.01}, 0.1) == (10.0, 17.5)
    with pytest.raises(tapmeasure.MeasureError):
        tap.loop_bracket({-20.0: 0.0, 40.0: -0.05}, 0.1)
    with pytest.raises(tapmeasure.MeasureError):
        tap.loop_bracket({-20.0: 0.3, 40.0: -2.0}, 0.1)


def test_loop_codes_put_decider_and_victims_at_opposite_ends():
    lifts = {"h": 13, "m": 0, "l": -13}
    setup = tap.loop_codes("setup", "on", lifts)
    assert (setup["decider"]["role"], setup["victim"]["role"]) == ("l", "h")
    assert (setup["decider"]["trim"], setup["decider"]["coarse"], setup["decider"]["lift"]) == (31, 63, -13)
    assert (setup["victim"]["trim"], setup["victim"]["lift"]) == (0, 13)
    assert setup["decider"]["buf"]["s2"] == (1, 1, 1) and setup["decider"]["line"]["s2"] == (0, 0, 0)
    assert setup["victim"]["line"]["s1"] == ("dn_dec", 0, 0) and setup["victim"]["line"]["s3"] == (0, 0, 0)
    assert (setup["decider"]["buf"]["w1"], setup["decider"]["buf"]["w2"], setup["decider"]["buf"]["w3"]) == (31, 31, 7)
    hold = tap.loop_codes("hold", "off", lifts)
    assert (hold["decider"]["trim"], hold["decider"]["coarse"], hold["decider"]["lift"]) == (0, 0, 13)
    assert (hold["victim"]["trim"], hold["victim"]["lift"]) == (31, -13)
    assert hold["decider"]["line"]["s2"] == (1, 1, 1) and hold["victim"]["line"]["s4"] == (1, 1, 1)
    assert hold["decider"]["buf"]["w3"] == 0 and hold["victim"]["line"]["w4"] == 0
