# Slicer threshold DAC: long units against short ones

We replaced the series stacks of the threshold DAC (bits 0 to 3, 16 to 2 units of W = 0.9 um,
L = 0.5 um in series) by one long device a bit, so that the slice carries fewer devices. A DC
sweep of `slicer_front` (one front a code, the bias cell on the gate line) gave, against bit 7:

| corner | bits 0 to 3 at L = 1 to 8 um | bits 4 to 6 at L = 0.5 um |
|---|---|---|
| typ, after trimming widths | 1.000 | 0.999 |
| slow | 0.950 to 0.954 | 1.000 |
| fast | 1.061 to 1.089 | 0.999 |

A single long device does not carry what a stack of short ones does (1.8 times as much at the
same width for L = 8 um), and the ratio between L = 0.5 um and longer devices moves by 5 % at slow
and 9 % at fast. The carry from code 127 to 128 was 3.7 mV at slow against a 2.1 mV step.

Fix: every unit is at L = 2 um or longer (bits 3 to 7 are 1 to 16 devices of W = 1.287 um,
L = 2 um; bits 0 to 2 have L = 8, 4 and 2 um with trimmed widths). Every bit is then within
1.5 % of binary at typ and slow, and the step stays at 2.0 mV a code at both.
