# tree bench: over its CPU budget

Seen: the tree bench took 2,432 CPU seconds at typ (`signoff sim` of bench tree,
schematic, 20 December, on a machine shared with other runs), against a budget of
5 CPU minutes per corner.

Cause: every time point evaluates every device. The bench holds 2,899 sg13_lv devices
(2,582 of them in the tree: 315 static latches of 8 devices, clock buffers and two
dividers; 290 in ten cml2cmos) and 156 HBTs, and it needs about 85 ns: 2 ns of supply
ramp, 1 ns to start the dividers, 10 ns for the bias and the tree to settle, and 17
words of 4 ns for 136 compared bits per line. At the 10 ps step limit (notes/tree-step.md)
the typical run took 17,860 time points, about 0.14 CPU second each, with about 900 of
them in the 2 ps window while the dividers start. A 20 ps limit stopped at the
dividers' start.

Not fixed at first. The levers left were the device count (the static latch has two devices
more than the dynamic one it replaced, and a 1:8 branch needs 35 latches) and the
settling time (the bench bias takes about 2 ns; the compared words start 10 ns after
the clock).

Later: a run at the crossing fast_cold_rcwide took 3,363 s of wall time against the 3,600 s
that the bench then allowed ngspice (note "Crossed corners"), so on a busier machine it
would have stopped. The bench now allows 7,000 s, inside the 120 minutes that its
configuration gives it.

Fix: the bench was rebuilt to fit CI (commit 58742b4). Bench sources at 2 GHz, which set
no breakpoints, drive the slice's 2 GHz followers in place of the 4 GHz divider's latch
loop, whose start had held the step to 2 ps over 1.8 ns. The transient starts from a held
state with the supplies up and the reset asserted (note "tree bench: a held start, and
the solvers"), so the 2 ns ramp and the 10 ns of settling are gone, and the compared
words start two falling ck250 edges after the clocks. Each line carries a PRBS7 period
and 16 words are compared, 128 bits per line. The run is 70.8 ns long at the 10 ps step
limit. The cost of each corner is in the note "tree bench: step limit".
