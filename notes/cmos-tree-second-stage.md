# The second CMOS 1:2 missed bits at cold

Seen: at cold the lane's carried CMOS branch read 16 of 16 bits wrong while the eight HBT
lines were error-free and set-up and hold at the first 1:2 read 61.4 / 88.5 ps, in CI's
run of commit b94fee7 and again in a `signoff sim` of bench lane at cold on that code
(schematic, 20 December, with probes added on the tree's clocks and the branch's inner
nodes). The words matched no eight consecutive bits of line 0, so this was not a word
boundary or a start state.

Cause: we traced each stage against its input at its own clock edges. The first 1:2 (`a`,
`b`) and the third (`q0` to `q7` from `aa`, `ab`, `ba`, `bb`) were right at every edge, and
so were `aa` and `ba`, which the second 1:2 takes on the rising ck500. `ab` and `bb`, taken
on the falling ck500, were wrong in 3 of 8 words each. At cold `a` and `b` change 0.30 ns
after the rising ck1, and ck500, which toggles on the same ck1 edge, came 0.54 ns (falling)
and 0.62 ns (rising) after it, so the falling-edge master latches had 0.24 ns between their
data change and their closing edge. ck500b also switches one divider stage (about 65 ps)
ahead of ck500, and its pmos half of the transmission gate closes that much early. A bit
that had just changed then did not reach the latch's feedback loop in time, and the latch
kept the old value. The branch words thus mixed bits of two ck1 periods, which no rotation
undoes, so the logic would have seen the same fault.

Fix: ck500 and ck500b now reach the branches through four more small inverters each
(`cells/levels/cmos_clocks.spice`). In a run of the tree's clocks and one branch alone
(a dev deck outside the repository: the cells, bench CMOS clocks and data through two
inverters each, schematic) the time from an `a` or `b` change to the next ck500 edge went
from 0.30 to 0.45 ns at cold and read 0.24 ns at fast, with 0.43 and 0.70 ns to the
following change; the words matched line 0's bits at the same boundary before and after the
change, at cold and at fast. With this change and the divider reset, the lane's carried
branch read 0 errors in 16 bits at every corner, cold included, with set-up / hold at the
first 1:2 of 62.9 / 89.4 ps at cold (notes/lane-cmos-words-span.md has the runs).

The tree bench, which carries all nine branches on independent data, ran at slow and cold
with this change and the reset (`signoff sim benches/tree.toml tree` on commit 069ff80,
schematic, 38 and 45 CPU minutes); it had not run at those corners before. Typ and fast
were not rerun.

| corner | errors | lines, bits per line | set-up / hold at the first 1:2 | output delay after ck250 | worst thin-oxide difference |
|---|---|---|---|---|---|
| slow | 0 | 64 and the error line's 8, 136 | 86.0 / 60.4 ps | 0.2586 to 0.2734 ns | 1.2865 V |
| cold | 0 | 64 and the error line's 8, 136 | 73.5 / 70.1 ps | 0.2546 to 0.2694 ns | 1.2117 V |
