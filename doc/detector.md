# Phase detector, select latch, retimed output and demux flop

One rx_pd per threshold and phase decides which of its two edges came first, drives the other phase's
tap-1 selects with the grant, holds the decision for the own phase's tap-2 selects, and hands the
demux a retimed decision d. rx_dmx is the flip-flop of the 2:8 demux tree behind d.

| block | ports | function |
|---|---|---|
| rx_pd | a b up dn q qb d vdd vss | arbiter with equaliser and metastability filter, select latch, tap-2 select drivers, retimed output; no clock |
| rx_dmx | d ck q vdd vss | positive-edge flip-flop of the demux tree |
| rx_dcopy | ck mode d_h d_m d_l t_h t_m t_l c_h c_m c_l s3h s3m s3l p3h p3m p3l s4h s4m s4l p4h p4m p4l vdd vss | copies of the decisions 3 and 4 UI back for one phase's tap-3 and tap-4 selects |

a is the P edge (from rx_tbuf), b the N edge (from rx_tline); each is the tap-1 node of its cell, with no
buffer between. up is high after a won (q = 1, the pad above the threshold), dn after b won, and
exactly one of them is high from the first decision on. The arbiter resets when its inputs fall, which
they do with the launch pulse (115 ps wide at tt, 131 ps at ss, 108 ps at ff).

## rx_pd (28 devices)

- Arbiter: a cross-coupled NAND pair in slvt, the input device at the foot of each stack and the
  cross device's drain on the node. The NMOS (cross 12 fins, input 24 fins) is wide against the cross
  PMOS (6 fins), so that both nodes fall to the balance point quickly once both edges are up; the
  reset PMOS has 3 fins.
- Equaliser: two series PMOS (2 fins) join the nodes ga and gb while both inputs are low. Without it
  a reset left short by the low inputs at ss biases the next decision toward the last winner (design
  failure below).
- Metastability filter, dynamic: fub is precharged while a is low and falls through a 4-fin NMOS
  whose gate is gb and whose source is ga, that is only once gb exceeds ga by a threshold; fdb alike.
