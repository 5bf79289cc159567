# Threshold lines and buffers

Each threshold of a phase is a line (rx_tline, the N path from the converter's outn), a matched buffer
(rx_tbuf, the P path from outp) and a phase detector (rx_pd, in Phase detector and retiming) that
decides which edge arrived first.

## Blocks

| block | ports | function |
|---|---|---|
| rx_tline | in out t_0..t_4 c_1..c_5 w2_0..w2_4 w1_0..w1_4 s2h s2m s2l s1h s1m s1l w3_0..w3_2 w4_0..w4_2 s3h s3m s3l s4h s4m s4l vdd vss; parameter lift | N path, six inverters: input stage, threshold node (the trim, the line's half of the coarse, the role's lift unit), restore, tap-2 node (tap-2, tap-3 and tap-4 banks), restore, tap-1 node, which is the output and the detector's input; rising in gives rising out |
| rx_tbuf | in out c_0..c_5 t_1..t_4 w2_0..w2_4 w1_0..w1_4 s2h s2m s2l s1h s1m s1l w3_0..w3_2 w4_0..w4_2 s3h s3m s3l s4h s4m s4l vdd vss; parameter lift | P path, the same chain: the coarse, the buffer's half of the trim and the role's lift unit on its threshold node, and the other halves of the tap pairs (taps 1 to 4) |

## Line and buffer

Line and buffer are one chain of six lvt inverters, so that every bank sits on a node whose edge rises:
in (3 fins a polarity) -> n1 -> n2, the threshold node (pmos 13 fins, about 1.0 ps/fF; nmos 8 fins) ->
n3 (16) -> n4, the tap-2 node (44 fins, about 0.23 ps/fF) -> n5 (16) -> out, the tap-1 node (44 fins).
The detector takes the tap-1 node itself: its input devices restore the edge, and no buffer chain sits
in the tap-1 loop (the two output inverters of the earlier cell took 19.5 ps of it at ss).

A second inverter on the input (16/12 fins) drives a 64-fin pull-down on the threshold node and, through
2^k/2 fins each, the trim and coarse caps. At ss the converter's output is low for only about 44 ps
between conversions, and a reset through n1 and the node's own pull-down left the node and its caps up
to 10 ps of the last edge, so that each edge depended on the one before (design review C4). The reset
devices are off while an edge rises; as they let go they slow the node a little, which the steps and
reaches below include. The tap-2 caps are emptied alike through 1 to 4 fins gated by n3, which is high
while n4 resets; the tap-3 and tap-4 caps, on the same node, through 1, 1 and 2 fins gated by the
reset inverter's output itself (Taps 3 and 4).

Every bank bit is a slvt nmos beside its node in front of a grounded capacitor (L1). On a rising node
the cap is discharged through the switch while the node is low, so it carries no charge from one cycle
to the next and joins the edge from 0 V, and a bit that is off leaves only its switch's node-side
junction and overlap on the node. Each switched net carries its wire ({cwire}, 0.15 fF) and the switch's
far junction, so an explicit cap tops each bit up to 2^k units: 0.42 fF a trim unit, 0.411 fF a coarse
unit (0.40 until the second reach attempt, Coarse reach below, then 0.428 until the tap-1 bank reset), 0.35 fF a tap-2 unit and about 0.41 fF a tap-1 unit, with a 1-fin switch a unit. The tap banks
share one code switch a bit (2 fins a unit, gate w_k) beside the node; behind it the three banks'
select switches (1 fin a unit, gates s_h, s_m, s_l) each connect their own grounded cap. A code of 0
leaves only the code switches' junctions, the same in line and buffer, so a weight of 0 gives no tap.

### Tap-1 selects

The tap-1 select of each bank is buffered inside the cell by two slvt inverters (4/8 fins, then 8/4).
The first gives the complement, which drives a device of the select switch's size beside each of the
bank's caps, with source and drain on the cap: as the select switch turns on, its channel and overlap
charge would otherwise leave the cap above 0 V and die away through the switches with a time constant
of 7 to 10 ps at ss, which made the select lead the edge by about 37 ps before a victim's delay was
within 0.1 ps (design review C1). The complement falls about 4 ps before the second inverter turns the
switches on; in an experiment of the select alone at ss, a cancelling device 4 ps late left errors of
0.12 to 0.15 ps from 17 to 27 ps after the select, and one 4 ps early none over 0.03 ps. A device of
half the switch's size left 0.2 ps 22 ps after the select. The same complement grounds each cap through
1 to 4 fins while its bank is off, so that a bank left charged by a node that was still high when its
select changed carries nothing into its next edge. The cancelling and grounding devices add about 0.13
fF a fin to the cap side, which makes the tap-1 unit about 0.41 fF and keeps an off select at 13 % of
its bit. The detector's grant now drives the 12-fin inputs of four cells' buffers instead of four
banks' 31 fins of select.

Each threshold code is split between the line and its buffer as a tap is (R3), so that a code moves the
pair's difference and never its mean. Bit 0 of the trim is a whole unit on the line and bit 0 of the
coarse a whole unit on the buffer; every higher bit k puts 2^(k-1) units on the cell that owns the code
while the bit is set, and as many on the other cell while it is clear (the line's half of the coarse
and the buffer's half of the trim are switched by 1-fin inverters from the code). A code then moves the
threshold time by one unit a step, as before, while the pair's mean delay, which sets when a detector
decides at its own threshold, moves only by bit 0's half unit: 0.46 ps at ss over every trim and coarse
code (`code_mean_shift_ps`, tap bench). Before the split the coarse sat on the buffer alone and the trim
on the line alone, so a decider at coarse 63 decided 11.5 ps later at ss than one at 32 and a victim at
trim 0 came 5.6 ps earlier; with the roles' lifts on the line alone as well, the tap-1 loop at the
codes of design review D1 missed setup by 15.2 ps at ss (Design failures). Each half-bit is the full
bit one place lower (bit k's half is bit k-1's switch, cap and reset), so the units and the switched
fractions are those of the banks before.

The role's lift (coarse units: H 13, M 0, L -13, set on both instances in rx) is split alike: a tied-on
switch and cap of 6.5 - lift/2 units on the line and 6.5 + lift/2 on the buffer (a fin a unit, at least
one), so that H's threshold sits 13 coarse steps above M's at the middle codes while its pair's mean is
M's. At the middle codes (16, 32) each node carries 47 switch fins and about 12.6 fF of switched load,
the same in line and buffer, so M sits at Vref with nominal devices, and it takes no mirror of the other
cell's bank as before. The line's delay at the middle codes is 85.9 ps at ss (88.6 before the split),
and the heaviest node (trim 31 and coarse 0 on a line, coarse 63 and trim 0 on a buffer) carries 47
units (about 20 fF), where the buffer at coarse 63 carried 63 (27 fF).

| code | bits | zero | direction |
|---|---|---|---|
| lift (line and buffer parameter, by role) | | 0 (M) | each unit raises the pair's threshold at every code by one coarse step |
| coarse c (buffer, upper bits split with the line) | 6, offset binary | 32 | a higher code lengthens the buffer, shortens the line and raises the threshold |
| trim t (line, upper bits split with the buffer) | 5, offset binary | 16 | a higher code lengthens the line, shortens the buffer and lowers the threshold |
| tap-2 w2, tap-1 w1 | 5, binary | 0 | weight of the three banks of each tap |
| tap-4 w4, tap-3 w3 | 3, binary | 0 | weight of the three banks of each tap; 0 leaves no tap |
| s4x, s3x, s2x, s1x | one a bank | | high connects the bank |

The line's tap-1 selects take dn of the other phase's detectors and its tap-2 selects qb of its own
phase; the buffer's take up and q. The tap-3 and tap-4 selects come from the decision copies of the
own phase (rx_dcopy, in Phase detector and retiming): the line's s3x and s4x are high for a copied
decision below the threshold, the buffer's for one above, and all are low while the mode bit taps34
is low. A previous symbol above a threshold shortens the line against the
buffer and raises every threshold, and the mean of line and buffer delay does not move with the
decisions (R3). A line has 216 devices and a buffer 214 (197 and 196 before the split of the codes,
179 and 178 before the resets of the tap-3 and tap-4 caps, 125 and 124 before taps 3 and 4, 63 and 64
before the changes of design review C1 and C4).

decisions (R3). A line has 197 devices and a buffer 196 (179 and 178 before the reset devices of the
tap-3 and tap-4 caps, 125 and 124 before taps 3 and 4, 63 and 64 before the changes of design review C1
and C4).

### Taps 3 and 4

DFE taps 3 and 4 (design review C5) act on the decisions 3 and 4 UI back. Each is a pair of banks as
tap 2 is, one on the line and one on the buffer, on the tap-2 node beside the tap-2 banks (the
architecture lists them ahead of the tap-2 banks; in this chain the only node ahead of the tap-2 node
outside the first stages and the threshold node is the falling restore node n3, where a grounded cap
behind an nmos switch carries little, so they share the tap-2 node, whose edge comes later than any
earlier node's and gives the copies more time). Each tap has a 3-bit code: a code switch beside the node for bit k (2, 4 and 8
slvt fins, gate w3_k or w4_k, shared by the three banks), behind it a select switch a bank (1, 2 and 4
fins, gates s3h s3m s3l or s4h s4m s4l) in front of a grounded cap that makes 2^k units of 0.30 fF (0.029,
0.268 and 0.686 fF drawn, the rest the wire's 0.15 fF and the drains on the net), a reset device of 1,
1 and 2 fins (2^k/2, at least 1, as the trim's) gated by rr, the reset inverter's output, that empties
the cap while the cell's input is low, and a 1-fin device gated by the select's complement that grounds
the cap while its bank is not selected. The reset devices' drains, about 0.06 fF a fin (ac at 1 GHz, tt
and ss, a lone 1-fin drain at 0 V with its gate low), were taken off the drawn caps (0.089, 0.328 and
0.806 fF before), so the unit stays 0.30 fF. The unit is sized from the tap-2
bank's measured worth (about 4.5 mV at the pad a 0.35 fF unit at tt, through the transfer) for about
20 mV at code 7 at the weakest corner against 3 h3 x level spacing, which the model's inputs put at
15.5 mV at ss, 13.8 at tt and 12.6 at ff (h3 = 5.2, 4.6 and 4.2 mV at the sampling phase); 3 h4 is 11.1
mV at ss. An off select leaves its x-side junction, 14 to 16 % of its bit, below the 20 % of L1 (a
0.25 fF unit would leave about 21 %). A code of 0 leaves only the code switches' junctions, the same in
line and buffer. With its code up and its selects low a tap adds the select switches' junctions and the
x node's wire behind each on code switch, the same in line and buffer: the line's delay grows by 0.7 to
1.3 ps a tap at code 7 (tap3_code_shift_ps) and no threshold moves. The codes are one a pin, so every
line and buffer of a pin carries the same shift and no line's timing against another follows them
(L4); a selected bank moves its path by at most half the tap's swing (1.6 ps at ss at code 7). A bank
that is not selected is grounded through 1 fin by its select's complement (a 1-fin inverter a bank in
the cell), so n3 carries no more gates than before (design failures). Until this version a selected
bank's caps emptied only through its switches, once n2 and n3 had turned and the node fell, late in
the 42 ps that a line's input is low at ss; through the reset devices a selected bank pulls the node
down from the start of the reset, and the H line with taps 3 and 4 at 7 and tap 2 at 8 reads 0.78 ps
after a reset at ss where it read 0.96 (Resets over roles and tap states, below). They put 24 fins
of gate more on rr (81 to 96 before), whose slower rise starts each reset later: with taps 3 and 4 off
every cell reads 0.05 to 0.06 ps more at ss, and with them on the M line reads 0.04 ps less and the L
line and the buffer 0.03 and 0.04 ps more. The selects, their copies and the select deck that times them
against the earliest and latest edges at this node are in Phase detector and retiming.

## Benches

`bench/tap.py` measures nominal devices at one corner; `--parts sweeps,fractions,transfer,taps34,loop`
chooses parts (`reset` runs the reset decks alone, which the sweeps part runs too, and is not in the
default). The sign-off runs it as three benches at each corner: tap (`--parts sweeps`: rows tap1_range,
tap1_monotonic and line_reset), transfer (`--parts fractions,transfer,taps34`: bank_switching, the
steps and reaches at the pad, tap1_swing and the rows of taps 3 and 4) and loop (`--parts loop`), so
that the planted tap-1 fault reruns the sweeps alone and the three run side by side. It first runs the converter (rx_term and rx_dvtc) at the corner's
launch width (115 ps tt, 131 ps ss, 108 ps ff), which gives its gain near vref and the width of its
output pulses (103, 123 and 101 ps); every line and buffer input of the bench is then a bench pulse of
that width through 50 ohm and two inverters of the converter's output stage's sizes (read from its
netlist: 4 and 16 fins), with the input devices of three other cells beside it (the other two lines or
buffers of the phase and the monitor's), once every 166.7 ps. Every output carries 2 fF of detector
input. Codes and selects step from one cycle to the next (a pwl source a bit, switched while the node
that the bank loads is low at every corner), so one cell gives one code a cycle; the first cycle, which
starts from rest rather than from a reset, is dropped, and a line held at w1 = 31 checks the stepped
code 31 to 0.05 ps. Transient steps are 1 ps at most.

- sweeps: line and buffer with all three banks of one tap selected and none, over the 32 weight codes
  of tap 1 and codes 0, 1, 2, 15, 16 and 31 of tap 2 (the model's table of every tap-2 code comes from
  the lane bench's own run); the full swing (threshold time line less buffer at the previous-low state
  less that at the previous-high state) by code gives `tapN_range_ps`, `tapN_monotonic`, `tapN_lsb_ps`
  and the smallest step; the mean of line and buffer delay between the two states (`mean_shift_ps`),
  the sign and the symmetry about the code-0 threshold (`sign_ok`, `symmetry_ps`); trim codes 0, 15,
  16, 17, 31 and coarse codes 0, 31, 32, 33, 63 give steps in ps and the carry steps; `track_ps` is
  buffer less line at 32/16. `line_reset_ps`: the edges after a reset less the first from rest, the
  worst over eight cells as a magnitude (row line_reset, at most 0.5 ps): each role's line at trim 31
  with its lift, read from the receiver's line instances (H 13, M 0, L -13), and the buffer at coarse
  63, tap 1 at code 31 and every bank of taps 1 and 2 selected, once with taps 3 and 4 off (code 0,
  not selected) and tap 2 at 31, once with taps 3 and 4 at code 7 and every bank selected and tap 2
  at 8. Tap 2 is at 8 there, near the 5 or so that the model asks at ss, rather than at its full
  code, because the full code reads less: what is left at the next edge sits mostly on the tap-1 node,
  whose low time between edges grows with the cell's delay (the M line at ss: 0.59 ps at code 8, 0.43
  at 31, on the cells before the tap-3 and tap-4 reset devices; /tmp/resetwork/before_ss and
  ss_before). Each cell runs in a deck of its own
  and its figure is printed in a note (`# reset rlineh34 ...`, sign kept: negative is an edge that
  comes early after a reset); a cell with no edge at its output leaves `line_reset_ps` out (the row
  then fails for want of it) and its note says so. `line_reset34_ps`, the M cells with taps 3 and 4
  on, is gone into it.
- fractions: node capacitance at 1 GHz (ac, KLU) of cells with the input high, as while an edge passes,
  so that every reset device is off, and the banked node held at 0 V by the probe, with one bit on and
  off; the bit's capacitance is what it switches (on less off) plus what its node-side device keeps
  when off, the latter measured on a lone copy of that switch; the fraction left is the latter over the
  former (`frac_trim`, `frac_coarse`, `frac_tapN_code` with all three selects on, `frac_tapN_select`
  for one bank behind an on code switch), the worst bit of each bank. `select_load_ff` is the
  capacitance at one s1h port of one cell at w1 = 31.
- transfer: every reach and step at the pad through the receiver's own transfer (design review C4).
  One converter a pad offset (-200, -100, 0, +100 and +200 mV), each output carrying three cells as in
  the receiver: a coarse pair (buffer at coarse 32, 0, 63, line at 16), a trim pair (line at trim 16,
  0, 31) and a tap-1 pair (w1 = 31, the line's banks in and the buffer's out for a previous low, and
  the other way). Codes change 15 ps before the converter's outputs rise. Each code's threshold is the
  pad offset where its pair's N less P time meets 0 (the nominal detector's flip point), the cubic
  through the four nearest offsets solved inside the bracket (`initap.tapmeasure.crossing_mv`). This
  gives `coarse_lsb_mv`, `coarse_high_mv` (code 63 less 32), `coarse_down_mv` (32 less 0), the same for
  the trim, and `tap1_range_mv` (the smallest previous-high threshold less the largest previous-low
  one). `gain_ps_per_v` is printed for reference and converts nothing.
- taps34 (C5): line and buffer decks with all three banks of tap 3 (then tap 4) selected and none over
  the codes 0 to 7 give the full swing by code (`tap3_range_ps`, `tap3_monotonic`, `tap3_zero_code_ps`,
  the steps, mean shift, sign and symmetry, as for taps 1 and 2; `tap34_monotonic`, `tap34_zero_code_ps`
  the worse of the two taps, the latter as a magnitude) and the line's delay at code 7 with its selects
  low less at code 0 (`tap34_code_shift_ps`); then five transfer decks as the transfer part's, one
  converter a pad offset (-100, -50, 0, +50, +100 mV), each output carrying a tap-3 pair, a tap-4 pair
  (code 7, the line's banks in and the buffer's out for a previous low, and the other way) and a pair at
  the middle codes: `tap3_range_mv` and `tap4_range_mv` are the smallest previous-high threshold less
  the largest previous-low one at the pad (rows tap3_reach and tap4_reach, at least 15.5 mV, 3 h3 x
  level spacing at ss in the model's inputs). The fractions part includes the banks of taps 3 and 4
  (`frac_tap3_code`, `frac_tap3_select` and tap 4's), so bank_switching holds them.
- loop (R1, L4, C1, C8, C10; design review D1, D2), the sign-off's loop bench (`--parts loop`): one
  rx_pd (its ports read from the netlist) decides with N first, so its own dn drives the s1h selects of
  three victim lines, and a period later decides P first by 10 ps, which releases them. Its latch starts
  at up, so the first decision is a change. Its grants carry four cells' select buffers (the victims and
  gate loads for the rest), q and qb four cells' tap-2 selects. Decider and victims carry the codes at
  their worst over what training can set, in four cases: setup and hold, each with taps 3 and 4 on (code
  7) and off (code 0, the two-tap mode). Every tap is at its full code (w1 = w2 = 31, w3 = w4 = 7), its
  slow side selected on the decider's buffer for setup (the line's for hold) and its fast side on the
  victims' lines for setup (slow for hold). For setup the decider is the heaviest role's pair (L) at trim
  31 and coarse 63 and the victims the lightest role's lines (H) at trim 0; for hold the decider is H at
  trim 0 and coarse 0 and the victims L at trim 31. A first run gives each cell's delay from its source
  to the detector input at those codes; the decider's two edges are then placed so that they cross half
  vdd together, and its balance point is found by bisection on its decision (seven halvings of +-2.5
  ps); the decider runs 0.1 ps from it, N first, and `loop_*_balance_ps` prints where the balance lies
  (P less N at half vdd). Each victim starts a UI after the decider at its own threshold time (its
  line's and its buffer's delay split evenly, the buffer at coarse 32 with the opposite taps), moved by
  its offset and by the worst even/odd launch skew of the clock bench's seeds (2.05, 3.45 and 1.54 ps at
  tt, ss and ff) toward failing. A victim's delay less that of the victim at the safe end of the bracket
  (-20 ps for setup, +10 ps for hold) is its error; three victims a run at offsets inside the bracket
  narrow it until the first offset whose error passes 0.1 ps and the last settled one are at most 2 ps
  apart, and the margin is interpolated between them. `loop_setup_margin_ps` and `loop_hold_margin_ps`
  are the worst of their two cases. The grant holds until the decider's next opposite decision, so the
  hold margin is about a UI less the settling of the release. The loop bench costs about 10 CPU minutes
  a corner (four cases, 9 to 11 runs each).

