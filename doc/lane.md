# Lane bench

`python3 bench/lane.py --corner tt` (run folder runs/lane/CORNER, or $SIGNOFF_DIR under the sign-off)
measures the blocks at the lane's mismatch seed, writes the model's inputs, trains the logic on the
model in Verilator, then runs the whole transistor lane on the logic's codes and compares the receiver's
1.5 GHz demux words with the symbols sent. Every run prints a line as it starts and as it ends, and the
bench prints `cpu_minutes` for all its runs. `--bench model` stops after the model's figures; the
sign-off runs it as the model bench at every corner (Link model).

## Block runs

The runs below go side by side (five at once); the crosstalk run waits for the pad run's edge offset.
Each deck writes the lane's seed (`.option seed=11`) ahead of the corner header, so that ngspice keeps
it, and sets `.param mism=1`.

| run | deck | gives |
|---|---|---|
| timing | the receiver alone, codes at their middles, taps off, its pins driven by the bench's forwarded clock; the pad held at -111, -74, -37, 0, +37, +74 and +111 mV from the termination's midpoint for two CK6 periods each | each line pair's arrival difference t(N) - t(P) at its detector against the pad voltage read in the run, from the launch of its phase farthest from both pad steps |
| flip | the six detectors alone, fed edge pairs whose P edge leads by -1.5 to +1.5 ps in 0.25 ps steps, one lead a CK6 period | each detector's flip point: the lead at which its decision turns from dn to up, read from the latched grants 100 ps after the later edge |
| steps | the tap bench's cells (nominal devices), every code on an edge after a reset | the trim, coarse and both taps' tables by code, in ps |
| pad | transmitter, ladder and the receiver's termination, 48 symbols of the lane's pattern | the cursors a level step against phase, the mid level and the level errors; the transmitter's edge offset, which the neighbours follow |
| crosstalk | the victim as a bench driver model, the neighbours as in the lane | the two coupled neighbours' cursors against phase, and the supply term at the pad |
| converter | the converter bench's transfer, aperture and .noise decks | gain, aperture and its centroid, noise |
| clock | the forwarded clock through its ladder copies into the clock receiver and buffers | the phase of the even launch pulse |

The detectors are the first instances in spice/rx.sp, and the receiver is the first instance in the
timing and lane decks, so the flip run's six detectors draw the same mismatch as the lane's: ngspice
draws `agauss` in the order of the flattened netlist, whatever the hierarchy or the node names.

## Codes

`bench/logic.py --train` runs one pin of the logic in Verilator on the model's inputs of this corner
(PRBS-31, a fixed noise seed, 23 symbols of analog latency) and writes the codes that its training
ends with (offset calibration, word alignment, level scan, placement, LMS, refinement; Training and
data logic). The bench stops with an error if training ends with a flag or without done. It prints
every code as a figure (`code_w1`, `code_che` and so on); the monitors' codes are printed too, though
the transistor receiver has no monitor line yet.

## The lane deck

The receiver instance first, then the transmitter, the ladder (bench/channel_data.sp) from the
transmitter's pad to the receiver's, the forwarded clock through bench/channel_clock.sp, seven
neighbours at each end (the two nearest on the coupled lines), the package supply networks of both
ends shared by eight pins, the bench's ck3 and ck15 into the receiver's clock buffers, and a 2-fin
inverter on every demux word as the logic's input. The transmitter sends PRBS-7 through the level map:
16 symbols of preamble, then the 127 symbols of one period, which are compared.

The forwarded clock is delayed so that each conversion samples a symbol's centre at the pad: the
converter samples the pad about 30 ps after its launch at tt (the middle of its aperture, 18 to 42 ps
after en in the converter's bench), so the launch comes that much ahead of the centre. The first lane
placed the launch itself on the centre; the repaired converter then sampled 24 ps late, and a fit of
the detectors' arrival differences against the pad showed it (0.9 ps of residual with the pad read
30 ps after the launch, 2.2 ps with it read at the launch).

