import math

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.stats import norm

from initap import prbs
from initap.model import eye
from initap.model.params import LINES, ParamsError, load, validate
from initap.model import pin
from initap.model.pin import sampled_cursors

UI = 83.333e-12
Q12 = norm.isf(1e-12)
GRID = eye.GRID_V


def inputs(cursors, first=0, phases=(0.0,), noise=0.0, jitter=0.0, supply=0.0, neighbours=(), errors=None,
           aperture=0.0, corner="tt"):
    """A valid input dict; CURSORS one row for every phase, or one row a phase."""
    rows = cursors if isinstance(cursors[0], list) else [list(cursors)] * len(phases)
    pulse = {"mid_v": 0.0, "first": first, "phase_s": list(phases), "cursors_v": rows}
    if errors is not None:
        pulse["level_error_v"] = list(errors)
    # straight lines of 100 ps/V: one code of a tap is 1 mV a level
    line = {"pad_v": [-0.1, 0.1], "skew_s": [-10e-12, 10e-12], "flip_s": 0.0, "measured": True}
    return {
        "corner": corner, "seed": 1, "ui_s": UI, "pulse": pulse,
        "crosstalk": [{"name": f"n{i}", "first": f, "phase_s": list(phases), "cursors_v": [list(c)] * len(phases)}
                      for i, (f, c) in enumerate(neighbours)],
        "supply_term_v": supply,
        "converter": {"aperture_s": aperture, "noise_v": 0.0, "gain_s_per_v": 87e-12},
        "noise_v": noise, "jitter_s": jitter,
        "lines": {name: dict(line) for name in LINES},
        "steps": {"trim_s": 0.5e-12, "coarse_s": 0.4e-12, "tap1_swing_s": 0.3e-12, "tap2_swing_s": 0.3e-12},
    }


def heights(data, codes=None, taps=2):
    params = validate(data)
    return eye.heights(params, 0.0, eye.tap_weights(params, codes, taps))


# known answers
def test_one_cursor_is_the_main_cursor():
    assert np.all(np.abs(heights(inputs([0.05])) - 0.05) < 1e-15)
    assert eye.figures(validate(inputs([0.05])))["subeye_mv"] == pytest.approx(50.0, abs=1e-12)


def test_peak_distortion():
    # PAM-4 levels at +-0.5 and +-1.5: each residual cursor takes 3 |h|
    assert np.allclose(heights(inputs([0.004, 0.06], first=-1)), 0.06 - 0.012, atol=2 * GRID)
    assert np.allclose(heights(inputs([0.06, 0.02, 0.01, 0.003])), 0.06 - 0.009, atol=2 * GRID)
    assert np.allclose(heights(inputs([0.002, 0.06, 0.02, 0.01, 0.003], first=-1)), 0.045, atol=3 * GRID)
    assert np.allclose(heights(inputs([0.06, 0.02, 0.01, 0.003, 0.001]), taps=4), 0.06, atol=1e-15)


def test_gaussian_at_1e12():
    sigma = 0.5e-3
    result = heights(inputs([0.05], noise=sigma))
    assert np.allclose(result, 0.05 - 2 * Q12 * sigma, atol=1e-9)
    assert np.allclose((0.05 - result) / sigma, 14.069, atol=0.002)


def test_jitter_adds_in_quadrature():
    # main cursor rising 1.193 mV/ps: rms slope sqrt(1.25) of it, 0.3 ps gives 0.4 mV, with 0.3 mV: 0.5 mV
    rate = 0.4e-3 / 0.3e-12 / math.sqrt(1.25)
    phases = (-10e-12, 0.0, 10e-12)
    data = inputs([[0.06 + rate * t] for t in phases], phases=phases, noise=0.3e-3, jitter=0.3e-12)
    result = eye.figures(validate(data))
    assert result["total_sigma_mv"] == pytest.approx(0.5, rel=1e-9)
    assert result["subeye_mv"] == pytest.approx(60.0 - 2 * Q12 * 0.5, abs=1e-6)


