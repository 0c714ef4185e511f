# korspec datasheet

korspec receives 16 Gb/s NRZ data from a differential pad and hands the host a 128-bit
word at 125 MHz. It is half-rate, with a CTLE, two CML summers with three signed tail
taps, a look-ahead decision for the first post-cursor, an HBT 1:4 demultiplexer per
phase, a CMOS tree to 72 lines at 250 Mb/s and the logic that calibrates and trains the
slice. Every figure below names its source. "Schematic" is the transistor netlist of
`cells/` with estimated wire loads, simulated in ngspice 45 with the IHP SG13G2 models of
the corner; no block is drawn yet, so no figure comes from an extracted layout. "Model"
is the real-number model `rx_model`, with parameters measured on the schematic at the
same corner.

## Operating conditions

| corner | process | vcc (HBT CML) | vdd (CMOS) | junction temperature |
|---|---|---|---|---|
| typ | tt | 2.5 V | 1.2 V | 27 C |
| slow | ss, resistors, capacitors and HBT worst case | 2.375 V | 1.14 V | 105 C |
| fast | ff, best case | 2.625 V | 1.26 V | -40 C |
| cold | ss, worst case | 2.375 V | 1.14 V | -40 C |

The bench supplies a differential 8 GHz clock through 50 ohm per side, AC-coupled, and
a 100 uA reference current.

## Lane on transistors

These figures come from CI's command (`.ci/run`, `signoff run` inside) in a fresh clone
of commit b94fee7 on 20 December 2026, one run of `benches/lane.py` per corner. The
victim sends PRBS7 from 0x5A and the aggressor PRBS9 from 0x1C3, 33.2 ps late, the worst
phase of a channel-only run (design review L8); 321.4 UI are simulated. The codes are
zero-forced by the bench from the front end's pulse at the corner, and the slicers
sample at the pulse's peak.

| figure | typ | slow | fast | cold | source |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared, eight HBT demultiplexer lines | 0 / 248 | 0 / 248 | 0 / 248 | 0 / 248 | schematic |
| error line: bit index against line 0, mismatches / samples | 0, 0 / 31 | 0, 0 / 31 | 0, 0 / 31 | 0, 0 / 31 | schematic |
| inner eye, worse summer, at the sampling instant against the selected threshold (mVppd, UI) | 286.4, 0.839 | 263.8, 0.835 | 307.5, 0.833 | 342.4, 0.855 | schematic |
| even / odd summer eye (mVppd) | 286.4 / 302.0 | 263.8 / 283.1 | 307.5 / 320.8 | 342.4 / 359.8 | schematic |
| worse eye against a zero threshold (mVppd) | 282.4 | 239.8 | 307.5 | 330.4 | schematic |
| energy per bit, whole tree counted (pJ/bit) | 11.73 | 10.53 | 12.95 | 10.67 | schematic |
| of which summers, slicers, muxes, retime and taps | 6.27 | 5.64 | 6.93 | 5.80 | schematic |
| of which dividers and HBT demultiplexers | 2.82 | 2.58 | 3.06 | 2.53 | schematic |
| of which clock buffers | 1.04 | 0.94 | 1.14 | 0.96 | schematic |
| of which bias, termination, CTLE | 0.70 | 0.63 | 0.77 | 0.66 | schematic |
| of which cml2cmos and CMOS tree | 0.89 | 0.73 | 1.04 | 0.70 | schematic |
| carried CMOS branch: errors / bits | 0 / 16 | not aligned (16 / 16) | 0 / 16 | not aligned (16 / 16) | schematic |
| first CMOS 1:2, set-up / hold at the latch's own closing edge (ps) | 104.9 / 191.5 | 84.9 / 81.9 | 121.2 / 255.5 | 61.4 / 88.5 | schematic |
| front end's pulse at summer E, hpre / h0 / h1 / h2 (mV) | 18.3 / 231.6 / 2.2 / -6.7 | 23.1 / 225.0 / 12.7 / -12.7 | 7.6 / 227.6 / -0.6 / -1.5 | 23.4 / 256.0 / 5.2 / -6.8 | schematic |
| residual ISI at summer E with the taps on, h-1 / h1 / h2 / h3 / h4 (mV), least squares | 41.0 / 14.4 / 6.1 / 10.2 / 11.1 | 42.2 / 23.6 / 6.2 / 10.3 / 11.2 | 32.1 / 14.0 / 6.9 / 9.5 / 9.1 | 44.7 / 15.5 / 0.5 / 8.5 / 9.1 | schematic |
| slicer aperture from the clock's closing edge (ps) | -5.65 | -6.31 | -4.78 | -6.31 | schematic |
| termination code and value (ohm) | 16, 99.7 | 22, 100.3 | 11, 99.2 | 20, 100.5 | schematic |
| CPU seconds per simulated bit, lane part | 2.59 | 3.64 | 3.46 | 3.37 | |

