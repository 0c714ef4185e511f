# The lane and the look-ahead select

Seen (design review, finding M3): the lane compared only its outputs with the bits sent.
The logic trains the speculative thresholds to a few tens of millivolts, while summer E
and summer O lie well over a hundred millivolts from zero at every sampling instant, so a
phase's +h1 and -h1 slicers decide alike on nearly every bit. On such a bit the mux
passes the same decision whichever slicer it selects, and a mux whose select is swapped
or fed from its own phase would still leave the lines without error.

What the lane does now: it saves both slicers of each look-ahead pair and both retime
outputs (cells/levels/spec_pair.spice, rx_slice.spice), and reads every latch at the end
of the hold that follows its own closing edge, just before it reopens. Phase E's slicers
close as the slicer clock falls and phase O's as it rises, and each retime latch closes
as its slicers reopen. The other phase's retime latch closes on the same edge as this
phase's slicers, so through this phase's decision it holds the previous bit, the select.
Per phase the bench prints the bits on which the two slicers decided differently
(`spec_disagree_e`, `spec_disagree_o`) and how many bits it read (`spec_bits_e`,
`spec_bits_o`). On the disagreeing bits it counts the retime decisions that differ from
the slicer that the select passes, a select high passing the +h1 slicer (`select_errors`,
row lane_select_errors). It also prints how far each summer's samples lie outside the
band between its two thresholds, since only a sample inside that band makes the slicers
disagree.

The unit tests build both pairs from ideal latches on a synthetic record with a 30 mV h1.
A working pair reads no select error, and so do latches whose outputs come 25 ps later
than the record's 15 ps. A swapped select errs on every disagreeing bit, and a select
taken from the same phase's previous decision and a retime output held high each raise
the count. Retime outputs read one UI late raise it too, and a missing or garbled
waveform or a dead clock stops the bench.

## What the runs show

The lane bench (`signoff sim signoff/korspec.toml lane`, schematic) was run at typ and
slow on commit 15ef747, and at fast and cold on commit 9d692a1, whose bench differs only
in the wording of two diagnosis lines. A rerun at typ on commit b4c8846, whose bench also
checks that a retime edge follows the last slicer edge, gave the same figures.

| corner | thresholds (mV) | bits read, E / O | disagreements, E / O | least distance of a sample outside the thresholds, E / O (mV) | select errors |
|---|---|---|---|---|---|
| typ | +-14.0 | 99 / 100 | 0 / 0 | 164.6 / 160.7 | 0 |
| slow | +-36.0 | 99 / 100 | 0 / 0 | 108.4 / 112.9 | 0 |
| fast | +-21.9 | 99 / 100 | 0 / 0 | 157.6 / 162.4 | 0 |
| cold | +-18.3 | 99 / 100 | 0 / 0 | 164.9 / 162.7 | 0 |

So the lane does not exercise the select at all: its select error count is zero because
no bit tested it. The rows lane_spec_disagree_e and lane_spec_disagree_o ask for one
disagreement per phase, so that this cannot pass unseen, and they stay pending. The
select is to be proven where the plan puts it, on the drawn pair's own bench, which
drives an h1 large enough that a wrong select is an error (row pair_errors, with the
pair's layout).

The saved waveforms of the four runs were also read outside the bench, on every bit read
and not only on the disagreeing ones. The retime output equalled the +h1 slicer's
decision on all of them, and the select that the bench reads equalled the other phase's
slicer decision on the bit before. This held with the reading moved 20 ps earlier at
every corner, and 10 ps later at typ, slow and cold. At fast, 10 ps later falls after the
latches have reopened and follow the next bit, so 43 retime readings of phase E and 44 of
phase O differ there. Every slicer output lay at least 140 mV from zero where the bench
reads it, and every retime output at least 292 mV, so the bench reads the pairs where
they hold their decisions.
