# Receiver clock path and demux

## Blocks

| block | ports | function |
|---|---|---|
| rx_ckrx | wckp wckn ck ckb vdd vss | forwarded 6 GHz clock to CMOS rails: two stages of ac-coupled, self-biased inverters per leg, then two inverter stages with weak cross-coupling between the legs |
| rx_ckbuf | ck ckb ck3 ck15 en_e en_o ck3o ck3ob ck15o ck15ob vdd vss | launch pulses en_e (from ck) and en_o (from ckb); true and complement of the bench's 3 and 1.5 GHz clocks |
| rx_dmx | d ck q vdd vss | static clocked-CMOS master-slave flip-flop, taking d on the rising edge of ck; each latch held by its own inverter and a clocked inverter while closed |

### Forwarded clock input

Each leg is ac-coupled (100 fF), so the common mode at the pins is free between the rails. The lane
terminates each leg with 100 ohm to vdd and 100 ohm to vss, 50 ohm at vdd/2. The receiver is sized
for a swing of 150 mV peak to peak on each leg (300 mV differential) at 6 GHz. Each of the first two
inverters sits at its own trip point through its feedback resistor, so neither the trip points of
the corner nor the mismatch of the second stage move the crossing; the two cross-coupled pairs behind
them align ck with ckb. A deck that simulates rx_ckrx starts wck at its mean value (so that the coupling
capacitors start charged to it) and gives ck and ckb a starting state with `.ic v(ck)=0 v(ckb)=vdd`:
with no input the receiver's operating point is a balanced latch that Newton iteration does not find.

### Launch pulses

en_e = NAND(ck inverted, ck inverted and delayed by four inverters): it rises one gate after ck rises
and falls a delay line after ck falls, about 115 ps wide at tt. en_o is the same circuit on ckb. The
pulse widens at ss (the table below), which shortens the converters' reset time to about 36 ps there.
Each en is loaded in the bench with 6 fF + {cwire}; the gates that rx_dvtc (8 of 2 fins) put on it
are about 0.5 fF, the rest is wire (rx_pd no longer takes a clock).

### Demux tree, one decision stream (9 flops; 6 streams: even and odd, H M L)

    f1a  d    ck3o   q1a        f2a  q1a ck15o  w0        f2c  q1r ck15o  w2
    f1b  d    ck3ob  q1b        f2b  q1a ck15ob p1        f2d  q1r ck15ob p3
    f1r  q1b  ck3o   q1r        f2br p1  ck15o  w1        f2dr p3  ck15o  w3

All four outputs change together, one clock-to-q after ck15o rises. In time order the word is
w3, w1, w2, w0 (w0 the newest symbol); which symbol starts a word is set by the bench's ck15 phase and
is found by the logic's word alignment. ck3o drives 12 flop clock pins, ck3ob 6, ck15o 24, ck15ob 12.

## Clock phase rule

The even and odd decision streams change 83.3 ps apart, so every ck3o and ck3ob edge must fall in the
window from an even change to the next odd change (or the one after it; both windows are alike):

- ck3 rises at the rx_ckbuf pin `ck3_phase_ps` after a rising edge of the receiver's ck (crossings at
  vdd/2); `ck3_phase_wck_ps` gives the same edge after the rising zero crossing of wckp - wckn at the
  receiver pins.
- ck15 rises at its pin `ck15_phase_ck3_ps` after a rising edge of ck3. Its window is wide (about
  +-140 ps at tt), so one value serves every corner.
- ck3 and ck15 are the bench's sources through 50 ohm with 15 ps edges, as in this bench.

The lane bench does not use this rule: it places ck3 by its own figure after the even launch of
its clock run (Lane bench, The lane deck).

The rule takes each decision stream's changes from the phase-detector bench: d rises (a 10 ps
decision) `d_change_min_ps` and falls (a 0.1 ps decision) `d_change_max_ps` after its own launch pulse
rises, with the edges at the detector about 120 ps after the launch: 143.2 and 167.8 ps at tt, 159.4
and 187.5 ps at ss, 140.9 and 159.7 ps at ff (runs/pd/C; `DATA_AFTER_EN` in the bench). A later arrival
of the edges moves ck3 by the same amount. The windows of d at each corner and the arithmetic of one
phase for all corners are on the phase-detector page (Demux clock rule).

## Figures

