# first CMOS 1:2 over its cold budget

With every latch at the base size (1 um and 1.5 um devices) and a 1/2 um inverter for
ck1b, benches/branch.sp at cold gave a clock-to-q of 235 ps and a latch d-to-q (the
set-up it needs) of 179 ps, 414 ps together against the 400 ps budget. The ck1b
inverter also added 73 ps at typ, which put the rising-edge captures 394 ps after the
falling-edge ones instead of 500 ps.

Fix: the five latches of the 1 GHz stage use k = 2 (all widths doubled) and the ck1b
inverter is 2/4 um. At cold the sum is now 217 + 162 = 379 ps (with the 5 fF wire
estimates on the stack nodes added later). The sibling load cell
carries the same doubled input devices.
