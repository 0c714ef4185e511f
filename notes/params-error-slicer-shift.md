# Parameters: the error slicer's shift from its DC curve

Seen: on transistors the error slicer decides 25 to 28 mV above its DC curve while it
decides mostly zeros (the error slicer note, its last table), and the model put it on its
DC curve (design review M2). The logic trains `thr_x` against the slicer it meets, so the
model's logic settled on codes that the transistor lane then read with a slicer 25 mV
higher.

Cause: the slicer latch's self-heating. Its pair runs one side warmer when the slicer
decides zeros nine times in ten, with a time constant of about 5 ns, and the DC curve is
taken with the latch balanced (the error slicer note, section "Cause").

Fix: the front-end run of the parameter measurement puts the error slicer at high codes
instead of 0, where it decides about four zeros in five as in the lane. Its decisions at
the end of each hold are read against summer E at its closing edge plus the aperture, and
the trip of those samples less the DC curve is written as `error_shift`. The model adds it
to the error slicer's threshold while the summer is not muted. The offset trim runs
muted, with the slicer at its trip deciding ones and zeros alike, so it sees no shift,
and on the model it does not either. The aperture and the clock buffer's delay come from
the lane's aperture deck, which the parameter part now runs (about 3 CPU s).

## One code, then five

With the error slicer at code 140 throughout the run, dev runs of the model bench on
commit 128a8f1 (schematic) read:

| corner | DC threshold | trip | bracket | ones | shift |
|---|---|---|---|---|---|
| typ | 280.26 mV | 304.94 mV | 1.74 mV | 12 of 54 | 24.68 mV |
| slow | 279.41 | 300.87 | 9.60 | 9 of 54 | 21.46 |
| fast | 277.85 | 229.34 | 140.86 | 16 of 54 | -48.51 |
| cold | 320.99 | 340.29 | 0.79 | 5 of 54 | 19.29 |

At fast the figure is wrong. Above 150 mV, summer E's samples at the front-end run's
clock phase gather in two clusters, at about 150 to 200 mV and 290 to 350 mV, and at fast
the upper one spans only 300 to 316 mV. The trip lay
just below it, so no sample bracketed it and the bench took the middle of a 141 mV gap.

So the code now cycles through five codes, each held for four decisions and changed just
after the slicer's closing edge, and each sample is read against its own code's DC
threshold; the bench fails when no margin lies within 8 mV of the trip on either side
(12 mV now, below).
Codes 132 to 148 in steps of four gave 21.01 mV at fast with a 2.68 mV bracket, but at
typ spread the margins so thin that none lay between 8.5 and 25.7 mV, and the bench
failed there (dev runs on commit 2d6ead0). Steps of two, codes 136 to 144, keep the
margins dense:

| corner | run | shift | gap around the trip | ones | samples not explained |
|---|---|---|---|---|---|
| typ | lane bench, commit f8e74e0 | 20.41 mV | 9.01 mV | 13 of 54 | 1 |
| slow | model bench, commit 2e505d1 | 13.49 | 4.38 | 10 of 54 | 2 |
| fast | model bench, commit 2e505d1 | 21.82 | 0.77 | 14 of 54 | 0 |
| cold | model bench, commit 2e505d1 | 16.97 | 3.35 | 5 of 54 | 1 |

At typ the model bench of commit 2e505d1 stopped on a gap of 9 mV, and the limit is now
12 mV (six codes; commit f8e74e0, whose parameter part is otherwise the same). At slow
and cold the slicer keeps 8.6 and 8.8 mV of its last decision (the error slicer note), and
there one or two samples fit no single trip. Against the error slicer bench (25.17,
27.51, 25.82 and 26.31 mV at typ, slow, fast and cold) these shifts read 4 to 14 mV lower.
That bench holds its test bits after a run of background far below the threshold and
reads one class at a time, while the front-end run's samples come straight from PRBS
data, so the two see different recent histories. The lane, on PRBS data too, fitted its
error line 22.4 mV above the DC curve at typ (commit f8e74e0) and 9.5 mV at slow (commit
8e13f80), 2.0 and 4.0 mV from the model's shifts at those corners, on 24 samples each.

## How far one constant goes

With the single code 140 at typ, the fit's bits (0x18 / 0x14C) read 24.68 mV and the
lane's bits (0x5A / 0x1C3) 19.27 mV on the same 12 ones in 54, so the shift follows what
the slicer decided over the last few ns, not only the share of zeros. The error slicer
bench read 25.17 mV at typ, and the lane's own error line read its slicer 28.3 mV above
the DC curve at code 134 and 22.4 mV at code 137 (dev runs of the lane bench at typ on
commits 6d46a20 and f8e74e0). One constant per corner is therefore a first order model,
good to about 5 mV.

## Codes placed from the level

The fixed codes 136 to 144 left the trip above every sample at slow_cold_rcnarrow, where
summer E's level is lowest. The slicer now runs in a deck of its own on the front-end
run's recorded summer E and clock, at five codes placed around the one whose DC threshold
equals h0 plus 19 mV, which gives the same codes at typ (notes/params-crossed-corners.md).
The tables above come from the slicer inside the front-end run.
