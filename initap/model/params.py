"""The model's inputs at one corner and seed, as the block runs of the model and lane benches write them.

Every quantity is in SI units and every voltage is the pad less Vref. The file is JSON:

    corner, seed          the corner (tt, ss, ff) and the lane's mismatch seed
    ui_s                  symbol time
    pulse                 the victim at the receiver's pad, per level step of the transmitter:
        mid_v             pad at the middle level (1.5), phase 0
        level_error_v     optional: each level's settled pad (0 to 3) less the straight line through
                          mid_v and the main cursor, from the transmitter's levels (zeros if absent)
        phase_s           sampling offsets from the symbol centre, rising, 0 among them
        first             index of the first cursor (-1: one pre-cursor)
        cursors_v         one row a phase, one column a cursor (first, first + 1, ...)
    crosstalk             one entry a neighbour: name, first, phase_s, cursors_v as above, per level step
                          of that neighbour, its symbols aligned with the victim's
    supply_term_v         peak-to-peak supply term at the pad from the bench's supply run
    converter             aperture_s, noise_v (pad-referred rms, .noise), gain_s_per_v at 0 V, and
                          optionally centroid_s, the mean sampling instant after the launch
    noise_v               random noise assumed at the pad, rms (converter and the rest)
    jitter_s              random sampling jitter assumed, rms
    lines                 null where the receiver's lines could not be measured at this corner, with
                          lines_missing giving the reason; else one entry a threshold line (he me le
                          mone ho mo lo mono):
        pad_v, skew_s     arrival difference t(N) - t(P) at the detector against the pad, with codes
                          at their middles and taps off; it rises with the pad
        flip_s            the detector decides up when the arrival difference exceeds flip_s
        measured          true where the line is a transistor run at the seed, false for a stand-in
    steps                 trim_s, coarse_s: one code of trim (lengthens N) and coarse (lengthens P);
                          tap1_swing_s, tap2_swing_s: full swing of the tap (previous level 0 to 3)
                          for one code of w1 or w2; optional tables by code, which the model uses
                          where present: trim_table_s (32, against code 16), coarse_table_s (64,
                          against code 32), tap1_table_s and tap2_table_s (32 full swings); without
                          them the tables are the steps times the code
    sources               where each group came from (bench and run), free text
"""

import json
from pathlib import Path

import numpy as np

LINES = ("he", "me", "le", "mone", "ho", "mo", "lo", "mono")
TRIM_MID = 16
TRIM_MAX = 31
COARSE_MID = 32
COARSE_MAX = 63
TAP_MAX = 31
TAP34_MAX = 7
CORNERS = ("tt", "ss", "ff")


class ParamsError(ValueError):
    """Model inputs that are missing, garbled or out of their physical range."""


