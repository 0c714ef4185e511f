# Latch bench at the crossed corners: curve windows and undecided outputs

Seen: `signoff sim benches/crossed.toml latch --samples 2` stopped in both samples at five
of the eight crossings (schematic, 20 December), each time in its first deck with `measure
thr_... when(WHEN) : out of interval`. No sample reached the trim there, so rows
latch_offset_trimmed and latch_offset_raw had no figure at those crossings.

Cause: that deck read one slicer front's threshold at codes -100 to 100, each by a DC
sweep of four points 20 mV apart from 35 mV below to 25 mV above code times 2 mV. ngspice
finds no crossing between the first two points of a sweep, so the window that worked ran
from 15 mV below to 25 mV above. At code 100 that held only steps of 1.85 to 2.25 mV per
code, and the step moves further than that with the passives:

| crossing | step, slicer bench (mV per code) | codes whose threshold the deck missed |
|---|---|---|
| fast_hot_low | 1.721 | -100, 60, 100 |
| slow_hot_rcnarrow | 1.706 | -100, 60, 100 |
| fast_cold_rcwide | 2.339 (widened copy of the slicer bench) | -100, -60, 100 |
| typ_rcwide | 2.162 | -100 |
| typ_rcnarrow | 1.836 | 100 |

At fast_hot_low_rcwide (2.025) and slow_cold_rcnarrow (1.951) the bench ran through. The
slicer was not at fault: its own bench read a straight curve at every one of these
crossings. The locked cold corner would have put code 100 past the window's top.

## Undecided outputs at slow_hot_high

At slow_hot_high the curve was read, and both samples stopped later, on the bench's rule
that an output under 20 mV 50 ps after its sample is no decision: sample 1 at slicer X on
the fine ramp (-9.9 mV), sample 2 at slicer E- on the wide ramp (18.2 mV).

We read the fine ramp again at the bench's own instants and counted, over the 120 outputs
of the three phase E slicers, those below 80 % of the full swing and those below 20 mV.
For comparison the bench also ran at the locked slow corner, two samples, where it met
latch_offset_trimmed with 2.401 mV:

| run | full swing (mV) | under 80 % | under 20 mV | smallest (mV) |
|---|---|---|---|---|
| slow_hot_high, sample 1 | 336 | 12 | 2 | 9.9 |
| slow, sample 1 | 322 | 16 | 0 | 29.1 |
| slow, sample 2 | 324 | 13 | 0 | 30.3 |
| slow_cold_rcnarrow, sample 1 | 293 | 5 | 0 | 51.6 |
| fast_hot_low_rcwide, sample 1 | 343 | 1 | 0 | 225.7 |

Every output under 80 % came from an input within 2.5 mV of the trip. Slow HBTs at 105 C
regenerate slowly at the locked slow corner as much as at slow_hot_high. So the rule
stopped the bench on where a ramp sample happened to land, and read the output at a fixed
time that the latch does not decide by.

## Fix

The curve is now read in two passes, as the model bench's threshold sweep does. The first
reads codes -100, 0 and 100 over a window of 240 mV about code times 2 mV, which holds
steps of 1.05 to 3.15 mV per code; the second reads every code of the curve over 50 mV
about the straight pieces through the first pass's three points. No point of either sweep
sits on its centre, and the windows leave the first interval out of their reach.

A slicer's own output is now read 5 ps before the measured clock edge at which its latch
opens again: that is the end of its hold, and the edge at which the retime latch behind
the mux closes on it, so it is where the slicer's decision is taken. The clock there is
still a third of its swing from the crossing, and the hold pair carries the tail. An
output still under 20 mV at that instant is left out of the trip. It stops the bench
unless its input lies within one measured threshold step of the band that the decided
samples about the two halves' trips span: the latch keeps part of its last decision, so
its trip on a rising ramp lies 5 to 16 mV above that on a falling one, and a neighbour
slicer flipping on the same summer moves it too. At slow_hot_rcnarrow slicer X gave
-3.8 mV at an input 4.4 mV under its rising trip and inside that band, while the
samples on either side decided fully. The mux check, whose inputs sit eight codes from
the trip, still stops on any undecided output.

