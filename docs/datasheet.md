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
of commit 6b3fd19 on 20 December 2026, one run of the `lane` bench per corner. Each run
measures the blocks at its corner, trains the logic on the model, and then runs the whole
transistor slice on the codes the logic found, with its slicers sampling at the model's
phase. The victim sends PRBS7 from 0x5A and the aggressor PRBS9 from 0x1C3, 33.2 ps late,
the worst phase of a channel-only run (design review L8). The dividers leave reset at
0.7 ns, and 239.4 UI are simulated.

| figure | typ | slow | fast | cold | source |
|---|---|---|---|---|---|
| codes found by the logic: term, +h1 threshold E, error threshold, taps 2 / 3 / 4 | 15, 7, 139, -1 / 7 / 5 | 24, 18, 139, -10 / 0 / 4 | 8, 11, 147, 5 / 7 / 4 | 22, 8, 129, -9 / 3 / 2 | model |
| PRBS7 errors / bits compared, eight HBT demultiplexer lines | 0 / 168 | 0 / 168 | 0 / 168 | 0 / 168 | schematic |
| carried CMOS branch: errors / bits, two words at the reset's boundary | 0 / 16 | 0 / 16 | 0 / 16 | 0 / 16 | schematic |
| first CMOS 1:2, set-up / hold at the latch's own closing edge (ps) | 90.9 / 203.8 | 74.0 / 81.6 | 99.9 / 253.7 | 70.3 / 87.4 | schematic |
| inner eye, worse summer, at the sampling instant against the selected threshold (mVppd, UI) | 377.4, 0.876 | 360.7, 0.896 | 402.8, 0.865 | 398.6, 0.879 | schematic |
| even / odd summer eye (mVppd) | 385.1 / 377.4 | 360.7 / 369.7 | 402.8 / 412.5 | 402.8 / 398.6 | schematic |
| worse eye against a zero threshold (mVppd) | 349.4 | 288.7 | 359.0 | 362.0 | schematic |
| model's eye against the lane's on the same bits, height / width | 9.3 % / 4.1 % | 4.9 % / 0.7 % | 8.6 % / 7.6 % | 11.8 % / 2.2 % | model and schematic |
| error line: mismatches / samples at 8 bits after line 0's | 0 / 24 | 0 / 24 | 1 / 24 | 0 / 24 | schematic |
| energy per bit, whole tree counted (pJ/bit) | 11.31 | 10.14 | 12.60 | 10.10 | schematic |
| of which summers, slicers, muxes, retime and taps | 5.69 | 5.12 | 6.36 | 5.18 | schematic |
| of which dividers and HBT demultiplexers | 2.93 | 2.67 | 3.21 | 2.59 | schematic |
| of which clock buffers | 1.06 | 0.96 | 1.18 | 0.98 | schematic |
| of which bias, termination, CTLE | 0.72 | 0.65 | 0.80 | 0.67 | schematic |
| of which cml2cmos and CMOS tree | 0.89 | 0.72 | 1.03 | 0.69 | schematic |
| front end's pulse at summer E, hpre / h0 / h1 (mV) | 32.1 / 261.1 / 15.9 | 33.9 / 244.2 / 23.9 | 26.6 / 270.1 / 13.1 | 31.6 / 277.3 / 20.5 | schematic |
| slicer aperture from the clock's closing edge (ps) | -3.62 | -3.43 | -2.97 | -4.28 | schematic |
| CPU seconds per simulated bit, lane part | 3.24 | 3.24 | 2.57 | 2.58 | |

`signoff run` judged prbs16_typ, prbs16 (on the schematic; the drawn latch pair that the
row names is not in place yet), prbs16_bits, prbs16_lines, eye_height_slow,
eye_width_slow, energy_typ, model_eye_height, model_eye_width and the project row
lane_cmos_errors met. The slicers now have their own latch at 0.15 V per side
(notes/error-slicer-memory.md), which took the error slicer's memory at typ from 16.7 mV
(a dev run of the `error_slicer` bench on the earlier latch, commit c53a576) to the
figure in the table of blocks; the project row lane_error_line is met at typ, slow and cold and misses at fast
by one sample, where two samples 0.1 mV apart, one after a one and one after a zero, fall
either side of the trip. The lane writes the logic's codes 1.6 ns before its energy
window, while the bias line still recovers from the code step and from the power-up, so
its energy reads high, by about 0.58 pJ/bit at typ by a lead-in run (notes/lane-energy.md).
The CPU figure was taken with CI's benches sharing the eight cores.

The eye plots are written by the lane bench in each run; these two are from the same
run at typ and slow.

