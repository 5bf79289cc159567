# initap

initap is one pin of a GDDR-style byte: a single-ended PAM-4 data slice at 12 GBd (24 Gb/s) on the
ASAP7 predictive FinFET models at 0.7 V +-5 % and 0 to 105 C. The transmitter serialises two bit planes
through a CMOS mux tree into a 2x/1x source-series-terminated driver. The receiver, clocked at half rate
by a forwarded 6 GHz clock, converts the pad voltage against Vref into a time difference (a differential
voltage-to-time converter) and decides on edges, with a two-tap time-based DFE whose first tap is fed
back directly from the other phase's arbiters. Every block is a hand-written SPICE subcircuit, simulated
in ngspice.

```
 TX (vdd_t, vddq_t)                                        channel                  RX (vdd_r, vddq_r)
 16 x 1.5 GBd -> 8:2 mux tree -> 2:1 @ 6 GHz -> pre-drivers -> 9 SST slices -> pad -- pkg + 40 mm + pkg -- pad -> 100/100 ohm, vref
                 1.5 / 3 GHz     MSB and LSB    break-before    2x / 1x units   200 fF  coupled to two         200 fF
                                                make                                    neighbours
 even: en_e -> DVTC -+- P edge -> 3 threshold buffers: coarse | tap-2 | tap-1 ----> 3 detectors -> up/dn -> odd tap-1
                     +- N edge -> 3 threshold lines:   trim   | tap-2 | tap-1 ---->             -> hold latch -> tap-2, d
 odd:  en_o -> DVTC -> the same, its grants feeding the even tap-1                                 d -> 2:8 demux -> 1.5 GHz words
 WCK 6 GHz differential -- two ladder copies -- clock receiver -> launch pulses en_e, en_o (115 ps); ck3, ck15 from the bench
```

## Results

The lane runs at tt only so far. The threshold lines and detectors were rebuilt for the slow corner:
the tap-1 loop now closes at ss, tt and ff in the tap bench, and the lane at tt runs on the rebuilt
cells. On the codes that the training logic found on the model, it carries
one period of PRBS-7 through the channel with no symbol error, compared at the receiver's 1.5 GHz demux
words. Lane figures are from schematic (transistor) runs, the channel's from the project's own ladder
model, and the sub-eye and budget from the link model (estimates at 1e-12, with the noise and jitter
they state). A short run proves no low error rate: the lane compares 127 symbols (254 bits), with
nominal devices in every block but the named mismatch seed 11, and ngspice's devices are silent in
transient.

