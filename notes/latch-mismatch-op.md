# latch bench: no operating point with the kit's mismatch

With the kit's mismatch libraries the latch deck's operating point failed: dynamic
gmin, true gmin and source stepping all failed, and the transient operating point
ran for over ten minutes before it stopped with "timestep too small" at the clock
buffer. The same deck with nominal devices converges after one dynamic gmin
stepping. A lone slicer with mismatch already needed true gmin stepping, and
ngspice reported a NaN in the HBT self-heating on the way. The nominal node
voltages as `.nodeset` helped once and then failed after the slicer split.

The bench solves the operating point of the nominal circuit at code 0 and holds the
mismatch circuit at those node voltages with `.ic`. Held there, its operating point
solves at once, and the transient lets go of the nodes at t = 0; the summer outputs
settle to their mismatch levels within 0.1 ns. `uic` from the same voltages did not work:
the CK8 coupling capacitors started discharged and the clock buffer did not toggle
within 1 ns.

Later the bench solved the nominal start at each run's own first codes instead. At the
first codes of a walk at typ (E+ at -1, E- at 7, O+ at -4, O- at -1, X at 1) the
nominal operating point also failed with "timestep too small" at the clock buffer, after
about 55 CPU seconds. So every run of a sample now starts from the one state at code 0
and steps its codes 50 ps in (notes/latch-trim-bench.md). A DC sweep of the mismatch
circuit, which the bench might have used for the raw trips, needed true gmin stepping at
its first point and cost 38 CPU seconds for nine points at typ.