def test_isi_and_noise_at_their_scale():
    # one residual cursor and noise together against the mixture solved here; a factor 2 in either fails
    h0, r, sigma = 0.05, 0.002, 1e-3
    tail = lambda x: 0.25 * sum(norm.cdf((x - m * r) / sigma) for m in (-1.5, -0.5, 0.5, 1.5)) - 1e-12
    low = brentq(tail, -0.05, 0.0, xtol=1e-14)
    expected = h0 + 2 * low
    assert np.allclose(heights(inputs([h0, 0.0, 0.0, r], noise=sigma)), expected, atol=2 * GRID)
    for slip in (inputs([h0, 0.0, 0.0, 2 * r], noise=sigma), inputs([h0, 0.0, 0.0, r], noise=2 * sigma)):
        assert np.all(np.abs(heights(slip) - expected) > 1e-3)
    doubled = heights(inputs([2 * h0, 0.0, 0.0, 2 * r], noise=2 * sigma))
    assert np.allclose(doubled, 2 * expected, atol=4 * GRID)


def test_sign_of_cursor_and_tap():
    plus = heights(inputs([0.06, 0.0, 0.0, 0.003]))
    minus = heights(inputs([0.06, 0.0, 0.0, -0.003]))
    assert np.allclose(plus, minus, atol=2 * GRID) and np.allclose(plus, 0.051, atol=2 * GRID)
    codes = lambda w1: {"w1": w1, "w2": 0}
    assert np.allclose(heights(inputs([0.06, 0.01]), codes(10)), 0.06, atol=1e-12)
    assert np.allclose(heights(inputs([0.06, 0.01]), codes(5)), 0.045, atol=2 * GRID)
    assert np.allclose(heights(inputs([0.06, 0.01]), codes(0)), 0.03, atol=2 * GRID)
    assert np.allclose(heights(inputs([0.06, -0.01]), codes(10)), 0.0, atol=2 * GRID)


def test_gain_from_measured_lines_only():
    data = inputs([0.06])
    data["lines"]["mone"] = {"pad_v": [-0.1, 0.1], "skew_s": [-30e-12, 30e-12], "flip_s": 0.0, "measured": False}
    assert eye.line_gain(validate(data)) == pytest.approx(1e-10, rel=1e-12)


def test_crosstalk_supply_and_level_errors():
    assert np.allclose(heights(inputs([0.06], neighbours=[(-1, [0.002, 0.001])])), 0.051, atol=2 * GRID)
    assert np.allclose(heights(inputs([0.06], supply=0.01)), 0.05, atol=1e-15)
    errors = [0.001, -0.001, 0.0, 0.002]
    assert np.allclose(heights(inputs([0.06], errors=errors)), [0.058, 0.061, 0.062], atol=1e-15)


def test_aperture_sees_the_pin_pad():
    phases = (-20e-12, 0.0, 20e-12)
    data = inputs([[0.06 * (1 - abs(t) / 50e-12)] for t in phases], phases=phases, aperture=20e-12)
    params = validate(data)
    main = sampled_cursors(params, params["pulse"], 0.0)[0]
    assert main < 0.06
    assert np.allclose(heights(data), main, atol=1e-15)


def test_budget_sums_to_the_subeye():
    phases = (-20e-12, 0.0, 20e-12)
    rows = [[0.002, 0.06 * (1 - abs(t) / 60e-12), 0.02, 0.01, 0.003, 0.002, 0.001] for t in phases]
    data = inputs(rows, first=-1, phases=phases, noise=0.6e-3, jitter=0.3e-12, supply=0.008,
                  neighbours=[(-1, [0.001, 0.002])], errors=[0.001, -0.001, 0.0, 0.002])
    params = validate(data)
    result = eye.figures(params)
    for suffix in ("", "_taps4"):
        terms = [result[f"budget_{t}{suffix}_mv"] for t in eye.TERMS]
        assert min(terms) > 0
        total = terms[0] - sum(terms[1:])
        assert total == pytest.approx(result["subeye" + suffix + "_mv"], abs=1e-9)
    assert result["budget_main_mv"] == pytest.approx(60.0, abs=1e-12)
    assert result["budget_supply_mv"] == pytest.approx(8.0, abs=1e-9)
    assert result["budget_isi_taps4_mv"] < result["budget_isi_mv"]
    assert result["subeye_mv"] == pytest.approx(min(result[f"subeye_{n}_mv"] for n in eye.SUBEYES))
    table = eye.budget_table(params)
    assert table[-1][1] == pytest.approx(result["subeye_mv"]) and table[-1][2] == pytest.approx(
        result["subeye_taps4_mv"])


