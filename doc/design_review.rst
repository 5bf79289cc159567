Design review
=============

The plan was reviewed twice before design work, and the first lane once more. Each finding is kept
here with the test or run that would fail if the fault came back and its status in this version.
Figures are schematic (transistor) runs unless a row says otherwise; the figures of each run are in
the block pages and the README.

Plan and first lane
-------------------

R1 to R9 are the first review of the plan, L1 to L7 the review of the first lane.

.. list-table::
   :header-rows: 1
   :widths: 4 22 37 37

   * - Case
     - Finding
     - Test or run
     - Status
   * - R1
     - tap-1 loop too long for one UI at ss
     - tap bench loop deck (``loop_setup_margin_ps``, ``loop_hold_margin_ps``: the deciding detector at
       0.1 ps drives real cells' tap-1 selects through its own driver); the lane prints both margins
       from its own waveforms
     - met in the loop bench at ss, tt and ff with the corner's pulses, the clock bench's worst even/odd
       skew and every code at its worst (setup 16.7, 36.5 and 47.6 ps, hold 166.8, 149.7 and 140.8 ps;
       sign-off run of commit ad7fab9); the arbiter resolves 0.1 ps in 34.5 ps at ss at the select load
       of four cells with its lines at their heaviest codes (detector bench, the same run)
   * - R2
     - a detector reset from a clock phase erases the decision before its users read it
     - the arbiter resets when its inputs fall; the grants are the outputs of a select latch that the
       filter sets, holding each decision until the next opposite one; detector bench
       ``d_latency_cycles`` and ``held_grant_low_max_v``; the lane's ``loop_hold_margin_ps``
     - met in the detector bench at ss, tt and ff (one latency every cycle); the lane's figures are in
       the README
   * - R3
     - DFE sign inverted through the converter; one-sided taps move every threshold
     - tap bench: ``sign_ok``, ``symmetry_ps``, ``mean_shift_ps``
     - met at ss, tt and ff: sign_ok 1, symmetry within 0.01 ps, mean shift 0.000 ps
   * - R4
     - one trim cannot both place and cancel
     - coarse threshold on the buffer for H and L, trim for offset only; tap bench ``coarse_lsb_mv``,
       ``trim_lsb_mv``, their reaches; the logic bench's case whose offset needs the trim's end
       (``trim_range``, flag_trim)
     - met in the tap bench at every corner (coarse 4.6 to 5.0 mV, trim 5.4 to 5.8 mV a step, sign-off
       run); the logic flags an offset past the trim's reach (logic bench); the seeded trim bench at the
       pad, in the sign-off (seeds 21 and 22), gave 5.87, 9.13 and 4.95 mV at tt, ss and ff against 8
       (schematic) and on this version's cells 5.19, 6.81 and 3.98 mV: met (sign-off run of commit
       06d2267)
   * - R5
     - codes trained on a model that lacks the lane's mismatch
     - the model's inputs come from block runs at seed 11 (the receiver's timing run and the detectors'
       flip run, with the lane's draws); the logic trains on them and the lane replays its codes; the
       lane prints each detector's margin beside the model's (``model_margin_*_ps``) and
       ``margin_error_pct``
     - in place at tt; each line also carries its own terms from a receiver sequence run at the trained
       codes; the agreement row stays unmet and pending (66 % on that version; its figure is to change to
       the inner eye, design review C6, whose attempts count anew; signoff/pending)
   * - R6
     - VDDQ bounce reaches the pad
     - the lane prints each end's bounce and ``pad_supply_term_mv`` with eight pins switching
     - levelling legs built (``tx_level``): the driver's VDDQ current spreads 0.17 to 0.52 mA over the
       levels (4.0 mA without them, tx bench) and the lane at tt shows 4.5 mV p-p at the transmit VDDQ;
       the supply term at the pad is 5.0 mV against 4, the receive end's share now the larger
       (signoff/pending, pad_supply_term)
   * - R7
     - Gray coding and the binary SST disagree on the top levels
     - ``tests/test_prbs.py``; ``bench/tx.py`` decodes the pad
     - met
   * - R8
     - residual ISI against the main cursor
     - model bench: the budget term by term at each corner; tests/test_model.py (peak distortion of a
       short pulse, 14.07 sigma)
     - measured: with two taps the model's sub-eye is 2.1, 14.2 and 18.7 mV at ss, tt and ff, residual
       ISI taking 42.5, 37.8 and 35.5 mV (model bench); taps 3 and 4 would give 27.7, 37.2 and 40.2 mV
   * - R9
     - random-noise allowance
     - converter .noise and a seeded transient (``noise_mv``, ``noise_tran_mv``)
     - the converter reads 0.50 mV at ss against 0.5 with its larger resets (0.40 tt, 0.44 ff, dvtc
       bench); line, buffer and detector noise is not simulated yet
   * - L1
     - an off bank bit keeps most of its capacitance
     - tap bench ``frac_*`` (node capacitance with the bit on, off, and a lone switch),
       ``tap1_range_mv`` at every corner
     - met at every corner (largest 0.148 at ss, 0.136 tt, 0.145 ff, the tap-2 select with a 0.35 fF
       unit); tap-1 full swing 9.4 ps tt, 14.3 ps ss, 6.2 ps ff, measured in mV through the receiver's
       transfer (tap bench, runs of this version)
   * - L2
     - the converter's transfer is steep and bent
     - dvtc bench ``gain_ps_per_v``, ``gain_ratio``, ``gain_symmetry``, rows of the project's
       configuration
     - met at ss and tt (ratio 1.28 and 1.28, symmetry 1.12 and 1.06, dvtc bench); at ff the smallest
       gain is 58 ps/V and the ratio 1.39 (signoff/pending, dvtc_linearity)
   * - L3
     - kT/C of the hold capacitors closes the sub-eye
     - dvtc bench ``noise_mv`` (.noise without KLU) and ``noise_tran_mv`` (seeded trrandom),
       ``input_cap_ff``
     - nothing is sampled; 0.50 mV at ss against 0.5, the transient within 9 %; the input is 19.4 fF at
       tt and 23.8 fF at ff (20 fF allowed)
   * - L4
     - the loop's timing depends on the threshold codes
     - the coarse sits on the buffer; tap bench loop deck with the deciding buffer at its longest
       coarse code and the victim line at its shortest trim
     - the detector takes the tap-1 node itself, so the buffer's coarse moves its edge by exactly the
       threshold it sets; the loop deck at coarse 63 and trim 0 meets setup at every corner (R1)
   * - L5
     - the lane judges grants in a fixed window
     - the detector's d is strobed by its own hold latch; detector bench ``d_latency_cycles``; the lane
       compares the 2:8 demux words at one latency from the run's own clock edges, with no search;
       ``tests/test_lane.py`` (a latency one off and swapped bits fail)
     - met: one latency at ss, tt and ff in the detector bench; the lane's comparison in the README
   * - L6
     - two taps leave little sub-eye
     - the model bench's budget at each corner (main cursor, level errors, residual ISI, noise and
       jitter, crosstalk, supply)
     - met at tt and ff with two taps (18.6 and 23.9 mV), not at ss (4.2 mV, model bench); the
       levelling legs took the supply term at tt from 7.2 to 2.6 mV; taps 3 and 4 are a later
       decision (signoff/pending, subeye)
   * - L7
     - the trim cannot reach the seeded offsets
     - tap bench ``trim_high_mv``, ``trim_down_mv``; offset calibration in the logic trains every trim
       on the model at the seed, and the lane replays them
     - met in the lane at tt (every trim inside its range); no trim reached an end over seeds 21 to 25
       in the seeded trim bench at tt, whose untrimmed offsets are 29 mV rms

