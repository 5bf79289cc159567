# Training and data logic

The byte's logic carries each pin's mission data and trains its receiver. initap_byte holds eight
pins (initap_pin), one training engine (initap_engine) and a register block. A pin keeps only what is
its own: its codes (trims, coarse codes, taps and the monitor's level codes), its transmit and
reference PRBS generators, its checker and its serial stages (16:8 transmit, 8:16 receive, word
rotation). The engine keeps every pin's training state and holds one of each training unit, offset
calibration, word alignment, level walk, LMS and the check count, each serving one pin at a time.
All of it is synthesisable SystemVerilog in `rtl/`, one module a file.

| module | function |
|---|---|
| initap_byte | eight initap_pin, the engine, the register block, one reset synchroniser a clock |
| initap_pin | one pin: its codes, PRBS generators, checker, serial stages and transmit selection |
| initap_engine | the byte's training engine: the sequencer, the units, their pin selects and their writes to the pins |
| initap_sequencer | every pin's training state, flags and time-out state; which pin each unit serves, one time-out a state |
| initap_offset_cal | the four trims of the served pin's M and monitor lines |
| initap_word_align | marker frames for the served pin and the rotation and latency found from them |
| initap_level_walk | the eight level walks of the served pin (each phase's monitor, H, M and L), PLACE and REFINE's placement |
| initap_lms | sign-sign LMS on the served pin's w1, w2 and both monitors' level codes, the taps averaged at the end |
| initap_monitor | the monitor decisions of a unit's pin, deserialised and (for the walk and LMS) rotated |
| initap_tx_serial | 16:8, word to two half-words at clk_half |
| initap_rx_deserial | 8:16, the last two half-words of a pin's decisions for the word edge |
| initap_aligner | the word as it came and the one before it, rotated by word_offset symbols |
| initap_prbs_gen | PRBS-7, -15 or -31, 32 bits a word; one transmits, one is the reference |
| initap_checker | bit errors of the received words against the reference |
| initap_regs | the register block of the byte |
| initap_reset_sync | asynchronous assertion, synchronous release |

## One training engine

### Units and turns

Each training state has its unit in the engine: OFFSET the offset calibration, ALIGN the word
alignment, SCAN, PLACE and REFINE the level walk, LMS the LMS and CHECK the check count (inside the
sequencer). A unit serves one pin at a time. A pin that enters a state waits there until that state's
unit is free; a free unit takes, the word after, the lowest-numbered pin waiting for it, and the
level walk takes a pin to REFINE before one to SCAN. While it waits, the pin's transmitter does what
the state says (high impedance in OFFSET, level 0 without markers in ALIGN, PRBS from SCAN to CHECK),
its codes stay as they are and its checker runs as the state allows; the unit reads and writes the
pin only while it serves it. PLACE takes the level walk two words right after SCAN, on the same
pin. The level walk keeps the H, M and L level codes that SCAN finds until REFINE walks again from
them, in two slots; it takes a pin to SCAN only with a slot free, and a slot frees when its pin
leaves REFINE (or training ends or restarts). With two slots the walk always has the next pin
scanned before the LMS is free for it.

The units overlap as a pipeline: while the LMS trains one pin, the level walk refines the pin before
it and scans the pin after it, and the calibration and alignment of later pins are long done. A
pin's own service, its states' words summed, is 3,330 to 4,230 words on the nominal, offsets and
h_offset_ff cases (3,730 on average), about as long as the per-pin logic took; the LMS, 1,830 to
1,890 words a pin, is the engine's longest unit, so the pins of a byte end about 1,900 words
apart and the byte trains in about 8 LMS services and the first pin's calibration, alignment and
scan (logic bench: 13,100 to 17,300 words, against 3,700 to 3,950 for eight pins each with its own
units).

### Time-outs

Each state's time-out counts the words its unit serves the pin, not the words the pin waits, so
serving the pins in turn needs no scaling of them: a unit still ends a stuck state after the same
words of work. A pin's training is bounded by the sum of its states' time-outs, 6532 words, and the
byte's by eight pins served in turn, 8 x 6532 = 52,256 words and the units' hand-overs (a word or two
a state). REFINE's time-out is 1536 words of service, twice the per-pin logic's 768: in one build of
the engine a nominal_ss pin's REFINE was still walking at 768 words (its odd L line had left SCAN six
codes below its tap-on level-0 point and climbs at about 110 words a step when few symbols are usable).

### Counting and deciding

Each unit counts the served pin's words from registers: the pin's aligned H, M and L words and its
reference word go through a one-hot select into the unit's own registers a word after the pin's
aligner, and each unit deserialises and rotates the served pin's monitor itself (initap_monitor), so
a pin carries no monitor stage. A count adds one word's matching symbols to registered sums; a
decision is taken the word after from the registered sums, never from the sum still being formed.
The level walk counts each walk's matching symbols of a word into a register and adds them to its
sums the word after, and its settle count is a word longer (SETTLE_WORDS + 1), so that it counts
the same words as before. The level walk counts its eight walks in parallel and decides them one at
a time: a full walk is
taken into a selection register, its counts are compared and its next codes formed a word later, and
the decision is written the word after that. Every write from a unit to a pin's codes is registered
in the engine and lands a word after the unit decides; the unit's settle timer starts when it
decides, so every count still starts SETTLE_WORDS words after the codes reach the pin's ports, as in
the per-pin logic, and each walk step and LMS update is one word longer.

### Timing structure

Every arithmetic path starts and ends at a register: the per-word counts of registered words, the
decisions of registered counts (the level walk's compare and its code steps in separate words), the
registered writes, and each state's time-out, whose compare against its limit is registered a word
ahead (a 12-bit count of service words). Each unit's pin is held as a one-hot select, with a kept
copy for the engine's pin multiplexers, and the sequencer keeps the served pin's state, so no pin
index is decoded in a data path. The LMS forms the symbols at its target level (a one-hot target)
before its input registers. The checker's 32-bit count adds a word's errors (at most 32) to its low
byte; its upper 24 bits step to a value kept one ahead, which itself steps a byte a word and is ready
long before the next carry (8 words at least). The receive path takes the two half-words on the word
edge into the aligner directly, the half-period path the deserialiser's word register had before.

### Reset

rst_n asserts every flop at once. One two-flop synchroniser a clock in initap_byte releases it; each
pin, the engine and the register block take a second stage of their own (word and half-word clock),
which synthesis keeps apart (`keep`), so the release fans out through a registered tree, the two
synchronisers and 19 second-stage flops, rather than one chain of buffers.

### Registers and cells

Counted with `yosys -p "read_slang rtl/*.sv --top initap_byte; synth -top initap_byte; stat"`
(Yosys 0.69, generic cells, no liberty; the flow's synthesis of the per-pin logic gave 102,454 cells
and 11,168 registers):

| | cells | registers |
|---|---|---|
| per-pin logic (eight initap_pin with their own units) | 93,179 | 10,479 |
| one engine: the byte | 38,919 | 5,759 |
| a pin (initap_pin) | 2,327 | 494 |
| the engine (initap_engine) | 16,340 | 1,751 |
| the register block | 4,335 | 51 |

(This version's counts, /tmp/s28/yc_*.log; before the level walk's per-word count registers, the
half-code levels and the monitor's longer mean the byte had 38,303 cells and 5,642 registers and the
engine 16,015 and 1,634.)

A pin's 494 registers are its codes (126: four trims, eight coarse codes, two taps, eight level
codes), its two PRBS generators (64) and their control (10), its checker (71), its transmit stages
(67), its receive stages (144: two half-words, the word as it came and the aligned word, of H, M and
L), word_offset and word_latency (9) and its reset stages. Eight pins alone are 3,952 registers, so
the aim of 2,500 for the byte is not reached with these per-pin parts; of the engine's 1,751, the
level walk holds 627 (eight walks' counts, their per-word counts and state, two slots of line levels in half codes, its
decision stages), the registered writes 273, the sequencer 238, the LMS 221, the three monitor paths
153, the units' input registers about 130, the offset calibration 74 and the word alignment 51.

A pre-placement estimate of the byte at ASAP7's slow corner, outside the project's flow (Yosys and
ABC on the RVT SS libraries, OpenROAD global placement at 40 % utilisation, estimated wires,
repair_design only, ideal clocks of 1333.333 and 666.667 ps, no derate; /tmp/engine-sta), gives a
worst setup slack of -35 ps and a total of -0.42 ns over 22 endpoints, all in the level walk's
per-word counts and the fanout of its one-hot select. The first placed estimate of the engine gave
-411 ps and -251 ns (a pin-index decode and 8:1 multiplexers in front of every write to a pin, the
word aligner's reads of pin registers, the LMS's target decode), and before it the per-pin reset
stages had been merged by synthesis into one flop of 4,102 loads. That estimate predates the
half-code levels, whose choice (a 9-bit add and compare from the decision stage's registers into the
slot registers, beside the code write) has not been estimated. The flow's own figures are the flow
bench's.

## Clocks, reset and data layout

clk_word (750 MHz) carries a word of 16 symbols, clk_half (1.5 GHz) a half-word of 8. A clk_word
rising edge coincides with every second clk_half rising edge; on that edge the transmitter gets
symbols 0 to 7 of a word, on the next clk_half edge symbols 8 to 15. The half-clock domain finds
which edge is which from a clk_word toggle flop, so the two clocks need no fixed phase at reset. rst_n
resets every flop at once and is released through the byte's synchroniser of each domain and a second
stage in each pin, the engine and the register block; every output is 0 or 1 from the start of reset.
On the receive side each pin keeps the last two half-words of its H, M and L decisions at clk_half,
and on the word edge its aligner takes them as the word as it came and rotates the word before into
it; the per-pin logic had a word register between the two, so for the same channel word_latency now
reads one word less and word_offset is the same.

Symbol i of a word is bit i of the plane outputs and inputs (bit 0 first in time); in the receiver,
even bits come from the even phase. Level k = 2 MSB + LSB, 0 being the lowest pad level. Words at the
data ports hold 16 symbols as Gray pairs, bits [2i+1:2i] for symbol i, bit 2i+1 being g1; the
transmitter sends MSB = g1 and LSB = g1 xor g0. A PRBS gives two bits a symbol, the first of each pair
being g1. The receiver decodes MSB = M and LSB = H where M is 1 and L where M is 0, then g1 = MSB and
g0 = MSB xor LSB. This decode trusts M, the decision with the widest eye, over a bubble in H, M and L.

## Mission mode

Outside training (states IDLE and DONE) the transmitter follows prbs_en and mission:

| prbs_en | mission | transmitter | tx_hiz |
|---|---|---|---|
| 1 | either | PRBS of the order last taken | 0 |
| 0 | 1 | data_word | 0 |
| 0 | 0 | level 0 | 1 |

During training (busy = 1) the sequencer owns the transmitter and both inputs are ignored. rx_word
always carries the received word, decoded and rotated by word_offset. In the pin's own loop,
transmitter to receiver, a data_word taken on one clk_word edge appears on rx_word word_latency
edges later. After a training the transmit
and reference generators keep running in step, so the checker stays locked while prbs_en is 1. A new
prbs_order in IDLE or DONE restarts both generators in step, the reference one latency later, and
the checker locks again. The PRBS order is taken at train_start and held through training; order 3
runs as PRBS-31. The generators are in Fibonacci form, x^7+x^6+1, x^15+x^14+1 and x^31+x^28+1, and
load the seed 0x5A0F3C96 (its low 7, 15 or 31 bits; state bit j is the bit j + 1 symbols back). From
all ones a register puts out one-sided bits for thousands of bits (PRBS-31: P(LSB = 0) about 0.8 at
word position 0 over the first hundreds of words), which biased the level scan; from this seed the
level shares and neighbour means of the first 100 words are within their sampling spread.

The word in which train_start arrives already sends level 0 at high impedance, so writing CONTROL
with prbs_en and a train_start together sends no PRBS word before offset calibration.

## Training sequence

A one-cycle train_start starts training at OFFSET from any state, and a reset in the middle of
training leaves the pin in IDLE. train_start also sets the pin's trims to 16, its coarse codes to 32
and its taps to 0 at once, and takes it from whichever unit was serving it. A pin waits in each state
until the engine's unit for that state takes it (One training engine, Units and turns). Each state
after a code change waits SETTLE_WORDS words before it counts decisions, so that the decisions it
counts were made at the new code. Every state ends by its own time-out if it does not finish: the sequencer then goes to DONE at once with flag_timeout = 1,
timeout_state = the state that timed out, and every code frozen as it was; later states do not run.
Training always ends in DONE (done = 1) with the codes frozen, mon_en = 0 and the flags showing how
it went. The frozen codes hold for the temperature and supply at which the pin trained. Nothing tracks
them, and the H and L thresholds move outward at the pad as the receiver warms, since the converter's
gain falls. A pin is trained again (train_start) after its temperature or supply has moved.

| state | code | transmitter | what it does | ends when | time-out (words) |
|---|---|---|---|---|---|
| IDLE | 0 | mission | after reset, before any training | train_start | none |
| OFFSET | 1 | high impedance | offset calibration of the M and monitor trims, H and L trims at 16; taps 0, coarse codes 32 | every M and monitor trim done | 640 |
| ALIGN | 2 | level 0 and markers | word alignment on M decisions | two frames agree | 256 |
| SCAN | 3 | PRBS | level scan of each phase's monitor, and of H, M and L on their own two levels | every walk has its level codes | 1536 |
| PLACE | 4 | PRBS | H, M and L coarse codes placed, the monitor at level 3 | second word | 4 |
| LMS | 5 | PRBS | sign-sign LMS on w1, w2 and the monitor codes, the taps averaged | LMS_UPDATES updates | 2048 |
| REFINE | 6 | PRBS | H, M and L walked again with the taps on, then placed | every line walk has its codes | 1536 |
| CHECK | 7 | PRBS | the checker locks and counts errors | CHECK_WORDS words counted while locked | 512 |
| DONE | 8 | mission | training over, codes frozen | train_start | none |

busy is 1 in states 1 to 7, waiting included, and done is 1 in state 8; mon_en equals busy. The
time-outs count words of service and sum to 6532 words, which bounds a pin's own service; the byte,
its pins served in turn, trains within 8 x 6532 words and the units' hand-overs (One training engine,
Time-outs). On the model's inputs a pin's service takes 3,330 to 4,230 words (OFFSET 72 to 240, ALIGN
39 to 41, SCAN 626 to 1,356, PLACE 2, LMS 1,830 to 1,892, REFINE 295 to 689 and CHECK 263 to 265 on
the pins that end each state; logic bench, every case) and the byte 13,100 to 17,300.

