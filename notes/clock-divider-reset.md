# Divider reset: two false starts

Both were seen in dev decks outside the repository: the bias cell, a clock buffer, the
three HBT dividers, cml2cmos and `cmos_clocks` with the tree's clock load, on the
schematic, and in the lane's own operating point.

## Forcing both latches of the first divider

Seen: with the reset branch in both latches of every divider, the 8 GHz divider's `i`
output still moved with the clock while reset was high. Its differential output swung
between -0.56 and +0.04 V, and the 4 GHz clock crossed zero 8 times before release at typ.

Cause: with the clock running, one of the two latches is always open to data that
disagree with its forced state (latch i wants `not q`, latch q wants `i`). The open latch
steers its whole tail against the reset current of 1.5 tails, so the forced state keeps
only 0.15 V, and the clock's coupling crosses it.

Fix: the reset forces latch q alone. Latch i follows it at the next rising clock and holds
a full swing, so `i`, which clocks the next divider, stands still, and every later stage
sees a static clock with its open latch agreeing with the forced one. In the same deck the
4, 2 and 1 GHz clocks and the CMOS clocks then made no edge before release, at typ and cold.

## The lane's operating point with balanced dividers

Seen: with the reset buffer on the ramped CMOS divider supply, the reset was low at the
operating point and the HBT dividers sat at their balance point as before. The lane's
operating point at typ then ran for 6 CPU minutes without converging, against 16 s before.

Cause: not pinned down. The reset branches add a bleed on each side of every latch q and a
source and switch whose middle node floats while the switch is open; next to a latch at its
balance point this was enough to stall the sparse solver's gmin stepping.

Fix: the reset buffer sits on the code supply, which is up at the operating point, so the
dividers are held there and have one solution. The same deck's operating point then
converged in 23 CPU seconds at typ.

## The divider reset bench

`benches/divider_reset.py` (`make divider-reset`, outside CI for its 4 CPU minutes per
corner) runs six copies of the slice's clock chain (a clock buffer, the three HBT dividers,
the reset buffer, cml2cmos and `cmos_clocks` with the clock pins of nine branches),
released 31 ps apart over 1.25 periods of 8 GHz. `signoff sim benches/divider_reset.toml
divider_reset` on the schematic, 20 December:

| corner | start edges met | edges while held | launches from the first after release to the first rising ck250 | first ck1 after release |
|---|---|---|---|---|
| typ | 2 | 0 | 8 at every release | 0.931 ns or later |
| slow | 2 | 0 | 9 at every release | 1.174 ns or later |
| fast | 2 | 0 | 7 at every release | 0.782 ns or later |
| cold | 2 | 0 | 9 at every release | 1.106 ns or later |

The count differs between corners because the CMOS clock path is faster or slower;
what the branch puts out follows from the order of clock edges, which is the same at every
corner (the lane's pinned word boundary holds at all four).
