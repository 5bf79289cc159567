"""Statistical eye of one pin at 1e-12: sub-eye heights, eye width, bathtub and budget.

At a sampling phase t the pad for the current symbol at level k (0 to 3) is

    v = mid_v + e_k + h0 (k - 1.5) + sum_c r_c (l_c - 1.5) + sum_n sum_c x_nc (l_nc - 1.5) + g

with r_c the victim's cursors left by the taps (r_c = h_c - w_c for the cancelled ones), x_nc each
neighbour's cursors, every level l independent and uniform on 0..3, and g Gaussian with

    sigma^2 = noise_v^2 + (jitter_s s)^2,   s^2 = 1.25 sum_c (dh_c/dt)^2

s being the rms over the data of dv/dt (1.25 is the mean of (l - 1.5)^2). The cursors are those the
converter sees (pin.sampled_cursors); dh_c/dt is their gradient over the table's phases (central
differences, one-sided at the ends), linear between.

The sum over cursors is a PMF p_i at mu_i on a grid of GRID_V; P(isi + g < x) = sum_i p_i Phi((x - mu_i)
/ sigma). A level's lower contour is where that reaches RATE, its upper contour where P(isi + g > x) does.
The sub-eye between k and k + 1 is

    height = h0 + e_(k+1) - e_k + lower contour - upper contour - supply_term_v

The taps hold one weight each over the whole bathtub: the codes' w_c = tap swing at the code / 3 /
gain (gain the mean slope of the measured lines near 0 V), or ideally the cursor at phase 0.
"""

import sys

import numpy as np
from scipy.special import ndtr

from initap.model.params import TAP_MAX, ParamsError, load
from initap.model.pin import sampled_cursors

RATE = 1e-12
GRID_V = 1e-6
FINER = 4
CENTRED = np.arange(4) - 1.5
SUBEYES = ("lower", "middle", "upper")
TERMS = ("main", "levels", "isi", "noise", "crosstalk", "supply")


# taps and gain
def line_gain(params):
    """Mean slope (s/V) of the measured lines' transfers over the segment holding 0 V."""
    slopes = []
    if params["lines"] is None:
        raise ParamsError(f"no line transfers at this corner: {params['lines_missing']}")
    for line in params["lines"].values():
        if line["measured"]:
            pad, skew = line["pad_v"], line["skew_s"]
            i = int(np.clip(np.searchsorted(pad, 0.0), 1, pad.size - 1))
            slopes.append((skew[i] - skew[i - 1]) / (pad[i] - pad[i - 1]))
    if not slopes:
        raise ParamsError("no measured line to take the gain from")
    return float(np.mean(slopes))


def tap_weights(params, codes=None, taps=2):
    """Voltage a level that each tap c = 1..taps cancels: from w1, w2 if codes are given, else (and for
    taps 3 and 4) the victim's cursor at phase 0."""
    pulse = params["pulse"]
    at_zero = sampled_cursors(params, pulse, 0.0)
    weights = {}
    for c in range(1, taps + 1):
        column = c - pulse["first"]
        weights[c] = float(at_zero[column]) if column < at_zero.size else 0.0
    if codes is not None:
        gain = line_gain(params)
        for c in (1, 2):
            code = codes.get(f"w{c}") if isinstance(codes, dict) else None
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= TAP_MAX:
                raise ParamsError(f"code w{c} is missing or outside 0..{TAP_MAX}")
            weights[c] = params["steps"][f"tap{c}_table_s"][int(code)] / 3.0 / gain
    return weights


def victim(params, phase_s, weights):
    """Main cursor and the residual cursors (taps subtracted) at a phase."""
    pulse = params["pulse"]
    h = sampled_cursors(params, pulse, phase_s)
    index = pulse["first"] + np.arange(h.size)
    residual = [h[i] - weights.get(c, 0.0) for i, c in enumerate(index) if c != 0]
    residual += [-w for c, w in weights.items() if c > index[-1]]
    return float(h[index == 0][0]), residual


def crosstalk(params, phase_s):
    return [c for n in params["crosstalk"] for c in sampled_cursors(params, n, phase_s)]


def slopes(params, phases):
    """rms over the data of the victim's dv/dt at each phase, V/s."""
    pulse = params["pulse"]
    table_phases = pulse["phase_s"]
    if table_phases.size < 2:
        raise ParamsError("the jitter term needs a pulse table of two or more phases")
    table = np.array([sampled_cursors(params, pulse, t) for t in table_phases])
    derivative = np.gradient(table, table_phases, axis=0)
    at = np.array([[np.interp(t, table_phases, column) for column in derivative.T] for t in phases])
    return np.sqrt(1.25 * np.sum(at ** 2, axis=1))


