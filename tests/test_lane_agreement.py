import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from initap import lane as lanecore
from initap.model import params as modelparams, pin

ROOT = Path(__file__).resolve().parent.parent


def load():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "bench" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load()
PREAMBLE = 16
COUNT = PREAMBLE + bench.COMPARED + 1


def test_each_compared_symbol_takes_terms_fitted_without_it():
    folds = bench.fold_symbols(PREAMBLE, COUNT)
    assert len(folds) == 2
    applied = np.concatenate([a for _, a in folds])
    assert sorted(applied.tolist()) == list(range(PREAMBLE, PREAMBLE + bench.COMPARED))
    for fitted, used in folds:
        assert not set(fitted.tolist()) & set(used.tolist())
        assert fitted.min() >= bench.TERMS_WARM + 2 and fitted.max() + 1 < COUNT
        assert fitted.size >= 4 * len(pin.RECEIVER_TERMS)


@pytest.mark.parametrize("preamble, count", [(bench.TERMS_WARM + 1, COUNT), (PREAMBLE, COUNT - 1)])
def test_folds_need_the_warm_up_and_the_whole_period(preamble, count):
    with pytest.raises(lanecore.LaneError):
        bench.fold_symbols(preamble, count)


def test_lane_terms_known_answer():
    params = modelparams.validate(json.loads((ROOT / "tests" / "cases" / "model_tt.json").read_text()))
    codes = {"w1": 20, "w2": 8, **{f"t{n}": 16 for n in bench.LINES}, **{f"c{n}": 32 for n in bench.LINES}}
    rng = np.random.default_rng(5)
    pad = rng.uniform(-0.1, 0.1, COUNT)
    decided = rng.integers(0, 4, COUNT)
    truth = {"offset_s": 0.3e-12, "previous_s": -0.15e-12, "before_s": 0.05e-12,
             "next_s_per_v": 1.0e-12, "own_s_per_v": -2e-12}
    skews = {line: np.full(COUNT, np.nan) for line in bench.LINES}
    for index in range(2, COUNT - 1):
        phase = "e" if index % 2 == 0 else "o"
        for threshold in "hml":
            line = threshold + phase
            skews[line][index] = (pin.arrival(params["lines"][line], pad[index])
                                  + pin.code_shift(params, codes, line)
                                  + pin.tap_shift(params, codes, decided[index - 1], decided[index - 2])
                                  + pin.receiver_correction(truth, pad, decided[index - 1], decided[index - 2], index))
    for fitted, _ in bench.fold_symbols(PREAMBLE, COUNT):
        terms, before, after = bench.fit_terms(params, codes, pad, skews, decided, fitted)
        for line in bench.LINES:
            assert after[line] < 1e-17 < before[line]
            for name, value in truth.items():
                assert terms[line][name] == pytest.approx(value, rel=1e-5, abs=1e-18)
