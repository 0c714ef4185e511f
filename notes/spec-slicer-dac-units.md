# Slicer threshold DAC: unit devices

The threshold DAC needs about 2 uA a code. A tail-density device (40 uA/um at L = 0.5 um) cannot be that small,
so the first cut used single long units (W = 0.15 um, L = 1.5 um, 2.8 uA at typ). A unit bench (one W = 1 um,
L = 0.5 um reference beside units of several lengths, gate on the bias line, all four corners) showed that the long
unit moves from 2.3 uA (slow) to 3.45 uA (fast) while the reference stays within 36 +- 1.5 uA. The ratio to the
bias mirror moved by +-20 %, so 2 mV a code would not have held over corners.

The fix builds every bit from one 0.9 um, L = 0.5 um unit: bits 4 to 7 are 1 to 8 units in parallel, bits 0 to 3
are 16, 8, 4 and 2 units in series. A stack of 16 keeps its ratio to one unit within +-2 % over the four corners.
The series stacks settle slowly at power-up (bit 0 takes about 10 ns), which the benches allow for.

A second fault showed in the same work: with all bits on one drain node behind a single switch, that node moved
by about 0.2 V with the code, and a single L = 0.5 um unit changes its current by 7 % over 0.3 V of drain. Each bit
now has its own switched cascode (gate at vdd or ground), so a unit's drain depends only on its own bit. Measured
in place at typ, the bits are within 0.7 % of binary after the widths were trimmed.
