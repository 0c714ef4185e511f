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
