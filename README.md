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

The lane runs at tt only so far. The threshold lines and detectors are built for the slow corner, and
every tap-1 cap of a line or buffer empties to ground each cycle while its threshold node is reset.
Every threshold code is split between a line and its buffer as the taps are, so that no code moves the
time at which a detector decides at its own threshold, and the tap-1 loop closes at ss, tt and ff on the
codes that training can set (every tap at its full code, the trim and coarse at their ends, taps 3 and 4
on and off; the loop bench). DFE taps 3 and 4 are built in transistors (banks on every line and buffer,
copies of the decisions 3 and 4 UI back) and run off in the lane, each line's coarse range is centred on
its own threshold, and offset calibration trims M and the monitor alone. Lane figures are from schematic
(transistor) runs, the channel's from the project's own ladder model, and the sub-eye and budget from
the link model (estimates at 1e-12, with the noise and jitter they state). A short run proves no low
error rate: the lane compares 127 symbols (254 bits), with nominal devices in every block but the named
mismatch seed 11, and ngspice's devices are silent in transient.

The block figures below are those of the sign-off run of commit 06d2267 (a clean clone's `.ci/run`,
CI record below), whose cells this version keeps; the lane's are from the sign-off run of commit 905c0be (the
static demux flop; CI record below), whose logic is one training engine for the byte. The lane at tt carries 127 symbols with no error on the codes that the engine finds
on the model, the tap-1 loop closes at every corner on the codes that training can set, every line
resets within 0.5 ps at every corner, and the model's agreement with the lane at tt is 16.7 % on the
lane's seed 11 (11.6 % on the dynamic demux flop in the sign-off run of commit fb7d7c6; 36.6 % on the
per-pin logic's codes, which differed by one code in w2, L even and M odd) and 46.6 % on seed 1 (lo: model 2.89 ps, lane 1.97 ps; lane bench at tt with its seed set to 1, outside
the sign-off, schematic, 127 symbols with no error), so at tt the 20 % row holds on seed 11 and fails on
seed 1; the figure compares one-sided margins and is to change (design review C6).

