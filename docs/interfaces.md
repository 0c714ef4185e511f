# Block interfaces

Every cell of the slice keeps to the levels, bias and port orders on this page, so
that cells drawn and tuned apart connect without glue. Numbers are at the typical
corner unless a corner is named.

## Supplies and bias

| net | value | used by |
|---|---|---|
| `vcc` | 2.5 V (2.375 to 2.625 V) | all HBT CML, termination bias, cml2cmos input side |
| `vdd` | 1.2 V (1.14 to 1.26 V) | code inputs, switches, cml2cmos output side, CMOS tree |
| `gnd` | 0 V | one ground for both supplies |
| `ibias` (net `vbn`) | about 0.58 V | gate of every NMOS tail source |

The bench feeds 100 uA into the `bias` cell's `iref` pin. The cell mirrors it
into one gate line, `vbn`, which every block takes on its `ibias` port. A tail
source is an `sg13_lv_nmos` with L = 0.5 um, and it carries 40 uA for each um
of width (W = 25 um for 1 mA). The reference is a 2.5 um device and the tails
have wider fingers, so real tails carry 5 to 19 % more than this rule. Tails sit at about 0.35 to 0.7 V, where an NMOS
stays in saturation with 0.2 V to spare and no thin-oxide terminal sees more
than 1.32 V. The `bias` cell also makes `vtt`, the termination's common mode.

## CML levels

| level | common mode | swing | carried by |
|---|---|---|---|
| L1 | vcc - 0.15 V | 0.3 V single-ended (0.6 Vppd) | latch and mux outputs; latch data inputs; mux data inputs |
| L2 | L1 - one VBE (about 1.45 V) | 0.3 V single-ended | every clock input; mux select; summer tap inputs |
| S | vcc - 0.075 V | 0.15 V single-ended (0.3 Vppd) | slicer outputs (`slicer_latch`), into one mux input each |

The slicers' own latch swings half of L1, so it settles from its last decision within
its track phase and heats its pair less unevenly (notes/error-slicer-memory.md).

An `emfol` cell (an emitter-follower pair) takes L1 to L2. `clkbuf` and `div2`
deliver their clocks at L2. A `cml_latch` is transparent while `ckp` > `ckn`
and holds while `ckp` < `ckn`. A logic 1 is `p` above `n`, from the pad
(`padp` above `padn`) to the demultiplexer outputs; no block inverts.

The analog path has its own levels. The termination centre `vtt` and the CTLE
input sit at 5/6 of vcc (2.08 V at typ), which keeps the CTLE pair's collector to
emitter voltage under 1.5 V at the fast corner. The CTLE and summer outputs have a common mode of about
vcc - 0.3 V and are linear over the eye they carry.

## Clocking

The bench's CK8 (8 GHz, differential, 50 ohm per side) enters `clkbuf`. The even
phase (E) samples on the falling edge of `ck8p`: its slicers take `ckp = ck8p`,
so they track while `ck8p` is high and hold while it is low. The odd phase (O)
takes the clock swapped. Each retime latch is open while its own slicers hold.
The h1 mux of one phase is selected by the other phase's retime output.

The dividers have a reset, the `reset` pin of `rx_slice` (a vdd-level signal, high to
reset). It comes from the receiver's power-on reset, as the complement of the logic's
`reset_n`, and is released asynchronously. While it is high, latch q of each HBT divider
is held low by a current of 1.5 times its tail, its latch i follows, and the 4, 2 and
1 GHz clocks stand still, so the CMOS tree's clocks stand still too and its two dividers
hold their outputs high. After release the HBT chain starts at the first 8 GHz edge, and
its first 1 GHz edge reaches the CMOS dividers about 1 ns later, long after their own
release. The 250 MHz clock therefore keeps one phase against the 2 GHz launches at every
start: counting line launches from the first after release, the k-th rising ck250 puts
out the bits of launches 8k - 5 to 8k + 2. Only the 8 GHz edge at which the chain starts
is left to chance, and it moves every clock together. `ck250` stands still while reset is
high, and the logic's own reset is asynchronous, so it needs no clock then.

## Codes

Code pins are static sg13_lv logic levels (0 or vdd), one port a bit, least
significant bit first. Until the logic exists, the lane bench drives them: the pulse
run's codes (taps off, thresholds at zero) from power-up, then the codes it computed,
written once at 0.6 ns, as the logic writes them after power-up.

