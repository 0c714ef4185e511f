# Which divider phase clocks which demultiplexer stage

Each div2 gives two phases. The i output toggles on the rising edge of its
clock (latch i is open while ckp is high), the q output on the falling edge,
so q lags i by half an input period. A demux12 samples its earlier bit on the
falling clock and its later bit on the rising clock, and launches both on the
rising clock.

The even retime output changes just after the falling ck8p edge, the odd one
just after the rising edge. If both demux14 took ck4i, whose edges follow the
rising ck8p edge, the odd stream would change at the moment it is sampled:
with about 20 ps of divider delay and 20 to 30 ps of retime clock-to-Q the
two race at every corner. The odd demux14 therefore takes ck4q, whose edges
follow the falling ck8p edge.

The second stage of both demux14 takes one 2 GHz phase, ck2q (the q output of
the 4 to 2 GHz divider, edges on the falling ck4i). For the even streams the
edge falls in the middle of each 250 ps bit. For the odd streams it falls
about 75 ps after the bit starts at typ, because ck4q is a quarter of a 4 GHz
period late, and about 175 ps before it ends. Using ck2q for both keeps the
eight data lines launched on one 2 GHz edge (the rising ck2q), which the CMOS
capture needs.

The 2 to 1 GHz divider is a `div2_l1` clocked by ck2q. Its q output toggles on
the falling ck2q, half a 2 GHz period after the launch, so it sits in the middle
of each 500 ps line bit; its i output toggles with the launch and must not be
the capture clock.

| net | source | edges follow | clocks |
|---|---|---|---|
| ck8 | clkbuf | CK8 | slicers, retime, tap delays, 8 to 4 GHz div2 |
| ck4i | div2 8 to 4, i | rising ck8p | even demux14 first stage, 4 to 2 GHz div2 |
| ck4q | div2 8 to 4, q | falling ck8p | odd demux14 first stage |
| ck2q | div2 4 to 2, q | falling ck4i | second stage of both demux14, error flip-flop, 2 to 1 GHz div2_l1 |
| ck1q | div2_l1 2 to 1, q (L1) | falling ck2q | cml2cmos of the CMOS capture clock |

Within one demux14, q0 to q3 hold the four bits that arrived between two
rising ck2 edges, in order of arrival: q0 the oldest, q3 the newest. The first
demux12 sends the earlier bit of each pair to its stream a, and each second
stage demux12 sends the earlier of its two bits to its q0, so q0 = a0, q1 = b0,
q2 = a1, q3 = b1. Which four bits form a group depends on the state the
dividers start in, so the word can come out rotated; the order inside a group
does not change.

The first stage tolerates the retime latch's timing well. In `benches/demux.sp`
the bench streams change 27 ps after their CK8 edge. Moved 45 ps later for one
phase and 45 ps earlier for the other, and then the reverse (two runs at slow,
local copies of the bench), both demultiplexers stayed error-free over 256
bits, with the data changing from 22 ps before to 12 ps after the sampling
ck4 crossing.