### Trim bench

`bench/trim.py` gives the trim row (`trim.residual_mv`, at most 8 mV at tt, ss and ff) over receiver
copies with independent mismatch, and runs in the sign-off (`[[bench]] trim`, cells rx_term, rx_dvtc,
rx_tline, rx_tbuf and rx_pd); `make trim CORNER=..` runs it alone. A copy is the receiver's threshold
path as rx wires it: the termination, the even and odd converters, six lines and buffers with their
roles' lifts (read from rx's instance lines) and six detectors, the taps at code 0 (their code and
select ports low, whatever taps the cells carry), 2,378 transistors. Every device draws its own
threshold (delvtrand, sigma sigvt) from its deck's seed. The bench's copies are its named seeds, **21
and 22** (`SEEDS`; `--seeds` for other runs), one copy a seed, each in decks of its own: a copy in a
deck with others would share their time step. The clock receiver, its buffers and the demux are left
out, since they set no threshold. The launches are bench pulses of the corner's width (115, 131, 108
ps) through two inverters, the odd a UI after the even. Each converter of a copy has a pad and
termination of its own, held at each level for a period from 30 ps before its launch and read 40 ps
after it: at ss a pad shared by both phases leaves no room between the odd converter's window and the
even one's (Design failures, Centred coarse ranges). Every deck holds its first level one period
before the first read and stops 1.5 periods after its last launch (Design failures, Trim bench).

