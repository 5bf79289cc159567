"""DVTC bench: transfer dT(vin) over +-120 mV around vref, aperture, input capacitance, delay and energy."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from initap import dvtcmeasure, spice  # noqa: E402

PERIOD = 166.667e-12
EDGE = 18e-12
EN_WIDTH = 115e-12
EN_DELAY = 40e-12
CYCLE = 2
STOP = 3 * PERIOD + EN_DELAY
STEP = 0.2e-12
SWEEP_MV = list(range(-120, 121, 10))
APERTURE_MV = 30
APERTURE_EDGE = 15e-12
APERTURE_TIMES = [k * 5e-12 for k in range(-8, 19)]
SOURCE_OHMS = 50
AC_FREQUENCY = 1e9


def common(ctx):
    """Header, cells, supplies and the launch pulse through a bench source, 50 ohm and two inverters."""
    vdd = ctx["vdd"]
    return "\n".join([
        f".include {ctx['header']}",
        f".include {ctx['netlist']}",
        ".param mism=0",
        f"vsupply vdd 0 {vdd}",
        f"vquiet vddq 0 {vdd}",
        "vground vss 0 0",
        f"vlaunch en_source 0 pulse(0 {vdd} {EN_DELAY} {EDGE} {EDGE} {EN_WIDTH - EDGE} {PERIOD})",
        f"rlaunch en_source en_in {SOURCE_OHMS}",
        "",
    ])


def loads(name, supply="vdd"):
    """Three 2-fin rvt inverter inputs of the threshold lines and buffers on one output."""
    lines = []
    for k in range(3):
        for polarity, rail in (("p", supply), ("n", "vss")):
            lines.append(
                f"Nload_{name}_{k}{polarity} load_{name}_{k} {name} {rail} {rail} {polarity}mos_rvt l=20n nfin=2 "
                "asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}")
        lines.append(f"Cw_load_{name}_{k} load_{name}_{k} vss {{cwire}}")
    return "\n".join(lines)


def source_for(ctx, dv):
    """Open-circuit value of a 50 ohm source that puts the terminated pad at vddq/2 + dv."""
    r = 100 * ctx["params"]["rspread"]
    return ctx["vdd"] / 2 + dv * (1 + SOURCE_OHMS / (r / 2))


def launch_buffer(tag):
    """Each copy has its own two-inverter buffer, so that its launch edge does not depend on the copy count."""
    lines = []
    for stage, node_in, node_out, fins in ((1, "en_in", f"en_mid_{tag}", 2), (2, f"en_mid_{tag}", f"en_{tag}", 6)):
        for polarity, rail in (("p", "vdd"), ("n", "vss")):
            lines.append(
                f"Nen{stage}{polarity}_{tag} {node_out} {node_in} {rail} {rail} {polarity}mos_rvt l=20n nfin={fins} "
                f"asej={{{fins}*1.458e-15}} adej={{{fins}*1.458e-15}} psej={{{fins}*1.08e-7}} pdej={{{fins}*1.08e-7}}")
        lines.append(f"Cw_{node_out} {node_out} vss {{cwire}}")
    return "\n".join(lines)


def converter(tag, vin, supply="vdd"):
    return "\n".join([
        launch_buffer(tag),
        f"Xterm_{tag} pad_{tag} vref_{tag} vddq vss rx_term",
        f"Xdvtc_{tag} {vin} vref_{tag} en_{tag} outp_{tag} outn_{tag} {supply} vss rx_dvtc",
        loads(f"outp_{tag}"),
        loads(f"outn_{tag}"),
    ])


def edge_measures(tag, half):
    return [
        f".meas tran tp_{tag} when v(outp_{tag})={half} rise={CYCLE}",
        f".meas tran tn_{tag} when v(outn_{tag})={half} rise={CYCLE}",
    ]


def transfer_deck(ctx):
    half = ctx["vdd"] / 2
    lines = [common(ctx), f"vdut vdut 0 {ctx['vdd']}"]
    measures = [f".meas tran launch when v(en_g1000)={half} rise={CYCLE}"]
    for mv in SWEEP_MV:
        tag = f"g{mv + 1000}"
        supply = "vdut" if mv == 0 else "vdd"
        lines.append(f"vsig_{tag} sig_{tag} 0 {source_for(ctx, mv / 1000):.6f}")
        lines.append(f"rsig_{tag} sig_{tag} pad_{tag} {SOURCE_OHMS}")
        lines.append(converter(tag, f"pad_{tag}", supply))
        measures += edge_measures(tag, half)
        at = EN_DELAY + (CYCLE - 1) * PERIOD
        measures.append(f".meas tran vp_{tag} find v(pad_{tag}) at={at}")
        measures.append(f".meas tran vr_{tag} find v(vref_{tag}) at={at}")
    start = EN_DELAY + (CYCLE - 1) * PERIOD - 10e-12
    measures.append(f".meas tran charge integ i(vdut) from={start} to={start + PERIOD}")
    lines += measures + [f".tran {STEP} {STOP}", ".end", ""]
    return "\n".join(lines)


def aperture_deck(ctx):
    """Each copy sees vin step from -30 to +30 mV at its own time around the launch of the measured cycle."""
    half = ctx["vdd"] / 2
    low, high = ctx["vdd"] / 2 - APERTURE_MV / 1000, ctx["vdd"] / 2 + APERTURE_MV / 1000
    edge = EN_DELAY + (CYCLE - 1) * PERIOD
    lines = [common(ctx)]
    measures = [f".meas tran launch when v(en_a0)={half} rise={CYCLE}"]
    for k, offset in enumerate(APERTURE_TIMES):
        tag = f"a{k}"
        begin = edge + offset - APERTURE_EDGE / 2
        lines.append(f"vsig_{tag} sig_{tag} 0 pwl(0 {low:.6f} {begin:.4e} {low:.6f} {begin + APERTURE_EDGE:.4e} {high:.6f})")
        # the step drives vin straight through the pad's Thevenin resistance: the pad capacitance is the
        # channel's, not the converter's, and stays out of the converter's aperture
        lines.append(f"rsig_{tag} sig_{tag} vin_{tag} {SOURCE_OHMS / 2}")
        lines.append(f"vpad_{tag} pad_{tag} 0 {ctx['vdd'] / 2}")
        lines.append(converter(tag, f"vin_{tag}"))
        measures += edge_measures(tag, half)
    lines += measures + [f".tran {STEP} {STOP}", ".end", ""]
    return "\n".join(lines)


def capacitance_deck(ctx):
    vdd = ctx["vdd"]
    lines = [
        f".include {ctx['header']}",
        f".include {ctx['netlist']}",
        ".param mism=0",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vreference vref 0 {vdd / 2}",
        f"venlow enlow 0 0",
        f"venhigh enhigh 0 {vdd}",
        f"vinlow inlow 0 dc {vdd / 2} ac 1",
        f"vinhigh inhigh 0 dc {vdd / 2} ac 1",
        "Xreset inlow vref enlow outp_low outn_low vdd vss rx_dvtc",
        "Xlaunched inhigh vref enhigh outp_high outn_high vdd vss rx_dvtc",
        loads("outp_low"), loads("outn_low"), loads("outp_high"), loads("outn_high"),
        ".control",
        f"ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}",
        f"let cin_reset = -imag(i(vinlow)) / (2 * pi * {AC_FREQUENCY})",
        f"let cin_launched = -imag(i(vinhigh)) / (2 * pi * {AC_FREQUENCY})",
        "print cin_reset cin_launched",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main(argv):
    ctx = spice.bench_context("dvtc", ["rx_term", "rx_dvtc"], argv)
    folder = ctx["dir"]
    tags = [f"g{mv + 1000}" for mv in SWEEP_MV]
    required = ["launch", "charge"] + [f"{kind}_{t}" for t in tags for kind in ("tp", "tn", "vp", "vr")]
    figures, _ = spice.run(transfer_deck(ctx), folder, "dvtc_transfer", required=required)
    launch = dvtcmeasure.figure(figures, "launch")
    dv = [dvtcmeasure.figure(figures, f"vp_{t}") - dvtcmeasure.figure(figures, f"vr_{t}") for t in tags]
    dt = [(dvtcmeasure.figure(figures, f"tp_{t}") - dvtcmeasure.figure(figures, f"tn_{t}")) * 1e12 for t in tags]
    for t in tags:
        for kind in ("tp", "tn"):
            late = dvtcmeasure.figure(figures, f"{kind}_{t}") - launch
            if not 0 < late < EN_WIDTH:
                raise dvtcmeasure.MeasureError(f"{kind}_{t} arrives {late * 1e12:.1f} ps after launch, outside the pulse")
    centre = tags[SWEEP_MV.index(0)]
    tpd = 0.5 * (figures[f"tp_{centre}"] + figures[f"tn_{centre}"]) - launch
    energy = -dvtcmeasure.figure(figures, "charge") * ctx["vdd"]

    tags_a = [f"a{k}" for k in range(len(APERTURE_TIMES))]
    figures_a, _ = spice.run(aperture_deck(ctx), folder, "dvtc_aperture",
                             required=["launch"] + [f"{kind}_{t}" for t in tags_a for kind in ("tp", "tn")])
    launch_a = dvtcmeasure.figure(figures_a, "launch")
    edge = EN_DELAY + (CYCLE - 1) * PERIOD
    times = [(edge + offset - launch_a) * 1e12 for offset in APERTURE_TIMES]
    dt_a = [(dvtcmeasure.figure(figures_a, f"tp_{t}") - dvtcmeasure.figure(figures_a, f"tn_{t}")) * 1e12
            for t in tags_a]
    width, start, end = dvtcmeasure.aperture(times, dt_a)

    figures_c, _ = spice.run(capacitance_deck(ctx), folder, "dvtc_capacitance",
                             required=["cin_reset", "cin_launched"])
    cin = max(dvtcmeasure.figure(figures_c, "cin_reset"), dvtcmeasure.figure(figures_c, "cin_launched"))

    with open(Path(folder) / "dvtc_transfer.csv", "w") as handle:
        handle.write("dv_mv,dt_ps\n")
        handle.writelines(f"{a * 1000:.3f},{b:.4f}\n" for a, b in zip(dv, dt))
    with open(Path(folder) / "dvtc_aperture.csv", "w") as handle:
        handle.write("step_after_launch_ps,dt_ps\n")
        handle.writelines(f"{a:.3f},{b:.4f}\n" for a, b in zip(times, dt_a))

    print(f"# corner {ctx['corner']}, schematic, run folder {ctx['dir']}")
    print(f"gain_ps_per_v = {dvtcmeasure.smallest_gain(dv, dt):.2f}")
    print(f"gain_mean_ps_per_v = {dvtcmeasure.mean_gain(dv, dt):.2f}")
    print(f"gain_largest_ps_per_v = {max(dvtcmeasure.local_gains(dv, dt)):.2f}")
    print(f"dt0_ps = {dvtcmeasure.value_at(dv, dt, 0.0):.3f}")
    print(f"dt_range_ps = {dt[0] - dt[-1]:.2f}")
    print(f"aperture_ps = {width:.2f}")
    print(f"aperture_start_ps = {start:.2f}")
    print(f"aperture_end_ps = {end:.2f}")
    print(f"input_cap_ff = {cin * 1e15:.3f}")
    print(f"tpd_ps = {tpd * 1e12:.2f}")
    print(f"tpd_slowest_ps = {max(max(figures[f'tp_{t}'], figures[f'tn_{t}']) - launch for t in tags) * 1e12:.2f}")
    print(f"energy_fj = {energy * 1e15:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimError, dvtcmeasure.MeasureError) as error:
        print(f"dvtc: {error}", file=sys.stderr)
        sys.exit(1)