| code | pins | meaning |
|---|---|---|
| termination trim | `code0..code4` | 2 % of 100 ohm a step around the middle code 16 |
| CTLE boost | `boost0..boost2` | switched degeneration capacitance |
| slicer threshold | `thr0..thr7` magnitude, `thr8` sign (1 = negative) | 2 mV a code at the slicer input, data and error slicers alike |
| slicer range | `range` | 0: data slicer, +-200 mV; 1: error slicer, +-400 mV |
| tail tap k | `tapK_0..tapK_5` magnitude, `tapK_6` sign (1 = negative) | 1 mV a code at the summer output; the sign bit swaps the tap pair |
| summer mute | `mute` | 1: main pair replaced by its balanced dummy (offset trim) |

## Port orders

| cell | ports |
|---|---|
| `bias` | iref vbn vtt vcc vdd gnd |
| `rxpad` | pad vcc gnd |
| `term` | padp padn vtt code0 code1 code2 code3 code4 vcc vdd gnd |
| `term_cal` | code0 code1 code2 code3 code4 iref cmp vcc vdd gnd (`iref` takes its own 100 uA) |
| `ctle` | inp inn outp outn boost0 boost1 boost2 ibias vcc vdd gnd |
| `summer` | inp inn outp outn d2p d2n d3p d3n d4p d4n tap2_0 .. tap2_6 tap3_0 .. tap3_6 tap4_0 .. tap4_6 mute ibias vcc vdd gnd |
| `slicer_front` | inp inn outp outn thr0 .. thr8 ibias vcc vdd gnd |
| `slicer` | inp inn ckp ckn qp qn thr0 .. thr8 range ibias vcc vdd gnd |
| `h1mux` | ap an bp bn selp seln outp outn ibias vcc gnd (select high passes a) |
| `cml_latch` | dp dn ckp ckn qp qn ibias vcc gnd |
| `cml_latch_reset` | dp dn ckp ckn qp qn reset rbase ibias vcc gnd (reset high holds q low; `rbase` about 0.76 vcc) |
| `emfol` | inp inn outp outn ibias vcc gnd |
| `clkbuf` | ckinp ckinn ckp ckn ibias vcc gnd |
| `cml2cmos` | inp inn out outb ibias vcc vdd gnd (outb the complement; the 1 GHz instance drives ck1b from it) |
| `cmos_latch` | d clk clkb q vdd gnd (static, open while clk is high and clkb low) |
| `cmos_div2` | clk clkb reset q qb vdd gnd (static, q toggles on the rising clk; reset high holds q high) |

Wire loads are estimated until a block is drawn: 5 fF on a net inside a cell,
10 fF on a cell output that stays local, and 30 fF a side on a clock net that
crosses the slice. They are plain capacitors marked `wire est` in each netlist.

## Rules for the logic (second review, cases S3 and S4)

The logic is not built yet; these rules are part of its description, and the cases
stay in `signoff/pending` (`review_S3`, `review_S4`) until its benches show them.

- **Tree to logic.** The tree's 72 lines change just after the rising edge of its
  250 MHz clock. The logic captures them on the opposite (falling) edge, about 2 ns
  after they change, not on the edge that launched them. The flow constrains the
  minimum and maximum input delay of those lines with a committed window
  (`rtl/tree_window.sdc`), not with a share of the period, and the tree bench holds
  the delays it measures at every corner inside that window.
- **Stale samples.** After every write of a threshold, tap or mute code, the logic
  discards the data and error words that can still hold samples taken before the new
  code settled: the DAC's settling time (the summer and slicer benches measure it)
  plus the latency from the summer through the HBT demultiplexer and the CMOS tree to
  the logic's input (the model bench measures it at the corner on its own deck of the
  path). The model carries both delays, so that a training run that ignores them fails
  there too.

## Logic and model

The logic (`rtl/`, top `rx_ctrl`) and the real-number model (`model/`, top `rx_model`)
meet at the same pins as the logic and the transistor slice, so the logic bench can put
the model where the slice will be.

### From the slice (or the model) to the logic

