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
The converter, transmitter and detector figures are of the version that renamed the demux's retiming
nodes (its converter and transmitter are those of the sign-off run of commit 530a996: the 16-fin output
driver, the larger resets and the levelling legs; runs `signoff sim signoff/initap.toml tx dvtc
dvtc_supply` and `... pd` with the crossing's settings, outside CI; their folders are not
kept). The tap figures are of the version before the converter's larger resets and the levelling legs
(runs/cross/SET_BENCH): the lines and buffers have since been centred and carry the banks of taps 3 and
4, and the tap bench has not run at the crossings on them. The rows that miss there, against the same
bench at the locked corner:

| crossing | bench | row, figure at the crossing (locked corner) |
|---|---|---|
| slow and cold | dvtc | met: gain 160.6 ps/V, ratio 1.262, noise 0.292 mV (the operating point that failed before is found since the larger resets) |
| slow and cold | dvtc_supply | 2.85 ps (max 0.5; tt 1.50) |
| slow and cold | pd | no figure: the arbiter deck finds no operating point (singular matrix at the lines' off bank switches' inner nodes, gmin and source stepping fail, `rshunt=1e12` in) |
| slow and cold | tap (earlier cells) | coarse_reach_high 89.6 mV (min 96), trim_reach_high 52.6 mV (min 60), loop_setup -12.0 ps (ss -21.3) |
| fast and hot at low supply | dvtc | dvtc_gain 61.0 ps/V (met; ff 60.7), dvtc_linearity 1.366 (ff 1.35), dvtc_noise 0.588 mV (ff 0.42), noise check 21.5 % (max 20) |
| fast and hot at low supply | dvtc_supply | 0.85 ps (max 0.5) |
| fast and hot at low supply | tap (earlier cells) | bank_switching 0.284 (ff 0.175), coarse_step 6.02 mV (max 6), trim_step 7.00 mV (max 6) |
| ss with fast passives | dvtc, dvtc_supply | dvtc_noise 0.545 mV (ss 0.48), dvtc_supply 1.33 ps; gain 99.0 ps/V (ss 124.1) |
| ss with fast passives | tap (earlier cells) | bank_switching 0.227 (ss 0.220), trim_step 6.20 mV (max 6), loop_setup -16.9 ps (ss -21.3) |
| ff with slow passives | dvtc, dvtc_supply | dvtc_linearity 1.323 (ff 1.35), dvtc_supply 1.24 ps; gain 76.2 ps/V (ff 60.7) |

tx met every row at every crossing (RLM 0.972 to 0.980); pd met its rows at the three crossings where
it ran (resolve 23.8 ps fast and hot at low supply, 34.3 ps ss with fast passives, 19.1 ps ff with slow
passives; latency one period). At slow and cold the converter's gain is 161 ps/V against 124 at ss,
so the threshold banks' reach at the pad falls by about a quarter. At fast and hot the converter's
noise rises by about 40 % over ff; the cause is not analysed yet. Every miss is listed in
signoff/pending (crossed_corners).

## Every wire load doubled

`make wire2x` reruns every block bench, the model bench and the lane at tt with cwire = 0.3 fF. The
table gives each margin at 2x against tt, converter first. The converter, transmitter and model rows
are of this version (runs/cross2/E_BENCH against the sign-off run at tt); the line, buffer and detector
rows are of the version before (runs/cross/E_BENCH against runs/cross/Ltt_BENCH), whose cells are the
present ones; all schematic.

| block | figure | 2x | tt |
|---|---|---|---|
| converter | smallest local gain, ps/V | 93.5 | 92.4 |
| converter | gain ratio | 1.263 | 1.275 |
| converter | gain symmetry | 1.048 | 1.059 |
| converter | noise, mV rms | 0.401 | 0.404 |
| converter | aperture, ps | 25.0 | 24.3 |
| converter | delay, en to outputs, ps | 59.9 | 58.7 |
| converter | supply shift, ps | 1.394 | 1.370 |
| line and buffer | tap-1 range, ps | 11.1 | 10.4 |
| line and buffer | largest off-bit fraction | 0.163 | 0.169 |
| line and buffer | coarse step / reach up / down, mV (gain of the version before) | 4.65 / 143 / 150 | 4.58 / 138 / 150 |
| line and buffer | trim step / reach up / down, mV (the same) | 5.51 / 83.6 / 87.2 | 5.36 / 79.3 / 86.8 |
| line and buffer | tap-1 loop setup / hold margin, ps | 2.3 / 18.0 | 4.9 / 16.3 |
| line and buffer | line delay, ps | 84.7 | 82.2 |
| detector | resolution time, ps | 25.5 | 24.1 |
| detector | tau, ps | 2.85 | 2.73 |
| detector | decision window, ps | 140.2 | 142.2 |
| transmitter | RLM | 0.976 | 0.976 |
| transmitter | pre-driver edge, ps | 13.7 | 13.2 |
| transmitter | clock buffer delay, ps | 28.5 | 27.5 |
| transmitter | transmit VDDQ bounce in the bench, mV | 10.6 | 10.5 |
| model | smallest sub-eye at 1e-12, mV | 17.4 | 18.6 |
| model | eye width, UI | 0.221 | 0.231 |
| model | tap-1 cover | 1.87 | 1.81 |
| lane | symbol errors of 127, smallest detector margin, energy | 13, 1.46 ps, 0.53 pJ/bit | 0, 1.28 ps, 0.53 pJ/bit |

The figures of this page are runs of the cells before the lines and detectors were rebuilt for the
slow corner; the crossed corners and the doubled wire loads have not run on the rebuilt cells.

The lane breaks at 2x: 13 of its 127 symbols arrive wrong in the demux words (lane bench at tt with
cwire doubled, runs/lane_wire2x, schematic). Every detector's decision is right from 230 ps after its
launch (d settles up to 194 ps after it, against about 185 ps at 1x), so the words lose them in the
2:8 demux, whose clock phase is fixed for the corner with a few ps of slack (signoff/pending,
demux_clock_rule); it is not analysed further yet. Among the blocks the tap-1 loop's setup margin
moves most: it loses 2.6 ps of its 4.9 ps in the loop deck, while the line's delay grows by 2.5 ps and
the detector's resolution time by 1.4 ps. The
stretch row dvtc_gain_wire2x (ss) reads 113.4 ps/V in the version before (runs/cross/Lss_dvtc).
