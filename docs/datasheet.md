# korspec datasheet

korspec receives 16 Gb/s NRZ data from a differential pad and hands the host a 128-bit
word at 125 MHz. It is half-rate, with a CTLE, two CML summers with three signed tail
taps, a look-ahead decision for the first post-cursor, an HBT 1:4 demultiplexer per
phase, a CMOS tree to 72 lines at 250 Mb/s and the logic that calibrates and trains the
slice. Every figure below names its source. "Schematic" is the transistor netlist that
xschem writes from the schematics in `cells/`, with estimated wire loads, simulated in
ngspice 45 with the IHP SG13G2 models of the corner. One block is drawn: `latch_pair`,
each phase's two sampling latches and h1 mux. "Extracted pair" means a run in which that
block is its layout's capacitance extraction and the rest is schematic; the lane and
every bench that holds the pair run that way. "Model" is the real-number model
`rx_model`, with parameters measured on the schematic at the same corner.

## Operating conditions

| corner | process | vcc (HBT CML) | vdd (CMOS) | junction temperature |
|---|---|---|---|---|
| typ | tt | 2.5 V | 1.2 V | 27 C |
| slow | ss, resistors, capacitors and HBT worst case | 2.375 V | 1.14 V | 105 C |
| fast | ff, best case | 2.625 V | 1.26 V | -40 C |
| cold | ss, worst case | 2.375 V | 1.14 V | -40 C |

The bench supplies a differential 8 GHz clock through 50 ohm per side, AC-coupled, and
100 uA reference currents, one into `bias`'s `iref` pin and one into `term_cal`'s. The
termination figures below assume exactly 100 uA into `term_cal`'s `iref`: the
reference's error adds to the calibrated termination one for one (section "Blocks").

## Lane on transistors

These figures come from CI's command (`.ci/run`, `signoff run` inside) in a fresh clone
of commit 9e7f10c on 21 December 2026, one run of the `lane` bench per corner, with the
extracted `latch_pair` in place in both phases and the rest of the slice on its schematics. Each run
measures the blocks at its corner, trains the logic on the model, and then runs the whole
transistor slice on the codes the logic found, with its slicers sampling at the model's
phase. The victim sends PRBS7 from 0x5A and the aggressor PRBS9 from 0x1C3, 25.4 ps late,
the worst phase of a channel-only run (design review L8). The pulses that the model runs
on are fitted on other start states, PRBS7 from 0x18 and PRBS9 from 0x14C, so the model
is compared with the lane on bits the fit never saw (design review M2). The dividers
leave reset at 0.7 ns, and 239.4 UI are simulated.

