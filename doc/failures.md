# Design failures

Each failure met while building the lane, with its cause and fix. Figures are from schematic
(transistor) runs unless a line says otherwise. The sections up to Lane cover the first lane; the
sections from Converter, second design on cover the repairs after its review, whose converter, lines,
buffers and detector replaced the first ones.

## Sizing tables

- The starved-inverter sweep as 72 parallel copies in one transient ran for over 10 minutes, because
  nanosecond delays shared picosecond steps. Fixed with one small circuit per flavour, stepped with
  `alter`, each run's length and step scaled from the previous point's delay.
- `tran 0.2p` made 0.2 ps the largest step, so long starved runs took about 30 000 steps. The step is
  now the run length over 1000.

## Channel

- The coupled victim checked against an uncoupled reference differed by 4 dB at 18 GHz, because the
  crosstalk power is large against the little power that gets through. The coupling was set to the
  specified FEXT and the reference became a coupled three-line distributed solution.
- The pulse transient took over 9 minutes and 2.5 GB, because every node was saved under the Sparse
  solver. Only the probes are saved now, with KLU, and the loss sits in every second cell.
- Dielectric fits with fixed, evenly spaced poles left 0.5 dB of S21 error. The poles and values are
  now fitted by least squares on the loss in dB.
- A skin model Rdc sqrt(1 + jf/fs) with fs forced by the 6 GHz resistance put the onset at 1.5 to
  3 MHz, giving microhenries per metre of internal inductance and a cursor tail longer than the record.
  The model is now Rdc + K (sqrt(1 + jf/fo) - 1) with a physical onset fo.
- Counting internal inductance on top of the nominal inductance gave a package Z0 of 53 ohm at 6 GHz.
  The external inductance was reduced so that |Z0| is 50 ohm at 6 GHz.

## Transmitter

- The bench's transient operating point failed with the latches at full supply. The supplies now ramp
  from 0 over 100 ps, with two settling words.
- The first pre-driver, skewed inverters, crossed pu and pd within 1 ps. It became a NAND/NOR pair with
  gate sensors (break before make).
- That NAND/NOR was slow: the late input sat at the bottom of the stack and the sensors had 2 fins, so pu
  dipped to 0.61 V and turn-on lagged by over 20 ps. The late input moved to the top and the sensors to
  8 to 10 fins.
- The 6 GHz 2:1 had 3.5 ps of duty error at ss (4.7 ps in the full run) with equal P and N. The select
  PMOS is now 7 fins against 6 NMOS and the second inverter 13/12; 0.97 ps at ss.
- The clock buffer had -1.9 ps of duty error at ss with an equal P/N output stage; 44/28 fins now.
- The pre-driver edge was 20.7 ps at ss with an rvt final stage. lvt turn-off devices of 38/28 fins give
  17.8 ps, still over 15 ps; wider devices made the turn-on stacks the limit and were reverted. Open.
- The whole transmitter at 0.5 ps steps took 3.4 minutes per simulated ns. Its bench uses a 2 ps largest
  step and a shorter pattern.
- The bench's level currents, taken at the supply source, read 0.13 mA at level 0 and 2.58 mA at
  level 1 at tt, while the pin drew 0.00 and 2.84: the 20 pF decoupling still rang after each level
  step. An ammeter at the transmitter's vddq pin now gives the level currents.
- VDDQ levelling: one leg per slice, on while its pull-up is off, adds a current linear in the level,
  while the driver draws 0, 2.84, 4.03 and 3.60 mA (tt); such legs leave about 2.9 mA of spread (hand
  estimate). The legs are decoded from both planes instead: MSB off, MSB and LSB off, MSB and LSB on.
- The first decoded legs had no level-3 leg and left levels 2 and 3 apart, 0.45 mA at tt and 1.0 mA at
  ff. A two-PMOS stack on the MSB and LSB pu, on at level 3 only, brought the spread to 0.20 and 0.56.
- ngspice refused that stack while its devices were named P...: the OSDI devices are N instances, as
  everywhere in the project.
- The levelling's first ripple figure, the pin current's peak-to-peak, did not move (8.56 mA before,
  8.31 mA with the first legs, tt): the pad's own charge on 0 to 3 edges, about 9 mA for 10 ps, sets it.
  The bench also prints the peak-to-peak of a one-UI running mean: 4.27 mA before, 1.40 mA now (tt).
- The first legs shared each 35-fin MSB device between the level-1 leg (3.7 kohm) and the level-0
  stack, to save fins. After turn-off that device's drain recharged through 3.7 kohm, so the leg's
  current lingered with a 20 ps time constant on every 0 to 3 edge. Separate 6-fin level-1 legs at
  2.8 kohm (29 fins left under the stack) end the tail: VDDQ bounce 12.1 to 10.5 mV at tt, 11.0 to
  9.3 mV at ss, 15.5 to 13.9 mV at ff (tx bench).
- The level-0 stack draws 2.77 mA at ss where level 2 draws 3.18: its LSB device takes 0.3 V of the 0.7 at
  tt and falls faster than the driver at ss and 105 C. More fins would bring the pu edge past the pd
  edge at ss (17.6 against 17.9 ps). Open.

## Converter and termination

- An input pair with a switch as its tail sat in triode at a 350 mV common mode, so the pair did not
  steer and the gain fell about six times towards +120 mV. Replaced by two starved lines pushed opposite
  ways.
- Starved lines with equal NMOS and PMOS shares moved dT by 4.8 ps at +70 mV for a settled 35 mV supply
  step, because the PMOS drive is vdd - vin. Most of the gain now sits on the vss-referenced NMOS, with a
  wide 12-fin PMOS; the settled shift is 0.25 to 0.45 ps.
- Lines reading vin directly had a 27 to 34 ps aperture, because vin acts through two stages. A
  track-and-hold at the input, opened by en, gives 15 to 20 ps (4-fin switches; 2 fins gave 25.5 ps at
  ss).
- At ss and vin = vref - 120 mV the P edge missed the launch pulse, because the starving NMOS was too weak
  at 230 mV and 105 C. An lvt floor NMOS on vref bounds the delay.
- One launch buffer driving 25 converter copies gave a slow en edge that distorted gain and aperture. Each
  copy now has its own two-inverter buffer.
- At ff the supply deck stopped at 12 ps with "timestep too small" under the default integration; Gear
  integration fixed it.
- A supply step that lands between the two lines' edges moves one line and not the other, so the shift
  is about the later stages' supply sensitivity times |dT|: 1.66 ps at tt against 0.5 ps. Open.

## Clock receiver, buffers and demux

- rx_ckrx is a balanced latch with no input, so its operating point did not converge. Benches set
  `.ic v(ck)=0 v(ckb)=vdd` or start from initial conditions.
- Starting wck at its peak charged the coupling capacitors wrongly and ck missed cycles for about 1 ns.
  wck now starts at its mean.
- A 1:2 cross-coupled pair at stage 2 latched and ck missed edges; cross-coupling is kept at stages 3 and
  4 only, at 1:4.
- At seed 1 the duty error was +2.0/-2.4 ps and the even/odd skew 3.2 ps, from stage-2 mismatch behind
  stage 1. Stage 2 is now AC-coupled and self-biased too.
- The jitter estimate was 0.37 ps with 2-fin stage-1 inverters, too little node capacitance. 16 fins give
  0.107 ps at tt and 0.138 ps at ss (small-signal estimate).
- The NOR-based launch pulse stretched to 144 ps at ss through its series PMOS. A NAND of the inverted
  clock gives 131 ps.
- ck3 and ck15 true/complement skew was -2.3 and -5.1 ps, the pass gate being faster than the inverter
  under 2:1 loads. A 1-fin pass gate and 6/3-fin outputs give 1.5 and 0.0 ps.
- The duty error read about 1 ps off because the coupling capacitors settle for about 1.5 ns and a 1 ps
  step was too coarse. Clock figures are taken from 3 ns on, at 0.5 ps.

## Lane

- The lane's operating point did not converge in minutes: the receiver's latches and arbiters sit
  metastable at DC and the clock receiver is a balanced latch. The lane starts from initial conditions
  (`uic`) with the die supplies and vref set, and settles for about 1 ns before the first compared symbol.
- Under `uic` vref started at 0 V and its 2.5 kohm, 2 pF divider took 5 ns to settle, so every threshold
  sat 70 mV off in the first scan. vref is now given its initial value.
- A net named `ne` was read by ngspice's expression parser as the operator "not equal". The converter's
  output nets are now tpe, tne, tpo and tno.
- ngspice keeps the first `.option seed` it reads, so the lane's own seed, written after the corner
  header, was ignored. The seed line now comes before the header.
