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

The lane figures come from one run of `benches/lane.py` a corner, made by `.ci/run` (CI's
command, `signoff run` inside) in a fresh clone of commit ddfa537 on 20 December 2026.
PRBS7 from start state 0x5A, aggressor PRBS9 from 0x1C3, 336 bits simulated; the codes are
the bench's own zero-forcing of the pulse response that it measures at the corner (the
logic that will find them is not built yet).

| figure | typ | slow | fast | cold | source |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared, eight HBT demultiplexer lines, aggressor switching | 0 / 272 | 0 / 272 | 0 / 272 | 0 / 272 | schematic, lane |
| lines compared | 8 | 8 | 8 | 8 | schematic, lane |
| error line: bit index against line 0, mismatches / samples (R7) | 0, 0 / 34 | 0, 0 / 34 | 0, 0 / 34 | 0, 0 / 34 | schematic, lane |
| inner eye at the summer output, worse summer (mVppd, UI) | 340.9, 0.823 | 321.1, 0.855 | 359.0, 0.796 | 384.8, 0.856 | schematic, lane |
| even / odd summer eye (mVppd) | 351.1 / 340.9 | 325.1 / 321.1 | 369.2 / 359.0 | 384.8 / 397.8 | schematic, lane |
| energy per bit, whole tree counted (pJ/bit) | 11.60 | 10.32 | 13.16 | 10.46 | schematic, lane |
| of which summers, slicers, muxes, retime and taps (vcc_dfe) | 6.30 | 5.58 | 7.13 | 5.76 | schematic, lane |
| of which dividers and HBT demultiplexers (vcc_dmx) | 2.71 | 2.44 | 3.02 | 2.40 | schematic, lane |
| of which clock buffers (vcc_clk) | 1.00 | 0.89 | 1.13 | 0.92 | schematic, lane |
| of which bias, termination, CTLE (vcc_fe) | 0.68 | 0.60 | 0.77 | 0.63 | schematic, lane |
| of which cml2cmos (vcc and vdd) and CMOS tree (vdd) | 0.91 | 0.80 | 1.12 | 0.74 | schematic, lane |
| carried CMOS branch: errors / bits (case S1) | 0 / 24 | 0 / 24 | 0 / 24 | 0 / 16 | schematic, lane |
| first CMOS 1:2 in the lane: set-up / hold (ps) (R6) | 270.1 / 207.0 | 300.5 / 111.8 | 225.7 / 242.6 | 287.8 / 120.5 | schematic, lane |
| pulse response at the even summer hpre / h0 / h1 / h2 (mV) | 15.1 / 243.6 / 1.9 / -8.9 | 21.2 / 236.7 / 11.1 / -15.2 | 8.2 / 241.2 / -2.8 / -2.8 | 23.7 / 270.1 / 1.8 / -10.5 | schematic, lane |
| termination code chosen, and its value (ohm) | 16, 99.7 | 22, 100.3 | 11, 99.2 | 20, 100.5 | schematic, lane |
| sampling phase set by the bench (ps) | 38.8 | 41.0 | 37.0 | 41.6 | schematic, lane |
| simulation cost (CPU seconds a bit) | 6.6 | 8.2 | 9.5 | 8.5 | lane |

In that run `signoff run` judged these rows met: prbs16_typ, prbs16 (on the schematic;
the drawn latch pair that the row names is not in place yet), prbs16_bits, prbs16_lines,
eye_height_slow, eye_width_slow, energy_typ (11.60 pJ/bit against 12), ctle_boost_slow,
and the project's own lane_cmos_errors. The cost row was measured while up to eight ngspice
runs shared the eight cores.

![eyes at the typical corner](docs/plots/eye_typ.png)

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
