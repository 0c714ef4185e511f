# latch bench: decisions one sample after a code step are not the code's

A first pass of the earlier bench stepped every slicer's code by eight at each sample
(125 ps) on the held input. The decisions were not monotonic in the code: after the code
crossed zero, eight samples still followed the old sign, because the threshold DAC's sign
bases settle within about 1 ns (an 11 k source, as the slicer front's netlist says).

A step of the magnitude bits alone settles faster but not within one sample. When the
present bench walked one code a sample, the front output at the closing edge was up to
1.7 mV away from its settled value, and at a carry such as code 15 to 16 the DAC kicked it
by up to 4 mV, so that a slicer turned at a carry and then kept its new decision.

The bench now waits 1.2 ns after any change of sign of a slicer whose threshold it reads,
0.6 ns after a change of sign of a parked slicer, which only has to decide, and holds each
code of a walk for two samples, counting the second (notes/latch-trim-bench.md).