| figure | value | limit | run |
|---|---|---|---|
| PRBS-7 symbols compared at the demux words, tt, seed 11, seven neighbours switching | 127 | >= 127 | lane bench at tt, schematic |
| symbol errors, bit errors | 0, 0 | 0 | the same runs |
| codes found by the logic on the model at tt | w1 26, w2 8; H coarse 50 / 48, L coarse 14 / 17 | | the same runs (training in Verilator) |
| latency, symbol centre at the pad to the ck15o edge that outputs it | 6.06 UI | one, printed | the same runs |
| energy, every IP supply over the compared symbols | 0.56 pJ/bit (TX 0.15, RX 0.40) | <= 0.9 (stretch 0.6) | the same runs |
| transmit / receive VDDQ bounce, eight pins, levelled drivers | 4.5 / 12.8 mV p-p | 20 mV target | the same runs |
| supply term at the pad | 5.1 mV | 4 mV budgeted: not met | the same runs |
| tap-1 loop setup / hold margin in the lane (latched grants) | 34.1 / 81.2 ps | > 0 | the same runs |
| smallest detector edge separation | 1.25 ps | | the same runs |
| model against transistors, smallest margin per detector | 44.5 % apart at worst (0.56 ps rms a symbol) | <= 20 %: out of reach after three attempts | the same runs |
| smallest sub-eye at 1e-12, two taps | 4.1 ss, 18.6 tt, 23.9 ff mV | >= 15: not met at ss | model bench, 0.54 to 0.71 mV rms noise and 0.30 ps rms jitter assumed |
| the same with DFE taps 3 and 4 (mode bit, banks and decision copies built; the model takes ideal taps, its inputs hold no tables of them yet) | 30.0 ss, 41.6 tt, 45.3 ff mV | | model bench |
| narrowest eye width at 1e-12 | 0.08 ss, 0.23 tt, 0.27 ff UI | stretch 0.25 | model bench |
| logic bench: cases, failed checks (all cases; on the tt and ff inputs; nominal tt and ff) | 10, 13; 10; 0 | >= 6, 0: not met | `bench/logic.py`, eight pins around the model at tt, ss and ff |
| outputs unknown after reset | 0 | 0 | `bench/reset.py`, Icarus |
| converter gain, smallest local over +-120 mV | 118.8 ss, 92.8 tt, 57.9 ff ps/V | >= 60 (ss locked) | dvtc bench, sign-off run |
| converter gain ratio / symmetry | 1.27 / 1.11 ss, 1.27 / 1.05 tt, 1.38 / 1.00 ff | <= 1.3 (not met at ff), 0.87 to 1.15 | the same |
| converter noise at the pad, .noise / seeded transient | 0.496 / 0.45 ss, 0.40 / 0.35 tt, 0.44 / 0.35 ff mV | <= 0.5 | the same |
| converter aperture, input capacitance | 34.6 ps, 16.4 fF ss; 24.4 ps, 19.4 fF tt; 18.5 ps, 23.8 fF ff | <= 25 ps, <= 20 fF | the same |
| converter shift for a 35 mV supply step | 1.38 ps tt | <= 0.5: not met | dvtc_supply bench, sign-off run |
| tap-1 full swing, monotonic | 14.4 ps ss, 9.4 ps tt, 6.2 ps ff (116, 89, 94 mV through the receiver's transfer) | >= 8 ps at ss, >= 61 mV | tap bench, sign-off run |
| coarse / trim step at the pad, through the receiver's transfer | 5.6 / 5.7 ss, 4.3 / 4.3 tt, 4.4 / 4.6 ff mV | <= 6 | the same |
| coarse / trim reach about the middle code, up / down | 169 / 187, 83 / 95 ss; 136 / 136, 64 / 71 tt; 139 / 141, 69 / 73 ff mV | >= 96, >= 60 | the same |
| largest share of an off bank bit | 0.15 ss, 0.14 tt, 0.14 ff | <= 0.2 | the same |
| an edge after a reset less one from rest, heaviest codes | 1.86 ss, 0.01 tt, 0.00 ff ps | <= 0.5: not met at ss | the same |
| tap-1 loop setup / hold margin, loop deck (corner's pulses, worst launch skew) | 6.2 / 121 ss, 20.7 / 120 tt, 36.1 / 122 ff ps | >= 0, aim 10 at ss | the same |
| detector resolving 0.1 ps at ss, latency | 34.4 ps at four cells' select load, one CK6 period at every corner | <= 35 | pd bench, the same |
| level mismatch ratio | 0.989 ss, 0.976 tt, 0.967 ff | >= 0.90 | tx bench, sign-off run |
| driver's VDDQ current over the four levels, spread | 0.52 ss, 0.17 tt, 0.51 ff mA (4.0 mA at tt without the levelling legs) | | tx bench |
| channel loss at 6 GHz, fit to 18 GHz, pulse error | 7.26 dB, 0.26 dB, 0.13 % | 7.0 to 7.5, 0.5, 5 | `bench/channel.py`, model |

The model bench's budget of the smallest sub-eye at the receiver's sampling phase (mV, model estimates
at 1e-12 of the version before this one's rebuilt lines, whose sub-eye figures above are within 0.1 mV
of them; in brackets with DFE taps 3 and 4, whose banks are not built):

| term | ss | tt | ff |
|---|---|---|---|
| main cursor | 64.4 | 72.9 | 77.7 |
| level errors | -1.9 | -2.8 | -3.1 |
| residual ISI | -42.8 (-16.3) | -37.6 (-14.0) | -35.1 (-12.9) |
| random noise and jitter | -7.1 (-7.6) | -6.7 (-7.2) | -8.8 (-9.4) |
| crosstalk, two neighbours | -5.7 (-5.9) | -4.6 (-4.7) | -3.6 (-3.8) |
| supply term | -2.7 | -2.6 | -3.2 |
| smallest sub-eye (limit 15) | 4.2 (30.1) | 18.6 (41.6) | 23.9 (45.2) |

With the specified two taps the sub-eye meets 15 mV at tt and ff and misses it at ss, where residual
ISI takes most of the main cursor through the converter's 34 ps aperture; DFE taps 3 and 4 are a mode of
the register block whose banks are not built yet (design review C5). The levelling legs took the supply
term at tt from 7.2 to 2.6 mV.

The rebuilt lines and detector close the tap-1 loop at every corner and meet the block rows of the
lines, but the logic bench now misses ten checks on its tt and ff inputs (trims at their end) and the
reset of the heaviest buffer at ss misses 0.5 ps; both wait for calibration of M and the monitor alone
with coarse ranges centred on each line's threshold (signoff/pending).

The sign-off's own run gives the figures of record; the lane's, the blocks' and the model's figures
above are those of the sign-off run of this version. What is not met or not built is listed, with its
reason, in `signoff/pending`. A clean clone's `.ci/run` (empty HOME) of this version took 46.9 minutes
on 8 cores and 254 core-minutes of CPU (`/usr/bin/time -v`) and ended SIGNOFF OPEN, with both planted
faults caught. That is far over the 30-minute and 150 core-minute aims (signoff/pending, ci_budget): the
rebuilt cells have twice the devices of the earlier ones, so the lane at tt took 55 core-minutes, each of
the model bench's seven runs (four points, three under the tap-1 fault) about 17, the tap bench about 9
and the detector bench about 4.5 a corner.

![receiver pad, lane at tt](doc/plots/eye_tt.png)

## Set-up

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, the ASAP7 kit under
`$PDK_ROOT`, Verilator, Icarus Verilog, Yosys, Python 3.11 and the sign-off command `signoff` are on it):

    make lane     # the typical lane: block runs, the model, training in Verilator, PRBS-7 through the transistors
    make test     # the tests, then the sign-off, then the pending list

Each installs the Python packages of requirements.txt first. `make lane` prints a line as each of its
runs starts and ends (about 15 minutes on one core at tt, most of it the lane's transient). `make test`
is what CI runs. The project needs the
sign-off command `signoff`, which judges every row of the specification from the benches' printed
figures. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list, `signoff/pending`, which CI prints.

Longer runs outside CI are make targets whose results are recorded in the docs: `make model-inputs`
(the model's inputs at each corner for the logic bench), `make trim` (the seeded trim bench at
CORNER), `make wire2x` (every block bench, the model and the lane with every wire load doubled) and
`make crossed` (each block bench at the crossings of the corners' ranges).

## Layout

| path | contents |
|---|---|
| `spice/` | one block a file; `tx.sp` and `rx.sp` are the levels above |
| `rtl/` | the training and data logic of a pin and of the byte, SystemVerilog, one module a file |
| `bench/` | the benches: `lane.py` (also the model bench), `logic.py` (cocotb and Verilator around the model), `reset.py` (Icarus), `tx.py`, `dvtc.py`, `dvtc_supply.py`, `tap.py`, `pd.py`, `rxclock.py`, `channel.py`; the channel netlists (generated) |
| `initap/` | ngspice runner, PRBS and level map, channel generator, code conventions, measurements, sizing tables |
| `initap/model/` | the link model: its inputs, the statistical eye, the code-domain pin and the byte's analog side for the logic bench |
| `tables/` | gm/ID, delay and starved-inverter tables (generated by `python3 -m initap.sizing`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the reference manual: a page for each block, the lane, the model and the logic, the design review record with every finding's test and status, and the design failures |
| `tests/` | pytest cases with known answers; `tests/cases/` the model's inputs at tt, ss and ff (generated by `make model-inputs`); `tests/cocotb/` the logic bench's top; `tests/faults/` the planted slips |

Designers size from `tables/*.csv`; the delays there include junction areas and the estimated wire
load, so an FO4 there is slower than a bare-device figure.