| figure | value | limit | run |
|---|---|---|---|
| PRBS-7 symbols compared at the demux words, tt, seed 11, seven neighbours switching | 127 | >= 127 | lane bench at tt, schematic |
| symbol errors, bit errors | 0, 0 | 0 | the same run |
| codes found by the logic on the model at tt | w1 26, w2 8; trim / coarse H 16 / 34 and 16 / 36, M 20 / 33 and 9 / 33, L 16 / 19 and 16 / 38 (even and odd) | | the same run (training in Verilator) |
| latency, symbol centre at the pad to the ck15o edge that outputs it | 5.87 UI | one, printed | the same run |
| energy, every IP supply over the compared symbols | 0.559 pJ/bit (TX 0.154, RX 0.405) | <= 0.9 (stretch 0.6) | the same run |
| transmit / receive VDDQ bounce, eight pins, levelled drivers | 4.5 / 12.8 mV p-p | 20 mV target | the same run |
| supply term at the pad | 5.1 mV | 4 mV budgeted: not met | the same run |
| tap-1 loop setup / hold margin in the lane (latched grants) | 37.2 / 76.5 ps | > 0 | the same run |
| smallest detector edge separation | 1.90 ps (he) | | the same run |
| model against transistors, smallest margin per detector | 16.7 % apart at worst (30.9 % without each line's terms) | <= 20 % at every corner: met at tt on seed 11, failing at tt on seed 1 (46.6 %, lane bench at tt with seed 1); no lane at ss and ff (pending) | the same run |
| smallest sub-eye at 1e-12, two taps | 3.7 ss, 18.6 tt, 24.1 ff mV | >= 15: not met at ss | model bench, 0.51 to 0.68 mV rms noise and 0.30 ps rms jitter assumed |
| the same with DFE taps 3 and 4 (the model takes ideal taps; its inputs hold no tables of them yet) | 29.7 ss, 41.6 tt, 45.5 ff mV | | model bench |
| narrowest eye width at 1e-12 | 0.07 ss, 0.23 tt, 0.27 ff UI | stretch 0.25 | model bench |
| logic bench: cases, failed checks (all; tt and ff inputs; nominal tt and ff; nominal tt) | 10, 5; 0; 0; 0 | 0: not met for all (nominal_ss) | `bench/logic.py`, eight pins around the model at each corner's inputs |
| outputs unknown after reset | 0 | 0 | `bench/reset.py`, Icarus |
| layout flow, routed: setup / hold slack (worst of slow and fast), route violations | byte (commit ec3f318, 41,634 cells, 5,759 registers): 0.0131 / 0.0171 ns, 0; 106.4 minutes and 279.2 CPU minutes | >= 0, >= 0, 0: met outside the sign-off, pending (too long for CI) | `make flow` (`bench/flow.py`), the kit's stock OpenROAD flow on ASAP7 (doc: Training and data logic, Layout flow) |
| converter gain, smallest local over +-120 mV | 124.1 ss, 97.0 tt, 60.7 ff ps/V | >= 60 (ss locked) | dvtc bench |
| converter gain ratio | 1.27 ss, 1.23 tt, 1.35 ff | <= 1.3: not met at ff | the same |
| converter noise at the pad, .noise | 0.48 ss, 0.39 tt, 0.42 ff mV | <= 0.5 | the same |
| converter aperture, input capacitance, energy | 35.8 ps, 16.4 fF, 159 fJ ss; 25.2 ps, 19.4 fF, 166 fJ tt; 19.0 ps, 23.8 fF, 184 fJ ff | <= 25 ps, <= 20 fF | the same |
| converter shift for a 35 mV supply step | 1.50 ps tt | <= 0.5: not met | dvtc_supply bench |
| tap-1 full swing, monotonic | 15.4 ps ss, 9.7 ps tt, 6.4 ps ff (117, 85, 89 mV through the receiver's transfer) | >= 8 ps at ss, >= 61 mV | tap bench (ps), transfer bench (mV) |
| tap-3 and tap-4 full swing at code 7, through the receiver's transfer | 25.9 ss, 20.5 tt, 23.0 ff mV | >= 15.5 | transfer bench |
| coarse / trim step at the pad, through the receiver's transfer | 5.82 / 5.62 ss, 4.31 / 4.17 tt, 4.43 / 4.39 ff mV | <= 6 | the same |
| coarse / trim reach about the middle code, up / down | 172 / 194, 84 / 91 ss; 135 / 136, 63 / 67 tt; 138 / 142, 68 / 68 ff mV | >= 96, >= 60 | the same |
| largest share of an off bank bit | 0.15 ss, 0.15 tt, 0.16 ff | <= 0.2 | the same |
| an edge after a reset less one from rest, every role's line and buffer at the heaviest and the fastest codes | 0.44 ss, 0.030 tt, 0.017 ff ps | <= 0.5 | tap bench |
| residual threshold offset after trim, worst of three thresholds, seeds 21 and 22 | 6.81 ss, 5.19 tt, 3.98 ff mV | <= 8 | trim bench |
| tap-1 loop setup / hold margin, loop bench (every tap at its full code, trim and coarse at their ends, taps 3 and 4 on and off, the decider 0.1 ps from its balance) | 19.6 / 146.9 ss, 38.8 / 134.8 tt, 49.2 / 129.0 ff ps | >= 0, aim 10 at ss | loop bench |
| taps 3 and 4 select deck at the heaviest codes: select setup / hold, capture setup / hold | ss: no figure (cycle 6's measures find nothing; on the cells before, a tap-3 copy taken 6.4 ps before its decision settled); 55.0 / 25.4, 10.7 / 49.9 tt; 79.6 / 26.9, 27.0 / 58.0 ff ps | >= 0: not met at ss | select deck |
| detector resolving 0.1 ps with its lines at the heaviest codes, latency (periods to the middle of d's stable window) | 34.5 ss, 24.7 tt, 19.0 ff ps; one CK6 period at every corner | <= 35 at ss, one | pd bench |
| level mismatch ratio | 0.989 ss, 0.976 tt, 0.967 ff | >= 0.90 | tx bench |
| channel loss at 6 GHz | 7.26 dB | 7.0 to 7.5 | `bench/channel.py`, model |

The model bench's budget of the smallest sub-eye at the receiver's sampling phase (mV, model estimates
at 1e-12, the same run; in brackets with DFE taps 3 and 4 as ideal taps):

| term | ss | tt | ff |
|---|---|---|---|
| main cursor | 64.2 | 72.8 | 77.7 |
| level errors | -1.9 | -2.8 | -3.1 |
| residual ISI | -43.2 (-16.6) | -37.8 (-14.2) | -35.2 (-13.0) |
| random noise and jitter | -6.8 (-7.3) | -6.4 (-6.8) | -8.3 (-8.9) |
| crosstalk, two neighbours | -5.9 (-6.0) | -4.7 (-4.9) | -3.8 (-3.9) |
| supply term | -2.7 | -2.6 | -3.2 |
| smallest sub-eye (limit 15) | 3.7 (29.7) | 18.6 (41.6) | 24.1 (45.5) |

With the specified two taps the sub-eye meets 15 mV at tt and ff and misses it at ss, where residual
ISI takes most of the main cursor through the converter's 36 ps aperture; taps 3 and 4 are built in
transistors and reach at least 20 mV at the pad at every corner, but the logic does not train them yet
and the model's inputs hold no tables of them (signoff/pending, taps34).

What is not met or not built is listed, with its reason, in `signoff/pending`. The clean clone's
`.ci/run` (empty HOME) of commit 905c0be, the static demux flop, took 56.1 minutes on 8 cores and 332.8
core-minutes of CPU (`/usr/bin/time -v`: user 19869 s, system 100 s) and ended SIGNOFF OPEN, 37 of 55
spec items passed, with both planted faults caught (spec 52.7 minutes of wall, faults 2.4). That is
within the 75 minutes of wall and over the ceiling of 300 core-minutes and the 30-minute and 150
core-minute aims (signoff/pending, ci_budget; commit fb7d7c6: 39.2 minutes and 229.8; commit 743dccc:
43.9 and 258.2; commit 06d2267: 53.1 and 322.6). Benches that the change does not touch cost about 1.3
to 1.5 times their figures of commit fb7d7c6 in this run (tx, dvtc, model), and the tx bench at tt run
alone afterwards on the idle machine took 2.01 core-minutes against 3.13 in this run and 2.3 in that of
fb7d7c6: most of the rise is the run's load, not measured apart from the static flop's share. The
byte's flow (`make flow`) is not in these figures: 106.4 minutes and 279.2 CPU minutes of its own.
Core-minutes by bench, as each prints them (`cpu_minutes`, commit 905c0be):

| bench | ss | tt | ff | other |
|---|---|---|---|---|
| lane | | 57.8 | | |
| model | 17.1 | 18.3 | 18.9 | 18.1 (tt, wire loads doubled) |
| loop | 14.1 | 14.6 | 13.4 | |
| transfer | 10.8 | 11.8 | 12.2 | |
| tap | 6.3 | 7.1 | 6.6 | |
| trim | 9.0 | 9.7 | 8.6 | |
| dvtc | 4.8 | 5.2 | 5.1 | 4.7 (ss, wire loads doubled) |
| tx | 2.9 | 3.1 | 3.1 | |
| pd | 3.0 | 3.4 | 2.9 | |
| select (deck, prints none; about 5 a corner in its own runs) | | | | |
| dvtc_supply, channel, logic | | 2.1, 1.9, 4.1 | | |

The lane's transient at tt is the critical path, and the machine's load inflates every bench's CPU (the
trim bench's decks varied by up to 35 % with the load in the helper's runs).

![receiver pad, lane at tt](doc/plots/eye_tt.png)

## Set-up

Two commands do all the set-up on a fresh machine of this kind (ngspice 45, the ASAP7 kit under
`$PDK_ROOT`, Verilator, Icarus Verilog, Yosys, Python 3.11 and the sign-off command `signoff` are on it):

    make lane     # the typical lane: block runs, the model, training in Verilator, PRBS-7 through the transistors
    make test     # the tests, then the sign-off, then the pending list
    make flow     # outside CI: the byte's logic through the stock OpenROAD flow (about 106 minutes, 280 CPU minutes)

Each installs the Python packages of requirements.txt first. `make lane` prints a line as each of its
runs starts and ends (about 45 minutes at tt, most of it the lane's transient on one core). `make test`
is what CI runs. The project needs the
sign-off command `signoff`, which judges every row of the specification from the benches' printed
figures. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list, `signoff/pending`, which CI prints.

Longer runs outside CI are make targets whose results are recorded in the docs: `make model-inputs`
(the model's inputs at each corner for the logic bench), `make wire2x` (every block bench, the model
and the lane with every wire load doubled) and `make crossed` (each block bench and the clock bench at
the crossings of the corners' ranges; doc: Corners and wire load). `make trim` runs the seeded trim bench alone at CORNER; the sign-off runs it at every
corner.

## Layout

| path | contents |
|---|---|
| `spice/` | one block a file; `tx.sp` and `rx.sp` are the levels above |
| `rtl/` | the byte's logic: one training engine, eight pins' codes, PRBS, checkers and serial stages, and the register block; SystemVerilog, one module a file |
| `bench/` | the benches: `lane.py` (also the model bench), `logic.py` (cocotb and Verilator around the model), `reset.py` (Icarus), `flow.py` with `flow.mk`, `flow.sdc` and its Tcl (the stock OpenROAD flow and its routed timing), `tx.py`, `dvtc.py`, `dvtc_supply.py`, `tap.py` (the tap bench, and with `--parts loop` the loop bench), `trim.py`, `pd.py`, `rxclock.py`, `channel.py`; the channel netlists (generated) |
| `initap/` | ngspice runner, PRBS and level map, channel generator, code conventions, measurements, sizing tables |
| `initap/model/` | the link model: its inputs, the statistical eye, the code-domain pin and the byte's analog side for the logic bench |
| `tables/` | gm/ID, delay and starved-inverter tables (generated by `python3 -m initap.sizing`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the reference manual: a page for each block, the lane, the model and the logic, the design review record with every finding's test and status, and the design failures |
| `tests/` | pytest cases with known answers; `tests/cases/` the model's inputs at tt, ss and ff (generated by `make model-inputs`); `tests/cocotb/` the logic bench's top; `tests/faults/` the planted slips |

Designers size from `tables/*.csv`; the delays there include junction areas and the estimated wire
load, so an FO4 there is slower than a bare-device figure.
