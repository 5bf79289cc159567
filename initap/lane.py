"""Pieces of the lane deck (bench sources, supplies, neighbours) and the reading of its waveforms."""

import numpy as np

UI = 1.0 / 12e9
EDGE = 18e-12

# package and board of one byte, per supply and end
PACKAGE_R = 0.05
PACKAGE_L = 0.1e-9
DECAP_PER_PIN = 20e-12
DECAP_ESR = 0.4
PINS = 8


class LaneError(RuntimeError):
    """A lane waveform or figure that can't be read."""


def pwl(values, period, start, edge=EDGE, low=0.0, high=None):
    """PWL points for a stream of VALUES, each held for PERIOD from START, with linear edges.

    With HIGH given, values are 0/1 bits mapped to LOW/HIGH; else they are voltages."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise LaneError("empty stream")
    if edge <= 0 or edge >= period:
        raise LaneError("the edge must be shorter than a period")
    volts = values if high is None else low + values * (high - low)
    points = [(0.0, volts[0])]
    for index in range(1, len(volts)):
        if volts[index] != volts[index - 1]:
            when = start + index * period
            points.append((when - edge / 2, volts[index - 1]))
            points.append((when + edge / 2, volts[index]))
    text = " ".join(f"{t:.4e} {v:.5g}" for t, v in points)
    return f"PWL({text})"


def wave_points(wave, stop):
    """Corner points of a PWL(...) or PULSE(...) source, a pulse train expanded up to STOP."""
    text = wave.strip()
    kind, _, body = text.partition("(")
    numbers = [float(x) for x in body.rstrip(")").replace(",", " ").split()]
    kind = kind.strip().lower()
    if kind == "pwl":
        if len(numbers) < 2 or len(numbers) % 2:
            raise LaneError(f"a PWL wave needs time and value pairs: {wave[:40]}")
        return list(zip(numbers[0::2], numbers[1::2]))
    if kind == "pulse" and len(numbers) == 7:
        low, high, delay, rise, fall, width, period = numbers
        if min(rise, fall, width) < 0 or period < rise + width + fall or period <= 0:
            raise LaneError(f"a pulse that does not fit its period: {wave[:40]}")
        points = [(0.0, low)]
        start = delay
        while start < stop:
            if start > points[-1][0]:
                points.append((start, low))
            points += [(start + rise, high), (start + rise + width, high), (start + rise + width + fall, low)]
            start += period
        return points
    raise LaneError(f"not a PWL or PULSE wave: {wave[:40]}")


def source_lines(name, node, wave, resistance=50.0, stop=None):
    """A bench source with a real source impedance.

    Given STOP, the source is a B source following the same points as a function of time, so that its
    corners do not force time points on the whole lane (a quarter of its steps with V sources)."""
    if stop is None:
        return [f"V{name} {name}_src 0 {wave}", f"R{name} {name}_src {node} {resistance}"]
    return [f"B{name} {name}_src 0 V={time_function(name, wave, stop)}", f"R{name} {name}_src {node} {resistance}"]


def time_function(name, wave, stop):
    """The B-source expression of a PWL or PULSE wave: pwl(time, ...), or a constant."""
    points = wave_points(wave, stop)
    if points[0][0] > 0:
        points.insert(0, (0.0, points[0][1]))
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise LaneError(f"source {name}: its times do not rise")
    if len(points) == 1:
        return f"{points[0][1]:.5g}"
    # pwl() carries its last slope on past its last point: hold the last value to beyond the stop
    points.append((max(stop, points[-1][0]) + 1e-9, points[-1][1]))
    return "pwl(time, " + ", ".join(f"{t:.5e}, {v:.5g}" for t, v in points) + ")"


def supply_lines(name, die, ip_pins):
    """Board supply, package R-L and byte decoupling to the die node; an ammeter to each IP pin.

    ip_pins maps an ammeter name to the IP's own supply net on the die."""
    lines = [
        f"V{name} {name}_board 0 {{vdd}}",
        f"Rpk_{name} {name}_board {name}_pkg {PACKAGE_R}",
        f"Lpk_{name} {name}_pkg {die} {PACKAGE_L}",
        f"Cdec_{name} {die} {name}_esr {{{PINS * DECAP_PER_PIN}*cspread}}",
        f"Resr_{name} {name}_esr 0 {DECAP_ESR}",
    ]
    for meter, pin in ip_pins.items():
        lines.append(f"Vam_{meter} {die} {pin} 0")
    return lines