| figure | typ | slow | fast | cold | source |
|---|---|---|---|---|---|
| codes found by the logic: term, +h1 threshold E, error threshold, taps 2 / 3 / 4 | 15, 18, 135, -3 / 5 / 5 | 24, 24, 132, -9 / 1 / 4 | 8, 16, 137, 2 / 9 / 7 | 22, 21, 126, -10 / 2 / 2 | model |
| PRBS7 errors / bits compared, eight HBT demultiplexer lines | 0 / 168 | 0 / 168 | 0 / 168 | 0 / 168 | schematic, extracted pair |
| carried CMOS branch: errors / bits, two words at the reset's boundary | 0 / 16 | 0 / 16 | 0 / 16 | 0 / 16 | schematic, extracted pair |
| first CMOS 1:2, set-up / hold at the latch's own closing edge (ps) | 92.7 / 190.6 | 73.9 / 81.6 | 100.1 / 253.9 | 74.5 / 89.6 | schematic, extracted pair |
| inner eye, worse summer, at the sampling instant against the selected threshold (mVppd, UI) | 396.1, 0.882 | 345.5, 0.889 | 420.8, 0.869 | 414.9, 0.885 | schematic, extracted pair |
| even / odd summer eye (mVppd) | 396.1 / 401.0 | 349.7 / 345.5 | 420.8 / 421.7 | 414.9 / 415.1 | schematic, extracted pair |
| worse eye against a zero threshold (mVppd) | 338.6 | 295.0 | 357.4 | 346.3 | schematic, extracted pair |
| model's eye against the lane's on the same bits, height / width | 3.0 % / 4.4 % | 8.6 % / 2.0 % | 3.5 % / 7.8 % | 4.2 % / 2.7 % | model, and schematic with the extracted pair |
| bits on which the +h1 and -h1 slicers decided differently, phase E / O, of the bits read | 0 of 100 / 0 of 99 | 0 of 99 / 0 of 100 | 0 of 100 / 0 of 99 | 0 of 100 / 0 of 99 | schematic, extracted pair |
| error line: samples that must read one / zero, of 24 | 5 / 17 | 5 / 18 | 7 / 17 | 4 / 19 | schematic, extracted pair |
| energy per bit, whole tree counted (pJ/bit) | 11.25 | 10.07 | 12.51 | 10.16 | schematic, extracted pair |
| of which summers, slicers, muxes, retime and taps | 5.68 | 5.09 | 6.31 | 5.21 | schematic, extracted pair |
| of which dividers and HBT demultiplexers | 2.90 | 2.65 | 3.16 | 2.59 | schematic, extracted pair |
| of which clock buffers | 1.05 | 0.94 | 1.16 | 0.96 | schematic, extracted pair |
| of which bias, termination, CTLE, reference current | 0.74 | 0.67 | 0.81 | 0.69 | schematic, extracted pair |
| of which cml2cmos and CMOS tree | 0.87 | 0.73 | 1.06 | 0.71 | schematic, extracted pair |
| front end's pulse at summer E, hpre / h0 / h1 (mV) | 33.0 / 261.7 / 15.9 | 34.5 / 244.6 / 23.8 | 27.8 / 271.1 / 13.2 | 32.3 / 277.8 / 20.1 | schematic |
| slicer aperture from the clock's closing edge (ps) | -3.63 | -3.44 | -2.98 | -4.31 | schematic |
| path latency, summer to the logic's input (ns) | 6.99 | 7.64 | 6.54 | 7.56 | schematic |
| CPU seconds per simulated bit, lane part; CPU seconds of the bench | 5.35; 1,720 | 5.16; 1,740 | 3.35; 1,310 | 3.38; 1,332 | |

`signoff run` judged prbs16_typ, prbs16 (with the extracted pair in place, as the row
names it), prbs16_bits, prbs16_lines, eye_height_slow,
eye_width_slow, energy_typ, model_eye_height, model_eye_width and the project rows
lane_cmos_errors and lane_select_errors met. The speculation decided nothing in the lane:
the trained thresholds sit at +-31.7 to +-47.8 mV and every summer sample lies 99.7 mV or
more outside them, so the two slicers of a phase agreed on every bit read, and the select
check has no bit to judge (rows lane_spec_disagree_e and lane_spec_disagree_o, pending;
notes/lane-speculation.md). The drawn pair's own bench exercises the select on every
change of bit (section on the drawn block). The error line is judged against the trained threshold
within the summer's noise plus one step (3.33 to 3.62 mV); its 24 samples hold only 4 to
7 that must read one, against the 8 the bench needs, so it prints no mismatch figure
(rows lane_error_line and lane_error_ones, pending; notes/lane-error-line.md). The lane
writes the logic's codes 1.6 ns before its energy window, while the bias line still
recovers from the code step and from the power-up, so its energy reads high, by about
0.58 pJ/bit at typ by a lead-in run (notes/lane-energy.md). The CPU figures were taken
with CI's benches sharing the eight cores.

The eye plots are written by the lane bench in each run; these two are from the same
run at typ and slow.

![eyes at the typical corner](plots/eye_typ.png)

![eyes at the slow corner](plots/eye_slow.png)

## Model and logic

