# Lane operating point did not converge

Seen: the lane's transient stopped before its first step at typ, after about six
minutes of gmin and source stepping ('Transient op failed ... trouble with
xrx.xctle.xq1'), once the whole slice was assembled (`benches/lane.py`, typ).

Cause: at t = 0 the AC-coupled clock sits at its mid level, so every clock in the slice
is balanced. The CMOS tree's TSPC latches and dividers then have no DC state (their
stack nodes float and their clocks sit at mid-rail), and the slice's fifty or so CML
latches sit at their metastable points. A run without the CMOS tree converged in under
two minutes; with it, it failed. The same slice with other code settings converged or
failed by chance.

Fix: the bench raises the CMOS supplies (vdd_c2c, vdd_branch, vdd_div, vdd_load) from
zero over the first 0.4 ns, as a power-up does; the tree then starts in any state,
which it is designed to do. The PRBS run first took every node voltage of the pulse run's
operating point as a nodeset; that failed at typ and slow, and it now starts at the pulse
run's codes instead (notes/lane-op-codes.md).
