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

## After the dividers' reset: the offset holds, the pairing does not

Seen: in a dev run of the lane at typ on commit d3b181c (the dividers' reset and the
240 UI span merged; schematic) the check found 1 mismatch in 24 samples (3 ones) at the
pinned offset, while the search printed offset 62 with none.

We traced the error path on the waveforms. The run's summer E, launch clock and error line
were saved, but not the error path's inner nodes, so we reran the same deck at typ to 6 ns
with the slicer, mux, retime and decimator outputs probed; its summer E and error line
match the saved ones within 0.1 mV. The retime output changes 15 to 28 ps after summer
E's closing edge and holds for 2 UI. The decimating flip-flop closes on the rising
quadrature 2 GHz, the edge that launches line 0, which comes 15 ps before summer E's next
closing edge (at every launch of the run). So at its edge the retime latch still holds the
bit sampled one closing edge earlier, 116 ps before the launch: the bit 8 after the one
that line 0 launches on the same edge. In the rerun the retime output was high for bits
41, 43 and 45 and the line's sample 3, taken at the launch that carries bit 35 on line 0,
read bit 43. The flip-flop's hold margin is that gap plus the retime latch's own delay:
the retime output changes about 30 ps after the flip-flop closes at typ.

The offset does not depend on the dividers' start. The decimator and line 0's last latch
share the quadrature 2 GHz edge, and which bit line 0 launches on it is set by the 4 GHz
and 2 GHz clocks, whose relation the dividers' structure fixes. The start moves both by
the same rotation.

The mismatch is the error slicer's, not the offset's. Its decisions near the trip follow
the previous even bit (margins against the trained threshold, from summer E at the
slicers' sampling instant):

| bit | margin (mV) | decided | previous even bit (mV) |
|---|---|---|---|
| 27 | 10.3 | 0 | -41.7 |
| 41 | 30.5 | 1 | -468.9 |
| 43 | 15.1 | 1 | 30.5 |
| 73 | 20.8 | 0 | -70.6 |
| 131 | 22.5 | 0 | -486.0 |

After a one it trips at 15.1 mV, after a zero not at 22.5 mV, so no single threshold fits
these samples. Reading summer E up to 12 ps either side of the sampling instant does not
remove the mismatch. Whether the latch's memory or the slicer front's own settling moves
the trip, we have not separated.

The search's offset 62 compared only 18 samples; with 3 ones a shorter stretch fits more
easily. The search now keeps the offsets that compare as many samples as the pinned one
and prints every offset that ties: on this run 6 and 8, 1 mismatch each. With three ones
the line alone cannot tell those two apart; the trace above does.

On the saved waveforms of this run the pinned check reads 19 mismatches with the line
swapped, 16 held high, 3 taken from offset 0 or 16, 2 from offset 10, and 3 against a
threshold 60 mV lower. From offset 6, or against a threshold 60 mV higher, it reads 1, as
the run itself; held low it reads none, since no sample lies 40 mV above the threshold.

CI's lanes of commit 107552e (schematic), read again through the bench's analysis on
their saved waveforms, give the gap from the launch edge to summer E's next closing edge
at each corner beside the check:

| corner | mismatches at 8 | ones | offsets with the fewest mismatches | gap (ps) |
|---|---|---|---|---|
| typ | 1 | 3 | 6, 8 (1 each) | 15 |
| slow | 0 | 2 | 8 | 2 |
| fast | 1 | 1 | 6 (none) | 25.5 |
| cold | 0 | 2 | 8 | 10.6 |

At typ the run repeats the dev run's pattern (a one at 16.4 mV after a one, a zero at
23.8 mV after a zero). At fast the single one lies at 27.9 mV after a one and a zero at
28.0 mV after a zero, the same memory within a tenth of a millivolt; offset 6 fits there
only because its one lies clear of its zeros, and the retime latch cannot be 100 ps late
at fast. The gap shrinks from fast to slow, the 2 GHz edge coming later against summer E's
clock: at slow the decimator's hold rests on the retime latch's own delay alone. We did
not probe the error path at slow, so its margin there is not measured; a crossing that
moves the 2 GHz edge past that delay would put bit 10 on the line.

### The pairing against the logic and the model

