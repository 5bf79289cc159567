# Review table

Each finding of the design reviews, the test or run of the project that would fail if the fault came
back, and its status in this version. R1 to R9 are the review of the plan, L1 to L7 the review of the
first lane; the cases of the second review of the plan (S1 to S4) are in the design review record,
with their fixes. Figures are schematic (transistor) runs unless a row says otherwise.

| id | finding | test or run | status |
|---|---|---|---|
| R1 | tap-1 loop too long for one UI at ss | tap bench loop deck (`loop_setup_margin_ps`, `loop_hold_margin_ps`: the deciding detector at 0.1 ps drives real cells' tap-1 selects through its own driver); the lane prints both margins from its own waveforms | open: the loop closes at tt (4.9 ps setup, 16.4 ps hold) and ff (24.2, 23.3) in the tap bench, not at ss (setup -21.3 ps, no hold window); the arbiter meets its 35 ps at ss (34.1 ps, detector bench) |
| R2 | a detector reset from a clock phase erases the decision before its users read it | the arbiter resets when its inputs fall; the hold latch is written only while both inputs are high; detector bench `d_latency_cycles`; the lane's `loop_hold_margin_ps` | met in the detector bench at ss, tt and ff (one latency every cycle); the lane's figures are in the README |
| R3 | DFE sign inverted through the converter; one-sided taps move every threshold | tap bench: `sign_ok`, `symmetry_ps`, `mean_shift_ps` | met at ss, tt and ff: sign_ok 1, symmetry within 0.01 ps, mean shift 0.000 ps |
| R4 | one trim cannot both place and cancel | coarse threshold on the buffer for H and L, trim for offset only; tap bench `coarse_lsb_mv`, `trim_lsb_mv`, their reaches; the logic bench's case whose offset needs the trim's end (`trim_range`, flag_trim) | met in the tap bench at every corner (coarse 4.6 to 5.0 mV, trim 5.4 to 5.8 mV a step, sign-off run); the logic flags an offset past the trim's reach (logic bench); the trim row's seeded bench is not built |
| R5 | codes trained on a model that lacks the lane's mismatch | the model's inputs come from block runs at seed 11 (the receiver's timing run and the detectors' flip run, with the lane's draws); the logic trains on them and the lane replays its codes; the lane prints each detector's margin beside the model's (`model_margin_*_ps`) and `margin_error_pct` | in place at tt; each line also carries its own terms from a receiver sequence run at the trained codes; the agreement row stays unmet after three attempts (91 % at best, signoff/pending) |
| R6 | VDDQ bounce reaches the pad | the lane prints each end's bounce and `pad_supply_term_mv` with eight pins switching | measured (README); the levelling legs are built (`tx_level`): in the tx bench the driver's VDDQ current spreads 0.17, 0.52 and 0.51 mA over the four levels at tt, ss and ff (4.03, 3.17 and 5.02 without them) and the bench's VDDQ bounce is 10.5, 9.3 and 13.9 mV (39.5, 31.8, 47.5); the lane's neighbours still draw the unlevelled current and the lane is not re-run |
| R7 | Gray coding and the binary SST disagree on the top levels | `tests/test_prbs.py`; `bench/tx.py` decodes the pad | met |
| R8 | residual ISI against the main cursor | model bench: the budget term by term at each corner; tests/test_model.py (peak distortion of a short pulse, 14.07 sigma) | measured: with two taps the model's sub-eye is 2.1, 14.2 and 18.7 mV at ss, tt and ff, residual ISI taking 42.5, 37.8 and 35.5 mV (model bench); taps 3 and 4 would give 27.7, 37.2 and 40.2 mV |
| R9 | random-noise allowance | converter .noise and a seeded transient (`noise_mv`, `noise_tran_mv`) | the converter reads 0.51 mV at ss against 0.5 (0.42 tt, 0.44 ff, sign-off run); line, buffer and detector noise is not simulated yet |
| L1 | an off bank bit keeps most of its capacitance | tap bench `frac_*` (node capacitance with the bit on, off, and a lone switch), `tap1_range_mv` at every corner | met at tt and ff (largest 0.17, 0.18); the tap select leaves 0.22 at ss; tap-1 full swing 10.4 ps tt, 16.3 ps ss, 7.0 ps ff (114, 153, 122 mV) |
| L2 | the converter's transfer is steep and bent | dvtc bench `gain_ps_per_v`, `gain_ratio`, `gain_symmetry`, rows of the project's configuration | met at ss and tt (ratio 1.26 and 1.24, symmetry 1.08 and 1.02, sign-off run); at ff the smallest gain is 54 ps/V and the ratio 1.33 |
| L3 | kT/C of the hold capacitors closes the sub-eye | dvtc bench `noise_mv` (.noise without KLU) and `noise_tran_mv` (seeded trrandom), `input_cap_ff` | nothing is sampled; 0.51 mV at ss against 0.5, the transient within 8 %; the input is 19.4 fF at tt and 23.8 fF at ff (20 fF allowed) |
| L4 | the loop's timing depends on the threshold codes | the coarse sits on the buffer; tap bench loop deck with the deciding buffer at its longest coarse code and the victim line at its shortest trim | the victim's tap-1 arrival moves 0.02 ps over the coarse code at tt; the loop still misses at ss (R1) |
| L5 | the lane judges grants in a fixed window | the detector's d is strobed by its own hold latch; detector bench `d_latency_cycles`; the lane compares the 2:8 demux words at one latency from the run's own clock edges, with no search; `tests/test_lane.py` (a latency one off and swapped bits fail) | met: one latency at ss, tt and ff in the detector bench; the lane's comparison in the README |
| L6 | two taps leave little sub-eye | the model bench's budget at each corner (main cursor, level errors, residual ISI, noise and jitter, crosstalk, supply) | not met at ss and tt with two taps (2.1 and 14.2 mV against 15; 18.7 at ff, model bench); crosstalk 4.0 mV and the supply term 7.2 mV at tt; taps 3 and 4 are a later decision (signoff/pending, subeye) |
| L7 | the trim cannot reach the seeded offsets | tap bench `trim_high_mv`, `trim_down_mv`; offset calibration in the logic trains every trim on the model at the seed, and the lane replays them | met in the lane at tt (every trim inside its range); the seeded trim bench is not built |
| S1 | training files monitor samples under the wrong symbol when the word arrives at another offset | logic bench cases `offsets_low` and `offsets_high`: eight pins each, latencies covering all 16 word offsets, word_offset checked and the PRBS checked error-free after training | met (logic bench, 0 failures) |
| S2 | eight unlevelled drivers move the shared VDDQ past 20 mV | the lane's neighbours draw a driver's unlevelled current from the shared package network; it prints each end's bounce and the supply term | measured at tt before levelling: 14.0 mV p-p at the transmit VDDQ, 9.8 mV supply term at the pad (sign-off run); the levelling legs are built and cut the tx bench's bounce to 9.3 to 13.9 mV over corners (R6); the lane's neighbours do not draw the levelled current yet and the lane is not re-run |
| S3 | the tap-1 loop sums past one UI at ss | tap bench loop deck at ss; the lane's loop margins | open: 38.5 ps of setup in the lane at tt, but -21.3 ps in the loop deck at ss (R1) |
| S4 | the trim row can pass while H and L miss their voltages | coarse step held at 6 mV or less at the pad (tap bench, 4.6 to 5.0 mV); the logic places H, M and L each on its own two levels' codes, and the logic bench checks every coarse code against the model's midpoint | partly met: the seeded trim bench that checks H and L at the pad is not built |