def _number(where, value, positive=False, low=None, high=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise ParamsError(f"{where} is not a finite number")
    if positive and value <= 0:
        raise ParamsError(f"{where} must be positive")
    if low is not None and value < low or high is not None and value > high:
        raise ParamsError(f"{where} = {value:g} lies outside {low:g} .. {high:g}")
    return float(value)


def _vector(where, values, rising=False, minimum=2):
    array = np.asarray(values, dtype=float) if isinstance(values, list) else None
    if array is None or array.ndim != 1 or array.size < minimum or not np.all(np.isfinite(array)):
        raise ParamsError(f"{where} must be a list of {minimum} or more finite numbers")
    if rising and np.any(np.diff(array) <= 0):
        raise ParamsError(f"{where} must rise")
    return array


def _pulse(where, data, ui):
    if not isinstance(data, dict):
        raise ParamsError(f"{where} is missing")
    for key in ("first", "phase_s", "cursors_v"):
        if key not in data:
            raise ParamsError(f"{where}.{key} is missing")
    first = data["first"]
    if isinstance(first, bool) or not isinstance(first, int) or not -4 <= first <= 0:
        raise ParamsError(f"{where}.first must be an integer from -4 to 0")
    phase = _vector(f"{where}.phase_s", data["phase_s"], rising=True, minimum=1)
    if np.any(np.abs(phase) > ui):
        raise ParamsError(f"{where}.phase_s reaches past one UI")
    rows = data["cursors_v"]
    if not isinstance(rows, list) or len(rows) != phase.size:
        raise ParamsError(f"{where}.cursors_v needs one row a phase")
    table = np.array([_vector(f"{where}.cursors_v row", row, minimum=1 - first) for row in rows]) \
        if all(isinstance(row, list) for row in rows) else None
    if table is None or table.ndim != 2:
        raise ParamsError(f"{where}.cursors_v rows differ in length")
    if np.any(np.abs(table) > 1.0):
        raise ParamsError(f"{where}.cursors_v holds a cursor over 1 V")
    return {"first": first, "phase_s": phase, "cursors_v": table}


def validate(data):
    """Checked and converted model inputs (arrays for lists); raises ParamsError on any fault."""
    if not isinstance(data, dict):
        raise ParamsError("the model inputs are not a JSON object")
    for key in ("corner", "seed", "ui_s", "pulse", "crosstalk", "supply_term_v", "converter", "noise_v",
                "jitter_s", "lines", "steps"):
        if key not in data:
            raise ParamsError(f"{key} is missing")
    if data["corner"] not in CORNERS:
        raise ParamsError(f"unknown corner {data['corner']!r}")
    if isinstance(data["seed"], bool) or not isinstance(data["seed"], int):
        raise ParamsError("seed must be an integer")
    ui = _number("ui_s", data["ui_s"], low=50e-12, high=200e-12)
    params = {"corner": data["corner"], "seed": data["seed"], "ui_s": ui, "sources": data.get("sources", {})}

    pulse = _pulse("pulse", data["pulse"], ui)
    pulse["mid_v"] = _number("pulse.mid_v", data["pulse"].get("mid_v"), low=-0.1, high=0.1)
    if not np.any(pulse["phase_s"] == 0.0):
        raise ParamsError("pulse.phase_s must hold 0")
    error = data["pulse"].get("level_error_v", [0.0, 0.0, 0.0, 0.0])
    pulse["level_error_v"] = _vector("pulse.level_error_v", error, minimum=4)
    if pulse["level_error_v"].size != 4 or np.any(np.abs(pulse["level_error_v"]) > 0.05):
        raise ParamsError("pulse.level_error_v needs four entries under 50 mV")
    main = pulse["cursors_v"][:, -pulse["first"]]
    if np.any(main <= 0):
        raise ParamsError("pulse's main cursor must be positive at every phase")
    params["pulse"] = pulse

    if not isinstance(data["crosstalk"], list):
        raise ParamsError("crosstalk must be a list of neighbours")
    params["crosstalk"] = []
    for index, entry in enumerate(data["crosstalk"]):
        neighbour = _pulse(f"crosstalk[{index}]", entry, ui)
        # the aperture's window clips to a table's ends, so a neighbour's table must span the victim's
        if neighbour["phase_s"][0] > pulse["phase_s"][0] or neighbour["phase_s"][-1] < pulse["phase_s"][-1]:
            raise ParamsError(f"crosstalk[{index}].phase_s does not span the victim's phases")
        neighbour["name"] = str(entry.get("name", index))
        params["crosstalk"].append(neighbour)

    params["supply_term_v"] = _number("supply_term_v", data["supply_term_v"], low=0.0, high=0.1)
    converter = data["converter"]
    if not isinstance(converter, dict):
        raise ParamsError("converter is missing")
    params["converter"] = {
        "aperture_s": _number("converter.aperture_s", converter.get("aperture_s"), low=0.0, high=ui),
        "noise_v": _number("converter.noise_v", converter.get("noise_v"), low=0.0, high=0.01),
        "gain_s_per_v": _number("converter.gain_s_per_v", converter.get("gain_s_per_v"), low=1e-11, high=1e-9),
    }
    if "centroid_s" in converter:
        params["converter"]["centroid_s"] = _number("converter.centroid_s", converter["centroid_s"], low=0.0, high=ui)
    params["noise_v"] = _number("noise_v", data["noise_v"], low=0.0, high=0.01)
    if params["noise_v"] < params["converter"]["noise_v"]:
        raise ParamsError("noise_v is below the converter's own noise")
    params["jitter_s"] = _number("jitter_s", data["jitter_s"], low=0.0, high=5e-12)

    lines = data["lines"]
    if lines is None:
        reason = data.get("lines_missing")
        if not isinstance(reason, str) or len(reason.split()) < 3:
            raise ParamsError("lines is null without a reason in lines_missing")
        params["lines"] = None
        params["lines_missing"] = reason
        lines = {}
    elif not isinstance(lines, dict):
        raise ParamsError("lines is missing")
    else:
        params["lines"] = {}
    for name in LINES if params["lines"] is not None else ():
        if name not in lines or not isinstance(lines[name], dict):
            raise ParamsError(f"line {name} is missing")
        entry = lines[name]
        pad = _vector(f"lines.{name}.pad_v", entry.get("pad_v"), rising=True)
        skew = _vector(f"lines.{name}.skew_s", entry.get("skew_s"), rising=True)
        if pad.size != skew.size:
            raise ParamsError(f"lines.{name}: one skew a pad voltage")
        if np.any(np.abs(skew) > 100e-12) or np.any(np.abs(pad) > 0.3):
            raise ParamsError(f"lines.{name} holds a skew over 100 ps or a pad over 300 mV")
        params["lines"][name] = {
            "pad_v": pad, "skew_s": skew,
            "flip_s": _number(f"lines.{name}.flip_s", entry.get("flip_s"), low=-10e-12, high=10e-12),
            "measured": bool(entry.get("measured", False)),
        }

    steps = data["steps"]
    if not isinstance(steps, dict):
        raise ParamsError("steps is missing")
    params["steps"] = {key: _number(f"steps.{key}", steps.get(key), low=1e-14, high=5e-12)
                       for key in ("trim_s", "coarse_s")}
    # a tap that does nothing or pulls the wrong way is a state the model must show, not refuse
    params["steps"].update({key: _number(f"steps.{key}", steps.get(key), low=-5e-12, high=5e-12)
                            for key in ("tap1_swing_s", "tap2_swing_s")})
    # a trim or coarse entry is a delay less the middle code's, 0 there by construction; a tap's entry
    # at code 0 is the difference of two runs with the bank off, a few fs where the bank leaks
    for key, size, middle, step, rising, zero in (
            ("trim_table_s", TRIM_MAX + 1, TRIM_MID, "trim_s", True, 1e-15),
            ("coarse_table_s", COARSE_MAX + 1, COARSE_MID, "coarse_s", True, 1e-15),
            ("tap1_table_s", TAP_MAX + 1, 0, "tap1_swing_s", False, 0.05e-12),
            ("tap2_table_s", TAP_MAX + 1, 0, "tap2_swing_s", False, 0.05e-12)):
        if key in steps:
            table = _vector(f"steps.{key}", steps[key], minimum=size)
            if table.size != size or abs(table[middle]) > zero or np.any(np.abs(table) > 100e-12):
                raise ParamsError(f"steps.{key} needs {size} entries, 0 at code {middle}, under 100 ps")
            # a code may stand still or step back (a bank that is not monotonic is a state the model must
            # show), but a trim or coarse table must rise over its codes
            if rising and table[-1] <= table[0]:
                raise ParamsError(f"steps.{key} does not rise over its codes")
        else:
            table = (np.arange(size) - middle) * params["steps"][step]
        params["steps"][key] = table
    return params


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"no model inputs at {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path} is not JSON: {error}") from None
    return validate(data)


def plain(params):
    """The inputs as JSON-ready lists and numbers, the inverse of validate."""
    def convert(value):
        if isinstance(value, np.ndarray):
            return value.tolist()
        if isinstance(value, dict):
            return {key: convert(item) for key, item in value.items()}
        if isinstance(value, list):
            return [convert(item) for item in value]
        return value
    return convert(params)


def save(params, path):
    Path(path).write_text(json.dumps(plain(params), indent=1) + "\n")
