# Review status

Each item of the design review (see the design review document, sections First
review and Second review) has a test in the project. This table gives the test
and what it showed so far. "Schematic" is the transistor netlist of `cells/` with
estimated wire loads.

| item | test | status |
|---|---|---|
| R1 h1 loop held by the retime latches | `benches/spec_pair.sp`: loop delay against 62.5 ps; the lane's PRBS7 carries every 7-bit pattern, including alternation that toggles the select every UI | R1_STATUS |
| R2 trim through the muxes | `latch` bench and logic bench cases | open: neither is built yet |
| R3 error slicer range | logic bench and model assertion | open: neither is built yet |
| R4 linear thresholds | `benches/slicer.sp`: threshold against code and slope error | R4_STATUS |
| R5 energy by block group | the lane prints energy per bit by supply group | R5_STATUS |
| R6 capture into CMOS | the lane prints set-up and hold at the first CMOS 1:2 of its carried branch; `benches/branch.sp` at every corner | R6_STATUS |
| R7 error samples aligned with data | the lane prints the error line's bit index against line 0 and its mismatches | R7_STATUS |
| R8 signed taps, constant common mode | `benches/summer.sp`: output common mode against tap codes | met on the schematic: the worst shift is 0.30 mV at typ, 0.24 mV slow, 0.25 mV fast, 0.33 mV cold (one run each); a positive code subtracts and a negative one adds at every corner |
| R9 one eye routine | `tests/test_eye.py`: analytic eyes whose edges fall between samples, uniform and non-uniform sampling, 0.30 told from 0.3125 UI | passes in CI |
| R10 both summers' eyes | the lane prints `eye_mv_e`, `eye_mv_o` and the worse of the two | R10_STATUS |
| S1 CMOS branch compared | the lane compares the carried branch's outputs (`cmos_errors`, row `lane_cmos_errors`) | S1_STATUS |
| S2 one threshold step | the slicer has 2 mV a code in both ranges (`benches/slicer.sp`) | S2_STATUS |
| S3 tree-to-logic hand-off | flow rows | open: the logic is not built yet |
| S4 stale error samples | logic bench and model | open: neither is built yet |