| signal | width | meaning |
|---|---|---|
| `ck250` | 1 | the tree's 250 MHz clock; the tree's outputs change just after its rising edge |
| `lines` | 72 | `lines[8*b + k]`: branch `b` (0 to 7 the HBT lines, 8 the error line), bit `k` of its word, `k = 0` the earliest |
| `term_cmp` | 1 | `term_cal`'s comparator, asynchronous: 1 while the replica leg is above the reference ratio |

HBT line `b` carries the symbols at position `(ORDER[b] + r) mod 8` of each group of eight,
with `ORDER = [0, 2, 4, 6, 1, 3, 5, 7]` (lines 0 to 3 the even phase, 4 to 7 the odd, each
in order of arrival). The rotation `r` (0 to 7) depends on the path's latency and on the
8 GHz edge at which the dividers leave reset, so the logic finds it from the training
pattern. A word of the tree therefore holds 64 consecutive symbols, symbol
`8k + position(b)` on `lines[8*b + k]`. The error line samples the even summer once in
eight symbols. Its decimating flip-flop closes on the 2 GHz edge that launches line 0,
so it takes the symbol that line 0 carries next: `lines[64 + k]` is the error decision
for the symbol on `lines[k + 1]`, and `lines[71]` for the symbol on line 0's bit 0 of the
next word. The logic pairs them accordingly (design review R7).

### From the logic to the slice (or the model)

Static code pins, written by the register block and the loops; a code write reaches the
slice at once and the slice settles within its DAC settling time.

| signal | width | meaning |
|---|---|---|
| `term_code` | 5 | termination trim, middle code 16 |
| `boost` | 3 | CTLE boost |
| `thr_ep`, `thr_en`, `thr_op`, `thr_on` | 9 each | data slicers E+, E-, O+, O- (8-bit magnitude, bit 8 sign, 1 = negative), 2 mV per code nominal |
| `thr_x` | 9 | error slicer on summer E, same coding |
| `thr_d` | 9 | parked dummy front on summer O (held at full scale) |
| `tap2`, `tap3`, `tap4` | 7 each | tail taps (6-bit magnitude, bit 6 sign), 1 mV per code nominal at the summer output; a positive code subtracts `d[n-k]` |
| `mute` | 1 | summer main pair replaced by its balanced dummy (offset trim) |

The error slicer has one threshold (its mux inputs are tied), so the LMS works on
pattern-filtered error samples: with `thr_x = trim + dLev + h1`, only the samples whose
symbol and previous symbol are both ones update dLev and h1.

### The model

`rx_model` computes, once per symbol and per phase, the summer output

    y[n] = sum_k p[k] a[n-k] + sum_k x[k] g[n-k] - sum_{k=2..4} c_k s_k d[n-k] + o + w[n]

with `a` the sent symbols (+-1), `g` the aggressor's, `p` and `x` the victim and crosstalk
pulses at the sampling phase, `c_k` the tap step, `s_k` the signed tap code, `o` the
summer's offset (its mute offset while `mute` is set) and `w` seeded Gaussian noise of a
stated rms. Each slicer decides `y` against the threshold of its code from the measured
code-to-threshold curve plus its own offset; the other phase's previous decision selects
+h1 or -h1. Code writes take effect after the DAC settling time, and decisions reach
`lines` after the path latency, both measured. `term_cmp` follows the transistor sweep of
`term_cal` against code. Parameters come from a file written by the model bench at its
corner into its run folder; the logic bench uses a parameter file of its own in
`tests/cases/`.

### Calibration rules

The benches on transistors apply the same rules as the logic, so a code that the logic
would reach is the code they measure.

- **Termination.** A higher `term_code` gives a lower resistance. `term_cmp` is 1 while the
  replica leg is above its target. The search is a binary search over the five bits, most
  significant first: each bit is set, and kept when `term_cmp` still reads 1. The result
  is a failure when it ends at code 0 or 31 with `term_cmp` asking to go further.
- **Slicer offset.** With the summer muted and the other phase's slicers parked at full
  scale (so the select is fixed on the slicer under trim), the code steps by one from the
  slicer's nominal code, in the direction that brings the count of ones over a window
  towards half. It stops at the first code where the count crosses half, and takes the
  code of the two whose count is nearer half. It is a failure when the code reaches its
  range end without a crossing, or when the count did not move with the code.
