# The receiver logic

`rx_ctrl` (in `rtl/`) sits below the CMOS tree. It captures the tree's 72 lines, puts the
symbols in order, hands the host a 128-bit word at 125 MHz, and closes every loop of the
slice: termination calibration, the offset trim of the five slicers, line alignment and
sign-sign LMS on dLev, h1 and the three tail taps. A register bus gives the host the
codes, the controls and a status word with a failure bit for each loop. The slice-facing
ports are those of Block interfaces, section "Logic and model", so the real-number model
can stand where the slice will be.

| file | block |
|---|---|
| `rx_ctrl.sv` | top: reset synchroniser, the 125 MHz enable, the data word |
| `rx_capture.sv` | falling-edge capture, symbol order and rotation, 64 to 128, ones per phase |
| `rx_seq.sv` | power-up sequencer with its time-outs, line alignment |
| `rx_termcal.sv` | termination search |
| `rx_offcal.sv` | slicer offset search |
| `rx_lms.sv` | sign-sign LMS, the slice codes and the stale-word discard |
| `rx_prbs.sv` | PRBS7 and PRBS31 generator and checker |
| `rx_regs.sv` | register block |

## Clocks and reset

Every register runs on `ck250`, the tree's clock. The 72 lines change just after its
rising edge, so we capture them on the falling edge (design review, case S3) and hand
them to the rising edge half a period later. The 125 MHz domain is `ck250` with an
enable, `tick`, that is high on every other cycle. The flow therefore times one clock at
4 ns and needs no generated clock, which avoids the traps of divided clocks in the stock
flow. `ck125` is a register output forwarded to the host; its rising edge is the edge at
which the 125 MHz domain updates, so the host launches its bus signals on it and samples
ours on the next one. The flow constrains the lines' input delays against the rising edge
of `ck250` with the window that the tree bench measures.

`reset_n` is asserted asynchronously and released through two flip-flops on the rising
edge. The slice's dividers share the receiver's power-on reset, so `ck250` stands still
while `reset_n` is low and first rises a few nanoseconds after its release (Block
interfaces, section "Clocking"): from the first 2 GHz launch after release to the first
rising `ck250`, the divider reset bench counts 8, 9, 7 and 9 launches at typ, slow, fast
and cold (`signoff sim benches/divider_reset.toml divider_reset` on the schematic, 20
December; notes/clock-divider-reset.md). The asynchronous assertion needs no clock. The
falling-edge capture takes its own release one falling edge later, so its recovery is
timed over a whole period. Every output is known while reset is held and after it (the
reset test below).

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| `ck250` | in | 1 | the tree's 250 MHz clock |
| `reset_n` | in | 1 | asynchronous reset, active low |
| `lines` | in | 72 | the tree's lines, `lines[8b + k]` = branch `b`, bit `k` |
| `term_cmp` | in | 1 | `term_cal` comparator, asynchronous |
| `term_code` | out | 5 | termination trim |
| `boost` | out | 3 | CTLE boost |
| `thr_ep`, `thr_en`, `thr_op`, `thr_on` | out | 9 each | data slicer thresholds, sign and magnitude |
| `thr_x`, `thr_d` | out | 9 each | error slicer threshold; parked dummy front, held at +200 codes |
| `tap2`, `tap3`, `tap4` | out | 7 each | tail taps, sign and magnitude |
| `mute` | out | 1 | summer main pair replaced by its dummy |
| `ck125` | out | 1 | 125 MHz clock for the host |
| `reg_address` | in | 6 | register address |
| `reg_write_data` | in | 32 | write data |
| `reg_write` | in | 1 | write strobe |
| `reg_read_data` | out | 32 | read data, one word after the address |
| `reg_refused` | out | 1 | high for one word when a write is refused |
| `data_word` | out | 128 | symbols, bit 0 the earliest |
| `data_valid` | out | 1 | the lines are aligned (or the generator drives the word) |
| `status_done` | out | 1 | the power-up sequence has ended |
| `status_failed` | out | 1 | any failure bit is set |
| `status_failures` | out | 16 | the failure bits of the STATUS register's bits 2 to 17, in that order |

A zero threshold or tap is always sent with its sign bit clear.

## Data path

HBT line `b` carries the symbols at position `(ORDER[b] + r) mod 8` of each group of
eight, with `ORDER = [0, 2, 4, 6, 1, 3, 5, 7]`. We do not need `r` to put line 0 first:
position `m` after line 0's symbol sits on line `ORDER⁻¹[m]`, in the same group when
`m + r < 8` and in the next one otherwise. So `rx_capture` starts its 64 symbols at line
0's symbol, takes the next group's bit (bit 0 of the newer tree word for the last group)
where `m + r` reaches 8, and the error decision `lines[64 + j]` always pairs with bit
`8j` of the word. Two such words make the 128-bit word, whose bit `8j` (`j` = 0 to 15)
carries error sample `j`. With `r` = 0 the mapping is plain line order, so a slice whose
lines hold consecutive symbols without a group wrap aligns at rotation 0.