- The hold latch settles about 180 ps after its launch at tt, later than the next launch, so reading it
  just after the next launch gave the previous cycle's decision; an interleaved threshold scan showed
  the odd thresholds inverted. Decisions are now read from the arbiters' grants.
- A full receiver deck with Sparse 1.3 advanced about 1 ns of simulated time a minute. KLU and
  free time steps help by about 15 % at most: the BSIM-CMG device evaluations dominate.
- The first lane at tt (run folder runs/lane/tt, codes clipped) made 33 symbol errors in 127: the
  converter's gain near vref, about 260 ps/V at the pad, is three times the 80 ps/V that the line's banks
  were sized for, so coarse, trim and taps reached a third of the millivolts they need. Open.
- Banks three times larger slowed the line to 123 ps, and its edges swallowed the 56 ps low phase that
  the converter leaves when the pad is high: the buffer's output stuck high and its detector decided
  nothing. Banks twice larger (tap-2 1.5 times) gave a 91 ps line that passed both phases at tt from
  vref - 125 mV to vref + 125 mV, but at ss the tap bench's buffer swallowed a phase again and its
  detector test found no second edge; in the lane at tt (sign-off run of that version) the even H
  detector made no decision near an odd edge and the bench stopped. The banks went back to their first size, which the tap bench
  passes at ss; a wider range needs a faster line or a converter of lower gain.
- The converter's transfer is steeper below vref than above it, so the same coarse code moves an L
  threshold by fewer millivolts than an H threshold (2.8 against 4.6 to 5.5 mV a code at tt, seed 11),
  and the coarse range cannot reach the L threshold at -74 mV. Open: the converter needs a straighter
  transfer, or the line an asymmetric coarse range.
- The wide threshold scan stepped the pad from 30 to 120 mV on each side and left a gap between -30 and
  +30 mV. A threshold that the coarse code moved into the gap was read as its midpoint, 0 mV. Open: the
  scan must be contiguous and the reading must refuse a flip inside a gap.

## Converter, second design

- Source-degenerated signal devices, with the gate at 0.35 V, kept about 0.13 V across the device, 2 to
  4 uA a fin, and about five times the noise for the same gain. The signal devices are now undegenerated
  slvt with an equal fixed share beside them, whose current bends the other way.
- With the pad on the first stage of both lines (complementary lines), dT at vin = vref moved from +2 ps
  at tt to +8.8 ps at ss, because the two second stages triggered off different ramps. The two lines are
  now identical, the pad driving the falling stage of one and the rising stage of the other: 0.03 ps at
  every corner.
- Two inverters between the stages added 20 ps, and a low-threshold trigger pushed the second stage out
  to 83 ps. The rising stage's switch now triggers directly on the falling node.
- The outputs fell 68 ps after en at ss, outside en's low phase, because the reset ran through three
  loaded inverters. A 16-fin clear pmos on en gives 17 ps.
- Resetting the rising stages from the first launch inverter loaded it and slowed the launch edge
  (aperture 30 ps). Reverted to a separate reset inverter.
- The noise window taken from the trigger's half-supply point read 0.44 mV against 0.54 to 0.61 mV in the
  transient, because the switch conducts earlier; the window now starts at switch turn-on.
- trrandom sources gated through a B source stopped the transient at the launch edge (time step too
  small), and sources on the shared source node read 23 % low; plain sources on the stage nodes now.
- Bench stop times too short at ss left the late falls and the last noise conversion unmeasured; each
  run now goes to the next launch or past it. Aperture step times 20 ps apart over-read the aperture;
  now 5 ps apart.
- A settled 35 mV supply step lowers the gain about 15 %, about 1 ps at H and L (1.46 ps at tt against
  0.5 ps): the rising stages' pmos see vdd - v, so the step acts as an input step on one stage type.
  Fixed devices gated on vref (1.01 ps) and a skewed output trip (1.41 ps) did not reach it. Open.

## Threshold lines and buffers, second design

- The 0.15 fF wire on every switched net sets a least bank unit (0.28 fF to keep an off bit under
  20 %), which forces about 0.2 ps/fF nodes (44-fin drivers) for 0.05 ps tap steps. Varactor banks were
  measured first: an off pmos keeps 34 % and was dropped.
- An 8-fin threshold node gave an 82 ps line with steps 25 % too large; 11 fins now.
- An 11-fin nmos on the threshold node left the next edge 5 ps fast: the 28 fF node did not reset in
  the 52 ps low phase. 33 fins leave 0.4 ps at tt; at ss about 3 ps remain (open).
- A wider restore pmos (32 fins) made the line slower (85 ps); reverted.
- `.tran 0.1p` fixed the step at 0.1 ps, 7.6 times the CPU of 1 ps for the same steps.
- The first edge from rest is 0.4 ps slow at tt; sweeps and victims now prime one cycle.
- With static references the detector's input load and kickback let up win in the loop deck; the
  decider is now calibrated in place. A primed decider also left a stale dn at ss, so it starts from
  rest.
- The ss sweep stopped too early for a 123 ps line, and the ff setup margin fell outside the offset
  grid; longer stop and a 15 ps grid.
- Static victim references taken after a code change carried the reset memory (0.5 ps at tt, several
  ps at ss); the references now follow a cycle at the same code.

## Phase detector and demux, second design

- The landed topology with a dynamic filter resolved in 45 to 50 ps at ss: the drivers were slow to
  swing the selects from a filter that also drove their pull-downs. A skewed driver (20-fin pull-up,
  2-fin pull-down) and a wider pair (ncross 12, nin 24) give 34 ps.
- A retiming latch open while both inputs are low never wrote d at ss, where the inputs are low for
  about 36 ps. Dropped: the hold latch's write is the strobe.
- A ratioed hold latch with 1-fin inverters took 60 to 85 ps to flip. 2-fin pull-ups, 1-fin pull-downs,
  the grant device at the top of each stack and q taken from qb fixed it.
- Grants at 0.35 to 0.67 V when the next edges arrived at ss: the release waited for the filter's
  precharge. A 12-fin pull-down driven by the input's own inverse now releases them.
- After a 0.1 ps decision the next opposite one went to the last winner at ss: 36 ps of low inputs left
  the arbiter's nodes unequal. A series pmos equaliser fixed it.
- Asymmetric loads on a and b biased the arbiter at the 0.01 ps scale (tau read 5.1 ps, once a false
  1.5 ps). Every gate on a has its mirror on b at the same place.
- The latency deck stopped with a time step too small at source breakpoints 0.1 ps apart; it runs with
  `method=gear rshunt=1e12 reltol=3e-4`, and duplicate time points are dropped before crossings.
- A clocked-CMOS demux flop of 12 devices met its timing at tt and ss, but its q floats while the
  slave is closed, and the flop deck's operating point failed at ff with `rshunt=1e12`. The static
  24-device flop was kept at first; the lane's CPU (the 54 flops are 40 % of the receiver's devices)
  then brought the clocked-CMOS flop in, and the flop deck's operating point at ff is open.

## Lane, second build

- Every bench tied vss to ground through a 0 V source. The source's branch current carries the sum of
  all device currents, and ngspice's convergence test on it took the transmitter bench from 3 to 13
  Newton iterations a time point (540 s against 131 s at tt, figures equal to 0.1 %). The runner now
  makes vss the ground node of a deck that ties it so (`initap/spice.py`, ground_vss).
- Bench sources became B sources of the same points, so that their corners force no time points; but
  ngspice's pwl() carries the last slope past the last point, and the timing run's pad ran away to
  1.25 V. The last value is now held past the stop.
- A constant neighbour level as a one-point pwl() stopped ngspice; a constant is written as a value.
- Two B sources named from the same neighbour clashed (device already exists); renamed.
- The timing run read the launch in the second period of each pad step, and at tt the odd launch fell
  17 ps before the next pad step, inside the converter's window; it now takes the launch farthest from
  both steps, at least 60 ps from each.
