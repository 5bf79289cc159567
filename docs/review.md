# Review table

Each finding of the design review of the plan, the test or run of the project that would fail if the
fault came back, and its status in this version. The cases of the second review (S1 to S4) are in the
design review record, with their fixes.

| id | finding | test or run | status |
|---|---|---|---|
| R1 | tap-1 loop too long for one UI at ss | `bench/tap.py` prints `loop_ps` and `loop_setup_margin_ps` (arbiter at 0.1 ps, select driver, tap-1 stage); the lane prints `loop_setup_margin_ps` and `loop_hold_margin_ps` from its own waveforms | partly met: the loop closes at tt in the lane (20.3 ps setup, 31.4 ps hold, first run) and at ss in the tap bench with 1.6 ps to spare, while the arbiter misses its 35 ps budget at ss (52.5 ps) |
| R2 | a PD reset from a clock phase erases the decision before its users read it | the arbiter resets only when its inputs fall, after the stretched launch pulse; the lane prints `loop_hold_margin_ps` (grant held past the other phase's tap-1 edge) | met at tt: the grants hold 31.4 ps past the other phase's tap-1 edge in the lane (first run); other corners not run |
| R3 | DFE sign inverted through the converter; one-sided taps move every threshold | `bench/tap.py`: `sign_ok`, `symmetry_ps`, `mean_shift_ps` | met in the tap bench at ss: sign_ok 1, symmetry 0.000 ps, mean shift 0.000 ps |
| R4 | one trim cannot both place and cancel | coarse element for H and L, trim for offset only; the lane's code finder measures every threshold at the pad (stepped-pad scans at zero codes and at a coarse code near the target) and prints the coarse and trim steps in mV at the pad | open: the structure is in place, but the coarse range reaches about a third of the H and L settings at the converter's gain (lane, tt); the trim row's pad-level bench is not finished |
| R5 | codes trained on a model that lacks the lane's mismatch | the lane runs at the named seed 11 with the receiver instance first in every deck, so its threshold scans see the same devices as the lane; the agreement row waits for the model | in place for the lane; the model and the agreement row are not built |
| R6 | VDDQ bounce reaches the pad | the lane drives eight pins from one package network (seven neighbours as switched conductances with the driver's own level currents) and prints each end's bounce and `pad_supply_term_mv`; `bench/tx.py` prints the level currents `iq0_ma` to `iq3_ma` and `vddq_pp_mv` | at tt the lane shows 14.0 mV p-p at the transmit VDDQ and 13.0 mV at the receive VDDQ with eight pins switching, and a 7.2 mV supply term at the pad (first run); the single-pin transmitter bench with 20 pF shows 39.5 mV; the levelling legs are not built |
| R7 | Gray coding and the binary SST disagree on the top levels | `tests/test_prbs.py`: each symbol once, pad levels in order, decode back; `bench/tx.py` decodes the pad | met: the tests pass and the transmitter decodes 128 PRBS symbols with no error at each corner (schematic) |
| R8 | residual ISI against the main cursor | `bench/channel.py` prints the ladder's cursors and the ISI-limited sub-eye (`isi_subeye_mv`); the lane's pad run fits the cursors of the transistor transmitter through the ladder | measured: the ladder gives an ISI-limited sub-eye of 28.3 mV with two taps (channel bench, model); the transistor driver through the ladder gives h0 74.3, h1 20.3, h2 8.4 mV a level step (lane pad run); the model's budget is not built |
| R9 | random-noise allowance | `.noise` of the converter and a seeded transient-noise run | open: not simulated; a hand estimate puts the converter's kT/C at about 2.2 mV rms against 0.7 mV (Converter and termination, Noise) |
