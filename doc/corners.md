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

Each block bench of the sign-off (tx, dvtc, dvtc_supply, tap, transfer, loop, trim, pd, select) ran
once at each crossing on this version, schematic, outside CI (`signoff sim signoff/initap.toml BENCH
-j 1 --corner C --at ... --out build/crossed/CROSSING`, the settings of the table above; folders not
kept), and the clock bench with each crossing's header (Receiver clock path and demux, At the crossed
corners). Every figure here is of this version. The detector bench, whose deck loads d with two demux
flops, ran again on the static flop: its arbiter deck then found no operating point at slow and cold
with 1 Tohm from every node to ground, and runs with 1 Gohm (Design failures: Demux flop at a parked
clock, slow and cold). `signoff sim` refuses `--at cspread` for the select deck, whose own text
does not use it, so the select deck ran at the two crossings of the devices alone.

Misses at the crossings, against the same row at the locked corner (sign-off run of commit fb7d7c6):

| crossing | row | figure at the crossing | locked corner |
|---|---|---|---|
| slow and cold | dvtc_supply | 2.85 ps (max 0.5) | pending at every corner, 1.50 ps at tt |
| slow and cold | trim_reach_high / trim_reach_low | 48.9 / 51.9 mV (min 60) | met at ss |
| slow and cold | tap3_reach / tap4_reach | 14.6 / 14.6 mV (min 15.5) | met at ss |
| slow and cold | select rows | no figure: copy_error 2.00 (two copies wrong), 44 measures find nothing | pending at ss: copy_error 1.01 |
| slow and cold | rxclock skew_eo_worst (clock bench) | -3.98 ps over six seeds (max 2) | -3.45 ps at ss, pending |
| fast and hot at low supply | dvtc_linearity | 1.366 (max 1.3) | 1.35 at ff, pending |
| fast and hot at low supply | dvtc_noise / dvtc_noise_check | 0.588 mV / 21.5 % (max 0.5 / 20) | met at ff |
| fast and hot at low supply | dvtc_supply | 0.853 ps | pending |
| fast and hot at low supply | select rows | no figure: copy_error 5.00 | met at ff |
| ss with fast passives | dvtc_noise | 0.545 mV (max 0.5) | met at ss |
| ss with fast passives | dvtc_supply | 1.33 ps | pending |
| ff with slow passives | dvtc_linearity | 1.323 | 1.35 at ff, pending |
| ff with slow passives | dvtc_supply | 1.24 ps | pending |

Every other row of these benches is met at every crossing: the transmitter (RLM 0.972 to 0.980), the
tap-1 loop (setup 21.1 to 49.2 ps, hold 129.9 to 147.3 ps, taps 3 and 4 on and off), line_reset (0.46
ps at most), the steps (coarse 5.43, trim 5.51 mV at most), bank_switching (0.196 at most), the trim
residual (7.92 mV at most) and the detector (resolve 18.98 to 34.56 ps, latency one period, on the static flop). The
tap-1 range in ps (a row of the slow corner) reads 7.03 ps at ff with slow passives; its swing at the
pad, the row at every corner, is 78.1 mV there (min 61).

Causes, as far as read:

- **Slow and cold, reaches.** The converter's gain rises to 187 ps/V through the receiver's transfer
  (124 ps/V at ss hot; dvtc bench: 160.6 ps/V smallest, 194 mean), and each bank's reach is fixed in
  ps, so every reach at the pad falls by about a third. The trim bench at that crossing finds the
  untrimmed offset smaller as well (11.5 mV rms against 25.1 at ss), every code in range and 25.3 mV
  of reach to spare over 4 sigma of it, with a residual of 5.37 mV: the 60 mV rows miss there while
  the trim does its work. Taps 3 and 4 fall 6 % short of 3 h3 x level spacing. A repair is a
  converter whose gain rises less at cold, or larger banks, which the slow corner's heaviest codes
  (design review E6) cannot take now.
- **Select deck.** It keys its launch width and edge timing on vdd (ss below 0.68 V), so at fast and
  hot at low supply it runs ff devices on ss timing and its figures are not a finding; at slow and cold
  two copies are wrong where one is at ss (design review E7).
- **Converter noise.** At fast and hot at low supply and at ss with fast passives the converter's
  noise passes 0.5 mV: its gain falls (61 and 99 ps/V) while the noise in time does not fall with
  it; not analysed further.
- **Demux flop.** The clock bench found no operating point at slow and cold, nor at tt on this
  version, on the dynamic flop; rx_dmx is now static and the bench runs at every corner and crossing
  (Design failures: Demux flop at a parked clock, slow and cold; a test keeps the case).

Every miss is listed in signoff/pending (crossed_corners).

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
