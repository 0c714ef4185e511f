# clkbuf follower sinks above 1.32 V

The first clkbuf netlist put each follower's NMOS sink straight on the L2
output. At the fast corner the output high level is vcc minus one VBE, about
2.625 - 0.9 = 1.72 V, so the sink would see more than 1.32 V from drain to
source and bulk. This was found while reading the emfol cell, before the
fast run of `benches/clock.sp`.

The fix is the one emfol uses: an rppd of 0.55 V / ief (about 550 ohm at
1 mA) between each output and its sink. With it the worst lv MOS difference
inside clkbuf at fast stays well below 1.32 V (see the stress figures in the
clock report), and the sink still has about 0.2 V above saturation at slow.
