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


def source_lines(name, node, wave, resistance=50.0):
    """A bench source with a real source impedance."""
    return [f"V{name} {name}_src 0 {wave}", f"R{name} {name}_src {node} {resistance}"]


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


def sst_model_lines(name, pad, vddq, levels, start, cpad="{cpad*cspread}"):
    """A neighbour's driver as switched conductances: k/3 of 50 ohm to vddq, the rest to vss.

    The level arrives as a PWL voltage (0 to 3) so that the conductances move with real edges."""
    wave = pwl(levels, UI, start)
    return [
        f"Vlv_{name} lv_{name} 0 {wave}",
        f"Bup_{name} {vddq} {pad} I=v(lv_{name})/150*(v({vddq})-v({pad}))",
        f"Bdn_{name} {pad} 0 I=(3-v(lv_{name}))/150*v({pad})",
        f"Cpad_{name} {pad} 0 {cpad}",
    ]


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


def align(sent, received, offsets):
    """The offset within OFFSETS at which RECEIVED[i + offset] best matches SENT[i].

    Returns (offset, errors at that offset, errors at the next best offset)."""
    sent = np.asarray(sent)
    received = np.asarray(received)
    scores = []
    for offset in offsets:
        if offset < 0 or offset + len(sent) > len(received):
            continue
        scores.append((int(np.count_nonzero(received[offset:offset + len(sent)] != sent)), offset))
    if not scores:
        raise LaneError("no offset fits the received stream")
    scores.sort()
    runner_up = scores[1][0] if len(scores) > 1 else len(sent)
    return scores[0][1], scores[0][0], runner_up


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
