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

## Second pass: the model bench against its 180 s

Seen: CI's run of commit ad17de5 gave the whole model bench 245 CPU s at typ, 373 at
slow, 276 at fast and 274 at cold. Our dev runs of commit c53a576 (`signoff sim
signoff/korspec.toml model --corner X`, schematic, one corner at a time, 20 December)
gave the first figure of each cell below, at load averages rising from 1 to 6 at typ and
between 6 and 9 at the other corners.

Cause, beyond the front end's transient itself:
- The DC sweeps ran in HSPICE compatibility, which solves every point from the junction
  start, and the threshold sweep was nested, which starts every code from it in either
  mode; at 105 C each such start falls back to gmin stepping
  (notes/params-threshold-slow.md). The tap sweep's whole-swing steps, started from the
  point before, fail Newton at slow.
- The front end's held initial point spent about 30 s in KLU's search for the held
  rows, at every corner (notes/params-held-start.md).
- The channel-only run used the default solver.
- Every bench and corner compiled the logic on the model (notes/model-verilator.md).

Fix:
- Threshold: one DC sweep of a step count in ngspice's own mode, code by code.
- term_cal: ngspice's own mode, so a code starts from the one before where Newton holds.
- Taps: at slow, ngspice's own mode and a walk in quarter swings (13 points, only the
  first from the junction start); at typ, fast and cold the four states as before, one
  fresh point each, because there most quarter-swing steps fail Newton (the walk took
  85 and 114 CPU s at fast and cold in dev runs of commit 757c154).
- Front end: KLU's own initial point, checked against the default solver's, with the
  held start kept as the fallback; it was not needed at any corner.
- Channel: KLU, the same waves within 0.0001 mV.
- The logic on the model: still built by every bench and corner. A build shared by the
  benches of a checkout was tried and withdrawn, since the plan's tool notes say benches
  share no results and write no cache (notes/model-verilator.md).

After, the second figure of each cell, in dev runs of commit 8df70b2 (load averages 9 to
10 at typ, 6 to 8 at slow, 7 to 9 at fast and cold), CPU s:

| step | typ | slow | fast | cold |
|---|---|---|---|---|
| channel | 13.0 to 9.7 | 13.6 to 11.7 | 12.7 to 10.0 | 14.0 to 9.7 |
| term_cal and termination | 7.8 to 8.3 | 22.5 to 13.4 | 5.5 to 3.9 | 7.8 to 6.7 |
| front-end run with its noise | 115.3 to 92.9 | 134.2 to 71.7 | 120.8 to 107.6 | 142.4 to 130.7 |
| threshold | 8.0 to 2.1 | 71.7 to 3.9 | 38.1 to 3.0 | 23.6 to 3.7 |
| taps | 11.9 to 16.9 | 57.3 to 15.1 | 48.1 to 43.6 | 36.1 to 43.6 |
| settling, fast and tap code (decks unchanged) | 12.5 to 17.6 | 17.2 to 10.0 | 24.3 to 13.5 | 13.5 to 14.9 |
| parameter part | 168.4 to 147.4 | 316.5 to 125.9 | 249.4 to 181.6 | 237.4 to 209.4 |
| build of the logic on the model (see below) | 30.3 | 41.2 | 45.5 | 38.0 |
| phase sweep, long run and eight trainings | 36.0 to 43.4 | 42.7 to 32.4 | 46.8 to 42.3 | 42.4 to 39.7 |
| whole model bench, without the build | 204.4 to 190.9 | 359.2 to 158.3 | 296.1 to 223.9 | 279.8 to 249.1 |
| whole model bench, with the build of the run before | 234.7 to 221.2 | 400.4 to 199.5 | 341.6 to 269.4 | 317.8 to 287.1 |

The runs of commit 8df70b2 took the logic on the model from a build shared by the
checkout, since withdrawn; each bench builds it again, so the last row adds the build
that the run before the change paid at the same corner.

The steps that did not change (settling, the model runs, the taps at typ, fast and
cold) moved by up to 45 % with the load, which is the scale of what one run tells. The
dev run at typ of commit 757c154 built the logic in 29.3 CPU s, and its bench took 206.0
CPU s with it at load averages of 7 to 10.

Parameters side by side, the two runs' files at each corner (`benches/params_step_study.py
files`): the pulse and crosstalk entries agree within 0.0002 mV, the tap curves within
0.0003 mV and the threshold curve within 0.0006 mV (cold), against tolerances of 2 % of
a 378 to 447 mV eye and 2 % of a step; the offsets, mute offsets, settle, noise and
term_cmp are the same to the digits written. The logic on the model picks the same
phase and finds the same codes, training time, eye and margin at every corner.

Left over: with the build, no corner meets the 180 s (slow comes closest, 199.5); a
second run of commit 8df70b2 at typ, at load averages of 9 to 10, took 198.6 CPU s
without the build (parameter part 158.0). At -40 C
the front end's transient takes about a fifth more Newton iterations per step than at
typ (3,799 against 3,220 over its first 2 ns, the same 1,016 time points), and each
fresh operating point of the tap deck falls back to gmin stepping (409 iterations, about
11 CPU s). The 25 runs of the logic on the model (phase sweep, long run, trainings) each
spend about 1.2 CPU s starting Python and its imports against 0.9 s in the model itself.

Tried and not kept, at slow or fast in dev decks: `itl2` of 10, 200 and 500, `noopiter`
and `gminfactor=10` on the threshold sweep and on the tap deck (no gain, or a 0.027 mV
shift); ramped code pins and a Gray-ordered term_cal sweep (more restarts, or no CPU
gain); eight sub-steps per tap state at fast (156 s); one summer walking through the
codes (66 restarts at fast, and 0.35 % off from the lighter load on the tap followers);
the first operating point given as `.nodeset` on every node of the tap deck at fast
(22.6 s for the sweep and 11 s for the point against 43.6 s for the sweep as kept, in a
second deck with 1,762 held rows at about 0.34 s per iteration, which at typ would cost
more than the sweep; with the top-level nodes only it did not converge); 32 term_cal
cells in one operating point (no convergence in ten minutes); `uic` from the operating
point (ngspice takes no `.ic` on device-internal nodes, and the run stops at its first
step).