ck3 rises 267 ps after an even launch at tt and ck15 230 ps after ck3 (`CK3_AFTER_LAUNCH` and
`CK15_AFTER_CK3` in the bench); the bench holds 260 ps for ss and ff, where the lane does not run yet
(signoff/pending, prbs). The lane places ck3 by this figure after the even launch of its clock run, not
by the receiver clock page's rule. At tt an earlier ck3 fails: with ck3 at 260 ps the lane on mismatch
seed 1 loses 47 of 127 symbols (82 bit errors, all on the odd H, M and L streams), whose demux flops
are then left too little setup: the odd streams' d changes 23.2 ps before the ck3o edge that takes it
at the least, against 30.2 ps at 267 ps, where the same case carries the 127 symbols with no error
(lane bench at tt, schematic, on the codes that the logic trains on that seed's model, w1 25 and w2 8;
runs outside the sign-off on commit 107b173 with the bench's seed set to 1 and its ck3 at tt to 260
and 267 ps, folders not kept; the setup read from their waveforms).

## Comparison

Launch k of a phase samples the symbol whose centre its conversion meets at the pad; the bench fails
when a conversion misses a centre by more than a quarter UI. The symbol's decision appears on the detector's d one CK6
period after its launch (d changes about 185 ps after the launch at tt) and stays until the next
decision of that phase. The ideal logic of the 2:8 tree, clocked by the ck3o, ck3ob, ck15o and ck15ob
edges of the run itself, then gives for every demux word which symbol each of its four bits carries.
That mapping is the lane's one latency: it comes from the receive path's timing and the run's clock
edges, never from the data, and the bench prints it (`latency_ui`, from a symbol's centre at the pad to
the ck15o edge that outputs it). Each word is read half a 1.5 GHz period after its ck15o edge and
compared bit by bit with the decision that its symbol should give (`bit_errors`); the H, M and L bits
of each compared symbol are decoded and compared with the level sent (`symbol_errors`). Every compared
symbol must be carried exactly once by each threshold's words, or the comparison fails. A late or
metastable decision that misses its demux edge shows as an error. tests/test_lane.py shows that a
latency one decision off, or two swapped word bits, fail the comparison.

## Other figures