The intended thresholds are the midpoints of neighbouring level means at the pad, each mean being the
mid level, the main cursor as the converter samples it (over its aperture, at the symbol centre) times
the level less 1.5, and the level's settled error, from the model's inputs of that corner
(`tests/cases/model_CORNER.json`). Then, for each seed, as the logic is to do it (design review C9):

1. first run: every line at trim 16 and coarse 32, the pad at the four level means, where the walks
   look; the flip run: the copy's six detectors, instanced first and in the same order as in its
   other decks so that they draw the same mismatch, over leads of -1.5 to 1.5 ps in steps of 0.25 ps
   (the lane bench's flip run).
2. offset calibration of M alone (Training and data logic, Offset calibration): pad at Vref, coarse at
   32, the trim stepped one code a 64-symbol batch from 16 toward half ones, keeping the code nearer
   half; the counts are the expected ones with the model's pad-referred noise. H and L keep trim 16:
   their walks take up their offsets.
3. placement (the same page, Level scan and Threshold placement): each line's coarse code for each of
   its two level means is the code whose threshold lies nearest the mean, and the line goes to their
   midpoint, ties to the even code. A level beyond code 0 or 63 by more than a step is a code out of
   range (`codes_out_of_range`). Codes are predicted from the first run's transfer and the tables.
4. check run: the copy at those codes, the pad held at each of the three intended thresholds. Each
   line's threshold is its arrival difference at its own intended threshold carried to its detector's
   flip point along the slope of its first run there (the derivative of the cubic through its four
   points). With `--refine`, a second check at the coarse code nearest each aim.

Shared by the seeds: the code tables, from a converter run (the pulse width) and one deck of a line
with M's lift stepping trim 0, 4, 8, ..., 28, 31 beside a buffer stepping coarse 0, 8, 16, ..., 56, 63,
straight between the codes (H and L stay at trim 16, where a trim table shifts nothing); and one phase
of a copy without mismatch (the even one: the odd is the same circuit) with its detectors' flip run,
the pad at the four level means and at -200 and +200 mV. Each role's threshold at codes 16/32 comes from
its four points at the means, interpolated as the copies' are, and its coarse reach (codes 0 and 63)
from all six.

The residual of a line is its found threshold less the intended one; a seed's figure is the worst of
its six lines, and `residual_mv` the worst seed. A line's untrimmed offset is its threshold at codes
16/32 less its role's without mismatch; `offset_sigma_mv` is their sigma over the 12 lines of the two
seeds (and by role, 4 lines each). `reach_margin_mv` is the smallest margin of any role's coarse range
without mismatch (code 0 to 63 at trim 16) over the level means its walk visits, each moved 4 sigma of
untrimmed offset outward (design review C4, C9); `seed_reach_margin_mv` the same for each seed's own
range and means without sigma, its ends carried straight past the outer means, which reads them short.

What a corner costs, and what was cut. The bench before this change (below) took 35 to 38
core-minutes a corner. One copy's first run alone, as that bench ran it (nine pads, two periods of
warm-up), took 2.83 CPU minutes at tt, against 20 for five copies in one deck; ngspice's own count
(`rusage all`) gives 1,938 time points over its 2.27 ns, nearly all set by the 1.5 ps largest step,
3.4 Newton iterations a point and 92 % of the time in loading the BSIM-CMG devices: a run costs its
devices times its simulated time. A 3 ps largest step moved arrival differences by up to 0.28 ps (about
2.5 mV) and was not taken; a reltol of 2e-3 saved nothing (experiments, not benches: /tmp/trimwork/m_first,
v_a, v_b and v_c). The cuts:

