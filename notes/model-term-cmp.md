# Model: no term_cal cell for the termination comparator

Seen: the parameter measurement reads `term_cmp` from a DC sweep of `term_cal`, which is
not built yet, so its parameter file lacks the key and the model stops on it.

Fix for now: where `term_cal` is missing, the model bench drives `term_cmp` from an ideal
comparator at 100 ohm on the termination's own sweep at the corner (the rule that the
logic's binary search then stops on), and prints that it did. The logic's code is then
the code nearest above 100 ohm on transistors, but the comparator's own offset and
ratio error are not in it. This stays open with the `term_cal` cell.

Later: term_cal is built and is one of the model bench's cells, so term_cmp now comes from
its sweep on transistors, and the bench fails when the cell is missing rather than falling
back to the ideal comparator.
