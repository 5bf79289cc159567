# Link model

The link model is a statistical eye of one pin, built from pulse responses that transistor block runs
give at one corner and the lane's mismatch seed (11). It estimates the three sub-eyes at the receiver's
pad at 1e-12, the eye width and the bathtub, and splits the smallest sub-eye into a budget term by term
(design review L6). The same inputs drive a code-domain pin that gives each detector's decision and time
margin symbol by symbol; the training logic is closed around that pin in the logic bench, and the lane
bench compares its margins with the transistors'. Every rate the model gives is an estimate, with the
noise and jitter that it states.

The model bench (`python3 bench/lane.py --bench model`) makes the block runs, writes the inputs as JSON
(params.json in its run folder) and prints the figures. The lane bench makes the same block runs, trains
the logic on the model at its corner and replays the logic's codes on transistors.

## Inputs

| input | block run | what it is |
|---|---|---|
| victim cursors against phase | pad run: the transistor transmitter, ladder and termination, 48 PRBS-7 symbols | cursors -1 to 6 fitted by least squares at 25 phases from -0.6 to +0.6 UI about the symbol centre; phase 0 is the receiver's sampling instant |
| level errors | pad run | each level's settled pad less the straight line through the middle level and the main cursor |
| crosstalk cursors | crosstalk run: the victim as a bench driver model, the lane's seven neighbours at each end | the two coupled neighbours' cursors -2 to 6, fitted jointly with the victim; the neighbours switch with the victim's own transmit edges |
| supply term | crosstalk run | half the transmit VDDQ bounce and the receive end's share at the pad, peak to peak |
| converter gain, aperture, noise | the converter bench's transfer deck at the five pad offsets from -20 to +20 mV that the gain over 20 mV reaches, its aperture and .noise decks | gain at 0 V, aperture width and its centroid after the launch, pad-referred noise |
| line transfers and flip points | receiver timing run at the seed (pad held at seven levels, two CK6 periods each, after 0.5 ns from rest), detector flip run | arrival difference t(N) - t(P) at each detector against the pad; each detector's flip point |
| code tables | the tap bench's cells at the corner, every code on an edge after a reset | each trim and coarse code's delay against its middle code, each tap code's full swing (the banks are not binary, so every code is measured) |

No monitor line is built yet (signoff/pending, monitor_lines), so each phase's M line stands in for its
monitor. The lines, buffers and detectors have no noise run yet (receiver_noise), so the model adds their
budget shares (25, 15 and 15 fs in power at the detector) at the corner's converter gain to the
converter's own .noise figure.

Run one at a time at tt, the block runs cost about 11.6 CPU minutes (this version, schematic, alone on
a machine shared with other runs): the receiver timing run 226 s, the tap cells' code tables 148 s, the
pad run 146 s, the converter decks 137 s, the crosstalk run 21 s and the detector flip run 18 s. The
converter's transfer deck ran all 25 points of the converter bench (-120 to +120 mV) where the model's
gain reads the five within 20 mV of 0 V, and the timing run started its first level 1 ns from rest where
the launches are periodic within 0.5 ps from 0.4 ns on; the five points take the converter decks to
73 s and the shorter start takes the timing run from 2441 to 2108 time points (all at its 1.5 ps
largest step). Against the sign-off run of the version before, the model bench at ss with both cuts
(run alone) prints every figure within 0.75 %: sub-eye 4.18 against 4.15 mV, the noise term 0.6 %
lower because the five-point deck gives a converter gain 0.6 % higher (121.3 against 120.6 ps/V; 93.15
against 93.05 at tt), the same converters at the same 0.2 ps step in a smaller deck, and the tap covers
within 0.03 %; at tt (the lane bench run of this version) every figure is within 0.5 %. At ff (run
alone) every figure is within 0.3 % but the tap covers, 2.9 % lower (tap-1 cover 1.68 against 1.74):
the line gain is the slope of one 37 mV segment of the timing run, and at the same pad its points moved
by up to 0.12 ps either way (0.06 ps at tt), about the scatter that the 1.5 ps step leaves on P less N
(Lane bench, Numerics and CPU).

## Equations

