# Circuit conventions

Every block is one hand-written SPICE subcircuit in `spice/NAME.sp`, named as the file. Leaf blocks
instantiate no other block; the levels above (`tx.sp`, `rx.sp`, `slice.sp`) instantiate leaf blocks
and are included by the decks, never listed as cells.

## Devices

Devices are ASAP7 BSIM-CMG FinFETs from `models/ngspice/7nm_{TT,SS,FF}.pm`, instance names starting
with `N` (`Nmn1 d g s b nmos_rvt l=20n nfin=2 ...`). Gate length is always 20 nm. Each device carries
junction areas for the fins it has, one fin's source or drain taken as 27 nm by 54 nm:

    asej={K*1.458e-15} adej={K*1.458e-15} psej={K*1.08e-7} pdej={K*1.08e-7}

with K the fin count (`nfin`). Each device also carries its threshold mismatch,

    delvtrand={mism*agauss(0,sigvt,1)}

which ngspice draws once per device instance from the deck's `.option seed`. ngspice keeps the first
`.option seed` it reads, so a deck that names its own seed writes that line before it includes the
corner header (whose own line is `.option seed=1`). Every deck sets
`.param mism=1` (mismatch at the deck's seed) or `.param mism=0` (nominal). The draws follow the order
of the flattened netlist, so a deck that must see the same instance as another puts that instance first
and unchanged.

## Passives and wires

The kit has no resistor or capacitor devices, so resistors and capacitors are ideal and scaled by the
corner: `R... {300*rspread}`, `C... {10f*cspread}`. Pads carry `{cpad}`. Every local net of a block
carries `{cwire}` to `vss` (`Cw_NET NET vss {cwire}`), so that the layout stage can double every wire
load by one parameter.

## Supplies and ports

A bench deck that ties its own vss to ground with a 0 V source (`Vss vss 0 0`) has that source
removed and vss made the ground node by the runner (`initap/spice.py`, ground_vss), because ngspice's
convergence test on that source's branch current tripled the Newton iterations of whole blocks.

Supplies are ports and come last: `vdd` (core), `vddq` (pad side) where used, then `vss`. Both supplies
sit at the corner's `vdd`. Code buses are separate ports with the bit index after an underscore, least
significant bit first (`w1_0 ... w1_4`). A select or code that connects a load when it is high is named
plainly; its complement ends in `b`.

## Level map and sign convention

Level k = 2 MSB + LSB, k = 0 being the lowest pad level; from Gray g1 g0, MSB = g1 and
LSB = g1 xor g0. In the receiver, dT = T(P) - T(N) of the converter falls as the pad rises. A phase
detector's decision q is 1 when the P edge wins, that is when the pad is above its threshold. A higher
previous level raises every threshold by shortening the N path (threshold line) against the P path
(threshold buffer).