`energy_pj_per_bit` (every IP supply over the compared symbols, receive and transmit windows apart),
each end's supply bounce, `pad_supply_term_mv` (half the transmit VDDQ bounce and a quarter of the
receive one less what vref follows), each detector's smallest edge separation over the compared
symbols (`pd_margin_*_ps`, each symbol's P and N edges after its own launch), each phase's launch
against the symbol centres (`launch_offset_*_ps`), and the tap-1 loop's setup and hold margins in the
run: the grants are latched, so for each edge at a line's tap-1 node (its output) the setup margin is
the time since the last change of any of the other phase's six grants and the hold margin the time to
the next one.

## Agreement with the model

The model's code-domain pin runs on the lane's own sequence, the neighbours' sequences and the codes,
sampling each phase at its launches in the lane plus the converter's centroid. It prints each
detector's smallest time margin over the compared symbols (`model_margin_*_ps`) beside the
transistors', the rms of the symbol-by-symbol difference (`margin_rms_difference_ps`), and the largest
relative difference of the per-detector smallest margins (`margin_error_pct`, the agreement row).

Each line also carries its own response to the symbols around a conversion: five terms (a constant,
the decided levels one and two symbols back, the next symbol's pad and the pad of the line's own
previous conversion; `RECEIVER_TERMS` in the model's pin) fitted to the arrival difference less its
static transfer, its code tables and the tap tables at the receiver's own decisions. They are fitted
on the lane's own run, in two folds: the terms fitted on the second half of the compared symbols are
applied to the first half, and those fitted on the first half (with the preamble from symbol 8 on) to
the second, so that no compared symbol's margin comes from a fit that saw it. The bench prints the rms
before and after the fit for each line, the larger of the two folds (`terms_static_rms_*_ps`,
`terms_fit_rms_*_ps`), and the agreement without the terms (`margin_error_static_pct`,
`margin_rms_difference_static_ps`) beside the row's figure, which has them.

Until this version the terms came from a receiver sequence run beside the lane's transient (72 seeded
symbols of its own on a bench pad), which cost about 15 CPU minutes at tt on the rebuilt cells (sign-off
run of the version before). On that run's own lane waveforms at tt (schematic) the sequence run's terms
gave 44.5 % and 0.56 ps rms a symbol, the two folds on the lane's own symbols 41.9 % and 0.52 ps, and no
terms 31.8 % and 0.59 ps (figures computed from the sign-off run's lane waveforms, no simulation). The
lane bench run of this version at tt (schematic, `--jobs 2`, outside the sign-off) gives 42.0 % and 0.52
ps with the folds and 32.0 % without the terms; its codes, clock phase and every lane figure (no error
in 127 symbols, each detector's margins to the last digit, 0.556 pJ/bit) are those of the sign-off run,
and it took 44.4 CPU minutes (40.0 minutes on two cores, of which 30.6 the transient on one) against
that run's 54.8.

With the tap-1 bank reset (every tap-1 cap emptied to ground each cycle; Threshold lines and buffers,
Tap-1 bank reset) the lane at tt of the sign-off run of commit 06d2267 carries 127 symbols with no
error at 0.558 pJ/bit; its smallest detector margin is 2.01 ps (he), the loop keeps 37.0 ps of setup and
76.8 ps of hold, the logic trains w1 26 and w2 9, and the agreement figure is 36.6 % with the folds and
27.6 % without the terms, the model's smallest margin being 1.59 ps on mo against the lane's 2.01 on he
(schematic, seed 11, 127 symbols). The figure compares one-sided margins, which a line's fixed offset
moves by up to half its eye; why it moved from 10.1 % is not analysed, and it is to change to each
threshold's inner eye (design review C6).

On the split threshold codes (every trim, coarse and lift split between line and buffer; Threshold
lines and buffers) the lane at tt of the sign-off run carries 127 symbols with no error, and the
agreement figure is 10.1 % with the folds and 20.9 % without the terms (lane bench at tt, schematic,
seed 11, 127 symbols; sign-off run of commit ad7fab9, a clean clone's `.ci/run`); the smallest detector
margin is 1.77 ps (he) and the loop keeps 37.1 ps of setup and 76.9 ps of hold in the lane. A lane run
outside the sign-off on the split cells before the resets of the tap-3 and tap-4 caps gave 40.2 % and
0.552 pJ/bit (/tmp/split/lane_tt): the mismatch draws of seed 11 changed with the cells' devices, so
the two runs train different codes. Why the figure fell from 48.1 % is not analysed; the row stays
pending, since the lane has no figure at ss and ff and its figure is to change to the inner eye
(design review C6).

## Numerics and CPU

Every lane deck runs `tran 0.5p STOP 0 1.5p uic` with `.option method=trap rshunt=1e12 klu`. A profile
of the lane's decks over 1.8 to 2.2 ns windows (the first lane's circuits, runs outside the project)
found device evaluation about 89 % of the CPU, about 3.1 Newton iterations a time point, and the
bench's PWL and PULSE sources forcing about a quarter of the time points at their corners. The bench
sources are therefore B sources that follow the same points as a function of time (no forced time
points). Gear at a 1 ps step put the detector edges up to 0.7 ps off a tight reference after start-up,
most of it from integrating the LC ladders; trapezoidal integration at 1 ps was within 0.17 ps, and at
1.5 ps within 0.45 ps (0.10 ps on the P less N difference that the detectors decide on) at 40 % fewer
iterations than the old setting.

Every block run of every bench runs ngspice at nice 5 and the lane's transient at the normal priority,
so that the sign-off's longest run keeps its core while the shorter benches share the rest.

The transient takes its 1.5 ps largest step almost everywhere (9738 time points over 14.6 ns in the
sign-off run of the version before), so its CPU follows the simulated time. That time is all used: the
preamble's 16 symbols carry the clock receiver's start-up and the taps' history, and a run cut 0.2 ns
short already leaves a compared symbol without its demux word. A looser Newton tolerance (reltol 2e-3)
took 1.5 % of the CPU off a 24-symbol run of the lane deck on that run's codes and moved every detector
edge by at most 0.03 ps and each supply's charge by at most 0.05 % (runs outside the project, schematic);
it is not taken, as its gain is within the machine's scatter. `--jobs N` caps the block runs side by side
(five by default, as the sign-off's 8-core machine takes them).
