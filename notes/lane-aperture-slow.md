# Lane: the aperture deck's initial solution at slow

Seen: in the lane bench at slow (schematic, on the logic's codes), ngspice wrote
"Dynamic gmin stepping failed", then "singular matrix: check node n.xck.xrt2.nr1#i2"
(the clock buffer's termination resistor) during true gmin stepping, which then
completed and the transient ran to its end. The project's ngspice wrapper takes a
singular-matrix warning as a failure, so the bench stopped before the lane's own deck.
The aperture deck itself did not change in this step.

Cause: the deck gave nodesets to the latches but none to the clock buffer, whose
termination centre and outputs were left to gmin stepping; the same deck failed the same
way on the zero-forced codes. Fix: nodesets on the buffer's termination centre (0.8 vcc,
its divider) and on its outputs (vcc - 1.05 V). The slow deck then ran with no
singular-matrix warning (dev run of the deck alone).