def sigma_at(params, phase_s):
    jitter = params["jitter_s"]
    slope = slopes(params, [phase_s])[0] if jitter > 0 else 0.0
    return float(np.hypot(params["noise_v"], jitter * slope))


# distribution and contours
def pmf(cursors):
    """sum_c c (l_c - 1.5) with l_c uniform on 0..3, each point split between its two grid neighbours."""
    p, low = np.ones(1), 0
    for c in (float(c) for c in cursors if c != 0.0):
        points = c * CENTRED / GRID_V
        floors = np.floor(points).astype(int)
        start = int(floors.min())
        spread = np.zeros(p.size + int(floors.max()) - start + 1)
        for u, f in zip(points, floors):
            at = f - start
            spread[at:at + p.size] += 0.25 * (1.0 - (u - f)) * p
            spread[at + 1:at + 1 + p.size] += 0.25 * (u - f) * p
        p, low = spread, low + start
    mu = (low + np.arange(p.size)) * GRID_V
    keep = p > 1e-30
    return mu[keep], p[keep]


def lower_contour(mu, p, sigma):
    """x where sum_i p_i Phi((x - mu_i) / sigma) = RATE (mu rising)."""
    cum = np.cumsum(p)
    if sigma == 0.0:
        return float(mu[np.searchsorted(cum, RATE)])
    top = mu[min(np.searchsorted(cum, 2 * RATE), mu.size - 1)] + 10 * sigma
    near = mu <= top + 10 * sigma
    mu, p = mu[near], p[near]
    low, high = mu[0] - 10 * sigma, top
    while high - low > 1e-12:
        x = 0.5 * (low + high)
        if np.sum(p * ndtr((x - mu) / sigma)) < RATE:
            low = x
        else:
            high = x
    return 0.5 * (low + high)


def upper_contour(mu, p, sigma):
    return -lower_contour(-mu[::-1], p[::-1], sigma)


def subeyes(main, errors, cursors, sigma, supply):
    """Heights of the lower, middle and upper sub-eye at RATE."""
    mu, p = pmf(cursors)
    return main + np.diff(errors) + lower_contour(mu, p, sigma) - upper_contour(mu, p, sigma) - supply


def heights(params, phase_s, weights, sigma=None):
    main, residual = victim(params, phase_s, weights)
    sigma = sigma_at(params, phase_s) if sigma is None else sigma
    return subeyes(main, params["pulse"]["level_error_v"], residual + crosstalk(params, phase_s), sigma,
                   params["supply_term_v"])


# bathtub and width
def bathtub(params, codes=None):
    """Phases (the table's, each step split FINER times) and the three heights at each, V."""
    table = params["pulse"]["phase_s"]
    if table.size > 1:
        phases = np.concatenate([np.linspace(a, b, FINER, endpoint=False) for a, b in zip(table[:-1], table[1:])]
                                + [table[-1:]])
    else:
        phases = table.copy()
    weights = tap_weights(params, codes)
    sigmas = np.hypot(params["noise_v"], params["jitter_s"] * slopes(params, phases)) \
        if params["jitter_s"] > 0 else np.full(phases.size, params["noise_v"])
    return phases, np.array([heights(params, t, weights, s) for t, s in zip(phases, sigmas)]).T


def width(phases, height):
    """Open span (s) around the best phase, its centre, and whether a table end clipped it."""
    best = int(np.argmax(height))
    if height[best] <= 0:
        return 0.0, float(phases[best]), False
    edges, clipped = [], False
    for step in (-1, 1):
        i = best
        while 0 <= i + step < phases.size and height[i + step] > 0:
            i += step
        if not 0 <= i + step < phases.size:
            edges.append(phases[i])
            clipped = True
        else:
            a, b = height[i], height[i + step]
            edges.append(phases[i] + (phases[i + step] - phases[i]) * a / (a - b))
    left, right = min(edges), max(edges)
    return float(right - left), float(0.5 * (left + right)), clipped


# budget at phase 0
def budget(params, weights):
    """Reduction of the smallest sub-eye as each term joins, in TERMS order, V; 'subeye' the result."""
    main, residual = victim(params, 0.0, weights)
    no_errors = np.zeros(4)
    steps = [
        (no_errors, [], 0.0, 0.0),
        (params["pulse"]["level_error_v"], [], 0.0, 0.0),
        (params["pulse"]["level_error_v"], residual, 0.0, 0.0),
        (params["pulse"]["level_error_v"], residual, sigma_at(params, 0.0), 0.0),
        (params["pulse"]["level_error_v"], residual + crosstalk(params, 0.0), sigma_at(params, 0.0), 0.0),
        (params["pulse"]["level_error_v"], residual + crosstalk(params, 0.0), sigma_at(params, 0.0),
         params["supply_term_v"]),
    ]
    smallest = [float(np.min(subeyes(main, *step))) for step in steps]
    terms = {"main": smallest[0]}
    terms.update({name: before - after for name, before, after in zip(TERMS[1:], smallest, smallest[1:])})
    terms["subeye"] = smallest[-1]
    return terms