Tests (tests/test_latch_bench.py) give the reading a clock shifted by up to 17 ps and a
latch that resolves only after 50 ps, and check that a read on the nominal instant with
the clock 40 ps late finds the output unresolved; they give the trip search offset
thresholds of both signs on rising and falling ramps, a weak output at the trip, one
inside the split between the halves and one outside it, a stuck, a dead, a garbled and
a short ramp; and they check that the windows hold
steps of 1.7 to 2.4 mV per code, and that a missing or garbled threshold stops the curve.

## Run at cold

`signoff sim benches/latch.toml latch --corner cold --samples 2 -j 1` (schematic, 20
December, two samples, the fewest that signoff draws) ran through in both samples. The
coarse pass read code 100 at 228.7 mV, beyond the old window's top, and the curve's step
was 2.2857 mV per code. Row latch_offset_trimmed read 2.201 and 2.366 mV, and
latch_offset_raw 56.0 and 19.6 mV. A sample cost 340 and 354 CPU s. An earlier run of the
same two samples, reading 3 ps before the reopening edge, gave the same figures.

## Run at slow_hot_high

`signoff sim benches/crossed.toml latch --corner slow_hot_high --samples 2 -j 1`
(schematic, 20 December) ran through in both samples, where both had stopped before: row
latch_offset_trimmed read 2.284 and 1.899 mV, latch_offset_raw 71.7 and 29.4 mV. Over
every sampling instant of both samples' ramps and checks, four of the slicers' own outputs
were under 20 mV 50 ps after their sample, and two at the end of their hold (5.6 and
17.3 mV, one in each sample); since the bench ran through, those two lay near their trips
or outside the samples that it reads.

## Run at slow_hot_rcnarrow

`signoff sim benches/crossed.toml latch --corner slow_hot_rcnarrow --samples 2 -j 2`
(schematic, 20 December) read the curve in both samples, code 100 at 169.8 mV, under the
old window's bottom, with a step of 1.6976 mV per code. Sample 2 ran through: row
latch_offset_trimmed 1.594 mV, latch_offset_raw 30.1 mV. Sample 1 stopped on the wide
ramp: slicer O+ did not change its decision between -69.2 and 64.3 mV at the summer
output.

## The wide ramp fell short of its span

Cause: the bench drove its input through taps 2 and 3 at full scale and placed the ramp's
points as if the pair steered 126 mV, 1 mV per code, along an ideal tanh at the junction's
thermal voltage. A slow ramp of the tap input into the two summers alone, nominal devices
at slow_hot_rcnarrow, showed that both taps together steer 99.5 mV there, and more softly
than an ideal pair: at 80 mV of input the output had 77 % of full scale, against 84 % for
the tanh. So the ramp that was meant for 100 mV per side reached about 65, and no shaping
of two taps could have reached 100.

Fix: taps 2, 3 and 4 now carry the input, through 16.7 ohm per side so that each tap
still sees 50 ohm, and each sample first measures the summers' transfer: the bias and
both summers with nominal devices, the tap input ramped from -0.4 to 0.4 V over 4 ns and
back, the two ways averaged so that the summers' delay drops out (about 6 CPU seconds),
and the curve made odd in the input, as nominal summers are: the mean of the two ways
alone still read 1.6 mV at zero input at slow_hot_high and 5.9 mV at fast_cold_rcwide,
and the fine ramp, which is placed on the curve about zero input, sat off the held input
by as much. The wide and fine ramps place their points on that curve. The bench stops if the
transfer's monotonic piece about zero reaches less than 1.2 times the wide ramp's 100 mV
either way, or jumps by more than a quarter of it between neighbouring inputs, and if the
samples of any ramp span less than 90 % of its intended range at the summer. At
slow_hot_rcnarrow the three taps reach 149.6 mV.

