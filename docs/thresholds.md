# Threshold lines and phase detectors

Each threshold of a phase is a line (rx_tline, the N path from the converter's outn), a matched buffer
(rx_tbuf, the P path from outp) and a phase detector (rx_pd) that decides which edge arrived first.

## Blocks

| block | ports | function |
|---|---|---|
| rx_tline | in out c_0..c_4 t_0..t_4 w2_0..w2_4 w1_0..w1_4 s2h s2m s2l s1h s1m s1l vdd vss | six inverters: input stage, coarse node, restore, tap-2 and trim node, tap-1 node (last), output stage; rising in gives rising out |
| rx_tbuf | in out w2_0..w2_4 w1_0..w1_4 s2h s2m s2l s1h s1m s1l vdd vss | the same line with coarse and trim held at code 16 |
| rx_pd | a b rck up dn q qb d vdd vss | arbiter with metastability filter, select drivers, hold latch, retiming flop |

## Line and buffer

The line is a chain of six inverters. The banks hang on the outputs of the second (coarse), fourth
(three tap-2 banks and the trim) and fifth (three tap-1 banks) inverters, so that the tap-1 node is the
last before the output stage. Every bank bit is a capacitor from the node whose far plate two NMOS
switches in series ground: the code switch next to the capacitor and the select switch next to ground.
The switches see full gate drive on either edge, and a bit whose code is 0 is cut off from its select,
so a weight code of 0 gives no tap. The coarse and trim bits have the code switch only. The switches of
bit k have 2^k fins and the capacitors are sized up over 2^k units to make up for the fixed wire load on
their far plates (cwire and the switch junctions), which keeps the bits binary.

The buffer is the same netlist with the coarse and trim gates tied to code 16, so that it equals the
line at code 16/16 at every corner and under the same wire load. Its tap banks are the other halves of
the tap pairs.

| code | bits | zero | direction |
|---|---|---|---|
| coarse c | 5, offset binary | 16 | a lower code shortens the line and raises the threshold |
| trim t | 5, offset binary | 16 | as coarse, for offset only |
| tap-2 w2, tap-1 w1 | 5, binary | 0 | weight of the three banks of each tap |
| s2x, s1x | one a bank | | high connects the bank |

The top level drives the line's selects from dn and the buffer's from up of the deciding phase
detector (q and qb for tap-2), so a previous symbol above a threshold shortens the line against the
buffer and raises every threshold of the next symbol, while the mean of the two delays stays put.

## Phase detector

The arbiter is a cross-coupled NAND2 pair in slvt. In each NAND the input device sits at the bottom of
the NMOS stack and its PMOS has one fin, so the resolving nodes carry little more than the cross pair.
The metastability filter passes a grant only once the two nodes have split by a threshold voltage, so
up and dn are both low while the arbiter is idle or undecided. Two inverters (4 and 16 fins) drive each
grant into the select gates of three banks (93 fins and wire). The hold latch is a NAND set-reset pair
whose set and reset gates take a, b and the grant, so that it is written only while both inputs are
high; when an input falls the gates close before the grant that the falling inputs leave behind can
arrive. The retiming flop is a static master-slave flop that takes the latch on the rising edge of rck.

## Benches

`bench/tap.py` measures nominal devices at one corner. Line and buffer inputs come from a bench pulse
(18 ps edges, 115 ps wide, once every 166.7 ps) through 50 ohm and two inverters, with 0.7 fF for the
other lines on the converter output and 0.5 fF of phase-detector input on every output. Selects and
codes are static. It prints the tap-1 full swing between all tap-1 selects at the previous-high state
(line selects low, buffer selects high) and at the previous-low state, for every w1 code, and from these
the range, the monotonic flag and the smallest step; tap-2 swing at w2 = 31; coarse and trim steps;
the movement of the mean of line and buffer delay between decision states; the sign and the symmetry
of the taps about the code-0 threshold. The arbiter is driven with the P edge 0.1 ps and 0.01 ps ahead
(tau from the two resolve times). The loop deck lets one arbiter, deciding at 0.1 ps, drive the tap-1
selects of three buffers through its own select driver; the buffers' edges arrive at their outputs at
several times after the arbiter's later input, and `loop_ps` is the earliest arrival whose delay is
within 0.1 ps of the settled one. `--parts sweeps` or `--parts decisions` runs one half.

`bench/trim.py` loops over fixed seeds (101, 102, 103) with `.param mism=1`. For each seed it builds
the H, M and L sets (coarse 3, 16, 29) with the trim at 16, finds the input time difference at which
each decision flips by stepping it by 0.3 ps from one cycle to the next, chooses the trim code from the
nominal trim curve, and finds the flip again. The offset is the flip less that of nominal devices. The
pad figures use a constant converter gain of 80 ps/V, the typical figure, because the converter is
measured by its own bench; the flip is found to within 0.15 ps (1.9 mV).

## Figures

Schematic (transistor) figures. Each bench writes its decks and logs under runs/BENCH/CORNER.

Tap bench at ss (run runs/tap/ss_sweeps: the delay-sweep decks of the first full run of bench/tap.py at
ss, nominal devices, whose line and buffer netlists equal those committed; the mean shift is taken
from its logs with the arithmetic now in the bench, which compares decision states at the same codes):

| figure | ss | target |
|---|---|---|
| tap1_range_ps | 12.37 | >= 8 (specification, slow corner) |
| tap1_monotonic | 1 | 1 |
| tap1_lsb_ps, smallest step | 0.399, 0.198 (carry 15 to 16) | |
| tap-1 swing at w1 = 0 | 0.001 ps | 0 |
| tap2_range_ps | 9.44 | >= 4 |
| coarse_lsb_ps, range | 0.76, -12.2 to +11.4 ps | <= 0.5 ps, about +-7 ps at tt |
| trim_lsb_ps, range | 0.45, 14.0 ps | <= 6 mV at the pad |
| line delay at code 16/16 | 95.1 ps | |
| mean_shift_ps | 0.000 | about 0 |
| idle state against a decision state | -3.09 ps on both paths | common to line and buffer |
| sign_ok, symmetry_ps | 1, 0.000 | 1, about 0 |

The trim curve at tt (run runs/trim/tt, trimcurve deck, nominal devices) gives 0.254 ps a step, -4.09 to
+3.78 ps (-51 to +47 mV at 80 ps/V), and a line delay of 64.1 ps at code 16/16.

Decisions and the tap-1 loop (bench/tap.py --parts decisions, nominal devices):

| figure | tt (run runs/tap/tt) | ss (run runs/tap/ss) | target at ss |
|---|---|---|---|
| pd_resolve_ps (0.1 ps, later input to up at 50 %) | 37.6 | 52.5 | <= 35 |
| pd_tau_ps | 1.81 | 2.66 | <= 4 |
| pd_reset_ok (winners alternating at 0.1 ps) | 1 | 1 | 1 |
| loop_ps (later input to a settled tap-1 edge at the output) | 49.3 | 71.7 | |
| loop_setup_margin_ps (83.3 - 10 - loop) | 24.0 | 1.6 | >= 0 |

The loop is found on a grid of about 4 ps of arrival times, so it is an upper bound by up to one step.

The first lane found the converter's gain near vref about three times the 80 ps/V that the banks were
sized for, so every bank reaches about a third of the millivolts it needs at the pad (lane bench, tt,
seed 11, sign-off run: coarse 1.6 mV, trim 0.93 mV and tap-1 full swing 0.81 mV a code). Enlarged banks were tried and
reverted (Design failures, Lane).

## Open points

- The arbiter resolves 0.1 ps in more than 35 ps at ss; the loop closes with the margin above.
- The coarse step at ss is 0.76 ps, above 0.5 ps; the placement step at the pad depends on the
  converter's gain at ss, which is measured elsewhere.
- At ff the tap-1 decks of a bench run stopped before its static and decision decks (runs/tap/ff) give a
  full swing of 3.58 ps, monotonic, with 0.075 ps left at w1 = 0; the drop from 12.4 ps at ss is not
  understood yet and must be explained before the ff figures are used.
- The tt delay sweeps and the trim residual over the seeds have not been run to the end.
- A stalled select (arbiter still undecided) leaves both halves of a tap pair out, which moves line and
  buffer together by about 3 ps at ss and leaves the threshold where the code-0 tap puts it.