- The first repaired lane at tt (runs/lane-c2, 12-device demux flop) made 37 symbol errors in 127,
  with the demux faithful (38 bit errors, all of them already on the detectors' d). The detectors'
  inputs were high for only 26 to 47 ps: the converter's outputs fell 13 ps after en through a clear
  device, while its rising edge and the line's took about 150 ps, so the pulse shrank by the difference
  of rise and fall latency. A buffer at a long coarse code lost its pulse altogether, the hold latch
  had too little time with both inputs high to be written, and the grants fell before the other
  phase's edges had left their tap-1 nodes. Without the clear the outputs fall when the rising stage
  resets, about 45 ps after en at tt, and the pulses at the detectors are 74 to 90 ps wide (timing run
  at tt).
- The detector bench loads d with two demux flops whose clock is held low; with the clocked-CMOS flop
  their outputs float, and the bench's operating point failed at ff in the sign-off run. The flops'
  outputs now start at 0 V (.ic).

## Model and training logic

- The lane's neighbours switched 35 ps (0.42 UI) ahead of the victim: their bench drivers started at
  the nominal transmit latency, which the transistor transmitter's pad edges follow by 35 ps at tt. Far-end
  crosstalk, which peaks at the aggressors' edges, then landed on the victim's sampling instant, and the
  model's crosstalk term read 32.9 mV. The pad run now measures the transmitter's edge offset and the
  neighbours of the crosstalk run and the lane switch with it: the term is 4.0 mV (model bench, tt).
- The model took the tap and code steps as the end-to-end swing over 31 or 63 codes, but the banks are
  not binary: each bit's switch adds its own load, and tap-1 code 18 gives 4.9 ps where 18/31 of the
  full swing is 6.0 ps (tap bench sweep, tt). The model put the lane's taps about 20 % too strong and the
  logic trained on it under-equalised; the lane's detector margins followed the previous symbols by 0.2
  to 0.3 ps a level that the model did not have. The model now takes every code's delay from the cells
  (trim, coarse and both taps) and the logic trains on those tables.
- At ss the model bench's receiver timing run found the even lines stuck high after their first edge.
  The launch pulse is 131 ps wide at ss (127 ps on the odd phase), so en2 inside the converter is low
  for only 31 ps. With 80-fin resets the falling stage node came back to 0.45 V of 0.665 V and the
  rising node stayed at 0.18 V, so each conversion started part-way and ended early; the converter's
  low output pulse shrank to 20 ps (9 ps on N), and the lines' first stages swallowed it (a timing run
  probing every stage, runs outside the project). The falling-stage resets are now 160 fins and the
  rising-stage resets 120: the nodes come back to 94 % and 96 % (even phase) and every line resets at
  ss. The output still falls about 3 ps earlier after en at tt, and the gain ratio at ff rose from
  1.33 to 1.39 with the larger drains on the falling node. A 128-fin slvt reset gave the same reset
  with a ratio of 1.37 at ff, but its noise at ss read 0.500 mV and its .noise and transient disagreed
  by 21 % at ff, so the lvt devices stay.
- The benches took a detector's edges as the first after each launch within one period. At ss a
  conversion's edges reach the detectors about 206 ps after its launch, so the receiver timing run
  paired each launch with the previous conversion; its pad is held for two periods, so both had seen
  the same voltage and the transfers did not change when this was mended. At tt the H line at coarse 52
  put some P edges 167 to 169 ps after their launch once the converter's larger resets had slowed it by
  about 4 ps, and the lane bench stopped with an edge missing (the lane itself made no error). Edges
  are now looked for from half a period to one and a half periods after their launch.
- With every wire load doubled the lane bench stopped at its first check: the clock receiver's coupling
  capacitors settle more slowly, and a start-up launch in the preamble missed its symbol centre by 0.28
  UI. Only launches from the end of the preamble on are now held to a quarter UI. The lane at 2x
  then makes 13 symbol errors in 127, lost in the demux capture (Corners and wire load); open.
- The detector flip run at ss decided by the previous cycle near the flip point (one decision turned
  twice over the leads). Its bench edges stayed high 115 ps of each 167 ps, the old launch pulse, where
  the lines' outputs in the receiver stay high about 72 ps at tt and ss; 51 ps low was too short for
  the detector to reset at ss. The edges are now 75 ps wide and the decisions turn once at every
  corner.
- Icarus 13 computed `$countones(f(x))` wrongly when the argument was a function call (18 and 10 where
  8 and 0 were right; Verilator was right), and offset calibration sent the trims to the rails. The count
  is now taken of a named vector built with generate assigns.
- The reset testbench first indexed the multi-dimensional packed ports bit by bit (1144 false unknowns),
  then used `$bits` in a wire range, which Icarus 12 turns into z. It now takes numeric widths from the
  port ranges.
- With one kind of marker, word alignment gave a false result for latencies of 18 words or more. Short
  and long markers now alternate, so a latency the frame cannot resolve times out instead.
- A checker that locked only on error-free words never locked on a pin whose trim had flagged. It now
  locks on eight words in a row with at most four bit errors each.
- PRBS restarted from all ones biased the level scan: the first thousands of bits are one-sided, so the
  level-0 walk stopped low and L sat 2 to 4 codes low on every pin (logic bench, tt). Both generators now
  load the seed 0x5A0F3C96.
- H and L were placed from the monitor's codes, but each line maps codes to the pad through its own
  transfer and offset, and the midpoint rounded up: the odd H sat 1.5 to 2.6 codes high. Each of H, M
  and L now walks its own two levels and goes to its own midpoint, rounded to nearest.
- With the taps at 0 the first post-cursor (27 % of the main cursor) blurs each level's 50 % point by
  one to two codes. A REFINE state walks H, M and L again with the trained taps, counting only symbols
  whose two previous symbols were decided at their reference levels (a walking line decides half its
  level's symbols wrong and would bias the DFE).
- M stood at coarse code 32 on its trim alone and caused errors at ss; it is now walked and placed like
  H and L.
- The taps ended wherever their sign-sign dither was (w1 within +-2 codes). The last 48 updates use
  64-symbol windows, visit levels 3, 2, 1 and 0 in turn (the lines are about 7 % steeper at the outer
  levels), and the taps freeze at the mean of the last 32. Acquisition stays on level 3 for the first 64
  updates, or a closed eye (h1 x 2.8) stalls w1 near 20; flag_tap is set if w1 or w2 reaches 31 in any
  fine update.
- The lane's L lines decide a level-0 symbol after a level-3 symbol with 0.9 to 1.1 ps of margin where
  the model, fed the tap bench's swing tables, gives 2.3 to 2.7 ps (lane bench at tt on the logic's
  codes). Tap 1 moves the L threshold less in the receiver than in the cell bench, whose input edges
  are the bench's; trim and coarse codes do not change the cell's swing (0.02 ps). Open: the tap's
  strength depends on the edges that the converter gives at a low pad.

## Trim bench

- The first build planned every line's codes from a receiver run at the middle codes (trim 16, coarse
  32) and the tap bench's trim and coarse tables, with M left at coarse 32 on its trim. The check run
  at those codes put H 0 to 7 mV above its target and L 3 to 11 mV below it: `residual_mv` 10.8 mV at
  tt (seed 21, line le; first trim run at tt, schematic). Cause: in the receiver each code moves the
  threshold 0 to 21 % (about 7 % on average) more than the cell bench's tables say, always the same
  way, and the plan bridged 15 to 20 coarse codes with them. Fix: the first run sets each line's
  coarse code near where it will work, and M is placed by its coarse code like H and L, as the logic
  places it (Training and data logic, Threshold placement).
- With that fix the figure is 11.5 mV (seed 23, ho; sign-off run at tt): the trim's walk of up to 13
  codes is still bridged by the trim table, whose error stays in H, M and L. Fix, not yet the bench's
  figure: a second check run with each line at the coarse code nearest its aim (one step of a walk on
  the line's own decisions) leaves 2.8 mV at worst (`--refine`, second checks at tt); it costs one
  more receiver run a seed.
- Cut to fit the sign-off, the bench read its first level from rest and stopped its decks 1.3 periods
  after the last launch; at ss it stopped with "an edge is missing after a launch" (trim bench at ss,
  schematic). Cause: at ss a conversion's edges arrive up to 1.33 periods after its launch (0.8 to 1.0
  at tt), and the first conversion from rest arrives 0.23 ps off the second (0.005 at tt). Fix: one
  period at the first level before the first read, and each deck stops 1.5 periods after its last
  launch, where the bench stops looking for an edge.
- The same cut then stopped at ff: the bench took the points of its check and nominal runs by the pad
  as read, within 3 mV of the level asked, and at ff every pad reads about 3.5 mV low (the
  termination's own level is not half the supply there). Fix: points are taken by the level asked,
  and a check point more than 10 mV off its threshold is a fault of the bench.
- At ss the odd M line of seed 22 (58.4 mV off untrimmed) ends 9.1 mV above its threshold against 8
  (trim bench in the sign-off, /tmp/trimwork/ss2, schematic). Cause: the bench predicts M's trim walk,
  10 codes here, and the placement from the first run and a nominal cell's tables, and that plan
  misses the check by up to 4.0 mV at ss; a second check with each line at the coarse code nearest
  its aim leaves 3.31 mV (`--refine`, /tmp/trimwork/ss_refine), but that is not the logic's rule (the
  midpoint of its level codes). Open: a walk on the line's own decisions costs a receiver run a seed
  (the trim_residual row, met on later cells: The tap-1 node's own reset).

## Lines, buffers and detector for the slow corner

- The tap-1 loop missed its setup by 21 ps at ss. A deck of a select stepping under a victim line showed
  the select had to lead the victim's tap-1 node by 37 ps before the delay was within 0.1 ps, with an
  ideal 10 ps select edge as with the detector's driver: the select switch's charge left the bank cap
  above 0 V and died through the switches with a time constant of about 10 ps. A device of the switch's
  size beside the cap, gated by the complement 4 ps early, cut the lead to about 12 ps; 4 ps late it
  left 0.12 to 0.15 ps at 17 to 27 ps, a device of half the size 0.2 ps at 22 ps, and a grounding device
  in its place did nothing (its charge goes to ground). The complement comes from a buffer in each cell.
- With the output inverters gone and the launch pulse at its width, a grant released when its inputs
  fall would leave the other phase's edge too little hold (16 ps less at tt than the lane's 3 ps). The
  grants became the two outputs of a set-reset latch that holds each decision until the next opposite
  one.
