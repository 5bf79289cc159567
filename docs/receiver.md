# Receiver

The receiver converts the pad voltage into a time difference and decides on edges. Each phase (even on
the rising edge of CK6, odd on its falling edge) has one converter (rx_dvtc), three threshold lines
(rx_tline, the N path) with their matched buffers (rx_tbuf, the P path), and three phase detectors
(rx_pd) for the H, M and L thresholds. The monitor line of each phase is added with the training logic.

## Block ports

| block | ports | function |
|---|---|---|
| rx_term | pad vref vddq vss | 100 ohm to vddq and 100 ohm to vss at the pad; vref from a 1:1 divider, decoupled 1:3 to vddq and vss so that it follows a quarter of the vddq bounce, as the pad does |
| rx_dvtc | vin vref en outp outn vdd vss | en rising launches a rising edge on outp and outn; en falling resets both low. dT = T(outp) - T(outn) falls as vin rises |
| rx_tline | in out c_0..c_4 t_0..t_4 w2_0..w2_4 w1_0..w1_4 s2h s2m s2l s1h s1m s1l vdd vss | N path: input stage, coarse threshold (c), tap-2 (w2, s2x), trim (t), tap-1 (w1, s1x) as the last stage, output stage; rising in gives rising out |
| rx_tbuf | in out w2_0..w2_4 w1_0..w1_4 s2h s2m s2l s1h s1m s1l vdd vss | P path: the same stages with fixed mid-code coarse and trim loads and the other halves of the tap pairs |
| rx_pd | a b rck up dn q qb d vdd vss | a from rx_tbuf (P), b from rx_tline (N); arbiter, select drivers, hold latch, retiming flop |
| rx_ckrx | wckp wckn ck ckb vdd vss | forwarded-clock receiver to CMOS rails |
| rx_ckbuf | ck ckb ck3 ck15 en_e en_o ck3o ck3ob ck15o ck15ob vdd vss | launch pulses and demux clocks |
| rx_dmx | d ck q vdd vss | positive-edge flip-flop of the demux tree |

Code buses are binary, least significant bit first. The coarse and trim codes are offset binary: code 16
places the line's load equal to the fixed load of the buffer, so the threshold sits where the
converter's outputs cross (M). A lower coarse code shortens the line and raises the threshold (H); a
higher one lengthens it and lowers the threshold (L). A tap weight code of 0 gives no tap.

A tap select connects its load when high. For each tap of each threshold, the line's select is driven
with the complement of the previous decision (dn) and the buffer's select with the decision (up), so
that a previous symbol above the threshold shortens the N path against the P path and raises every
threshold of the next symbol. The mean delay of a line and its buffer does not move with the decisions.

## Decisions

The arbiter is a cross-coupled NAND pair with a metastability filter. Its grants drive the tap-1
selects of the other phase directly: up is high when the P edge (a) won, dn when the N edge (b) won,
and both are low while the arbiter is idle. Behind the arbiter a set-reset latch, enabled only while
both a and b are high, holds the decision (q, qb) until the next decision of its own phase; it drives
the tap-2 selects of the next symbol of the same phase and the retiming flop. The flop takes q on the
rising edge of rck, the launch pulse of its own phase, so that d carries the decision of the previous
cycle for a whole CK6 period.

The arbiter resets itself when its inputs fall, which they do when the launch pulse ends. The launch
pulse (en_e, en_o) is therefore stretched past half a period, to about 115 ps at tt, so that a grant
holds until the other phase's edge has left its tap-1 stage. A grant that the falling inputs may leave
behind comes after that window and never reaches the hold latch, whose enable falls with the first
input.

## Timing of one even cycle (tt)

| event | time after CK6 rises at the receiver |
|---|---|
| en_e rises; the converter launches | 0 |
| edges reach the phase detectors (D) | about 130 ps (converter 55 ps, line 64 ps) |
| arbiter grants, up or dn valid | D + 15 to 40 ps |
| odd edges enter their tap-1 stages | 83.3 + D - tap-1 stage |
| en_e falls; lines reset | about 115 ps |
| grants released | about 115 + D |
| hold latch q settles | about 180 ps, after the next launch (a one-line test deck at tt, nominal devices, not kept) |
| rck_e (next en_e) retimes q into d | 166.7 ps, about 13 ps before q settles in that deck: d carries the decision of two cycles back |

The tap-1 loop must close within one UI: arbiter + select driver + tap-1 stage + setup <= 73 ps at ss.