The interface document (section "Logic and model") says the error line samples the symbol
that line 0 carries in the same group, and both the logic (the capture pairs error bit j
with line 0's bit j) and the model (word_of) pair them so. The slice's error line carries
the symbol 8 later, the one that line 0 launches on the next 2 GHz edge: `lines[64 + k]`
is the error decision for the symbol on `lines[k + 1]`, and `lines[71]` for the next
word's `lines[0]`. On the same run, the check at offset 0, the pairing of the logic, reads
3 mismatches where offset 8 reads 1. This is the fault of design review R7: the LMS sets
dLev and h1 from errors whose symbols the pattern filter did not select, and correlates
each error with data 8 symbols further back than the tap it adapts. The logic bench does
not see it, since its model pairs as the logic does, and the lane does not, since it runs
on the codes trained on the model.

Either side can be mended. In the slice, a second flip-flop on the quadrature 2 GHz after
the decimator delays the error line by one launch; that costs two latches and keeps the
contract. In the logic, the capture pairs line 0's bit j with error bit j - 1 and bit 0
with error bit 7 of the word before, one more register; the model's word_of and the
interface document then change with it. Either way the decimator's hold margin decides
the offset at every corner: a 2 GHz edge later by that margin against summer E's clock
would take bit 10. Neither is done.

## After the slicer's own latch

We traced the memory on a bench of its own (the note "Error slicer: its trip follows its
previous decision"). It sat in the slicer's latch: its outputs did not settle within the
track phase and its track pair kicked the front, both in the sense of the last decision.
The slicer now has its own latch at 0.15 V per side with a larger hold pair. On that
bench the memory fell to a third at typ; the rest of the shift from the DC curve is the
latch's self-heating on a slicer that mostly decides zeros.

The lanes at typ and fast were rerun on it (dev runs of `signoff sim signoff/korspec.toml
lane` on commit d0f1a86, schematic; the fast run from a copy of that tree):

| corner | mismatches at 8 | samples | ones | offsets with the fewest mismatches | fitted shift (mV) |
|---|---|---|---|---|---|
| typ | 0 | 24 | 5 | 8 (none) | 13.6 |
| fast | 1 | 24 | 1 | 6 (none) | 31.7 |

At typ the slicer decided ones at 23.0 mV (after a one) and at 34.2 mV (after a zero) and
zeros at 4.0 mV and below, so one threshold fits. At fast the pattern of CI's run of
commit 107552e repeats: bit 99 at 29.0 mV after a one was decided one and bit 131 at
29.1 mV after a zero was decided zero. Those two samples lie 0.1 mV apart, so any memory
in the sense of the last decision larger than that fails them, and the error slicer's own
bench still reads a few mV at every corner. The lane's row therefore stays open at fast,
and the error slicer's row is the one that holds the memory to a figure.

## Judged against the trained threshold

Seen (design review, finding M6): the check above fitted a free threshold within 40 mV of
the trained one. A line stuck low then passed whenever no sample lay that far above it,
as at slow (0 ones in 34 samples), and so did an error DAC 20 codes off, whose 2 mV steps
add up to the same span.

Fix: the bench now judges each sample against the trained threshold itself, the slicer's
measured curve at the trained code. A sample that lies more than the tolerance above it
must read one, one more than the tolerance below it must read zero, and one within the
tolerance is not judged. The tolerance is the summer's noise plus one step of the
threshold at that code. For the noise we take the front end's `.noise` at summer E, which
the parameter measurement runs at each corner (`read_noise` in korspec.params) and which
the model uses as its noise parameter; the lane's transient has no noise of its own. The
step comes from the same measured curve. The judgement needs at least 8 samples that must
read one and as many that must read zero. The bench prints both counts (`err_ones`,
`err_zeros`, rows lane_error_ones and lane_error_zeros), and when either is short it
prints no `err_mismatch`, so that row lane_error_line fails as unmeasured while the
lane's other rows stand. Two diagnosis lines give the lowest sample that the line decided
one and the highest that it decided zero, which bracket where the slicer really trips,
and the search over offsets now judges at the trained threshold too.

The unit tests fail a line stuck low, one stuck high, one swapped, one taken a bit or a
word off, a slicer that trips 20 codes above or below the trained threshold, and one that
trips at twice the tolerance, while a trip at 0.9 of the tolerance passes. With one
sample short of either count no mismatch figure is printed.

The lane bench (`signoff sim signoff/korspec.toml lane`, schematic) gave these figures at
typ and slow on commit 15ef747, and at fast and cold on commit 9d692a1, whose bench
differs only in the wording of two diagnosis lines. A rerun at typ on commit b4c8846,
whose bench also checks that a retime edge follows the last slicer edge, gave the same
figures:

| corner | trained threshold (mV) | noise (mV rms) | tolerance (mV) | samples | must read one | must read zero | mismatches | lowest decided one (mV) | highest decided zero (mV) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 278.3 | 1.37 | 3.38 | 24 | 6 | 17 | 1 | 23.1 | 4.1 |
| slow | 277.4 | 1.41 | 3.41 | 24 | 4 | 19 | 0 | 23.3 | 1.8 |
| fast | 291.8 | 1.32 | 3.32 | 24 | 6 | 17 | 5 | 28.9 | 29.1 |
| cold | 295.9 | 1.34 | 3.63 | 24 | 6 | 18 | 2 | 25.6 | 15.6 |

So no corner gives enough samples that must read one, and the row stays open as
unmeasured. Summer E lies above dLev + h1 only on part of the ones that follow a one, so
about one error sample in five must read one; enough of them would take about 38 samples,
14 more than the run holds, or about 112 more bits of run.

The mismatches among the judged samples all lie above the trained threshold and were
decided zero: one at 4.1 mV at typ, five from 12.6 to 29.1 mV at fast and two at 7.4 and
15.6 mV at cold. The slicer decides above its DC curve, as the error slicer's own bench
shows (the open item on the error slicer's shift), and at fast its memory shows too.
There bit 99, 28.9 mV above the threshold after an even bit 39.2 mV above it, was decided
one, and bit 131, 29.1 mV above it after one 509 mV below, was decided zero, the same
pair as in the runs before. A line stuck low at slow now fails twice over: too few ones
to judge it, and each of its 4 samples that must read one would be a mismatch.