The counts of ones for the offset search are taken from the raw lines (lines 0 to 3 are
the even phase, 4 to 7 the odd one, 64 to 71 the error slicer), since the rotation is not
known when the search runs.

## Power-up sequence

The sequence starts when reset is released, and again on a write of CONTROL.restart. A
word is one period of the 125 MHz domain (8 ns).

| step | what it does | ends | time-out (words) | failure bit |
|---|---|---|---|---|
| termination | binary search of `term_code` on `term_cmp` | done | 8192 | term, timeout_term |
| offset | trim of E+, E-, O+, O-, X in turn | done | 2^20 | offset_ep .. offset_x, timeout_offset |
| alignment | rotations 0 to 7, PRBS7 then PRBS31 at each | clean run found, or all 16 tried | 4096 | align, timeout_align |
| training | LMS for TRAIN windows | TRAIN windows, or FREEZE | 2^22 | clamp_dlev .. clamp_tap4, timeout_train |
| frozen | codes held, checker counting | restart | none | |

A failed or timed-out step sets its bits and the sequence goes on with the codes it has,
except that training needs aligned lines: a failed alignment ends the sequence. Every
step is bounded, so the sequence always reaches the frozen state. A restart with
CONTROL.checker_only set goes straight to alignment and then to the frozen state, and
every code keeps its register value.

### Termination

Each bit of `term_code` is set from the most significant, the replica settles for SETTLE
words, and the bit is kept while the synchronised `term_cmp` reads 1. The final code is
read once more: the search fails when it ends at 31 with the comparator still at 1, or at
0 with it at 0.

### Slicer offsets

While a slicer is trimmed, `mute` is set, the taps and h1 are off, and the other phase's
two slicers are parked at the data slicers' full scale so that the h1 select is fixed on
the slicer under trim (design review, case R2):

| slicer under trim | the other phase parked at | so its decisions are |
|---|---|---|
| E+ | -100 codes | ones, selecting E+ |
| E- | +100 codes | zeros, selecting E- |
| O+ | -100 codes (even slicers) | ones, selecting O+ |
| O- | +100 codes (even slicers) | zeros, selecting O- |
| X | -100 codes (odd slicers) | the error slicer has no select |

The code starts at 0. We count ones over 1024 decisions (16 words for a data slicer, which
shows 64 decisions a word, 64 words for the error slicer) after the stale words of each
code write, and step the code by one towards half. The first code whose count crosses
half ends the search, and we keep whichever of the last two codes has its count nearer
half. A count that does not move with the code never crosses, so it runs to the range
end (±100 codes for a data slicer, ±200 for the error slicer), which is the failure; the
slicer then keeps code 0.

### LMS

The error slicer has one threshold, so we alternate it between two windows:

| window | `thr_x` | samples that count | their level |
|---|---|---|---|
| A | trim + dLev + h1 | d[n] = 1, d[n-1] = 1 | h0 + h1 |
| B | trim + dLev - h1 | d[n] = 1, d[n-1] = 0 | h0 - h1 |

A window ends after WINDOW counted samples. Its vote is the sign of the sum of sign(e)
over the window. After each A and B pair, dLev moves one code by the sign of the two
votes' sum and h1 one code by the sign of their difference. Every window also moves tap k
one code by the sign of the summed sign(e) sign(d[n-k]) over the same samples, so a
positive residual post-cursor raises the tap code, which subtracts d[n-k]. One code a
window is the step limit.

The data slicers get `trim + h1` (E+, O+) and `trim - h1` (E-, O-). A step that would take
a code past its own range (h1 ±100, dLev 0 to 200, taps ±63) or any threshold sum past
its DAC's range (±100 codes for a data slicer, ±200 for the error slicer, design review
case R3) is held. A loop's failure bit is set when its step is held at the end of two
windows in a row (for dLev and h1, two pairs): the code sat at its clamp for a whole
window with the gradient outward (design review, case R8). A threshold sum that a host
write pushes past the range is clamped on the pin and reported in STATUS.sum_clamped.

After every change of a threshold, tap or mute code, from the host, a calibration or the
LMS, and of the termination or boost code, we discard the next DISCARD words, which can still hold decisions made before the
DAC settled (design review, case S4). The count must cover the DAC's settling plus the
path from the summer through the HBT demultiplexer and the CMOS tree to our input; the
default, 8 words (64 ns), passes the logic bench with a path latency of 40 ns. The LMS
also drops the words between its own decision and the new codes reaching the pins.

