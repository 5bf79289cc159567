# Transmitter

One pin's PAM-4 transmitter: two bit planes (MSB, LSB) of eight 1.5 GBd streams each, serialised by a
CMOS mux tree to 12 GBd and driven onto the pad by a 2x/1x source-series-terminated (SST) driver of nine
identical 450 ohm slices. The level above, `spice/tx.sp`, holds only leaf instances.

```
             ck15         ck3 (inverted)   ck6 (inverted)
dm_0,dm_4 -> mux2 ma0 -+
dm_2,dm_6 -> mux2 ma1 -+-> mux2 mb0 -+
dm_1,dm_5 -> mux2 ma2 -+             +-> mux2hr -> msb -> 6 x predrv -> 6 x sst -+
dm_3,dm_7 -> mux2 ma3 -+-> mux2 mb1 -+                                          +-> pad (cpad) -> 100/100 ohm
dl_*      -> same tree ......................-> mux2hr -> lsb -> 3 x predrv -> 3 x sst -+
                                         the nine pu -> tx_level: legs vddq -> vss, away from the pad
ck6, ck3, ck15 -> tx_ckbuf each -> ck, ckb
```

## Blocks and ports

| cell | ports (supplies last) | function |
|---|---|---|
| `tx_mux2` | d0 d1 ck ckb q vdd vss | d0 and d1 taken together at the rising edge of ck (d0 by a latch open while ck is low; d1 by two latches in series, low then high); q = d0 while ck is high, d1 while ck is low. Select by clocked inverters, so each output edge follows a clock edge. |
| `tx_mux2hr` | d0 d1 ck ckb q vdd vss | the same function at 6 GHz, with a 4/13/36-fin output chain that drives six pre-drivers (MSB) or three (LSB) |
| `tx_predrv` | in pu pd vdd vss | in high drives the pad high (pu low, pd low). pu = nand(in, not pd) and pd = nor(in, not pu): each SST device turns on only once the other is off (break before make) |
| `tx_sst` | pu pd pad vddq vss | one slice: lvt PMOS (76 fins) + 330 ohm to vddq, lvt NMOS (52 fins) + 330 ohm to vss; about 430 ohm at tt |
| `tx_level` | pu0..pu8 vddq vss | levelling legs from vddq to vss, gated by the nine slices' pu: they draw at each level what the pull-ups do not, so that the driver's vddq current is nearly the same at every level |
| `tx_ckbuf` | ckin ck ckb vdd vss | ck = ckin, ckb its complement; one inverter against an always-on pass gate, two-inverter outputs, weak cross-coupled pairs that align the phases |
| `tx` | dm_0..dm_7 dl_0..dl_7 ck6 ck3 ck15 pad vdd vddq vss | 3 tx_ckbuf, 12 tx_mux2, 2 tx_mux2hr, 9 tx_predrv, 9 tx_sst, 1 tx_level; {cpad} at the pad, {cwire} on every net |

## Clocks, serialisation order and latency

The three clocks ck6, ck3, ck15 rise together (bench: 50 % crossings at the same instant). The 1.5 GHz
stage takes dm_k and dl_k at the rising edge of ck15; hold them from half a ck15 period before that edge to
half a period after it (the bench changes them at the falling edge of ck15). The 3 GHz stage runs on the
inverted ck3 and the 6 GHz stage on the inverted ck6, so that each stage takes its inputs away from their
transitions.

