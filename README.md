# korspec

korspec is a 16 Gb/s NRZ receiver slice for the host link of an accelerator, on the
IHP SG13G2 SiGe BiCMOS kit. It is half-rate: a differential 8 GHz clock samples the data
on both edges. Everything at line rate is npn13G2 current-mode logic on a 2.5 V supply.
Below 2 Gb/s the slice is sg13_lv CMOS on 1.2 V. A differential pad goes in, and a
128-bit word at 125 MHz comes out of the logic, which also calibrates and trains the
slice after power-up.

The equaliser is a CTLE followed by a decision-feedback equaliser that splits its taps.
The first post-cursor is resolved by look-ahead: in each half-rate phase two slicers
decide against +h1 and -h1, and the other phase's previous decision selects one of them
within one UI. Taps 2 to 4 are signed current DACs into the summers, driven by retimed
decisions.

```
 bench TX -- AC caps -- channel (coupled RLGC, aggressor pair) -- pads
 pads - term - ctle -+- summer E -+- front +h1 -[latch +h1 -+- h1 mux E]- retime E -+- taps, 1:4 demux E -> 4 x 2 Gb/s
                     |            +- front -h1 -[latch -h1 -+          ]   [...] = latch_pair, drawn
                     |            +- error slicer - mux - retime - flip-flop at 2 GHz -> error line
                     +- summer O -+- front +h1 -[latch +h1 -+- h1 mux O]- retime O -+- taps, 1:4 demux O -> 4 x 2 Gb/s
                                  +- front -h1 -[latch -h1 -+          ]   [...] = latch_pair, drawn
                                  +- bare slicer front (parked, load match)
 CK8 - clkbuf - slicers, retime, tap delays - div2 (4 GHz) - div2 (2 GHz) - div2 (1 GHz)
 8 lines + error line + 1 GHz - cml2cmos - CMOS tree (1:8 per line) - 72 x 250 Mb/s
 72 lines + 250 MHz - logic (rtl/rx_ctrl) - 128 bits at 125 MHz; codes back to the slice
```

## Results

Headline figures; the datasheet (`docs/datasheet.md`) holds the full tables, each figure
with its run. "Schematic" means the netlists that xschem writes from `cells/`, with
estimated wire loads; "extracted pair" means a run with the drawn `latch_pair` as its
layout's capacitance extraction and the rest on schematics; "model" means the
real-number model with parameters measured on the schematic at the corner.

| figure | result | limit | source |
|---|---|---|---|
| PRBS7 at 16 Gb/s, aggressor switching, on the logic's codes, eight HBT lines | 0 errors in 168 bits at each of typ, slow, fast and cold | 0, at least 127 bits | extracted pair, lane, CI's run of commit 9e7f10c |
| drawn latch pair closed in its look-ahead loop, PRBS7, wrong select an error | 0 errors in 128 bits at every corner; loop slack 25.68 ps at slow | 0, at least 127 bits | extracted pair, pair bench, same run |
| drawn latch pair: DRC, LVS, area, wiring | no violation, match, 2869.1 um2, 184.8 fF | 0 violations, match | layout, same run |
| inner eye at slow, worse summer, at the sampling instant | 345.5 mVppd, 0.889 UI | at least 40 mVppd, 0.30 UI | extracted pair, lane, same run |
| energy at typ, whole tree counted | 11.25 pJ/bit | at most 12 | extracted pair, lane, same run |
| model eye against the lane's on bits the fit never saw, worst corner | 8.6 % in height (slow), 7.8 % in width (fast) | at most 20 % | model and extracted pair, same run |
| latch residual after the logic's trim, worst sample | 5.49 mV (fast) to 12.58 mV (slow) | at most 6 mV: missed at typ, slow and cold, pending | extracted pair, latch bench, same run |
| whole CMOS tree, PRBS7 on every line | 0 errors on 64 lines and the 8 error lines at every corner, 16 bits per output | 0 errors, 64 lines | schematic, same run |
| termination after calibration | 96.8 to 106.7 ohm over the corners | 90 to 110 | schematic, same run |
| CTLE boost at slow, committed code 4 | 8.03 dB | at least 6 | schematic, same run |
| training from reset to frozen codes, worst of eight rotations | 143.1 to 143.4 us over the corners | at most 400 | model, same run |
| PRBS31 after training | 0 errors in 1,000,696 bits at every corner | 0, at least 10^6 bits | model, same run |
| logic bench, reset test | 0 failed checks, 2 calibration failures reported; 0 unknown outputs | | logic, same run |

