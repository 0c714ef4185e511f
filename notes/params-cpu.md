# The parameter measurement's CPU

Seen: the model bench's parameter part cost 312 CPU s at typ, 993 at slow, 544 at fast
and 544 at cold in a dev run of the model bench on 20 December (schematic, the cells of
CI's run of commit 2d1a8b7), and 419 s at typ in that CI run, against the 180 s per
corner that the plan's CI budget gives the model bench (architecture, section
"Budgets").

Cause, step by step (the same dev run, CPU s):

| step | typ | slow | what made it cost |
|---|---|---|---|
| front-end PRBS run | 219 | 256 | 16 ns of the whole front end at 2 ps; the PWL sources' breakpoints added 40 % more steps; default solver |
| threshold sweep | 24 | 460 | 525 DC points; away from typ each restarts from gmin stepping (notes/params-threshold-slow.md) |
| tap curve | 14 | 199 | 13 DC points of twelve summers; away from typ each restarts |
| settling runs | 21 | 34 | 0.5 ps over 1.1 ns and 20 ps over 60 ns |
| termination and term_cal | 15 | 22 | an operating point of all 32 termination cells, for the one code the comparator picks |
| channel | 13 | 13 | 200 bits at 1 ps, left as it was (the lane reads its aggressor phase) |
| noise | 6 | 9 | a second operating point of the whole front end |

Fix:
- Front end: 120 bits from 0.4 ns, the first 12 left out of the fit
  (notes/params-fit-length.md); breakpoint-free transmitter and clock sources; the
  operating point with the default solver, then the transient under KLU from it with the
  slice's nodes held (notes/params-held-start.md). The clock keeps its phase to the data.
  The `.noise` runs in the operating point's run, on the same circuit at rest.
- Threshold: two DC sweeps, seven codes over the 180 mV window, then every code over a
  30 mV bracket around their curve: 199 points in place of 525.
- Taps: the four input states only, 4 points in place of 13.
- Termination: one cell at the code where the logic's search on term_cal's comparator
  stops; the sweep of all 32 runs only when term_cal is missing.
- Settling: 1 ps for the fast steps and 50 ps for the tap code's 60 ns, after studies
  against finer steps (notes/params-time-step.md).

The blocks that load the summers, the aggressor, the fit and its lags, the code lists
and every window stay as they were.

After, from `signoff sim signoff/korspec.toml model --corner typ,slow -j 2` on this
commit's parent (schematic):

PENDING

CPU seconds depend on the machine's load: the same front-end deck at typ took 94 and
124 CPU s at load averages of about 10 and 17 on the shared eight cores.
