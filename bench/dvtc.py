"""DVTC bench: transfer dT(vin) over +-120 mV around vref, aperture, input capacitance, delay, energy and noise."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from initap import dvtcmeasure, spice  # noqa: E402

PERIOD = 166.667e-12
EDGE = 18e-12
EN_WIDTH = 115e-12
EN_DELAY = 40e-12
# the first launch after the reset operating point is measured; the run stops once late falls would show
CYCLE = 1
# least time an output stays low between conversions: the lines' banked nodes reset in it
LOW_MIN = 40e-12
STOP = EN_DELAY + PERIOD + 90e-12
STEP = 0.2e-12
SWEEP_MV = list(range(-120, 121, 10))
# the model takes the gain over SPAN_MV at 0 V: the points that its interpolation can reach
MODEL_SWEEP_MV = [-20, -10, 0, 10, 20]
APERTURE_MV = 30
APERTURE_EDGE = 15e-12
# step centres against the launch source's edge (en crosses half supply about 30 ps after it): 5 ps apart
# through the window at every corner, 20 ps apart on the two plateaus
APERTURE_TIMES = [k * 1e-12 for k in (-20, 0, 20, *range(30, 121, 5), 140)]
SOURCE_OHMS = 50
AC_FREQUENCY = 1e9
SYMMETRY_MV = 70
SPAN_MV = 20
# converter nets: trigger and node of each stage. A stage integrates its noise from the moment its switch turns
# on (the trigger a quarter of the supply away from the switch's source rail: an slvt threshold) until its node
# crosses half supply
STAGES = {"p1": ("en2", "ap", "rise", "fall"), "p2": ("ap", "bp", "fall", "rise"),
          "n1": ("en2", "an", "rise", "fall"), "n2": ("an", "bn", "fall", "rise")}
SWITCH_ON = 0.25
NOISE_FREQUENCIES = "dec 10 1e8 1e12"
NOISE_WHITE = (1e9, 1e10)
NOISE_COPIES = 10
NOISE_CYCLES = 8
NOISE_SEED = 7
NOISE_STEP = 1e-12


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


# every device of a threshold line whose gate is its input (input stage and reset inverter)
CELL_INPUT = spice.gate_devices((Path(__file__).resolve().parent.parent / "spice" / "rx_tline.sp").read_text(),
                                "rx_tline", "in")


def loads(name, supply="vdd", cells=4):
    """The inputs of four cells (H, M, L and the monitor) on one output and their wires, each input device
    of the cell as one device of the cells' fins together (the same gate load, fewer devices to solve)."""
    lines = []
    for device, model, fins, rail in CELL_INPUT:
        rail = supply if rail == "vdd" else rail
        total = cells * fins
        lines.append(
            f"Nload_{name}_{device} load_{name}_{device} {name} {rail} {rail} {model} l=20n nfin={total} "
            f"asej={{{total}*1.458e-15}} adej={{{total}*1.458e-15}} psej={{{total}*1.08e-7}} pdej={{{total}*1.08e-7}}")
        lines.append(f"Cw_load_{name}_{device} load_{name}_{device} vss {{{cells}*cwire}}")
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


def edge_measures(tag, half, falls=False):
    lines = [
        f".meas tran tp_{tag} when v(outp_{tag})={half} rise={CYCLE}",
        f".meas tran tn_{tag} when v(outn_{tag})={half} rise={CYCLE}",
    ]
    if falls:
        lines += [f".meas tran fp_{tag} when v(outp_{tag})={half} fall={CYCLE}",
                  f".meas tran fn_{tag} when v(outn_{tag})={half} fall={CYCLE}"]
    return lines


def transfer_deck(ctx, sweep_mv=SWEEP_MV):
    half = ctx["vdd"] / 2
    lines = [common(ctx), f"vdut vdut 0 {ctx['vdd']}"]
    measures = [f".meas tran launch when v(en_g1000)={half} rise={CYCLE}",
                f".meas tran reset when v(en_g1000)={half} fall={CYCLE}"]
    # stage windows of the centre copy, for the noise arithmetic
    vdd = ctx["vdd"]
    for stage, (trigger, node, way, node_way) in STAGES.items():
        on = SWITCH_ON * vdd if way == "rise" else (1 - SWITCH_ON) * vdd
        measures += [f".meas tran start_{stage} when v(xdvtc_g1000.{trigger})={on:.4f} {way}={CYCLE}",
                     f".meas tran end_{stage} when v(xdvtc_g1000.{node})={half} {node_way}={CYCLE}"]
    for mv in sweep_mv:
        tag = f"g{mv + 1000}"
        supply = "vdut" if mv == 0 else "vdd"
        lines.append(f"vsig_{tag} sig_{tag} 0 {source_for(ctx, mv / 1000):.6f}")
        lines.append(f"rsig_{tag} sig_{tag} pad_{tag} {SOURCE_OHMS}")
        lines.append(converter(tag, f"pad_{tag}", supply))
        measures += edge_measures(tag, half, falls=True)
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


