# Lane on the logic's codes: what moved at typ

The first lane run on the codes that the logic found on the model, at the phase that the
model bench picked (`signoff sim signoff/korspec.toml lane --corner typ`, schematic):
term 15, boost 4, data thresholds +-18, error threshold 145, taps -1, 6, 6, sampling
instant 804.7 ps after the transmitter's bit (model phase 6), aggressor 33.2 ps late. It
carried 0 errors on 184 bits of the eight HBT lines, with an eye of 393.2 mV and 0.876 UI
(worse summer), against the model's 420.3 mV and 0.907 UI on the same bits. Three
figures moved.

## Energy: 12.05 pJ/bit against 12

Seen: 12.046 pJ/bit, every supply group a little higher than in the earlier runs on the
bench's own codes. Cause, as far as the figures show: the slicer fronts' threshold DACs
draw current in proportion to their code (a unit is off when its bit is off), and the
trained error slicer sits at code 145 (dLev plus h1) where the bench's own codes put it
near h1. At about 1.9 uA a code (2 mV a code through a preamp gain of 0.34 into 356 ohm)
that is some 0.3 mA more on vcc, about 0.05 pJ/bit, and the data slicers at +-18 add
less. The earlier runs on the bench's own codes were not repeated on this commit, so the
rest of the difference is not accounted for. Fix: both lanes were run again on one
commit, and the currents of the error path, the tap delays and the slicer latches were
cut (notes/lane-energy.md).

## Carried CMOS branch: one word inside the run

Seen: `cmos branch: 1 words of 250 MHz inside the run`, so row lane_cmos_errors reads 136.
Cause: the bench clock now has the model's phase (0.8 ps of delay against 38.8 ps in the
earlier run), and the HBT and CMOS dividers, which have no reset, put the 250 MHz edges
elsewhere, as the note on the CMOS words' span describes for the other corners. Fix:
open; a longer run or a divider reset.

## Error line against line 0

Seen: err_index 5 with 6 mismatches in 23 samples. The check compares the error line
with the sent data, which holds while the error slicer's threshold is near h1. The logic
trains it to dLev plus h1 (290 mV), so the error line carries the sign of the error and
not the data, and the check no longer reads the bit index. Fix: the error line is
compared with the signs that the summer's samples give against that threshold
(notes/lane-error-line.md).

## After the fixes

CI's lane now runs on the logic's codes at every corner. Dev runs of commit b171ca7, with
the parameter rework's measurement in place of ours (the threshold sweep of ours stops at
slow, notes/lane-energy.md), schematic, 322 UI:

| corner | errors / bits | eye (mVppd, UI) | model against lane, height / width | energy (pJ/bit) | CMOS branch errors / bits | CPU (s) |
|---|---|---|---|---|---|---|
| typ | 0 / 248 | 398.7, 0.876 | 3.4 % / 3.4 % | 11.136 | 0 / 16 | 952 |
| slow | 0 / 248 | 367.0, 0.890 | 2.9 % / 1.8 % | 10.024 | 16 / 16 | 1471 |
| fast | 0 / 248 | 383.8, 0.867 | 12.5 % / 6.8 % | 12.320 | 0 / 16 | 1211 |
| cold | 0 / 248 | 415.5, 0.874 | 5.3 % / 2.1 % | 10.014 | 16 / 16 | 1261 |

The carried CMOS branch still does not align with line 0 at slow and cold, as in CI's
run of commit b94fee7; its row is judged at typ.
