# Latch bench: the logic's trim rule on the circuit

The latch bench (`benches/latch.py`, bench `latch` of `signoff/korspec.toml`) holds rows
latch_offset_trimmed and latch_offset_raw. It runs the offset rule of `rx_offcal` on the
transistor circuit with the kit's mismatch, and reads the slicers' trips at the code where
the rule stops. The earlier bench applied the rule to a straight line through one measured
trip and took the mean of a rising and a falling ramp as the trip, so its figure stayed
under one code step and could not show the slicers' memory of their last decision.

## Circuit

Every run of a sample simulates the same circuit, so every run draws the same mismatch:
the bias cell, the clock buffer on an AC-coupled 8 GHz clock, both summers on transistors
and muted, both look-ahead pairs with their muxes and retime latches, the error slicer with
its mux and retime latch, the parked dummy front on summer O, and the next stages (tap
delay latches, the error decimator's first latch). Taps 2, 3 and 4 at full scale carry the
bench's input into each summer through 16.7 ohm per side, so that each tap sees 50 ohm;
with the tap input at zero the summers present the held input, their own output with the
kit's mismatch. The mismatch circuit's own operating point needs true gmin stepping, so
every run starts from the nominal circuit's operating point at code 0
(notes/latch-mismatch-op.md) and steps its codes 50 ps in.

## Method

A sample takes three transient runs, one more with a second walk and one more with a
wider ramp.

1. The probe run holds every code at 0, then steps the tap input, then puts every code at
   64. Each slicer's own decision at code 0 gives the rule's direction. Its front output
   just before the closing edge, at code 0 and at code 64, gives the code at which the
   front crosses zero on the held input, the front's gain and the threshold step.
2. The walk run steps the five slicers together by one code from 15 codes short of that
   prediction, 36 codes in the rule's direction. Each code is held for two samples and
   the second is counted; at a step of one code the front has not settled by the first
   (next section). A data slicer's decision is read at its own output 5 ps before its
   latch reopens, which is where the retime latch behind its mux takes it, and counted
   by its sign: at slow an output near the trip is still small there, and the retime
   latch regenerates it. X's decision is counted through its mux and retime latch, and
   where its own output has resolved to half its swing the two must agree. Then the four
   data slicers' muxes are checked with the other phase parked: the +h1 slicer of a
   phase decides ones at full scale and the -h1 slicer zeros, and with the other phase
   at -100 the mux must pass the ones, at +100 the zeros.
3. `korspec.offcal.trim`, the logic's rule, runs from code 0 on one decision per code.
   The codes between 0 and the walk's first are taken to decide as code 0, which the
   walk's first code must confirm. A stop outside the walk walks that slicer again once,
   over the codes where the stop must lie (up to the code 64 of the probe run, with a
   margin, when the decision had turned there); a second miss stops the bench.
4. The ramp run puts every slicer at its stop code, and ramps each summer's output from
   14 mV under its held level to 14 mV over it and back, 18 samples per half. The trip on
   each half is the midpoint of the two samples between which the slicer's own decision
   turns. A slicer whose decision holds over a whole half has its trip beyond the ramp,
   and a second ramp run reads it again over 30 mV per side, 38 samples per half. Both
   ramps rise by 0.8 mV per UI, and their falling halves differ in slope by 1.5%, since
   the ramp's rate is part of the history that the latch's memory sees. The other
   slicers keep the trips of the first ramp. The residual of a slicer is the larger of |up - level| and |down - level|, with
   the level held during its walk, and `latch.residual_mv` is the worst of the five. The
   raw offset is the mean of the two trips less the front's step times the stop code.

The bench stops without figures when a summer's held level moves by more than 2 mV
between the runs, when a walk's output is under 20 mV at the end of its hold more than
five codes from the stop, when more than a quarter of a ramp's outputs are, when a ramp
turns a slicer's decision other than once or three times, when the wider ramp does not
turn it at all, when a mux does not pass its slicer, and
when the rule does not stop. The unit tests (tests/test_latch_bench.py) hold a model
latch whose trip follows its last decision: 9 mV of memory takes the figure above 6 mV,
while the same latch without memory trims within one step and the mean of the two trips
stays within 6 mV. They also hold a stuck and a swapped mux, a slicer that never turns, a
walk cut short, a front that rises with the code, a shifted clock and garbled, stuck,
swapped or short ramps, and a model ramp whose slicer trips 15 mV from the held level,
which the wider ramp reads within one sample's step, and 31 mV from it, which stops the
bench.

## Failures met while building it

| seen | cause | fix |
|---|---|---|
| With one decision per code, a slicer turned for one sample at code -16 and then kept the new decision | at a carry such as 15 to 16 the DAC kicks the front by up to 4 mV, and one sample after a step of one code the front is still up to 1.7 mV off | each code is held two samples and only the second is counted |
| The walk's first code already decided against code 0, or the rule ran past the walk's end | the front's zero is not the slicer's trip: the sampling latch adds 4 to 10 mV at the front output (12 to 30 mV at the summer), and mostly in the rule's direction, since the same offset sets the decision at code 0 | the walk starts well short of the prediction and runs long; a slicer whose stop lies outside is walked again once |
| The nominal operating point at the walk's first codes failed ("timestep too small" at the clock buffer) | the start state was solved at the run's own codes | one start state at code 0 for every run |
| A unit test's mux output stuck high passed a check in which both slicers of a phase decided ones | the checks read ones only | the +h1 slicer decides ones and the -h1 slicer zeros at both checks of a phase, so the mux output turns with its select alone |
| At typ and slow, samples stopped on a walk's output under 20 mV at the end of its hold | where the trip meets the held input the latch has not regenerated by then, at slow over several codes (20 mV four codes from the stop) | the decision counts by its sign within five codes of the stop |
| At slow one ramp stopped on X's output at 6 mV, 10 mV past its trip, and another on X turning three times | E+ and E- turned on the same summer at those samples and kicked X back | a ramp leaves out up to a quarter of its outputs when they are under 20 mV, and a decision that turns three times gives three trips, of which the residual takes the farthest |
| At typ a second walk of 36 codes took a sample to 114 CPU s | E-'s latch put its stop 30 codes past the front's prediction | a second walk ends six codes past code 64 when the probe saw the decision turn there |
| At slow two samples stopped without figures on a slicer whose decision held ones over the whole rising ramp | their trips lay more than 14 mV under the held level | a slicer beyond the first ramp is ramped again over the wider one, at the same slope |
| A unit test's trip 12.9 mV over the held level counted as beyond the first ramp | the falling half's first sample lies one step under the top | the wider ramp reads such a trip, and the tests keep trips for the first ramp within 12 mV |

## What the runs show

CI's run of commit 3513cad (`.ci/run` in a fresh clone, 21 December, schematic) ran all
32 samples, every core of the machine busy. The bench is the one described below; its
figures at typ and slow equal those of the dev runs of commit 248ac64 in every sample that
both ran.

| corner | worst residual (mV) | samples over 6 mV | worst raw offset (mV) | CPU per sample (s) | second walks | wider ramps |
|---|---|---|---|---|---|---|
| typ | 8.66 (sample 1, O+) | 3 | 98.1 | 373 to 529 | 1 | 0 |
| slow | 21.66 (sample 7, E-) | 7 | 130.0 | 337 to 714 | 1 | 2 |
| fast | 7.06 (sample 1, O+) | 1 | 76.0 | 317 to 515 | 1 | 0 |
| cold | 8.65 (sample 6, O+) | 4 | 89.1 | 335 to 552 | 1 | 0 |

Fast, which read 5.49 mV on the cells before the sinks' and the summer's changes (commit
b4c74f7), now misses as well, so row latch_offset_trimmed misses at every corner. At typ a
sample cost 373 to 529 CPU s there, against 77 to 83 s in the run of commit fbc570e on an
earlier, lightly loaded machine.

### Earlier runs

The bench of commit 248ac64, whose cells carry the summer's wider bleed and the lower
follower and clock-buffer sinks, ran with `signoff sim signoff/korspec.toml latch --corner
CORNER --samples 8 -j 2` at slow and at typ (schematic, 21 December). Fast and cold come
from the run of commit b4c74f7 on the cells before those changes. The figures are the
worst of five slicers.

| corner | commit | samples with a figure | worst residual (mV) | samples over 6 mV | worst raw offset (mV) | CPU per sample (s) | second walks | wider ramps |
|---|---|---|---|---|---|---|---|---|
| typ | 248ac64 | 8 | 8.66 (sample 1, O+) | 3 | 98.1 | 87.5 to 174.6 | 1 | 0 |
| slow | 248ac64 | 8 | 21.66 (sample 7, E-) | 7 | 130.0 | 90.6 to 219.9 | 1 | 2 |
| fast | b4c74f7 | 8 | 5.49 (sample 8, E-) | 0 | 75.3 | 105.6 to 167.3 | 1 | none in that bench |
| cold | b4c74f7 | 8 | 7.14 (sample 2, O+ and O-) | 3 | 89.3 | 113.9 to 157.8 | 1 | none in that bench |

Slow samples 6 and 7 stopped without figures in the bench of commit b4c74f7, since X in
one and E- in the other decided ones over the whole rising ramp from its start 14 mV under
the held level. The wider ramp now reads them. X's trips in sample 6 lie 10.2 and 14.6 mV
under the held level, and E-'s in sample 7 lie 17.4 and 21.7 mV under it, after zeros and
after ones. By hand, on the bench of commit 4e99aad and the earlier cells, the same two
samples were ramped over 30 mV per side with 24 samples per half, a rise 1.6 times
steeper per UI than the bench's. That gave 11.0 and 15.3 mV for X and 17.4 and 21.5 mV
for E-. The two differ in slope and in cells together, and no trip moved by more than
0.8 mV. The worst figures of slow sample 5 and typ sample 1 moved by 0.02 mV or less
from those of the earlier cells. Row latch_offset_trimmed is therefore
missed at typ, slow and cold and met at fast.

At slow and typ on commit 248ac64 the machine's eight cores carried a load of 3.2 to 7.7,
so the CPU figures lie above a quiet machine's. A sample with neither a second walk nor a
wider ramp cost 87.5 to 139.1 CPU s. The wider ramp took slow sample 6 to 148.9 CPU s, and
with a second walk as well slow sample 7 to 219.9 CPU s. The run of commit fbc570e, on a
lighter machine, gave 77.1 to 82.6 CPU s per sample at typ, 74.7 to 76.2 at slow and 83.8
to 85.7 at fast, and 113.6 at typ with a second walk. So a sample costs about 1.4 CPU
minutes on a quiet machine and a second walk adds about half a minute. The wider ramp
runs 9.5 ns of ramp against the first's 4.5 ns, and added about 50 CPU s under that load.

At typ two samples were run again by hand with the time step limited to 2.5 ps instead
of 2 ps: every figure moved by 0.005 mV or less, and the cost did not fall, since the
clock and code edges set the step. The bench keeps 2 ps.

The rule stops where a slicer's decision turns on the held input after a long run of one
decision, and the latch keeps that decision. In sample 1 at typ the rule walked O+ from
code 0 through 7 ns of zeros and stopped at code -28; the ramps at code -28 found its trip
4.4 mV under the held level after zeros and 8.7 mV under it after ones (run of
commit 248ac64). Both trips lie
under the level at which the walk still decided zeros, so the walk's long run of zeros
had raised the trip by more than the ramps' two nanoseconds of history do. The error
slicer's note (notes/error-slicer-memory.md) finds the same memory in the latch's
self-heating, with a time constant of about 5 ns.

The logic holds each code for a window of 1024 decisions and its settling, far longer
than the bench's 250 ps per code, so we expect the memory to build further on the chip
than in the walk, and the trimmed offset to be larger than the bench's figure, not
smaller. A rule that approaches the stop from both sides, or a latch with less memory,
would be needed to meet the row; both lie outside this bench.
