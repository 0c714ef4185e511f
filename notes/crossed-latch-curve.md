# Latch bench at the crossed corners: curve windows and undecided outputs

Seen: `signoff sim benches/crossed.toml latch --samples 2` stopped in both samples at five
of the eight crossings (schematic, 20 December), each time in its first deck with `measure
thr_... when(WHEN) : out of interval`. No sample reached the trim there, so rows
latch_offset_trimmed and latch_offset_raw have no figure at those crossings.

Cause: that deck reads one slicer front's threshold at codes -100 to 100, each by a DC
sweep of four points 20 mV apart from 35 mV below to 25 mV above code times 2 mV. ngspice
found no crossing between the first two points of a sweep, so the window that works runs
from 15 mV below to 25 mV above. At code 100 that holds only steps of 1.85 to 2.25 mV per
code, and the step moves further than that with the passives:

| crossing | step, slicer bench (mV per code) | codes whose threshold the deck missed |
|---|---|---|
| fast_hot_low | 1.721 | -100, 60, 100 |
| slow_hot_rcnarrow | 1.706 | -100, 60, 100 |
| fast_cold_rcwide | 2.339 (widened copy of the slicer bench) | -100, -60, 100 |
| typ_rcwide | 2.162 | -100 |
| typ_rcnarrow | 1.836 | 100 |

At fast_hot_low_rcwide (2.025) and slow_cold_rcnarrow (1.951) the bench ran through. The
slicer is not at fault. Its own bench reads a straight curve at every one of these
crossings, with slope errors of 0.4 to 2.1 %. The locked cold corner, where the slicer
bench reads 2.290 mV per code, would put code 100 at 229 mV, past the window's top. The
latch bench has not run at cold.

Fix for the bench's owner: centre each window on a step taken from codes 0 and 30 of the
same curve, and start every sweep one point earlier.

## Undecided outputs at slow_hot_high

At slow_hot_high (step 2.103 mV per code) the curve was read, and both samples stopped
later, on the bench's rule that an output under 20 mV 50 ps after its sample is no
decision: sample 1 at slicer X on the fine ramp (-9.9 mV), sample 2 at slicer E- on the
wide ramp (18.2 mV).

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
regenerate slowly at the locked slow corner as much as at slow_hot_high, and there the
smallest output was 29 mV. The stop at slow_hot_high is a sample that landed nearer the
trip, and another draw can stop the bench at slow in the same way. So the rule stops the
bench on where a ramp sample happens to land. Whether the slicer resolves such an input in
time is the loop bench's question. Fix for the bench's owner: read near-trip outputs later
in the hold phase, or leave out samples within a step of the trip.
