# Threshold lines and buffers

Each threshold of a phase is a line (rx_tline, the N path from the converter's outn), a matched buffer
(rx_tbuf, the P path from outp) and a phase detector (rx_pd, in Phase detector and retiming) that
decides which edge arrived first.

## Blocks

| block | ports | function |
|---|---|---|
| rx_tline | in out t_0..t_4 w2_0..w2_4 w1_0..w1_4 s2h s2m s2l s1h s1m s1l w3_0..w3_2 w4_0..w4_2 s3h s3m s3l s4h s4m s4l vdd vss | N path, six inverters: input stage, threshold node (trim, and the buffer's coarse at code 32 as a fixed load), restore, tap-2 node (tap-2, tap-3 and tap-4 banks), restore, tap-1 node, which is the output and the detector's input; rising in gives rising out; no coarse |
| rx_tbuf | in out c_0..c_5 w2_0..w2_4 w1_0..w1_4 s2h s2m s2l s1h s1m s1l w3_0..w3_2 w4_0..w4_2 s3h s3m s3l s4h s4m s4l vdd vss | P path, the same chain: coarse (6 bits) on its threshold node with the line's trim at code 16 as a fixed load, and the other halves of the tap pairs (taps 1 to 4) |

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
while n4 resets.

Every bank bit is a slvt nmos beside its node in front of a grounded capacitor (L1). On a rising node
the cap is discharged through the switch while the node is low, so it carries no charge from one cycle
to the next and joins the edge from 0 V, and a bit that is off leaves only its switch's node-side
junction and overlap on the node. Each switched net carries its wire ({cwire}, 0.15 fF) and the switch's
far junction, so an explicit cap tops each bit up to 2^k units: 0.42 fF a trim unit, 0.40 fF a coarse
unit, 0.35 fF a tap-2 unit and about 0.41 fF a tap-1 unit, with a 1-fin switch a unit. The tap banks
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

The buffer carries the coarse on its threshold node and the line the trim on its own; each path carries
the other's bank at its middle code as a fixed load (the on bit as a switch tied on with its cap and its
reset device, the off bits as one tied-off switch of their fins), so that line and buffer are one netlist
at codes 16/32 and track at every corner. Tap-2, trim and tap-1 are on the line as in the architecture.

| code | bits | zero | direction |
|---|---|---|---|
| coarse c (buffer) | 6, offset binary | 32 | a higher code lengthens the buffer and raises the threshold |
| trim t (line) | 5, offset binary | 16 | a higher code lengthens the line and lowers the threshold |
| tap-2 w2, tap-1 w1 | 5, binary | 0 | weight of the three banks of each tap |
| tap-4 w4, tap-3 w3 | 3, binary | 0 | weight of the three banks of each tap; 0 leaves no tap |
| s4x, s3x, s2x, s1x | one a bank | | high connects the bank |

The line's tap-1 selects take dn of the other phase's detectors and its tap-2 selects qb of its own
phase; the buffer's take up and q. The tap-3 and tap-4 selects come from the decision copies of the
own phase (rx_dcopy, in Phase detector and retiming): the line's s3x and s4x are high for a copied
decision below the threshold, the buffer's for one above, and all are low while the mode bit taps34
is low. A previous symbol above a threshold shortens the line against the
buffer and raises every threshold, and the mean of line and buffer delay does not move with the
decisions (R3). A line has 179 devices and a buffer 181 (125 and 127 before taps 3 and 4, 63 and 64 before the changes
of design review C1 and C4).

### Taps 3 and 4

DFE taps 3 and 4 (design review C5) act on the decisions 3 and 4 UI back. Each is a pair of banks as
tap 2 is, one on the line and one on the buffer, on the tap-2 node beside the tap-2 banks (the
architecture lists them ahead of the tap-2 banks; in this chain the only node ahead of the tap-2 node
outside the first stages and the threshold node is the falling restore node n3, where a grounded cap
behind an nmos switch carries little, so they share the tap-2 node, whose edge comes later than any
earlier node's and gives the copies more time). Each tap has a 3-bit code: a code switch beside the node for bit k (2, 4 and 8
slvt fins, gate w3_k or w4_k, shared by the three banks), behind it a select switch a bank (1, 2 and 4
fins, gates s3h s3m s3l or s4h s4m s4l) in front of a grounded cap that makes 2^k units of 0.30 fF (0.089,
0.328 and 0.806 fF drawn, the rest the wire's 0.15 fF and the switch's junctions), and a 1-fin device
gated by the select's complement that grounds the cap while its bank is not selected. The unit is sized from the tap-2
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
the cell); a selected one empties through its switches as the node resets, so n3 carries no more
gates than before (design failures). The selects, their copies and the select deck that times them
against the earliest and latest edges at this node are in Phase detector and retiming.

## Benches

