# Review status

Each item of the design review (see the design review document, sections First
review, Second review, Review of the first lane and Review of the updated plan) has a
test in the project. This table gives the test and what it showed so far. "Schematic"
is the transistor netlist of `cells/` with estimated wire loads; no block is drawn yet.
A "dev run" is a `signoff sim` run of the named bench outside CI, on the commit named
in the closing record of its branch; CI's own runs are named as such.

| item | test | status |
|---|---|---|
| R1 h1 loop held by the retime latches | `benches/spec_pair.py`: the closed loop's slack (rows `loop_slack`, `loop_errors`) | met on the schematic in CI's run of commit b94fee7: slack 48 ps typ, 44 slow, 52 fast, 48 cold against 10; 0 errors in 42 bits at nominal timing |
| R2 trim through the muxes | latch bench (outside CI, `make latch`) and logic bench cases | partly shown: the logic bench trims offsets of both sign patterns around the model; the latch bench trims through the muxes with the other phase parked and checks that the count moves with the code (dev run at typ, 7 of 8 samples at most 1.96 mV); it runs outside CI and the other corners are not run |
| R3 error slicer range | logic bench case with dLev + h1 near full scale; model assertion on every threshold | met: the logic bench case converges with the error threshold near full scale; the model stops on a code beyond its range |
| R4 linear thresholds | `benches/slicer.sp`: DC sweep of `slicer_front`, step and slope error | met on the schematic in dev runs: 2.001 mV per code and 0.49 % worst slope error at typ, 2.002 mV and 1.39 % at slow, 1.98 mV and 1.56 % at fast. The old 10.7 % came mostly from a low step on the old cell (7.05 % measured by a DC sweep of it) |
| R5 energy by block group | the lane prints energy per bit by supply group, reference current included | met on the schematic at typ in CI's run of commit b94fee7: 11.73 pJ/bit against 12 (10.53 slow, 12.95 fast, 10.67 cold); `term_cal` is not yet placed in the slice, and its 0.7 mA (about 0.11 pJ/bit) is not counted |
| R6 capture into CMOS | the lane and the tree bench print set-up and hold at each first-stage latch's own closing edge | met on the schematic: in CI's run of commit b94fee7 the lane read 104.9 / 191.5 ps typ, 84.9 / 81.9 slow, 121.2 / 255.5 fast, 61.4 / 88.5 cold; the tree bench (dev runs), worst of nine branches, 117.4 / 175.7 ps typ and 129.5 / 241.5 ps fast; slow and cold of the tree bench are not run |
| R7 error samples aligned with data | the lane prints the error line's bit index against line 0 and its mismatches | met on the schematic at every corner in CI's run of commit b94fee7: index 0, 0 mismatches in 31 samples |
| R8 signed taps, constant common mode | `benches/summer.sp`: common mode against tap codes | met on the schematic in dev runs: shift 0.76 mV typ, 1.37 mV slow with the new DAC |
| R9 one eye routine | `tests/test_eye.py`: analytic eyes, shifted instants, offset thresholds, 16 samples per UI | passes in CI |
| R10 both summers' eyes | the lane prints both summers' eyes and the worse of the two | printed on the schematic at every corner in CI's run of commit b94fee7: even / odd 286.4 / 302.0 mVppd typ, 263.8 / 283.1 slow, 307.5 / 320.8 fast, 342.4 / 359.8 cold |
| S1 CMOS branch compared | the lane compares the carried branch at a latency pinned to line 0 (row `lane_cmos_errors`, typ) | met on the schematic at typ and fast in CI's run of commit b94fee7 (0 errors in 16 bits); at slow and cold the branch does not align with line 0 (listed, `lane_cmos_cold`) |
| S2 one threshold step | `benches/slicer.sp` | fixed in the design: 2 mV per code in both ranges |
| S3 tree-to-logic hand-off | the logic captures on the falling ck250; the tree bench holds its output delay inside `rtl/tree_window.sdc` (0.08 to 0.40 ns) | partly shown: capture edge in the RTL; tree delay 0.179 to 0.191 ns at typ and 0.128 to 0.135 ns at fast in dev runs; the flow that uses the window is not built |
| S4 stale error samples | logic bench case with a code write during training; the model delays every code write and word | met: with 40 ns path latency, discarding one word left h1 at 13 codes against 9; the default of 8 words gives 10 |
| L1 loop judged by its slack | `benches/spec_pair.py` | met on the schematic (see R1); row `pair_errors` of the drawn pair is not built |
| L2 eye at the sampling instant | `korspec/eye.py` and its tests; lane and model eyes | fixed: the eye is read at the clock's closing edge plus the aperture measured in the lane script, against the selected threshold; tests with a shifted instant and offset thresholds |
| L3 thin-oxide stress | tree bench figure `stress_v` (project row `tree_stress`, max 1.32 V) | open: static CMOS latches and dividers replace the TSPC cells; 1.257 V at typ, but 1.3214 V at fast on the error branch's first capture latch (dev runs); slow and cold not run |
| L4 carried branch pinned | `tests/test_lane.py`: stuck outputs and every wrong line fail | fixed |
| L5 set-up and hold at the latch's own edge | lane and tree benches | fixed (see R6) |
| L6 branch bench did not run | the tree bench replaces it | fixed; the old deck is removed |
| L7 lane cost | the lane prints CPU seconds per simulated bit, for its lane part and for the whole bench | partly met: the lane part cost 2.59 CPU s per bit at typ (3.64 slow, 3.46 fast, 3.37 cold) in CI's run of commit b94fee7, MOS devices 2,223 to 1,202; the run spans 321.4 UI against 240 (listed, `lane_span`) |
| L8 aggressor phase | channel-only sweep in the lane and in the parameter measurement | fixed: worst phase 33.2 ps, 17.1 mV of crosstalk against 11.2 mV at no delay; the lane and the model run the aggressor there |
| L9 boost and h1 | lane eye against zero beside the eye against +-h1; model eye with the DFE off and on | printed in CI's run of commit b94fee7: lane 286.4 mVppd against +-h1 and 282.4 against zero at typ (zero-forced codes); model 419.4 with the DFE and 320.1 without at typ |
| L10 bias through the bias cell | block benches | fixed: summer, slicer, loop, clock, demux, latch and term benches bias through `bias` |
| L11 summer junctions | `benches/summer.sp` prints VBC | met on the schematic in dev runs: tail cascode 0.240 V slow, 0.273 V cold; tap pairs 0.281 V slow, 0.262 V cold |
| L12 loads and accounting | lane deck | fixed: wire estimates at every level, the logic's input load on q0..q7 and ck250, the reference current counted; the clock bench does not yet load the buffer as the slice does |
| L13 pulse by least squares | `korspec/fit.py`; the model's pulses fitted over a PRBS run; the lane prints residual ISI from h-1 to h8 | fixed in the model; with zero-forced codes CI's lane leaves 6.1, 10.2 and 11.1 mV at h2 to h4 at typ, with the logic's codes a dev run left -3.0, -0.9 and -0.1 mV |
| P1 committed boost | `ctle` bench at the committed code 4 | met at slow: boost 8.03 dB (earlier dev run); the model sweep that chooses the code is not run |
| P2 termination on transistors | term bench with `term_cal` and the logic's search (row `termination`); the model bench drives `term_cmp` from `term_cal`'s sweep | met on the schematic in CI's run of commit b94fee7: 101.7 ohm typ, 96.95 slow, 106.67 fast, 96.84 cold; the result follows vcc because the reference is a fraction of it. The model's comparator from `term_cal` stopped at code 15 at typ (dev run after that commit) |
| P3 no borrowed figures | tree window committed; aperture measured in the lane script | fixed |
| P4 CI budget | CPU minutes of each CI run | open: the tree bench (40 to 52 CPU minutes per corner) and the latch bench (4 to 6 per sample) run outside CI; their rows stay pending |
| P5 bare dummy front | lane energy | fixed: the dummy on summer O is a bare `slicer_front` |