At a sampling phase the pad for a symbol at level k is the middle level, the level error of k, the main
cursor times (k - 1.5), every other cursor times the centred level of its symbol, each neighbour's
cursors times its own centred levels, and a Gaussian term. Levels are independent and uniform. Taps 1
and 2 cancel their cursors (ideal weights are the cursors at phase 0, held over the bathtub; with codes,
each code's swing over the line gain). The converter's aperture averages the cursors over a flat window
of its measured width. The Gaussian sigma is the assumed random noise and the assumed sampling jitter
times the rms slope of the signal at that phase.

The residual and crosstalk terms form a discrete distribution on a 1 uV grid, and each level's contours
at 1e-12 follow from that distribution convolved with the Gaussian. A sub-eye's height is the upper
level's lower contour less the lower level's upper contour, less the supply term (peak to peak, taken
whole). The eye width is the span of phases about the best one where the height stays positive. Known
answers (tests/test_model.py): one cursor gives h0; Gaussian noise takes 14.07 sigma; one residual
cursor h closes 3|h| (peak distortion).

## Assumptions

| quantity | tt | where it comes from |
|---|---|---|
| random noise at the pad, rms | 0.54 mV | converter .noise 0.40 mV with 33 fs of lines, buffers, detectors and clock at 93 ps/V |
| random sampling jitter, rms | 0.30 ps | the clock receiver's small-signal estimate (0.11 ps tt, 0.14 ps ss) with room for the buffers and the forwarded clock |
| aperture | 24.3 ps | converter bench |

## Results

Model bench runs of this version (schematic block runs, estimates at 1e-12):

| figure | ss | tt | ff |
|---|---|---|---|
| smallest sub-eye, 2 taps, mV (limit 15) | 4.2 | 18.6 | 23.9 |
| smallest sub-eye, taps 3 and 4 added, mV | 30.1 | 41.6 | 45.2 |
| narrowest eye width, UI | 0.08 | 0.23 | 0.27 |
| noise assumed, mV rms | 0.57 | 0.54 | 0.72 |
| jitter assumed, ps rms | 0.30 | 0.30 | 0.30 |
| tap-1 reach over 3 h1 | 1.60 | 1.81 | 2.04 |

Budget at the sampling phase, 2 taps (taps 3 and 4 added in brackets), mV:

| term | ss | tt | ff |
|---|---|---|---|
| main cursor | 64.4 | 72.9 | 77.7 |
| level errors | -1.9 | -2.8 | -3.1 |
| residual ISI | -42.8 (-16.3) | -37.6 (-14.0) | -35.1 (-12.9) |
| random noise and jitter | -7.1 (-7.6) | -6.7 (-7.2) | -8.8 (-9.4) |
| crosstalk, two neighbours | -5.7 (-5.9) | -4.6 (-4.7) | -3.6 (-3.8) |
| supply term | -2.7 | -2.6 | -3.2 |
| smallest sub-eye | 4.2 (30.1) | 18.6 (41.6) | 23.9 (45.2) |

With the specified two taps the sub-eye meets 15 mV at tt and ff and misses it at ss. Residual ISI is
the largest term: the pre-cursor and cursors 3 to 6 as the converter's 18 to 34 ps aperture sees them.
DFE taps 3 and 4 on retimed decisions (the equalisation mode of design review L6) would open ss past
15 mV; they are a later decision, and the row subeye stays pending with these figures. The
transmitter's levelling legs took the supply term from 6.2 to 8.7 mV down to 2.6 to 3.2 mV.

![bathtub at tt](plots/bathtub_tt.png)

## Code-domain pin

For a sequence and a set of codes the pin gives every detector's arrival difference symbol by symbol:
the line's transfer at the sampled pad, the trim and coarse tables at the line's codes, and the taps'
tables at w1 and w2 times the decided levels one and two symbols back. A detector decides up where the
difference exceeds its flip point, and its time margin is the difference's distance from zero, as the
lane measures the edge separation at the detector's inputs. The logic bench runs the eight pins of the
byte on this pin, each pin with its own drawn cursors, offsets, latency, neighbours and noise.

## Agreement with the transistors

The lane bench runs the code-domain pin on its own sequence, neighbours and codes at tt and compares
each detector's smallest time margin over the 127 compared symbols with the lane's (Lane bench,
Agreement with the model). On the logic's codes (lane bench run of the version before the levelling
legs and the converter's larger resets, schematic):

| detector | he | me | le | ho | mo | lo |
|---|---|---|---|---|---|---|
| lane, ps | 1.00 | 2.02 | 0.92 | 2.50 | 1.50 | 1.00 |
| model, ps | 0.59 | 2.04 | 2.34 | 1.69 | 1.26 | 2.48 |
| model with the receiver's terms, ps | 0.28 | 1.74 | 1.75 | 1.76 | 1.12 | 1.79 |

The largest difference is 155 % (le), against the 20 % of the agreement row, and the symbol-by-symbol
rms difference is 0.62 ps, about 6.6 mV at the pad. The model's pad at the symbol centres differs from
the lane's by 4.4 mV rms (2.6 mV in the mean); fed the lane's own pad through the converter's measured
weighting, the model's lines still leave 0.53 ps rms. A fit of that remainder shows the receiver's own
dependence on the previous and next symbols (0.1 to 0.2 ps a level) and on the receive supply, which
the static line transfers of the timing run do not hold. The first model, with linear code steps and
the nominal sampling phase, missed by 223 %; the code tables and the lane's own sampling instants
brought the rms from 0.96 to 0.62 ps. The worst symbols are level-0 symbols after a level-3 symbol
on the L lines (le symbols 80 and 108, lo symbol 125): the lane's margin there is 0.9 to 1.1 ps where
the model gives 2.3 to 2.7 ps, so tap 1 moves the L threshold by about 1.5 ps less in the lane than in
the cells of the tap bench. A cell run at trims 8, 16 and 23 and coarse codes 16, 32 and 48 gives the
same swing within 0.02 ps, so the difference comes from the receiver's own edges (the converter's output
at a low pad), which the cells' bench edges do not have. A fit of the lane's detector skews on the model without taps and the previous two decided levels
gives tap 1 at 1.63 to 1.83 ps a level in the receiver against 1.89 ps in the cells' table, tap 2 as
the table (0.71 to 0.77 against 0.74 ps), and an offset of each line at its placed coarse code: +0.65
and +0.45 ps on le and lo (coarse 16), -0.27 and -0.24 ps on he and ho (coarse 50 and 48), near 0 on
the M lines (coarse 32, where the timing run measures). The coarse and tap tables come from cells with
nominal devices and bench edges; in the receiver the coarse element has its mismatch at the seed and
the converter's own edges. Even with each line's offset and both tap weights fitted to the lane itself, the model's smallest
margins stay 8 to 87 % from the lane's (he 0.24 against 1.00 ps, lo 1.87 against 1.00 ps): after any
such correction 0.35 to 0.6 ps rms a symbol remains, as large as the smallest margins themselves, so
no static correction of the inputs brings every detector within 20 %.