Order at the pad: dm_0/dl_0 first, then 1, 2, ... 7, one symbol (83.3 ps) each; level k = 2 dm + dl.
Data must be stable around the ck15 edge that takes the word (time t). The stages then take it at
t (1.5 GHz stage), t + 167 and t + 500 ps (3 GHz stage), t + 250, 417, 583 and 750 ps (6 GHz stage,
two symbols each). The symbol of dm_0 starts on the pad at t + latency and dm_k at t + latency + k x 83.3
ps, latency being 362 ps at tt, 399 ps at ss and 338 ps at ff (from the 50 % crossing of the bench's ck15
source to the pad's crossing halfway between the two levels; runs below).

## Sizing

- SST slice: 450 ohm at tt, 330 ohm series R and lvt devices of 76 (PMOS) and 52 (NMOS) fins: Ron
  98/105 ohm tt, 150/147 ohm ss, so the Ron share stays below 30 % at ss and the pull-up and pull-down
  match at the slow corner, where the row is locked. 9 slices: 48 ohm at tt.
- Pre-driver: the SST gates are 4.5 fF (PMOS) and 3.1 fF (NMOS) (gmid table, lvt cgg 0.059 fF a fin).
  The turn-off devices (38 and 28 fins lvt) set the slow edges; the turn-on stacks (2 x 40 fins) wait
  for the other gate's sensor.
- 2:1 at 6 GHz: 3-fin latches, 6/7-fin select (p wider for equal rise and fall at tt and ss), 4/13/36-fin
  output chain; the MSB one drives six pre-drivers and the LSB one three, 0.7 to 1.2 ps apart.
- Levelling legs: see VDDQ current levelling below; 38 fins of leg gates on every pu.
- Clock buffers: one cell, sized for ck15's load (eight muxes, about 120 fins on each phase).

## Figures (schematic, transistors)

Bench `signoff sim signoff/initap.toml tx --corner C` (run folder runs/tx_C, 2026-12-21): bench sources
through 50 ohm with 17 ps edges, supplies through 0.1 nH and 20 pF + 0.5 ohm, 100/100 ohm termination to
an ideal receiver supply and 200 fF at the receiver's pad, an ammeter at the transmitter's vddq pin.
Pattern: two words of level 0, one word (8 symbols) of each level 0, 1, 2, 3, one word of 0, 3, 0, 3 ...,
32 PRBS-7 symbols (Gray pairs mapped to levels), one word of 0. Levels are the mean of symbols 2 to 7 of
each level word.

| figure | tt | ss | ff |
|---|---|---|---|
| rlm (>= 0.90) | 0.976 | 0.989 | 0.967 |
| v0, mV | 171.7 | 178.8 | 164.0 |
| v1, mV | 291.6 | 280.6 | 302.0 |
| v2, mV | 411.9 | 383.9 | 439.4 |
| v3, mV | 529.8 | 485.7 | 573.7 |
| output resistance from the swing, ohm | 47.8 | 58.3 | 39.7 |
| Ron share, % (<= 30) | 23.9 | 27.9 | 22.7 |
| pre-driver edge 10-90 %, ps (<= 15): pu, pd | 12.9, 13.2 | 17.6, 17.9 | 11.2, 11.1 |
| pad edge 10-90 % between levels 0 and 3, ps | 32.4 | 44.1 | 24.3 |
| MSB/LSB skew, ps (<= 2) | 0.71 | 1.19 | 0.61 |
| 2:1 duty error, ps (<= 2) | 0.48 | 0.91 | 0.79 |
| clock buffer duty error, ps (<= 2) | 0.73 | 0.93 | 0.56 |
| clock buffer delay (ck15), ps | 27.5 | 36.0 | 23.0 |
| latency, ck15 edge to pad, ps | 362 | 400 | 339 |
| VDDQ pin current at levels 0, 1, 2, 3, mA | 3.87, 3.90, 4.03, 3.95 | 2.77, 2.95, 3.18, 3.29 | 5.16, 5.01, 5.02, 4.65 |
| VDDQ pin current, PRBS part: peak-to-peak, over a one-UI mean, mA | 7.65, 1.40 | 4.82, 1.40 | 11.45, 1.84 |
| VDDQ bounce p-p (PRBS part), mV (target 20) | 10.5 | 9.3 | 13.9 |
| TX energy (VDD + VDDQ), pJ/bit; VDDQ alone | 0.165; 0.118 | 0.125; 0.085 | 0.214; 0.157 |
| PRBS symbols decoded wrong (of 32) | 0 | 0 | 0 |
| all symbols decoded wrong (of 72) | 0 | 0 | 0 |

The pre-driver edge is the slowest 10-90 % edge at an SST gate; mux_skew is the largest MSB/LSB
difference at the 2:1 outputs, duty_error is |UI(d0) - UI(d1)| / 2 there; ckbuf_duty_error is the
largest |high time - T/2| of the three buffered clocks. The output resistance is 50 ohm x (vdd / (v3 -
v0) - 1), the bench's termination being 50 ohm to half the supply. vddq_level_ma_k is the mean pin
current while level k is held; vddq_ripple_ma its peak-to-peak over the PRBS part, vddq_ripple_ui_ma the
same of its one-UI running mean. The bench also prints iq_k, the same mean taken at the supply source,
where the decoupling's ringing after each level step adds up to 0.3 mA.

A longer pattern, `python3 bench/tx.py --corner C --symbols 128` (run folders runs/tx/C_prbs128, tt,
ss and ff): 128 PRBS-7 symbols, 168 symbols in all, none decoded wrong at the pad at any corner; the
other figures as in the table (runs of 2026-12-20, before the levelling legs). This shows the tree's
order and timing, not an error rate.

![pad at tt](plots/tx_pad_tt.png)

The pad trace (tt) shows a short glitch on 1 <-> 2 transitions: break before make leaves the MSB unit
off for about 13 ps while the LSB unit has already turned on.

## VDDQ current levelling

An SST pull-up draws from VDDQ only what flows into the pad, so the unlevelled driver's VDDQ current
followed the level: 0, 2.84, 4.03 and 3.60 mA at tt, the middle levels highest because the pull-ups
and pull-downs then also carry current through each other. `tx_level` adds legs from VDDQ to VSS that
never touch the pad, each gated by a slice's own pu. pu is high exactly while that slice's pull-up is
off, so an NMOS leg turns on as its pull-up turns off, with no gate of its own in between. Because the
missing current is not linear in the level (0, 2.84, 4.03, 3.60), one leg per slice cannot level it;
the legs are decoded instead: an MSB leg (on at levels 0 and 1, 2.8 kohm and 6 fins) draws the gap
between levels 1 and 2, an MSB-under-LSB stack (on at level 0 only, 650 ohm and 16 + 29 fins) draws
the rest at level 0, and a two-PMOS stack with no resistor (on at level 3 only, 3 + 3 fins) draws the
small gap between levels 2 and 3, which grows at ff and almost vanishes at ss as the PMOS current does.
Six of each pair one MSB slice with one LSB slice, so every pu carries the same 38 fins of leg gates
and the nine pre-drivers stay matched.

| figure (bench runs) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| VDDQ current at levels 0-3, mA | 0.00, 2.84, 4.03, 3.60 | 3.87, 3.90, 4.03, 3.95 | 0.00, 2.14, 3.17, 3.06 | 2.77, 2.95, 3.18, 3.29 | 0.00, 3.66, 5.02, 4.12 | 5.16, 5.01, 5.02, 4.65 |
| spread of the four, mA | 4.03 | 0.17 | 3.17 | 0.52 | 5.02 | 0.51 |
| PRBS part, one-UI mean p-p, mA | 4.27 | 1.40 | 3.58 | 1.40 | 5.31 | 1.84 |
| PRBS part, p-p as drawn, mA | 8.56 | 7.65 | 6.02 | 4.82 | 11.79 | 11.45 |
| VDDQ bounce p-p, mV (target 20) | 39.5 | 10.5 | 31.8 | 9.3 | 47.5 | 13.9 |
| rlm | 0.974 | 0.976 | 0.989 | 0.989 | 0.965 | 0.967 |
| output resistance, ohm | 47.8 | 47.8 | 58.4 | 58.3 | 39.7 | 39.7 |
| pre-driver edge pu, pd, ps | 11.9, 13.2 | 12.9, 13.2 | 15.8, 17.8 | 17.6, 17.9 | 10.3, 11.0 | 11.2, 11.1 |
| pad edge, ps | 31.6 | 32.4 | 43.2 | 44.1 | 23.6 | 24.3 |
| TX energy, pJ/bit (VDDQ alone) | 0.110 (0.063) | 0.165 (0.118) | 0.088 (0.048) | 0.125 (0.085) | 0.137 (0.081) | 0.214 (0.157) |

Before: run folders runs/tx_C_before, the same bench on the driver without `tx_level`; the output
resistance, the pu and pd edges and the pad edge were added to the bench afterwards and measured on
those runs' waveforms. After: runs/tx_C. The levels and the output resistance do not move (the legs
never reach the pad); the level spread falls to 4 % of the unlevelled driver's at tt, 16 % at ss and
10 % at ff. What remains in the PRBS part is mostly the pad's own charge: a 0 to 3 edge puts about
400 fF x 0.36 V on the two pads within one UI, up to 1.7 mA over that UI at tt, which no leg can take
back, and the peak-to-peak as drawn is mostly that spike. The legs alone, driven by 15 ps ramps on pu
(tt), start to draw at pu = 0.38 V, reach full current with pu at the rail and stop within 10 ps of the
start of pu's fall, while the lvt pull-ups are off once pu passes about 0.45 V: a short dip after 3 to
0 edges remains.

The legs cost 0.055 pJ/bit at tt (0.037 ss, 0.077 ff), the lane's row moving from 0.48 to about 0.54
against 0.9, and 38 fins of gate on each pu: the pu edge grows by 1.0 ps at tt and 1.8 ps at ss, the
pad edge by 0.7 to 0.8 ps, and the slowest edge, the pd edge at ss, by 0.12 ps (17.8 to 17.9 ps against
15, still pending); pu and pd are now within 0.3 ps of each other at ss, so that repair must speed
both. At ss the level-0 stack is device-limited and draws 0.4 mA less than level 2.

For a neighbour's driver in the lane (switched conductances), the legs draw at levels 0 to 3, from vddq
to vss: 3.87, 1.06, 0 and 0.35 mA at tt (2.77, 0.81, 0, 0.23 at ss; 5.16, 1.35, 0, 0.53 at ff), on top
of the pull-up current that the model already draws; a pwl of the level source gives the same timing,
since the legs switch with the pull-ups.
