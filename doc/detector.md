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

## rx_dcopy (182 devices)

Taps 3 and 4 of even symbol n need odd n-3 and even n-4 at the head of their banks (design review C5,
C11). The hold latches of rx_pd keep a decision only until the next one of the same detector: odd n-1
is written 35 ps or more after even launch n at ff, while odd n-3 is written up to about 200 ps after
its own launch (250 ps before even launch n) at ss. So the copies are taken on each phase's own launch,
after n-3 is written and before n-1 overwrites it, and held for a whole 2-UI cycle:

- tap 3: the even copy takes the odd detector's q (the latch holds odd n-3) on even launch n; the odd
  copy takes the even detector's q (even n-3 of odd n) on odd launch n.
- tap 4: the even copy takes the odd phase's tap-3 copy on even launch n. That copy was taken from the
  even latch on odd launch n-1, when the latch held even n-4 (even n-2 is written after it), and it
  holds from then until odd launch n+1; so even n-4 comes from the own latch taken on the other phase's
  launch, passed on at the own launch, and the flop sees no decision's timing at all. The odd tap-4
  copy is the even tap-3 copy taken on odd launch n alike.

Each copy is a static master-slave flop of clocked lvt inverters: a 4-fin master, a 4-fin slave, each
stage held by a 1-fin clocked inverter behind an inverter (1 fin on the master, 2 on the slave), so no
node floats between launches or at DC. Its clock is the launch through four small inverters of delay
(2/2, 2/2, 2/2 and 3/3 fins) and then 6/6 and 12/12 into six flops' clock devices. The master is open
only while the launch is low, about 36 ps at ss, so master and clock are sized to flip the master node
inside that window (a 2-fin master behind 3/3 and 6/6 clock inverters never flipped at ss). The delay
is the review's "little delay": in the select deck the latest decision n-3 at ss reaches the latch's q
about 30 ps after the own launch (its lines, the converter and the detector take about 280 ps from its
launch), while the earliest n-1 comes 90 ps or more after it at ss and only about 40 ps after it at ff,
and the inverters' delay grows from ff to ss as that window does (select deck below). Each copy drives two
2-input NORs with the mode complement (6-fin pmos stacks, 3-fin nmos): s = mode and not the copy for
the three lines' selects, p = mode and the copy for the three buffers', each into three cells' select
switches (7 fins and a 1-fin inverter a cell) and the route. With mode low every select is low: no bank
of taps 3 and 4 is connected. The flops keep running, so the select timing is the same in both modes.
With 1-fin flops and 4/2-fin drivers the selects settled about 15 ps later at tt (design failures).

The copies load the detectors' q (two 4-fin gates on the master's input), not the grants, so the
arbiter's resolve time and the tap-1 loop do not see them; the detector bench carries that load on q.
rx.sp wires the even copy to the odd detectors' q and the odd copy's c outputs, and the other way.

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
read from the line's netlist) and a threshold line (trim 16, tap-1 code 15 with one bank selected),
whose tap-1 node is the detector's input, as in the receiver. Each grant carries the s1h inputs of four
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

`bench/select.sp` is a plain ngspice deck that signoff runs at each corner as the bench select
(`signoff sim signoff/initap.toml select --corner C --schematic`); `python3 bench/select_gen.py` writes
it from its schedule and the cells' netlists (tests/test_select.py checks that the committed deck is the
written one and the schedule's arithmetic). Both phases are there as in the receiver: rx_ckbuf makes
the launches from a 6 GHz clock; each phase's converter (the pad through 50 ohm into rx_term) feeds two
lines that decide its H detector and a buffer; the detectors' q feed the other phase's rx_dcopy as in
rx.sp, whose selects drive the banks of taps 3 and 4 (code 7) of those lines and buffer. The phase's
other cells are the gates they hang on each net (converter outputs, grants, q, qb, selects), read from
the netlists, so every net carries three cells. Eight launches a phase; each phase's decisions
alternate in value every cycle (a copy a cycle off is wrong) and in size between:

