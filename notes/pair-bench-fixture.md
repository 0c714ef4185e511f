# Pair bench: the row judged on the extraction

The first full run of the latch_pair configuration (dev run of commit b5f6442)
failed row pair_errors although the bench read 0 errors in 128 bits at every corner:
signoff judged it "met on the schematic", because the bench's cell list also named the
slicer front, the retime latch, the follower, the clock buffer and the h1 mux, with no
layout.

Cause: in a configuration of kind analog, every cell a bench names is taken as part of
the block to be drawn. Here only the pair is drawn; the cells around it are the bench's
fixture, schematic by the issue that asks for the pair.

Fix: the configuration names only `latch_pair`, and the bench includes the fixture
itself from the schematics that `make netlists` writes (it fails when one is missing).
The next run, by hand on the tree committed as 2c49ebf, gave SIGNOFF PASS for latch_pair: DRC,
LVS, extraction, the fault and row pair_errors at every corner on the extraction.
