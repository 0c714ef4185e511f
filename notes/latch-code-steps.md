# latch bench: decisions one sample after a code step are not the code's

A first pass stepped every slicer's code by eight at each sample (125 ps) on the
held input. The decisions were not monotonic in the code: after the code crossed
zero, eight samples still followed the old sign, because the threshold DAC's sign
bases settle within about 1 ns (an 18 k source, as the slicer front's netlist
says). A later bracket taken from such a pass disagreed with a slow ramp at the
same code by more than 5 mV.

The bench now holds every code at least 1.2 ns before it reads a decision, and
finds trip points with slow input ramps at held codes instead of code steps.
Between code 0 and the trimmed code it uses each slicer's own mean step from those
two trip points: with the kit's mismatch the DAC's step moved by up to 16 % from
the nominal front's 2.0 mV in the first sample, so the nominal step predicted the
trip at code 16 of the even -h1 slicer 5 mV low.