- The latch's clear stack of 8 fins loaded the filter outputs and took the resolve time at ss to 36.9 ps
  against 35; 4 fins give 34.4 ps. A larger set device did nothing (24 and 32 fins: 36.2, 36.3 ps).
- An edge after a reset came 23 ps early at ss against one from rest with the converter's 131 ps
  launch (about 44 ps of low time at the line's input): the threshold node and its caps did not empty
  through n1 and its pull-down. A second input inverter into a 64-fin pull-down on the node and 2^k/2
  fins on each trim and coarse cap gives 0.44 ps at ss with every bank of both taps selected.
- The stronger reset fought the threshold node's rise and took the coarse and trim steps at ss to 6.1
  and 7.2 mV against 6. The node's pmos went from 11 to 13 fins, the reset inverter's nmos from 6 to
  12 so that it lets go sooner, and the trim unit from 0.44 to 0.40 fF: 5.2 and 5.5 mV.
- Grounding the tap-1 caps from n5 at every reset took the history out of the tap-1 threshold (2.7 mV
  at ss between a select that changed and one that did not), but the grounding devices, on while the
  select switched, took the cancelling charge to ground: setup at ss fell to -7.1 ps. They are gated by
  the complement again; the 2.7 mV stays within the reset figure.
- The tap-2 select left 22 % of its bit at ss; the unit went from 0.28 to 0.35 fF (15 % now).
- The bench's switched fractions, measured at rest, read 0.31 once reset devices hung on the caps: at
  rest they are on and ground the bank. The cells are now measured with their input high, as while an
  edge passes, and the node held at 0 V by the probe. That operating point took 7 CPU minutes without
  KLU and 46 s with it, the capacitances within 0.4 %.
- The detector bench's inputs, now through a line, were pulses of the launch width: at ss that left the
  line 18 ps of low time and it never reset, so the decisions came out of order. They take the
  converter output's width at the corner.
- The transfer deck stopped before the last edge of a buffer at coarse 63 with the pad 200 mV low at ss;
  it runs a period longer.
- The transfer part with four pad offsets 120 mV apart put the middle code's threshold 2.6 mV off and
  the trim's reach 7 mV off at ss against five offsets 100 mV apart with one at 0 mV; it runs five.
- On the model's inputs of the rebuilt cells the logic bench's nominal_ff case timed out with the
  monitor's and H's coarse at code 63: the cells draw a new mismatch at the lane's seed (the devices are
  drawn in order, and a line has twice the devices), which puts the even phase's three lines 22 to 26
  mV high, and the coarse reached 128 to 134 mV at tt and ff. The coarse unit went from 0.365 to 0.40 fF
  (5.6 mV a step at ss, 136 to 140 mV of reach at tt and ff) and the trim's from 0.40 to 0.42 fF; the
  nominal cases pass, but ten checks on the tt and ff inputs still end with a trim at its end, a reach
  that the trim's 6 mV step at ss bounds (signoff/pending, logic_tt_ff).
- The larger coarse unit took the reset figure at ss from 0.44 to 1.86 ps, a buffer at coarse 63 being
  the heaviest node. A 96-fin reset device, or reset caps twice as strong, stalled that buffer's edge
  outright (the reset still on as the edge rose), and a reset inverter with a 24-fin nmos, which lets
  go sooner, slowed the converter's output edge under its load and left 3.6 ps. The cause was the
  converter's 8-fin output driver, at a fanout of about 25 onto its cells' inputs and resets: its slow
  fall started each reset late. A 16-fin driver behind the same 4-fin trip stage leaves 0.31 ps at ss
  (tap bench at ss; 0.29 ps for the same stage in a reset deck alone, 0.32 with 24 fins) and the loop's
  setup at ss goes from 6.2 to 10.0 ps; it moves the converter's aperture at tt from 24.4 to 25.2 ps
  and its energy from 165 to 166 fJ (dvtc bench at tt), and a 6-fin trip stage with a 24-fin driver
  gave 25.1 ps. A driver stronger for the fall only (nmos 16, pmos 8) cut the converter's output pulse
  at ss from 123 to 116 ps, which the tap-1 hold needs, and was dropped. The tap and detector benches
  had also loaded each line input with five other cells' inputs, though an output carries the other
  two lines of its phase and the monitor's: three others now, and the output stage's sizes are read
  from the converter's netlist.
- The first sign-off run of these cells lost two symbols of 127 in the lane at tt, though every detector
  decided right: the odd stream's demux flops sampled d 8 ps after it changed. With the grants latched,
  d follows dn, and a decision for up reaches d only once dn has been cleared through the latch's 4-fin
  stack, so d changed up to 194 ps after its launch against 168 before. The bench's ck3 at tt moved from
  260 to 282 ps after the launch, which leaves the odd stream 30 ps of setup and the even one 16 ps of
  hold (signoff/pending, demux_clock_rule).

## DFE taps 3 and 4

- The first tap-3 and tap-4 banks emptied their caps through 1-fin devices gated by n3, as tap 2 does:
  18 more fins of gate on n3 a cell took the line at ss from 145.4 to 148.1 ps at its heaviest codes
  (reset deck, tap bench) and about 2.7 ps at trim 16. Each bank is now grounded while it is not
  selected by its select's complement, from a 1-fin inverter a bank in the cell (a selected bank's cap
  empties through its switches as the node resets): 146.3 ps at those codes. Code switches of 1 fin a
  unit instead of 2 gave back another 0.5 ps but took the tap's reach at ss from 29.3 to 16.3 mV (the
  switch of bit 2 carries three banks' 3.6 fF), so they stay at 2 fins a unit.
- The tap bench's reset deck stopped at ss: a buffer at coarse 63 with taps 1 and 2 at 31 and every
  bank selected gave no edge at its output. Its tap-1 node peaked at 0.34 V of 0.665 V in the version
  before taps 3 and 4 too (the same deck on the earlier cells, nodes written out): its 1.86 ps reset
  figure was of a runt that crossed half vdd by about 8 mV, because the cell's 157 ps delay outlasts
  the converter's 123 ps pulse and the reset wave catches the edge before the tap-1 node; the 0.3 fF of
  the new code switches' junctions (28 fins on the tap-2 node) takes the peak below half vdd. The reset deck now runs one cell a
  deck and leaves line_reset_ps out when a cell makes no edge; a line and a buffer at their longest
  trim and coarse with taps 3 and 4 full and selected and tap 2 at code 8 (the model's tap 2 asks for
  about 5 at ss) reset within 0.5 ps (line_reset34_ps).
- The first select deck (twelve victim cells and four deciding lines, ten cycles) had not finished after
  16 CPU minutes at tt. The deciding lines became the line victims, one buffer a phase the buffer victim,
  the rest of each phase's cells their gates on each net, and eight cycles: about 9 CPU minutes at tt.
  With trap, and with gear under KLU, ngspice stopped at 296 ps with a time step too small as the odd
  detector's first 0.1 ps decision resolved; gear with the sparse solver, rshunt 1e12 and reltol 3e-4
  (the detector bench's) runs through. At ff no operating point was found (gmin and source stepping
  failed): the deck starts from uic with the latches, the flops and the termination's midpoint set, as
  the lane does.
