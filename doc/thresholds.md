# Threshold lines and buffers

Each threshold of a phase is a line (rx_tline, the N path from the converter's outn), a matched buffer
(rx_tbuf, the P path from outp) and a phase detector (rx_pd, in Phase detector and retiming) that
decides which edge arrived first.

## Blocks

| block | ports | function |
|---|---|---|
| rx_tline | in out t_0..t_4 w2_0..w2_4 w1_0..w1_4 s2h s2m s2l s1h s1m s1l vdd vss | N path, eight inverters: input stage, threshold node (trim, and the buffer's coarse at code 32 as a fixed load), restore, tap-2 node, restore, tap-1 node, two output inverters; rising in gives rising out; no coarse |
| rx_tbuf | in out c_0..c_5 w2_0..w2_4 w1_0..w1_4 s2h s2m s2l s1h s1m s1l vdd vss | P path, the same chain: coarse (6 bits) on its threshold node with the line's trim at code 16 as a fixed load, and the other halves of the tap pairs |

## Line and buffer

Line and buffer are one chain of eight lvt inverters, so that every bank sits on a node whose measured
edge rises: in (3 fins a polarity, the converter's load) -> n1 -> n2, the threshold node (pmos 11 fins,
about 1.2 ps/fF; nmos 33 fins so that the node resets within the converter's low phase) -> n3 (16) ->
n4, the tap-2 node (44 fins, about 0.23 ps/fF) -> n5 (16) -> n6, the tap-1 node (44) -> n7 (4) ->
out (4). The tap-1 node is the last banked node; two small inverters (about 9 ps at tt) follow it.

Every bank bit is a slvt nmos beside its node in front of a grounded capacitor (L1). On a rising node
the cap is discharged through the switch while the node is low, so it carries no charge from one cycle
to the next and joins the edge from 0 V, and a bit that is off leaves only its switch's node-side
junction and overlap on the node. Each switched net carries its wire ({cwire}, 0.15 fF) and the switch's
far junction, so an explicit cap tops each bit up to 2^k units: 0.44 fF a trim unit, 0.365 fF a coarse
unit, 0.28 fF a tap unit, with a 1-fin switch a unit (the unit is the least that keeps an off bit
under 20 %: 0.061 fF of junction a fin). The tap banks share one code switch a bit (2 fins a unit,
gate w_k) beside the node; behind it the three banks' select switches (1 fin a unit, gates s_h, s_m,
s_l) each connect their own grounded cap. A code of 0 leaves only the code switches' junctions, the
same in line and buffer, so a weight of 0 gives no tap.

The buffer carries the coarse on its threshold node and the line the trim on its own; each path carries
the other's bank at its middle code as a fixed load (the on bit as a switch tied on with its cap, the
off bits as one tied-off switch of their fins), so that line and buffer are one netlist at codes 16/32
and track at every corner. The coarse sits before the tap-1 node. With the same input edge the
buffer's tap-1 node moves with the coarse code (-13.6 to +12.6 ps at tt), but at the buffer's own
threshold its input leads by the buffer's excess delay, so there its edge reaches the tap-1 node with
the line's whatever the code (0.02 ps at tt); behind the tap-1 node the coarse would move it by the
whole excess at the threshold and would add its middle-code delay (12.5 ps) after the tap-1 node of
every line. Tap-2, trim and tap-1 are on the line as in the architecture.

| code | bits | zero | direction |
|---|---|---|---|
| coarse c (buffer) | 6, offset binary | 32 | a higher code lengthens the buffer and raises the threshold |
| trim t (line) | 5, offset binary | 16 | a higher code lengthens the line and lowers the threshold |
| tap-2 w2, tap-1 w1 | 5, binary | 0 | weight of the three banks of each tap |
| s2x, s1x | one a bank | | high connects the bank |

The line's tap-1 selects take dn of the other phase's detectors and its tap-2 selects qb of its own
phase; the buffer's take up and q. A previous symbol above a threshold shortens the line against the
buffer and raises every threshold, and the mean of line and buffer delay does not move with the
decisions (R3). One cell has 63 (line) or 64 (buffer) devices.

## Benches

`bench/tap.py` measures nominal devices at one corner; `--parts sweeps,fractions,gain,loop` chooses
parts (the loop needs the sweeps). Line and buffer inputs come from a bench pulse (18 ps edges, 115 ps
wide, once every 166.7 ps) through 50 ohm and two inverters, with 0.7 fF for the other cells on the
converter output and 0.5 fF of detector input on every output. Codes and selects step from one cycle
to the next (a pwl source a bit, switched while the node that the bank loads is low at every corner),
so one cell gives one code a cycle; the first cycle, which starts from rest rather than from a reset, is
dropped, and a line held at w1 = 31 checks the stepped code 31 to 0.05 ps. Transient steps are 1 ps
at most (steps of 0.01 ps agree with runs at 0.1 ps).

- sweeps: line and buffer with all three banks of one tap selected and none, over the 32 weight codes
  of tap 1 and of tap 2; the full swing (threshold time line less buffer at the previous-low state less
  that at the previous-high state) by code gives `tapN_range_ps`, `tapN_monotonic`, `tapN_lsb_ps` (mean
  step) and the smallest step; the mean of line and buffer delay between the two states
  (`mean_shift_ps`), the sign and the symmetry about the code-0 threshold (`sign_ok`, `symmetry_ps`);
  trim codes 0, 15, 16, 17, 31 and coarse codes 0, 31, 32, 33, 63 give steps, ranges about the middle
  code and the carry steps; `track_ps` is buffer less line at 32/16; the tap-1 node arrival of the
  buffer against the line's by coarse code, from the same input (`coarse_t1_input_ps`) and at the
  buffer's threshold (`coarse_t1_threshold_ps`).
- fractions: node capacitance at 1 GHz (ac, node at 0 V, input low) of cells at rest with one bit on
  and off; the bit's capacitance is what it switches (on less off) plus what its node-side device
  keeps when off, the latter measured on a lone copy of that switch (drain at the node's bias, gate and
  source grounded); the fraction left is the latter over the former (`frac_trim`, `frac_coarse`,
  `frac_tapN_code` with all three selects on, `frac_tapN_select` for one bank behind an on code
  switch), the worst bit of each bank. `select_load_ff` is the capacitance at one s1h port of one
  cell at w1 = 31.
- gain: rx_term and rx_dvtc with the pad 60 mV below, at and above vref, three line and three buffer
  inputs on each output; the least-squares slope of dT gives `gain_ps_per_v` and every `_mv` figure.
- loop (R1, L4): one rx_pd (its ports read from the netlist; an rck port is held low) decides with N
  0.1 ps ahead, so its own dn drives the s1h selects of three victim lines at w1 = 31 (up, q and qb
  carry 7 fF each). Setup: deciding buffer at coarse 63, victims at trim 0; hold: coarse 0, trim 31.
  The decider's inputs sit at its threshold with the buffer's excess delay split evenly between the
  converter's edges, and short runs without victims correct the buffer's start until the lead at the
  detector is 0.05 to 0.2 ps; the victims start one interval later at their own threshold (the trim
  shift split alike), each moved by an offset. A victim's delay less that of the safest one is its
  error; `loop_setup_margin_ps` and `loop_hold_margin_ps` are the offsets where the error reaches
  0.1 ps, interpolated on a 15 ps grid.

### Trim bench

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

Schematic (transistor) figures of bench/tap.py, nominal devices, one run a corner under runs/tap/CORNER
(runs/tap/tt, runs/tap/ss, runs/tap/ff). The millivolt figures use the gain measured in the same run
from the converter netlist of that day, which another helper was reworking; the right-hand columns
use the gains the lines were sized for (100 ps/V tt, 120 ss, 85 ff).

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| tap1_range_ps (w1 = 31), tap1_monotonic | 10.37, 1 | 16.34, 1 | 6.99, 1 | >= 8 at ss, monotonic |
| tap1_range_mv, measured gain / sized gain | 120.5 / 103.7 | 157.6 / 136.2 | 128.4 / 82.2 | >= 61 |
| tap1_lsb_ps, smallest step | 0.335, 0.133 | 0.527, 0.214 | 0.226, 0.087 | |
| tap2_range_ps, tap2_monotonic | 11.45, 1 | 17.73, 1 | 7.93, 1 | >= 4 and 25 mV |
| coarse_lsb_ps, carry step 31 to 32 | 0.416, 0.409 | 0.529, 0.338 | 0.285, 0.292 | |
| coarse_lsb_mv at sized gain | 4.16 | 4.41 | 3.35 | <= 6 |
| coarse range about code 32, ps | -13.65, +12.58 | -19.60, +13.70 | -9.18, +8.75 | |
| coarse range at sized gain, mV | -137, +126 | -163, +114 | -108, +103 | +-96 |
| trim_lsb_ps, carry step 15 to 16 | 0.487, 0.481 | 0.621, 0.430 | 0.331, 0.336 | |
| trim_lsb_mv at sized gain | 4.87 | 5.18 | 3.89 | <= 6 |
| trim range about code 16, ps | -7.90, +7.21 | -10.97, +8.28 | -5.29, +4.96 | |
| trim range at sized gain, mV | -79, +72 | -91, +69 | -62, +58 | +-60 |
| line_delay_ps at 16/32, w = 0 (track_ps) | 82.2 (0.000) | 113.1 (0.008) | 62.6 (0.000) | about 65 at tt (1 ps) |
| coarse_t1_input_ps, coarse_t1_threshold_ps | 26.2, 0.02 | 33.3, -0.01 | 17.9, -0.01 | about 0 at the threshold |
| frac_trim, frac_coarse | 0.118, 0.137 | 0.113, 0.133 | 0.129, 0.147 | <= 0.2 |
| frac_tap_code, frac_tap_select (tap 1 and 2 alike) | 0.085, 0.169 | 0.087, 0.220 | 0.087, 0.175 | <= 0.2 |
| select_load_ff (one s1h port of one cell) | 2.09 | 1.73 | 2.61 | about 1.7 |
| mean_shift_ps, sign_ok, symmetry_ps | 0.000, 1, -0.001 | 0.000, 1, -0.009 | 0.000, 1, -0.000 | 0, 1, 0 |
| gain_ps_per_v (converter netlist of the day) | 86.1 | 103.7 | 54.5 | |
| loop_setup_margin_ps | 4.9 | -21.3 | 24.2 | >= 0 |
| loop_hold_margin_ps | 16.4 | window closed | 23.3 | >= 0 |
| bench CPU (/usr/bin/time -v, user) | 118 s | 117 s | 135 s | about 360 s |

At ss the trim and coarse ranges are lopsided, because each code in those rows follows a cycle at
another code, and at ss the line keeps part of the previous edge (below). At ss no victim offset
settles for hold: setup needs the victim 21 ps later than its nominal time, and 25 ps later the bank is
already leaving with the decider's reset, so the loop does not close at ss.

## Open points

- Trim bench: the sign-off figure plans codes open-loop from the cell bench's tables and misses (11.5
  mV at tt); the planned fix is to make the second check (`--refine`, one more receiver run a seed)
  the bench's figure, which puts the bench at about 41 core-minutes at tt against about 15, or to walk
  the trims and coarse codes in the receiver with stepped code sources. The receiver's code shifts are
  up to 21 % larger than the tables, which the model's code shift also uses. At ss the bench stops in
  its first run (sign-off run at ss: "an edge is missing after a launch"), because the lines do not
  reset there, as in the model bench's timing run; ff is not run yet.
