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

# Model: the build's CPU

Seen: every run of the model bench compiled the logic on the model, 30 to 46 CPU s per
bench and corner (dev runs of commit c53a576, 20 December), against the 180 s that the
plan's CI budget gives the whole model bench.

Cause: Verilator itself takes 1.2 s; the rest is g++ on 3.4 MB of generated C++ and on
Verilator's runtime library. Cheaper flags gave little (one build each, load average
about 6 to 9 on the shared eight cores): `OPT_FAST=-O1 OPT_GLOBAL=-O1` took 30.3 user
seconds against 34.6 with the defaults, and `-O0` 23.7 but made each model run take 7.6
CPU s against 2.1, where the bench makes 25 runs.

Tried and withdrawn: the benches took the binary from the Makefile's model-bench
target, built once per checkout under a lock, so that the model and lane benches and
their corners waited for one build. The plan's tool notes say benches share no results
and write no cache, so each bench builds the logic in its own run folder again, with the
flags as they were; the build stays in the model bench's cost (row model_cost).