def neighbour_levels(seed, count):
    """Seeded random PAM-4 levels of one neighbour pin."""
    return np.random.default_rng(seed).integers(0, 4, count)


def level_source(name, node, wave, stop=None):
    """A bench level that no current is drawn from: a V source, or given STOP a B source of the same
    points (no forced time points)."""
    if stop is None:
        return f"V{name} {node} 0 {wave}"
    return f"B{name} {node} 0 V={time_function(name, wave, stop)}"


# the levelling legs' VDDQ current at levels 0 to 3, mA (tx bench, transistors): what a driver draws
# besides its pull-ups, so that its VDDQ current hardly follows the level
LEVELLING_MA = {"tt": (3.87, 1.06, 0.0, 0.35), "ss": (2.77, 0.81, 0.0, 0.23), "ff": (5.16, 1.35, 0.0, 0.53)}


def sst_model_lines(name, pad, vddq, levels, start, cpad="{cpad*cspread}", stop=None, levelling_ma=None):
    """A neighbour's driver as switched conductances: k/3 of 50 ohm to vddq, the rest to vss, and with
    LEVELLING_MA the levelling legs' current from vddq to vss at each level.

    The level arrives as a PWL voltage (0 to 3) so that the conductances move with real edges."""
    wave = pwl(levels, UI, start)
    lines = [
        level_source(f"lv_{name}", f"lv_{name}", wave, stop),
        f"Bup_{name} {vddq} {pad} I=v(lv_{name})/150*(v({vddq})-v({pad}))",
        f"Bdn_{name} {pad} 0 I=(3-v(lv_{name}))/150*v({pad})",
        f"Cpad_{name} {pad} 0 {cpad}",
    ]
    if levelling_ma is not None:
        if len(levelling_ma) != 4 or min(levelling_ma) < 0:
            raise LaneError("the levelling current needs four values of at least 0 mA, one a level")
        table = ", ".join(f"{level}, {current * 1e-3:.4e}" for level, current in enumerate(levelling_ma))
        lines.append(f"Blev_{name} {vddq} 0 I=pwl(v(lv_{name}), {table})")
    return lines


def termination_lines(name, pad, vddq, cpad="{cpad*cspread}"):
    """A neighbour receiver's 100/100 ohm termination and pad."""
    return [
        f"Rtu_{name} {vddq} {pad} {{100*rspread}}",
        f"Rtd_{name} {pad} 0 {{100*rspread}}",
        f"Cpad_{name} {pad} 0 {cpad}",
    ]


def crossings(time, wave, level, rising=True):
    """Times at which WAVE crosses LEVEL in one direction, interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise LaneError("time and wave must match and hold two points or more")
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    w0, w1 = wave[index], wave[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def sample(time, wave, instants, threshold):
    """Logic values of WAVE at INSTANTS."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise LaneError("a sampling instant lies outside the simulated time")
    return (np.interp(instants, time, wave) > threshold).astype(int)


def energy_per_bit(time, currents, volts, start, stop, bits):
    """Energy drawn from the supplies between START and STOP, per bit, in pJ.

    currents maps a name to the current out of its supply (A, positive when the IP draws);
    volts maps the same name to the supply's voltage (V, a constant or an array)."""
    time = np.asarray(time, dtype=float)
    if bits <= 0 or stop <= start:
        raise LaneError("energy needs a window and a bit count")
    if start < time[0] or stop > time[-1]:
        raise LaneError("the energy window lies outside the simulated time")
    total = 0.0
    for name, current in currents.items():
        if name not in volts:
            raise LaneError(f"no voltage for supply {name}")
        power = np.asarray(current, dtype=float) * np.broadcast_to(np.asarray(volts[name], dtype=float), time.shape)
        charge = np.concatenate([[0.0], np.cumsum(0.5 * (power[1:] + power[:-1]) * np.diff(time))])
        total += np.interp(stop, time, charge) - np.interp(start, time, charge)
    return total / bits * 1e12