Every figure that is not met, and every part of the specification not yet built, is in
`signoff/pending`, which CI prints.

## Use

Two commands do everything on a fresh machine (each installs the Python packages it
needs first):

| command | what it does |
|---|---|
| `make lane` | the main job: the typical-corner lane on transistors, through `signoff sim` |
| `make check` | the tests: the leaf cells netlisted by xschem, the drawn pair's GDS, unit tests, then `signoff run` on `signoff/korspec.toml` and `signoff/latch_pair.toml` and the pending list; CI runs exactly this (`.ci/run`) |

Shortcuts and longer runs, with their results recorded in `notes/`:

| command | what it does |
|---|---|
| `make netlists` | the leaf cells' xschem schematics netlisted into `build/netlists/` |
| `make gds`, `make layout-plot` | the drawn `latch_pair` from its KLayout script, and its plot |
| `make match CELL=x HAND=file` | netgen match of a cell's xschem netlist against a SPICE file |
| `make tree` | CI's whole CMOS tree bench at the corners in `TREE_CORNERS` |
| `make latch` | CI's latch mismatch bench, eight samples at every corner |
| `make lane-logic` | CI's lane at the corners in `LANE_CORNERS`, two at a time |
| `make crossed` | the blocks' shortest benches at nine crossed corners (`benches/crossed.toml`) |
| `make divider-reset` | the dividers' reset bench |
| `make budget` | the margin budget from a model parameter file |
| `make boost-sweep` | the model's eye, noise and margin at every boost code, at slow and typ |
| `make rtl-lint`, `make rtl-synth` | Verilator lint and a Yosys synthesis of the logic |
| `make model-train`, `model-prbs31`, `model-eye` | the logic on the model with the logic bench's parameters |

The project needs `signoff`, the sign-off command of this workplace, together with
ngspice 45, xschem, KLayout's Python module (`$PYTHON_EXE`), Magic and Netgen (which
`signoff` runs for the drawn block), Verilator 5, Icarus Verilog, Yosys, the IHP SG13G2 kit
under `$PDK_ROOT` and Python 3.11. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. While
items stand in `signoff/pending`, the run ends in `SIGNOFF OPEN`, which is not a sign-off.

## Layout of the repository

| folder | what is in it |
|---|---|
| `cells/` | leaf cells, one xschem schematic and symbol per subcircuit (`make netlists` writes their SPICE); `latch_pair` is the drawn block |
| `layout/` | the KLayout script that draws `latch_pair` with the kit's cells, its plot and a wiring-capacitance listing |
| `cells/levels/` | plain SPICE levels built of those cells (`rx_front`, `spec_pair`, `div2`, `demux12`, `demux14`, `cmos_branch`, `cmos_clocks`, `cmos_tree`, `cmos_tree_lane`, `rx_slice`) |
| `rtl/` | the logic, synthesisable SystemVerilog (`rx_ctrl` and its blocks), and the tree's input window for the flow |
| `model/` | the real-number model `rx_model` and the testbench that runs the logic on it |
| `benches/` | ngspice decks and bench scripts: lane, model, loop, term, latch, tree, blocks; `benches/logic/` holds the logic's bench and reset test |
| `korspec/` | measurement and bench code: PRBS, sources, eye, fits, bit alignment, energy, parameters |
| `tests/` | unit tests; `tests/cases/` the logic bench's cases and parameters; `tests/faults/` planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/`, `docs/` | design review, review status, datasheet, interfaces, logic, model, plots |
| `notes/` | each design failure met, with its cause and fix |