- The first copies, 1-fin flops into 4/2-fin select drivers, settled their selects about 105 ps after
  the clock at tt (the flop's clock to output 38 ps), so the copies read 75 ps after the clock were
  still moving (copy_error 3.9). A 2-fin master, a 4-fin slave and 6/3-fin drivers took 15 ps off; the
  copies are read 140 ps after the clock.
- The deck's earliest decisions first came from three tap-2 banks at code 31 on one deciding line: that
  line's tap-2 node then carried about 45 fF and did not reach 90 % of vdd in some cycles, which shifted
  the count of its edges; and a window from the clock caught the buffer's latest edge of the cycle
  before, which ends after the next clock. The earliest decisions come from the trim's range, and each
  cycle's edge is the node's rise of that cycle's count.
- At ss the select deck's odd detector stopped alternating and no select moved: its deciding lines at
  trim 31 with every tap-1 bank in at code 31 and taps 3 and 4 full, and the buffer victim at coarse 63,
  outlast the converter's pulse (122.5 ps, the odd launch 4 ps narrower) and make no edge, as the
  buffer of the reset deck does. The deck's latest lines take tap 1 at code 24 and its latest buffer
  coarse 48 (about H's code at ss). At ff the deciding lines' codes, changed 30 ps after the clock edge
  at the source, moved during the next edge (at ff it starts about 25 ps after the clock); they change
  at 12 ps, after the reset at ss and before the edge at ff.
- With the deck's code changes in the low time at ss its odd and even detectors still missed 0.1 ps
  decisions: the deciding lines at trim 31 with tap 1 at code 24 (about 130 ps at ss) shrink the
  converter's 103 to 126 ps pulse to about 29 ps at the detector, shorter than its 34 ps to resolve
  0.1 ps; the latch then had up and dn high together for 18 ps and kept the previous decision. Not a
  fault of the copies, which copy whatever the latch holds; the deck's latest lines are at trim 16 and
  tap-1 code 16, and the loss is pending (signoff/pending, taps34).
- With the latest lines shortened the ss deck's decisions alternated, but every copy stayed at 0: the
  copy flop's master is open only while its launch is low, about 36 ps at ss (131 ps of a 166.7 ps
  period), and its 2-fin master behind 3/3 and 6/6 clock inverters raised its node to 0.32 V in that
  window before the keeper took it back (flop deck at ss). A 6-fin master loaded the clock so that it
  no longer fell below 0.4 V; a 4-fin master behind 6/6 and 12/12 clock inverters flips in the window
  on a bench clock. In the select deck at ss the copies still missed: the latest decisions (0.1 ps, the
  long lines) reach the latch's q about 280 ps after their launch, 30 ps after the own launch of the
  copy, and the flop closed about 8 ps before (capture setup -8 ps with no clock delay, +6.7 ps with two
  inverters of delay, where the copy was still wrong). The clock takes four inverters of delay (2/2,
  2/2, 2/2, 3/3 fins), which move the capture later at ss than at ff: eleven copies of twelve a tap are
  right at ss, the stressed odd one is still wrong (its q settled 20 ps before the clock), and the
  capture's hold at ff fell from 22.8 to 5.4 ps (-2.4 ps in the sign-off run of commit 530a996). Repaired
  as the next notes say.
- The ss copy that the four-inverter clock left wrong, read from the select deck's waveforms (the deck and
  cells of commit 530a996, rerun in /tmp/select/diag_ss of the select helper, schematic): the even
  detector did write the 0.1 ps decision (its filter 28 ps after the later input, 214 ps after its
  launch), but for an up decision its latch sets up first and clears dn only as up rises, through its
  4-fin stack against the holding pmos, so q crossed half vdd 52 ps after the filter and took about 50 ps
  from 10 to 90 % (q crosses half vdd 23 ps after the filter for a dn decision). q was at half vdd 36 ps
  before the copy's clock but at 90 % only 5 ps before it, and the copy's master was open only while its
  launch was low, about 20 ps below 10 % of the clock, while q rose from 0.63 to 0.92 of vdd: the master
  node fell only to 0.18 V and stood at 0.26 V as the master closed, and the copy rose slowly (0.78 of
  vdd when read, 0.66 V about 105 ps after the clock). In the same rerun the odd detector decided two of
  its four 0.1 ps decisions against the deck's intent: the deck changed the odd deciding lines' codes 115
  ps after the odd clock edge as the odd converter's output rose 114 ps after it, and the odd converter's
  aperture at ss lay across the pad's change to the next even symbol, whose level it took. Across
  corners the copied q is settled at most about 295 ps after its decision's launch at ss and 171 at ff and
  moved by the next decision from about 346 and 271 ps: the window moves about 100 ps from ff to ss,
  which no clock a few inverters after either launch can follow. Fix: the copy flops are clocked by the
  fall of the other phase's launch through a delay line of 18 inverters (103 ps at ff, 178 at ss, about
  the decision's own ratio), the master open while the launch is high and the slave in a window of the
  launch's low time and two inverters more; the deck now changes the codes inside the converter's low
  output and the pad between the two converters' apertures at each corner (the corner's timing told by
  the supply).
- With that clock (select deck at ss, run /tmp/select/r1_ss of the select helper, schematic) the ss
  selects settled 65 ps after it, 7 ps after the earliest edge reached the line's bank (select setup
  -7.3 ps), and a high copy reached 90 % only 108 ps after the clock: the slave's node carried the
  export to the other cell, the route, a nor and an inverter, and each nor drove three cells' switches
  through a 6-fin pmos stack. The slave's node now carries its inverter, its keeper and one nand input,
  the export has its own inverter, and each select is a nand of mode into an inverter with one 6-fin
  pmos: select setup 2.5 ps at ss with the capture where it was (capture setup 29.0, hold 23.4 ps; run
  r2_ss), then 15.2 ps with two inverters fewer in the delay line and 2-fin pull-ups in the window's
  nand (capture 15.4 and 36.7 ps; runs r3_ss and ss).
- Read at the select nets as the edge reaches the bank (run r2_ff), the copies took a kick of up to 24
  mV at ff from the bank switches' gate capacitance (copy_error 0.335 against 0.2 with every copy
  right); the deck reads the tap-3 copy at its export and the tap-4 copy's complement, static outputs
  away from the banks.

## Centred coarse ranges and the trim bench on receiver copies

- With its trim mirror taken out, a lone buffer in the tap bench's code-table deck found no operating
  point (NaN from the bench source's 50 ohm on; the deck had no shunt), and the capacitance deck's
  operating point ran past 7 CPU minutes where it had taken under one. The tap bench's transient,
  transfer and capacitance decks now carry `rshunt=1e12`, as the lane's do (the capacitance deck then
  took 60 s); the same decks with the earlier buffer passed without it.
- A 6-fin input nmos (3 before) in an experiment of single cells at tt cut that device's share of the
  line's offset from 0.40 to 0.16 ps for 10 mV, but n1 then falls before the reset inverter has let
  the threshold node go, and the reset inverter's nmos rose from 0.08 to 0.34 ps: 0.98 ps in all against
  1.02. Not kept.
- The first deck of receiver copies started from `uic` with an ideal supply: its capacitors then put
  the divide of the reference's 0.5 and 1.5 pF on vref (0.52 V at tt), which relaxes over 5 ns, and the
  odd phase's centres read 10 to 22 mV below the even phase's with nominal devices. The deck now sets
  the supply's own initial value beside vref's.
- The pad then stepped 30 ps before each even launch, so its next step fell 53 ps after the odd
  launch, inside the odd converter's window: every odd H line read 34 to 41 mV above its aim in the check
  run (tt). The pad now steps 10 ps before the even launch (the odd window ends 73 ps after its launch),
  and is read 40 ps after each launch, once the step has settled through the pad's 200 fF; read at the
  launch itself it was 13 mV short of a 50 mV step, and even and odd centres differed by 10 mV. Even and
  odd centres now agree within 0.7 mV with nominal devices.

## Logic bench on the centred lines' inputs

- With M and the monitor calibrated at Vref and H and L placed by their walks (design review record,
  row C9), the logic bench gave 10 failed checks on the tt and ff inputs, 2 of them on nominal_ff. None
  is a fault of the logic; the RTL is unchanged. Three pins end with flag_trim: at the lane's seed the
  even M line rests 25.5 mV above Vref at tt (26.1 at ff), so a drawn offset of 42 mV on it (or on the
  monitor that stands in for it) passes the trim's 59.1 mV of upward reach (61.3 at ff). Open
  (signoff/pending, logic_nominal): the even phase's mismatch uses 43 % of the upward reach.
- h_offset_ff pin 0 ends in SCAN's time-out with or without its H offset: its even monitor's levels 0
  to 3 span 66.2 coarse codes against 63, and the walk holds at 63 as a stuck monitor's does. The
  monitor is not built in transistors yet; its coarse must span about 1.5 main cursors each side of
  Vref with margin at ff. Open (signoff/pending, logic_tt_ff).

## Receiver netlist: one name for two nets

