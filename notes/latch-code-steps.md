# latch bench: decisions one sample after a code step are not the code's

A first pass stepped every slicer's code by eight at each sample (125 ps) on the
held input. The decisions were not monotonic in the code: after the code crossed
zero, eight samples still followed the old sign, because the threshold DAC's sign
bases settle within about 1 ns (an 18 k source, as the slicer front's netlist
says). A bracket taken from such a pass disagreed with a slow ramp at the same
code by more than 5 mV.

The bench now holds every code at least 1.2 ns before it reads a decision, and
finds trip points with slow input ramps at held codes instead of code steps: a
wide ramp at code 0 (about 8 mV a sample, which sets the resolution of the raw
offset) and a fine ramp at the code that the trim rule picks from it (about
1.3 mV a sample). Each ramp goes up and down, and the trip point is the centre of
the two crossings, which differ by 5 to 7 mV at typ. Between the fine ramp's code
and the trimmed code, at most a few codes, the rule uses each slicer's own mean
step from code 0: with the kit's mismatch it moved by up to 16 % from the nominal
front's 2.0 mV in the first sample, so the nominal step put the trip at code 16 of
the even -h1 slicer 5 mV low.
