"""DVTC supply bench: shift of dT for a vstep, tstep-edge step on the converter's vdd, at the H, M and L thresholds."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from initap import dvtcmeasure, spice  # noqa: E402
from bench.dvtc import EN_DELAY, EN_WIDTH, PERIOD, SOURCE_OHMS, STEP, common, converter, source_for  # noqa: E402

THRESHOLDS = {"l": -0.070, "m": 0.0, "h": 0.070}
# step times against the launch edge of the measured cycle: settled before it, at it, and through the
# conversion up to the slowest edge; the next cycle sees every step settled
STEP_OFFSETS = (-60e-12, 0.0, 20e-12, 30e-12, 40e-12, 50e-12, 60e-12, 80e-12)
# the step lands around the launch of cycle 2; cycle 3 sees it settled (the converter has no supply filter, so
# one period is many time constants of its own nodes)
CYCLE = 2
SETTLED = CYCLE + 1
CYCLES = (CYCLE, SETTLED)
STOP = EN_DELAY + SETTLED * PERIOD - 10e-12


def deck(ctx):
    """One quiet copy and one copy on a stepped supply a step time, at each threshold; launch on a quiet supply."""
    half = ctx["vdd"] / 2
    vdd = ctx["vdd"]
    step = ctx["params"]["vstep"]
    rise = ctx["params"]["tstep"]
    edge = EN_DELAY + (CYCLE - 1) * PERIOD
    lines = [common(ctx)]
    measures = []
    for name, dv in THRESHOLDS.items():
        copies = [("quiet", "vdd")] + [(f"s{k}", f"stepped_{name}{k}") for k in range(len(STEP_OFFSETS))]
        for k, offset in enumerate(STEP_OFFSETS):
            begin = edge + offset - rise / 2
            lines.append(f"vstep_{name}{k} stepped_{name}{k} 0 pwl(0 {vdd} {begin:.4e} {vdd} {begin + rise:.4e} {vdd + step})")
        for label, supply in copies:
            tag = f"{name}_{label}"
            lines.append(f"vsig_{tag} sig_{tag} 0 {source_for(ctx, dv):.6f}")
            lines.append(f"rsig_{tag} sig_{tag} pad_{tag} {SOURCE_OHMS}")
            lines.append(converter(tag, f"pad_{tag}", supply))
            for cycle in CYCLES:
                measures.append(f".meas tran tp_{tag}_{cycle} when v(outp_{tag})={half} rise={cycle}")
                measures.append(f".meas tran tn_{tag}_{cycle} when v(outn_{tag})={half} rise={cycle}")
    # gear integration: with trapezoidal steps the ff deck stalls on a supply source at 12 ps
    lines += measures + [".option method=gear", f".tran {STEP} {STOP}", ".end", ""]
    return "\n".join(lines)


def main(argv):
    ctx = spice.bench_context("dvtc_supply", ["rx_term", "rx_dvtc"], argv)
    tags = [f"{name}_{label}" for name in THRESHOLDS
            for label in ["quiet"] + [f"s{k}" for k in range(len(STEP_OFFSETS))]]
    required = [f"{kind}_{t}_{c}" for t in tags for kind in ("tp", "tn") for c in CYCLES]
    figures, _ = spice.run(deck(ctx), ctx["dir"], "dvtc_supply", required=required)

    def dt(tag, cycle):
        return (dvtcmeasure.figure(figures, f"tp_{tag}_{cycle}") - dvtcmeasure.figure(figures, f"tn_{tag}_{cycle}")) * 1e12

    worst, settled = {}, {}
    for name in THRESHOLDS:
        shifts = {}
        for k, offset in enumerate(STEP_OFFSETS):
            for cycle in CYCLES:
                shifts[f"{offset * 1e12:+.0f}ps_cycle{cycle}"] = dt(f"{name}_s{k}", cycle) - dt(f"{name}_quiet", cycle)
        where, value = dvtcmeasure.worst_shift(shifts)
        worst[name] = value
        _, settled[name] = dvtcmeasure.worst_shift(
            {key: shift for key, shift in shifts.items() if key.endswith(f"cycle{SETTLED}")})
        print(f"shift_{name}_ps = {value:.3f}")
        print(f"shift_settled_{name}_ps = {settled[name]:.3f}")
        print(f"# {name}: worst with the step at {where}")
    print(f"# corner {ctx['corner']}, schematic, run folder {ctx['dir']}")
    print(f"shift_settled_ps = {dvtcmeasure.worst_shift(settled)[1]:.3f}")
    print(f"shift_ps = {dvtcmeasure.worst_shift(worst)[1]:.3f}")
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimError, dvtcmeasure.MeasureError) as error:
        print(f"dvtc_supply: {error}", file=sys.stderr)
        sys.exit(1)