- With the banks of taps 3 and 4 the receiver took p3he to p3lo as the buffers' tap-3 selects, driven by
  the decision copies; the 2:8 demux already used the same names for the node between its ck15ob stage
  and the retiming flop of word bit 3. ngspice joins nodes of one name without a word, so the copies
  (mode low: selects held low) fought the demux flops, and every w3 output sat between 0 and 0.33 V and
  never crossed half vdd. The lane at tt lost 24 of 127 symbols (48 bits, all of them word bit 3, on
  both streams and all three thresholds) in the sign-off runs of commits 530a996 and 1e1d914, while
  every detector decided right (terms_level_misses 0) and d was right 250 ps after each launch
  (analysis of the 1e1d914 run's waveforms). The demux's nodes are now r1 and r3 by stream, and a
  netlist check (initap/spice.py shared_drivers, tests/test_spice.py) fails any net of the pin that two
  cells drive; it finds the six nets in the earlier rx.sp. The lane at tt then carried 127 symbols with
  no error (lane run of that commit, schematic, seed 11).

## Coarse reach, second attempt

- The first centring's coarse ranges (lifts 15, 0, -16; a 0.40 fF coarse unit) missed the level means
  plus and minus 4 sigma of untrimmed offset by 3.5, 17.9 and 4.4 mV at tt, ss and ff (trim bench,
  branch trim's runs). Cause: M's range of about +-130 mV at tt and ff had nothing to spare over 36 mV
  plus 4 sigma, and a lift is fixed capacitance, so its millivolts grow at ss while the levels shrink
  (H's centre at 101 mV against its 67 mV threshold). Fix: a 0.428 fF unit (5.85 mV a step at ss
  against 6) and lifts of +-13; the trim bench now finds 28.6, 42.0 and 25.9 mV of margin
  (Threshold lines and buffers, Coarse reach).
- The line's coarse mirror carried no wire: its wire cap sat on a net cm5 that nothing else touched, left
  from the mirror's bit-5 net when the centring made the mirror one tied-on switch and cap on net cm.
  Every line was 0.15 fF (about 0.37 coarse units) lighter than the mirror's sizing counts, and M sat
  about 1.5 mV high. Fix: the wire on cm; M's centre at tt is +3.0 mV (+4.5 before).
- The same seed gave an untrimmed offset of 20.6 mV rms at ss on the cells with the banks of taps 3 and
  4 against 30.4 before them (16.5 and 16.3 at tt and ff on this version against 23.9 and 24.7). Cause:
  each device added to the cells moves the draws of every device after it, so the seed's 30 lines are a
  new sample, and a sigma of 30 lines that share ten converters moves by a third between samples. The
  reach was sized on the first runs' larger sigma; with it the new ranges would still miss by up to 7.5
  mV at ff (arithmetic on this version's transfers). Open: the offset's converter part (Threshold lines
  and buffers, Open points).

## Sign-off: a run folder's .spiceinit rewritten under a running deck

- The clean-clone CI of commit 816e259 ended with loop_hold at ss without a figure (the tap bench printed
  loop_setup and the block rows, not loop_hold nor loop_grant), while the same bench at ss gave 120.2 ps
  on this machine in both runs (tap bench alone, and again with GLIBC_TUNABLES set to turn off glibc's
  FMA paths, not checked to have taken effect; identical to the last digit).
- Cause: every ngspice run rewrote its folder's .spiceinit (truncate, then write), and the tap bench runs
  its two hold decks side by side in one folder, so one deck's ngspice could read the file empty while the
  other's was being written, and then run without the BSIM-CMG model. Under CI's load the window between
  truncation and write is likely wider (not measured). A reader beside two such writers found the file partial in 178,923 of
  200,000 reads (a Python loop, outside the project).
- Fix: the file is written once under a temporary name and renamed into place, and not at all when it
  already holds the same text (`initap/spice.write_spiceinit`); a test reads it beside writers and a
  rewriter and finds only whole files. The cause is inferred: the CI record shows which figure was missing,
  not the deck's log.

## The tap-1 loop on the codes that training can set

- The loop deck's decider carried none of the taps and sat at the middle trim, and its victims were M
  lines at the middle coarse (design review D1). With every tap at its full code, taps 3 and 4 on and
  off, the decider's line and buffer at trim 31 and coarse 63 on the heaviest role (L) and the victims
  on the lightest (H) at trim 0, setup was -15.2 ps at ss (loop deck, schematic, /tmp/loopwork/new_ss,
  commit ae87c9d; hold 132.6 ps with taps 3 and 4 off, and with them on the victim L line at trim 31
  made no edge to measure). Cause: each threshold code sat on one cell of the pair, so it moved the
  pair's mean delay, which is when a detector decides at its own threshold: the coarse on the buffer
  moved it 11.5 ps at ss from code 32 to 63, the trim on the line 5.6 ps from 16 to 0, and the lifts on
  the line 4.75 ps from M to H or L. The taps cancel here, because they are symmetric pairs (R3) and
  decider and victim carry the same codes.
- Fix: every threshold code and the lift split between line and buffer about the middle code (Threshold
  lines and buffers, Line and buffer), so that the pair's mean follows only bit 0's half unit (0.46 ps at
  ss). The same deck at the same codes then gives 16.4 ps of setup and 166.6 ps of hold at ss (tap bench,
  /tmp/split/tap_ss), against 16.9 ps for decider and victim both at the middle codes on the cells before
  the split (/tmp/loopwork/exp/mid_ss), the margin that the split can recover at most. The heaviest node
  now carries 47 units instead of 63, so the slowest cell at its heaviest codes is 8 ps faster at ss.
- The balance point: with the slow side of every tap on the decider's buffer its input edge is slower
  than the line's, and the arbiter balances with P 1.95 ps behind N at half vdd at ss (about 1.0 ps at
  tt); the deck finds it by bisection on the decision (design review D2).

## Decision copies at the heaviest codes

- The select deck at the heaviest codes (design review D4: the latest decisions' lines at trim 31 and
  coarse 0, tap 1 at 31 with its three banks selected, taps 3 and 4 at 7) meets every select row at tt
  and ff, but at ss the latest decision now settles about 20 ps later than at the middle codes, and the
  odd phase's tap-3 copy of cycle 6 is taken 6.1 ps before it settles: that copy is wrong, and the
  deck's later select measures find nothing (select deck through `signoff sim`, schematic,
  /tmp/split/select_ss; capture setup 12.5 ps at tt and 28.9 at ff, /tmp/split/select_tt and
  select_ff). At the middle codes the capture kept 14.0 ps at ss.
- Attempt: 0.5 fF on the copy clock's delay line ahead of the capture's inverter, for about 9 ps more at
  ss. The slower edge swallowed the launch's 36 ps low pulse on its way down the line, the slave window
  never opened, and no copy changed at all (/tmp/split/select_ss2). Reverted. The select window at ss
  is about 30 ps from the latest decision's settling to the earliest edge at the banks at the middle
  codes, and the heaviest codes take 20 ps of it; a copy clock that tracks the decision at its codes, or
  lighter tap-1 banks at ss, is the repair (signoff/pending, the select rows).

## Resets of the tap-3 and tap-4 caps, and the reset over roles

- With taps 3 and 4 at code 7 and selected and tap 2 at 8 the M line read 0.59 ps after a reset at ss
  against one from rest, and the H line, the lightest, 0.96 (tap bench reset decks over each role's
  line and the buffer, schematic, /tmp/resetwork/before_ss). Cause, as the bench first had it: a
  selected bank's caps emptied only through their switches, once n2 and n3 had turned and the tap-2
  node fell, late in the 42 ps that a line's input is low at ss. Fix: a reset device on each cap, 1, 1
  and 2 fins gated by rr as the trim's, its drain taken off the drawn cap so that the unit stays 0.30 fF:
  0.78 ps for H and 0.55 for M (/tmp/resetwork/ss). The caps themselves held only about 2 mV where the
  tap-2 node's next edge starts (H line, nodes written out on the cells before, /tmp/resetwork/sw_ss_before);
  what the devices do is pull the node down through the selected switches from the start of the reset.
- The row still misses at ss, and the cause is elsewhere: what is left at the next edge sits mostly on
  the tap-1 node and its selected banks, about 20 mV on the bank caps and 10 mV on the node as the H
  line's next tap-1 edge starts (taps 3 and 4 off, tap 2 at 0), and the tap-1 node is low for less time
  the faster the cell (its reset starts about 47 ps after the input falls, its next edge a cell's delay
  after the input rises). The H line at trim 31 with tap 1 at 0 reads 0.10 ps, at 31 1.10 ps (tap 2 at
  0, on the cells before, /tmp/resetwork/scan_ss_before). The reset decks take the heaviest codes,
  which are the slowest cells and read least: at trim 0, tap 2 at 0 and tap 1 at 31 the H line reads
  3.28 ps at ss, M 2.04, L 1.28 and the buffer at coarse 0 3.50 (0.22 and 0.23 ps at tt, 0.05 at ff;
  experiments around the reset deck, /tmp/resetwork/scan_ss_after, scan_tt_after, scan_ff_after). The
  24 fins more on rr start each reset later, so every cell with taps 3 and 4 off reads 0.05 to 0.06 ps
  more at ss (H 0.71 against 0.66). Open: the tap-1 node's reset (signoff/pending,
  initap:spec:line_reset).

