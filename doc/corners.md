# Corners and wire load

The sign-off holds every row at three corners: tt (0.70 V, 25 C), ss (0.665 V, 105 C, resistors and
capacitors +15 %) and ff (0.735 V, 0 C, -15 %), with 0.15 fF of estimated wire load on every local net
(cwire). On ASAP7 the devices are slowest hot, so ss is hot and ff cold. Two further sets of runs
stand beside the sign-off as make targets: the crossings that the specification's ranges allow and the
locked corners do not cover (`make crossed`), and every wire load doubled at tt (`make wire2x`). Both
use `signoff sim` with `--at`, which sets a temperature, a supply or a parameter over a corner's own.

## Crossed corners

| crossing | settings | runs |
|---|---|---|
| slow and cold | ss devices at 0 C | `--corner ss --at temp=0` |
| fast and hot at low supply | ff devices at 105 C and 0.665 V | `--corner ff --at temp=105 --at vdd=0.665` |
| ss devices with fast passives | ss, rspread = cspread = 0.85 | `--corner ss --at rspread=0.85 --at cspread=0.85` |
| ff devices with slow passives | ff, rspread = cspread = 1.15 | `--corner ff --at rspread=1.15 --at cspread=1.15` |

Each block bench (tx, dvtc, dvtc_supply, tap, pd) ran once at each crossing, schematic, outside CI.
The rows that miss there, against the same bench at the locked corner:

| crossing | bench | row, figure at the crossing (locked corner) |
|---|---|---|
| slow and cold | dvtc, dvtc_supply | no figure from the transfer, capacitance and noise decks: the operating point fails (timestep too small at the launch input, every node NaN); single devices of each type converge there, and a 1 Tohm shunt on every node let the earlier converter through but not the present one; dvtc_supply 2.65 ps (ss 1.39) |
| slow and cold | tap | coarse_reach_high 89.6 mV (min 96), trim_reach_high 52.6 mV (min 60), loop_setup -12.0 ps (ss -21.3) |
| fast and hot at low supply | dvtc | dvtc_gain 54.2 ps/V (ff 54.3), dvtc_linearity 1.339 (ff 1.333), dvtc_noise 0.63 mV (ff 0.44) |
| fast and hot at low supply | dvtc_supply | 0.74 ps (ff 0.89) |
| fast and hot at low supply | tap | bank_switching 0.284 (ff 0.175), coarse_step 6.02 mV (max 6), trim_step 7.00 mV (max 6) |
| ss with fast passives | dvtc, dvtc_supply | dvtc_noise 0.59 mV (ss 0.51), dvtc_supply 1.17 ps (ss 1.39) |
| ss with fast passives | tap | bank_switching 0.227 (ss 0.220), trim_step 6.20 mV (max 6), loop_setup -16.9 ps (ss -21.3) |
| ff with slow passives | dvtc, dvtc_supply | dvtc_linearity 1.325 (ff 1.333), dvtc_supply 1.10 ps (ff 0.89) |

tx and pd met every row at every crossing. At slow and cold the converter's gain is 169 ps/V against
107 at ss, so the threshold banks' reach at the pad falls by a third. At fast and hot the converter's
noise rises 44 % over ff; the cause is not analysed yet.

These are the runs runs/cross/SET_BENCH of the version before the converter's larger resets and the
transmitter's levelling legs (schematic), except the slow-and-cold converter runs, which are of this
version (runs/cross2/A_dvtc). Every miss is listed in signoff/pending (crossed_corners).

## Every wire load doubled

`make wire2x` reruns every block bench, the model bench and the lane at tt with cwire = 0.3 fF. The
table gives each margin at 2x against tt, converter first (runs/cross/E_BENCH and runs/cross/Ltt_BENCH,
schematic, the same version as above; the lane has not been run at 2x yet).

| block | figure | 2x | tt |
|---|---|---|---|
| converter | smallest local gain, ps/V | 88.2 | 87.3 |
| converter | gain ratio | 1.228 | 1.236 |
| converter | gain symmetry | 1.013 | 1.022 |
| converter | noise, mV rms | 0.412 | 0.415 |
| converter | aperture, ps | 23.6 | 23.8 |
| converter | delay, en to outputs, ps | 56.8 | 55.5 |
| converter | supply shift, ps | 1.343 | 1.325 |
| line and buffer | tap-1 range, ps (mV at the pad) | 11.1 (121) | 10.4 (114) |
| line and buffer | largest off-bit fraction | 0.163 | 0.169 |
| line and buffer | coarse step / reach up / down, mV | 4.65 / 143 / 150 | 4.58 / 138 / 150 |
| line and buffer | trim step / reach up / down, mV | 5.51 / 83.6 / 87.2 | 5.36 / 79.3 / 86.8 |
| line and buffer | tap-1 loop setup / hold margin, ps | 2.3 / 18.0 | 4.9 / 16.3 |
| line and buffer | line delay, ps | 84.7 | 82.2 |
| detector | resolution time, ps | 25.5 | 24.1 |
| detector | tau, ps | 2.85 | 2.73 |
| detector | decision window, ps | 140.2 | 142.2 |
| transmitter | RLM | 0.974 | 0.974 |
| transmitter | pre-driver edge, ps | 13.6 | 13.2 |
| transmitter | clock buffer delay, ps | 28.5 | 27.5 |
| transmitter | duty error, ps | 0.56 | 0.44 |
| model | smallest sub-eye at 1e-12, mV | 13.6 | 14.2 |
| model | eye width, UI | 0.188 | 0.193 |
| model | tap-1 cover | 1.95 | 1.91 |

The tap-1 loop's setup margin moves most: it loses 2.6 ps of its 4.9 ps, while the line's delay
grows by 2.5 ps and the detector's resolution time by 1.4 ps. Nothing else breaks at 2x. The
stretch row dvtc_gain_wire2x (ss) reads 113.4 ps/V (runs/cross/Lss_dvtc). The lane at 2x, and these
figures for the present converter and transmitter, are listed in signoff/pending (wire_table).
