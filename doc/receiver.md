# Receiver

The receiver converts the pad voltage into a time difference and decides on edges. Each phase (even on
the rising edge of CK6, odd on its falling edge) has one converter (rx_dvtc), three threshold lines
(rx_tline, the N path) with their matched buffers (rx_tbuf, the P path), and three phase detectors
(rx_pd) for the H, M and L thresholds. Each detector's retimed decision enters a demux stream of nine
rx_dmx flops that brings it to four 1.5 GHz word bits. One rx_dcopy a phase copies the decisions 3 and
4 UI back for the selects of DFE taps 3 and 4. The monitor line of each phase is added with the
training logic. spice/rx.sp holds the level.

## Ports of the receiver

| port | function |
|---|---|
| pad | the receive pad; rx_term terminates it and makes vref |
| wckp, wckn | the forwarded 6 GHz clock |
| ck3, ck15 | the bench's 3 and 1.5 GHz demux clocks |
| tX_0 .. tX_4 | trim of line X (X = he, me, le, ho, mo, lo), 5 bits, middle 16, a higher code lengthens the line and lowers the threshold |
| cX_0 .. cX_5 | coarse threshold of buffer X, 6 bits, middle 32, a higher code lengthens the buffer and raises the threshold |
| w2_0 .. w2_4, w1_0 .. w1_4 | tap-2 and tap-1 weights, 5 bits, 0 gives no tap, shared by the twelve cells |
| w0X .. w3X | demux word bits of stream X; in time order a word is w3, w1, w2, w0 (w0 the newest) |
| vdd, vddq, vss | core supply, pad-side supply, ground |
| w3_0 .. w3_2, w4_0 .. w4_2 | tap-3 and tap-4 weights, 3 bits, 0 gives no tap, shared by the twelve cells (after the supplies: added last) |
| taps34 | mode bit of taps 3 and 4: low holds every tap-3 and tap-4 select low (the specification's two-tap receiver) |

Code buses are binary, least significant bit first.

## Blocks

| block | ports | function |
|---|---|---|
| rx_term | pad vref vddq vss | 100 ohm to vddq and 100 ohm to vss at the pad; vref from a 1:1 divider, decoupled 1:3 to vddq and vss so that it follows a quarter of the vddq bounce, as the pad does |
| rx_dvtc | vin vref en outp outn vdd vss | en rising launches a rising edge on outp and outn; en falling resets both low. dT = T(outp) - T(outn) falls as vin rises (Converter and termination) |
| rx_tline | in out t_0..t_4 w2_0..w2_4 w1_0..w1_4 s2h s2m s2l s1h s1m s1l w3_0..w3_2 w4_0..w4_2 s3h s3m s3l s4h s4m s4l vdd vss | N path: trim; tap-2, tap-3 and tap-4 on the tap-2 node; tap-1 on the output node, which is the detector's input; rising in gives rising out (Threshold lines and buffers) |
| rx_tbuf | in out c_0..c_5 w2_0..w2_4 w1_0..w1_4 s2h s2m s2l s1h s1m s1l w3_0..w3_2 w4_0..w4_2 s3h s3m s3l s4h s4m s4l vdd vss | P path: the coarse threshold and the other halves of the tap pairs |
| rx_pd | a b up dn q qb d vdd vss | a from rx_tbuf (P), b from rx_tline (N); arbiter, select latch, tap-2 select drivers, retimed output (Phase detector and retiming) |
| rx_dcopy | ck mode d_h d_m d_l t_h t_m t_l c_h c_m c_l s3h s3m s3l p3h p3m p3l s4h s4m s4l p4h p4m p4l vdd vss | on the other phase's launch through its delay line (the decision's own timing over the corners), copies the other phase's hold latches (n-3) and the other phase's tap-3 copies (n-4); line selects s, buffer selects p, all low with mode low (Phase detector and retiming) |
| rx_ckrx | wckp wckn ck ckb vdd vss | forwarded-clock receiver to CMOS rails |
| rx_ckbuf | ck ckb ck3 ck15 en_e en_o ck3o ck3ob ck15o ck15ob vdd vss | launch pulses and demux clocks |
| rx_dmx | d ck q vdd vss | positive-edge flip-flop of the demux tree |

The six detectors are the first instances of rx.sp, so that a deck which instantiates the six
detectors first draws the same mismatch for them as a deck which instantiates the receiver first (the
lane bench's flip run).

## Thresholds and taps

With the trim and coarse at their middles, line and buffer are the same chain and the threshold sits
where the converter's edges cross (M). The coarse on the buffer places H (a longer P path) and L (a
shorter one), so no N line's timing depends on a threshold code; the trim on the line cancels each
threshold's offset. A tap select connects its load when high: for each tap of each threshold the line's
select takes the complement of the previous decision (dn of the other phase's detector for tap 1, qb of
the own phase's for tap 2) and the buffer's select the decision (up, q), so that a previous symbol
above the threshold shortens the N path against the P path and raises every threshold of the next
symbol, while the mean delay of line and buffer does not move with the decisions.

## Decisions and retiming

The grants drive the other phase's tap-1 selects directly: up is high when the P edge won, dn when the
N edge won. They are the two outputs of a set-reset latch that the arbiter's filter sets, so each grant
rises one gate after the decision and holds it until the next opposite decision of the same detector, a
CK6 period later; the other phase's edges pass their tap-1 nodes about one UI after the decision, well
inside that hold. The arbiter itself resets when its inputs fall with the launch pulse. The same latch
holds the decision (q, qb) for the own phase's tap-2 selects, and the retimed output d follows it: its
strobe is the latch's own set, so d changes at most once a cycle, one CK6 period after the launch whose
decision it carries, at every corner, with no clock.

## Timing of one even cycle (tt)

From the lane bench's timing run at tt (runs/lane/tt/timing, schematic, seed 11) and the detector's
bench (runs/pd/tt):

| event | time after en_e rises |
|---|---|
| en_e rises; the converter launches | 0 |
| edges reach the detectors | about 150 ps (converter 61 ps, line 82 ps and the detector's load) |
| the other phase's edges enter their tap-1 stages | about 83.3 + 130 ps |
| grant (up or dn) | about 175 ps |
| en_e falls; converter and lines reset | about 115 ps after it rose |
| d changes | about 175 to 200 ps |
| ck3o samples d (lane) | about 275 ps |

The tap-1 loop must close within one UI: the decision of a symbol must settle the other phase's tap-1
selects before that phase's edges reach their tap-1 nodes, and hold them until those edges have left.