def budget_table(params, codes=None):
    """Rows (term, two taps, four taps) in mV at phase 0."""
    two = budget(params, tap_weights(params, codes, 2))
    four = budget(params, tap_weights(params, codes, 4))
    labels = {"main": "main cursor", "levels": "level errors", "isi": "residual ISI", "noise": "random noise",
              "crosstalk": "crosstalk", "supply": "supply", "subeye": "sub-eye at 1e-12"}
    return [(labels[key], 1e3 * two[key], 1e3 * four[key]) for key in labels]


# entry point
def figures(params, codes=None):
    """The eye's figures at RATE as a flat dict of floats (mV, ps, UI)."""
    weights = tap_weights(params, codes, 2)
    at_zero = heights(params, 0.0, weights)
    phases, curves = bathtub(params, codes)
    spans = [width(phases, curve) for curve in curves]
    widest = int(np.argmax([span[0] for span in spans]))
    two = budget(params, weights)
    four = budget(params, tap_weights(params, codes, 4))
    result = {"rate": RATE, "subeye_mv": 1e3 * float(np.min(at_zero))}
    result.update({f"subeye_{name}_mv": 1e3 * float(h) for name, h in zip(SUBEYES, at_zero)})
    result["eye_width_ui"] = min(span[0] for span in spans) / params["ui_s"]
    result.update({f"width_{name}_ui": span[0] / params["ui_s"] for name, span in zip(SUBEYES, spans)})
    result.update({f"centre_{name}_ps": 1e12 * span[1] for name, span in zip(SUBEYES, spans)})
    result["width_clipped"] = float(any(span[2] for span in spans))
    result["best_phase_ps"] = 1e12 * spans[widest][1]
    result["noise_mv"] = 1e3 * params["noise_v"]
    result["jitter_ps"] = 1e12 * params["jitter_s"]
    result["total_sigma_mv"] = 1e3 * sigma_at(params, 0.0)
    result.update({f"budget_{key}_mv": 1e3 * value for key, value in two.items() if key != "subeye"})
    result["subeye_taps4_mv"] = 1e3 * four["subeye"]
    result.update({f"budget_{key}_taps4_mv": 1e3 * value for key, value in four.items() if key != "subeye"})
    return result


def plot_bathtub(params, path, codes=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phases, curves = bathtub(params, codes)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for name, curve, style in zip(SUBEYES, curves, ("-", "--", ":")):
        axes.plot(1e12 * phases, 1e3 * curve, style, label=name)
    axes.set_ylim(bottom=max(1e3 * curves.min(), -3 * max(1e3 * curves.max(), 5.0)))
    axes.axhline(0.0, color="grey", lw=0.8)
    axes.axvline(0.0, color="grey", lw=0.8, ls=":")
    axes.set_xlabel("sampling phase from the receiver's instant (ps)")
    axes.set_ylabel("sub-eye height (mV)")
    axes.set_title(f"{params['corner']} seed {params['seed']}: model estimate at 1e-12\n"
                   f"{1e3 * params['noise_v']:.2f} mV rms noise, {1e12 * params['jitter_s']:.2f} ps rms "
                   f"jitter assumed", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    if len(argv) not in (1, 2):
        sys.exit("usage: python -m initap.model.eye INPUTS.json [BATHTUB.png]")
    try:
        params = load(argv[0])
        result = figures(params)
    except ParamsError as error:
        sys.exit(f"eye: {error}")
    print(f"model estimate at {RATE:g}, assuming {result['noise_mv']:.2f} mV rms noise and "
          f"{result['jitter_ps']:.2f} ps rms jitter ({params['corner']}, seed {params['seed']})")
    for key, value in result.items():
        print(f"  {key:26s} {value:10.5g}")
    print(f"  {'term':18s} {'2 taps':>8s} {'4 taps':>8s}  (mV)")
    for term, two, four in budget_table(params):
        print(f"  {term:18s} {two:8.2f} {four:8.2f}")
    if len(argv) == 2:
        plot_bathtub(params, argv[1])


if __name__ == "__main__":
    main(sys.argv[1:])
