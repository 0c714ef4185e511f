# Logic: paths longer than 4 ns at the slow library

Seen: the first mapped netlist, placed by OpenROAD at the kit's slow library
(1.08 V, 125 C) and repaired for fanout only, had -6.05 ns of setup slack at 4 ns. The
worst path ran from the offset search's state through the threshold sums, the clamp,
an 80-bit compare of the slice codes and the stale-word count back into the search's
counters. Other long paths were the LMS step checks against every threshold sum and the
32-bit popcounts, which synthesis built as chains of exclusive-ors.

Cause: every block ran at the 125 MHz tick, but the flow times the single clock at
4 ns, and the stale flag was combinational across three blocks.

Fix: the threshold sums are registered before the clamp, a change is found by
comparing registers, and stale is a register; the LMS takes three words from a
window's votes to its new codes and holds sampling for 8 words after a decision; the
popcounts are trees of 4-bit counts over 16 bits at most, summed one word later; bus
writes are registered before their range check; the capture's falling-edge registers
take their reset release on a falling edge. The same estimate then closed with no
negative slack after repair_timing (no clock tree, no derate); the flow's own figure is
still to come.
