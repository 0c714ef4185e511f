# Logic: line alignment failed at rotation 0 when a code write settled slowly

Seen: on the model, the logic's alignment ended with `align` set (status_failures 0x0040)
at 9.7 us, before any training, when the lines started in rotation 0 and the model's
`settle` was 4.6 ns or more. With the parameters measured at typ (settle 5040 ps, from
the summer's tap code settling) every phase failed at rotation 0, while rotations 1 to 7
trained in 140 to 143 us.

Cause: rotation 0 is the first trial, and it starts on the tick at which the offset
trim's last writes and the unmute leave the logic. A trace of the checker's flags per
word (model at typ parameters, settle 5040 ps, rotation 0) showed 49 to 60 flags on each
of the first 9 words and none after: the code path to the pins, the settling, the
model's 5 ns latency, the capture and the checker together take 9 words, one more than
the 8-word flush, so the first counted word brought 55 flags and the clean rotation
counted 55 against the 48 allowed. With 125 ps settling the transient ended one word
earlier, inside the flush.

Fix: the alignment trial holds its flush while `stale` is set (the LMS block's count of
DISCARD words after any code reaches the pins, the rule that calibration and training
already use), then flushes 8 words. On the same parameters rotations 0, 1, 3 and 7 train
in 140.8 to 143.3 us, and rotation 0 also trains with settle 6300 and 9000 ps. The logic
bench keeps case `slow_settle` (settle 6.3 ns, rotation 0): the old logic failed it with
8 failed checks, the new one passes it.
