# Review table

Each finding of the design review of the plan, the test or run of the project that would fail if the
fault came back, and its status in this version. The cases of the second review (S1 to S4) are in the
design review record, with their fixes.

| id | finding | test or run | status |
|---|---|---|---|
| R1 | tap-1 loop too long for one UI at ss | `bench/tap.py` prints `loop_ps` and `loop_setup_margin_ps` (arbiter at 0.1 ps, select driver, tap-1 stage); the lane prints `loop_setup_margin_ps` and `loop_hold_margin_ps` from its own waveforms | R1_STATUS |
| R2 | a PD reset from a clock phase erases the decision before its users read it | the arbiter resets only when its inputs fall, after the stretched launch pulse; the lane prints `loop_hold_margin_ps` (grant held past the other phase's tap-1 edge) | R2_STATUS |
| R3 | DFE sign inverted through the converter; one-sided taps move every threshold | `bench/tap.py`: `sign_ok`, `symmetry_ps`, `mean_shift_ps` | R3_STATUS |
| R4 | one trim cannot both place and cancel | coarse element for H and L (offset-binary, LSB <= 0.5 ps in the block bench), trim for offset only; `bench/trim.py` prints range and LSB at the pad; the lane's code finder places H and L from pad scans at their operating codes | R4_STATUS |
| R5 | codes trained on a model that lacks the lane's mismatch | the lane runs at the named seed 11 with the receiver instance first in every deck, so its threshold scans see the same devices as the lane; the agreement row waits for the model | R5_STATUS |
| R6 | VDDQ bounce reaches the pad | the lane drives eight pins from one package network (seven neighbours as switched conductances with the driver's own level currents) and prints each end's bounce and `pad_supply_term_mv`; `bench/tx.py` prints the level currents `iq0_ma` to `iq3_ma` and `vddq_pp_mv` | R6_STATUS |
| R7 | Gray coding and the binary SST disagree on the top levels | `tests/test_prbs.py`: each symbol once, pad levels in order, decode back; `bench/tx.py` decodes the pad | met: the tests pass and the transmitter decodes 128 PRBS symbols with no error at each corner (schematic) |
| R8 | residual ISI against the main cursor | `bench/channel.py` prints the ladder's cursors and the ISI-limited sub-eye (`isi_subeye_mv`); the lane's pad run fits the cursors of the transistor transmitter through the ladder | R8_STATUS |
| R9 | random-noise allowance | `.noise` of the converter and a seeded transient-noise run | open: not simulated; a hand estimate puts the converter's kT/C at about 2.2 mV rms against 0.7 mV (Converter and termination, Noise) |
