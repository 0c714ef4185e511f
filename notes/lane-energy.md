# Lane energy on the logic's codes, and the currents cut to the plan's budget

Seen: the lane on the codes that the logic finds on the model spent 12.05 pJ/bit at typ in
an earlier dev run, against 11.73 in CI's lane on codes zero-forced from the front end's
pulse, and the difference was not accounted for.

Both lanes were run again at typ on one commit (e7d3f96, schematic, dev runs of
`benches/model.py --lane` and of the zero-forced `benches/lane.py`):

| supply group | zero-forced codes (pJ/bit) | logic's codes (pJ/bit) | difference |
|---|---|---|---|
| vcc_fe: bias, termination, CTLE | 0.703 | 0.713 | +0.010 |
| vcc_dfe: summers, slicers, muxes, retime, taps | 6.270 | 6.434 | +0.164 |
| vcc_clk: clock buffers | 1.036 | 1.051 | +0.015 |
| vcc_dmx: dividers, HBT demultiplexers, error decimator | 2.818 | 2.865 | +0.047 |
| vcc_c2c and vdd_c2c: cml2cmos | 0.615 | 0.610 | -0.005 |
| vdd_branch, vdd_div: CMOS tree | 0.272 | 0.236 | -0.036 |
| vcc_ref: reference current | 0.016 | 0.016 | 0 |
| total | 11.730 | 11.925 | +0.195 |

The earlier 12.05 came from a dev run on an older commit; on one commit the difference is
0.195 pJ/bit. The threshold DACs draw current in proportion to their code: the logic's
codes (+-18 on the data slicers, 145 on the error slicer) hold 212 codes more than the
zero-forced ones (+-1 and 1), and at about 1.9 uA per code that is 0.4 mA on vcc, or
0.06 pJ/bit. The CMOS tree's share moves by a few hundredths because its 250 MHz
activity does not fill the window evenly, and the window starts 11 ps earlier with the
model's phase. The remaining 0.13 pJ/bit is a rise of 1.4 to 1.9 % in every vcc group,
also in the clock buffers and the front end, which hold no code. The operating points of
both decks are equal (38.83 mA on vcc_dfe, vbn 620.26 mV). Short copies of both decks
(5 ns, the bias line probed, dev runs) show where it comes from: until the codes step in
at 0.6 ns the two runs agree, and after the step the bias line sits at 629.6 mV with the
logic's codes against 625.8 mV with the zero-forced ones, and falls by only 0.6 mV over
the next 3.4 ns. The threshold DACs' units hang on that line, and when 212 codes' worth
of them switch on, their gate charge most likely kicks the line up; the line recovers
through the bias cell's 2 kOhm filter and every tail's gate capacitance, which by the
decay seen takes some 40 ns, twice the run. So 0.13 pJ/bit is an artefact of writing the codes 1.6 ns before the energy
window opens, as the lane does because its operating point fails with the codes set at
t = 0 (notes/lane-op-codes.md); in operation the codes are written long before, and the
lane's energy on the logic's codes reads about 0.13 pJ/bit high.

Fix: the currents were cut where a stage drives less than the current was sized for,
and none of them sits in the front end or the dividers:

| stage | before | after | why it holds |
|---|---|---|---|
| slicer latches (five) | 1.5 mA | 1.2 mA | each drives one mux input and 10 fF, as the retime latches at 1.2 mA do |
| error path mux and retime | 1.2 mA | 0.6 mA | each drives one latch input; the decimating latch takes a bit that holds for 2 UI |
| tap delay latches (four) | 0.8 mA | 0.6 mA | each drives a follower and at most one latch input |
| tap delay followers (four pairs) | 0.5 mA per side | 0.4 mA per side | each drives one summer's tap pairs, with inputs that change every 2 UI |

That is 4.3 mA on vcc at the cells' nominal currents. The loop bench kept its slack at
every corner (44 ps at slow, 48 at typ and cold, 52 at fast, dev runs of `spec_pair` on
the schematic, as in CI's run before the change) with no error.

The lane of CI on the logic's codes then spent 11.136 pJ/bit at typ (dev run of commit
accca1c, schematic), with 0 errors in 248 bits and an eye of 397.5 mVppd and 0.875 UI
(393.2 mVppd and 0.874 UI before). Only vcc_dfe moved by more than 0.02 pJ/bit, from
6.434 to 5.631, that is 5.1 mA, a little more than the nominal 4.3 mA because every tail
runs some 7 % above its nominal current (notes/spec-bias-density.md).

Seen next: at slow the same bench stopped in the parameter measurement, where the
threshold sweep (korspec/params.py) reported singular-matrix warnings, which the
simulator helper counts as a failure. The deck differs from the one that ran in CI's
previous run only in the summers' common mode, 2.1013 V against 2.1012 V, since the
slicer latches load the summers a little less. That sweep restarts from gmin stepping at
every point away from typ (notes/params-threshold-slow.md), so it tips on such a change.
The two-pass sweep of the parameter rework completed on this deck at slow (dev run, about
2 CPU minutes), and the lanes at slow and cold were run with it.

## The bias line's start, measured further

Seen: a lead-in run of the lane at typ up to the energy window (dev runs of commits
37835e7 to 3dc40a3, schematic, kept on their own branch) showed that the clock's start and
the power-up lift the bias line by about 6.7 mV on their own, as much as the code step
does. So the lane's energy reads high by about 0.28 pJ/bit from the code step and about
0.3 pJ/bit from the power-up, not 0.13.

Tried: the operating point solved with only the DACs on the codes (11.227 pJ/bit and 1.95
CPU s per bit at typ, but singular-matrix warnings at slow, which the simulator helper
counts as a failure); then the lead-in, whose measured lift starts the bias line and the
reference node lower in the run proper (11.053 pJ/bit at typ, 0 errors in 168 bits, eye
389.6 mVppd and 0.881 UI, the bias line still 2.5 mV above its operating point in the
window), at 4.95 CPU s per bit with the lead-in against the plan's 2.5. Neither was run to
the end at slow, fast or cold, so neither is taken, and the lane keeps the start described
above; its energy is the higher, safe-side figure.