## The tap-1 node's own reset

Every figure here is from the schematic at ss, nominal devices, `python3 bench/tap.py --corner ss
--parts reset` and `--parts loop` with the run folders named; the loop margins are those of the loop
bench (decider 0.1 ps from its balance, taps 3 and 4 on and off).

- Nodes written out on the fastest line at ss (H at trim 0, tap 1 at 31 with every bank selected,
  /tmp/lr/base_ss): each selected tap-1 cap rises only to about 0.48 V behind its nmos switches, and on
  the reset it empties back through the select and code switches in series, about 0.4 fin a unit, with a
  time constant of about 22 ps; the caps held 100 mV and the node 54 mV when the next edge started, an
  edge 3.60 ps early. A pull-down on the node alone would not reach the caps behind the switches.
- Attempt: each tap-1 cap emptied straight to ground by its own device (1, 1, 2, 4 and 8 fins for bits 0
  to 4), gated by rs1, a copy of n5 from an 8/8-fin inverter on n4, with the bank's ground while
  deselected moved to rs1: line_reset 0.387 ps, but loop setup -0.78 ps and hold 148.9 ps (/tmp/lr/ss).
  Keeping the deselected bank's ground as well: 0.387 ps, setup -0.97, hold 168.1 (/tmp/lr/ssA). Cause:
  rs1 from n4 falls only as the tap-1 node starts to rise (0.55 V 70 ps after the victim's input rises,
  0.10 V at 80 ps, the node at 0.13 V), so a select that arrives late meets caps that rs1 still holds, and
  the victim's error grows with the select's lateness from 0.03 ps at 8 ps before the balance to 0.39 ps
  16 ps after it, against 0.02 and 0.09 ps on the cells before.
- Attempt: rs1 from n2 (8/8 fins), so that it falls as the threshold node rises, some 25 ps before the
  tap-1 node: line_reset 0.408 ps, setup 17.98 ps, but hold with taps 3 and 4 on 63.4 ps (/tmp/lr/ssC).
  At ss the heaviest cells' edges outlast the 123.7 ps input pulse, so rs1 rises at the threshold node's
  reset while the tap-1 node is still rising, and a deselect near that moment moves the edge.
- Attempt: rs1 = NOR(n2, n4), high only once the tap-2 node has fallen and until the threshold node
  rises: with 12/12-fin pmos in series and 6/6-fin nmos, line_reset 0.492 ps and setup -4.6 ps, rs1
  falling too slowly through 6 fins (/tmp/lr/ssD); with the n2 nmos at 16 fins and the n4 nmos at 4,
  setup 16.89 ps and hold 167.3 ps but line_reset 0.569 ps (/tmp/lr/ssE); with 8/8 and 8/2 fins 0.51 ps
  (/tmp/lr/ssG, loop not run). The NOR starts each reset later, and its gates on n2 slow the heaviest
  cells, whose figure follows their delay at ss (their tap-1 node resets during the next edge).
- Attempt: rs1 from n2 through a 4/8-fin inverter, a fast fall and a slower rise, the deselected bank's
  ground kept and the rs1 devices' drains taken off the drawn caps (0.063 fF a fin, from an ac run of a
  10-fin device at 0.2 V): line_reset 0.4285 ps at ss, setup 16.97 ps, hold 133.8 ps (/tmp/lr/ssF,
  /tmp/lr/fin), the hold error with taps 3 and 4 on reaching 1.3 ps for a deselect 135 to 140 ps late.
  Its 17 new devices a cell moved every later device's mismatch draw at the lane's seed 11 (devices draw
  in netlist order), and with them the model's inputs: M even's threshold at tt went from +16 to +37 mV,
  and the logic bench's failed checks on the tt and ff inputs from 0 to 12, pins ending with a trim at
  its end (make model-inputs, then the logic bench, /tmp/lr/logic.txt). Not kept: a draw is one chip,
  and the rows judge the receiver on the lane's own draw.
- Kept: the tap-1 cap's existing ground device, 1 to 4 fins, gated by n3 instead of the select's
  complement, as the tap-2 caps are: no device added, so the draw is unchanged. line_reset 0.4414 ps at
  ss (the fastest codes 0.441, the heaviest 0.417), setup 19.68 ps, hold 145.8 ps (/tmp/lr/ssH2). The
  27 fins of gate on n3 make every cell about 2 to 2.7 ps slower at ss (H line at the fastest codes 76.3
  to 78.2 ps, L line at the heaviest with taps 3 and 4 on 131.9 to 134.6 ps); the same devices at twice
  the fins, 48 on n3, made them 3.2 to 4.6 ps slower and hold fell to 43.6 ps (/tmp/lr/ssH).
- With n3 slower the coarse step at ss grew to 6.07 mV against 6, and the coarse at code 0 fell below
  -200 mV at ss, outside the transfer decks' pad range, which then gave no figure (/tmp/lr/finH). The
  coarse unit went from 0.428 to 0.411 fF (each drawn cap less 0.017 fF a unit, the lift's tied-on unit
  with it) and the transfer decks' pads to +-220 mV: 5.82 mV a step at ss, reach 172 up and 194 down
  (/tmp/lr/finI). The tap-1 range at ss grows from 12.85 to 15.4 ps now that the selected caps start
  each edge empty.

## One training engine for the byte

- Icarus 13 refused the level walk's packed array parameters (the first and last level of each
  line) and any select with a variable before the last index (`codes[phase][line]`,
  `trim_odd[pin][3]`, `hot[unit][pin]`); the reset bench and the DFE test could not compile. The
  tables became functions, the walk's buses are flat (walk c writes coarse code c), and every
  variable index is the last select, through a named vector where needed.
- Verilator flagged the register block's reset: it took the word synchroniser's output as its
  asynchronous reset while the pins' second stages took it as data. The register block has a second
  stage of its own.
- Synthesis merged the eight pins' second reset stages, the engine's and the register block's, all
  alike, into one flop driving 4,102 loads; an estimate before placement missed recovery by 5.3 ns
  on it. Each stage's process is marked `keep`, and the tree is 19 flops.
- In the first placed estimate (slow corner, design repair only) writes from the units to the pins
  missed by up to 411 ps: each unit's 3-bit pin index was decoded, buffered to hundreds of loads and
  taken through 8:1 multiplexers in front of the walk's decisions, the word aligner's marker check
  read the pin's rotation and latency through them, and the LMS decoded its target from its update
  count in front of every count. Fix: the units' inputs and their writes to the pins are registered
  in the engine (a code lands a word after the decision; each settle timer starts at the decision, so
  counting still begins six words after the code reaches the pin), the pin selects are one-hot with a
  kept copy for the data multiplexers, the sequencer keeps the served pin's state, the aligner checks
  markers on its own copy of the previous word, and the LMS keeps a one-hot target. The estimate
  went to -35 ps worst and -0.42 ns in all.
- The monitor of each unit's pin crossed from the word clock's pin index into the half-word
  deserialiser through the 8:1 multiplexer in half a word (-693 ps). Each monitor path takes the
  index into the half-word clock first.
- With the units' inputs registered, a nominal_ss pin's REFINE ended by its time-out (768 words)
  while its odd L line was still walking: SCAN had left that line's level 0 six codes below its tap-on
  point (with the taps at 0 level 0 lies in a flat between the clusters of its previous symbols), and
  with the line that far off few symbols are usable, about 110 words a step. Other pins took 295 to
  689 words. REFINE's time-out is now 1536 words of service.
- ABC mapped the checker's 24-bit increment of its upper count bits as a ripple of OR gates, since
  its wire-less delay model met the period (-357 ps once placed). The upper bits now step to a value
  kept one ahead, which itself steps a byte a word; the next carry is at least 8 words away. A
  known-answer test counts every error over 9,000 words.
- The walk's decision from its selected counts (a compare, a second compare and a code step, then
  the clamp at 63) missed by 393 ps in one word; it now takes three: select, compare and form the
  next codes, write.
- On the model inputs of the tap-1 bank reset the logic bench missed two checks on the tt and ff
  inputs that the per-pin logic had met (run /tmp/logicfix-base): nominal_ff pin 5's even monitor
  ended at 58 against the model's 60.1, and offsets_low pin 2 made one bit error after done. Neither
  is a difference of timing: the engine counts the same words as the per-pin logic, the same number
  of words after each code reaches the pin, with the same even and odd masks. Both are margins of the
  algorithm the two logics share, and on more seeds both logics passed every nominal and offsets case
  on those inputs (/tmp/logicfix-seeds-old, /tmp/logicfix-seeds-new).
