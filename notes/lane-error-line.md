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
samples with the signs so found, one even bit in eight, at every offset within 64 bits
of line 0's. The decisions must fit one threshold within 30 mV of the trained one. On
the same run's waveforms (dev run on commit e7d3f96, typ, schematic) the check found
offset 8 (index 0), no mismatch in 34 samples, and the slicer deciding between 6 and
24 mV above its curve, fitted as 15 mV. The same samples fail the check with the line
swapped (15 of 26 wrong at the best offset), held at one level, taken two bits off, or
judged against a threshold 40 mV lower.

The 15 mV is not in the model, which places the error slicer on its DC curve. It moves
the dLev that the logic trains on the model against the one that the transistor slicer
would train to by about that much; we have not looked into it further.