`signoff run` judged prbs16_typ, prbs16 (on the schematic; the drawn latch pair that
the row names is not in place yet), prbs16_bits, prbs16_lines, eye_height_slow,
eye_width_slow, energy_typ and the project row lane_cmos_errors met. The residual ISI
shows that taps zero-forced from a single pulse leave 6 to 11 mV at h2 to h4 (design
review L13); the codes that the logic finds on the model cancel them (below). The
carried CMOS branch does not align with line 0 at slow and cold, although its first 1:2
has set-up and hold to spare; the cause is open and listed. The CPU figure was taken with
up to eight simulations sharing the eight cores.

The eye plots are written by `benches/lane.py` in each lane run; these two are CI's run
of commit b94fee7 at typ and slow.

![eyes at the typical corner](plots/eye_typ.png)

![eyes at the slow corner](plots/eye_slow.png)

## Lane on the logic's codes

`make lane-logic` runs the logic on the model, takes the codes and the sampling phase it
finds, and runs the transistor lane on them (dev runs of branch `join` on 20 December, 257
UI). At typ the lane carried 0 errors in 184 bits with an eye of 393.2 mVppd and 0.876 UI;
the model's eye on the same bits was within 6.9 % in height and 3.5 % in width. At fast
the figures were 0 / 184, 406.1 mVppd, 0.865 UI, 6.6 % and 7.8 %. With the taps from the
logic, the residual ISI at h2 to h4 fell to -3.0, -0.9 and -0.1 mV at typ. This lane is
not yet CI's because at typ it spends 12.05 pJ/bit and its span held no clean CMOS word,
and slow and cold were not run.

## Model and logic

