# Review status

Each item of the design review (see the design review document, sections First
review, Second review, Review of the first lane, Review of the updated plan and Review
of logic, model and corners) has a test in the project. This table gives the test and
what it showed so far. "Schematic"
is the transistor netlist that xschem writes from `cells/`, with estimated wire loads;
"extracted pair" is a run with the drawn `latch_pair` as its layout's extraction.
A "dev run" is a `signoff sim` run of the named bench outside CI, on the commit named
in the closing record of its branch; CI's own runs are named as such.

| item | test | status |
|---|---|---|
| R1 h1 loop held by the retime latches | `benches/spec_pair.py`: the closed loop's slack (rows `loop_slack`, `loop_errors`) | met with the extracted pair in CI's run of commit 9e7f10c: slack 40 ps typ, 44 fast, 40 cold against 10, 0 errors in 42 bits at nominal timing; at slow that run's bench stopped, its aperture sweep placed for a lighter clock (notes/loop-bench-aperture-slow.md), and a dev run of the mended bench (commit edc2cd4) read 32 ps and 0 errors. At the crossings, on the schematic pair, the loop bench read 40 ps or more with no error (notes/crossed-spec-pair.md) |
| R2 trim through the muxes | latch bench in CI (`benches/latch.py`, rows `latch_offset_trimmed`, `latch_offset_raw`) and logic bench cases | partly met: the logic bench trims offsets of both sign patterns around the model; the latch bench runs the same rule through the muxes with the other phase parked and stops within its walk at every sample that ran, but the residual misses 6 mV (see M1) |
| R3 error slicer range | logic bench case with dLev + h1 near full scale; model assertion on every threshold | met: the logic bench case converges with the error threshold near full scale; the model stops on a code beyond its range |
| R4 linear thresholds | `benches/slicer.sp`: DC sweep of `slicer_front`, step, slope error and full scale | met on the schematic in CI's run of commit 6b3fd19: 2.000 mV per code typ and slow, 1.981 fast, 2.290 cold, full scale at least +-507.7 mV; slope error 0.49 % typ, 1.51 % slow, 1.57 % fast and 4.57 % cold |
| R5 energy by block group | the lane prints energy per bit by supply group, reference current included | met on the schematic at typ in CI's run of commit 3513cad on the logic's codes: 11.24 pJ/bit against 12 (10.07 slow, 12.50 fast, 10.16 cold); `term_cal` is not yet placed in the slice, and its 0.7 mA (about 0.11 pJ/bit) is not counted; the figure reads high while the bias line recovers (notes/lane-energy.md) |
| R6 capture into CMOS | the lane and the tree bench print set-up and hold at each first-stage latch's own closing edge | met on the schematic in CI's run of commit 3513cad: the lane read 92.7 / 190.6 ps typ, 73.8 / 77.4 slow, 100.1 / 253.9 fast, 74.5 / 89.6 cold; the tree bench met set-up and hold at every first 1:2, worst 85.9 / 62.3 ps (cold / slow), against 50; at cold the second 1:2 lost bits until its ck500 was delayed (notes/cmos-tree-second-stage.md) |
| R7 error samples aligned with data | the lane checks the error line against summer E at the sampling instant and the trained error threshold (rows `lane_error_line`, `lane_error_ones`, `lane_error_zeros`); the model pairs error and data as the slice does, so the logic bench runs on the slice's pairing | partly met: a trace of the error path showed that the error line judges line 0's next symbol, which the logic and the model had paired with the symbol before; both now pair as the slice does (notes/logic-error-pairing.md). Judged within noise plus one step (see M6), the line holds too few samples that must read one for a figure (listed, `lane_error_line`, `lane_error_ones`, `error_slicer_memory`) |
| R8 signed taps, constant common mode | `benches/summer.sp`: common mode against tap codes | met on the schematic in dev runs: shift 0.76 mV typ, 1.37 mV slow with the new DAC |
| R9 one eye routine | `tests/test_eye.py`: analytic eyes, shifted instants, offset thresholds, 16 samples per UI | passes in CI |
| R10 both summers' eyes | the lane prints both summers' eyes and the worse of the two | printed on the schematic at every corner in CI's run of commit 3513cad: even / odd 387.4 / 386.6 mVppd typ, 366.0 / 367.4 slow, 397.5 / 397.3 fast, 408.3 / 410.6 cold |
| S1 CMOS branch compared | the lane compares the carried branch at the word boundary the dividers' reset sets (row `lane_cmos_errors`, every corner) | met on the schematic at every corner in CI's run of commit 3513cad (0 errors in 16 bits) |
| S2 one threshold step | `benches/slicer.sp` | fixed in the design: 2 mV per code in both ranges |
| S3 tree-to-logic hand-off | the logic captures on the falling ck250; the tree bench holds its output delay inside `rtl/tree_window.sdc` (0.08 to 0.40 ns, rows `tree_delay_min`, `tree_delay_max`, in CI) | partly shown: capture edge in the RTL; the tree's output delay stays within 0.128 to 0.274 ns at the four corners in CI's run of commit 3513cad; the flow that uses the window is not built |
| S4 stale error samples | logic bench case with a code write during training; the model delays every code write and word | met: with 40 ns path latency, discarding one word left h1 at 13 codes against 9; the default of 8 words gives 10 |
| L1 loop judged by its slack | `benches/spec_pair.py`; `benches/pair.py` on the drawn pair (row `pair_errors`, configuration `signoff/latch_pair.toml`): PRBS7 through two phases' pairs in the closed loop, a wrong select an error, read at each retime latch's own edges; broken by hand with the select swapped (42 errors of 128) and the retime edge moved early (notes/pair-bench.md) | met on the extracted pair in CI's run of commit 9e7f10c: 0 errors in 128 bits at every corner, loop slack 38.78 ps typ, 25.68 slow, 46.83 fast, 38.27 cold; on the pair's schematic at slow 35.45 ps (dev run of commit d2ab890) |
| L2 eye at the sampling instant | `korspec/eye.py` and its tests; lane and model eyes | fixed: the eye is read at the clock's closing edge plus the aperture measured in the lane script, against the selected threshold; tests with a shifted instant and offset thresholds |
| L3 thin-oxide stress | tree bench row `tree_stress`, slicer bench row `slicer_thin_oxide` and clock bench row `clock_thin_oxide`, all in CI at every corner (max 1.32 V) | met on the schematic in CI's run of commit 3513cad: tree 1.2446 / 1.1855 / 1.3072 / 1.2015 V at typ / slow / fast / cold with no device over 1.32 V, clock 1.2175 / 1.1551 / 1.2778 / 1.1917 V, slicer DAC switches 1.142 V or less; at fast the tree keeps 12.8 mV from the limit, short of the 30 mV we aim at; crossings in M4 |
| L4 carried branch pinned | `tests/test_lane.py`: stuck outputs and every wrong line fail | fixed |
| L5 set-up and hold at the latch's own edge | lane and tree benches | fixed (see R6) |
| L6 branch bench did not run | the tree bench replaces it | fixed; the old deck is removed |
| L7 lane cost | the lane prints CPU seconds per simulated bit, for its lane part and for the whole bench | open: the run spans 239.4 UI; the lane part cost 5.54 CPU s per bit at typ (5.15 slow, 4.03 fast, 3.74 cold) in CI's run of commit 3513cad, with CI's benches sharing the eight cores, against 2.5; 1.04 to 1.43 in dev runs of commits 15ef747, 9d692a1 and b4c8846 on an earlier machine (listed, `lane_cost`) |
| L8 aggressor phase | channel-only sweep in the parameter measurement, on the fit's bits | fixed: worst phase 25.4 ps, 16.15 mV of crosstalk (CI's run of commit 3513cad); the fit, the lane and the model run the aggressor there |
| L9 boost and h1 | lane eye against zero beside the eye against +-h1; model eye with the DFE off and on | printed in CI's run of commit 3513cad: lane 386.6 mVppd against +-h1 and 314.7 against zero at typ; model 408.1 with the DFE and 319.6 without at typ |
| L10 bias through the bias cell | block benches | fixed: summer, slicer, loop, clock, demux, latch and term benches bias through `bias` |
| L11 summer junctions | `benches/summer.sp` prints VBC | met on the schematic in dev runs: tail cascode 0.240 V slow, 0.273 V cold; tap pairs 0.281 V slow, 0.262 V cold |
| L12 loads and accounting | lane deck | fixed: wire estimates at every level, the logic's input load on q0..q7 and ck250, the reference current counted; the clock bench does not yet load the buffer as the slice does |
| L13 pulse by least squares | `korspec/fit.py`; the model's pulses fitted over a PRBS run; the lane prints residual ISI from h-1 to h8 | fixed: on the logic's codes CI's lane (commit 3513cad) leaves -0.31, -0.55 and 1.45 mV at h2 to h4 of summer E at typ |
| P1 committed boost | `make boost-sweep`: the model at every boost code at slow and typ, the front end on transistors per code with its noise, eye and margin at 1e-12 (notes/boost-sweep.md); `ctle` bench at the committed code | met: code 2 is the floor that keeps 6 dB at slow; every code leaves h1 to the speculation; code 4 gives the best margin at 1e-12 at slow (0.762 UI) and keeps h2 within 8.3 mV of zero, so it stays the default (dev runs of commit 3782107, model on schematic parameters); the `ctle` bench reads 8.03 dB there |
| P2 termination on transistors | term bench with `term_cal` and the logic's search (row `termination`); the model bench drives `term_cmp` from `term_cal`'s sweep | met on the schematic in CI's run of commit 3513cad: 101.7 ohm typ, 96.95 slow, 106.67 fast, 96.84 cold; the result follows vcc because the reference is a fraction of it; the planted fault `term_cal_mirror` reads 128.2 ohm at typ |
| P3 no borrowed figures | tree window committed; aperture measured in the lane script | fixed |
| P4 CI budget | CPU minutes of each CI run | open: CI's run of commit 9e7f10c in a fresh clone took 63.3 minutes of wall time and 464 CPU minutes on this machine's eight 2.0 GHz cores, against 60 and 200. By bench, in CPU minutes over the four corners, every core busy: latch 179, lane 102, tree 90, model 34, error slicer 16, loop 8, the drawn pair's bench 6, term 2, and about 26 for the tests, builds, DRC, LVS and the other benches; this machine's cores run about four times slower than the earlier machine's (listed, `review_P4`) |
| P5 bare dummy front | lane energy | fixed: the dummy on summer O is a bare `slicer_front` |
| M1 latch residual on transistors | `benches/latch.py`: the logic's offset rule run on the five slicers with the kit's mismatch on a held input, and the trip read on a ramp up and a ramp down at the stop code (rows `latch_offset_trimmed`, `latch_offset_raw`, eight samples per corner, in CI); `tests/test_latch_bench.py`: a model latch whose trip follows its last decision by 9 mV lifts the figure over 6 mV | open: worst residual 7.13 / 12.58 / 5.49 / 8.68 mV at typ / slow / fast / cold (3 of 8, 7 of 7, 0 of 8 and 8 of 8 samples over the limit) against 6 mV in CI's run of commit 9e7f10c, extracted pair; one slow sample stopped on a slow latch output six codes from its stop; the slicer latch keeps its last decision, and the rule stops where that moved trip meets the held input (listed, `latch_offset_trimmed`; notes/latch-trim-bench.md) |
| M2 model judged on bits it never saw | `korspec/params.py` fits the pulses on PRBS7 from 0x18 with the PRBS9 aggressor from 0x14C, and the lane and the model's eye run on 0x5A and 0x1C3; the path latency and the error slicer's shift are measured in the model bench's own run (rows `model_eye_height`, `model_eye_width`) | met on the schematic in CI's run of commit 3513cad: model against lane within 2.5 to 9.6 % in height and 1.6 to 7.9 % in width over the corners, against 20 %; path latency 6.99 / 7.64 / 6.54 / 7.56 ns and error slicer shift 20.3 / 22.5 / 24.3 / 24.6 mV at typ / slow / fast / cold |
| M3 speculation seen in the lane | the lane counts per phase the bits on which the +h1 and -h1 slicers decided differently and checks the retime output on them (rows `lane_select_errors`, `lane_spec_disagree_e`, `lane_spec_disagree_o`); unit tests with a swapped, self-fed and stuck select; the drawn pair's bench (row `pair_errors`) | partly met: 0 select errors, but the two slicers of a phase decided alike on all 99 or 100 bits read per phase at every corner in CI's run of commit 9e7f10c, so the lane does not exercise the select (listed); the pair bench exercises it on every change of bit, 0 errors in 128 bits at every corner on the extracted pair in the same run |
| M4 thin oxide at fast, hot and high supply | crossing `fast_hot_high` in `benches/crossed.toml`; the slicer, summer, clock and tree stress figures there; the clock bench and its row `clock_thin_oxide` in CI at every corner | met on the schematic: 1.287 V slicer, 1.274 V summer, 1.269 V clock at fast_hot_high (dev runs of commit 92b2187) and 1.3038 V tree (the tree bench that CI runs, by hand with a longer time-out, commit 5889d6f); follower sinks now drop 0.72 V and the clock buffer's 0.68 V; `clock_thin_oxide` 1.2778 V at fast, the highest of the four corners, in CI's run of commit 3513cad |
| M5 the tree in CI | `benches/tree.py` in `signoff/korspec.toml` at every corner: bench 2 GHz clocks into the slice's followers, a PRBS7 period per line from its own start, a held start, a 10 ps step limit from a study (rows `tree_errors`, `tree_lines`, `tree_stress`, `tree_setup`, `tree_hold`, `tree_delay_min`, `tree_delay_max`) | met on the schematic in CI's run of commit 3513cad: 0 errors on the 64 lines and the 8 error lines at every corner, 16 bits per output with both changes, stress 1.3072 V at most, set-up 85.9 ps (cold) and hold 62.3 ps (slow) at the least, output delay 0.128 to 0.274 ns; the bench cost 1,399 to 1,669 CPU s per corner there against 480 (listed, `tree_cost`) |
| M6 error line judged honestly | the lane judges the error line against the trained threshold within the summer's noise plus one step and needs 8 ones and 8 zeros among its samples (rows `lane_error_line`, `lane_error_ones`, `lane_error_zeros`) | open: 5 / 6 / 6 / 7 of the 24 samples must read one at typ / slow / fast / cold, against 8, so no mismatch figure is printed (tolerance 3.33 to 3.63 mV; CI's run of commit 3513cad, schematic; listed, `lane_error_line`, `lane_error_ones`) |
