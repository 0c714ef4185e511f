# tree bench: a held start, and the solvers

The tree bench now starts its transient from a held state with every supply up and the
dividers' reset asserted, in place of the 2 ns supply ramp and 10 ns of settling that it
had (note "tree bench: dividers that never started, and a slow bias"). Two ways to that
state failed first. Both were seen in dev runs at typ on the working tree of branch
treeci before commit eaa89a3, schematic, 21 December.

## The operating point at full supply

Seen: the operating point of the bench's deck with vcc and vdd at their full values, the
reset asserted and the 2 GHz clocks and data held, ran for 428 CPU seconds under the
default solver and then failed ("Transient op failed, timestep too small", trouble with
`xd1.xli.xq1`). The same deck without `cmos_tree` converged by true gmin stepping in
under 30 s. A DC sweep of vdd from zero in ngspice's own mode, where each point starts
from the one before, converged at zero and then fell back to gmin stepping, source
stepping and a transient operating point at a later point.

Cause: not pinned down. The HBT part alone converges, so the stepping fails in the CMOS
tree or in cml2cmos at full supply. With the clocks held, about half of the tree's 315
static latches hold a state, and the operating point has to pick one for each.

## KLU from the held state

Seen: from the held state described below, KLU stopped in every way we tried, while the
default solver ran the same decks.

| deck | KLU |
|---|---|
| holds of the operating point with the CMOS supplies at zero | steps of 0.3 to 1.3 ps, 0.1 ns reached after 96 CPU s (default solver: 21 time points, 0.5 s) |
| holds of the power-up run's end, before commit eaa89a3 | "singular matrix" at nodes inside one cml2cmos (the internal node of `xc2.xr1p`, an internal gate node of `xc2.xmn4`) in the first 0.5 ns |
| the same, deck of commit 58742b4 at typ | initial time point failed after 1,018 iterations (trouble with `xd1.xlq.xq4`) |
| the same without `rshunt` | stopped at once: KLU cannot add the matrix element that an `.ic` line needs |

Cause: not found. The lane runs the same cells under KLU from a held start.

## Fix

The bench runs ngspice twice. The power-up run, under the default solver, finds the
operating point with the CMOS supplies at zero, the reset asserted and the clocks and
data held, raises the CMOS supplies between 0.1 and 0.4 ns and stops at 2 ns. It costs
27 to 47 CPU seconds per corner. The bench then checks that no node moved more than 10
mV over the last 0.1 ns. HBT thermal nodes are left out of that check, since they settle
over microseconds: those of the launch latches still fell by about 8 mV per 0.1 ns at
1.6 ns. Every node voltage at the run's end becomes an `.ic` line of the second run,
whose transient starts with every supply at its full value and the reset asserted,
releases the reset at 0.1 ns and starts the 2 GHz clocks at 0.3 ns. That transient runs
under the default solver (note "tree bench: step limit" has its cost).