- Select latch: two NAND gates. A falling fub pulls up high through a 20-fin slvt PMOS (one gate
  from the decision, into four cells' select buffers and the route), and up clears dn through a
  4-fin series stack of up and fdb; a falling fdb sets dn and clears up alike. A 2-fin PMOS gated by
  the other grant holds a grant high. Each grant therefore holds its decision until the next opposite
  decision of the same detector, one CK6 period later, and never releases when the inputs fall: the
  other phase's edges pass their tap-1 nodes about one UI after the decision, inside that hold at every
  launch width (design review C10). An 8-fin stack cost 2 ps of resolve time at ss, because the filter
  output drives it.
- Tap-2 selects: q from dn and qb from up through 6-fin lvt inverters into four cells' selects, not
  timing critical.
- Retimed output d: a 2-fin inverter from dn. Its strobe is the latch's own set, which follows each
  decision's own timing: d changes once per cycle at most, holds until the next opposite decision,
  and carries the same cycle's decision about one CK6 period after its launch at every corner. A late
  decision shows as a late d; a decision still open when the inputs fall is not written, so d keeps
  the previous decision (a wrong d).

The input load is about 33 fins of gate on each of a and b (the arbiter input 24 + 3 + 2, the filter
precharge 4), about 2 fF on the tap-1 node.

## rx_dcopy (246 devices)

Taps 3 and 4 of even symbol n need odd n-3 and even n-4 at the head of their banks (design review C5,
C11). The hold latches of rx_pd keep a decision only until the next one of the same detector, and the
time from a launch to the decision in the latch moves with the corner. In the select deck of commit
530a996 (rerun in /tmp/select/diag_ss and diag_ff of the select helper, schematic) the copied q of a
decision is settled (90 % of its swing) at most about 295 ps after that decision's launch at ss and 171
ps at ff, and the next decision of the same detector starts to move it (10 % of its swing) at least
about 346 ps after it at ss and 271 ps at ff: a window of 52 ps at ss and 100 ps at ff whose centre
moves by about 100 ps between the corners. A clock a few inverters after either phase's launch cannot
sit inside it at both corners (with four inverters after the own launch the capture had -2.4 ps of hold
at ff while a copy at ss was still wrong; design failures). So the copies are clocked by a delay line
about as long as the path that writes the decision, and track it over the corners:

- tap 3: the even cell takes the odd detectors' q (odd n-3) on the fall of the odd launch n-3 through the
  cell's delay line, 103 ps at ff and 178 ps at ss, which puts the capture 59 ps after the even launch n
  at ss and 38 ps before it at ff; the odd cell takes the even q alike.
- tap 4: the even cell takes, on the same clock, the odd cell's tap-3 copy, which holds even n-4 from the
  odd cell's capture 1 UI earlier until 1 UI later; so the tap-4 flops see no decision's timing at all.
  The odd tap-4 copy is the even tap-3 copy taken alike.

The delay line is 18 inverters of 1/1 fins (2/2 on the launch, its load as before), whose delay goes from
ff to ss about as the decision's does (delay table lvt fo1: 4.9 to 8.5 ps); its edges of about 8 ps pass
the launch's 36 ps low time at ss. A nand of inverters 16 and 18 makes the slave's window, from the
launch's fall at inverter 16 (the capture) to the end of its low time at inverter 18, 51 ps at ss and 66 at ff;
the master is open while the launch is high, so no stage must flip inside the 36 ps low time. Then 6/6
and 12/12 clock inverters into the six flops' clock devices. Each copy is a static master-slave flop of
clocked lvt inverters (4-fin master and slave, each held by a 1-fin clocked inverter). The slave's node
carries only its 3/3 inverter, its keeper and one nand input; a 3/3 inverter takes the tap-3 copy out to
the other cell (c_x). Each select is a nand of mode and the copy (p) or its complement (s) into an
inverter with a single 6-fin pmos (4-fin nmos) that drives three cells' select switches and the route:
s = mode and not the copy for the three lines, p = mode and the copy for the three buffers. With mode
low every select is low: no bank of taps 3 and 4 is connected. The flops keep running, so the select
timing is the same in both modes. With the slave's node driving the selects' nors, the export and the
route, the selects settled 65 ps after the clock at ss and a high copy took 108 ps to reach 90 %
(design failures).

The copies load the detectors' q (two 4-fin gates on the master's input), not the grants, so the
arbiter's resolve time and the tap-1 loop do not see them; the detector bench carries that load on q.
rx.sp wires the even copy cell to the odd launch, the odd detectors' q and the odd cell's c outputs, and
the other way.

## rx_dmx (12 devices)

A clocked-CMOS flip-flop: a local two-inverter clock (1 fin), a clocked-inverter master open while ck
is low and a clocked-inverter slave open while ck is high, every device 1 fin lvt with the clock
devices beside the output node, so that a data edge while the stage is closed shares no charge with
it. The slave's output is dynamic while ck is low, for at most 333 ps (ck15); its leakage moves it by
about 2 mV at ss. Measured on its own (flop deck, runs/pd-exp, schematic): setup 20 ps, hold 6 ps and
clock-to-q 27 ps at tt; 28, 8 and 36 ps at ss. The demux tree has 54 of them, and the 24-device static
flop it replaces cost about 3.6 CPU minutes of the lane's 19 (lane runs at tt, runs/lane and
runs/lane-c2). The receiver clock bench's flop deck finds no operating point at ff with this flop,
because its output floats at DC (signoff/pending).

## Bench