- the latest: 0.1 ps (one tap-2 bank at code 1 on one line), both lines at trim 16 with their three
  tap-1 banks at code 16, the pad +120 mV (the N edges late). Longer lines give the detector an input
  pulse shorter than its resolve time at ss: at trim 31 and tap-1 code 24 the lines' output pulse is
  about 29 ps against 34 ps to resolve 0.1 ps, and the detector's latch took up and dn high together
  and kept the previous decision (the deck's waveforms at ss), so such a decision is lost before any
  copy (signoff/pending, taps34);
- the earliest: half the trim's range (the earlier line at trim 0, the later at 16), no tap-1 bank, the
  pad -120 mV.

The size pattern puts a latest decision (the one to copy) before an earliest one (the one that
overwrites the latch) for either value, so the capture is stressed at both of its ends. The buffer is at
coarse 0 where the pad is high (its earliest edge) and at 48 where it is low (about H's code at ss). The
deciding lines' and the buffer's codes change 12 ps after the phase's clock edge at the source, while
their nodes are low at every corner. For cycles 4 to 6 of each
phase the deck measures each select of taps 3 and 4 (line and buffer, H) at 90 % of its swing, its next
change at 10 %, each victim's tap-2 node at 30 % and 90 % of vdd on that cycle's edge, the copy flops'
clock (ckp at 50 %) and the copied q's settling and overwriting (50 %), and the copies' values:
`select_setup_ps` (select settled to the edge at 30 %), `select_hold_ps` (edge at 90 % to the select's
next change), `capture_setup_ps`, `capture_hold_ps` and `copy_error` (the copies' summed distance from
the decisions 3 and 4 UI back, in vdd). The deck runs with gear, rshunt 1e12 and reltol 3e-4, 1 ps at
most a step.

Figures (`signoff sim signoff/initap.toml select --corner C --schematic`, schematic, nominal devices,
this version's cells; run folders /tmp/taps34/sel_C of the taps34 helper), ps:

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| select_setup_ps (select at 90 % to the edge at 30 % at the tap-2 node) | 20.7 | none | 12.4 | >= 0 |
| select_hold_ps (edge at 90 % to the select's next change) | 92.1 | none | 117.2 | >= 0 |
| capture_setup_ps (copied q at 50 % to the copy's clock) | 82.0 | (20.4 to 92.6) | 121.5 | >= 0 |
| capture_hold_ps (copy's clock to the overwriting q at 50 %) | 32.5 | (74.1 to 146.1) | 5.4 | >= 0 |
| copy_error (summed over 24 copies, in vdd) | 0.071 | one copy of 24 wrong | 0.011 | <= 0.2 |
| CPU of the deck | about 9 min | about 11 min | about 8 min | |

With two inverters fewer in the copy's clock (the version before, same deck) tt gave 42.7, 69.9, 60.1,
54.5 ps and ff 30.0, 99.8, 104.0, 22.8 ps, and at ss every copy stayed at its first value. At tt and ff
every copy holds the decision 3 or 4 UI back; the selects settle 21 ps (tt) and 12 ps (ff) before the
earliest edge reaches its bank (the line at trim 0 with the pad low), and the smallest margin of the
capture is its hold at ff, 5.4 ps: the clock's delay that the slow corner asks for is taken from the
fast corner's hold. At ss eleven of the twelve copies of each tap are right, but the odd copy of the
even phase's latest decision (0.1 ps, lines at trim 16 and tap-1 code 16, followed by an earliest one)
is wrong although the latch's q settled 20 ps before the copy's clock, and the deck's last cycle has no
select change to measure, so the rows have no figure at ss (signoff/pending, select_setup). Whether the
detector wrote that 0.1 ps decision at all (its input pulse at ss is short; see the latest lines above)
or the copy missed it is not yet read from the waveforms.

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