- The monitor: with pin 5's trained codes, half of its level 3 even symbols lie above code 58.98 on
  PRBS-7 and 60.15 on PRBS-31 (/tmp/logicfix-median), so on the short pattern the level's median,
  where a sign-sign code dithers, lies a code below its mean, the level the model places. The final
  code was the mean of only 8 level 3 windows (the level 3 ones among the last 32 updates), 59, 58, 59,
  58 and so on, 58.5, which went to 58. The per-pin logic sits as low: its nominal_ff monitors were 1.09 and
  0.64 codes under the model on average, pin 4 at 1.9 (/tmp/logicfix-oldrun), and on six more seeds
  both logics' even monitors sat 0.82 under (nominal_ff, seeds 40 to 45). Fix: each monitor goes to
  the mean of its last 32 level 3 windows (LMS_MON_AVERAGE; the 12 of the fine updates and the 20
  coarse ones before), with no update added. A walk on pin 5's measured fractions misses by over 2
  codes 7 % of the time with 8 windows and 0.4 % with 32 (/tmp/logicfix-chain). nominal_ff's monitors
  then lie 0.32 and 0.49 code under the model on average, at most 1.5 (/tmp/logicfix-lms), and on the
  six seeds, with the half-code levels below, their rms spread went from 0.43 and 0.46 code to 0.29
  and 0.32, their worst from 1.8 to 1.5 codes (/tmp/logicfix-seeds-fix).
- The bit error: a level 2 symbol of the odd phase decided as level 1 (/tmp/logicfix-probe-new),
  with M odd at 34 against the model's 32.6. REFINE had left M odd's level 1 at 26 and its level 2 at
  41, where half of the level's usable symbols lay above 25.4 and 40.4 with the other lines where
  they were (/tmp/logicfix-median), and their midpoint 33.5 went to 34. A walk kept the nearer whole
  code of each level, so each level carried up to half a code and the midpoint's tie another half; on
  the tt inputs the engine's M odd codes also spread more than the per-pin logic's (0.68 against 0.41
  code rms over 51 pins, 0.51 against 0.40 over 48 on the six seeds), which no difference of timing
  explains. Fix: a line keeps each level to half a code, between the two codes of its reversal unless
  one count is over three times nearer half, and goes to the midpoint of the two; pin 2's M odd ends
  at 33. M odd's spread is then 0.40 and 0.37 code rms, every H, M and L line's within 0.48 on the tt
  inputs (/tmp/logicfix-walk, /tmp/logicfix-seeds-fix).

## Layout flow

- The stock flow takes ABC's clock period from the first word after `-period` in the SDC. In
  `bench/flow.sdc` that word is the Tcl variable `$word_period`: the flow's own sed, run on the file,
  gives that name, not a number. This was found before any run. `bench/flow.mk` sets
  `ABC_CLOCK_PERIOD_IN_PS` to the word period.
- `save_image` in a script given to `openroad -gui` ran before the window existed and wrote nothing
  (GUI-0078). `bench/flow_image.tcl` now draws inside `gui::show`, as the flow's own picture step does.
- Eight copies of the development top (8,225 cells) missed setup by 0.242 ns at the slow corner on
  the checker's 32-bit error count. The flow's adder mapping makes that count a ripple of 24 half
  adders, and with the wires of a 64 um block it no longer fits a word period; the single top
  (25 um) meets it by 0.117 ns. This is not repaired in the flow: the byte's engine is to register its
  long counts (issue 17).
- The floorplan's setup repair on the byte of commit cfbe822 ended 0.54 ns short at the slow corner,
  on the level walk's counts, with no wires yet. That run was stopped, and the repair is the engine
  branch's.
- On the byte of the engine's timing structure (commit 6bfcb18, /tmp/s28/flow-byte), the repair
  after the tree left setup 195 ps short at the slow corner, from the engine's registered served
  words through a walk's symbol match and its 16-symbol count into `seen` and `ones`, the sums and
  their compare in the same word. Fix: each walk's count of a word goes into a register and is
  added the word after, with the settle count a word longer so that the same words are counted
  (commit f00dcb2; logic bench unchanged in kind, 5 failed checks).
- With that fixed (/tmp/s28/flow-byte2), the repair after the tree left every second-stage reset
  flop 149 ps short at the slow corner on the reset's bound. The SDC gave rst_n its input delay from
  the tree's mean arrival (about 400 ps on the byte) while `set_max_delay -ignore_clock_latency`
  drops the capture clock's latency, so the 333 ps bound was spent before the port. The reset is
  asynchronous and its bound is the port-to-clear delay: its input delay now counts from the port
  (commit 1324c68). The development top, with a tree of about 100 ps, had met it.
- After global routing of that byte (/tmp/s28/flow-byte4) the repair left 19 ps of setup missing at
  the slow corner on a pin's checker, the compare of its received and expected words and the 32-bit
  population count into `errors`, in one word. Fix: the two half-words' errors are counted into
  registers of their own and summed in the word after, as `errors` was used, so the count and the
  lock keep their timing (logic bench unchanged). Icarus 13 counted `$countones` of a part-select of
  an XOR into an element of a packed array wrongly (20 errors on equal words); the count is taken
  from a named difference vector into two plain registers.

## Trained codes over temperature and supply

- Codes that the logic trained at tt (0.7 V, 25 °C) on the pin model of seed 1 (mism 1) were held, taps
  at 0, while that seed's receiver ran at other conditions; each detector's threshold was read as the
  pad voltage, stepped in 5 mV through a 50 ohm source into the receiver's termination, at which its P
  and N edges arrive together (schematic, outside the sign-off). Against 25 °C, at 105 °C L moved -24.0
  and -26.7 mV (even, odd) and H more than +14 and +23 mV, past the read's end; at 0 °C and at 0.665 V H
  and L moved 6.8 to 9.9 mV inward; at 0.735 V L moved -7.8 and -9.3 mV, H odd +8.9 mV and H even past
  the read's end; M stayed within 4.8 mV throughout. Cause: a code fixes a threshold in time, and the
  converter's gain in ps/V falls as the receiver warms, so H and L move outward at the pad, by about a
  third of a level spacing from 25 to 105 °C; training runs once on train_start and nothing tracks the
  codes in DONE. Fix: the training sequence says that a pin is trained again after its temperature or
  supply has moved (Training and data logic, Training sequence); no tracking is built.

## Demux flop at a parked clock, slow and cold

- The clock bench (`bench/rxclock.py`) found no operating point at ss devices and 0 °C, nor at tt on
  this version (ngspice: "Transient op failed, timestep too small", trouble at xckrx.gate2_p and
  xckrx.out2_n); with the 54 demux flops taken out, the same deck at ss and 0 °C ran. rx_dmx was a
  clocked-CMOS flop with no keeper: with the clock parked, the closed latch's node (m with ck high, q
  with ck low) is held by leakage alone, which at ss and 0 °C is small enough that gmin and source
  stepping fail (m read 0.385 V of 0.665 V in a failed operating point of one flop). The chip parks
  WCK too, so the demux's state there was undefined as well as unsimulable.
- Fix: each latch is held by its own inverter and a 1-fin clocked inverter that is off while the
  latch is open, as in rx_dcopy's flops. A first cut put the keeper's clock devices beside the node:
  on turning on they shared their inner node's charge with q, which fell from 0.675 to 0.547 V after
  the clock's fall at ss and 0 °C and failed the flop sweep's captured-value check. With the clock
  devices at the rails the node keeps its level. The keepers' load slowed clock-to-q from 27.6 / 36.2
  ps (rise / fall) to 48.4 / 52.4 ps at ss, 105 °C (one flop from a 15 ps clock edge, schematic);
  the slave's devices at 2 fins and ckp's inverter at 2 fins bring it to 38.1 / 42.3 ps. The clock
  pin's 2 fins are unchanged.
- A test runs one flop's operating point at ss and 0 °C with the clock parked high and low and both
  data values, and asks that m and q sit at a rail (tests/test_rxclock.py); it fails on the old cell.
- On the static flop the detector bench's arbiter deck, which loads d with two demux flops, found no
  operating point at ss and 0 °C (singular matrix at the internal nodes of the lines' off tap-bank
  devices), where it had found one on the dynamic flop: that operating point is marginal, not the
  flop's. The deck's shunt from every node to ground is 1 Gohm instead of 1 Tohm; its figures at ss
  are the same to the printed digit and at tt within 0.01 ps, and it runs at ss and 0 °C (resolve
  31.19 ps).
