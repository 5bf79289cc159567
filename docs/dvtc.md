# Converter and termination

| block | ports | function |
|---|---|---|
| rx_term | pad vref vddq vss | 100 ohm pad to vddq and to vss, pad capacitance {cpad*cspread}; vref from a 5k/5k divider, decoupled 0.5 pF to vddq and 1.5 pF to vss |
| rx_dvtc | vin vref en outp outn vdd vss | samples vin and vref when en rises; two starved lines, pushed opposite ways by the held samples, launch rising edges on outp and outn; en falling resets both low and tracks again |

## rx_term

The decoupling of vref is split 1:3 between vddq and vss, so that above the divider's corner vref
follows a quarter of the vddq bounce, as the pad does (design review R6). The divider's Thevenin 2.5
kohm against 2 pF puts the corner near 32 MHz, far below the package resonance near 1 GHz; the divider
draws 70 uA. The pad capacitance of the receiving end sits here: a deck that includes rx_term adds no
other {cpad} at the receive pad.

## rx_dvtc

While en is low, two CMOS switches (slvt, 4 fins each side) track vin and vref onto 1 fF hold
capacitors; as en rises they open, so that the converter sees the input over a short window only
(aperture, design review R8) however long its lines are. Each line is then

1. a falling stage starved by an nmos (lvt, 1 fin) in parallel with a floor nmos (lvt, 1 fin) on the
   unsampled vref; the stage's node carries 0.15 fF to vdd,
2. a rising stage starved by a wide pmos (slvt, 12 fins),
3. two inverters that drive three 2-fin inputs and the wire.

In the P line the held pad voltage starves stage 1 and the held vref stage 2; in the N line the
reverse. A higher pad speeds the P line's fall and slows the N line's rise, so dT = T(outp) - T(outn)
falls as the pad rises. Most of the gain sits on the nmos of stage 1, which is referenced to vss; the
pmos of stage 2 takes a small share, enough to straighten the transfer at the top of the range, small
enough that a supply step does not move dT much once it has settled. The floor nmos bounds the P
line's delay at the bottom of the range so that its edge beats the reset at ss. Reset is not starved.

At vin = vref the two lines are equal, so a shared supply step cancels. Away from it, the lines'
edges pass each stage at times |dT| apart, and a step that lands between them moves one line and not
the other: the shift of a step inside the conversion is about the supply sensitivity of the later
stages times |dT|, several times the shift of a settled step (see the figures).

## Benches

`python3 bench/dvtc.py --corner CORNER` (run folder runs/dvtc/CORNER):

- transfer: 25 copies, each with its own rx_term, fed from a bench source through 50 ohm (25 ohm
  Thevenin at the pad) at vref - 120 mV to vref + 120 mV in 10 mV steps, each with its own two-inverter
  launch buffer after a common 50 ohm, 18 ps edge pulse source (115 ps wide, 6 GHz), each output loaded
  by three 2-fin rvt inverters and {cwire}. The pad offset is read from the run (v(pad) - v(vref) at
  launch). Figures: `gain_ps_per_v` (smallest local gain between neighbouring points),
  `gain_mean_ps_per_v` (least-squares slope), `gain_largest_ps_per_v`, `dt0_ps` (dT at vin = vref),
  `dt_range_ps`, `tpd_ps` (launch at en 50 % to the mean output 50 % at vin = vref), `tpd_slowest_ps`
  (latest edge over the range; the bench fails when an edge misses the launch pulse), `energy_fj`
  (vdd charge of one converter over one cycle times vdd).
- aperture: 27 copies whose vin steps from vref - 30 mV to vref + 30 mV with a 15 ps ramp through 25
  ohm, the step centred from 40 ps before to 90 ps after the launch edge. `aperture_ps` is the 10-90 %
  width of dT against the step time, the 15 ps ramp of the source included (an upper bound on the
  converter's own window).
- input capacitance: .ac at 1 GHz with en held low (tracking) and high (holding); `input_cap_ff` is
  the larger.

`python3 bench/dvtc_supply.py --corner CORNER` (run folder runs/dvtc_supply/CORNER): at vin = vref
(M) and vref +- 70 mV (H, L), one copy on a quiet vdd and twelve on a vdd that steps by {vstep} with
a {tstep} edge, centred 60 ps and 10 ps before the launch source's edge and 0 to 100 ps after it; the
launch buffer stays on the quiet supply. `shift_ps` is the worst |dT shift| over thresholds, step times, the cycle
of the step and the next one (settled); `shift_settled_ps` is the worst over the next cycle alone.

Measurement arithmetic is in `initap/dvtcmeasure.py`, tested by `tests/test_dvtc.py`.

## Figures (schematic, mism = 0)

From runs/dvtc/CORNER and runs/dvtc_supply/CORNER, 20 December 2026.

| figure | tt | ss | ff | requirement |
|---|---|---|---|---|
| smallest local gain over +-120 mV, ps/V | 85.7 | 122.1 | 67.0 | >= 80 tt, >= 60 every corner |
| mean gain (least squares), ps/V | 158.5 | 181.3 | 104.5 | |
| largest local gain, ps/V | 199.0 | 223.4 | 131.5 | |
| dT range over +-120 mV, ps | 35.9 | 41.1 | 24.1 | |
| dT at vin = vref, ps | -0.01 | -0.01 | -0.01 | |
| aperture, 10-90 % of the step response with the 15 ps ramp, ps | 17.1 | 20.1 | 15.5 | <= 25 |
| input capacitance at vin, fF | 3.16 | 3.13 | 3.28 | <= 10 |
| delay, launch to output at vin = vref, ps | 54.8 | 72.7 | 39.5 | |
| latest edge over the range, ps | 73.7 | 94.7 | 52.4 | < 115 (launch pulse) |
| energy a conversion, fJ | 3.76 | 3.25 | 4.45 | |
| supply shift, worst step time, ps | 1.663 | 1.709 | 1.006 | <= 0.5 at tt |
| supply shift, settled step, ps | 0.446 | 0.245 | 0.315 | |

The transfer is not straight: the local gain peaks near vref - 70 mV and falls towards both ends,
lowest at vref - 120 mV, where the floor current takes over the P line's fall (tt run). The supply
shift at vin = vref is under 0.01 ps at every corner; the worst case is always at L or H with the step
landing 40 to 80 ps after the launch, between the two lines' edges.

## Noise

Not simulated. ngspice's .noise gives the small-signal noise of one operating point, while the
converter is a sampled, switching circuit, and KLU breaks .noise; a seeded transient-noise run
(trrandom sized from a .noise of the starving devices) is the route and is not built. Hand estimates
show that noise (design review R9) is the converter's open problem:

- kT/C of each hold node (1 fF and about 0.7 fF of gates and junctions): about 1.6 mV rms at 25 C,
  2.2 mV rms between the two held nodes;
- each line's starving nmos integrates its thermal noise over its fall: sigma = sqrt(2 k T gamma /
  (gm T)), with gm about 80 uS (gmid table, nmos lvt tt vgs 0.35) and T about 15 ps: about 2.5 mV rms
  a line.

Against the converter's share of the budget (40 fs, 0.5 mV at 80 ps/V) this is about ten times too
much. Both terms fall as the square root of the capacitance: a hold capacitance of about 40 fF a node
would bring kT/C to 0.3 mV, but the input capacitance limit (10 fF) forbids it at vin; the starving
devices and their node would have to grow about 30 times at equal delay (a few fJ more a conversion).