### Offset calibration (OFFSET)

The transmitter is in high impedance, so the pad rests at Vref; every tap is 0 (w1, w2, and w3 and w4
whatever their mode) and every coarse code is 32. The four trims of M and the monitor of each phase
start at 16 and walk in parallel, one step a batch of CAL_BATCH_WORDS words (8 decisions a word for
each line). A line with more ones than half its batch steps its trim down (a higher trim lowers the
threshold), one with fewer steps it up. A line is done when its batch is exactly half ones or when its
direction reverses; on a reversal it keeps, of the last two codes, the one whose count was nearer half.
A trim that wants below 0 or above 31 stays at its end, is done, and sets flag_trim; training goes on.
A monitor stuck at 0 runs its trim to 31 here, so it sets flag_trim before it ends in SCAN's time-out
(flag_timeout): both flags are true of it.

H and L keep their trims at 16, the middle, through calibration. Each H or L line's coarse code sits
near its own threshold, a level step above or below Vref, so a trim found at Vref cannot zero it
(design review record, row C9); the level walks below place H and L by their own coarse codes, which
absorb each line's offset. An H or L line whose offset takes a level mean beyond its coarse reach
ends in SCAN's time-out (flag_timeout), never in flag_trim. The monitors' trims only bring each
monitor near its middle, since the walks below set its coarse codes with the trim in place; the M
trim is what this state leaves for M's coarse walk to start from.

