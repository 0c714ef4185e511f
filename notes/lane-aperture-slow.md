# Lane: the aperture deck's initial solution at slow

Seen: in the lane bench at slow (schematic, on the logic's codes), ngspice wrote
"Dynamic gmin stepping failed", then "singular matrix: check node n.xck.xrt2.nr1#i2"
(the clock buffer's termination resistor) during true gmin stepping, which then
completed and the transient ran to its end. The project's ngspice wrapper takes a
singular-matrix warning as a failure, so the bench stopped before the lane's own deck.
The aperture deck itself did not change in this step.

Cause: not found. Fix: open; a nodeset on the clock buffer's outputs, as the deck already
gives the latches, is the first thing to try.