- The untrimmed offset sigma is about 29 mV at tt (trim bench), against the 15 mV the trim's reach was
  sized for.
- The N line takes 82 ps at tt (113 at ss) against about 65 ps. The middle-code loads of trim and coarse
  alone take about 20 ps at tt on the threshold node, and the 0.15 fF wire on every switched net forces
  tap units of 0.28 fF, which need 44-fin drivers on the tap nodes and restore stages ahead of them.
- The line does not fully reset within the bench's 51.7 ps low phase: an edge after a reset is 0.4 ps
  faster than one from rest at tt and about 3 ps at ss, so a cycle's delay depends on the previous one
  (lopsided ss ranges above; a data-dependent term in the lane). The converter's low phase at ss is
  about 36 ps.
- The tap-1 loop closes at tt (4.9 ps setup) and ff but not at ss (setup -21 ps, window closed).
- Select load per bank and cell is 2.1 fF at tt and 2.6 fF at ff, above about 1.7 fF; the off select
  leaves 22 % at ss (20 % allowed).
- The trim reaches +58 mV at ff at the sized 85 ps/V (60 needed); the converter's gain over corners is
  still being settled, and with the gains measured on the day every range is met.
- A stalled select (arbiter still undecided) leaves both halves of a tap pair out, which moves line and
  buffer together and leaves the threshold where the code-0 tap puts it.