A second limit showed in a by-hand run of sample 7 at typ on commit 9e3e735, on a header
written as signoff writes it for that sample (seed 7). With three taps the wide ramp
spanned its 100 mV per side, but about the summers' own output at zero input, 21.6 mV at
summer E, so it ran from -79.7 to 117.5 mV, and slicer E-, whose trip lay lower, did not
change its decision over it. With the kit's mismatch the summers' own outputs reach about
20 mV either way (two samples at slow_hot_rcnarrow read -17.3 to 22.2 mV). The wide ramp
now spans its 100 mV per side about zero at each summer output: a short run first reads
each summer's output at zero input, each summer has a tap input of its own, and the ramp
takes that output out. The fine ramp stays about the held input, on which the trim rule
works. On commit 73025f4 the same sample ran through: slicer E- tripped at -87.6 mV at
code 0 and trimmed to code 50, and the sample's figures were 2.315 mV trimmed and
87.6 mV raw (273.8 CPU s). This sample had stopped the bench at typ before, on older
cells and with two taps, on its error slicer; on the present cells its error slicer trips
at 21.9 mV, and it was slicer E- that the ramp missed. At typ the three taps reach
185.7 mV, so there the span was not short: the summers' own output moved the ramp.

Tests (tests/test_latch_bench.py) give the transfer both senses and a saturated end that
turns back, check that a ramp placed on transfers of 130 to 190 mV full scale hits its
levels within 0.5 mV, that the two ways cancel a 20 ps lag that one way alone does not,
that a ramp with the summer's own output taken out spans its levels about zero, and that
a transfer of 99.5 mV, a garbled, shuffled, short or dead one, a missing falling ramp, a
level beyond the transfer, a ramp short of its span and a missing run folder stop the
bench.

## Held level between runs

The bench stops unless every run of a sample holds the same level at zero input, since
another draw moves it by 10 mV or more. With three taps, sample 2 at fast_cold_rcwide
stopped there on commit 73025f4: summer E's output at zero input read -28.32 mV at the
start of the raw run and -29.37 mV at the fine run's checks, and stayed within 0.6 mV of
the latter from 7 to 16 ns. That is the start's settling and the slicers' codes, not
another draw, so the bench now allows 2 mV.

## Runs after the fixes

Each crossing ran `signoff sim benches/crossed.toml latch --corner NAME --samples 2 -j 1`
(two samples, the fewest that signoff draws; schematic, 20 December), on commit 73025f4
at typ_rcwide, typ_rcnarrow and fast_hot_low, whose samples all held their level within
1 mV, on commit f620fcb at fast_cold_rcwide, and on commit 9350a05 at the others. The
runs on the two earlier commits came before the transfer was made odd and before the own
step's rule below, and were not run again; the same sample at fast_cold_rcwide moved by
0.1 mV with the latter.

| corner | step (mV per code) | tap reach (mV) | latch_offset_trimmed (mV) | latch_offset_raw (mV) | CPU per sample (s) |
|---|---|---|---|---|---|
| typ_rcwide | 2.1588 | 202.8 | 1.911, 1.778 | 52.7, 14.9 | 338, 329 |
| typ_rcnarrow | 1.8328 | 168.5 | 1.675, 1.630 | 52.9, 18.8 | 337, 322 |
| fast_hot_low | 1.7203 | 163.3 | 1.954, 1.697 | 53.8, 24.1 | 343, 264 |
| fast_cold_rcwide | 2.3390 | 233.8 | 2.677, 2.106 | 38.8, 12.3 | 300, 403 |
| slow_hot_rcnarrow | 1.6976 | 149.6 | 0.823, 2.635 | 62.7, 27.6 | 279, 262 |
| slow_hot_high | 2.1011 | 186.1 | stopped, stopped | stopped, stopped | stopped, stopped |
| slow_cold_rcnarrow | 1.9472 | 171.4 | 1.822, 1.761 | 52.4, 17.0 | 317, 373 |
| fast_hot_low_rcwide | 2.0253 | 196.7 | 2.172, 1.836 | 53.6, 24.1 | 324, 281 |

