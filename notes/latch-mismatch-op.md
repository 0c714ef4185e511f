# latch bench: no operating point with the kit's mismatch

With the kit's mismatch libraries the latch deck's operating point failed: dynamic
gmin, true gmin and source stepping all failed, and the transient operating point
ran for over ten minutes before it stopped with "timestep too small" at the clock
buffer. The same deck with nominal devices converges after one dynamic gmin
stepping. A lone slicer with mismatch already needed true gmin stepping, and
ngspice reported a NaN in the HBT self-heating on the way. The nominal node
voltages as `.nodeset` helped once and then failed after the slicer split.

The bench now solves the operating point of the nominal circuit at code 0 first and
holds the mismatch circuit at those node voltages with `.ic`. Held there, its
operating point solves at once, and the transient lets go of the nodes at t = 0;
the summer outputs settle to their mismatch levels within 0.1 ns. Every run starts
at code 0, where the start state was made, and moves to its own codes at 0.3 ns.
`uic` from the same voltages did not work: the CK8 coupling capacitors started
discharged and the clock buffer did not toggle within 1 ns.