def test_eye_width():
    # main cursor a triangle of 50 ps half width, a supply term of 0.4 of its peak: open for |t| < 30 ps
    phases = tuple(np.arange(-40, 41, 10) * 1e-12)
    rows = [[0.06 * (1 - abs(t) / 50e-12)] for t in phases]
    result = eye.figures(validate(inputs(rows, phases=phases, supply=0.024)))
    assert result["eye_width_ui"] == pytest.approx(60e-12 / UI, rel=1e-9)
    assert result["width_clipped"] == 0.0 and result["best_phase_ps"] == pytest.approx(0.0, abs=1e-9)
    result = eye.figures(validate(inputs(rows, phases=phases, supply=0.006)))
    assert result["eye_width_ui"] == pytest.approx(80e-12 / UI, rel=1e-9)
    assert result["width_clipped"] == 1.0


def test_bathtub_plot(tmp_path):
    phases = (-20e-12, 0.0, 20e-12)
    path = tmp_path / "bathtub.png"
    eye.plot_bathtub(validate(inputs([0.06], phases=phases, noise=0.5e-3)), path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# bad input
@pytest.mark.parametrize("spoil", [
    lambda d: d.pop("noise_v"),
    lambda d: d["pulse"].pop("cursors_v"),
    lambda d: d.update(jitter_s=float("nan")),
    lambda d: d["pulse"]["cursors_v"][0].__setitem__(0, float("nan")),
    lambda d: d["pulse"].update(phase_s=[0.0, -10e-12, 10e-12]),
    lambda d: d.update(corner="typ"),
])
def test_bad_inputs_raise(spoil):
    data = inputs([0.06], phases=(-10e-12, 0.0, 10e-12))
    spoil(data)
    with pytest.raises(ParamsError):
        validate(data)


def test_bad_use_raises(tmp_path):
    with pytest.raises(ParamsError):
        load(tmp_path / "none.json")
    (tmp_path / "garbled.json").write_text("{\"corner\": ")
    with pytest.raises(ParamsError):
        load(tmp_path / "garbled.json")
    with pytest.raises(ParamsError):
        heights(inputs([0.06, 0.01]), {"w1": 3})
    with pytest.raises(ParamsError):
        heights(inputs([0.06, 0.01]), {"w1": 3, "w2": 40})
    with pytest.raises(ParamsError):
        eye.figures(validate(inputs([0.06], jitter=0.3e-12)))


# PRBS against its polynomial
@pytest.mark.parametrize("order, taps", [(15, (15, 14)), (31, (31, 28))])
def test_prbs_recurrence(order, taps):
    # x^15 + x^14 + 1: b[n] = b[n-15] xor b[n-14]; x^31 + x^28 + 1: b[n] = b[n-31] xor b[n-28]
    count = 3000
    bits = [1] * order
    for n in range(count):
        bits.append(bits[-taps[0]] ^ bits[-taps[1]])
    assert prbs.prbs(order, count).tolist() == bits[order:]


def test_prbs15_period_and_start():
    bits = prbs.prbs(15, 2 * 32767)
    assert bits[:14].tolist() == [0] * 14 and bits[14] == 1
    assert np.array_equal(bits[:32767], bits[32767:]) and int(bits[:32767].sum()) == 16384
    assert not np.array_equal(bits[:32767], np.roll(bits[:32767], 1))


def test_a_crosstalk_table_narrower_than_the_victims_fails():
    data = inputs([0.0, 0.07], first=-1, phases=(-UI / 2, 0.0, UI / 2), neighbours=[(-1, [0.001, 0.002])])
    data["crosstalk"][0]["phase_s"] = [0.0]
    data["crosstalk"][0]["cursors_v"] = [[0.001, 0.002]]
    with pytest.raises(ParamsError):
        validate(data)


def test_receiver_terms_known_answer():
    rng = np.random.default_rng(3)
    pad = rng.uniform(-0.1, 0.1, 80)
    decided = rng.integers(0, 4, 80)
    truth = {"offset_s": 0.4e-12, "previous_s": -0.2e-12, "before_s": 0.05e-12,
             "next_s_per_v": 1.5e-12, "own_s_per_v": -2e-12}
    symbols = np.arange(2, 79)
    residual = np.array([pin.receiver_correction(truth, pad, decided[k - 1], decided[k - 2], k) for k in symbols])
    terms, rms = pin.fit_receiver(pad, decided, residual, symbols)
    assert rms < 1e-18
    for name, value in truth.items():
        assert terms[name] == pytest.approx(value, rel=1e-6, abs=1e-18)
    doubled, _ = pin.fit_receiver(pad, decided, 2 * residual, symbols)
    assert doubled["previous_s"] == pytest.approx(-0.4e-12, rel=1e-6, abs=1e-18)
    flipped, _ = pin.fit_receiver(pad, decided[::-1].copy(), residual, symbols)
    assert abs(flipped["previous_s"] - truth["previous_s"]) > 0.1e-12


@pytest.mark.parametrize("spoil", ["nan", "few", "edge", "shape"])
def test_receiver_fit_bad_input(spoil):
    pad = np.linspace(-0.1, 0.1, 60)
    decided = np.arange(60) % 4
    symbols = np.arange(2, 59)
    residual = np.zeros(symbols.size)
    if spoil == "nan":
        residual[5] = np.nan
    elif spoil == "few":
        symbols, residual = symbols[:10], residual[:10]
    elif spoil == "edge":
        symbols = np.arange(1, 58)
    else:
        decided = decided[:-1]
    with pytest.raises(ParamsError):
        pin.fit_receiver(pad, decided, residual, symbols)


def test_receiver_terms_move_the_decision():
    params = validate(inputs([0.05]))
    codes = {"w1": 0, "w2": 0, **{f"t{n}": 16 for n in LINES}, **{f"c{n}": 32 for n in LINES}}
    params["steps"]["trim_table_s"] = np.zeros(32)
    params["steps"]["coarse_table_s"] = np.zeros(64)
    params["steps"]["tap1_table_s"] = np.zeros(32)
    params["steps"]["tap2_table_s"] = np.zeros(32)
    pad = np.full(6, 0.002)
    plain = pin.decide(params, pad, codes)
    shift = {name: {"offset_s": -0.5e-12, "previous_s": 0.0, "before_s": 0.0, "next_s_per_v": 0.0,
                    "own_s_per_v": 0.0} for name in LINES}
    moved = pin.decide(params, pad, codes, receiver=shift)
    assert np.allclose(moved["lines"]["me"]["skew_s"] - plain["lines"]["me"]["skew_s"], -0.5e-12)
    assert plain["lines"]["me"]["decision"][0] == 1 and moved["lines"]["me"]["decision"][0] == 0


@pytest.mark.parametrize("key, index, value, accepted", [
    ("tap2_table_s", 0, 1.4e-15, True),
    ("tap2_table_s", 0, 0.2e-12, False),
    ("tap1_table_s", 0, -0.2e-12, False),
    ("trim_table_s", 16, 1.4e-15, False),
    ("coarse_table_s", 32, -1.4e-15, False),
])
def test_code_tables_at_their_zero_code(key, index, value, accepted):
    data = inputs([0.05])
    size = 64 if key == "coarse_table_s" else 32
    middle = {"trim_table_s": 16, "coarse_table_s": 32}.get(key, 0)
    table = (np.arange(size) - middle) * 0.3e-12
    table[index] = value
    data["steps"][key] = table.tolist()
    if accepted:
        assert validate(data)["steps"][key][index] == value
    else:
        with pytest.raises(ParamsError):
            validate(data)
