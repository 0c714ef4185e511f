# The params bench costs eight times its CPU budget

Seen: at typ the params bench took 969 CPU seconds against the 120 that the CPU budget
gives the model's parameters (schematic, one ngspice at a time on the shared machine).
The front end's PRBS run took 747 s of it, the tap code settling run 90 s with the fast
steps, the threshold sweep 63 s.

Cause: device count, as in the lane. Over a 2 ns stretch of the front-end deck at typ, the
whole deck cost 92 CPU s, 52 s with the slicer clock held still and 29 s with no slicer
rows at all. The six slicers, each with its series-stacked DAC units and static code
logic, cost two thirds of the run, and the summers' tap DAC logic most of the rest.
The threshold sweep restarts gmin stepping at most code steps: a code step flips many
switches at once (fractional steps between codes cost more, not less).

Fix: the slicer front with one long unit a bit, which the lane branch carries, cuts the
threshold sweep from 47 to 17 CPU s and the fast settling run from 37 to 24 s at typ
(same decks, its cells put in place of ours), and the front-end run should fall with it.
A summer DAC that switches drains instead of gates removes the 60 ns settling run too
(see the note on the summer's tap code settling). Until then the bench is over budget.