`bench/tap.py` measures nominal devices at one corner; `--parts sweeps,fractions,transfer,taps34,loop`
chooses parts (the loop needs the sweeps). It first runs the converter (rx_term and rx_dvtc) at the corner's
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
  buffer less line at 32/16. `line_reset_ps`: a line at trim 31 and a buffer at coarse 63, both with
  both taps at code 31 and every bank selected (the heaviest nodes to empty), the edges after a reset
  less the first from rest, the worst of both as a magnitude (row line_reset, at most 0.5 ps); each
  cell runs in a deck of its own, and a cell with no edge at its output leaves the figure out (the row
  then fails for want of it) with a note. `line_reset34_ps`: the same with taps 3 and 4 at code 7 and
  selected and tap 2 at code 8.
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
- loop (R1, L4, C1, C8, C10): one rx_pd (its ports read from the netlist) decides with N 0.1 ps ahead,
  so its own dn drives the s1h selects of the victim lines at w1 = 31, and a period later decides P
  first by 10 ps, which releases them. Its latch starts at up, so the first decision is a change. Its
  grants carry four cells' select buffers (three victims and gate loads for the rest), q and qb four
  cells' tap-2 selects. Setup: deciding buffer at coarse 63, victims at trim 0; hold: coarse 0, trim 31.
  The decider's inputs sit at its threshold with the buffer's excess delay split evenly between the
  converter's edges, and short runs without victims correct the buffer's start until the lead at the
  detector is 0.05 to 0.2 ps; the victims start one interval later at their own threshold (the trim
  shift split alike), moved by each offset and by the worst even/odd launch skew of the clock bench's
  seeds (2.05, 3.45 and 1.54 ps at tt, ss and ff) toward failing. A victim's delay less that of the
  safest one is its error; `loop_setup_margin_ps` and `loop_hold_margin_ps` are the offsets where the
  error reaches 0.1 ps, interpolated on the offsets' grid (-20, 0, 5, 10, 20 and 45 ps for setup; 0,
  60, 120 and 150 ps for hold), so a margin between grid points reads low. The grant holds until the
  decider's next opposite decision, so the hold margin is about a UI less the settling of the release.

### Trim bench

The figures of this section are runs of the cells before the changes for the slow corner (output
inverters, no reset devices, the earlier select and latch); the bench has not run on the present cells.

`bench/trim.py` gives the trim row (`trim.residual_mv`, at most 8 mV) at one corner over the fixed
seeds 21 to 25 (delvtrand with sigma sigvt; each deck names its seed before the corner header and sets
`mism=1`). It reuses the lane bench's receiver timing run and detector flip run with the seed in place
of the lane's, and the tap bench's two static code-table runs (trim and coarse, nominal devices). The
intended thresholds are the midpoints of neighbouring level means at the pad, each mean being the mid
level, the main cursor as the converter samples it (over its aperture, at the symbol centre) times the
level less 1.5, and the level's settled error, from the model's inputs of that corner
(`tests/cases/model_CORNER.json`): at tt 75.0, 3.8 and -70.5 mV. For each seed, two receiver runs in
transistors (three with `--refine`), at most two ngspice runs at a time:

1. first run: trims at 16, each line's coarse where the converter's nominal gain and the coarse table
   put its intended threshold (48, 33, 17 at tt), taps at 0, the pad held at the lane's seven voltages
   from -111 to +111 mV; with the flip run, each line's transfer near where it will work.
2. offset calibration as the logic does it (Training and data logic, Offset calibration): pad at Vref, coarse
   at 32, the trim stepped one code a 64-symbol batch from 16 toward half ones, stopping where the count
   crosses half and keeping the code nearer half; the counts are the expected ones with the model's
   pad-referred noise (0.56 mV at tt), so with a step of about 5 mV the walk mostly keeps the code
   past the crossing, as the logic would.
3. placement as the logic does it (the same page, Threshold placement and Refined placement): each line's coarse
   code for each of its two level means is the code whose threshold lies nearest the mean, and the line
   goes to their midpoint, ties to the even code. Codes are predicted from the first run's transfer and
   the tables, which bridge the trim's steps and a few coarse codes.
4. check run: the receiver at those codes, the pad held at each intended threshold and 8 mV either side
   (nine voltages, one run); each line's threshold is where its arrival difference, interpolated over
   the three points about its own threshold, meets its detector's flip point.
5. with `--refine`: each line moved to the coarse code nearest its aim within three codes, bridged from
   the check run by the table's local steps (`residual_near_mv`, an estimate), and a second check run
   there (`residual_refined_mv`); `--reuse FOLDER` takes the seeds' first runs and checks from an
   earlier run and runs only the second checks.

