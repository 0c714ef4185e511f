# tree bench: step limit

The tree bench's transient runs with TMAX = 10 ps. Its step sits at that limit almost
everywhere (median step 10.0 ps at typ), so TMAX sets both its accuracy and its cost, and
the whole bench takes about 7,100 time points over its 70.8 ns.

We chose the limit with `benches/tree_step.py`, which runs the tree bench's own deck, the
whole tree with its bench clocks, launch latches, followers, 1 GHz divider and
cml2cmos, over its first 24 ns at several limits, and reads the figures the way the tree
bench does from 4 ns on. The runs are `signoff`-environment runs of the script on the
deck of commit 58742b4, schematic, 21 December. CPU counts both ngspice runs (the
power-up run, about 35 s, and the transient).

| TMAX | set-up (ps) | hold (ps) | output delay (ps) | worst terminal difference (V) | points | CPU (s) |
|---|---|---|---|---|---|---|
| 1 ps | 103.7 | 177.3 | 177.0 to 191.0 | 1.2452 | 24,014 | 917 |
| 5 ps | 103.7 | 176.8 | 177.3 to 191.2 | 1.2450 | 4,816 | 238 |
| 10 ps | 104.0 | 175.4 | 178.1 to 191.7 | 1.2446 | 2,417 | 152 |
| 15 ps | run stopped at 6.56 ns on a time step too small in `xck.xq2`, the clock's cml2cmos | | | | | |
| 20 ps | run stopped at 1.30 ns, the same way | | | | | |

At cold, the same way on commit fc483ef:

| TMAX | set-up (ps) | hold (ps) | output delay (ps) | worst terminal difference (V) | points | CPU (s) |
|---|---|---|---|---|---|---|
| 1 ps | 86.0 | 73.1 | 252.4 to 269.6 | 1.2057 | 24,014 | 1,314 |
| 10 ps | 86.0 | 71.4 | 253.2 to 270.1 | 1.2015 | 2,417 | 252 |

At 10 ps every timing figure lies within 1.9 ps of the 1 ps run, against budgets of
50 ps, and the stress figure within 0.6 mV at typ and 4.2 mV at cold, against a 1.32 V
limit, so 10 ps is the limit. It is also the largest that runs through. The 10 ps run
reads the stress low at cold; at fast, where the tree holds the least margin, the step
was not studied.

## Cost per corner

The whole bench, `signoff sim signoff/korspec.toml tree --corner typ,slow,fast,cold -j 2`,
schematic, 21 December, on the machine that six jobs shared:

| corner | time points | power-up run (CPU s) | whole bench (CPU s), commit 58742b4 | whole bench (CPU s), commit fc483ef |
|---|---|---|---|---|
| typ | 7,097 | 34.4 / 32.1 | 377.0 | 419.0 |
| slow | 7,097 | 32.5 / 30.2 | 417.2 | 484.5 |
| fast | 7,097 | 26.7 / 37.4 | 438.5 | 637.3 |
| cold | 7,097 | 28.5 / 47.0 | 438.2 | 647.7 |

The two commits run the same deck and take the same time points, so the spread is the
machine's. A later run at typ on commit ccac9d9 took 493 CPU s (57.5 s of it the
power-up run), and a dev run at typ of the deck before the followers went in took 318 s.
Against the CI budget of 480 CPU s per corner, the bench fits on a quiet machine and not
on a loaded one.

In 12 ns runs of the typical deck (commit fc483ef), device evaluation took 67 of the
transient's 83 CPU s, at 3.9 Newton iterations per time point. A relative tolerance of
2e-3, looser vntol and abstol, or the trapezoidal rule each changed the iterations by 3 %
or less, and backward Euler at 20 ps took more points than the default at 10 ps. The
trapezoidal rule at 20 ps stopped at 1.44 ns in `xck.xq2`, as Gear's did.

The earlier bench (a 4 GHz clock into the slice's own 4 GHz divider and a supply ramp)
was studied the same way on one carried branch and also settled on 10 ps. That divider's
start had stopped a whole-tree run at 10 ps until a window of 2 ps steps was added. The
bench's 2 GHz clocks now drive the followers directly and need no such window.
