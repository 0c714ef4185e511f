# The parameter measurement's CPU

Seen: in CI's run of commit 2d1a8b7 (schematic) the model bench's parameter part cost
419 CPU s at typ, 1218 at slow, 710 at fast and 721 at cold, against the 180 s per
corner that the plan's CI budget gives the whole model bench (architecture, section
"Budgets").

Cause, step by step (the same run, CPU s):

| step | typ | slow | what made it cost |
|---|---|---|---|
| front-end PRBS run | 302 | 367 | 16 ns of the whole front end at 2 ps; the PWL sources' breakpoints added 40 % more steps; default solver |
| threshold sweep | 25 | 547 | 525 DC points; away from typ each restarts from gmin stepping (notes/params-threshold-slow.md) |
| tap curve | 18 | 221 | 13 DC points of twelve summers; away from typ each restarts |
| settling runs | 40 | 37 | 0.5 ps over 1.1 ns and 20 ps over 60 ns |
| termination and term_cal | 12 | 23 | an operating point of all 32 termination cells, for the one code the comparator picks |
| channel | 14 | 14 | 200 bits at 1 ps |
| noise | 7 | 9 | a second operating point of the whole front end |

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

The blocks that load the summers, the aggressor and its phase, the fit and its lags, the
code lists, the windows and the channel run stay as they were.

After, in `signoff sim signoff/korspec.toml model --corner typ,slow -j 2` and the same
with `--corner fast,cold` on commit 99c9012 (schematic, CPU s):

| step | typ | slow | fast | cold |
|---|---|---|---|---|
| front-end run with its noise | 103.0 | 133.7 | 115.7 | 106.6 |
| threshold | 9.7 | 88.4 | 32.4 | 21.4 |
| taps | 16.1 | 60.9 | 44.2 | 43.7 |
| settling, fast and tap code | 17.3 | 17.7 | 21.0 | 18.1 |
| term_cal and termination | 8.7 | 22.8 | 5.0 | 6.6 |
| channel | 13.6 | 14.2 | 12.8 | 13.0 |
| parameter part | 168.4 | 337.6 | 231.1 | 209.3 |
| whole model bench | 259.8 | 426.1 | 322.7 | 299.9 |

The rest of the model bench, about 90 s at every corner, is the Verilator build (43 s),
the phase sweep (30 s) and the eight trainings (16 s). CPU seconds depend on the
machine's load: the same front-end deck at typ took 94 and 124 CPU s at load averages of
about 10 and 17 on the shared eight cores.

Parameters side by side, the same runs against CI's (recentred tables as the model
bench writes them, `benches/params_step_study.py files`); the tables are judged against
CI's model eye at each corner (419.4, 378.3, 445.5 and 447.4 mV):

| parameter | tolerance | typ | slow | fast | cold |
|---|---|---|---|---|---|
| pulse tables, worst entry | 2 % of the eye | 1.97 mV, 0.47 % | 1.44 mV, 0.38 % | 2.66 mV, 0.60 % | 1.86 mV, 0.42 % |
| crosstalk tables, worst entry | as above | 1.94 mV, 0.46 % | 1.62 mV, 0.43 % | 1.83 mV, 0.41 % | 2.85 mV, 0.64 % |
| summer offsets | as above | 0.98 mV | 0.84 mV | 1.08 mV | 1.03 mV |
| threshold curve, worst code | 2 % | 0.002 mV | 0.003 mV | 0.003 mV | 0.005 mV |
| tap curves and mute offsets | 2 % | equal to 0.001 mV | equal | equal | equal |
| settle | 10 % | 0.03 % | 0.03 % | 0.31 % | 0.20 % |
| noise and term_cmp | 10 %, equal | equal | equal | equal | equal |

The logic on the model holds at every corner: training at all eight rotations (139.5 to
143.0 us at the longest), 0 errors in 1,000,696 PRBS31 bits, margins of 0.756 to 0.782 UI.
With the DFE off, the model's eye at a given phase moved by 4.3 mV at most (typ, slow,
fast and cold, phases 6 to 8). With the DFE on it moved by up to 19.7 mV, 4.4 % (fast,
phase 7), where the same build of the logic on the two parameter files stops its LMS one
or two codes apart (h1 12 against 13, tap 4 8 against 6); the phase that the bench picks
moved by one at slow, fast and cold, and the picked eye is 412.4, 378.0, 434.9 and
440.2 mV. Against a 1 ps run of the new deck at typ, the old run's tables (240 bits) are
3.51 mV off at their worst entry and the new run's 4.83 mV: both sit about as far from
the reference.
