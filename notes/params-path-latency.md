# Parameters: the path latency from a decision to the logic

Seen: the model held every word for a fixed 5 ns after its first symbol's decision, a
number that no bench measured (design review M2). The logic discards the words after a
code write for the DAC's settling plus this path, so a model that delivers words early
lets a logic pass that would count stale words on the slice.

Measure: a deck of its own in the parameter part carries decisions of slicer pair E to the
tree's word, the blocks as rx_slice has them (The real-number model, section "Path
latency"). Its data are PRBS7 levels of 2 UI centred on the pair's decision instants,
the clock buffer's delay and the aperture from the lane's aperture deck. Line 0's bits
place its launches among the decisions, the first rising `ck250` after the reset's
release puts out launches 0 to 2 in q5 to q7, and q0's latency is q7's plus seven line
bits. The run stops at 6.6 ns, 0.5 ns after the cold corner's first word is read.

Two things needed care:

- The first launch after the release carried a stale bit (line 0 read 0 where the pair
  had decided 1), because the 1:4's second level stands still under the reset. The
  line's bits are placed from the third launch on, and q5 to q7 are checked against the
  line itself.
- The 1:4's latches hold either state under the reset, and KLU's own initial point put
  line 0 at 2.368 V where the default solver had 2.236 V, which sent the run to its held
  start and doubled its cost (77.4 against 37.2 CPU s). The start is now checked on the
  dividers' outputs and `ck250` only, which the reset fixes.

Dev runs at typ (schematic); at slow, fast and cold the deck read 7644.2, 6536.7 and
7563.1 ps in dev runs of the model bench on commit 2e505d1, costing 41.6 to 50.4 CPU s:

| run | latency of q0 | CPU |
|---|---|---|
| model bench, commit 6d46a20, pair fed from the fit's victim 0x18 | 6986.4 ps | 37.2 s |
| the same, fed from 0x5A | 6987.6 ps | 77.4 s (held start) |
| lane bench, commit 6d46a20, line 0's first compared word | 6982.6 ps | |
| lane bench, commit f8e74e0, the same | 6982.4 ps | |
| lane bench at slow, commit 8e13f80, the same (the deck read 7644.2 ps at slow) | 7642.4 ps | |

The deck and the lane agree within 4 ps, the lane's own sampling instants lying within
2.35 ps of the model's. The model's 5 ns was 2 ns short. The model bench now writes the
measured figure plus the rotation in UI, since the model counts from the word's first
symbol.