`python3 bench/pd.py --corner C` writes runs/pd/C. Nominal devices (`mism=0`). Each input is a bench
pulse, as wide as the converter's output pulse in the tap bench's converter run at the corner's launch
width, through 50 ohm and two inverters of the converter's output stage's sizes (read from its netlist:
4 and 16 fins), the input devices of the three other cells on that output (two lines and the monitor's,
read from the line's netlist) and a threshold line at its heaviest codes (trim 31 and coarse 0, which put
the line's halves of both banks on, tap 1 at code 31 with its three banks selected, taps 3 and 4 at code 7
and selected; design review D4), whose tap-1 node is the detector's input, as in the receiver. There
the detector resolves 0.1 ps in 34.5, 24.7 and 19.0 ps at ss, tt and ff and d holds one latency at each
(detector bench of the sign-off run of commit ad7fab9, schematic). Each grant carries the s1h inputs of four
cells (their tap-1 select buffers) and q, qb the s2h inputs of four cells (their tap-2 select switches),
read from the line's netlist, each with 1 fF of route; d carries two demux flops. The select latch
starts at the decision opposite the first one. The decks run with `method=gear rshunt=1e12 reltol=3e-4`
(the lane's options and a tighter tolerance: at the default tolerance ngspice stopped with a time step
too small at source breakpoints 0.1 ps apart). The arbiter deck steps 0.1 ps; the latency deck 0.5 ps,
which gave every figure within 0.02 ps of a 0.1 ps run at ss for a quarter of its CPU (236 to 63 s; run
of the CI-budget work, schematic).

- Arbiter deck: a ahead of b by 0.1 ps and by 0.01 ps; `pd_resolve_ps` from b (the later input) at
  50 % to up at 50 %; `pd_tau_ps` = (t(0.01 ps) - t(0.1 ps)) / ln 10. A dn still high after the
  decision fails the run.
- Latency deck: a launch pulse (the corner's width) and, 20 ps later at the sources, the edges a and
  b, with ten cycles of input differences +10, -0.1, +10, -10, +0.1, -0.1, +10, -0.1, +0.1, -10 ps.
  The signs alternate, so every cycle must change d once; cycle 0 sets the state. The k-th change of d
  after cycle 1's edges arrive carries cycle k: the bench prints for each cycle the time from the
  launch (en at 50 %) to d's change, the level it carries and the launch-to-change time in whole CK6
  periods (rounded). `d_window_*` is where d is stable relative to its launch: from the latest change
  to the earliest change plus one period. `d_latency_cycles` is the whole CK6 periods from a launch to
  the middle of that window, where a flop that takes d once a period samples it; the run fails when
  the changes spread over a period or more (no instant holds every cycle's decision), when a change
  carries the wrong level, or when the changes and cycles differ in number. Until this version each
  change was rounded to its nearest period and the rounded values had to agree, which at ff, where d
  changes 81.8 to 116.8 ps after its launch (sign-off run of commit 530a996), split across half a
  period although d was stable from 116.8 to 248.5 ps after every launch. `held_grant_low_max_v` is the grant that did not carry the last decision as the next edges
  cross a quarter of vdd, which must stay under 0.3 vdd; the other grant must be the higher.

Measurement arithmetic: initap/pdmeasure.py, tests/test_pd.py.

The detector bench's q and qb also carry the load of one rx_dcopy's input on q (its master's 4-fin
clocked inverter), read from that cell's netlist; the grants carry no copy.

### Select deck (taps 3 and 4)

`bench/select.sp` is a hand-kept plain ngspice deck that signoff runs at each corner as the bench select
(`signoff sim signoff/initap.toml select --corner C --schematic`); tests/test_select.py checks that its
instances fit the cells' ports and drive no net twice, that it prints every figure the select rows read,
that its measures use only names measured before, and that its copy cells are clocked and fed as xcpe and
xcpo in rx.sp. Both phases are there as in the receiver: rx_ckbuf makes the launches from a 6 GHz clock
(a bench pulse with 15 ps edges through two inverters); each phase's converter (the pad through 50 ohm
into rx_term) feeds two lines that decide its H detector and a buffer; each rx_dcopy takes the other
phase's launch, the other phase's detector q (on its H, M and L inputs, so that every select moves at
once) and the other cell's tap-3 copies, and its selects drive the banks of taps 3 and 4 (code 7) of
those lines and buffer. The rest of each phase's cells are their gates on each net (the third line, two
more buffers, the lines' and buffers' select inputs on the grants, q and qb), summed by device type as
MOS capacitors; the buffer's output carries a detector input's 33 fins and d two demux flops' d pins.
The deciding lines' and the buffer's codes come from bench sources with 10 ps ramps through 100 ohm.
Eight launches a phase; each phase's decisions alternate in value every cycle (a copy a cycle off is
wrong) and in size between:

