# Review status

Each item of the design review (see the design review document, sections First
review and Second review) has a test in the project. This table gives the test
and what it showed so far. "Schematic" is the transistor netlist of `cells/` with
estimated wire loads.

| item | test | status |
|---|---|---|
| R1 h1 loop held by the retime latches | `benches/spec_pair.sp`: loop delay against 62.5 ps; the lane's PRBS7 carries every 7-bit pattern, including alternation that toggles the select every UI | met on the schematic at slow and fast (one run each): loop 1.1 ps at slow and -4.5 ps at fast, slack 61.4 and 67.0 ps, 0 errors in 62 bits; the slicers decide during their track phase at 20 mV of overdrive, so clock-to-Q reads negative. Typ and cold have not been run with the final bench |
| R2 trim through the muxes | `latch` bench and logic bench cases | open: neither is built yet |
| R3 error slicer range | logic bench and model assertion | open: neither is built yet |
| R4 linear thresholds | `benches/slicer.sp`: threshold against code and slope error | open: at typ the step is 1.973 mV a code for data and 1.985 mV for the error range (one run), but the printed slope error is 10.7 %, set by the code-0 point (2.6 mV, against 1.0 to 1.25 mV implied by the other points); its cause is not found yet. Other corners not run |
| R5 energy by block group | the lane prints energy per bit by supply group | printed by the lane at fast (14.30 pJ/bit) and cold (11.62); summers, slicers, muxes, retime and taps spend about half. No typ figure yet: the PRBS run's operating point did not converge there |
| R6 capture into CMOS | the lane prints set-up and hold at the first CMOS 1:2 of its carried branch; `benches/branch.sp` at every corner | `benches/branch.sp` (one run a corner): set-up / hold 250 / 150 ps at typ, 214 / 197 slow, 246 / 200 fast, 223 / 195 cold, all over the 50 ps budget, 0 errors; in the lane 354.5 / 118.2 ps at fast and 422.7 / 14.4 ps at cold, so hold misses its 50 ps budget at cold |
| R7 error samples aligned with data | the lane prints the error line's bit index against line 0 and its mismatches | met on the schematic at fast and cold: error line at bit index 0 against line 0, 0 mismatches in 18 samples (one run each) |
| R8 signed taps, constant common mode | `benches/summer.sp`: output common mode against tap codes | met on the schematic: the worst shift is 0.30 mV at typ, 0.24 mV slow, 0.25 mV fast, 0.33 mV cold (one run each); a positive code subtracts and a negative one adds at every corner |
| R9 one eye routine | `tests/test_eye.py`: analytic eyes whose edges fall between samples, uniform and non-uniform sampling, 0.30 told from 0.3125 UI | passes in CI |
| R10 both summers' eyes | the lane prints `eye_mv_e`, `eye_mv_o` and the worse of the two | printed at fast (375.9 / 366.5 mVppd) and cold (396.5 / 386.9); not yet at slow |
| S1 CMOS branch compared | the lane compares the carried branch's outputs (`cmos_errors`, row `lane_cmos_errors`) | open: the branch comparison did not align at fast or cold (16 of 16 bits; too few words in the run, or a wrong bit order), and the lane's hold at the first CMOS 1:2 is 14.4 ps at cold, under the 50 ps budget |
| S2 one threshold step | the slicer has 2 mV a code in both ranges (`benches/slicer.sp`) | fixed in the design: every slicer has 2 mV a code and its preamp is linear to +-400 mV, so the `range` pin is not needed; at typ the error-range step is 1.985 mV (0.73 % off) |
| S3 tree-to-logic hand-off | flow rows | open: the logic is not built yet |
| S4 stale error samples | logic bench and model | open: neither is built yet |