The model figures come from the `model` bench in CI's run of commit b94fee7. Each corner
measures the blocks on transistors (a least-squares fit of the victim and crosstalk
pulses at 16 phases per UI over a 240-bit PRBS7 run of the front end with the aggressor
on, the threshold and tap curves, the settling times and the front end's noise), trains
the logic on the model at every phase, keeps the phase with the highest eye, and then
runs PRBS31.

| figure | typ | slow | fast | cold | source |
|---|---|---|---|---|---|
| sampling phase (sixteenths of a UI from the fitted main cursor) | 0 | 1 | 15 | | model |
| training, reset to frozen codes, aggressor on (us) | no figure: rotation 0 fails | 139.5 | no figure: rotation 0 fails | no figure | model |
| training at HBT rotations 1 to 7 (us) | 140.5 to 143.0 | | | | model |
| PRBS31 errors / bits after training | 0 / 1,000,696 | 0 / 1,000,696 | 0 / 1,000,696 | no figure | model |
| eye with the DFE on (mVppd, UI) | 419.4, 0.905 | 386.7, 0.911 | 432.9, 0.915 | | model |
| eye with the DFE off (mVppd, UI) | 320.1, 0.881 | 299.5, 0.896 | 358.3, 0.885 | | model |
| horizontal margin at 1e-12 (UI) | 0.763 | 0.765 | 0.776 | | model |
| front end's input noise, rms, from `.noise` (mV) | 1.37 | 1.41 | 1.32 | | schematic |
| threshold step (mV per code) | 2.00 | | | | schematic |
| tap step (mV per code) | 0.98 | 0.95 | 1.01 | | schematic |
| tap code settling to 1 % (ns) | 5.04 | 3.80 | 6.35 | | schematic |

The error counts and the margin are model estimates, for the front end's measured noise
and an assumed 0.5 ps rms of clock jitter; a million bits prove no rate below about 1e-6.
In CI's run of b94fee7 the threshold sweep did not reach code -200 at cold, so the model
did not run there. With the sweep's window widened (notes/params-threshold-window-cold.md),
a dev run of the model bench at every corner on the final commit gave, at cold, 0 errors
in 1,000,696 PRBS31 bits, an eye of 447.4 mVppd and 0.905 UI with the DFE on (356.9
without) and a margin of 0.766 UI; typ was unchanged and fast read 445.5 mVppd. At typ,
fast and cold the logic fails its line
alignment at rotation 0 when the code settling is 4.6 ns or more, so training_time has no
figure there; both are listed in `signoff/pending`.

The training trace below comes from `make training-plot` (model, the logic bench's own
parameters at typ): offset trim of the five slicers in the first 10 us, then LMS, with
the error threshold alternating between trim + dLev + h1 and trim + dLev - h1.

![training on the model](plots/training_typ.png)

The logic bench (CI's run) closes calibration and LMS around the model in its own cases:
0 failed checks, 2 calibration failures reported where offsets were beyond the DAC's
range, 0 tap sign errors. The reset test in Icarus leaves 0 outputs unknown. A Yosys
synthesis on the kit's typical library (dev run, `make rtl-synth`) gave 11,085 cells, of
which 1,997 flip-flops, in 0.189 mm2.

## Blocks

| figure | typ | slow | fast | cold | source |
|---|---|---|---|---|---|
| termination after the logic's search (code, ohm) | 15, 101.7 | 24, 96.95 | 8, 106.67 | 22, 96.84 | schematic, CI's run of b94fee7 (`term`) |
| termination at the middle code 16 (ohm) | 99.65 | 111.92 | 88.71 | 108.54 | schematic, same run |
| CTLE boost at 8 GHz over DC, committed code 4, loaded by the summers (dB) | | 8.03 | | | schematic, same run (`ctle`, judged at slow) |
| h1 loop slack (ps) and errors at nominal timing | 48, 0 / 42 | 44, 0 / 42 | 52, 0 / 42 | 48, 0 / 42 | schematic, same run (`spec_pair`) |
| threshold step (mV per code) and worst slope error | 2.001, 0.49 % | 2.002, 1.39 % | 1.98, 1.56 % | | schematic, dev runs of `slicer` |
| tap step (mV per code), range (mV), settling to 1 % (ps) | 0.995, 62.5, 89 | 0.969, 60.6, 101 | | | schematic, dev runs of `summer` |
| summer tail cascode / tap pair VBC (V) | | 0.240 / 0.281 | | 0.273 / 0.262 | schematic, dev runs of `summer` |
| whole CMOS tree: errors, lines compared | 0, 64 (and 8 error lines) | not run | 0, 64 | not run | schematic, dev runs of `make tree` |
| whole tree, worst first-1:2 set-up / hold (ps) | 117.4 / 175.7 | | 129.5 / 241.5 | | schematic, same runs |
| whole tree, output delay after the rising ck250 (ns) | 0.179 to 0.191 | | 0.128 to 0.135 | | schematic, same runs |
| whole tree, worst thin-oxide terminal difference (V) | 1.257 | | 1.321 | | schematic, same runs |
| latch residual offset after trim, worst of five (mV), 8 samples | 1.96 (7 of 8 samples) | not run | not run | not run | schematic, dev run of `make latch` |
| latch raw offset, worst of five (mV) | 63.6 | | | | schematic, same run |

The calibrated termination follows vcc because `term_cal` compares its replica with a
fraction of vcc, so it lands near 97 ohm at the low supply and 107 ohm at the high one.
The tree's output window committed for the logic's flow is 0.08 to 0.40 ns after the
rising ck250 (`rtl/tree_window.sdc`).

## Channel of the benches

The bench channel is a coupled RLGC model of a board trace and connector (victim and
aggressor pairs), generated by `benches/parts/channel_fit.py`. With 50 ohm a side and
200 fF at each end it has 16.00 dB of differential loss at 8 GHz (9.53 dB at 4 GHz,
3.98 dB at 1 GHz) and -35.00 dB of far-end crosstalk from the aggressor pair at 8 GHz.
Its pulse response agrees with an FFT of its S21 within 0.12 % of the peak
(`benches/channel_check.py`). No compliance with any standard is claimed.

![channel loss](plots/channel_loss.png)

## Known limits of this cut

- The carried CMOS branch does not align at slow and cold in the lane.
- The whole-tree bench puts 1.321 V across two thin-oxide devices at fast (limit
  1.32 V), and the tree and latch benches run outside CI for their cost.
- The lane of CI runs on zero-forced codes; the logic's codes hold at typ and fast in
  dev runs but cost 12.05 pJ/bit at typ.
- The logic fails its line alignment at rotation 0 with long code settling, and the
  parameter measurement does not reach code -200 at cold.
- `term_cal` is not placed in the slice, so its 0.7 mA is not in the lane's energy.
- The operating point converges only with gmin steps of 100 and nodesets; the lane runs
  its transient under KLU from a sparse-solver operating point.
