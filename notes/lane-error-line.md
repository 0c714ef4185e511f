# Error line against the trained error threshold

Seen: on the logic's codes the lane's error-line check reported index 5 with 6 mismatches
in 23 samples (notes/lane-logic-codes.md), and 2 with 10 in 31 in a dev run on commit
e7d3f96 at typ. The check compared the error line with the sent data.

Cause: the error slicer decides summer E against `thr_x`, which the logic trains to
dLev + h1 (code 145, about 290 mV at typ). Its line then carries the sign of the error,
which matches the data only while the threshold sits near h1, as it did on the
zero-forced codes.

Fix: the lane reads summer E at the slicers' sampling instant, subtracts the trained
threshold (the slicer's measured curve at that code), and compares the error line's
samples with the signs so found on the bit 8 after line 0's, which the decimator's clock
fixes. The decisions must fit one threshold within 40 mV of the trained one. A search
over every offset within 64 bits is printed beside it, but it does not judge: with two or
three ones in 34 samples, a wrong offset can fit as well (it did, 42 bits early, in the
lane run at typ after the currents were cut).

On the waveforms of the dev run on commit e7d3f96 at typ (schematic) the check found no
mismatch in 34 samples, with the slicer deciding between 6 and 24 mV above its curve at
code 145; in the run after the currents were cut (code 146) it decided between 20 and
27 mV above. The same samples fail the check with the line swapped (29 of 34 wrong), held
high, taken from the bit two earlier or a word either way, or judged against a threshold
60 mV lower. A line held low passes whenever no sample lies more than 40 mV above the
threshold, as at typ, so the check cannot see that fault there.

In the lanes on the logic's codes after the currents were cut (dev runs of commit
b171ca7 with the parameter rework's measurement, schematic) the line matched at every
corner, with the slicer deciding above its curve by about 25 mV:

| corner | samples | ones | fitted shift (mV) |
|---|---|---|---|
| typ | 34 | 2 | 24.9 |
| slow | 34 | 0 | none; the highest sample lies 17.4 mV above the trained threshold |
| fast | 34 | 2 | 22.8 |
| cold | 34 | 4 | 23.7 |

At slow the line stayed low over all 34 samples, which fits a slicer deciding 17 mV or
more above its curve, so there the check reads only that no sample called for a one.

The shift of about 25 mV is not in the model, which places the error slicer on its DC
curve. It moves the dLev that the logic trains on the model against the one that the
transistor slicer would train to by about that much; we have not looked into it further.
