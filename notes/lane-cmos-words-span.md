# Lane: the CMOS words do not fit in 240 UI

The plan budgets the lane at 240 UI of simulated time. At typ, with the transmitter's first
edge at 0.4 ns, a run of 239.4 UI carried 0 errors on 168 bits of the eight HBT lines, but
the carried CMOS branch gave one 250 MHz word inside the span, too few to compare.

A word at a rising ck250 edge holds the line 0 bits that reached the summer 3 to 7 ns before
that edge, and the bench reads it 2 ns after the edge. The first bits after the idle line are
not valid (the speculative h1 select has no real previous decision), so two clean words need
about 8 ns of valid arrivals, 3 ns of tree latency and 2.3 ns of read time after the first
valid bit: 14.7 ns when the ck250 phase is at its best, 18.7 ns at its worst. At typ the ck250
edges fall at 1.63 ns + 4k ns, so the run has to reach 16.04 ns (257 UI).

Tried: raising the CMOS supplies 2 ns later (at 2.1 to 2.4 ns), to start the tree's dividers
two 1 GHz cycles later. The ck250 edges moved, but the 1 GHz clock came out with the other
polarity. The HBT dividers leave the operating point balanced, and the supply rise
kicks them into one state or the other, so their phase depends on the bench's timing.
The first CMOS word then held the first bit after the idle line, and the branch
read 1 error in 16 bits. That is over the comparison's 5 % limit, so all 16 counted as errors.

Fix: the supplies rise at 0.1 to 0.4 ns as before and the run takes 257.4 UI (251 bits after
the 0.4 ns lead-in). The other corners can put the ck250 edges elsewhere. In the run of all four corners
at this span, typ and fast compared two words (0 errors in 16 bits each). Cold put its
edges at 2.37 ns + 4k ns and slow at 3.10 ns + 4k ns, and each compared none: cold would
need 263 UI and slow 279 UI. A divider reset that
sets the start state would make the span the same at every corner, and would let it shrink.

Later: with the static CMOS latches, whose ck1 chains delay capture by about 60 ps, the
first word at typ still held bits from before the PRBS began and is dropped, so at 257 UI
typ compared one word, too few. The run now takes 322 UI (one more 250 MHz word) at every
corner. This costs about a quarter more CPU per corner and stays over the plan's 240 UI
until the dividers get a reset.

## With the divider reset

The dividers now have a reset (Block interfaces, section "Clocking"), which the lane holds
high from the operating point and releases at 0.7 ns. The HBT chain then starts on the first
8 GHz edge after release, and the k-th rising ck250 after release puts out line 0's launches
8k - 5 to 8k + 2, counted from the first launch after release, at every corner. The word
boundary is therefore fixed and the branch is compared with it pinned, which lets a word be
used as soon as its eight bits lie in the compared range: the second word after release is
the first compared, and it needs no margin for an unknown boundary. The first rising ck250
comes 4.2 ns after release at typ and 4.8 ns at cold (hand runs of `benches/lane.py` with
the corner headers, schematic, before the release moved from 1.3 to 0.7 ns), so the third
word's edge falls 12.2 to 12.8 ns after release. Released at 0.7 ns, the second word's
earliest bit is the fourth launch after release, at about 2.6 ns, after the first compared
launch, and the third word is read 0.6 ns after its edge, before the run's end at 14.96 ns.
The run now takes 239.4 UI (233 bits after the 0.4 ns lead-in), inside the plan's 240.

Runs at 239.4 UI, each `signoff sim signoff/korspec.toml lane --corner X` on the schematic,
20 December (slow and cold on commit 1718cea, typ and fast on b16cd67, which changes only
comments and adds the divider reset bench), on a machine shared with other runs:

| corner | HBT errors / bits | CMOS errors / bits, words | first CMOS 1:2 set-up / hold | CPU per simulated bit, lane / whole bench | energy |
|---|---|---|---|---|---|
| typ | 0 / 168 | 0 / 16, 2 | 106.0 / 202.7 ps | 2.39 / 2.65 s | 11.856 pJ/bit |
| slow | 0 / 168 | 0 / 16, 2 | 74.6 / 75.3 ps | 3.73 / 4.44 s | 10.700 pJ/bit |
| fast | 0 / 168 | 0 / 16, 2 | 122.5 / 254.1 ps | 3.15 / 3.47 s | 13.204 pJ/bit |
| cold | 0 / 168 | 0 / 16, 2 | 62.9 / 89.4 ps | 3.16 / 3.41 s | 10.707 pJ/bit |

At every corner the best boundary within half a word either way was the pinned one
(`cmos_boundary_best = 0`). All four ran two at a time beside other work on 8 shared
cores, so their CPU figures are high by an unknown share. The plan's budget of 2.5 CPU s
per simulated bit is set at typ, where the lane part reads 2.39 s and the whole bench,
termination, channel and pulse runs included, 2.65 s.