In bypass (CONTROL.bypass) h1 and the taps are zero on the pins, the LMS stops, and the
registers keep h1, dLev and the taps, so leaving bypass restores them.

### Alignment and the PRBS checker

The checker predicts each symbol from the received ones before it (PRBS7:
s[n] = s[n-6] xor s[n-7]; PRBS31: s[n] = s[n-28] xor s[n-31]), so it needs no seed, and
one symbol error shows as three flags. For each rotation and pattern, alignment waits out
the stale words of the last code write (the offset trim's last writes and the unmute reach
the pins as alignment starts), flushes 8 words and counts flags over 16 words (2048
symbols); 48 flags or fewer is a clean run.
The pattern found is kept in STATUS.pattern31, and the checker uses it from then on; a
host that changes the transmitter's pattern restarts in checker-only mode to align again.
The checker locks after five clean words in a row and unlocks on a word with more than 8
flags. Its 32-bit counter counts flags in the frozen state, saturates, and clears on
CONTROL.clear_errors.

The generator runs PRBS7 or PRBS31 (CONTROL.generator31) from the all-ones state, 128
symbols a word. With CONTROL.pattern_out it drives the data word, for a test of the host
side.

## Registers

Writes and reads happen at the 125 MHz tick. A write takes effect one word after the host
presents it; read data follows the address by one word. A write to an unknown or read-only
address, or of a value outside the range below (read as a signed 32-bit number), is
refused: the register keeps its value, `reg_refused` is high for one word and
STATUS.refused is set. The loops write the code registers too, and a host write in the
same word wins; a host write to a code during training is taken up by the loop from that
value.

| address | name | field | reset | access | range |
|---|---|---|---|---|---|
| 0x00 | CONTROL | see below | 0 | read, write | 0 to 255 |
| 0x01 | STATUS | see below | | read | |
| 0x02 | ERRORS | [31:0] checker flags | 0 | read | |
| 0x03 | BOOST | [2:0] CTLE boost | 4 | read, write | 0 to 7 |
| 0x04 | TERM | [4:0] termination code | 16 | read, write | 0 to 31 |
| 0x05 to 0x08 | TRIM_EP, TRIM_EN, TRIM_OP, TRIM_ON | [8:0] signed trim | 0 | read, write | -100 to 100 |
| 0x09 | TRIM_X | [8:0] signed trim | 0 | read, write | -200 to 200 |
| 0x0A | H1 | [8:0] signed | 0 | read, write | -100 to 100 |
| 0x0B | DLEV | [8:0] | 48 | read, write | 0 to 200 |
| 0x0C to 0x0E | TAP2, TAP3, TAP4 | [6:0] signed | 0 | read, write | -63 to 63 |
| 0x0F | DISCARD | [7:0] words discarded after a code change | 8 | read, write | 1 to 255 |
| 0x10 | WINDOW | [10:0] counted samples a window | 64 | read, write | 16 to 1024 |
| 0x11 | TRAIN | [11:0] training windows | 512 | read, write | 2 to 4095 |
| 0x12 | SETTLE | [7:0] words a termination bit settles | 64 | read, write | 1 to 255 |
| 0x13 | SLICE_EVEN | [8:0] `thr_ep`, [24:16] `thr_en` as on the pins | | read | |
| 0x14 | SLICE_ODD | [8:0] `thr_op`, [24:16] `thr_on` | | read | |
| 0x15 | SLICE_X | [8:0] `thr_x`, [24:16] `thr_d` | | read | |
| 0x16 | SLICE_TAPS | [6:0] `tap2`, [14:8] `tap3`, [22:16] `tap4`, [24] `mute` | | read | |

Signed fields read back sign-extended to 32 bits. BOOST's reset value is the committed
default (the parameter `BOOST_DEFAULT` of `rx_ctrl`), the code at which the `ctle` bench
measures the boost.

| CONTROL bit | name | meaning |
|---|---|---|
| 0 | restart | write 1: run the power-up sequence again; reads 0 |
| 1 | bypass | DFE bypass |
| 2 | freeze | hold the LMS; during training, end it now |
| 3 | checker_only | a restart aligns and checks, and runs no calibration or training |
| 4 | generator31 | the generator runs PRBS31 (0: PRBS7) |
| 5 | pattern_out | the generator drives the data word |
| 6 | clear_errors | write 1: clear ERRORS; reads 0 |
| 7 | clear_status | write 1: clear STATUS.refused and STATUS.sum_clamped; reads 0 |

