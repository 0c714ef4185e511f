# Model: two Verilator 5.046 traps met in the testbenches

Seen: the fixed-code testbench printed `symbols = 0` after a run that had decided some
100,000 symbols, and `term_cmp` stayed at its power-up value after `term_code` changed.

Cause: the testbench read the model's symbol counter by hierarchical reference, and
Verilator folded that read to the counter's initial value; the generated code printed a
constant. The comparator used an intra-assignment delay (`term_cmp <= #(settle) ...`),
whose assignment never took effect in this build with `--timing`.

Fix: the variables that a testbench reads in the model are marked `public_flat_rd`, and
the comparator's settling is a forked process that waits `settle` and then assigns. The
tests read the counter and `term_cmp` at both sides of the table's step, so a return of
either trap fails them.
