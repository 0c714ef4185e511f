# korspec

korspec is a 16 Gb/s NRZ receiver slice for the host link of an accelerator, on the
IHP SG13G2 SiGe BiCMOS kit. It is half-rate: a differential 8 GHz clock samples the data
on both edges. Everything at line rate is npn13G2 current-mode logic on a 2.5 V supply.
Below 2 Gb/s the slice is sg13_lv CMOS on 1.2 V. A differential pad goes in, and the
deserialised data leaves the CMOS tree at 250 Mb/s a line, for the logic to assemble into
a 128-bit word at 125 MHz.

The equaliser is a CTLE followed by a decision-feedback equaliser that splits its taps.
The first post-cursor is resolved by look-ahead: in each half-rate phase two slicers
decide against +h1 and -h1, and the other phase's previous decision selects one of them
within one UI. Taps 2 to 4 are signed current DACs into the summers, driven by retimed
decisions.

```
 bench TX -- AC caps -- channel (coupled RLGC, aggressor pair) -- pads
 pads - term - ctle -+- summer E -+- slicer +h1 -+- h1 mux E - retime E -+- taps, 1:4 demux E -> 4 x 2 Gb/s
                     |            +- slicer -h1 -+                       |
                     |            +- error slicer - mux - retime - flip-flop at 2 GHz -> error line
                     +- summer O -+- slicer +h1 -+- h1 mux O - retime O -+- taps, 1:4 demux O -> 4 x 2 Gb/s
                                  +- slicer -h1 -+
                                  +- dummy slicer (parked, load match)
 CK8 - clkbuf - slicers, retime, tap delays - div2 (4 GHz) - div2 (2 GHz) - div2 (1 GHz)
 8 lines + error line + 1 GHz - cml2cmos - CMOS branch (1:8 a line) - 250 Mb/s lines
```

## Results

The table is filled from runs named beside each figure. "schematic" means the
transistor-level netlists of `cells/` with estimated wire loads; no block is drawn yet.

The lane figures come from one run of `benches/lane.py` a corner, made by `signoff run` in a fresh clone (CI's command) on the commit that added them. PRBS7 from start state 0x5A, aggressor PRBS9 from 0x1C3, 208 bits simulated. The typical and slow lanes of that run had not finished when these figures were written; their rows are judged by CI.

| figure | fast | cold | source |
|---|---|---|---|
| PRBS7 errors / bits compared, eight HBT demultiplexer lines, aggressor switching | 0 / 144 | 0 / 144 | schematic, lane |
| lines compared | 8 | 8 | schematic, lane |
| error line: bit index against line 0, mismatches / samples (R7) | 0, 0 / 18 | 0, 0 / 18 | schematic, lane |
| inner eye at the summer output, worse summer (mVppd, UI) | 366.5, 0.790 | 386.9, 0.834 | schematic, lane |
| even / odd summer eye (mVppd) | 375.9 / 366.5 | 396.5 / 386.9 | schematic, lane |
| energy per bit, whole tree counted (pJ/bit) | 14.30 | 11.62 | schematic, lane |
| of which summers, slicers, muxes, retime and taps (vcc_dfe) | 7.78 | 6.46 | schematic, lane |
| of which dividers and HBT demultiplexers (vcc_dmx) | 3.31 | 2.72 | schematic, lane |
| of which clock buffers (vcc_clk) | 1.22 | 1.02 | schematic, lane |
| of which bias, termination, CTLE (vcc_fe) | 0.83 | 0.70 | schematic, lane |
| of which cml2cmos (vcc and vdd) and CMOS tree (vdd) | 1.16 | 0.71 | schematic, lane |
| carried CMOS branch: errors / bits (case S1) | 16 / 16, not aligned | 16 / 16, not aligned | schematic, lane |
| first CMOS 1:2 in the lane: set-up / hold (ps) (R6) | 354.5 / 118.2 | 422.7 / 14.4 | schematic, lane |
| pulse response at the even summer h0 / h1 / h2 (mV) | 253.7 / -2.5 / -4.3 | 281.0 / 1.5 / -15.2 | schematic, lane |
| termination code chosen, and its value (ohm) | 11, 99.2 | 20, 100.5 | schematic, lane |
| simulation cost (CPU seconds a bit) | 11.8 | 11.8 | lane |


![eyes at the cold corner](docs/plots/eye_cold.png)

Every figure that is not met, and every part of the specification not yet built, is in
`signoff/pending`, which CI prints.

## Use

Two commands do everything on a fresh machine (each installs the Python packages it
needs first):

| command | what it does |
|---|---|
| `make lane` | the main job: the typical-corner lane on transistors, through `signoff sim` |
| `make check` | the tests: unit tests of the measurement code, then `signoff run signoff/korspec.toml` and the pending list; CI runs exactly this (`.ci/run`) |

The project needs `signoff`, the sign-off command of this workplace, together with
ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3.11. Only `SIGNOFF PASS`,
the last line of `signoff run`, is signed off. While items stand in `signoff/pending`, the
run ends in `SIGNOFF OPEN`, which is not a sign-off.

## Layout of the repository

| folder | what is in it |
|---|---|
| `cells/` | leaf cells, one hand-written SPICE subcircuit a file |
| `cells/levels/` | plain SPICE levels built of those cells (`spec_pair`, `div2`, `demux12`, `demux14`, `cmos_branch`, `cmos_tree_lane`, `rx_slice`) |
| `benches/` | ngspice decks and the lane bench (`lane.py`); `benches/parts/` holds the bench channel |
| `korspec/` | measurement code: PRBS, PWL sources, the eye routine, bit alignment, energy |
| `tests/` | unit tests of the measurement code and the channel check |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/`, `docs/` | design review, datasheet, block interfaces, plots |
| `notes/` | each design failure met, with its cause and fix |