- the latest: 0.1 ps (one tap-2 bank at code 1 on one line), both lines at their heaviest codes (trim 31
  and coarse 0, tap 1 at code 31 with its three banks selected, taps 3 and 4 at 7; design review D4),
  the pad +120 mV (the N edges late), the buffer at coarse 0 and trim 31 (its halves of both banks off);
- the earliest: about 10 ps (the earlier line at trim 0, the later at 31), coarse 62 on the lines, no
  tap-1 bank, the pad -120 mV, the buffer at coarse 63 and trim 0 (its latest edge).

The size pattern puts a latest decision (the one to copy) before an earliest one (the one that
overwrites the latch) for either value among the measured cycles, so the capture is stressed at both of
its ends. Three timings of the bench follow the corner, told by the supply: the codes change inside the
converter's low output, while the deciding lines reset (86, 61 and 35 ps after the phase's clock edge at
the source at ss, tt and ff, inside the 74 to 114, 34 to 88 and 10 to 70 ps of the deck before, reruns diag_ss, diag_tt and diag_ff);
the pad changes between the odd converter's aperture and the next even one's (52, 32 and 12 ps later
than a change 60 ps after the odd clock edge); and the window in which a cycle's edges at the tap-2
nodes are taken opens after the previous cycle's latest edge. With the pad's change at 60 ps and the
codes' at 115 ps at every corner (the deck before), at ss the odd converter took the next even symbol's
level and the odd deciding lines' codes changed as the converter's output rose, and the odd detector
decided two of its four 0.1 ps decisions against the deck's intent (design failures). With this deck
each converter's output rises at one time for every latest and one for every earliest symbol (ss: 91.7
to 92.1 and 73.6 to 73.9 ps after the launch on both phases; ff: 51.4 to 51.8 and 42.8 to 43.0 ps; runs
r3_ss and r3_ff of the select helper, this version's deck and cells).

