#!/usr/bin/env python3
"""Channel bench: loss, fit, pulse response, crosstalk and cursors of the ladder."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from initap import channel, spice  # noqa: E402

UNIT = 1 / 12e9
EDGE = 20e-12  # 0 to 100 %, 16 ps from 10 to 90 %
DELAY = 50e-12
SPACING_MV = 700.0 / 6
FIT_LIMIT_HZ = 18e9
STEP_HZ = 50e6
TOP_HZ = 80e9
RECORD = 6e-9
STEP = 0.5e-12
DATA_PORTS = ["tx0", "tx1", "tx2", "rx0", "rx1", "rx2"]
CLOCK_PORTS = ["txp", "txn", "rxp", "rxn"]


def decibels(value):
    return 20 * np.log10(np.abs(value))


def check_netlists():
    """The committed netlists must be what the generator writes now."""
    for path, text in ((channel.DATA_NETLIST, channel.data_netlist()), (channel.CLOCK_NETLIST, channel.clock_netlist())):
        if not path.exists():
            raise spice.SimError(f"missing {path}; run python3 -m initap.channel")
        if path.read_text() != text:
            raise spice.SimError(f"{path} differs from the generator; run python3 -m initap.channel")


def pulse_source(name, node, ground="0"):
    flat = UNIT - EDGE
    return f"{name} {node} {ground} pulse(0 1 {DELAY} {EDGE} {EDGE} {flat} 1)"


def pulse_spectrum(frequency):
    """Fourier transform of the 1 V trapezoid of pulse_source, 83.3 ps wide at half height."""
    width = UNIT
    centre = DELAY + EDGE + (UNIT - EDGE) / 2
    return width * np.sinc(frequency * width) * np.sinc(frequency * EDGE) * np.exp(-2j * math.pi * frequency * centre)


def inverse_response(frequency, s21, step):
    """Receiver voltage of the 1 V source pulse through S21 (50 ohm each end), sampled every STEP."""
    spacing = frequency[1] - frequency[0]
    if not np.allclose(np.diff(frequency), spacing) or frequency[0] != 0:
        raise spice.SimError("inverse FFT needs a uniform sweep from 0 Hz")
    points = int(round(1 / (step * spacing)))
    spectrum = s21 * pulse_spectrum(frequency) / 2
    wave = np.fft.irfft(spectrum, points) * points * spacing
    return np.arange(points) * step, wave


def ac_sweep(folder):
    """Victim, both neighbours into the victim (0 to 80 GHz) and both clock legs (0 to 18 GHz)."""
    text = channel.DATA_NETLIST.read_text()
    points = int(round(TOP_HZ / STEP_HZ)) + 1
    drives = [("tx1", "rx1"), ("tx0", "rx1"), ("tx2", "rx1")]
    frequency, data = channel.sparameters(text, "channel_data", DATA_PORTS, drives, (points, 0, TOP_HZ), folder, "ac_data")
    limit = int(round(FIT_LIMIT_HZ / STEP_HZ)) + 1
    _, clock = channel.sparameters(
        channel.CLOCK_NETLIST.read_text(), "channel_clock", CLOCK_PORTS, [("txp", "rxp"), ("txn", "rxn")],
        (limit, 0, FIT_LIMIT_HZ), folder, "ac_clock",
    )
    return frequency, data, clock


def transient(folder, pad):
    """Pulse into the victim, plain (a) and with PAD at every port (b); returns time and the two rx1 waves."""
    rows = ["* channel pulse response", channel.DATA_NETLIST.read_text()]
    for label, load in (("a", None), ("b", pad)):
        nodes = [f"{label}_{port}" for port in DATA_PORTS]
        rows.append(f"X{label} {' '.join(nodes)} 0 channel_data")
        for port in DATA_PORTS:
            node = f"{label}_{port}"
            if port == "tx1":
                rows.append(pulse_source(f"V{label}", f"{label}_source"))
                rows.append(f"Rs{label} {label}_source {node} {channel.Z0}")
            else:
                rows.append(f"Rt{label}_{port} {node} 0 {channel.Z0}")
            if load:
                rows.append(f"Cpad{label}_{port} {node} 0 {load}")
    rows += [
        ".option klu method=trap",
        ".save v(a_rx1) v(b_rx1)",
        ".control",
        f"tran {STEP} {RECORD} 0 {STEP}",
        "linearize",
        "wrdata pulse.txt v(a_rx1) v(b_rx1)",
        ".endc",
        ".end",
    ]
    target = Path(folder) / "pulse.txt"
    if target.exists():
        target.unlink()
    spice.run("\n".join(rows) + "\n", folder, "pulse")
    time, (plain, padded) = spice.read_wrdata(target, 2)
    if time[-1] < 0.99 * RECORD:
        raise spice.SimError(f"pulse run stopped at {time[-1]:.3e} s")
    return time, plain, padded


def cursors(time, wave, direct):
    """Cursors at the phase that gives the largest ISI-limited sub-eye; residual excludes h0, h1, h2."""
    peak = int(np.argmax(wave))
    best = None
    reach = int(UNIT / 2 / STEP)
    for offset in np.arange(-reach, reach + 1) * STEP:
        start = time[peak] + offset
        ahead = int(math.floor((start - time[0]) / UNIT))
        samples = np.arange(-ahead, int((time[-1] - start) / UNIT) + 1)
        values = np.interp(start + samples * UNIT, time, wave) / direct
        taps = dict(zip(samples.tolist(), values))
        residual = sum(abs(v) for k, v in taps.items() if k not in (0, 1, 2))
        subeye = SPACING_MV * (taps[0] - 3 * residual)
        if best is None or subeye > best[0]:
            best = (subeye, offset, taps, residual)
    return best


def pulse_error(time, plain, frequency, s21):
    step = time[1] - time[0]
    ideal_time, ideal = inverse_response(frequency, s21, step)
    ideal = np.interp(time, ideal_time, ideal)
    peak = ideal.max()
    error = np.abs(plain - ideal)
    lobe = np.nonzero(ideal >= 0.1 * peak)[0]
    window = slice(lobe[0], lobe[-1] + 1)
    return 100 * error[window].max() / peak, 100 * error.max() / peak, ideal


def plot(path, run, frequency, victim, reference, fext, fext_reference, uncoupled):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    giga = frequency / 1e9
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(giga, decibels(victim), color="C0", label="victim S21, ngspice ladder")
    axis.plot(giga, decibels(reference), color="C1", linestyle="--", label="victim S21, distributed three-line model")
    axis.plot(giga, decibels(uncoupled), color="C7", linestyle=":", label="uncoupled line, scikit-rf DistributedCircuit")
    for index, (label, color) in enumerate((("neighbour 0", "C2"), ("neighbour 2", "C3"))):
        axis.plot(giga[1:], decibels(fext[index][1:]), color=color, label=f"FEXT {label}, ngspice")
        axis.plot(
            giga[1:], decibels(fext_reference[index][1:]), color=color, linestyle="--", linewidth=0.8,
            label=f"FEXT {label}, distributed",
        )
    axis.axvline(6, color="0.6", linewidth=0.6)
    axis.set_xlim(0, 18)
    axis.set_ylim(-60, 1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title(f"channel model: package + 40 mm board + package ({run})", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6.5, loc="lower right", ncol=2)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def measure(folder, plot_path):
    check_netlists()
    figures = {}
    for label, path in (("data", channel.DATA_NETLIST), ("clock", channel.CLOCK_NETLIST)):
        figures[f"{label}_elements"] = sum(channel.element_count(path.read_text()).values())
    figures["cell_delay_ps"] = max(s.delay / s.cells for s in channel.CHANNEL) * 1e12

    frequency, data, clock = ac_sweep(folder)
    victim = data[("rx1", "tx1")]
    at6 = int(np.argmin(np.abs(frequency - 6e9)))
    if abs(frequency[at6] - 6e9) > 1:
        raise spice.SimError("sweep has no 6 GHz point")
    figures["loss_db"] = -decibels(victim[at6])
    figures["fext0_db"] = decibels(data[("rx1", "tx0")][at6])
    figures["fext2_db"] = decibels(data[("rx1", "tx2")][at6])

    keep = frequency <= FIT_LIMIT_HZ + 1
    reference = channel.coupled_sparameters(channel.CHANNEL, frequency[keep])
    figures["fit_error_db"] = np.max(np.abs(decibels(victim[keep]) - decibels(reference[:, 4, 1])))
    uncoupled = channel.distributed_s21(channel.CHANNEL, np.maximum(frequency[keep], 1e3))
    legs = [clock[("rxp", "txp")], clock[("rxn", "txn")]]
    figures["clock_loss_db"] = -decibels(legs[0][at6])
    figures["clock_fit_error_db"] = max(np.max(np.abs(decibels(leg) - decibels(uncoupled))) for leg in legs)

    pad = spice.corner("tt")["params"]["cpad"]
    time, plain, padded = transient(folder, pad)
    lobe_error, record_error, _ = pulse_error(time, plain, frequency, victim)
    figures["pulse_error_pct"] = lobe_error
    figures["pulse_record_error_pct"] = record_error

    direct = victim[0].real / 2
    subeye, offset, taps, residual = cursors(time, padded, direct)
    figures["phase_from_peak_ps"] = offset * 1e12
    for k in range(-3, 0):
        figures[f"pre{-k}"] = taps[k]
    for k in range(0, 8):
        figures[f"h{k}"] = taps[k]
    figures["residual_sum"] = residual
    figures["residual_precursor"] = sum(abs(v) for k, v in taps.items() if k < 0)
    figures["residual_h3_to_h7"] = sum(abs(taps[k]) for k in range(3, 8))
    figures["residual_after_h7"] = sum(abs(v) for k, v in taps.items() if k > 7)
    figures["residual_cursors"] = len(taps) - 3
    figures["isi_subeye_mv"] = subeye

    for name, value in figures.items():
        if not np.isfinite(value):
            raise spice.SimError(f"{name} is not finite")
    if plot_path:
        plot(
            plot_path, "python3 bench/channel.py", frequency[keep], victim[keep], reference[:, 4, 1],
            [data[("rx1", "tx0")][keep], data[("rx1", "tx2")][keep]], [reference[:, 4, 0], reference[:, 4, 2]],
            uncoupled,
        )
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="channel bench (no corners)")
    parser.add_argument("--dir", default=None, help="run folder (default runs/channel)")
    parser.add_argument("--plot", default=None, help="write the loss plot here as well")
    args, _ = parser.parse_known_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "runs" / "channel")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = measure(folder, folder / "channel_loss.png")
        if args.plot:
            import shutil

            shutil.copy(folder / "channel_loss.png", args.plot)
    except (spice.SimError, OSError, ValueError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    spice.print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
