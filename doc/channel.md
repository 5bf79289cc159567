# Channel

The channel is the project's own model of a controller package, 40 mm of board trace and a DRAM
package, built as a lumped RLGC ladder of ideal resistors, inductors and capacitors. The data channel
has three coupled lines (the victim and its two nearest neighbours), and the forwarded 6 GHz clock
runs on two uncoupled copies of the victim line. The model has no process corner and its elements
carry no spread. No compliance with a standard is claimed.

`python3 -m initap.channel` writes both netlists (`bench/channel_data.sp`, `bench/channel_clock.sp`).
They are committed and marked as generated, and the channel bench fails when they differ from what the
generator writes.

| subcircuit | ports | function |
|---|---|---|
| channel_data | tx0 tx1 tx2 rx0 rx1 rx2 gnd | line 1 is the victim, lines 0 and 2 its neighbours; tx at the controller, rx at the DRAM |
| channel_clock | txp txn rxp rxn gnd | two uncoupled copies of the victim line for the p and n legs |

## Structure

Each line is a chain of cells of series inductance and shunt capacitance, 2.73 ps of delay each, so
that a cell is 1/20 of a period at 18 GHz. Every second cell also carries the loss of both cells:

- skin effect as Rdc in series with four R||L sections, whose resistance rises as sqrt(f) above the
  skin onset and whose inductance falls with it,
- dielectric loss as two (package) or three (board) R-C branches in shunt, Debye poles that give a
  conductance rising about linearly with frequency.

Adjacent lines are coupled in every cell by a mutual inductance (K element) and a mutual capacitor.
The packages' microstrip has more inductive than capacitive coupling and gives most of the far-end
crosstalk, while the board is nearly a homogeneous stripline. Neighbour 0 is coupled more strongly
than neighbour 2 in the packages. The dielectric branches take each line's total capacitance, and the
mutual capacitors are lossless.

The physical model behind the ladder, per unit length, is

- Zi = Rdc + K (sqrt(1 + j f/fo) - 1), with K set by the resistance at 6 GHz and fo the skin onset,
- a wideband Debye permittivity (poles from 10^4 to 10^12 rad/s) scaled to the capacitance and loss
  tangent at 6 GHz,
- an external inductance chosen so that |Z0| is 50 ohm at 6 GHz.

The branch values are fitted to this model by least squares on the loss in dB from 10 MHz to 20 GHz.

| segment | length | cells | delay | L ext | C | Rdc | R at 6 GHz | fo | tan d at 6 GHz | kL (0, 2) | kC (0, 2) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| controller package | 24 mm | 54 | 147.6 ps | 0.262 nH/mm | 0.123 pF/mm | 45 mohm/mm | 1.481 ohm/mm | 100 MHz | 0.0099 | 0.069, 0.062 | 0.043, 0.040 |
| board | 40 mm | 100 | 273.4 ps | 0.329 nH/mm | 0.137 pF/mm | 10 mohm/mm | 0.443 ohm/mm | 60 MHz | 0.0279 | 0.045, 0.045 | 0.040, 0.040 |
| DRAM package | 8 mm | 18 | 49.2 ps | 0.262 nH/mm | 0.123 pF/mm | 45 mohm/mm | 1.481 ohm/mm | 100 MHz | 0.0099 | 0.069, 0.062 | 0.043, 0.040 |

Loss at 6 GHz, each segment matched:

| segment | conductor | dielectric | dielectric share |
|---|---|---|---|
| controller package | 3.07 dB | 0.24 dB | 7 % |
| board | 1.54 dB | 1.25 dB | 45 % |
| DRAM package | 1.02 dB | 0.08 dB | 7 % |

The packages reach their loss with narrow build-up lines whose 6 GHz resistance includes surface
roughness and the return path. Because the resistance rises as sqrt(f) over two decades, the internal
inductance rises with it below 1 GHz, so the packages' |Z0| is 55 ohm at 1 GHz and 63 ohm at 100 MHz
(the board stays below 55 ohm down to 10 MHz).

Element counts of the flattened netlists:

| netlist | R | L | C | K | total |
|---|---|---|---|---|---|
| channel_data | 1956 | 1548 | 1526 | 344 | 5374 |
| channel_clock | 1304 | 1032 | 788 | 0 | 3124 |

Run alone for 12 ns at 1 ps steps on one thread, channel_data takes 27 s (KLU, trapezoidal) to 37 s
(Sparse, Gear) and channel_clock 14 s (Sparse, Gear) to 32 s (KLU, trapezoidal).

## Checks

`python3 bench/channel.py` (the `channel` command bench; it writes to runs/channel/) measures:

- the S-parameters of the netlists by an ngspice .ac sweep with 50 ohm at every port,
- the same quantities by a distributed calculation from the per-unit-length model. scikit-rf has no
  coupled-line medium, so the three coupled lines are solved by their chain matrix,
  expm([[0, Z], [Y, 0]] length) for each segment, and converted to S by scikit-rf. The clock line is
  checked against scikit-rf's DistributedCircuit directly, and a test shows that the three-line
  solution with the coupling removed equals DistributedCircuit,
- the pulse response of the victim in an ngspice transient (83.3 ps pulse, 20 ps edges from 0 to
  100 %, 50 ohm source and load, 0.5 ps steps) against the inverse FFT of the .ac S21 (0 to 80 GHz in
  50 MHz steps) times the pulse's spectrum. The error is taken where the response is above 10 % of
  its peak (pulse_error_pct) and over the whole 6 ns record (pulse_record_error_pct),
- the cursors of the victim with a 200 fF pad at every port, driven by a 50 ohm source into 50 ohm
  to AC ground, each as a fraction of the DC response of the same path.

Results of `python3 bench/channel.py` (model of the board and package, no transistors):

| figure | value | limit |
|---|---|---|
| loss_db, victim at 6 GHz | 7.26 dB | 7.0 to 7.5 |
| fit_error_db, to 18 GHz | 0.26 dB | 0.5 |
| pulse_error_pct | 0.13 % | 5 |
| fext0_db, fext2_db at 6 GHz | -29.7 dB, -31.0 dB | -33 to -27 |
| clock_loss_db at 6 GHz | 7.20 dB | |
| clock_fit_error_db | 0.25 dB | |

The fit error is mostly the ladder's discretisation: it grows as the square of the cell delay, and
reaches 0.25 dB at 18 GHz for the uncoupled line, while the fitted branches alone differ from the
model by less than 0.04 dB.

![S21 and FEXT of the channel](plots/channel_loss.png)

## Cursors

The sampling phase is the one that gives the largest ISI-limited sub-eye, 6.5 ps before the peak of
the pulse response.

| cursor | pre1 | h0 | h1 | h2 | h3 | h4 | h5 | h6 | h7 |
|---|---|---|---|---|---|---|---|---|---|
| value | 0.007 | 0.642 | 0.164 | 0.060 | 0.031 | 0.019 | 0.013 | 0.010 | 0.009 |

The ISI-limited sub-eye with the two direct DFE taps is the main cursor times the 116.7 mV level
spacing (0.7 V / 6), less 3 times the spacing times the sum of the magnitudes of every cursor but h0,
h1 and h2 (peak distortion). The sum covers every cursor of the 6 ns record, 69 besides h0, h1 and
h2: 0.133, of which 0.007 is pre-cursors, 0.082 is h3 to h7 and 0.044 lies beyond h7. The cursors have settled below 1e-4 by the end of the record. The sub-eye is 28.3 mV.
It takes no sampling aperture and no crosstalk, and peak distortion bounds the eye more tightly than a
statistical estimate at 1e-12 would.