For cycles 4 to 6 of each phase the deck measures each select of taps 3 and 4 (line and buffer, H) at
90 % of its swing and its leaving (10 % of its swing) in the next cycle, each victim's tap-2 node at 30 %
and 90 % of vdd on that cycle's edge, the copy flops' clock (ckp at 50 %), the copied signals' settling
and leaving (90 and 10 % of their swing: the other detector's q for tap 3, the other cell's tap-3 copy
for tap 4), and the copies as the cycle's edge reaches the line victim's bank (the tap-3 copy going to
the other cell and the tap-4 copy's complement; the selects themselves take a kick of up to 24 mV at ff
from that edge through their switches): `select_setup_ps` (select settled to the earliest edge at 30 %),
`select_hold_ps` (latest edge at 90 % to the select leaving), `capture_setup_ps`, `capture_hold_ps`
and `copy_error` (the 12 copies' summed distance from the decisions 3 and 4 UI back, in vdd). The deck
runs with gear, rshunt 1e12 and reltol 3e-4, 1 ps at most a step, from uic with the latches, the flops
and the termination's midpoint set.

At the heaviest codes (this version; select deck of the sign-off run of commit ad7fab9, schematic,
nominal devices), ps: select setup 53.5 and 78.5, select hold 26.8 and 28.3, capture setup 12.3 and
28.5, capture hold 48.4 and 56.7 at tt and ff, copy error 0.0021 and 0.0004; at ss the odd phase's
tap-3 copy of cycle 6 is taken 6.4 ps before its decision settles (capture setup -6.4 ps), so that copy
is wrong (copy error 1.01) and the deck's later select measures find nothing: the latest decision at
the heaviest codes settles about 20 ps later than at the middle codes, which the copy clock's delay
line does not follow (signoff/pending, the select rows; Design failures, Decision copies at the
heaviest codes).

Figures at the middle codes (trim 16, tap 1 at 16, the version before the split codes; `signoff sim
signoff/initap.toml select --corner C --schematic`, schematic, nominal devices; run folders
/tmp/select/ss, tt and ff of the select helper), ps:

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| select_setup_ps (select at 90 % to the earliest edge at 30 % at the tap-2 node) | 57.4 | 15.2 | 81.2 | >= 0 |
| select_hold_ps (latest edge at 90 % to the select leaving its value) | 30.1 | 43.0 | 30.8 | >= 0 |
| capture_setup_ps (copied signal settled to the copy's clock) | 28.2 | 15.4 | 39.3 | >= 0 |
| capture_hold_ps (copy's clock to the copied signal leaving) | 52.2 | 36.7 | 59.0 | >= 0 |
| copy_error (summed over 12 copies, in vdd) | 0.0018 | 0.0078 | 0.0003 | <= 0.2 |
| CPU of the deck (`/usr/bin/time`, user) | 288 s | 324 s | 330 s | |

Every copy holds the decision 3 or 4 UI back at every corner. The smallest capture setup is at the
stressed copy that failed before: the odd copy of the even phase's cycle-5 decision (0.1 ps, up, whose q
rises slowly, followed by an earliest one); the copies of dn decisions, whose q falls in about 23 ps,
keep 60 ps or more at ss. The smallest capture hold is the even copy of an earliest odd decision followed
by another earliest one. The tap-4 flops keep 37.7 ps of setup and 96 ps of hold or more. The smallest
select setup is the line select of tap 3 at ss against the line at trim 0 with the pad low, and the
smallest hold the buffer select of tap 4 against the buffer at coarse 48 with the pad low. With mode low
(the copy cell alone on the tt launches and a toggling q, run folder /tmp/select/mode) every select stays
under 1.4 mV.

With the four-inverter clock after the own launch (the version before, sign-off run of commit 530a996,
the deck's earlier readings: q at 50 %, a select's leaving at 90 % of its swing) tt gave 9.4, 101.8,
92.1 and 21.1 ps, ff 4.5, 123.9, 128.6 and -2.4 ps, and at ss one copy was wrong; with two inverters
fewer tt gave 42.7, 69.9, 60.1, 54.5 ps and ff 30.0, 99.8, 104.0, 22.8 ps, and at ss every copy stayed
at its first value (design failures).

## Figures

Schematic (transistor) runs of `python3 bench/pd.py --corner C`, nominal devices, this version's
detector with the lines before their last change of coarse and trim units (their trim at 16 and tap-1
node do not depend on them); in brackets at ss, the runs with the lines of taps 3 and 4 and the copy's
load on q (run folder /tmp/taps34/pd_ss of the taps34 helper, with the copy's earlier 2-fin master on q). Times after the launch are from en at 50 %; the edges reach the detector
`input_arrival_ps` after it.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| pd_resolve_ps (0.1 ps, later input to grant, four cells' select buffers) | 24.56 | 34.45 (34.34 with taps 3 and 4, arbiter deck) | 19.13 | <= 35 at ss |
| pd_tau_ps (0.1 and 0.01 ps) | 2.74 | 3.98 (3.98) | 2.12 | <= 4 at ss |
| d_latency_cycles (periods to the middle of d's stable window) | 1 | 1 (1 with taps 3 and 4) | 1 | one value |
| d_change_min_ps / d_change_max_ps (launch to d) | 113.5 / 156.2 | 145.4 / 205.9 (148.5 / 207.6 with taps 3 and 4) | 90.5 / 126.4 | |
| d_change_spread_ps | 42.8 | 60.5 | 35.8 | |
| d_after_input_ps (mean, later input to d) | 35.1 | 41.0 | 27.8 | |
| d_window_start_ps / end (d stable, after the launch) | 156.2 / 280.2 | 205.9 / 312.1 | 126.4 / 257.2 | |
| input_arrival_ps | 98.9 | 131.3 (134.4) | 80.1 | |
| held_grant_low_max_v (the losing grant as the next edges cross vdd/4) | 0.001 | 0.008 | 0.001 | <= 0.3 vdd |
| CPU, `/usr/bin/time` user | 275 s | about 290 s | 265 s | |

Launch to d by cycle (ps); d carries the same cycle's decision in every cycle at every corner:

| cycle, dt | 1, -0.1 | 2, +10 | 3, -10 | 4, +0.1 | 5, -0.1 | 6, +10 | 7, -0.1 | 8, +0.1 | 9, -10 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 125.8 | 143.1 | 113.5 | 155.6 | 126.5 | 143.1 | 125.8 | 156.3 | 113.5 |
| ss | 155.8 | 187.2 | 145.4 | 193.1 | 168.5 | 187.1 | 155.8 | 205.9 | 150.1 |
| ff | 101.1 | 115.7 | 90.5 | 126.3 | 101.1 | 115.7 | 101.1 | 126.4 | 90.5 |

d falls (dn set, one gate from the decision) 20 to 40 ps before it rises (up set, then dn cleared
through the 4-fin stack), so the spread of d's changes is 60 ps at ss against 28 ps for the earlier
hold latch, and d is stable for 106 ps at ss. A 0.1 ps decision comes about 12 ps (tt) to 18 ps (ss)
after a 10 ps one of the same sign. At ss the resolve time leaves 0.55 ps and tau 0.02 ps of margin.
The bench's CPU grew threefold, because each input now comes through a line.

Where the 36.9 ps went at ss with an 8-fin clear stack and a 16-fin set device (arbiter deck, 0.1 ps,
the nodes written out): 7.0 ps from the later input at 50 % until the mean of ga and gb falls to 0.55
vdd, 9.4 ps of regeneration until the split reaches 0.3 vdd, 11.3 ps until the filter output is at
50 %, 9.2 ps for the latch's set to bring the grant to 50 %. The 4-fin stack and 20-fin set device
took 2.4 ps of it. The first cell took 52.5 ps with three stages behind the pair.

## Demux clock rule

d of one stream is stable, relative to its own launch pulse's rising edge, from the latest change to
the earliest change of the next cycle (pd bench, edges at the detector about 120 ps after the launch):

| corner | d changes (after the launch) | d stable | width |
|---|---|---|---|
| tt | 143.2 to 167.8 ps | 167.8 to 309.9 ps | 142.2 ps |
| ss | 159.4 to 187.5 ps | 187.5 to 326.1 ps | 138.6 ps |
| ff | 140.9 to 159.7 ps | 159.7 to 307.6 ps | 147.9 ps |

With the real converter and lines, d moves one-for-one with the arrival of the edges
(`d_after_input_ps`: 37.0, 45.6 and 28.5 ps after the later input at tt, ss and ff).

The tree samples every stream with the same ck3o and ck3ob edges, and the even and odd streams change
83.3 ps apart, so each edge must sit in the 83.3 ps from an even stream's latest change to an odd
stream's earliest one, less the spread of d (19 to 28 ps) and the flop's setup and hold. The receiver
clock bench (runs/rxclock/C, the rise of d taken at d_change_min and its fall at d_change_max) gives
each corner's best phase:

| corner | ck3_phase_ps (after ck rising) | ck3_phase_wck_ps | ck15_phase_ck3_ps | setup / hold slack |
|---|---|---|---|---|
| tt | 46.6 | 88.8 | 227.4 | 17.5 / 16.2 ps |
| ss | 72.6 | 124.9 | 255.5 | 11.1 / 9.0 ps |
| ff | 34.1 | 67.0 | 211.7 | 23.3 / 22.6 ps |

A later ck3 edge adds to setup slack what it takes from hold slack, so one phase for all three corners
has at best -2.4 ps of slack: ck3 rising 59 ps after ck rising (ss setup and ff hold, arithmetic on the
rows above, not a run). ck15 rising 230 ps after ck3 rising serves every corner (its window is about
+-140 ps). Not met: 15 ps of slack at every corner with one phase, and 15 ps at ss even with its own
phase. The drift of d between ss and ff (the arbiter, the hold latch and the launch path, about 30 ps
against ck) does not fit a window shared by two streams 83.3 ps apart; clocking the odd trees a
quarter of a 3 GHz period after the even ones (a ck3 in quadrature from rx_ckbuf) would give each
stream the middle of its own window: half-windows of 60, 54 and 66 ps (width less setup and hold) at
tt, ss and ff against a drift of 38.5 ps between the ss and ff phases leave about 40 ps of slack at
every corner with one phase (arithmetic, not a run).
