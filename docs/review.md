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
| R5 energy by block group | the lane prints energy per bit by supply group | met on the schematic at typ in CI's run of commit ddfa537: 11.60 pJ/bit against 12 (summers, slicers, muxes, retime and taps 6.30; dividers and HBT demultiplexers 2.71; clock buffers 1.00; CMOS 0.91; front end 0.68), after the bias diode was widened (12.35 pJ/bit before, notes/spec-bias-density.md); 10.32 slow, 13.16 fast, 10.46 cold |
| R6 capture into CMOS | the lane prints set-up and hold at the first CMOS 1:2 of its carried branch; `benches/branch.sp` at every corner | met on the schematic in CI's run of commit ddfa537: set-up / hold in the lane 270.1 / 207.0 ps at typ, 300.5 / 111.8 slow, 225.7 / 242.6 fast, 287.8 / 120.5 cold, all over the 50 ps budget, after the 1 GHz divider moved to the in-phase 2 GHz (hold had been 14.4 ps at cold and 2.0 ps at slow; notes/cmos-capture-phase.md). `benches/branch.sp` (one run a corner, 20 December): 250 / 150 ps typ, 214 / 197 slow, 246 / 200 fast, 223 / 195 cold, 0 errors in 136 bits at each. The budget to all nine branches waits for the whole-tree bench |
| R7 error samples aligned with data | the lane prints the error line's bit index against line 0 and its mismatches | met on the schematic at every corner in CI's run of commit ddfa537: error line at bit index 0 against line 0, 0 mismatches in 34 samples |
| R8 signed taps, constant common mode | `benches/summer.sp`: output common mode against tap codes | met on the schematic: the worst shift is 0.30 mV at typ, 0.24 mV slow, 0.25 mV fast, 0.33 mV cold (one run each); a positive code subtracts and a negative one adds at every corner |
| R9 one eye routine | `tests/test_eye.py`: analytic eyes whose edges fall between samples, uniform and non-uniform sampling, 0.30 told from 0.3125 UI | passes in CI |
| R10 both summers' eyes | the lane prints `eye_mv_e`, `eye_mv_o` and the worse of the two | printed on the schematic at every corner in CI's run of commit ddfa537: even / odd 351.1 / 340.9 mVppd typ, 325.1 / 321.1 slow, 369.2 / 359.0 fast, 384.8 / 397.8 cold |
| S1 CMOS branch compared | the lane compares the carried branch's outputs (`cmos_errors`, row `lane_cmos_errors`) | met on the schematic in CI's run of commit ddfa537: the carried branch's outputs against the sent bits, 0 errors in 24 bits at typ, slow and fast and 0 in 16 at cold (row lane_cmos_errors, typ); capture into CMOS now lands near mid-bit (R6). The tree bench driven through the real HBT launch latches is not built yet (rows tree_errors and tree_lines stay pending) |
| S2 one threshold step | the slicer has 2 mV a code in both ranges (`benches/slicer.sp`) | fixed in the design: every slicer has 2 mV a code and its preamp is linear to +-400 mV, so the `range` pin is not needed; at typ the error-range step is 1.985 mV (0.73 % off) |
| S3 tree-to-logic hand-off | flow rows | open: the logic is not built yet |
| S4 stale error samples | logic bench and model | open: neither is built yet |
