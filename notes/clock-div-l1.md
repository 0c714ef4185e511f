# The 1 GHz clock must reach cml2cmos at L1

div2 delivers its clocks at L2 through emfol, which is right for the next
divider and the demultiplexer latches. cml2cmos takes L1 at its input: it has
its own followers and a 0.42 divider, so an L2 clock would put its input pair
near 0.25 V and it would not switch. The 2 Gb/s lines from demux14 are L1 as
well, and their path to the CMOS tree must match the clock's to keep the
capture mid-bit.

The fix is a second subcircuit in `cells/levels/div2.spice`, `div2_l1`: the
same latch loop without followers, outputs at L1. `div2` is `div2_l1` plus two
emfol. The 2 to 1 GHz stage is a `div2_l1` driving cml2cmos directly, as in
`benches/clock.sp` and `benches/demux.sp`.
