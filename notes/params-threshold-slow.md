# Threshold sweep stops at slow

Seen: the params bench's threshold deck (one slicer, the code stepped by the outer DC
sweep and the input by the inner) ends at the slow corner with "Timestep too small ...
trouble with xs.xq1" at index 32 (code -5), the first input point after a code step.
Dynamic gmin, true gmin and source stepping all fail there. A dev run of eight codes at
slow shows why it is fragile: every point of the sweep, not only the code steps,
restarts from gmin stepping (40 restarts for 40 points, 37 CPU s), where at typ only the
code steps do.

Cause: not found. Smaller input steps (5 mV instead of 30 mV) and `itl2=300` leave every
point restarting. The same deck with the lane branch's slicer front (one long unit a bit,
no series stacks) also restarts at every point at slow, but it completes all 75 codes
(269 CPU s).

Fix: none on this branch. The threshold curve at slow and cold waits for the slicer
front; the bench reports the part as missing, runs the other parts and exits non-zero.
A transient sweep, which never leaves the solution path, is the fallback if the slicer
front does not hold at cold either.

Since then the slicer front has one long unit per bit and the sweep completes at every
corner, still restarting at every point away from typ. The sweep now runs in two
passes, seven codes over the wide window and then every code over a 30 mV bracket
around their curve, 199 points in place of 525 (notes/params-cpu.md).

Cause, found later: two behaviours of ngspice 45. In HSPICE compatibility (`set
ngbehavior=hsa`, which the benches' `.spiceinit` sets) a DC sweep solves every point as
a fresh operating point from the junction start (its dctrcurv.c), and in ngspice's own
mode a nested sweep still starts each outer step from the junction start. At 105 C the
junction start of the kit's VBIC with self-heating meets a NaN (ngspice prints "The
temperature limiting function received NaN") and falls back to gmin stepping: about 600
Newton iterations for one slicer front, against 72 at 27 C and at -40 C (ngspice's
`rusage`, dev decks of 20 December). Smaller input steps and `itl2` could not help,
because no point started from the one before.

Fix: the threshold decks run in ngspice's own mode and sweep one step count, each code's
points in turn, so every point starts from the one before and only the code steps where
Newton fails restart (8 of 75 in the fine pass at slow). That pass took 2.4 CPU s at
slow against 30 for the nested sweep in ngspice's own mode, and the curve agreed within
0.0001 mV (dev decks of the slow corner, 20 December).