def noise_deck(ctx):
    """.noise of each starving stage at its trip: the stage node held at half supply by a source whose current,
    turned into a voltage, is the output. Copy a holds the first stages' nodes; copy b has its first stages
    done and holds the second stages' nodes. vin and vref are ideal, so that only the converter's devices and
    resistors count (the pad's own noise belongs to the channel)."""
    vdd = ctx["vdd"]
    half = vdd / 2
    lines = [
        f".include {ctx['header']}",
        f".include {ctx['netlist']}",
        ".param mism=0",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"ven en 0 {vdd}",
        f"vin vin 0 dc {half} ac 1",
        f"vreference vref 0 {half}",
        "Xa vin vref en outp_a outn_a vdd vss rx_dvtc",
        "Xb vin vref en outp_b outn_b vdd vss rx_dvtc",
        loads("outp_a"), loads("outn_a"), loads("outp_b"), loads("outn_b"),
    ]
    held = {"p1": ("a", "ap", half), "n1": ("a", "an", half), "p2": ("b", "bp", half), "n2": ("b", "bn", half)}
    done = [("b", "ap", 0.0), ("b", "an", 0.0)]
    for copy, node, level in list(held.values()) + done:
        lines.append(f"vhold_{copy}{node} hold_{copy}{node} 0 {level}")
        lines.append(f"vsense_{copy}{node} x{copy}.{node} hold_{copy}{node} 0")
    for stage, (copy, node, _) in held.items():
        lines.append(f"Hout_{stage} out_{stage} 0 vsense_{copy}{node} 1")
    # KLU breaks .noise (signoff notes): the sparse solver
    lines += [".options sparse", ".control", "op"]
    for stage, (copy, node, _) in held.items():
        lines += [f"let current_{stage} = abs(i(vsense_{copy}{node}))", f"print current_{stage}"]
    for stage in held:
        lines += [f"noise v(out_{stage}) vin {NOISE_FREQUENCIES}", "setplot previous",
                  f"wrdata noise_{stage}.txt onoise_spectrum"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def noise_transient_deck(ctx, sigmas):
    """Copies at vin = vref with a seeded trrandom current (sigma per stage, amps) on each stage node, where the
    .noise run measured it; a reset device holds the node until its stage starts. One quiet copy's dT takes out
    the integration's own error cycle by cycle."""
    half = ctx["vdd"] / 2
    lines = [f".option seed={NOISE_SEED}", common(ctx), f"vreference vref_ideal 0 {half}"]
    measures = []
    for k in range(NOISE_COPIES + 1):
        tag = f"z{k}"
        lines += [launch_buffer(tag),
                  f"Xdvtc_{tag} vref_ideal vref_ideal en_{tag} outp_{tag} outn_{tag} vdd vss rx_dvtc",
                  loads(f"outp_{tag}"), loads(f"outn_{tag}")]
        if k > 0:
            for stage in STAGES:
                lines.append(f"inoise_{tag}_{stage} xdvtc_{tag}.{STAGES[stage][1]} vss dc 0 "
                             f"trrandom(2 {NOISE_STEP} 0 {sigmas[stage]:.6e} 0)")
        for cycle in range(1, NOISE_CYCLES + 1):
            measures += [f".meas tran tp_{tag}_{cycle} when v(outp_{tag})={half} rise={cycle}",
                         f".meas tran tn_{tag}_{cycle} when v(outn_{tag})={half} rise={cycle}"]
    stop = EN_DELAY + NOISE_CYCLES * PERIOD - 10e-12
    lines += measures + [f".tran {STEP} {stop}", ".end", ""]
    return "\n".join(lines)


def noise_analysis(ctx, folder, figures, gain):
    """noise_mv from .noise and the stage windows of the transfer run, with each stage's timing sigma and
    the white current density that a seeded transient would inject."""
    required = [f"current_{stage}" for stage in STAGES]
    figures_n, _ = spice.run(noise_deck(ctx), folder, "dvtc_noise", required=required)
    sigmas_t, sources = {}, {}
    for stage, (trigger, node, _, _) in STAGES.items():
        window = dvtcmeasure.figure(figures, f"end_{stage}") - dvtcmeasure.figure(figures, f"start_{stage}")
        if not 0 < window < EN_WIDTH:
            raise dvtcmeasure.MeasureError(f"stage {stage} window {window * 1e12:.1f} ps is not inside the pulse")
        freqs, (density,) = spice.read_wrdata(Path(folder) / f"noise_{stage}.txt", 1)
        current = dvtcmeasure.figure(figures_n, f"current_{stage}")
        sigmas_t[stage] = dvtcmeasure.timing_sigma(freqs, density, window, current)
        white = density[(freqs >= NOISE_WHITE[0]) & (freqs <= NOISE_WHITE[1])]
        if white.size == 0:
            raise dvtcmeasure.MeasureError("no noise density in the white band")
        sources[stage] = dvtcmeasure.trrandom_sigma(float(white.mean()), NOISE_STEP)
        print(f"# stage {stage}: window {window * 1e12:.1f} ps, current {current * 1e3:.3f} mA, "
              f"density {white.mean():.3e} A/rtHz, sigma {sigmas_t[stage] * 1e15:.1f} fs")
    return dvtcmeasure.pad_sigma_mv(list(sigmas_t.values()), gain), sigmas_t, sources


def noise_figures(ctx, folder, figures, gain):
    """noise_mv from .noise; noise_tran_mv from a seeded transient."""
    noise, sigmas_t, sources = noise_analysis(ctx, folder, figures, gain)

    tags = [f"z{k}" for k in range(NOISE_COPIES + 1)]
    cycles = range(1, NOISE_CYCLES + 1)
    required = [f"{kind}_{t}_{c}" for t in tags for kind in ("tp", "tn") for c in cycles]
    figures_t, _ = spice.run(noise_transient_deck(ctx, sources), folder, "dvtc_noise_tran", required=required)

    def dt(tag, cycle):
        return dvtcmeasure.figure(figures_t, f"tp_{tag}_{cycle}") - dvtcmeasure.figure(figures_t, f"tn_{tag}_{cycle}")

    samples = [(dt(t, c) - dt("z0", c)) * 1e12 for t in tags[1:] for c in cycles]
    noise_tran = dvtcmeasure.sample_sigma(samples) / gain * 1e3
    return noise, noise_tran, sigmas_t


def transfer_tags(sweep_mv=SWEEP_MV):
    return [f"g{mv + 1000}" for mv in sweep_mv]


TRANSFER_TAGS = transfer_tags()
WINDOWS = [f"{edge}_{stage}" for stage in STAGES for edge in ("start", "end")]


def run_transfer(ctx, extra=(), sweep_mv=SWEEP_MV):
    """The transfer deck: its figures, and dv (V) and dT (ps) at each point of SWEEP_MV."""
    tags = transfer_tags(sweep_mv)
    required = list(extra) + WINDOWS + [f"{kind}_{t}" for t in tags for kind in ("tp", "tn", "vp", "vr")]
    figures, _ = spice.run(transfer_deck(ctx, sweep_mv), ctx["dir"], "dvtc_transfer", required=required)
    dv = [dvtcmeasure.figure(figures, f"vp_{t}") - dvtcmeasure.figure(figures, f"vr_{t}") for t in tags]
    dt = [(dvtcmeasure.figure(figures, f"tp_{t}") - dvtcmeasure.figure(figures, f"tn_{t}")) * 1e12
          for t in tags]
    return figures, dv, dt


def run_aperture(ctx):
    """The aperture deck: step times after the launch (ps) and dT (ps) at each."""
    tags = [f"a{k}" for k in range(len(APERTURE_TIMES))]
    figures, _ = spice.run(aperture_deck(ctx), ctx["dir"], "dvtc_aperture",
                           required=["launch"] + [f"{kind}_{t}" for t in tags for kind in ("tp", "tn")])
    launch = dvtcmeasure.figure(figures, "launch")
    edge = EN_DELAY + (CYCLE - 1) * PERIOD
    times = [(edge + offset - launch) * 1e12 for offset in APERTURE_TIMES]
    dt = [(dvtcmeasure.figure(figures, f"tp_{t}") - dvtcmeasure.figure(figures, f"tn_{t}")) * 1e12 for t in tags]
    return times, dt


def model_inputs(ctx):
    """The converter's small-signal gain at 0 V, aperture with its centroid, and pad-referred noise
    (.noise) for the model, from the transfer, aperture and noise decks of this bench."""
    figures, dv, dt = run_transfer(ctx, sweep_mv=MODEL_SWEEP_MV)
    gain = dvtcmeasure.gain_over(dv, dt, 0.0, SPAN_MV / 1000)
    times, dt_a = run_aperture(ctx)
    width, _, _ = dvtcmeasure.aperture(times, dt_a)
    noise, _, _ = noise_analysis(ctx, ctx["dir"], figures, gain)
    return {"gain_s_per_v": gain * 1e-12, "aperture_s": width * 1e-12, "noise_v": noise * 1e-3,
            "centroid_s": dvtcmeasure.aperture_centroid(times, dt_a) * 1e-12}


def main(argv):
    ctx = spice.bench_context("dvtc", ["rx_term", "rx_dvtc"], argv)
    folder = ctx["dir"]
    tags = TRANSFER_TAGS
    figures, dv, dt = run_transfer(ctx, ["launch", "reset", "charge"]
                                   + [f"{kind}_{t}" for t in tags for kind in ("fp", "fn")])
    launch = dvtcmeasure.figure(figures, "launch")
    reset = dvtcmeasure.figure(figures, "reset")
    earliest = min(min(figures[f"tp_{t}"], figures[f"tn_{t}"]) for t in tags) - launch
    for t in tags:
        for kind in ("tp", "tn"):
            late = dvtcmeasure.figure(figures, f"{kind}_{t}") - launch
            if not 0 < late < reset - launch:
                raise dvtcmeasure.MeasureError(f"{kind}_{t} arrives {late * 1e12:.1f} ps after launch, outside the pulse")
        # an output must be low for LOW_MIN before the next conversion's earliest edge, so the lines reset
        for kind in ("fp", "fn"):
            fall = dvtcmeasure.figure(figures, f"{kind}_{t}")
            if not reset < fall < launch + PERIOD + earliest - LOW_MIN:
                raise dvtcmeasure.MeasureError(f"{kind}_{t} falls {(fall - reset) * 1e12:.1f} ps after en, "
                                               "too late for the lines to reset before the next conversion")
    centre = tags[SWEEP_MV.index(0)]
    tpd = 0.5 * (figures[f"tp_{centre}"] + figures[f"tn_{centre}"]) - launch
    slowest_fall = max(max(figures[f"fp_{t}"], figures[f"fn_{t}"]) - reset for t in tags)
    low_least = launch + PERIOD + earliest - (reset + slowest_fall)
    energy = -dvtcmeasure.figure(figures, "charge") * ctx["vdd"]
    gain_centre = dvtcmeasure.gain_over(dv, dt, 0.0, SPAN_MV / 1000)

    times, dt_a = run_aperture(ctx)
    width, start, end = dvtcmeasure.aperture(times, dt_a)

    figures_c, _ = spice.run(capacitance_deck(ctx), folder, "dvtc_capacitance",
                             required=["cin_reset", "cin_launched"])
    cin = max(dvtcmeasure.figure(figures_c, "cin_reset"), dvtcmeasure.figure(figures_c, "cin_launched"))

    noise, noise_tran, _ = noise_figures(ctx, folder, figures, gain_centre)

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
    print(f"gain_centre_ps_per_v = {gain_centre:.2f}")
    print(f"gain_ratio = {dvtcmeasure.gain_ratio(dv, dt):.3f}")
    print(f"gain_symmetry = {dvtcmeasure.gain_symmetry(dv, dt, SYMMETRY_MV / 1000, SPAN_MV / 1000):.3f}")
    print(f"dt0_ps = {dvtcmeasure.value_at(dv, dt, 0.0):.3f}")
    print(f"dt_range_ps = {dt[0] - dt[-1]:.2f}")
    print(f"aperture_ps = {width:.2f}")
    print(f"aperture_start_ps = {start:.2f}")
    print(f"aperture_end_ps = {end:.2f}")
    print(f"input_cap_ff = {cin * 1e15:.3f}")
    print(f"tpd_ps = {tpd * 1e12:.2f}")
    print(f"tpd_slowest_ps = {max(max(figures[f'tp_{t}'], figures[f'tn_{t}']) - launch for t in tags) * 1e12:.2f}")
    print(f"fall_slowest_ps = {slowest_fall * 1e12:.2f}")
    print(f"low_least_ps = {low_least * 1e12:.2f}")
    print(f"energy_fj = {energy * 1e15:.2f}")
    print(f"noise_mv = {noise:.3f}")
    print(f"noise_tran_mv = {noise_tran:.3f}")
    print(f"noise_agreement_pct = {100 * abs(noise_tran - noise) / noise:.1f}")
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimError, dvtcmeasure.MeasureError) as error:
        print(f"dvtc: {error}", file=sys.stderr)
        sys.exit(1)