### Word alignment (ALIGN)

The transmitter drives level 0 for one frame of 16 words, then sends frames of 16 words whose first
word is a marker of levels 3 and 0 only; short and long markers alternate. The short marker is eight
symbols of level 3 then eight of level 0, the long one sixteen of level 3. On M decisions alone, the
first ones after a received word of zeros give the rotation (the position of the first one, 0 to 15)
and the latency (words from the marker's transmit register to the aligned word). A word later the
unit rotates the pin's next M word into the one with the first ones, as the pin's aligner will, and
that word must read the marker last sent: eight ones then eight zeros, or sixteen ones. Two frames in
a row with the same rotation and latency end the state; the unit writes them to the pin's
word_offset and word_latency, and from then on the receive reference generator starts one latency
after the transmit generator, so its word matches the aligned received word.

A latency of up to 16 words is found, which with this logic's own pipeline is an analog latency of up
to about 215 symbols, as before the receive path lost its word register. A latency of 17 to 32 words
brings back the other kind of marker, fails the check and ends in the time-out; longer latencies would
alias to a shorter one, far beyond the pin's (about 6 symbols in the lane bench).

### Level scan (SCAN)

The transmitter sends PRBS and the reference generator gives the level of every aligned symbol. Each
phase's monitor, at its calibrated trim, walks its coarse code for level 0, then 1, 2 and 3. The walk
for level 0 starts at code SCAN_START_CODE and each later level starts SCAN_SPACING codes above the
code found for the level below. A step is decided on SCAN_SAMPLES symbols of that level in that
phase: more ones than half steps the code up (a higher coarse code raises the threshold), fewer steps
it down, and the level's code is found when the direction reverses (the code nearer half is kept) or
the count is exactly half. A walk that wants past code 0 or 63 stays at the end and keeps
measuring, so a stuck monitor ends in the state's time-out, never in a level code.

In the same words each phase's H, M and L lines walk their own coarse codes the same way on their
own decisions: H on levels 2 and 3, M on levels 1 and 2, L on levels 0 and 1, each first start at
SCAN_START_CODE + SCAN_SPACING, since each line's coarse range is centred on its own threshold (Threshold
lines and buffers, lift) and its lower level lies about half a level spacing below code 32 (codes 21
to 25 with nominal devices at tt and ff, and H 22, M 27, L 30 at ss, on the widened coarse reach;
trim bench of branch reach, schematic). Each line maps codes to pad voltage through its own transfer and
offset, so each is placed from its own codes, not from the monitor's. A line keeps each of its
levels to half a code: when its walk reverses, the level lies between the two codes, at the half
between them unless one code's count is more than three times nearer half than the other's (a
linear reading of the two counts puts the level within a quarter code of that code), and then at that
code; an exact half puts it at its code. The monitor's level codes are whole codes, the nearer ones.
The state ends when all eight walks of the pin (each phase's monitor, H, M and L) have their codes.

### Threshold placement (PLACE)

For each phase and line, the coarse code goes to the midpoint of the line's own two levels (each to
half a code), rounded to the nearest code with ties to the even code (no bias); the monitor goes to
its level 3 code. The taps are still 0 here, so these codes only start the LMS; REFINE places the
lines again.