The model figures come from the `model` bench in the same CI run. Each corner measures
the blocks on transistors (a least-squares fit of the victim and crosstalk pulses at 16
phases per UI over a 120-bit PRBS7 run of the front end with the aggressor on, on the
fit's own start states; the threshold and tap curves, the settling times, the path
latency, the error slicer's shift and the front end's noise at summer E's output),
trains the logic on the model at every phase, keeps the phase with the highest eye,
trains at each of the eight rotations of the lines and then runs PRBS31.

| figure | typ | slow | fast | cold | source |
|---|---|---|---|---|---|
| sampling phase (sixteenths of a UI from the fitted main cursor) | 6 | 6 | 6 | 6 | model |
| training, reset to frozen codes, aggressor on, worst of eight rotations (us) | 143.3 | 143.2 | 143.1 | 143.4 | model |
| trainings that ended in a reported failure, of nine | 0 | 0 | 0 | 0 | model |
| PRBS31 errors / bits after training | 0 / 1,000,696 | 0 / 1,000,696 | 0 / 1,000,696 | 0 / 1,000,696 | model |
| eye with the DFE on (mVppd, UI) | 408.1, 0.917 | 373.4, 0.906 | 435.6, 0.931 | 426.1, 0.907 | model |
| eye with the DFE off (mVppd, UI) | 319.6, 0.883 | 269.1, 0.895 | 355.8, 0.894 | 320.6, 0.896 | model |
| horizontal margin at 1e-12 (UI) | 0.776 | 0.762 | 0.793 | 0.768 | model |
| front end's noise at summer E's output, rms, `.noise` from 10 MHz to 40 GHz (mV) | 1.38 | 1.42 | 1.33 | 1.35 | schematic |
| threshold step (mV per code) | 2.00 | 2.00 | 1.99 | 2.27 | schematic |
| tap step (mV per code) | 0.98 | 0.95 | 1.01 | 1.08 | schematic |
| tap code settling to 1 % (ns) | 5.14 | 3.90 | 6.43 | 4.69 | schematic |
| CPU seconds of the bench, of which the parameter part | 449, 381 | 512, 438 | 528, 441 | 524, 443 | |

The error counts and the margin are model estimates, for the front end's noise at summer
E's output over 10 MHz to 40 GHz (the table's noise row), which the model adds at each
summer's output, and an assumed 0.5 ps rms of clock jitter; a million bits prove no rate
below about 1e-6.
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
| termination after the logic's search (code, ohm) | 15, 101.7 | 24, 96.95 | 8, 106.67 | 22, 96.84 | schematic, CI's run of commit 9e7f10c (`term`) |
| CTLE boost at 8 GHz over DC, committed code 4, loaded by the summers (dB) | | 8.03 | | | schematic, same run (`ctle`, judged at slow) |
| h1 loop slack (ps) and errors at nominal timing | 40, 0 / 42 | 32, 0 / 42 | 44, 0 / 42 | 40, 0 / 42 | schematic, extracted pair, same run (`spec_pair`); slow from a dev run of commit edc2cd4, since CI's stopped there (notes/loop-bench-aperture-slow.md) |
| threshold step (mV per code), full scale (mV) | 2.000, +-512.5 | 2.000, +-510.8 | 1.981, +-507.7 | 2.290, +-586.8 | schematic, same run (`slicer`) |
| slicer DAC: highest bit-switch source, sign pair VCE (V) | 1.142, 1.329 | 1.127, 1.259 | 1.167, 1.400 | 1.011, 1.316 | schematic, same run |
| error slicer: trip after a zero less trip after a one, and trip above its DC curve (mV) | 5.51, 27.22 | 9.61, 28.63 | 1.36, 25.59 | 6.70, 26.59 | schematic, extracted pair in the bench's phases, same run (`error_slicer`) |
| tap step (mV per code), range (mV), settling to 1 % (ps) | 0.995, 62.5, 89 | 0.969, 60.6, 101 | | | schematic, dev runs of `summer` |
| summer tail cascode / tap pair VBC (V) | | 0.240 / 0.281 | | 0.273 / 0.262 | schematic, dev runs of `summer` |
| whole CMOS tree: errors, lines compared, bits per output | 0, 64 and 8 error lines, 16 | 0, 64 and 8, 16 | 0, 64 and 8, 16 | 0, 64 and 8, 16 | schematic, same run (`tree`) |
| whole tree, worst first-1:2 set-up / hold (ps) | 103.6 / 175.1 | 91.8 / 62.3 | 109.4 / 236.8 | 85.9 / 71.3 | schematic, same run |
| whole tree, output delay after the rising ck250 (ns) | 0.178 to 0.192 | 0.255 to 0.274 | 0.128 to 0.135 | 0.253 to 0.270 | schematic, same run |
| whole tree, worst thin-oxide terminal difference (V) | 1.2446 | 1.1855 | 1.3072 | 1.2015 | schematic, same run |
| clock buffer and dividers with the lane's loads, worst thin-oxide terminal difference (V) | 1.2175 | 1.1551 | 1.2778 | 1.1917 | schematic, same run (`clock`) |
| tree bench, CPU per corner (s) | 1,121 | 1,427 | 1,437 | 1,400 | same run, every core busy |
| latch residual offset after the logic's trim, worst of five slicers and of the samples; samples over 6 mV; worst raw offset (mV) | 7.13; 3 of 8; 51.1 | 12.58; 7 of 7; 79.8 | 5.49; 0 of 8; 40.8 | 8.68; 8 of 8; 50.0 | schematic, extracted pair, same run (`latch`) |