Schematic (transistor) runs of `python3 bench/rxclock.py --corner C` on the static demux flop
(Design failures: Demux flop at a parked clock, slow and cold), run folders outside the project, not
kept. On the flop before it, the clock deck of this bench found no operating point at tt (and at ss
and 0 °C); the figures of that flop at ss were 28 / 8 ps of setup / hold and 8.1 / 6.0 ps of slack.
The clock path and the tree carry mismatch at the deck's seed (1); the worst of seeds 1 to 6 is given
for the clock path (clock path alone, tree clock pins as their first stages); the flop sweep is
nominal. Clock figures are taken from 3 ns on: the coupling capacitors of rx_ckrx settle from the
start over about 1.5 ns.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| duty_error_ps (ck / ckb), seed 1 | 0.59 / -1.30 | 0.05 / -1.69 | 0.92 / -1.05 | <= 2 |
| duty_error_worst_ps, 6 seeds | -1.33 | -1.85 | -0.96 | <= 2 |
| skew_eo_ps, seed 1 | 0.96 | 1.33 | 0.94 | <= 2 |
| skew_eo_worst_ps, 6 seeds | -2.05 | -3.45 | -1.54 | <= 2 |
| en_width_ps (e / o) | 115.1 / 113.5 | 130.9 / 129.3 | 108.1 / 106.3 | about 115 at tt |
| ckrx_delay_ps (wck crossing to ck) | 42.2 | 52.3 | 32.8 | |
| ckrx_rj_ps (estimate) / bound | 0.107 / 0.239 | 0.138 / 0.325 | 0.093 / 0.213 | <= 0.15 |
| ck3_skew_ps / ck15_skew_ps (true to complement) | 1.48 / 0.01 | 2.50 / 0.29 | 0.90 / -0.10 | |
| dmx_setup_ps / dmx_hold_ps | 24 / 0 | 32 / -4 | 20 / 0 | |
| clk_to_q_ps | 31.6 | 42.4 | 25.3 | |
| dmx_setup_slack_ps / dmx_hold_slack_ps | 16.5 / 15.2 | 12.1 / 10.0 | 21.3 / 20.6 | >= 15 |
| ck3_phase_ps (after ck rising) | 43.6 | 67.6 | 34.1 | |
| ck3_phase_wck_ps (after wck rising) | 85.8 | 119.9 | 67.0 | |
| ck15_phase_ck3_ps | 207.4 | 223.2 | 199.7 | |
| dmx_errors (bits compared) | 0 (52) | 0 (52) | 0 (52) | 0 |

The CPU of these runs was not measured (they ran beside other benches).

### At the crossed corners

The same bench at the crossings of Corners and wire load (ss devices at 0 °C; ff devices at 105 °C and
0.665 V; ss with resistors and capacitors at 0.85; ff with them at 1.15), on the static flop, with each
crossing's header handed to the bench as signoff does (outside the sign-off; folders not kept). The
data windows are those of the crossing's process (`DATA_AFTER_EN`), not measured at the crossing.

| figure | slow, cold | fast, hot, low supply | ss, fast passives | ff, slow passives | limit |
|---|---|---|---|---|---|
| duty_error_worst_ps, 6 seeds | -1.46 | -1.45 | -1.89 | -0.91 | <= 2 |
| skew_eo_worst_ps, 6 seeds | -3.98 | -1.55 | -2.80 | -1.67 | <= 2 |
| en_width_ps (e) | 125.7 | 113.7 | 128.7 | 108.2 | about 115 at tt |
| ckrx_rj_ps (estimate) | 0.118 | 0.129 | 0.152 | 0.085 | <= 0.15 |
| dmx_setup_ps / dmx_hold_ps | 30 / 0 | 24 / 0 | 32 / -4 | 20 / 0 | |
| clk_to_q_ps | 39.7 | 30.0 | 42.4 | 25.3 | |
| dmx_setup_slack_ps / dmx_hold_slack_ps | 11.2 / 9.0 | 19.4 / 18.6 | 12.0 / 9.9 | 21.6 / 20.6 | >= 15 |
| dmx_errors (bits compared) | 0 (52) | 0 (52) | 0 (52) | 0 (52) | 0 |

On the flop before, the clock deck found no operating point at slow and cold. The even/odd skew at slow
and cold (-3.98 ps over six seeds) is the widest seen; no skew trim is built (signoff/pending,
rxclock_skew_seeds).

The tree runs both shown streams (even H, odd H) on a PRBS-7 stream each for 6 words of 1.5 GHz;
the other four streams load the clocks with the first stage of each of their flops.

The demux rows take d's changes from the phase-detector bench (each stream's d changes 19 to 28 ps
apart over a corner's decisions). For the lane, no single ck3 phase keeps 15 ps of slack at every
corner: the best, ck3 rising 59 ps after ck rising, left -2.4 ps (ss setup and ff hold) by the printed
slacks of the flop before (arithmetic, not a run); ss alone leaves 12.1 / 10.0 ps at its own phase on
the static flop. ck15 rising 230 ps after ck3 rising serves all
three corners (its window is about +-140 ps).

`ckrx_rj_ps` is a small-signal estimate: the integrated output noise (1 MHz to 100 GHz, .noise at the
balanced operating point, mismatch at seed 1) of the first stage's differential output over its slope
at the crossing in the clock run. Referred at the second stage's output it reads higher
(`ckrx_rj_bound_ps`), because the second stage's small-signal gain exceeds the gain it has on the
large clock swing; that figure is an upper bound.

Setup and hold are the flop's own: data timing swept in 2 ps steps against one clock edge until the
flop takes the wrong value, its clock-to-q grows by more than 10 %, or q glitches.

## Open

- The even/odd skew is within 2 ps at the deck's seed at every corner, but not at every seed (worst
  -3.5 ps at ss over six seeds): a trim of the launch pulses (a switched load on en_e and en_o) would
  hold it.
- The launch pulse widens to about 130 ps at ss, leaving the converters about 36 ps of reset.
- The demux slack at ss (12.1 / 10.0 ps; 11.2 / 9.0 ps slow and cold) and one ck3 phase for every corner are not met: even and odd
  streams share ck3o and ck3ob edges 83.3 ps apart while d spreads by up to 28 ps and drifts by about
  30 ps against ck between ss and ff. A ck3 in quadrature for the odd trees would leave about 40 ps
  (phase-detector page, Demux clock rule).