### Sign-sign LMS (LMS)

w1 and w2 start at 0; each monitor keeps a code for each level, starting at its scan codes. An update
has a target level: 3 for the first LMS_UPDATES - LMS_FINE updates, then 3, 2, 1, 0 in turn. On
every aligned symbol decided at the target level (H, M and L say 1, 1, 1 for 3; 0, 1, 1 for 2;
0, 0, 1 for 1; 0, 0, 0 for 0), with the monitor at that level's code, e is the monitor's decision.
The sign of the previous decided level minus 1.5 is the previous symbol's M decision. After a window
of at least LMS_WINDOW such symbols (LMS_FINE_WINDOW in the last LMS_FINE updates), w1 steps up when
e agreed with the previous symbol's M in more than half of them and down when in less than half; w2
likewise with the symbol two back; each phase's monitor code of the target level steps up when more
than half of its own e were 1 and down when fewer. Taps stay within 0 to 31, monitor codes within 0
to 63.

Level 3 alone acquires the taps even through a closed eye: the symbols above H are decided right
whatever the inner levels do. The lines' transfers are steeper at the outer levels than at the
thresholds (about 7 % on the model's tt inputs), so taps learnt at level 3 alone land about one code
high; over the four levels in turn they come within about 2 % of the thresholds' own worth.

After LMS_UPDATES updates w1 and w2 go to the mean of the codes in force over the last LMS_AVERAGE
windows, and each monitor to the mean of its level 3 code over its last LMS_MON_AVERAGE level 3
windows (the 12 of the fine updates and the 20 coarse updates before them), each rounded to the
nearest code, ties to even; the state ends. A sign-sign code dithers about its level's median, where
half of the level's symbols lie above it, and the monitor's mean takes enough windows to leave little
of that dither (Design failures, One training engine for the byte). It sets flag_tap if w1 or w2 was
31 in any of the last LMS_FINE updates, or if either is 0 and the last LMS_PUSH updates all wanted it
lower.

### Refined placement (REFINE)

With the taps on, each phase's H, M and L walk their two levels again, each level starting at the
whole code at or below the level the scan found for it. A walking line decides half of its level's symbols wrong, and the DFE feeds
those decisions back into the next two symbols' thresholds, so a step counts only symbols whose two
previous symbols were decided at their reference levels. With taps 3 and 4 on the filter stays at two
symbols: four would keep about 0.15 of the symbols against 0.39, and in a trial on the model REFINE
ended in its time-out on 15 of the 16 pins of nominal_tt and nominal_ff, while a symbol 3 or 4 back
decided wrong moves a threshold by only w3's or w4's worth. When all six walks have their levels,
each line goes to the midpoint of its two, as in PLACE, and the state ends. The monitors and taps stay as
the LMS left them.

### Taps 3 and 4

DFE taps 3 and 4 (design review record, row C5) act on the decisions 3 and 4 UI back, with three-bit
weight codes w3 and w4 (0 to 7, binary; code 0 leaves no tap). Bit taps34 of the DFE register turns
them on. At its reset value 0 the receiver is the specification's two-tap receiver and every pin drives
tap3 = tap4 = 0. With taps34 at 1 every pin drives the register's w3 and w4, except in OFFSET, where
they are 0 as w1 and w2 are. A pin's enable of the two taps is a flop, so the codes change only on
clk_word edges and never pass through the state decode: it follows taps34 one word after a write and
drops on the edge that starts OFFSET. w3 and w4 follow the register at once, in DONE too; training does
not set them.

### Check (CHECK)

The checker compares the decoded aligned word with the reference word, 32 bits a word. It locks
after LOCK_WORDS words in a row with at most 4 bit errors each, clears error_count at lock and from
then adds each word's errors, saturating at 2^32 - 1. It loses lock after 8 words in a row with more
than 8 errors, and whenever it is not enabled (outside CHECK, and in DONE while prbs_en is 0).
CHECK ends after CHECK_WORDS words counted while locked by the engine's check count, which serves one
pin at a time; a pin waiting in CHECK is already locked and counting.

## Parameters

initap_byte and the engine take these parameters (a pin takes LOCK_WORDS); the defaults are shown.

| parameter | default | meaning |
|---|---|---|
| SETTLE_WORDS | 6 | words skipped after each code change |
| CAL_BATCH_WORDS | 8 | words a batch of offset calibration |
| SCAN_SAMPLES | 64 | symbols of one level and phase a scan step |
| SCAN_START_CODE | 10 | monitor code where the level 0 walk starts |
| SCAN_SPACING | 15 | codes from one level's code to the next walk's start |
| LMS_WINDOW | 16 | decided symbols of the target level an LMS update |
| LMS_FINE_WINDOW | 64 | the same in the fine updates |
| LMS_UPDATES | 112 | LMS updates |
| LMS_FINE | 48 | fine updates at the end, over the four levels in turn |
| LMS_AVERAGE | 32 | last updates whose codes are averaged (a power of two, a multiple of 4, at most LMS_FINE) |
| LMS_MON_AVERAGE | 32 | last level 3 windows whose monitor codes are averaged (a power of two, at least LMS_FINE / 4, at most LMS_UPDATES - 3 LMS_FINE / 4) |
| LMS_PUSH | 8 | updates at 0 wanting lower that set flag_tap |
| CHECK_WORDS | 256 | words counted while locked in CHECK |
| LOCK_WORDS | 8 | good words in a row to lock the checker |
| TIMEOUT_OFFSET, _ALIGN, _SCAN, _PLACE, _LMS, _REFINE, _CHECK | 640, 256, 1536, 4, 2048, 1536, 512 | words of service a state may last |

## A pin's signals

Each pin's signals as the byte's arrays and the register map carry them. done, busy, the flags, state
and timeout_state are the engine's (its sequencer keeps them for every pin), rx_mon goes to the
engine's monitor paths, and the rest are initap_pin's. initap_pin's other ports face the engine: the
pin's state and the first word of each state, the marker to send, each unit's registered writes of
codes with a write enable a field, and the words and codes of the pin that the units read.

| signal | dir | width | domain | meaning |
|---|---|---|---|---|
| clk_word | in | 1 | | word clock, 750 MHz |
| clk_half | in | 1 | | half-word clock, 1.5 GHz |
| rst_n | in | 1 | | reset, active low, asynchronous assertion |
| tx_msb, tx_lsb | out | [7:0] | clk_half | level planes of 8 symbols, bit i the i-th symbol in time |
| tx_hiz | out | 1 | clk_word | transmitter high impedance |
| rx_h, rx_m, rx_l, rx_mon | in | [7:0] | clk_half | decisions of 8 symbols, even bits from the even phase; rx_mon to the engine |
| mon_en | out | 1 | clk_word | monitor detectors clocked; 1 during training, waits for a unit included |
| trim_even, trim_odd | out | [3:0][4:0] | clk_word | trims, index 0 H, 1 M, 2 L, 3 monitor; H and L at 16 |
| coarse_even, coarse_odd | out | [3:0][5:0] | clk_word | coarse codes, same index |
| tap1, tap2 | out | [4:0] | clk_word | w1, w2 |
| tap3, tap4 | out | [2:0] | clk_word | w3, w4: reg_w3, reg_w4 while taps34 is 1 outside OFFSET (a word after a write), else 0 |
| train_start | in | 1 | clk_word | one-cycle pulse: start training at OFFSET |
| prbs_order | in | [1:0] | clk_word | 0 PRBS-7, 1 PRBS-15, 2 (and 3) PRBS-31 |
| data_word | in | [31:0] | clk_word | mission data, bits [2i+1:2i] symbol i, bit 2i+1 = g1 |
| prbs_en | in | 1 | clk_word | send PRBS outside training |
| mission | in | 1 | clk_word | send data_word outside training when prbs_en is 0 |
| taps34 | in | 1 | clk_word | taps 3 and 4 on |
| reg_w3, reg_w4 | in | [2:0] | clk_word | w3, w4 of the register block |
| rx_word | out | [31:0] | clk_word | received word, aligned and decoded, same layout |
| done | out | 1 | clk_word | training over (state DONE), codes frozen |
| busy | out | 1 | clk_word | training running |
| flag_trim | out | 1 | clk_word | a trim wanted past 0 or 31 in OFFSET |
| flag_tap | out | 1 | clk_word | w1 or w2 at 31 in the fine LMS updates, or held at 0 wanting lower |
| flag_timeout | out | 1 | clk_word | a state ended by its time-out |
| state | out | [3:0] | clk_word | training state, codes in the state table, also while the pin waits for its unit |
| error_count | out | [31:0] | clk_word | bit errors since the checker locked, saturating |
| checker_lock | out | 1 | clk_word | the checker is in step with the received words |
| word_offset | out | [3:0] | clk_word | rotation found by word alignment, symbols |
| word_latency | out | [4:0] | clk_word | latency found by word alignment, words (one less than the per-pin logic for the same channel) |
| timeout_state | out | [3:0] | clk_word | the state that timed out, 0 if none |
| level_even, level_odd | out | [3:0][5:0] | clk_word | monitor codes of levels 0 to 3 found by the scan |

Outputs in the clk_word domain change on clk_word edges only; tx_msb and tx_lsb change on clk_half
edges. The flags and timeout_state clear at train_start.

## initap_byte ports

Index p is the pin (0 to 7); each array carries the pin's signal of the same name.

| port | dir | width | domain | meaning |
|---|---|---|---|---|
| clk_word, clk_half, rst_n | in | 1 | | shared by all pins |
| tx_msb, tx_lsb | out | [7:0][7:0] | clk_half | [p] as in A pin's signals |
| tx_hiz | out | [7:0] | clk_word | [p] |
| rx_h, rx_m, rx_l, rx_mon | in | [7:0][7:0] | clk_half | [p] |
| mon_en | out | [7:0] | clk_word | [p] |
| trim_even, trim_odd | out | [7:0][3:0][4:0] | clk_word | [p][line] |
| coarse_even, coarse_odd | out | [7:0][3:0][5:0] | clk_word | [p][line] |
| tap1, tap2 | out | [7:0][4:0] | clk_word | [p] |
| tap3, tap4 | out | [7:0][2:0] | clk_word | [p] |
| data_word | in | [7:0][31:0] | clk_word | [p] mission data |
| rx_word | out | [7:0][31:0] | clk_word | [p] received word |
| reg_addr | in | [7:0] | clk_word | register address |
| reg_wdata | in | [31:0] | clk_word | write data |
| reg_write | in | 1 | clk_word | write reg_wdata to reg_addr on this edge |
| reg_rdata | out | [31:0] | clk_word | read data of the address presented on the last edge |

The bus is synchronous to clk_word. A write takes effect on the edge where reg_write is 1. Read data
is registered: reg_rdata after an edge holds the register at the reg_addr of that edge. Addresses
not in the map read 0 and ignore writes.

## Register map

| address | name | access | reset | contents |
|---|---|---|---|---|
| 0x00 | CONTROL | rw | 0 | [7:0] train_start of pin p (write 1: one-cycle pulse, reads 0), [8] train_start of all pins (reads 0), [13:12] prbs_order, [16] prbs_en, [17] mission |
| 0x01 | SUMMARY | r | | [7:0] done, [15:8] busy, [23:16] checker_lock, [31:24] any flag, bit p for pin p |
| 0x02 | VERSION | r | 0x00010100 | version 1.1 of this map |
| 0x03 | DFE | rw | 0 | [0] taps34 (taps 3 and 4 on), [18:16] w3, [26:24] w4 |
| 0x10 + p | STATUS p | r | | [0] done, [1] busy, [2] flag_trim, [3] flag_tap, [4] flag_timeout, [5] checker_lock, [11:8] state, [15:12] word_offset, [20:16] word_latency, [27:24] timeout_state |
| 0x18 + p | ERRORS p | r | | error_count |
| 0x20 + 8p | TRIM_EVEN p | r | | [4:0] H, [12:8] M, [20:16] L, [28:24] monitor |
| 0x21 + 8p | TRIM_ODD p | r | | as TRIM_EVEN |
| 0x22 + 8p | COARSE_EVEN p | r | | [5:0] H, [13:8] M, [21:16] L, [29:24] monitor |
| 0x23 + 8p | COARSE_ODD p | r | | as COARSE_EVEN |
| 0x24 + 8p | TAPS p | r | | [4:0] w1, [12:8] w2, [18:16] w3, [26:24] w4, as at the ports |
| 0x25 + 8p | LEVELS_EVEN p | r | | [5:0] level 0, [13:8] level 1, [21:16] level 2, [29:24] level 3 (monitor codes) |
| 0x26 + 8p | LEVELS_ODD p | r | | as LEVELS_EVEN |
| 0x60 + p | RX_WORD p | r | | rx_word of pin p |

Unnamed bits read 0. Writing CONTROL writes prbs_order, prbs_en and mission together and pulses the
train_start of every pin whose bit, or bit 8, is 1. Writing DFE writes taps34, w3 and w4 together, for
every pin. data_word stays a port of the byte.

## Checks

`tests/test_rtl.py` lints every module with `verilator --lint-only -Wall` (each module as top, no
warning; one waiver in initap_regs, for the write bits CONTROL and DFE leave unassigned), elaborates
initap_byte with Yosys (`read_slang`, `proc` on the whole hierarchy, `check -assert`) and synthesises
initap_pin, initap_engine and initap_regs (`synth`), asserting that no latch is inferred (the byte's
full synthesis belongs to the flow), compares 48 words of each PRBS generator in Icarus, from its seed,
with the project's PRBS model, counts a checker's errors in Icarus over 9,000 words whose errors
alternate between 32 and 0 to 8 (the count passes 2^17, so its upper bytes carry many times, and
must equal every error sent), runs a short Icarus bench of the byte that writes the DFE register and
reads taps 3 and 4 at every pin's ports and in TAPS, before, during and after a pin's OFFSET, and the
trims of that pin through OFFSET with every decision 0 (M and monitor walk up, H and L stay at 16),
and runs the reset bench, also on a copy of the sources with one reset removed (a pin's w1: it must
count those 40 bits) and on a copy that does not compile (it must fail).

`bench/reset.py` is the sign-off's reset test: Icarus, both clocks running, inputs at 0, reset held
8 words and released between clock edges, every output bit of initap_byte read 8 words later; it
prints `unknown_outputs = N`. In this version's runs of `python3 bench/reset.py` and
`python3 -m pytest -q tests/test_rtl.py tests/test_prbs.py`, N was 0 and all 37 tests passed.

`bench/logic.py` trains the byte in Verilator under cocotb with each pin's loop closed around the model
of its analog side, on the model's inputs from block runs at tt, ss and ff (seed 11). Inputs without
line transfers (a corner whose receiver timing run failed) would take the tt transfers scaled by the
ratio of the converter gains, flip points as at tt, and the bench says so; every corner has its own
transfers in this version. Each pin draws its cursors (3 %) and line offsets (15 mV rms) from the
case's seed. A nominal pin must end done without a flag, with the checker locked and no bit error over
2048 PRBS words after done, its M and monitor trims within 1 code and its H and L trims at 16, H, M and
L coarse within 2 codes of the level midpoints, the monitor within 2 codes of level 3 and the taps
within 3 codes of the model's own; every pin's register codes must equal its port codes, and every pin
must drive w3 = w4 = 0, since the bench leaves taps 3 and 4 at their reset value, off. The model takes
w3 and w4 but its inputs hold no tables for taps 3 and 4 yet, so they would add nothing. As the
engine's pins end about 1,900 words apart, the bench reads each pin, its status, error count and
codes, 2048 words after it first sees that pin done (so each pin's errors are counted from its
checker's lock in CHECK to 2048 words after done, the window the per-pin logic's last pin had), and
a case ends when every trained pin is read; it waits up to 54,000 words (LIMIT_WORDS), past the
bound of eight pins' time-outs, and prints each case's training time, the word its last pin was
first seen done, with that bound.

| case | inputs | PRBS | what | checks | result | training, words (per-pin logic) |
|---|---|---|---|---|---|---|
| nominal_tt | tt | 31 | eight drawn pins | 72 | pass | 16927 (3657) |
| nominal_ss | ss | 15 | eight drawn pins | 72 | 5 misses | 17023 (3809) |
| nominal_ff | ff | 7 | eight drawn pins | 72 | pass | 16487 (3657) |
| offsets_low | tt | 31 | latencies 12 to 19 symbols: word_offset | 40 | pass | 16975 (3921) |
| offsets_high | tt | 31 | latencies 20 to 27 symbols: word_offset | 40 | pass | 17248 (3985) |
| tap_range | tt | 31 | h1 x 2.2 and x 2.8 on two pins: flag_tap | 32 | pass | 17239 (3945) |
| trim_range | tt | 31 | +-150 mV on two M lines: flag_trim | 32 | pass | 13311 (3697) |
| stuck_monitor | tt | 31 | one monitor stuck at 0: flag_timeout | 32 | pass | 17095 (3881) |
| reset_mid | tt | 31 | reset 600 words into training, then again | 72 | pass | 16799 (3825) |
| h_offset_ff | ff | 31 | both H lines of every pin 40 mV high | 72 | pass | 17063 (3833) |

In this version's run (/tmp/logicfix-final, outside the sign-off, on the model inputs of the tap-1
bank reset) `failures = 5`, `failures_tt_ff = 0`, `failures_nominal_tt_ff = 0`,
`failures_nominal_tt = 0` and `cases = 10`: every miss is a PRBS error of nominal_ss after training
(7, 3, 1, 1 and 1 errors on pins 0, 1, 3, 5 and 6), where the model's two-tap sub-eye at ss is 3.7 mV
at 1e-12. The per-pin logic of commit 2aa3096 on the same inputs and bench missed 6 checks, all
nominal_ss (/tmp/logicfix-oldrun); the engine before this version's half-code levels and longer
monitor mean missed two more on the tt and ff inputs (Design failures, One training engine for the
byte). Which ss pins make an error in 2048 words is a matter of each run's noise and timing: the
builds of the engine on the way to the split threshold codes' run gave 6, 5, 8 (one of them REFINE's
time-out, Time-outs) and 7 such misses, and nominal_ss on five more seeds (31 to 35, an analysis
outside the bench, on those inputs) gave 6, 8, 5, 4 and 5 pins with errors on the per-pin logic and
6, 6, 5, 5 and 6 on the engine, 88 and 93 errors in all. The codes agree with the model as closely as
the per-pin logic's: over a nominal case's eight pins the rms of code minus model, a code at a time
(the H and L trims, fixed at 16, left out), has a mean over the codes of 0.45, 0.37 and 0.50 on
nominal_tt, _ss and _ff and lies between 0.16 and 0.95 codes, against 0.47, 0.40 and 0.59 and up to
1.20 on the per-pin logic. On 21 more cases on the tt and ff inputs (nominal_tt and nominal_ff on
seeds 40 to 45, offsets_low, offsets_high and h_offset_ff on 46 to 48; /tmp/logicfix-seeds-fix) every
check passed. tap_range's pin with h1 x 2.8 ends with flag_tap and REFINE's time-out, as it did
before; in trim_range the pins beyond the trim's reach end their alignment by its time-out, as before.