The latch bench runs the logic's offset rule on the slicers with the kit's mismatch and
reads each slicer's trip after a ramp up and after a ramp down at the code where the rule
stops. With the four data slicers' latches in the extracted pair, the worst residual
meets the 6 mV of row latch_offset_trimmed at fast and misses it at typ, slow and cold. A
slicer's latch keeps its last decision, and after a long run of one decision its trip has
moved, so the rule stops where that moved trip meets the held input, away from the trips
that shorter runs see (notes/latch-trim-bench.md). At slow one sample of eight stopped:
slicer E+'s own output was under 20 mV at the end of its hold at a code six steps from
the stop, which the bench takes for a slow latch; it is listed in `signoff/pending` and
not analysed yet. No sample needed the wider ramp. A sample cost 300 to 462 CPU s in
that run, with every core busy.

The first 1:2's capture latches have a storage pull-up of 0.4 um per unit of k, which
slows their storage node's rise and with it the kick that the output inverter's
gate-drain capacitance put past vdd (1.3214 V at fast before, notes/cmos-latch-stress.md).
The tree's worst thin-oxide figure at fast is 1.3072 V (CI's run of commit 9e7f10c); the
earlier run that named the device found a storage node's NMOS in the tree's 500 MHz
divider there.

The tree bench runs in CI at every corner. Bench clocks at 2 GHz drive the slice's 2 GHz
followers, the 1 GHz divider and the launch latches, and each of the nine lines carries
a PRBS7 period from its own start. The transient starts from a held state with the reset
asserted, and 16 words of 8 bits per line are compared, so every output sees 16 bits
with both changes. Its 7,097 time points are set by the 10 ps step limit of its study
(notes/tree-step.md); they cost 377 to 648 CPU s per corner on an earlier machine and
1,399 to 1,669 s in this run, against the 480 s of the CI budget. The clock bench runs
the slice's own clock buffer and HBT dividers with the lane's loads, so it judges the
4 GHz divider's follower sinks that the tree bench's bench clocks no longer drive.