![eyes at the typical corner](plots/eye_typ.png)

![eyes at the slow corner](plots/eye_slow.png)

## Model and logic

The model figures come from the `model` bench in the same CI run. Each corner measures
the blocks on transistors (a least-squares fit of the victim and crosstalk pulses at 16
phases per UI over a 120-bit PRBS7 run of the front end with the aggressor on, the
threshold and tap curves, the settling times and the front end's noise), trains the
logic on the model at every phase, keeps the phase with the highest eye, trains at each
of the eight rotations of the lines and then runs PRBS31.

| figure | typ | slow | fast | cold | source |
|---|---|---|---|---|---|
| sampling phase (sixteenths of a UI from the fitted main cursor) | | 7 | 7 | 7 | 6 | model |
| training, reset to frozen codes, aggressor on, worst of eight rotations (us) | | 142.5 | 139.5 | 143.0 | 143.1 | model |
| trainings that ended in a reported failure, of nine | 0 | 0 | 0 | 0 | model |
| PRBS31 errors / bits after training | 0 / 1,000,696 | 0 / 1,000,696 | 0 / 1,000,696 | 0 / 1,000,696 | model |
| eye with the DFE on (mVppd, UI) | | 407.8, 0.911 | 378.3, 0.902 | 437.3, 0.923 | 440.4, 0.891 | model |
| eye with the DFE off (mVppd, UI) | | 342.3, 0.882 | 293.1, 0.890 | 384.4, 0.891 | 319.9, 0.886 | model |
| horizontal margin at 1e-12 (UI) | | 0.769 | 0.756 | 0.785 | 0.751 | model |
| front end's input noise, rms, from `.noise` (mV) | 1.37 | 1.41 | 1.32 | 1.34 | schematic |
| threshold step (mV per code) | 2.00 | 2.00 | 1.99 | 2.27 | schematic |
| tap step (mV per code) | 0.98 | 0.95 | 1.01 | 1.08 | schematic |
| tap code settling to 1 % (ns) | 5.04 | 3.80 | 6.33 | 4.59 | schematic |
| CPU seconds of the bench, of which the parameter part | | 201, 128 | 208, 136 | 228, 154 | 235, 161 | |

The error counts and the margin are model estimates, for the front end's measured noise
and an assumed 0.5 ps rms of clock jitter; a million bits prove no rate below about 1e-6.
The logic now aligns at every rotation: a trial waits out the stale words of the last
code write (notes/logic-align-rotation.md). The margin budget (`make budget`, model
document, section "Margin budget") leaves 139.7 mV per side at slow on the parameters of
CI's run of commit 2d1a8b7.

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
| termination after the logic's search (code, ohm) | 15, 101.7 | 24, 96.95 | 8, 106.67 | 22, 96.84 | schematic, CI's run of 6b3fd19 (`term`) |
| CTLE boost at 8 GHz over DC, committed code 4, loaded by the summers (dB) | | 8.03 | | | schematic, same run (`ctle`, judged at slow) |
| h1 loop slack (ps) and errors at nominal timing | 48, 0 / 42 | 40, 0 / 42 | 48, 0 / 42 | 44, 0 / 42 | schematic, same run (`spec_pair`) |
| threshold step (mV per code), full scale (mV) | 2.000, +-512.5 | 2.000, +-510.8 | 1.981, +-507.7 | 2.290, +-586.8 | schematic, same run (`slicer`) |
| slicer DAC: highest bit-switch source, sign pair VCE (V) | 1.142, 1.329 | 1.127, 1.259 | 1.167, 1.400 | 1.011, 1.316 | schematic, same run |
| error slicer: trip after a zero less trip after a one, and trip above its DC curve (mV) | 3.76, 25.17 | 8.62, 27.51 | 1.90, 25.82 | 8.82, 26.31 | schematic, same run (`error_slicer`) |
| tap step (mV per code), range (mV), settling to 1 % (ps) | 0.995, 62.5, 89 | 0.969, 60.6, 101 | | | schematic, dev runs of `summer` |
| summer tail cascode / tap pair VBC (V) | | 0.240 / 0.281 | | 0.273 / 0.262 | schematic, dev runs of `summer` |
| whole CMOS tree: errors, lines compared | 0, 64 (and 8 error lines) | 0, 64 (and 8 error lines) | 0, 64 (and 8 error lines) | 0, 64 (and 8 error lines) | schematic, `signoff sim` of CI's bench tree on commit fc483ef |
| whole tree, worst first-1:2 set-up / hold (ps) | 103.5 / 175.2 | 91.8 / 62.4 | 109.4 / 236.9 | 85.8 / 71.4 | schematic, same runs |
| whole tree, output delay after the rising ck250 (ns) | 0.178 to 0.192 | 0.255 to 0.274 | 0.128 to 0.135 | 0.253 to 0.270 | schematic, same runs |
| whole tree, worst thin-oxide terminal difference (V) | 1.2446 | 1.2155 | 1.3071 | 1.2015 | schematic, same runs |
| tree bench, CPU per corner (s) | 419 | 485 | 637 | 648 | same runs, two at a time on the shared machine |
| latch residual offset after the logic's trim, worst of five slicers and of eight samples; worst raw offset (mV) | 8.64; 97.9 | 12.49, and beyond 14 in two samples (15.3 and 21.5 with a wider ramp by hand); 68.9 | 5.49; 75.3 | 7.14; 89.3 | schematic, dev runs of the `latch` bench on commit b4c74f7 (typ, fast, cold) and 6331657 (slow) |

The latch bench runs the logic's offset rule on the slicers with the kit's mismatch and
reads each slicer's trip after a ramp up and after a ramp down at the code where the rule
stops. Over eight samples per corner the worst residual stays under the 6 mV of row
latch_offset_trimmed at fast only: two samples end above it at typ, three at cold and four
at slow, where in two more a slicer did not turn within the bench's ramp. A slicer's
latch keeps its last decision, and after a long run of one decision its trip has moved,
so the rule stops where that moved trip meets the held input, away from the trips that
shorter runs see (notes/latch-trim-bench.md).

The first 1:2's capture latches have a storage pull-up of 0.4 um per unit of k, which
slows their storage node's rise and with it the kick that the output inverter's
gate-drain capacitance put past vdd (1.3214 V at fast before, notes/cmos-latch-stress.md).
The worst thin-oxide device at fast is now a storage node's NMOS in the tree's 500 MHz
divider, 12.9 mV under the limit.

The tree bench runs in CI at every corner. Bench clocks at 2 GHz drive the slice's 2 GHz
followers, the 1 GHz divider and the launch latches, and each of the nine lines carries
a PRBS7 period from its own start. The transient starts from a held state with the reset
asserted, and 16 words of 8 bits per line are compared, so every output sees 16 bits
with both changes. Its cost depends on the machine's load: the same deck took 377 to
438 CPU s per corner in an earlier run of commit 58742b4 and 493 s at typ in a later run
of commit ccac9d9, against the 480 s of the CI budget (notes/tree-step.md,
notes/tree-held-start.md). The followers' sinks read 1.2735 V at fast here. In the
earlier bench, where the slice's own 4 GHz divider drove them, a follower sink read
1.3116 V at fast, so the tree bench no longer judges those sinks as the slice drives
them.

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

## Crossed corners

Outside CI, `make crossed` runs the blocks' shortest benches at eight corners that cross
process, temperature, supply and passives beyond the four locked ones
(`benches/crossed.toml`; notes/crossed-corners.md holds the table, schematic, dev runs
of 20 December). The front-end blocks held every row there. The slicer front's DAC
switches reached 1.372 V at ss, 105 C and the high supplies, and now stay at 1.286 V or
less with their sign bases on a diode. The tree read 1.3234 V at ff, -40 C with
worst-case passives, 1.3088 V after the first 1:2's fix, and 1.3079 V with every tree
row met on the bench that CI now runs (`signoff sim` of `benches/crossed.toml`, commit
ccac9d9). The loop bench's one wrong bit at ss, 105 C with best-case passives was the
bench's: it timed the aperture on rising inputs only, and the bits the loop judges fall
after a run of ones; with falls timed, the loop holds 40 ps or more and no error at
every crossing. The latch bench, which now runs the logic's trim rule on the circuit,
has not been run at the crossings. Each open case is listed in `signoff/pending`.

## Known limits of this cut

- The error slicer keeps some memory of its last decision (table of blocks), so the
  error line mismatches one sample in 24 at fast; it also decides above its DC curve,
  which the model leaves out.
- The slicers' latches keep their last decision, so the logic's offset trim on a held
  input stops away from the trip that random data meet (row latch_offset_trimmed, table
  of blocks).
- The model bench and the lane are over their CPU shares (tables above), and so is the
  tree bench when the machine is loaded.
- `term_cal` is not placed in the slice, so its 0.7 mA is not in the lane's energy, and
  the lane's energy reads high while its bias line recovers.
- The operating point converges only with gmin steps of 100 and nodesets; the lane runs
  its transient under KLU from a sparse-solver operating point.