# receive path: decisions, demux tree and the comparison with the symbols sent

THRESHOLD_LEVEL = {"h": 3, "m": 2, "l": 1}


def decision_bits(levels, threshold):
    """A detector's decisions for the levels sent: 1 when the level is at or above its threshold's upper
    level (H decides level 3, M levels 2 and 3, L levels 1 to 3)."""
    if threshold not in THRESHOLD_LEVEL:
        raise LaneError(f"no threshold {threshold}")
    return (np.asarray(levels) >= THRESHOLD_LEVEL[threshold]).astype(int)


def held_at(times, values, instants, before=-1):
    """The value that a stepwise stream (VALUES[k] from TIMES[k] on) holds just before each instant, as a
    flop clocked there takes it; BEFORE ahead of the first step."""
    times = np.asarray(times, dtype=float)
    if times.size and np.any(np.diff(times) <= 0):
        raise LaneError("stream times must rise")
    index = np.searchsorted(times, np.asarray(instants, dtype=float), side="left") - 1
    values = np.asarray(values)
    return np.where(index >= 0, values[np.clip(index, 0, None)], before)


def tree_words(change_times, values, ck3o, ck3ob, ck15o, ck15ob):
    """Ideal logic of one stream's 2:8 demux tree at the given clock edges (each a rising edge at the
    flop's clock pin): the four outputs w0 .. w3 after each ck15o edge, as an array (4, edges).

    f1a and f1b take the stream on ck3o and ck3ob, f1r retimes f1b on ck3o; f2a, f2c take q1a and q1r
    on ck15o, f2b, f2d on ck15ob, retimed on ck15o. In time order a word is w3, w1, w2, w0."""
    for name, edges in (("ck3o", ck3o), ("ck3ob", ck3ob), ("ck15o", ck15o), ("ck15ob", ck15ob)):
        if len(edges) == 0:
            raise LaneError(f"no {name} edge")
    q1a = held_at(ck3o, held_at(change_times, values, ck3o), ck15o)
    q1a_b = held_at(ck3o, held_at(change_times, values, ck3o), ck15ob)
    q1b = held_at(ck3ob, held_at(change_times, values, ck3ob), ck3o)
    q1r_15 = held_at(ck3o, q1b, ck15o)
    q1r_15b = held_at(ck3o, q1b, ck15ob)
    w1 = held_at(ck15ob, q1a_b, ck15o)
    w3 = held_at(ck15ob, q1r_15b, ck15o)
    return np.array([q1a, w1, q1r_15, w3])


def compare_words(words, expected):
    """Bit errors between the demux words read from the run and those expected, shape (4, words)."""
    words = np.asarray(words)
    expected = np.asarray(expected)
    if words.shape != expected.shape or words.size == 0:
        raise LaneError("the words read and expected differ in shape")
    if np.any(expected < 0):
        raise LaneError("an expected bit falls before the stream starts")
    return int(np.count_nonzero(words != expected))


def symbol_errors(sent, carried, bits):
    """Symbols whose H, M and L bits (read from the words) do not decode to the level sent.

    carried[t] holds, for threshold t in 'hml', the symbol index each word bit carries (an array of any
    shape) and bits[t] the bit read there. Every symbol of SENT must be carried once by each threshold;
    a symbol that is missing or carried twice is an error of the comparison, not of the lane."""
    from initap import prbs

    decided = {}
    for threshold in "hml":
        index = np.ravel(carried[threshold])
        value = np.ravel(bits[threshold])
        if index.shape != value.shape:
            raise LaneError("one symbol index a bit")
        for n in range(len(sent)):
            found = value[index == n]
            if found.size != 1:
                raise LaneError(f"symbol {n} is carried {found.size} times by the {threshold} words")
            decided.setdefault(threshold, []).append(int(found[0]))
    level = prbs.thermometer_to_level(decided["h"], decided["m"], decided["l"])
    return int(np.count_nonzero(level != np.asarray(sent)))