- one copy a deck, two copies (seeds 21 and 22) instead of five;
- first run: the pad at the four level means instead of nine pads from -200 to +200 mV; one period
  of warm-up instead of two (the first conversion from rest arrives 0.23 ps off the second at ss, the
  second within 0.01 ps of the third; /tmp/trimwork/warm_ss, not a bench), and the deck ends 1.5
  periods after its last launch;
- check run: the pad at the three intended thresholds instead of 6 mV either side of each. Against
  the two-point check, over the 24 lines of seeds 21 and 22 at tt and ss, the found thresholds agree
  within 0.26 mV (the first run's slope is within 5 % of the pair's; earlier runs of this change with
  both checks' points, /tmp/trimwork/tt_twopoint_w0 and an ss run since overwritten);
- code tables: nine codes of each in one deck (0.46 CPU minutes at tt) instead of every code of a
  trim table for each role and the coarse (2.85); straight between the nine codes, they match every
  code's own run at tt within 0.04 ps (coarse) and 0.036 ps (trim), and the nine agree with those
  runs to 0.001 ps (/tmp/trimwork/m_tables and tabtest_tt);
- the copy without mismatch: one phase at six pads instead of both phases at nine.

CPU by run at ss (user seconds of each ngspice under `/usr/bin/time`; the two seeds' runs each), on a
machine with about five of its eight cores busy (/tmp/trimwork/ss2) and on one with eight to ten runs
on its eight cores (/tmp/trimwork/ss, the same decks and figures):

| run | CPU s, ss2 | CPU s, ss |
|---|---|---|
| first run (seeds 21, 22) | 60.7, 60.0 | 82.5, 82.7 |
| check run | 55.6, 51.8 | 73.0, 66.1 |
| flip run | 13.4, 10.5 | 19.1, 16.1 |
| copy without mismatch, one phase; its flip run | 34.8; 5.9 | 43.2; 7.3 |
| converter run; code tables | 8.1; 18.0 | 10.4; 28.4 |
| `cpu_minutes` | 5.32 | 7.16 |

A corner costs 5.3 to 5.4 core-minutes on the quieter machine (ss2, and the sign-off's own run at tt)
and 6.8 to 7.5 on the busy one (tt, ss, ff): about the 5 of its share (design review C12) and within
10. Each seed takes two runs of its 2,378 transistors and a flip run, about 2.2 core-minutes; the
shared runs about 1.1. Wall time is 2.1 to 2.8 minutes with three runs side by side (`--jobs`, at
most 3).

On the split threshold codes (this version, with the model's inputs taken again on them; schematic,
/tmp/split/trim2_tt, ss and ff): `residual_mv` 5.32 mV at tt, 8.58 at ss (seed 22's odd L line, placed
at the midpoint of its level codes, coarse 28, 8.58 mV below its aim) and 4.45 at ff; offset sigma
12.7, 23.3 and 13.4 mV; reach margin 45.6, 33.6 and 38.7 mV; no code out of range and no trim at an
end; 8.1 to 8.2 core-minutes a corner on a loaded machine. The row missed at ss: placement by coarse
codes of 5.9 mV a step leaves up to a step, and the check run that steps a placed threshold's trim to
its aim (design review C9) is neither in the logic nor in the bench. With the tap-1 bank reset and the
0.411 fF coarse unit it is met: 6.81 mV at ss (seed 22), 5.19 at tt and 3.98 at ff (sign-off run of
commit 06d2267, schematic).
The table below is of the cells before the split.

Figures (schematic, transistors, seeds 21 and 22, the committed model inputs tests/cases/model_C.json;
`python3 bench/trim.py --corner C --dir D`): tt /tmp/trimwork/tt and the sign-off's run
(/tmp/trimwork/signoff_tt, the same figures), ss /tmp/trimwork/ss2 (ss the same figures), ff
/tmp/trimwork/ff:

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| `residual_mv` (seed, line) | 5.87 (21, lo) | 9.13 (22, mo) | 4.95 (21, lo) | <= 8 |
| per seed, 21 and 22 | 5.87, 4.85 | 5.89, 9.13 | 4.95, 3.59 | |
| `plan_error_mv`: check run less prediction, worst line | 2.24 | 3.99 | 2.82 | |
| `residual_near_mv`: each line at the coarse code nearest its aim, bridged from the check run (estimate) | 2.54 | 3.31 | 2.68 | |
| `codes_out_of_range`; `trim_flags` | 0; 0 | 0; 0 | 0; 0 | 0; 0 |
| coarse codes placed, lowest to highest; M trims | 26 to 34; 14 to 22 | 22 to 40; 14 to 26 | 28 to 36; 14 to 22 | 0 to 63 |
| `offset_sigma_mv` over 12 lines (mean, largest) | 12.4 (+1.5, 26.9) | 25.1 (+10.6, 58.4) | 13.9 (+0.4, 29.3) | |
| the same by role, H, M, L (4 lines each, the same draws at every corner) | 6.4, 17.3, 14.6 | 18.4, 35.2, 26.6 | 7.3, 18.2, 17.1 | |
| each role's centre without mismatch (codes 16/32), H, M, L | 71.8, 3.0, -65.7 | 90.8, 2.4, -83.7 | 73.0, 2.2, -70.5 | |
| intended H, M, L; main cursor | 74.7, 3.8, -70.1; 72.8 | 67.0, 4.3, -60.7; 64.2 | 79.9, 4.7, -74.2; 77.7 | |
| coarse reach without mismatch, code 0 to 63: H | -67.3 to 219.8 | -90.5 to 255.0 | -71.0 to 220.1 | |
| M | -131.5 to 136.4 | -188.9 to 175.7 | -137.4 to 136.5 | |
| L | -219.1 to 73.5 | -293.9 to 96.7 | -212.3 to 73.4 | |
| `reach_margin_mv`: level means +-4 sigma inside the reach (the end that binds) | 47.2 (M high) | 23.6 (L high) | 38.4 (M high) | >= 0 |
| `seed_reach_margin_mv`: each seed's own means inside its own range | 67.2 | 104.6 | 67.8 | >= 0 |
| detector flip point without mismatch | 0.13 ps | 0.12 ps | 0.14 ps | |
| `cpu_minutes`, busy machine; quieter | 6.78; 5.39 (sign-off run) | 7.16; 5.32 (ss2) | 7.52 | 5 (C12), at most 10 |

The detector without mismatch flips at +0.12 to +0.14 ps (P leading N), about 1 mV at the pad, where the
tap bench's transfer part takes 0 as its flip point; its steps and reaches are differences and move
little. At ss the residual misses 8 mV on seed 22's odd M line, whose untrimmed offset of +58.4 mV walks
M's trim 10 codes to 26 on the plan; the plan bridges the walk with a nominal cell's trim table and
misses the check by up to 4.0 mV at ss (Design failures, Trim bench; on these cells); a
second check at the coarse code nearest each aim (`--refine`, not the logic's placement rule) leaves
3.31 mV at ss (/tmp/trimwork/ss_refine, 8.3 core-minutes on the busy machine). Seed 21 alone stays
within 8 mV at every corner (5.87, 5.89 and 4.95 mV). The seeds were named before any run of this bench.
The runs /tmp/trimwork/tt and ss were made before the check's and the nominal phase's points were taken
by the level asked (the last fix of Design failures, Trim bench); ss2, ff and the sign-off's run are of
this version, and its arithmetic on the outputs of tt and ss gives their figures to the last digit
printed. The sign-off's own run at tt (`signoff sim signoff/initap.toml trim --corner tt`) reads the
row: met on the schematic, 5.87 mV.

The bench before this change: one deck of five copies of seed 21, nine pads from -200 to +200 mV in the
first run, 6 mV either side of each intended threshold in the check run, every code of a trim table for
each role and of the coarse, and a nominal copy of both phases (schematic, the committed model inputs;
`python3 bench/trim.py --corner C --jobs J --dir D` of that version): this version's cells (coarse unit
0.428 fF, lifts 13, 0, -13): /tmp/reach/tt1, ss1 and ff1; "ss before" is the same bench on the cells
before them (main at commit 1ca288c: lifts 15, 0, -16, a 0.40 fF unit, the mirror's wire off its net),
/tmp/reach/ss0:

| figure | tt | ss | ff | ss before | target |
|---|---|---|---|---|---|
| `residual_mv`, codes planned from the first run (copy, line) | 5.97 (3, le) | 7.42 (2, le) | 6.33 (3, lo) | 5.31 (0, ho) | <= 8 |
| per copy 0 to 4 | 5.83, 4.16, 5.18, 5.97, 4.76 | 5.54, 3.86, 7.42, 4.07, 4.81 | 6.12, 4.84, 5.20, 6.33, 6.01 | 5.31, 3.57, 3.12, 5.16, 3.29 | |
| `plan_error_mv`: check run less prediction, worst line | 4.09 | 3.73 | 4.09 | 3.33 | |
| `residual_near_mv`: each line at the coarse code nearest its aim, bridged from the check run (estimate) | 2.36 | 3.02 | 2.66 | 2.82 | |
| `codes_out_of_range`; `trim_flags` | 0; 0 | 0; 0 | 0; 0 | 0; 0 | 0; 0 |
| coarse codes placed, lowest to highest; M trims | 19 to 40; 13 to 22 | 22 to 44; 14 to 23 | 20 to 40; 13 to 21 | 20 to 48; 15 to 24 | 0 to 63 |
| `offset_sigma_mv` over 30 lines (mean, largest) | 16.5 (+5.1, 43.8) | 20.5 (+6.5, 58.6) | 16.3 (+4.5, 43.3) | 20.6 (+6.3, 58.7) | |
| the same by role, H, M, L (10 lines each, the same draws at every corner) | 14.0, 11.4, 23.5 | 17.5, 15.2, 28.6 | 13.5, 11.3, 23.4 | 17.3, 15.0, 28.9 | |
| each role's centre without mismatch (codes 16/32), H, M, L | 70.4, 3.0, -64.3 | 90.5, 2.1, -83.3 | 72.1, 2.5, -70.1 | 98.1, 3.7, -96.1 | |
| intended H, M, L; main cursor | 74.7, 3.8, -70.1; 72.8 | 67.0, 4.3, -60.7; 64.2 | 79.9, 4.7, -74.2; 77.7 | the same as ss | |
| coarse reach without mismatch, code 0 to 63: H | -68.7 to 224.5 | -91.3 to 255.5 | -73.0 to 225.3 | -74.6 to 254.5 | |
| M | -129.4 to 134.4 | -188.2 to 171.8 | -135.0 to 133.9 | -170.5 to 164.1 | |
| L | -224.8 to 74.6 | -326.6 to 96.8 | -213.7 to 74.6 | -333.6 to 75.0 | |
| `reach_margin_mv`: level means +-4 sigma inside the reach (the end that binds) | 28.6 (M high) | 42.0 (L high) | 25.9 (M high) | 20.0 (L high) | >= 0 |
| `seed_reach_margin_mv`: each copy's own means inside its own range | 35.9 | 80.7 | 35.2 | 56.2 | >= 0 |
| CPU (core-minutes) | 35.1 | 34.1 | 37.7 | 36.3 | 5 (C12) |

The first centring's runs of the same bench (branch trim, on the cells before the banks of taps 3 and
4 and the converter's 16-fin output driver; /tmp/trim/tt, ss2 and ff), at tt, ss and ff:
`residual_mv` 6.93, 8.35 and 7.43 mV; `offset_sigma_mv` 23.9, 30.4 and 24.7 (M alone 32.9, 41.9 and
34.5); `reach_margin_mv` -3.5 (M low, L high), -17.9 (L high; H low -10.9) and -4.4 (M);
`plan_error_mv` 3.70, 5.86 and 3.41; 27.6, 25.0 and 28.7 core-minutes.

Where the untrimmed offset comes from, at tt: in the first centring's trim bench run the mean of a phase's three offsets in
a copy has a sigma of 20.4 mV over ten phases, and each line's departure from that mean gives 16.6 mV
for a line's own part, which leaves about 18 mV common to the three lines of a phase. An experiment with
mismatch on one block at a time (five copies of a converter with three lines and three buffers at codes
16/32, lift 0, the pad at -30 and +30 mV; /tmp/trim/exp/decomp, not a bench) gives 9.3 mV for the
converter alone (five values, common to the three lines), 10.1 mV for the lines alone and 12.4 mV for
the buffers alone (fifteen each); the detectors' flip points add 0.37 ps, about 3.8 mV, and together
about 19 mV. The lines' and buffers' part, 16.0 mV a pair, agrees with the single-cell experiment above
(1.02 and 1.01 ps a cell, 14.7 mV a pair at the converter's 97.5 ps/V) and with the 16.6 mV of the
trim bench; the converter's is known only to within its few samples, 9 to 18 mV. The lines' share fell
with the lighter nodes; the converter's is outside these cells (Open points).

### Coarse reach

The rule (design review C4, C9): each role's coarse range without mismatch, code 0 to 63 at trim 16,
reaches the level means its walk visits, each moved 4 sigma of the trim bench's untrimmed offset
outward. The first centring (lifts 15, 0, -16, a 0.40 fF unit) missed it by 3.5, 17.9 and 4.4 mV at
tt, ss and ff in its own runs (above): M's range of about +-130 mV at tt and ff held 36 mV plus 4
sigma (96 to 99 mV) either side with nothing to spare, and at ss H's lower and L's upper end missed,
because a lift is fixed capacitance whose millivolts grow with the slow corner's steps (H's centre at
101 mV against its 67 mV threshold) while the levels shrink.

This version widens every range and moves the lifts in (Design failures, Coarse reach, second
attempt):

- coarse unit 0.428 fF, 7 % larger: each bit's cap is 2^k x 0.428 fF less the 0.15 fF wire and
  0.061 fF a fin of junctions (0.217 to 11.594 fF), and the line's mirror follows it (32 units less 16
  trim units of 0.42 fF, 16.3 units at lift 0);
- lifts 13 and -13 for H and L;
- the mirror's wire on the mirror's net: it sat on a net cm5 of its own, so every line was 0.15 fF
  lighter than its mirror's sizing counts and M sat about 1.5 mV high (M's centre at tt now +3.0 mV
  against +4.5).

The sizes come from arithmetic on the first runs' nominal transfers (each role's thresholds at codes 0
and 63 recomputed through its own transfer with the coarse table scaled and the lift moved, the sigma
raised 1 % for the heavier node; a script of the run folder, not a bench): M needs 3 to 4 % more range at
tt and ff, and the converter's 16-fin output driver had since cut the ranges by about 2 % (M at ss
spans 334.6 mV on the cells before this change, /tmp/reach/ss0, against 341.8, /tmp/trim/ss2); the
step at ss, 5.5 mV before, must stay at most 6 mV, and 7 % gives 5.85 mV (tap bench, below). Lifts of
+-13 balance H's lower end at ss against L's lower end at ff in that arithmetic (+-12 left L 2 mV short
at ff, +-14 H 2 mV short at ss, both with the first runs' sigma). The tables of `make tables` give no
figure here: the step is set by the reach through the receiver's own transfer.

With this version the rule holds at every corner: `reach_margin_mv` 28.6 at tt, 42.0 at
ss and 25.9 mV at ff (trim bench, schematic, /tmp/reach/tt1, ss1, ff1), no code out of range, no trim
at an end, and `residual_mv` at most 8 mV at every corner (5.97, 7.42 and 6.33 mV; at ss 5.31 before, the larger
step costing H and L up to a step of placement, 5.85 mV). The ss
centres with nominal devices: H +90.5, M +2.1 and L -83.3 mV.

The margins are wide because this seed's untrimmed offset is smaller than in the first runs: 16.5, 20.5
and 16.3 mV rms against 23.9, 30.4 and 24.7. The bench's seed is the same, but every device that the
banks of taps 3 and 4 added to the cells moves the draws of the devices after it, so the 30 lines are a
new sample of the same spread; on the cells before this change the same run gave 20.6 mV at ss (ss
before, above), so this change of the cells is not the cause. A sigma over 30 lines that share ten converters
moved by a third here from one sample to the next. Taken with the first runs' sigma instead (23.9 at tt, 24.7 at ff; arithmetic on
this version's nominal transfers, not a bench figure), the ranges would miss by 0.9 mV at tt and 7.5 mV
at ff, both at M's upper end, and by 0.2 mV at L's lower end at ff, and hold at ss with 2.5 mV at L's
upper end (30.4): the range that a larger sample's
sigma asks for is not in hand, and more range at M is bounded by the 6 mV step at ss (at most about 2 %
more). The rest has to come from the offset itself, whose converter part, common to a phase's lines, is
outside these cells (Open points).

Before the centring (the earlier bench, the lane's whole receiver a seed, seeds 21 to 25, this
version's cells before the change, /tmp/trim/base_tt, tt): `residual_mv` 4.1 mV, untrimmed offsets
20.9 mV rms about a mean of +14.2 mV (against Vref, largest 53.1), no trim at an end, 52.5 core-minutes.

The sign-off's trim bench (seeds 21 and 22, 12 lines, above) finds the rule held at every corner
with 47.2, 23.6 and 38.4 mV to spare at tt, ss and ff, on untrimmed offsets of 12.4, 25.1 and 13.9 mV
rms (/tmp/trimwork/tt, ss2 and ff, schematic): its 12 lines over four converters pin the sigma down
less than the five copies' 30 did, and at ss seed 22 alone moves it from the five copies' 20.5 to 25.1
mV (all six of seed 22's offsets at ss are positive, +13.9 to +58.4 mV: a converter part common to
its lines). The reach still counts as open (signoff/pending, coarse_reach_sigma).

`make trim` (CORNER=tt by default) runs the bench alone; the sign-off runs it at tt, ss and ff, 5.3 to
7.5 core-minutes a corner with the machine's load (Trim bench). `tests/test_trim.py` checks the
residual, slope, table, placement, reach, seed and wiring arithmetic on known answers, and that bad
input fails.

## Figures

Tap and loop bench runs of the split codes (`python3 bench/tap.py --corner C --jobs 2`, schematic,
nominal devices, M role's cells for every part but the loop; run folders /tmp/split/tap_ss, tap_tt and
tap_ff, the loop at ff rerun with the wider setup bracket in /tmp/split/loop_ff), before the resets of
the tap-3 and tap-4 caps (D3). The sign-off run's figures are in the README.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| loop_setup_margin_ps (taps 3 and 4 on / off) | 36.5 / 36.3 | 16.4 / 16.8 | 47.4 / 48.3 | >= 0, aim 10 at ss |
| loop_hold_margin_ps (on / off) | 150.0 / 149.7 | 167.2 / 166.6 | 141.0 / 140.7 | >= 0 |
| balance, P less N at half vdd (setup) | +1.03 | +1.95 | +0.80 | |
| code_mean_shift_ps (pair's mean over trim and coarse codes) | 0.33 | 0.46 | 0.19 | |
| coarse_lsb_mv; coarse_high_mv, coarse_down_mv | 4.42; 138.9, 139.7 | 5.88; 174.2, 196.5 | 4.52; 140.9, 143.7 | <= 6; >= 96 |
| trim_lsb_mv; trim_high_mv, trim_down_mv | 4.23; 63.8, 67.3 | 5.67; 84.4, 91.4 | 4.46; 69.6, 68.7 | <= 6; >= 60 |
| line_delay_ps, buffer_delay_ps at 16/32 | 61.2, 61.1 | 85.9, 85.8 | 46.8, 46.7 | |
| tap1_range_ps (ss); tap3_range_mv at ss | | 12.94; 25.8 | | >= 8; >= 15.5 |
| line_reset_ps; line_reset34_ps (M role) | 0.05; 0.06 | 0.49; 0.62 | 0.02; 0.02 | <= 0.5 |
| frac_max | | 0.148 | | <= 0.2 |

The taps 3 and 4 part at ss: tap-3 and tap-4 reach 25.8 mV, monotonic, code 0 under 0.001 ps. The
loop at ff needs the setup bracket to 76 ps: the first run's 40 ps bracket settled every victim.

## Figures of earlier versions

Schematic (transistor) figures of bench/tap.py, nominal devices, M role's cells (lift 0); the table

Schematic (transistor) figures of bench/tap.py, nominal devices, M role's cells (lift 0; the reset
decks take every role's since this version, Resets over roles and tap states, below); the table
below is of the taps-3-and-4 helper's runs on the cells before the centring and the converter's
16-fin output driver (`python3 bench/tap.py --corner C --jobs 2`), and the sign-off run's figures of
this version are in the README. The millivolt figures are thresholds at the pad through the
receiver's transfer (transfer and taps34 parts).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| input_pulse_ps, the converter's output pulse | 102.7 | 122.5 | 100.8 | |
| tap1_range_ps (w1 = 31), tap1_monotonic | 9.39, 1 | 14.44, 1 | 6.24, 1 | >= 8 at ss, monotonic |
| tap1_range_mv through the transfer | 89.5 | 116.4 | 94.1 | >= 61 |
| tap1_lsb_ps, smallest step | 0.303, 0.062 | 0.466, 0.106 | 0.201, 0.041 | |
| tap2_range_ps (codes 0, 1, 2, 15, 16, 31) | 14.52 | 23.10 | 9.86 | |
| tap3_range_mv, tap4_range_mv (code 7) through the transfer | 21.5, 21.5 | 27.3, 27.3 | 23.4, 23.4 | >= 15.5 (3 h3 x spacing, ss) |
| tap3_range_ps (code 7), tap34_monotonic, smallest step | 2.02, 1, 0.246 | 3.21, 1, 0.387 | 1.39, 1, 0.167 | monotonic |
| tap34_zero_code_ps (code 0, magnitude) | 0.0000 | 0.0002 | 0.0000 | <= 0.05 |
| tap34_code_shift_ps (line at code 7, selects low, less code 0) | 0.92 | 1.29 | 0.70 | |
| tap34_mean_shift_ps, tap34_sign_ok | 0.003, 1 | 0.002, 1 | 0.005, 1 | 0, 1 |
| coarse_lsb_mv, coarse_high_mv, coarse_down_mv | 4.32, 136.6, 135.7 | 5.65, 169.0, 187.0 | 4.45, 139.5, 141.0 | <= 6, >= 96, >= 96 |
| trim_lsb_mv, trim_high_mv, trim_down_mv | 4.35, 63.9, 70.9 | 5.75, 83.3, 94.8 | 4.59, 69.4, 72.8 | <= 6, >= 60, >= 60 |
| coarse and trim carry steps (31 to 32, 15 to 16), ps | 0.467, 0.487 | 0.730, 0.748 | 0.320, 0.330 | |
| line_delay_ps at 16/32, w = 0; track_ps | 75.0; 0.11 | 106.7; 0.11 | 56.5; 0.14 | about 65 at tt |
| line_reset_ps, heaviest codes (sign: after a reset less from rest) | 0.01 (-) | none: the buffer at coarse 63 makes no edge (line 0.42, -) | 0.01 (+) | <= 0.5 |
| line_reset34_ps, taps 3 and 4 full and selected, tap 2 at 8 | 0.01 | 0.50 (-) | 0.00 | |
| frac_trim, frac_coarse | 0.116, 0.120 | 0.109, 0.114 | 0.125, 0.129 | <= 0.2 |
| frac_tap1_code, frac_tap1_select | 0.066, 0.122 | 0.066, 0.139 | 0.067, 0.126 | <= 0.2 |
| frac_tap2_code, frac_tap2_select | 0.073, 0.136 | 0.070, 0.148 | 0.075, 0.145 | <= 0.2 |
| frac_tap3_code, frac_tap3_select (tap 4 the same) | 0.078, 0.153 | 0.077, 0.146 | 0.079, 0.159 | <= 0.2 |
| select_load_ff (one s1h port of one cell: its select buffer) | 0.63 | 0.53 | 0.77 | |
| mean_shift_ps, sign_ok, symmetry_ps | 0.003, 1, 0.007 | 0.004, 1, -0.022 | 0.005, 1, -0.010 | 0, 1, 0 |
| gain_ps_per_v (reference only) | 97.5 | 109.9 | 61.4 | |
| loop_setup_margin_ps (on the offsets' grid) | 20.8 | 6.3 | 37.9 | >= 0, aim 10 at ss |
| loop_hold_margin_ps | 120.3 | 120.9 | 121.3 | >= 0 |
| loop_grant_ps (N at the detector to dn at 50 %) | 24.6 | 33.0 | 19.4 | |
| bench CPU (/usr/bin/time, user), the version before | 534 s | 592 s | 535 s | |

This version's cells (coarse unit 0.428 fF; the tap bench takes the M role's cells, whose lift is 0),
tap bench runs /tmp/reach/tap_tt, tap_ss_a and tap_ff (`python3 bench/tap.py --corner C --jobs 1 --dir
D`, schematic), against the sign-off run of commit 530a996 on the cells before it (README):

| figure | tt | ss | ff | before: tt, ss, ff | limit |
|---|---|---|---|---|---|
| coarse_lsb_mv | 4.37 | 5.85 | 4.46 | 4.1, 5.5, 4.2 | <= 6 |
| coarse_high_mv, coarse_down_mv | 137.4, 138.2 | 173.1, 195.4 | 137.8, 143.4 | 130/130, 164/182, 131/136 | >= 96 |
| trim_lsb_mv; trim_high_mv, trim_down_mv | 4.21; 63.2, 67.3 | 5.70; 84.2, 92.3 | 4.41; 68.1, 68.5 | 4.2, 5.7, 4.4 | <= 6; >= 60 |
| line_reset_ps (line at trim 31, buffer at coarse 63) | 0.05 | 0.43 (line; buffer 0.29) | 0.02 | 0.06, 0.45, 0.02 | <= 0.5 |
| line_reset34_ps | 0.06 | 0.59 | 0.03 | | |
| loop_setup_margin_ps, loop_hold_margin_ps | 20.5, 120.4 | 8.5, 120.2 | 33.9, 121.0 | 20.6/120, 9.1/120, 39.7/121 | >= 0, aim 10 at ss |
| tap1_range_ps, monotonic; tap1_range_mv | 9.32, 1; 85.2 | 13.23, 1; 108.4 | 6.22, 1; 89.2 | 9.3, 13.1, 6.2; 85, 108, 89 | >= 8 at ss; >= 61 |
| tap3_range_mv = tap4_range_mv; tap34_monotonic; tap34_zero_code_ps | 20.1; 1; 0.0000 | 26.0; 1; 0.0002 | 22.1; 1; 0.0000 | 20.0, 25.9, 22.1 | >= 15.5; 1; <= 0.05 |
| frac_max (bank_switching) | 0.153 | 0.148 | 0.159 | 0.15, 0.15, 0.16 | <= 0.2 |
| line_delay_ps, buffer_delay_ps at 16/32; track_ps | 62.8, 62.9; 0.07 | 88.6, 88.7; 0.10 | 47.8, 47.9; 0.08 | | |
| bench CPU (core-minutes, jobs 1) | 15.1 | 16.1 | 17.6 | | |

Every row stays met. The loop's setup at ss reads 0.6 ps less (8.5 against 9.1, aim 10): the deciding
buffer at coarse 63 carries 63 x 0.028 = 1.76 fF more (2.0 fF with the corner's spread), which delays
its decision, while the victims at trim 0 carry only the mirror's 0.9 fF more. At ff it reads 33.9
against 39.7, an interpolation between the grid's 20 and 45 ps, where the error is -0.015 and -0.168
ps (the grid reads a margin between its points low; the errors of the run before are not at hand); at
tt 20.5 against 20.6. The reset of the heaviest codes at ss is
0.43 ps (0.45 before): the mirror's wire and the larger unit did not lengthen it. An experiment of the
same reset deck with each role's line at ss (trim 31, taps 1 and 2 at 31, every bank selected; lifts
13, 0, -13; /tmp/reach/reset_ss, a script of the run folder around the tap bench's reset deck) gives
-0.66 ps for H, -0.43 for M and -0.31 for L: H's line, the lightest, misses 0.5 (signoff/pending,
line_reset_roles).

Against the version before (its loop 20.7, 6.2 and 36.1 ps of setup and 120.4, 121.4 and 121.5 ps of
hold at tt, ss and ff, its line 74.3, 105.7 and 56.0 ps) taps 3 and 4 at code 0 leave the loop where it
was (within the offsets' grid) and lengthen the line by 0.5 to 1.0 ps, the junctions of their code
switches on the tap-2 node. The taps34 part adds nine decks to the bench, about two minutes a corner.

The centring helper's runs of the same bench on the centred cells before taps 3 and 4 and the 16-fin
driver (before, then now): line_delay_ps 74.3, 105.7, 56.0; line_reset_ps 0.01, 1.86 (the buffer at
coarse 63), 0.00, now 0.02, 0.52 (the line at trim 31; its buffer 0.41), 0.00; loop_setup_margin_ps
20.7, 6.2, 36.1, now 20.8, 5.9, 38.3; loop_hold_margin_ps 120.4, 121.4, 121.5, now 120.3, 120.7, 121.3
(each interpolated on the same grid); coarse_lsb_mv 4.32, 5.65, 4.45. At ss the loop's setup is 0.3 ps
and its hold 0.7 ps less than before, and the line's reset misses by 0.02 ps where the buffer missed by
1.36. An experiment of the tap bench's reset deck with each role's line at ss (trim 31, both taps at 31,
every bank selected; /tmp/trim/reset_ss) gives -0.73 ps for H, -0.52 for M and -0.43 for L: the lighter
the node, the earlier the edge after a reset, which the M cell alone in the tap bench does not show
(signoff/pending, line_reset).

Before the changes for the slow corner (sign-off run of the earlier version): loop setup -21.3 ps and no
hold window at ss, 4.9 and 16.4 ps at tt; an off tap select left 22 % at ss; an edge after a reset
came 3 ps early at ss with the bench's 51.7 ps of low time, and 23 ps early with the converter's. With
the coarse unit at 0.365 fF the reset figure was 0.44 ps at ss; the 0.40 fF unit that the logic bench's
coarse reach asks for took the buffer at coarse 63 to 1.86 ps, but that figure was of a runt: the
buffer at coarse 63 with taps 1 and 2 at 31 and every bank selected takes about 157 ps at ss, longer
than the converter's 123 ps pulse, so the reset reaches its tap-1 node with the edge and the node peaks
at 0.34 V of 0.665 V (its edge crossed half vdd by 8 mV). With the junctions of the tap-3 and tap-4 code
switches it peaks under half vdd, and the bench now prints no figure there (signoff/pending,
line_reset).

The loop deck's waveforms at ss (setup, victim at its nominal time, the sign-off run's deck rerun with
the nodes written out), in ps from the decider's N edge at its detector: dn crosses half vdd at +33.0,
the victim's complement s1hb falls through it at +40.5 and the select gates s1hg rise through it at
+46.1; up, the grant that is cleared, falls only at +62.6, through the latch's 4-fin stack. As the
complement falls, the cancelling devices pull the bank cap of bit 4 to -36 mV while its switch is still
off; the switch then returns it to 0 V, and it is at 13 mV when the victim's tap-1 node starts to rise
at about +48. The victim's tap-1 node crosses half vdd at +58.0, 12 ps after the select.

At ss the setup error is 0.05 ps with the victim 5 ps earlier than nominal and about 0.2 ps at 10 ps: the
cancelled injection leaves a sharp edge, and what is left of the lead is the select buffers and the
bank's own charging. The hold error stays under 0.01 ps until the decider's next opposite decision
approaches, 120 ps later. On the cells before the tap-1 bank reset, a tap-1 bank selected for two
cycles running put the threshold 2.7 mV (about 0.3 ps) from one freshly selected at ss, because a
selected bank's cap emptied through its switches alone; each cap now empties to ground every cycle
(Tap-1 bank reset, below), and the reset decks, whose banks are selected every cycle, compare such edges
with the first from rest.

### Resets over roles and tap states

On the split codes the reset decks take each role's line and buffer, at the heaviest codes and,
since the scan below, at the fastest (trim 0 and coarse 63 on a line, coarse 0 and trim 31 on a buffer,
tap 1 at 31 with every bank selected, tap 2 at 0). Before the tap-1 bank reset `line_reset_ps` was
3.60 ps at ss, 0.24 at tt and 0.055 at ff, all at the fastest codes (the H line and the L buffer;
/tmp/split/reset2_ss, tt and ff, schematic), and 0.675 ps at ss at the heaviest (the H line with taps 3
and 4 on). With it (this version) the row is met at ss: 0.4414 ps (/tmp/lr/finI/sweeps, schematic);
the sign-off run gives every corner. The table below is of the cells before the split.

The reset decks of the tap bench over each role's line and the buffer, taps 3 and 4 off (tap 2 at 31)
and on (code 7, every bank selected, tap 2 at 8), trim 31 or coarse 63 and tap 1 at 31 with every bank
selected; an edge after a reset less the first from rest, in ps (negative: early after a reset).
Schematic, nominal devices, `python3 bench/tap.py --corner C --dir D --parts reset`, this version's
cells in /tmp/resetwork/ss, tt and ff (at ss also the default parts, /tmp/resetwork/ss), the cells
before the tap-3 and tap-4 reset devices with the same bench in /tmp/resetwork/before_ss, before_tt and
before_ff:

| cell | ss | tt | ff | ss before | tt before | ff before |
|---|---|---|---|---|---|---|
| H line (lift 13), taps 3 and 4 off | -0.710 | -0.072 | -0.027 | -0.661 | -0.069 | -0.027 |
| M line (lift 0), off | -0.477 | -0.056 | -0.024 | -0.428 | -0.053 | -0.022 |
| L line (lift -13), off | -0.367 | -0.043 | -0.020 | -0.313 | -0.042 | -0.020 |
| buffer, off | -0.348 | -0.042 | -0.021 | -0.290 | -0.041 | -0.019 |
| H line, taps 3 and 4 on | -0.779 | -0.072 | -0.026 | -0.958 | -0.087 | -0.030 |
| M line, on | -0.546 | -0.056 | -0.023 | -0.590 | -0.063 | -0.026 |
| L line, on | -0.432 | -0.044 | -0.021 | -0.402 | -0.048 | -0.021 |
| buffer, on | -0.411 | -0.042 | -0.020 | -0.374 | -0.047 | -0.022 |
| line_reset_ps (limit 0.5) | 0.779 | 0.072 | 0.027 | 0.958 | 0.087 | 0.030 |

line_reset misses at ss (signoff/pending, initap:spec:line_reset). The other rows of the default parts
at ss stay where they were (before, then now, /tmp/resetwork/before_ss_full and /tmp/resetwork/ss):
frac_max 0.148 and 0.148, the tap-3 and tap-4 selects' off fraction 0.146 and 0.147; tap3_range_mv and
tap4_range_mv 26.0 and 25.8; coarse_lsb_mv 5.85 and 5.79, trim_lsb_mv 5.70 and 5.64; line_delay_ps
88.60 and 88.84, track_ps 0.10 and 0.14; tap34_code_shift_ps 1.28 and 1.28; loop_setup_margin_ps 8.5
and 9.0, loop_hold_margin_ps 120.2 and 120.1 (on the offsets' grid). The default parts at tt and ff on
this version's cells (/tmp/resetwork/tt_full and ff_full; the table above for the cells before, from
another run): frac_max 0.152 and 0.156; tap3_range_mv and tap4_range_mv 20.2 and 22.2; coarse_lsb_mv
4.35 and 4.43, trim_lsb_mv 4.18 and 4.38; coarse and trim reaches 136.8/137.1 and 62.8/66.9 mV at tt,
136.9/142.0 and 67.8/68.0 at ff; line_delay_ps 63.0 and 48.2; loop_setup_margin_ps 20.5 and 36.8,
loop_hold_margin_ps 120.4 and 121.0. Every row of the tap bench but line_reset at ss is met at the
three corners.

What is left after a reset sits mostly on the tap-1 node and its selected banks. With the nodes written
out (H line at ss, taps 3 and 4 off, tap 2 at 0, cells before the reset devices,
/tmp/resetwork/sw_ss_before), the line's input is low for 42 ps; the threshold node, its caps and the
tap-2 caps are within 10 mV of 0 V when their node's next edge starts (the tap-3 and tap-4 caps within
2 mV, taps 3 and 4 on and tap 2 at 8), but the tap-1 node
falls 47 ps after the input and its next edge starts a cell's delay after the input rises, and its bank
caps are still at about 20 mV and the node at 10 mV then. The faster the cell, the shorter that low
time: the H line reads most, a full tap-2 code less than code 8 (hence tap 2 at 8 in the decks), and
tap 1 at 0 leaves 0.10 ps where tap 1 at 31 leaves 1.10 (H at trim 31, tap 2 at 0). The decks take the
heaviest codes, which are not the worst: an experiment around the reset deck (one cell a deck, this
version's cells; /tmp/resetwork/scan_ss_after, scan_tt_after, scan_ff_after) with trim 0, tap 2 at 0
and tap 1 at 31 gives -3.28 ps for H, -2.04 for M and -1.28 for L at ss, and -3.50 for the buffer at
coarse 0 (H -0.22 and buffer -0.23 at tt, -0.05 at ff).

### Tap-1 bank reset

Each selected tap-1 cap charges to about 0.48 V behind its nmos switches and, on the cells before,
emptied only back through its select and code switches, with a time constant of about 22 ps at ss: at
the fastest codes the caps kept 100 mV and the node 54 mV into the next edge, which came 3.60 ps early.
Each tap-1 cap's ground device (1 to 4 fins, half a fin to a sixteenth of a fin a unit) is now gated by
n3, high from the threshold node's reset until it rises at the next edge, as the tap-2 caps' are,
instead of by its select's complement: every cap, selected or not, empties straight to ground each
cycle, and n3 falls some 25 ps before the tap-1 node rises, before a late select arrives. No device is
added, so the cells' mismatch draw at a seed is that of the cells before. The 27 fins of gate on n3
slow every cell by about 2 ps at ss, and the coarse unit went from 0.428 to 0.411 fF to keep the
coarse step at ss under 6 mV; the transfer decks' pads now span +-220 mV, the coarse at code 0 sitting
near -200 mV at ss.

A device of its own on each cap (17 a cell, from an inverter rs1) gave line_reset 0.43 ps but moved the
lane's mismatch draw and with it the model's line offsets; from n4, a copy of n5, rs1 was still falling
as the tap-1 node rose and setup at ss fell to -1 ps; a NOR of n2 and n4 held the loop but took
line_reset to 0.49 to 0.57 ps. The attempts with their figures are in the design failures (The tap-1
node's own reset).

At ss, schematic (tap bench, sweeps, transfer and loop parts of this version: /tmp/lr/finI; the cells
before: the sign-off run of commit ad7fab9, the loop rerun in /tmp/lr/oldloop and the reset decks in
/tmp/lr/base_ss):

| figure | before | now |
|---|---|---|
| line_reset_ps (limit 0.5) | 3.60 | 0.4414 |
| loop_setup_margin_ps, loop_hold_margin_ps | 16.7, 166.8 | 19.59, 146.9 |
| tap1_range_ps (at least 8) | 12.85 | 15.4 |
| tap1_range_mv | 106 | 117.2 |
| coarse_lsb_mv, trim_lsb_mv (at most 6) | 5.84, 5.62 | 5.82, 5.62 |
| frac_max (at most 0.2) | 0.148 | 0.148 |
| H line at the fastest codes, L line at the heaviest with taps 3 and 4 on (reset decks, ps) | 76.28, 131.88 | 78.16, 133.47 |

line_reset is worst at the fastest codes now (the H line and the L buffer, 0.44 ps), the heaviest 0.41
ps (the L line with taps 3 and 4 on).

## Open points

- DFE taps 3 and 4 (design review C5, C11): banks, copies, select deck and rows are built, and the loop
  bench runs with them on and off; the model's second mode, LMS on w3 and w4 and the lane with them on
  are not (signoff/pending, taps34).
- The coarse ranges reach the level means plus and minus 4 sigma of untrimmed offset at ss, tt and ff
  on the trim bench's seed (Coarse reach), whose present draws give 16 to 21 mV rms; with the
  first runs' 24 to 30 mV they would miss by up to 7.5 mV at ff on M, and the 6 mV step at ss leaves
  about 2 % more range: of the offset's 24 mV at tt in those runs, 9 to 18 mV is the converter's,
  common to a phase's three lines, and 16 mV each line pair's.
- The heaviest cells at ss outlast the 123.7 ps input pulse, so their tap-1 node resets during the next
  edge, and line_reset at ss (0.44 ps against 0.5) follows their delay (Tap-1 bank reset). The repair
  is cells inside the pulse (design review D4).
- Offset calibration of M and the monitor alone is the logic's (signoff/pending, offset_cal_m_mon); the
  trim bench models it. The line walks start at code 25 (Training and data logic, Level scan).
- The model's inputs (tests/cases/model_*.json) are taken on the split codes; the model keeps M's trim
  table for every role (H and L stay at trim 16).
- The trim bench is in the sign-off at 5.3 to 7.5 core-minutes a corner against its share of 5 (two
  receiver runs of a seed); its residual met 8 mV at ss only with the tap-1 bank reset and the 0.411 fF
  coarse unit (6.81 mV; 8.58 mV on seed 22's L line on the split codes, and on the cells before, seed
  22's M line, whose trim walk the bench bridges with a nominal cell's table).
- The tap bench costs about 9 CPU minutes a corner (2 before): the cells have twice the devices and
  the transfer part runs five converters. It measures the M role's cells (lift 0).
- The trim reaches about 70 mV at ff, bounded by its 6 mV step at ss (5.7 mV now).
- The model's inputs (tests/cases/model_*.json) hold the coarse table of the 0.40 fF unit until they
  are taken again on this version's cells (make model-inputs): its step is 6 to 7 % larger.