This version's run cost 3.77 CPU minutes with the build on a machine shared with a long layout run.
The bench cost 5.08 CPU minutes with the Verilator build in a run beside a machine load of 16 to 18
on 8 cores, where the per-pin logic's bench took 3.26 run just before it (1.56 times); at a load of
about 8 the two took 3.54 to 3.78 and 2.70. It simulates about 3 times the words (the byte trains
for about 17,000 words and its last pin's 2048 checked words follow), half of a case's CPU is the
model's step, which evaluates all eight pins at once whatever they do, and the smaller design builds
faster. The planted test bug that inverts the sign of the w2 update (the tests/faults patch of that
name, its hunk on the engine's LMS) makes the nominal tt case miss 24 of its 72 checks, as it did on
the per-pin logic; the sign-off catches it on the row logic_nominal_tt.
`python3 bench/logic.py --train tests/cases/model_tt.json --latency 23 --out CODES` trains one pin on
exactly the tt inputs on PRBS-31; the lane bench runs it on its own inputs at tt and replays the codes
it gives. On this version's engine it gives w1 26, w2 8 and, even and odd, trim and coarse H 16 / 34
and 16 / 36, M 20 / 33 and 9 / 33, L 16 / 19 and 16 / 38, and the lane at tt carries 127 symbols on
them with no error (`signoff sim signoff/initap.toml lane --corner tt`, /tmp/s28/lane_tt, schematic).
The layout flow is in the next section.

![training trace, pin 0, model, typical inputs](plots/training_trace.png)

## Layout flow

`bench/flow.py` takes the logic through the kit's stock OpenROAD flow (OpenROAD-flow-scripts under
`$FLOW_HOME`, platform asap7) to the detailed-routed result and times that result itself. On the
byte it takes about two hours on three threads, which is more than CI's whole ceiling, so it runs as
`make flow` (run folder build/flow, a 170-minute time-out) and not in the sign-off; the six flow rows
stay in signoff/pending with the figures of its last run (Cost, below). Its files: `bench/flow.mk` (the flow's design configuration), `bench/flow.sdc` (the
constraints), `bench/flow_post_cts.tcl`, `bench/flow_timing.tcl` and `bench/flow_image.tcl`. It runs
`make route` with `WORK_HOME` in its run folder (`$SIGNOFF_DIR`, else `/tmp/flow-TOP-PID`), then the
timing session, and prints `key = value` lines.

### What it sets, and why

- **Synthesis at the slow corner.** `CORNER = WC`, because the platform's default is the fast one; the
  SystemVerilog is read by read_slang (`SYNTH_HDL_FRONTEND = slang`). ABC has one delay target, so it
  gets the word period: nearly all of the logic is in the word domain.
- **Both corners in the flow.** `CORNERS = slow fast`, with `SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)`
  (0.63 V, 100 C) and `FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)` (0.77 V, 25 C). Placement, the tree
  and the repairs after global routing see both corners.
- **Related clocks.** clk_word is 1333.333 ps and clk_half 666.667 ps. Each is created on its own
  port, both rise at 0, and there is no clock group or false path between them. So every crossing
  between the word and half-rate domains is timed as a path between related clocks: the 16:8
  serialiser's word inputs, and the deserialiser's half-words taken on the word edge. The SDC is in
  the Liberty's units, ps and fF.
- **Derate.** `set_timing_derate -early 0.95` and `-late 1.05`, on cells and nets, data and clock.
- **Port budgets.** 40 % of the port's clock period is outside the block, either way (`-max`), and
  `-min` is 0. The half-rate ports (rx_h, rx_m, rx_l, rx_mon, tx_msb, tx_lsb) are on clk_half and
  every other port on clk_word. The budgets count from the mean clock arrival at the registers
  (`at_mean_arrival` of the sign-off's sdc.tcl). Inputs are driven by BUFx2 and outputs load 2 fF.
- **The reset.** rst_n reaches only the synchronisers' clears. Its path is bounded to half a clk_half
  period (`set_max_delay -ignore_clock_latency`) and has no hold check (`set_false_path -hold`),
  since its release is synchronised again in each domain. The synchronised resets' recovery and
  removal at every register are timed against their own clocks.
- **Repair after the tree.** `SKIP_CTS_REPAIR_TIMING = 1`. `POST_CTS_TCL` reads the SDC again with
  `::clock_tree_built` set, so that the budgets count from the built tree, then runs repair_timing
  (setup margin 10 ps, hold margin 20 ps) and detailed placement.
- **Floorplan.** 40 % core utilisation, placement density 0.55, 2 um core margin.
- **Threads.** `NUM_CORES = 3` and `OMP_NUM_THREADS = 3`, because the machine is shared with ngspice
  runs.
- **Timing of the routed result.** `5_route.odb` with OpenRCX parasitics from the platform's rules.
  ASAP7 has one RC set, so the same SPEF is read at both corners. The committed SDC is read again
  and the clocks are propagated. report_worst_slack takes no corner, so each corner gets its own
  report_checks run: `-corner slow|fast -path_delay max|min`, five paths per group. The worst slack
  of each report is taken; setup includes recovery and the reset's bound, and hold includes removal.

The figures: `setup_slack_ns` and `hold_slack_ns`, each the worst of both corners, and
`setup_slack_slow_ns` and so on, one for each corner. `route_violations` is the detailed router's last
count, and never less than its report lists. `core_period_ns` and `fast_period_ns` are clk_word's and
clk_half's periods as the timer holds them, unrounded. `derate_pct` is the smallest early or late
derate on cells or nets, data or clock, in the SDC as the timer writes it back; one that is missing
counts as 0 %. `registers` and `cells` come from Yosys's statistics after synthesis. `wall_minutes`
and `cpu_minutes` cover the whole run, children included.

A missing `$FLOW_HOME`, a platform other than asap7, or a missing tool or file ends the bench
non-zero with the reason. So do a failed step, a report without a path or a count, and a time-out,
which also kills the flow's process group. `tests/test_flow.py` checks the bench's readers against
known answers.

### Liberty releases

The platform's fast RVT list names `asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz`, but that file is a
link to `..._250407.lib.gz`, a release dated 4 April 2025. The slow SIMPLE library is the release of
30 November 2020, and no other release of the fast RVT SIMPLE library is installed, so the bench
uses both as installed. The newer release adds an arc without a `when` condition (non-unate) on each
input of XOR2, XNOR2 (x1, x2, xp5) and HAxp5 (A and B to SN). The older release lacks it. Each read of
the fast library gives 28 warnings (STA-1111), one for each such arc: 14 arcs, each reported twice. The
fast corner keeps the conditioned, unate arcs, which both releases have, and drops the extra one.

### make lvs

The project's tool notes record that the flow's `make lvs` fails as installed. This bench stops at
the routed result and runs neither `make finish` nor `make lvs`, and nothing in the sign-off depends
on them.

### Runs and figures

| run | top | cells, registers | setup slow, fast (ns) | hold slow, fast (ns) | route violations | wall, CPU (min) |
|---|---|---|---|---|---|---|
| /tmp/flow-dev2, this version | initap_flowdev | 1,075, 243 | 0.1166, 0.2533 | 0.0429, 0.0203 | 0 | 5.78, 10.76 |
| /tmp/flow-sim, `signoff sim`, the top before the merge | initap_flowdev | 1,109, 270 | 0.1452, 0.2562 | 0.0415, 0.0202 | 0 | 6.5, 11.76 |
| /tmp/flow-dev8/run1, eight of the top before the merge | initap_flowdev8 | 8,225, 2,132 | -0.2423, 0.2096 | 0.0322, 0.0145 | 0 | 28.17, 70.35 |

Every run timed core_period_ns = 1.333333, fast_period_ns = 0.666667 and derate_pct = 5. The
development top in `tests/cases/flow` holds one pin's serial stages, its PRBS generator and its
checker from `rtl/`, under the byte's clock and port names:

    python3 bench/flow.py --top initap_flowdev --rtl rtl --rtl tests/cases/flow --dir /tmp/flow-dev2

In `signoff sim signoff/initap.toml flow --out /tmp/flow-sim`, run on a working copy whose command
named that top, all six flow rows were met. The eight-copy top misses setup at the slow corner on the
checker's 32-bit error count: the flow's adder mapping (extract_fa and the platform's adder map) makes
it a ripple of 24 half adders, about 1.5 ns from clock to D.

The byte, on this version's engine, was run with `python3 bench/flow.py --dir /tmp/s28/flow-byte4
--cores 3 --minutes 170` on commit ec3f318, before the checker's half-word count. It met all six
figures:

| run | top | cells, registers | setup slow, fast (ns) | hold slow, fast (ns) | route violations | wall, CPU (min) |
|---|---|---|---|---|---|---|
| /tmp/s28/flow-byte4, commit ec3f318 | initap_byte | 41,634, 5,759 | 0.0131, 0.2456 | 0.041, 0.0171 | 0 | 106.38, 279.24 |

It timed core_period_ns = 1.333333, fast_period_ns = 0.666667 and derate_pct = 5. The repair after
the tree added 3,924 hold buffers (4.7 % of the area), most on the word and half-rate crossings of the
serial stages and the aligner, and left setup met with its margin; after global routing a pin's
checker count was 19 ps short with the margin, and the routed timing met it by 13 ps. The runs that led
there are in the design failures (Layout flow): the level walk's count path (195 ps short), the
reset's bound (149 ps short) and the checker's count. The checker's half-word count (commit cdef963)
came after this run.

Cost: the byte's run took 106.4 minutes of wall and 279.2 CPU minutes on three threads. Synthesis took
1.8 minutes, the floorplan and placement 10.6, the tree and its repair 3.4, global routing and its
repair 12.0 (30 CPU minutes), and detailed routing 76.9 minutes and 225 CPU minutes, with a peak of
14.5 GB (13,216 violations after its first iteration, 1,441 after the second, none at the end). The
development top takes about 11 CPU minutes a run and eight of it 70, so on this machine the stock
flow on ASAP7 costs about 7 to 9 CPU minutes for each thousand cells. The CI share of about 12
core-minutes a run therefore holds a design of about 1,500 cells, less than two pins' serial stages,
PRBS generator and checker, and the byte's run alone is close to CI's whole ceiling of 300
core-minutes. So the flow runs as `make flow` and not in the sign-off, and its six rows and the flow's
cost stay in signoff/pending with this run's figures.

The layout fault `tests/faults/flow_half_period.patch` creates clk_half with the word period, a copy
slip from the clk_word line. It was applied to a copy of this version and run on the development top
(/tmp/flow-fault-run): fast_period_ns read 1.333333, and every other flow figure was met (setup
0.1542 ns, hold 0.0222 ns, no route violation). So the flow_fast_period row catches it. Its [[fault]]
entry would rerun the byte's flow, so it waits for the flow in the sign-off.

The routed development top (/tmp/flow-dev2), drawn by
`python3 bench/flow.py --top initap_flowdev --image doc/plots/flow_layout_dev.png --dir /tmp/flow-dev2`
(OpenROAD's image export, power grid hidden):

![routed development top, ASAP7, 25 um square](plots/flow_layout_dev.png)

The routed byte (/tmp/s28/flow-byte4), drawn by
`python3 bench/flow.py --image doc/plots/flow_layout.png --dir /tmp/s28/flow-byte4`:

![routed byte, one training engine and eight pins' logic, ASAP7](plots/flow_layout.png)