`term_cal`'s replica carries 2.5 times the current into its `iref` pin, and the logic's
search stops where the replica's drop meets 0.16 vcc, so the calibrated termination is
proportional to vcc over that current. With exactly 100 uA into `iref`, as in every
bench here, it lands near 97 ohm at the low supply and 107 ohm at the high one. An error
of the reference current adds to the termination one for one and is not in the table's
figures: a reference about 3 % low takes the termination at fast to the 110 ohm of the
specification's row "Differential termination after calibration", and one about 8 % high
takes it at cold to the row's 90 ohm.
The tree's output window committed for the logic's flow is 0.08 to 0.40 ns after the
rising ck250 (`rtl/tree_window.sdc`).

## Drawn block: latch_pair

`latch_pair` holds one phase's +h1 and -h1 sampling latches and its h1 mux: two HBT CML
latches at 1.2 mA and 0.15 V per side, and a 2:1 mux at 1.2 mA and 0.3 V per side, 22
npn13G2, six rppd loads and three nMOS tails. The slicer fronts, the retime latch and the
follower stay outside it, in the `spec_pair` level, and the error slicer keeps its own
front and latch. `layout/latch_pair.py` draws it with the kit's npn13G2 cell and its
rppd and nMOS PCells, every wire and via placed by coordinates (notes/latch-pair-layout.md).
The two latches are mirrored halves with equal wiring node for node, each hold pair is a
cross-quad, and the clock and select lines run between gnd shields. Every connection is
sized for its branch's full 1.2 mA at DC, against the kit's 0.4 mA per via
(notes/layout-current-per-via.md).

![latch_pair layout](plots/latch_pair_layout.png)

| figure | value | source |
|---|---|---|
| DRC, kit deck (antenna and density rules not run) | no violation | layout, CI's run of commit 9e7f10c (`signoff run signoff/latch_pair.toml`) |
| LVS | 31 devices and 13 ports match | same run |
| area | 2869.1 um2 (71.0 by 40.41 um) | same run |
| wiring capacitance, whole cell, capacitance-only extraction | 184.8 fF | same run |
| wiring per line: ckp / ckn, qap / qan, outp / outn, selp / seln, ap / an (fF) | 23.36 / 23.34, 13.27 / 13.29, 6.06 / 6.06, 6.69 / 6.69, 2.46 / 2.56 | extraction of commit 3069f28 (notes/latch-pair-layout.md) |

The pair bench (`benches/pair.py`, row pair_errors) closes two phases' pairs in the
look-ahead loop at 16 Gb/s: slicer fronts at code 32, retime latches and followers from
the schematics, CK8 with 20 ps edges through 50 ohm per side into the slice's clock
buffer, and a summer output of 100 mV main cursor and 64 mV first post-cursor through
160 ohm per side, so that a wrong select turns a change of bit into an error. It
compares 128 bits of PRBS7 at each retime latch's own edges (notes/pair-bench.md).

| figure | typ | slow | fast | cold | source |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared (row pair_errors) | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | extracted pair, CI's run of commit 9e7f10c (`pair`) |
| loop slack at the retime latch's own closing edge (ps) | 38.78 | 25.68 | 46.83 | 38.27 | same run |
| retime output after its opening edge, the slicer's decision and the mux included (ps) | 23.70 | 36.83 | 15.66 | 24.20 | same run |
| least input lead at the slicer pins (ps) | 9.68 | 9.53 | 9.77 | 9.69 | same run |
| slicer clock buffer delay, rising (ps) | 15.70 | 19.12 | 12.73 | 16.93 | same run |
| CPU seconds of the bench | 79 | 72 | 104 | 103 | same run, every core busy |

`signoff run signoff/latch_pair.toml` gave SIGNOFF PASS in that run: DRC, LVS, the
extraction, the locked row pair_errors at every corner and the layout fault
`latch_pair_select_swap` (the select pair's bases on each other's line), which LVS caught.