The residual of a line is its found threshold less the intended one; a seed's figure is the worst of
its six lines, and `residual_mv` the worst seed. The bench also prints each seed's figure, the sigma of
the untrimmed offsets (trim 16, coarse 32) over the seeds and lines (`offset_sigma_mv`; the H and L
offsets reach coarse 32 through the table, `offset_sigma_m_mv` is the M lines' alone), how far the
check run's threshold lies from the predicted one (`plan_error_mv`), the count of trims left at an end
(`trim_flags`) and its CPU. `tests/test_trim.py` checks the residual arithmetic on a known answer.

The bench runs with `make trim` (CORNER=tt by default) and is not yet part of the sign-off: five seeds
cost about 16 core-minutes a corner run alone, more than the CI's budget holds beside the lane and the
model (signoff/pending, trim_residual). Figures (schematic, transistors; a `signoff sim` run at tt of
the version before the converter's larger resets, runs/trim_tt):

| figure | tt | target |
|---|---|---|
| `residual_mv`, codes planned from the first run (sign-off run) | 11.5 (seed 23, ho) | <= 8 |
| per seed 21, 22, 23, 24, 25 | 5.3, 8.4, 11.5, 8.5, 3.7 | |
| `plan_error_mv`: check run less prediction, worst line | 8.4 | |
| `residual_near_mv`: each line at the coarse code nearest its aim, bridged from the check run (estimate) | 2.1 | |
| `residual_refined_mv`: second check run at those codes (`--refine`, here `--reuse` of the sign-off run's seeds into runs/trim_tt_refine) | 2.8 (seed 22, me) | <= 8 |
| per seed 21 to 25, second check | 1.4, 2.8, 2.1, 2.1, 1.6 | |
| `offset_sigma_mv` over 30 lines (mean, largest) | 29.1 (-7.5, 66.3) | trim reach 4 sigma |
| `offset_sigma_m_mv` (M lines alone) | 31.4 | |
| `trim_flags` | 0 | 0 |
| intended H, M, L; main cursor | 75.0, 3.8, -70.5; 73.1 mV | |
| CPU: sign-off run (two receiver runs a seed); second checks | 28.0; 12.8 core-minutes | about 15 |

The residual at the codes planned from the first run misses because the plan bridges the trim's walk
(up to 13 codes at these seeds) with the cell bench's trim table, and in the receiver every trim and
coarse code moves the threshold 0 to 21 % more than the tables say, always the same way: ho at seed
23 walked 11 trim codes and landed 8.2 mV above its prediction, mo at seed 24 walked 13 and landed 8.4
mV above. The logic walks each line on its own decisions and does not carry that error; one step of
such a walk, taken from the check run and checked in a second receiver run, leaves 2.8 mV at worst,
of which the coarse step (4.1 mV at the sized gain) and the midpoint's rounding take most. The
untrimmed offsets have a sigma of about 29 mV, twice the 15 mV that the trim's +-60 mV reach was sized
for (four sigma); no trim reached an end at these seeds, and the largest offset, 66 mV, is past the
60 mV asked of the trim but inside its reach at tt (-79 and +72 mV at the sized gain).

At ss (run of this version, runs/trim_ss) the bench stops before its first seed's placement: the top
level's mean, 98.5 mV, lies beyond the coarse reach of 93.9 mV at the pad, the same shortfall that
ends the logic bench's ss training by its time-out.

## Figures

Schematic (transistor) figures of bench/tap.py, nominal devices, one run a corner of this version with
taps 3 and 4 (`python3 bench/tap.py --corner C --jobs 2`, run folders /tmp/taps34/tap_C of the taps34
helper; the sign-off run's figures in the README are of the version before). The millivolt figures are
thresholds at the pad through the receiver's transfer (transfer and taps34 parts).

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

Against the version before (its loop 20.7, 6.2 and 36.1 ps of setup and 120.4, 121.4 and 121.5 ps of
hold at tt, ss and ff, its line 74.3, 105.7 and 56.0 ps) taps 3 and 4 at code 0 leave the loop where it
was (within the offsets' grid) and lengthen the line by 0.5 to 1.0 ps, the junctions of their code
switches on the tap-2 node. The taps34 part adds nine decks to the bench, about two minutes a corner.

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
approaches, 120 ps later. A tap-1 bank selected for two cycles running puts the threshold 2.7 mV
(about 0.3 ps) from one freshly selected at ss, because a selected bank's cap empties through its
switches alone; that is inside the reset figure.

## Open points

- DFE taps 3 and 4 (design review C5, C11): banks, copies, select deck and rows are built; the
  model's second mode, LMS on w3 and w4 and the lane with them on are not (signoff/pending, taps34). The
  loop deck runs with taps 3 and 4 at code 0: a victim whose taps 3 and 4 are not selected against a
  decider whose are (half of each tap's swing, up to 1.6 ps a tap at ss at code 7) is not in its margin.
- Each line's coarse is centred on Vref, not on its own threshold, so offset calibration still trims H
  and L at Vref (design review C9; signoff/pending, coarse_centring and offset_cal_m_mon).
- The trim bench has not run on these cells; the figures of its section are of the earlier cells.
- The N line takes 75.0 ps at tt (74.3 before taps 3 and 4, 82 before that) against about 65 ps.
- The tap bench costs about 9 CPU minutes a corner (2 before): the cells have twice the devices and
  the transfer part runs five converters.
- At ss the buffer at coarse 63 with taps 1 and 2 at 31 and every bank selected makes no edge (a runt
  of 0.34 V before taps 3 and 4), so line_reset has no figure there (signoff/pending, line_reset).
- The trim reaches about 70 mV at ff, bounded by its 6 mV step at ss (5.7 mV now); ten checks of the
  logic bench on the tt and ff inputs end with a trim at its end (signoff/pending, logic_tt_ff).