| STATUS bit | name | meaning |
|---|---|---|
| 0 | done | the sequence is in the frozen state |
| 1 | failed | any of bits 2 to 17 |
| 2 | term | termination search ended at a range end |
| 3 to 7 | offset_ep, offset_en, offset_op, offset_on, offset_x | offset search reached the range end |
| 8 | align | no rotation and pattern gave a clean run |
| 9 to 13 | clamp_dlev, clamp_h1, clamp_tap2, clamp_tap3, clamp_tap4 | held at the clamp for a whole window with the gradient outward |
| 14 to 17 | timeout_term, timeout_offset, timeout_align, timeout_train | the step ran out of time |
| 18 | locked | the checker is locked |
| 19 to 21 | rotation | rotation found |
| 22 | pattern31 | pattern found: 0 PRBS7, 1 PRBS31 |
| 23 | refused | a write was refused (sticky) |
| 24 | sum_clamped | a threshold sum was clamped on the pins (sticky) |
| 25 to 27 | step | 0 start, 1 termination, 2 offset, 3 alignment, 4 training, 5 frozen |

A restart clears the alignment, clamp and time-out bits and bits 23 and 24. The
termination and offset bits clear when their step runs again, so a checker-only restart
keeps them beside the codes they describe.

## Verification

| what | command | result |
|---|---|---|
| lint | `make rtl-lint` (Verilator 5.046, `-Wall`) | no warning |
| synthesis | `make rtl-synth` (Yosys 0.69 with `read_slang`, then the kit's typical library) | 9329 generic cells; 11085 kit cells, of them 1997 flip-flops, 0.189 mm² of cell area |
| reset test | `make reset`, bench `reset` (Icarus 13, four-state) | `unknown_outputs = 0` |
| logic bench | `make logic`, bench `logic` (Verilator, the model of `model/`) | `failures = 0`, `cal_failures_reported = 2`, `tap_sign_errors = 0` |

The reset test holds reset for 40 ns with the clock running and known, changing inputs,
then runs 1000 cycles with random host writes, and counts the output ports that showed an
x or z at any check. On a copy with `data_valid` left out of the reset it printed
`unknown_outputs = 1`.

The logic bench runs one simulation for each parameter file `tests/cases/logic_*.txt`
(written by `logic_cases.py` beside them). Each run resets the logic, waits for the
frozen state, reads the codes over the bus, runs 2000 words through the logic's checker
and through the bench's own PRBS check of the data word, and then tries refused writes,
bypass, a threshold sum pushed past its range, the generator and a checker-only
restart. `korspec/logic_cases.py` judges the
codes against the parameter file: the termination code against the search rule on the
comparator table, each trim within one code of the one that cancels the slicer's and the
muted summer's offsets, the rotation, dLev within 4 codes and h1 within 3 of the pulse's
h0 and h1, each tap within 4 codes of its post-cursor, and the sign of each tap whose
post-cursor is 3 mV or more (a tap whose case expects its clamp must sit at ±63 with the
post-cursor's sign).

| case | what differs from the nominal case | what it shows |
|---|---|---|
| nominal | the typical lane's least-squares cursors, rotation 3, slicer offsets +, -, +, -, + | the whole sequence; reset to frozen in 141.9 us |
| offsets_swapped | slicer offsets -9, +11, -7, +13, -6 mV, rotation 6 | the other sign pattern (R2) |
| offset_beyond | E- offset of -250 mV, beyond the data slicer's 200 mV | offset_en reported, E- left at code 0; alignment then fails as expected |
| term_beyond | comparator at 1 for every code | term reported at code 31; the rest trains |
| error_full_scale | h0 330 mV, h1 50 mV | `thr_x` settles at 189 of 200 codes without a clamp (R3) |
| negative_tail | h2 -12 mV, h3 -7 mV | negative tap codes (R8) |
| code_write | path latency 40 ns; the host writes TAP3 = -30 and H1 = -20 during training | the loops recover (S4) |
| prbs31 | the transmitter sends PRBS31 from the start | alignment finds the pattern |
| tap_beyond | h2 80 mV, past the tap's 63 mV | tap 2 stops at +63 and clamp_tap2 is reported; the rest trains |
| slow_settle | code settling 6.3 ns (the summer's at fast), rotation 0 | the first alignment trial, right after the unmute, still finds the lines |

The planted fault `tests/faults/lms_tap_sign.patch` inverts the LMS update of tap 3. On a
patched copy the bench printed `failures = 20` and `tap_sign_errors = 8`: tap 3 ran to
its clamp in every trained case and set clamp_tap3. With DISCARD written to 1 word in the
code_write case, h1 came out at 13 codes against the pulse's 9 (a failed check); with the
default, 10.

Not run yet: the stock flow (rows flow_*, with the tree bench's input-delay window), and
the time-outs, which no case reaches. A placement-based timing estimate of the mapped
netlist at the kit's slow library (OpenROAD global placement and repair, no clock tree,
no derate) closed at 4 ns with no negative slack; that is an estimate, not the flow's
figure, and the flow's 5 % derate and clock tree will take from it.