On the pair's schematic at slow (dev run of commit d2ab890, `signoff sim
signoff/latch_pair.toml pair --corner slow --schematic`) the bench read 0 errors in 128
bits, 35.45 ps of loop slack, the retime output 27.04 ps after its opening edge and a
clock buffer delay of 14.26 ps. The extraction adds 23 fF to each clock line, 13 fF to
each latch output and 6 fF to each mux output: it takes 9.8 ps of the slack, delays the
retime output by as much and the buffer by 4.9 ps. The buffer delays the retime latch's
edges as much as the slicers', so its own delay does not enter the slack.

## Channel of the benches

The bench channel is a coupled RLGC model of a board trace and connector (victim and
aggressor pairs), generated by `benches/parts/channel_fit.py`. With 50 ohm a side and
200 fF at each end it has 16.00 dB of differential loss at 8 GHz (9.53 dB at 4 GHz,
3.98 dB at 1 GHz) and -35.00 dB of far-end crosstalk from the aggressor pair at 8 GHz.
Its pulse response agrees with an FFT of its S21 within 0.12 % of the peak
(`benches/channel_check.py`). No compliance with any standard is claimed.

![channel loss](plots/channel_loss.png)

## Crossed corners

Outside CI, `make crossed` runs the blocks' shortest benches at nine corners that cross
process, temperature, supply and passives beyond the four locked ones
(`benches/crossed.toml`; notes/crossed-corners.md holds the table, schematic, dev runs
of 20 and 21 December, all before the latch pair was drawn, so on its schematic). The front-end blocks held every row there. The slicer front's
DAC switches reached 1.372 V at ss, 105 C and the high supplies, and now stay at 1.286 V
or less with their sign bases on a diode. The tree read 1.3234 V at ff, -40 C with
worst-case passives, and 1.3088 V after the first 1:2's fix. At ff, 105 C with best-case
passives and the high supplies (fast_hot_high, design review M4) the follower and
clock-buffer sinks reached 1.393 V and the summer's balanced-pair node 1.334 V; with the
sinks' larger drops and the summer's wider bleed the clock bench reads 1.269 V, the
summer 1.274 V and the slicer 1.287 V there (commit 92b2187), and the tree bench that CI
runs read 1.3038 V with every tree row met, run by hand with a longer time-out (commit
5889d6f). The loop bench's one wrong bit at ss, 105 C with best-case passives was the
bench's: it timed the aperture on rising inputs only; with falls timed, the loop holds
40 ps or more and no error at every crossing.

The lane ran at slow_cold_rcnarrow and met every locked row: 0 errors in 168 bits,
304.7 mVppd and 0.873 UI at the sampling instant, 10.302 pJ/bit, the model's eye within
5.0 % and 6.1 % (commit 5bb1d45). At fast_hot_high its parameter part ran and then the
lane's own operating point failed, and at slow_hot_high so did the latch bench's start
point; both stand in `signoff/pending` with what was tried.

## Known limits of this cut

- The error slicer keeps some memory of its last decision and decides above its DC curve
  (table of blocks). The model carries the shift as one constant per corner, and the
  error line in the lane holds too few samples that must read one to be judged.
- The slicers' latches keep their last decision, so the logic's offset trim on a held
  input stops away from the trip that random data meet, and row latch_offset_trimmed
  misses at typ, slow and cold (table of blocks).
- In the lane the +h1 and -h1 slicers never disagreed, so the look-ahead select is not
  exercised there; the drawn pair's bench exercises it on every change of bit.
- CI took 464 CPU minutes and 63.3 minutes of wall time on this machine's eight cores
  (run of commit 9e7f10c), against the plan's 200 and 60; the latch, lane, tree and model
  benches are each over their shares (`signoff/pending`, rows lane_cost, model_cost,
  tree_cost, review_P4).
- Only the latch pair is drawn; every other block is simulated from its schematic with
  estimated wire loads, and the crossed corners ran before the pair was drawn.
- `term_cal` is not placed in the slice, so its 0.7 mA is not in the lane's energy, and
  the lane's energy reads high while its bias line recovers.
- The operating point converges only with gmin steps of 100 and nodesets; the lane runs
  its transient under KLU from a sparse-solver operating point. At the hot, high-supply
  crossings the lane's and the latch bench's operating points fail.
