# The lane's comparison of the CMOS branch never aligned

Seen: `cmos_errors` read every compared bit wrong (16 of 16 at fast and cold, 24 of 24
at typ), reported as "not aligned", while the HBT lines were error-free.

Cause: the branch was compared with line 0's received samples from the first compared
bit on, but the first 250 MHz word that the run samples holds bits that line 0 carried
before then, some from before the PRBS began; with only two or three words in the run,
no alignment fitted. Tracing the branch in a run of the tree alone showed that its
outputs were right: q0 to q7 hold eight consecutive bits of line 0, q0 the earliest,
as the branch bench reads them.

Fix: the branch is compared with the sent bits of line 0 (the PRBS itself, at the
place that the HBT comparison found for line 0), only words whose 250 MHz edge comes
5 ns after the first compared bit reaches the summer are used, and the run is 64 bits
longer so that three words fit. Re-analysing the earlier dev runs' waveforms (schematic) with this code read 0 errors in
16 bits at typ, slow, fast and cold; CI's run of commit ddfa537 read 0 in 24 at typ.

Later: with the divider reset, the boundary is no longer searched. The branch's words are
taken at the boundary that the reset sets (notes/lane-cmos-words-span.md), so a branch that
holds the right bits one position off, or a tree whose stages pair bits of two different
clock periods, fails. For diagnosis the lane also prints the boundary that fits best within
half a word either way (`cmos_boundary_best`, 0 when the pinned one is best).
