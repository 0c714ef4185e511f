# branch bench: operating point failed at cold

benches/branch.sp at cold stopped at the operating point: gmin and source stepping
failed, the npn13G2 self-heating limiter reported NaN and every node went to NaN. The
same deck had converged at cold before the cross-coupled inverters and the larger
latches went in; the cause inside the solver was not traced further.

Fix: the bench ramps vcc, vdd, the reference and the bias current from zero over 2 ns,
so the operating point is the trivial all-zero one, and the dividers start from a
power-up state as they will in silicon. Figures are taken after 20 ns.
