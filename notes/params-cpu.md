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

After, in `signoff sim signoff/korspec.toml model --corner typ,slow -j 2` on commit
99c9012 (schematic, CPU s):

| step | typ | slow |
|---|---|---|
| front-end run with its noise | 103.0 | 133.7 |
| threshold | 9.7 | 88.4 |
| taps | 16.1 | 60.9 |
| settling, fast and tap code | 17.3 | 17.7 |
| term_cal and termination | 8.7 | 22.8 |
| channel | 13.6 | 14.2 |
| parameter part | 168.4 | 337.6 |
| whole model bench | 259.8 | 426.1 |

Fast and cold were not run after the change. CPU seconds depend on the machine's load:
the same front-end deck at typ took 94 and 124 CPU s at load averages of about 10 and 17
on the shared eight cores.

Parameters side by side, the same runs against CI's (recentred tables as the model
bench writes them, `benches/params_step_study.py files`):

| parameter | tolerance | typ | slow |
|---|---|---|---|
| pulse tables, worst entry | 2 % of the model's eye | 1.97 mV, 0.47 % of 419.4 mV | 1.44 mV, 0.38 % of 378.3 mV |
| crosstalk tables, worst entry | as above | 1.94 mV, 0.46 % | 1.62 mV, 0.43 % |
| summer offsets | as above | 0.98 mV, 0.23 % | 0.84 mV, 0.22 % |
| mute offsets | as above | the same | the same |
| threshold curve, worst code | 2 % of its threshold | 0.002 mV | 0.003 mV |
| tap curves, worst code | 2 % of its step | the same to 0.001 mV | the same to 0.001 mV |
| settle | 10 % | 5041.9 against 5040.4 ps | 3796.4 against 3795.1 ps |
| noise | 10 % | 1.373 mV in both | 1.410 mV in both |
| term_cmp | equal | equal | equal |

The logic on the model still holds at both corners: training at all eight rotations
(142.96 us at typ, 140.01 us at slow at the longest), 0 errors in 1,000,696 PRBS31 bits,
margins of 0.764 and 0.759 UI. At typ the model's eye moved from 419.4 to 412.4 mV at
the same sampling phase, and the same build of the logic gives those two eyes on the two
parameter files, the LMS stopping one code apart on thr_ep and tap2; with the DFE off
the eye moved from 320.1 to 316.7 mV. At slow the picked phase moved from 6 to 7 (their
eyes were 0.6 mV apart in CI's run), and the eye is 378.0 mV. Against a 1 ps run of the
new deck, the old run's tables (240 bits) are 3.51 mV off at their worst entry and the
new run's 4.83 mV: both sit about as far from the reference.
