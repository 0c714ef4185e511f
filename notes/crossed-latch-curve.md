# Latch bench at the crossed corners: curve windows and undecided outputs

Seen: `signoff sim benches/crossed.toml latch --samples 2` stopped in both samples at five
of seven crossings (schematic, 20 December), each time in its first deck with
`measure thr_... when(WHEN) : out of interval`. No sample reached the trim there, so rows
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
wide ramp (18.2 mV). We read the first sample's fine ramp again at the bench's own instants. Of the
120 outputs of the three phase E slicers, 12 were below 80 % of the full swing (336 mV)
and 2 below 20 mV. The same reading gave 1 and 0 at fast_hot_low_rcwide, and 5 and 0 at
slow_cold_rcnarrow. Every such output came from an input within 2.5 mV of the trip. The slicer latches regenerate more slowly when slow and hot, so a sample near
the trip may still be open at the reading. Whether that costs the lane anything is not
known from this bench. The latch bench has not run at the locked slow corner either,
which is as hot with the same HBTs.
