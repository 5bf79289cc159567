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
ck6, ck3, ck15 -> tx_ckbuf each -> ck, ckb
```

## Blocks and ports

| cell | ports (supplies last) | function |
|---|---|---|
| `tx_mux2` | d0 d1 ck ckb q vdd vss | d0 and d1 taken together at the rising edge of ck (d0 by a latch open while ck is low; d1 by two latches in series, low then high); q = d0 while ck is high, d1 while ck is low. Select by clocked inverters, so each output edge follows a clock edge. |
| `tx_mux2hr` | d0 d1 ck ckb q vdd vss | the same function at 6 GHz, with a 4/13/36-fin output chain that drives six pre-drivers (MSB) or three (LSB) |
| `tx_predrv` | in pu pd vdd vss | in high drives the pad high (pu low, pd low). pu = nand(in, not pd) and pd = nor(in, not pu): each SST device turns on only once the other is off (break before make) |
| `tx_sst` | pu pd pad vddq vss | one slice: lvt PMOS (76 fins) + 330 ohm to vddq, lvt NMOS (52 fins) + 330 ohm to vss; about 430 ohm at tt |
| `tx_ckbuf` | ckin ck ckb vdd vss | ck = ckin, ckb its complement; one inverter against an always-on pass gate, two-inverter outputs, weak cross-coupled pairs that align the phases |
| `tx` | dm_0..dm_7 dl_0..dl_7 ck6 ck3 ck15 pad vdd vddq vss | 3 tx_ckbuf, 12 tx_mux2, 2 tx_mux2hr, 9 tx_predrv, 9 tx_sst; {cpad} at the pad, {cwire} on every net |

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
- Clock buffers: one cell, sized for ck15's load (eight muxes, about 120 fins on each phase).

## Figures (schematic, transistors)

Bench `python3 bench/tx.py --corner C` (run folder runs/tx/C, 2026-12-20): bench sources through 50 ohm
with 17 ps edges, supplies through 0.1 nH and 20 pF + 0.5 ohm, 100/100 ohm termination to an ideal
receiver supply and 200 fF at the receiver's pad. Pattern: two words of level 0, one word (8 symbols) of
each level 0, 1, 2, 3, one word of 0, 3, 0, 3 ..., 32 PRBS-7 symbols (Gray pairs mapped to levels),
one word of 0. Levels are the mean of symbols 2 to 7 of each level word.

| figure | tt | ss | ff |
|---|---|---|---|
| rlm (>= 0.90) | 0.974 | 0.989 | 0.965 |
| v0, mV | 171.7 | 178.8 | 164.0 |
| v1, mV | 291.6 | 280.6 | 302.1 |
| v2, mV | 411.9 | 384.0 | 439.5 |
| v3, mV | 529.7 | 485.7 | 573.6 |
| Ron share, % (<= 30) | 23.9 | 27.9 | 22.7 |
| pre-driver edge 10-90 %, ps (<= 15) | 13.2 | 17.8 | 11.0 |
| MSB/LSB skew, ps (<= 2) | 0.68 | 1.19 | 0.61 |
| 2:1 duty error, ps (<= 2) | 0.46 | 0.97 | 0.79 |
| clock buffer duty error, ps (<= 2) | 0.73 | 0.92 | 0.56 |
| clock buffer delay (ck15), ps | 27.5 | 36.0 | 23.0 |
| latency, ck15 edge to pad, ps | 362 | 399 | 338 |
| VDDQ current at level 0, mA | 0.13 | -0.01 | 0.11 |
| level 1, mA | 2.59 | 1.94 | 3.43 |
| level 2, mA | 3.95 | 3.11 | 4.96 |
| level 3, mA | 3.61 | 3.06 | 4.14 |
| VDDQ current ripple, mA | 3.83 | 3.12 | 4.85 |
| VDDQ bounce p-p (PRBS part), mV (target 20) | 39.5 | 31.8 | 47.5 |
| TX energy (VDD + VDDQ), pJ/symbol | 0.220 | 0.176 | 0.274 |
| PRBS symbols decoded wrong (of 32) | 0 | 0 | 0 |
| all symbols decoded wrong (of 72) | 0 | 0 | 0 |

The pre-driver edge is the slowest 10-90 % edge at an SST gate; mux_skew is the largest MSB/LSB
difference at the 2:1 outputs, duty_error is |UI(d0) - UI(d1)| / 2 there; ckbuf_duty_error is the
largest |high time - T/2| of the three buffered clocks. iq_k is the mean VDDQ current while level k is
held: the supply current follows the level (ripple iq_ripple_ma); the levelling legs of R6 are not built
this round, and the VDDQ bounce (vddq_pp_mv, during the PRBS part with the bench's 0.1 nH) is above the
20 mV target.

A longer pattern, `python3 bench/tx.py --corner C --symbols 128` (run folders runs/tx/C_prbs128, tt,
ss and ff): 128 PRBS-7 symbols, 168 symbols in all, none decoded wrong at the pad at any corner; the
other figures as in the table. This shows the tree's order and timing, not an error rate.

![pad at tt](plots/tx_pad_tt.png)

The pad trace (tt) shows a short glitch on 1 <-> 2 transitions: break before make leaves the MSB unit
off for about 13 ps while the LSB unit has already turned on.
