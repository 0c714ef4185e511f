# Review status

Each item of the design review (see the design review document, sections First
review, Second review, Review of the first lane and Review of the updated plan) has a
test in the project. This table gives the test and what it showed so far. "Schematic"
is the transistor netlist of `cells/` with estimated wire loads; no block is drawn yet.
A "dev run" is a `signoff sim` run of the named bench outside CI, on the commit named
in the closing record of its branch; CI's own runs are named as such.

| item | test | status |
|---|---|---|
| R1 h1 loop held by the retime latches | `benches/spec_pair.py`: the closed loop's slack (rows `loop_slack`, `loop_errors`) | met on the schematic in CI's run of commit 6b3fd19, with the slicers' own latch at 0.15 V per side: slack 48 ps typ, 40 slow, 48 fast, 44 cold against 10; 0 errors in 42 bits at nominal timing. At the crossings the mended loop bench (falls after a run timed) reads 40 ps or more with no error (notes/crossed-spec-pair.md) |
| R2 trim through the muxes | latch bench (outside CI, `make latch`) and logic bench cases | partly shown: the logic bench trims offsets of both sign patterns around the model; the latch bench trims through the muxes with the other phase parked and checks that the count moves with the code (dev runs: typ 7 of 8 samples at most 1.96 mV, cold 2 samples at 2.20 and 2.37 mV); slow and fast are not run |
| R3 error slicer range | logic bench case with dLev + h1 near full scale; model assertion on every threshold | met: the logic bench case converges with the error threshold near full scale; the model stops on a code beyond its range |
| R4 linear thresholds | `benches/slicer.sp`: DC sweep of `slicer_front`, step, slope error and full scale | met on the schematic in CI's run of commit 6b3fd19: 2.000 mV per code typ and slow, 1.981 fast, 2.290 cold, full scale at least +-507.7 mV; slope error 0.49 % typ, 1.51 % slow, 1.57 % fast and 4.57 % cold |
| R5 energy by block group | the lane prints energy per bit by supply group, reference current included | met on the schematic at typ in CI's run of commit 6b3fd19 on the logic's codes: 11.31 pJ/bit against 12 (10.14 slow, 12.60 fast, 10.10 cold); `term_cal` is not yet placed in the slice, and its 0.7 mA (about 0.11 pJ/bit) is not counted; the figure reads high while the bias line recovers (notes/lane-energy.md) |
| R6 capture into CMOS | the lane and the tree bench print set-up and hold at each first-stage latch's own closing edge | met on the schematic: in CI's run of commit 6b3fd19 the lane read 90.9 / 203.8 ps typ, 74.0 / 81.6 slow, 99.9 / 253.7 fast, 70.3 / 87.4 cold; the tree bench met its rows at every corner (dev runs of commit abf477c); at cold the second 1:2 lost bits until its ck500 was delayed (notes/cmos-tree-second-stage.md) |
| R7 error samples aligned with data | the lane checks the error line against summer E at the sampling instant and the trained error threshold (row `lane_error_line`); the model pairs error and data as the slice does, so the logic bench runs on the slice's pairing | partly met: a trace of the error path showed that the error line judges line 0's next symbol, which the logic and the model had paired with the symbol before; both now pair as the slice does (notes/logic-error-pairing.md). With the slicers' own latch the lane's check is met at typ, slow and cold and misses by 1 sample in 24 at fast in CI's run of commit 6b3fd19, from the error slicer's remaining memory (listed, `lane_error_line`, `error_slicer_memory`) |
| R8 signed taps, constant common mode | `benches/summer.sp`: common mode against tap codes | met on the schematic in dev runs: shift 0.76 mV typ, 1.37 mV slow with the new DAC |
| R9 one eye routine | `tests/test_eye.py`: analytic eyes, shifted instants, offset thresholds, 16 samples per UI | passes in CI |
| R10 both summers' eyes | the lane prints both summers' eyes and the worse of the two | printed on the schematic at every corner in CI's run of commit 6b3fd19: even / odd 385.1 / 377.4 mVppd typ, 360.7 / 369.7 slow, 402.8 / 412.5 fast, 402.8 / 398.6 cold |
| S1 CMOS branch compared | the lane compares the carried branch at the word boundary the dividers' reset sets (row `lane_cmos_errors`, every corner) | met on the schematic at every corner in CI's run of commit 6b3fd19 (0 errors in 16 bits) |
| S2 one threshold step | `benches/slicer.sp` | fixed in the design: 2 mV per code in both ranges |
| S3 tree-to-logic hand-off | the logic captures on the falling ck250; the tree bench holds its output delay inside `rtl/tree_window.sdc` (0.08 to 0.40 ns) | partly shown: capture edge in the RTL; tree delay 0.179 to 0.191 ns at typ and 0.128 to 0.135 ns at fast in dev runs; the flow that uses the window is not built |
| S4 stale error samples | logic bench case with a code write during training; the model delays every code write and word | met: with 40 ns path latency, discarding one word left h1 at 13 codes against 9; the default of 8 words gives 10 |
| L1 loop judged by its slack | `benches/spec_pair.py` | met on the schematic (see R1); row `pair_errors` of the drawn pair is not built |
| L2 eye at the sampling instant | `korspec/eye.py` and its tests; lane and model eyes | fixed: the eye is read at the clock's closing edge plus the aperture measured in the lane script, against the selected threshold; tests with a shifted instant and offset thresholds |
| L3 thin-oxide stress | tree bench figure `stress_v` (project row `tree_stress`, max 1.32 V); slicer bench row `slicer_thin_oxide` in CI | met on the schematic: the slicer front stays under 1.32 V at every corner and crossing; with the first 1:2's storage pull-up at 0.4 um per unit of k the tree reads 1.2876 V typ, 1.2865 V slow, 1.3116 V fast and 1.2029 V cold, and 1.3088 V at the crossing fast_cold_rcwide (dev runs of the tree bench on commit abf477c); at fast the worst device is the sink of the bench's 2 GHz divider follower, 8.4 mV under the limit |
| L4 carried branch pinned | `tests/test_lane.py`: stuck outputs and every wrong line fail | fixed |
| L5 set-up and hold at the latch's own edge | lane and tree benches | fixed (see R6) |
| L6 branch bench did not run | the tree bench replaces it | fixed; the old deck is removed |
| L7 lane cost | the lane prints CPU seconds per simulated bit, for its lane part and for the whole bench | partly met: the run spans 239.4 UI; the lane part cost 3.24 CPU s per bit at typ (3.24 slow, 2.57 fast, 2.58 cold) in CI's run of commit 6b3fd19, with CI's benches sharing the eight cores, against 2.5 (listed, `lane_cost`) |
| L8 aggressor phase | channel-only sweep in the lane and in the parameter measurement | fixed: worst phase 33.2 ps, 17.1 mV of crosstalk against 11.2 mV at no delay; the lane and the model run the aggressor there |
| L9 boost and h1 | lane eye against zero beside the eye against +-h1; model eye with the DFE off and on | printed in CI's run of commit 6b3fd19: lane 377.4 mVppd against +-h1 and 349.4 against zero at typ; model 407.8 with the DFE and 342.3 without at typ |
| L10 bias through the bias cell | block benches | fixed: summer, slicer, loop, clock, demux, latch and term benches bias through `bias` |
| L11 summer junctions | `benches/summer.sp` prints VBC | met on the schematic in dev runs: tail cascode 0.240 V slow, 0.273 V cold; tap pairs 0.281 V slow, 0.262 V cold |
| L12 loads and accounting | lane deck | fixed: wire estimates at every level, the logic's input load on q0..q7 and ck250, the reference current counted; the clock bench does not yet load the buffer as the slice does |
| L13 pulse by least squares | `korspec/fit.py`; the model's pulses fitted over a PRBS run; the lane prints residual ISI from h-1 to h8 | fixed: on the logic's codes CI's lane (commit 6b3fd19) leaves -1.8, -1.9 and 0.4 mV at h2 to h4 of summer E at typ |
| P1 committed boost | `make boost-sweep`: the model at every boost code at slow and typ, the front end on transistors per code with its noise, eye and margin at 1e-12 (notes/boost-sweep.md); `ctle` bench at the committed code | met: code 2 is the floor that keeps 6 dB at slow; every code leaves h1 to the speculation; code 4 gives the best margin at 1e-12 at slow (0.762 UI) and keeps h2 within 8.3 mV of zero, so it stays the default (dev runs of commit 3782107, model on schematic parameters); the `ctle` bench reads 8.03 dB there |
| P2 termination on transistors | term bench with `term_cal` and the logic's search (row `termination`); the model bench drives `term_cmp` from `term_cal`'s sweep | met on the schematic in CI's run of commit 6b3fd19: 101.7 ohm typ, 96.95 slow, 106.67 fast, 96.84 cold; the result follows vcc because the reference is a fraction of it; the planted fault `term_cal_mirror` reads 128.2 ohm at typ |
| P3 no borrowed figures | tree window committed; aperture measured in the lane script | fixed |
| P4 CI budget | CPU minutes of each CI run | open: about 117 CPU minutes and 26 minutes of wall time on eight cores in CI's run of commit 6b3fd19 (lane 60, error slicer 16, model 15, the three faults 15, loop 6), but the model bench (201 to 235 CPU s per corner against 180), the lane (2.6 to 3.2 CPU s per bit against 2.5), the tree bench (34 to 47 CPU minutes per corner) and the latch bench (about 5 per sample) are over their shares; the last two run outside CI |
| P5 bare dummy front | lane energy | fixed: the dummy on summer O is a bare `slicer_front` |
