# Logic: line alignment fails at rotation 0 when a code write settles slowly

Seen: on the model, the logic's alignment ends with `align` set (status_failures 0x0040)
at 9.7 us, before any training, when the lines start in rotation 0 and the model's
`settle` is 4.6 ns or more. With the parameters measured at typ (settle 5040 ps, from
the summer's tap code settling) every phase fails at rotation 0, while rotations 1 to 7
train in 140 to 143 us. The logic bench's own parameter file shows the same: rotation 0
with settle 5040 ps fails alignment, with settle 125 ps it trains (141 us); rotations 1
and 3 train with either. The model bench runs at typ that showed it were made on the
typical parameter file of the params bench (schematic), phase 8 and phase 6.

Cause: not found yet. The alignment flushes 8 words before it counts, far longer than
settle plus latency, so the stale words alone do not explain it. Rotation 0 is the
first that the search tries, right after the offset trim's last writes (the stored
error-slicer trim, the unmute and the parked slicers' release), so the first trial is
the suspect.

Fix: open. The model bench trains at all eight rotations, since the HBT dividers have no
reset, and fails while any rotation fails. The phase sweep and the long run use
rotation 1.