The third attempt gives each line its own response to the symbols around a conversion, measured in a
receiver sequence run at the lane's seed, clock phase and trained codes (Lane bench, Agreement with
the model) and applied in the code-domain pin (`decide` with `receiver`). The run's pad carries a
sequence of its own shaped by the victim's pulse response, so the terms are fitted on other symbols
than the ones compared. The fit finds the L lines' in-situ offsets again (+0.85 ps on le and +0.68
ps on lo, against +0.65 and +0.45 ps fitted on the lane), but little of the weaker tap 1 that the lane
shows on them (-0.11 and +0.02 ps a level). It takes each line's rms in the run from 0.29 to 0.91 ps
down to 0.22 to 0.51 ps. On the lane the largest difference falls from 155 to 91 % and the rms from
0.62 to 0.55 ps (lane bench run of that version, schematic, 127 compared symbols). A first form of the
run, with flat symbols dithered by up to 0.35 of a level step, gave 95 % and 0.50 ps.

On this version (the transmitter's levelling legs and the converter's larger resets, codes w1 21 and
w2 9) the lane's smallest margins are 1.28 to 2.40 ps and the same terms, from a sequence run of 72
symbols, give 66 %, the model putting he at 0.43 ps against the lane's 1.28 ps, with 0.59 ps rms a
symbol (97 % without the terms; sign-off run of that version). On the rebuilt lines and detectors
(codes w1 26 and w2 8) the lane's smallest margins are 1.25 to 2.60 ps and the same terms give 44.5 %,
0.56 ps rms a symbol (sign-off run of this version). The sequence run cost about 15 CPU minutes beside the lane's
transient, so the terms are now fitted on the lane's own symbols in two folds, each half of the compared
symbols taking the terms fitted on the other half (Lane bench, Agreement with the model): on the same
lane waveforms they give 41.9 % and 0.52 ps rms a symbol, with 0.21 to 0.25 ps rms left by each line's
fit (computed from that sign-off run's lane waveforms at tt, schematic, without a new simulation). A
lane bench run of this version at tt (schematic, outside the sign-off) trains the same codes, carries
the 127 symbols with no error at the same detector margins and gives 42.0 % (he: model 1.42 ps, lane
1.25 ps; mo: model 1.33 ps, lane 2.29 ps) and 0.52 ps rms, 32.0 % without the terms.

The row is not out of reach: the locked limits do not mark it so, and its figure is to change to each
threshold's inner eye (design review C6), whose attempts count anew. On the one-sided margins it misses
for the reasons below. The detectors' smallest
margins in the lane are 1.28 to 2.40 ps, so 20 % asks for 0.26 to 0.48 ps at each detector's one
worst symbol. In the sequence run itself, with the same receiver, seed, phase and codes, the five
terms fitted in-sample leave 0.21 to 0.53 ps rms a line, and on the lane's own pad six terms fitted to
the lane leave 0.24 to 0.46 ps. The model's pad also differs from the lane's by 4.4 mV rms, about 0.4
ps at the converter, and the lane's integration holds the P less N difference to about 0.1 ps. Each
of these is as large as the allowance on its own. The row becomes reachable when the margins grow
(at 2.5 ps a 0.5 ps error is 20 %), which is the sub-eye's matter (taps 3 and 4, design review L6)
rather than the model's. The row stays pending, with 41.9 % as the one-sided figure's best (42.0 % in
a lane bench run of that version).