The four crossings that the old windows had stopped (fast_hot_low, fast_cold_rcwide,
typ_rcwide, typ_rcnarrow) now read their curve, and slow_hot_rcnarrow its wide ramp.
Seven crossings ran through in both samples; at slow_hot_high both samples stopped in the
fine ramp (commit 9350a05, not run again after the later fixes), as the last section says.

## fast_cold_rcwide

On commit 9350a05 sample 1 stopped in the fine ramp: the error slicer X did not trip on
its rising half up to 21.8 mV, with the held input at 13.1 mV. The fine ramp sat 6.4 mV
below the held input there, the transfer's offset at zero input before it was made odd.
With the odd transfer (commit 03a4a2c) the fine ramp bracketed every slicer, and the
sample stopped in the trim of slicer E+: its fine ramp sat at code -2, and the slicer's
own step, read from code 0 to there, came out at -0.2 mV per code, because the wide
ramp's samples, 8 mV apart, leave the raw trip a few millivolts uncertain. Below 10 codes
the bench now takes the front's step, and beyond them it stops on an own step outside
half to one and a half times the front's (commit f620fcb). No sample of the other
crossings had an own step outside that range. Sample 2 read 1.441 mV on commit 9350a05
and 2.223 mV on commit 03a4a2c: the same sample, read on ramps placed 6 mV apart, moved by
0.8 mV.

## The fine ramp at slow_hot_high

At slow_hot_high both samples stopped in the fine ramp (commit 9350a05): in sample 1
slicers E+, E- and X, and in sample 2 slicers E+ and X, did not change their decision on
one half of the ramp or on both, though the wide ramp had put their centres within a few
millivolts of the held input. The latch's memory of its last decision is larger there.
Over the halves of the ramps that did bracket a trip, the rising trip lay above the
falling one by:

| run | wide ramp (mV) | fine ramp (mV) |
|---|---|---|
| slow_hot_high, sample 1 | 10.9 to 27.9 | 16.6 and 21.5 (O+, O-) |
| slow_hot_high, sample 2 | 19.1 to 19.8 | 16.1 to 19.6 (E-, O+, O-) |
| fast_cold_rcwide, sample 1, commit 03a4a2c | 10.3 to 11.3 | 8.5 to 10.4 |
| typ_rcwide, both samples | | 11.4 to 15.1 |
| slow_hot_rcnarrow, both samples | | 8.4 to 11.8 |
| typ_rcnarrow and fast_hot_low, both samples | | 3.7 to 8.6 |

A split that hardly shrinks from the wide ramp's 8 mV per sample to the fine ramp's
1.5 is a memory of the slicer, not a lag of the reading, and it grows with the load
resistors: it is larger with wcs rppd (typ_rcwide, slow_hot_high, fast_cold_rcwide) than
with bcs (typ_rcnarrow). The fine
ramp spans 16 mV per side about the held input, so a band of 20 mV or more, with the few
millivolts by which the wide ramp places its centre, does not fit. Not mended here. The
bench takes the centre of the band as the trip, and its trim rule, which it runs on that
centre, has no memory. On a held input the logic's rule meets a slicer that keeps its last
decision within the band, so it may stop at the band's edge, half a split from the
centre: 8 to 11 mV at slow_hot_high against the 6 mV of row latch_offset_trimmed. The
bench does not measure that.

## Replaced

The bench described here was replaced by one that runs the logic's rule on the circuit
and reads the trips at the rule's stop code (notes/latch-trim-bench.md). Its figures above
come from the earlier bench on the slicers' earlier latch; the present bench has not been
run at the crossings.