Second review of the plan
-------------------------

Cases found by reading the plan and the specification, each checked against the design as it now
stands.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 28 35

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and status
   * - S1
     - Training files each monitor sample under the symbol sent, but the received 16-symbol word can
       arrive at any of 16 offsets. Three symbols late, every level mean lands near Vref and H and L
       are placed almost on M, while no flag is raised.
     - High
     - The sequencer has a word-alignment state ahead of the level scan: it finds the offset from a
       marker of levels 0 and 3 on M decisions alone, and flags a failure by its time-out.
     - Logic bench cases ``offsets_low`` and ``offsets_high``: eight pins each, latencies covering all
       16 word offsets, the offset checked and the PRBS checked error-free after training. Met (0
       failures).
   * - S2
     - The driver's VDDQ current is 0, 2.7, 3.9 and 3.5 mA at levels 0 to 3, so eight pins stepping
       together move the shared VDDQ by about 25 mV, over the 20 mV budget, while a bench whose
       neighbours draw a levelled current hides it.
     - High
     - Levelling legs from VDDQ to VSS, gated by the slices' own pull-up controls and decoded for
       levels 0, 0 and 1, and 3, draw what the pull-ups do not, so the driver's VDDQ current hardly
       follows the level. The lane's neighbours draw the same legs' current by level.
     - Lane bench: each end's VDDQ bounce and the pad-referred supply term; tx bench: the VDDQ current
       at each level. With the levelling legs (``tx_level``) and the neighbours drawing their current,
       the lane at tt shows 4.5 mV p-p at the transmit VDDQ (15.0 before) and a 5.0 mV supply term
       at the pad (10.3 before); the term is still over its 4 mV (signoff/pending, pad_supply_term).
   * - S3
     - At ss the tap-1 loop (arbiter, SR latch, select driver, tap-1 stage, setup) sums to about
       87 ps against an 83.3 ps UI.
     - High
     - The arbiter's grants drive the tap-1 selects directly, and the SR latch serves only tap 2 and
       retiming. The arbiter resets when its inputs fall, which the stretched launch pulse delays past
       the other phase's tap-1 window.
     - Tap bench loop deck at ss, and the lane's loop margins. Met in the loop deck at every corner
       once the output inverters went and the select's charge injection was cancelled (design review
       C1): 6.2 ps of setup at ss.
   * - S4
     - The trim row can pass at half an LSB with the pad at Vref while H and L, placed by an untrimmed
       coarse delay, miss their voltages by up to 13 mV.
     - Medium
     - The coarse step is held to 6 mV or less at the pad, as the trim step is, because the
       converter's gain changes across the range; the logic places H, M and L each on its own two
       levels' codes.
     - Tap bench (coarse step 4.6 to 5.0 mV at the pad); the logic bench checks every coarse code
       against the model's midpoint; the seeded trim bench (in the sign-off) measures H, M and L at the
       pad after calibration and placement. Not met on earlier cells (9.13 mV at ss against 8 on seed
       22's M line); met on this version's: 6.81 mV at ss, 5.19 at tt, 3.98 at ff (schematic, sign-off
       run of commit 06d2267).

Review of the lane at the corners
---------------------------------

C1 to C8 were found on the version whose lane carried PRBS-7 at tt and stopped at ss and ff; C9 to C12
on the plan's changes for them. Each row names the test or run that covers it and its status in this
version. Figures are schematic runs of the named bench.

.. list-table::
   :header-rows: 1
   :widths: 4 26 35 35

   * - Case
     - Failing case
     - Test or run
     - Status
   * - C1
     - the tap-1 loop is about 23 ps longer than a UI at ss
     - loop bench (``loop_setup_margin_ps``) at ss, tt and ff, on the codes of D1
     - met: the detector takes the tap-1 node itself, each tap-1 select's charge injection is cancelled
       in the cell, and the threshold codes are split between line and buffer (D1); setup 16.7 ps at ss
       (aim 10), 36.5 at tt, 47.6 at ff with every code at its worst (loop bench of the sign-off run of
       commit ad7fab9; 8.5 ps at ss on the old deck's middle codes before, -21.3 before the rebuild)
   * - C2
     - the converter's aperture at ss is the sum of its two pad stages
     - dvtc bench ``aperture_ps`` at ss, tt and ff
     - open: 34.4 ps at ss against 25 (signoff/pending, converter_aperture_ss)
   * - C3
     - the supply step moves the converter's gain
     - dvtc_supply bench at tt, the crossed corners
     - open: 1.37 ps against 0.5 (signoff/pending, dvtc_supply)
   * - C4
     - the lines do not reset at ss, and the reach rows divided by the converter's gain
     - tap bench ``line_reset_ps`` at the heaviest codes, and every reach and step through the
       receiver's transfer (transfer part); the seeded trim bench over its seeds at every corner; the
       logic bench's ss case
     - partly met: the reset devices brought an edge after a reset within 0.44 ps of one from rest at
       ss (3 ps before with the bench's longer low time, 23 ps with the converter's); with the coarse
       unit grown to 0.40 fF a buffer at coarse 63 was 1.86 ps off at ss, a figure of a runt (its tap-1
       node peaking at 0.34 V as the converter's 8-fin output driver started the reset late); with a
       16-fin driver the heaviest codes of the M role's cells give 0.45 ps at ss (tap bench of that
       version; the H role's line, not measured with it, gave 0.73 before); coarse and trim steps and
       reaches through the transfer
       met at every corner. Each line's coarse is centred on its own threshold (lifts of +13, 0 and -13
       by role, a 0.428 fF coarse unit then: 5.85 mV a step at ss, 0.411 fF and 5.82 mV now); the trim bench finds no code out of range
       over five copies at ss, tt and ff, and the ranges reach the level means plus and minus 4 sigma of
       untrimmed offset with 28.6, 42.0 and 25.9 mV to spare at tt, ss and ff (trim bench, branch reach,
       schematic), on a sigma of 16.3 to 20.5 mV that one seed's lines give (24 to 30 mV on the earlier
       cells' draw, with which ff would miss by 7.5 mV: signoff/pending, coarse_reach_sigma); the tap
       bench's reset decks now take every role's line and buffer at the heaviest and the fastest codes,
       and line_reset read 3.60 ps at ss at the fastest codes (tap bench of the sign-off run of commit
       ad7fab9), what was left sitting on the tap-1 banks; with each tap-1 cap emptied to ground while the
       threshold node is reset (its ground device gated by n3) it reads 0.44 ps at ss (tap bench at ss,
       /tmp/lr/finI; every corner in the sign-off run); on the split threshold codes the trim bench in the sign-off finds no
       code out of range and reach margins of 45.6, 33.6 and 38.7 mV at tt, ss and ff on an offset sigma
       of 12.7, 23.3 and 13.4 mV over seeds 21 and 22 (the same run); the logic bench's ss case misses
       checks
   * - C5
     - two taps leave the ss sub-eye at 4.2 mV; only taps 3 and 4 recover it
     - tap bench rows for taps 3 and 4 (tap3_reach, tap4_reach, tap34_monotonic, tap34_zero), the model
       in both modes, the lane with them on
     - partly met: the banks of taps 3 and 4 on the tap-2 node of every line and buffer reach 20.1, 25.6
       and 22.1 mV at tt, ss and ff at code 7 through the receiver's transfer (3 h3 x spacing 15.5 mV at
       ss; transfer bench of the sign-off run of commit ad7fab9), monotonic, code 0 under 0.001 ps, an off bit 16 % at most; the register's mode bit holds
       every select low. Open: the model's second mode, LMS on w3 and w4, the lane with them on
       (signoff/pending, taps34)
   * - C6
     - the model's ISI stops at h6 and the agreement figure is one-sided
     - a known-answer test of the ISI term; the lane's agreement per threshold
     - open (signoff/pending, agreement)
   * - C7
     - the model's supply term comes from another circuit
     - the model bench's supply term against the lane's ``pad_supply_term_mv``
     - open (signoff/pending, pad_supply_term)
   * - C8
     - the loop deck drives its decider with the typical launch pulse and no skew
     - loop bench
     - met: every input pulse of the bench is the converter output's at the corner's launch width, and
       the victims move by the clock bench's worst even/odd skew toward failing (3.45 ps at ss)
   * - C9
     - offset calibration cannot zero H and L once their coarse sits on their own threshold
     - logic bench case with an H offset of +40 mV at ff; the trim bench over its seeds
     - partly met: the coarse ranges are centred on each line's threshold, and the trim bench, which
       calibrates M alone and places H and L by their walks at trim 16, finds no code out of range at
       ss, tt and ff (the sign-off's trim bench, seeds 21 and 22: residual 9.13 at ss, 5.87 at tt, 4.95
       at ff mV, against 8, schematic); the logic calibrates M and the monitor alone and places H and L
       by their walks (signoff/pending, offset_cal_m_mon); on this version's cells the residual is 6.81
       mV at ss, 5.19 at tt and 3.98 at ff, met (sign-off run of commit 06d2267), while the check run
       that steps each placed threshold's trim to its aim is still not in the logic
   * - C10
     - with C1 and a narrower pulse the tap-1 hold fails
     - loop bench ``loop_hold_margin_ps`` at ss, tt and ff; the lane's hold margin
     - met: the grants are a latch's outputs and hold until the next opposite decision; hold 166.8 ps
       at ss, 149.7 at tt, 140.8 at ff on the codes of D1 (loop bench of the sign-off run of commit
       ad7fab9; no hold window at ss before the rebuild); in the lane at tt the grants change at least
       37.1 ps before an edge reaches the other phase's tap-1 node and 76.9 ps after it (the same run)
   * - C11
     - no simple copy of the hold latches serves taps 3 and 4 at ss and ff
     - the select deck (bench/select.sp, rows select_setup, select_hold, select_capture_setup,
       select_capture_hold, select_copies) with the earliest and latest decisions at ss, tt and ff
     - met at tt and ff, not at ss, at the heaviest codes (D4): the copies (rx_dcopy) take the other
       phase's latch (n-3) and the other cell's tap-3 copy (n-4) on the fall of the other phase's launch
       through an 18-inverter delay line that tracks the decision's timing; with the latest decisions'
       lines at trim 31, tap 1 full and taps 3 and 4 full the capture keeps 12.3 and 28.5 ps of setup and
       48.4 and 56.7 ps of hold at tt and ff and the selects settle 53.5 and 78.5 ps before the earliest
       edge (select deck of the sign-off run of commit ad7fab9, schematic), while at ss a tap-3 copy is
       taken 6.4 ps before its decision settles (signoff/pending, the select rows; at the middle codes
       every row was met at ss). Not run: the crossed corners and mismatch
   * - C12
     - CI cannot carry three lanes and the trim seeds inside 150 core-minutes
     - the README's record of a clean clone's CI
     - open (signoff/pending, ci_budget)

Review of the rebuilt lines, detectors and decision copies
----------------------------------------------------------

D1 to D7 were found on the version whose tap bench met the loop at ss, tt and ff with taps 3 and 4 run
off in the lane; D8 to D12 on the plan's changes for them. Figures are schematic runs of the named
bench with nominal devices.

.. list-table::
   :header-rows: 1
   :widths: 4 26 35 35

   * - Case
     - Failing case
     - Test or run
     - Status
   * - D1
     - the loop deck's decider carries none of the lane's taps; setup negative at ss on the lane's codes
     - the loop bench (``bench/tap.py --parts loop``, rows loop_setup and loop_hold): every tap at its
       full code, taps 3 and 4 on and off, the decider's pair at trim 31 and coarse 63 on the heaviest
       role (setup) or trim 0 and coarse 0 on the lightest (hold), the victims at the other end of the
       roles and the trim, the corner's pulses and worst launch skew; the lane prints its own loop
       margins
     - met after the fix: on the cells before it the deck gave -15.2 ps of setup at ss, because each
       threshold code and the roles' lifts sat on one cell of the pair and moved its mean delay;
       every threshold code and the lift are now split between line and buffer, and the deck gives
       setup 16.7, 36.5 and 47.6 ps and hold 166.8, 149.7 and 140.8 ps at ss, tt and ff, the worse of
       taps 3 and 4 on and off (loop bench of the sign-off run of commit ad7fab9, schematic); in the
       lane at tt 37.1 ps of setup and 76.9 of hold (the same run)
   * - D2
     - the decider's 0.1 ps is set at half-vdd crossings, not at the arbiter's balance
     - the loop bench finds the decider's balance by bisection on its decision (7 halvings of 5 ps) at
       each case and places it 0.1 ps from there, printing the offset (``loop_*_balance_ps``)
     - met: the balance sits at P 1.95 ps behind N at half vdd at ss with the slow side of every tap on
       the buffer, 1.03 at tt and 0.80 at ff (loop bench runs of this version)
   * - D3
     - with taps 3 and 4 selected the line does not reset within 0.5 ps at ss
     - the tap bench's reset decks (row line_reset), taps 3 and 4 on and off, every role's cells
     - met at ss: each tap-3 and tap-4 cap empties through its own device (0.96 to 0.78 ps at ss at the
       heaviest codes, cells before the split), and the row is the worst over every role's line and
       buffer at the heaviest and the fastest codes; the fastest read 3.60 ps at ss, the tap-1 banks not
       emptying before the next edge (sign-off run of commit ad7fab9), and with each tap-1 cap emptied
       to ground while the threshold node is reset (its ground device gated by n3, as tap 2's) the row
       reads 0.4414 ps at ss, the fastest codes, the heaviest 0.41 (tap bench at ss, /tmp/lr/finI,
       schematic; loop setup and hold at ss 19.59 and 146.9 ps, the same folder); tt and ff in the
       sign-off run
   * - D4
     - at ss the slowest cell outlasts the converter's pulse and hands its detector a runt
     - the detector bench (``bench/pd.py``) with its lines at the heaviest codes (trim 31, coarse 0,
       tap 1 at 31 with its three banks selected, taps 3 and 4 at 7 and selected); the select deck at
       the heaviest codes; the tap bench's reset decks print each heavy cell's delay
     - partly met: the split codes put 47 units on the heaviest node instead of 63; at ss the detector
       resolves 0.1 ps in 34.5 ps with its lines at the heaviest codes and d keeps one latency (detector
       bench, /tmp/split/pd_ss); the slowest cell (the H buffer at coarse 63 and trim 0, taps 1 and 2
       at 31) takes 137.9 ps against the 123.7 ps pulse at ss and still crosses half vdd at its output
       (reset decks, /tmp/split/reset_ss); the select deck at the heaviest codes is met at tt and ff,
       and at ss a tap-3 copy is taken 6.4 ps before its decision settles (select deck of the sign-off
       run of commit ad7fab9; signoff/pending, the select rows)
   * - D5
     - one bench ck3 cannot capture the six detector streams at every corner
     - the lane's demux setup and hold at ss, tt and ff; the receiver clock bench with the lane's d windows
     - open: the first demux stage is still on the bench's ck3 (signoff/pending, demux_clock_rule,
       rxclock_rows)
   * - D6
     - the clock receiver takes nanoseconds to start at ss from a parked WCK
     - a start-up row of the clock bench at ss, tt and ff; the lane's preamble from the parked clock
     - open (signoff/pending, rxclock_startup)
   * - D7
     - CI cannot carry the lane at three corners within the shares of C12
     - the README's CI record, bench by bench
     - open (signoff/pending, ci_budget, lane_cpu)
   * - D8
     - two free-running first-stage dividers can start in three failing states
     - the clock bench's restart cases; a logic bench case per start state
     - open: no divider is built yet (signoff/pending, demux_divider_start)
   * - D9
     - a gate-chain delay does not track the detector over the corners
     - demux setup and hold rows at ss, tt and ff
     - open (signoff/pending, demux_clock_rule)
   * - D10
     - a parked WCK leaves the clock path with no defined state
     - the start-up row; the lane's first compared symbols at every corner
     - open (signoff/pending, rxclock_startup)
   * - D11
     - the detector's balance shift at heavy codes is not in the model
     - the model's inputs and the lane's printed flip offsets at ss, tt and ff
     - open: the loop bench prints each case's balance offset, the model does not take it yet
       (signoff/pending, model_flip_offsets)
   * - D12
     - two segments a corner cost more than one run
     - the README's CI record
     - open (signoff/pending, ci_budget)

Found outside the reviews
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 37 37

   * - Case
     - Finding
     - Test or run
     - Status
   * - T1
     - frozen codes drift: at 105 °C H and L move outward about a third of a level
     - receiver at seed 1 on codes trained at tt, outside CI
     - documented: train again after temperature or supply moves
   * - T2
     - the dynamic demux flop leaves a parked clock's latch to leakage; no operating point at ss and 0 °C, nor at tt
     - tests/test_rxclock.py (parked clock at ss and 0 °C); the clock bench at every corner and crossing, outside CI
     - repaired: static flop, the test passes; the crossings' other misses are pending (crossed_corners)
   * - T3
     - the documents gave the lane's ck3 at 260 ps after an even launch; there the odd demux flops miss at tt
     - lane bench at tt, seed 1, ck3 at 260 and 267 ps, outside CI
     - documented: 267 ps at tt
