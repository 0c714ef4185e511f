# The second CMOS 1:2 sampled its input just before it changed

Seen: in the lane's carried branch at typ, the 500 MHz clock's edges fell about 60 ps
before the rising 1 GHz edge that changes the first 1:2's outputs (`a`, `b`), which
then changed 80 to 150 ps later: the second 1:2 had 140 to 210 ps of hold and the whole
1 ns of the bit behind it. Read from a run of the tree alone on the schematic (cmos_tree_lane driven by the lane's
recorded `cm0` and 1 GHz clock, typ; a dev deck outside the repository, not committed).

Cause: the tree's comment said that ck500 toggles on the falling 1 GHz edge "midway
between the launches", which holds only for a fast divider. The TSPC divider and its
buffer, which drive the 500 MHz clock of nine branches, take about 400 ps at typ and
more at slow, so the edge landed near the next launch.

Fix: the 500 MHz divider toggles on the rising 1 GHz edge. Its edges then come
370 to 410 ps after the launch at typ (the same dev deck with the change), inside
the 1 ns bit at any divider delay from 150 to 850 ps. The 250 MHz stage already toggles
on the falling 500 MHz edge and lands 1.2 to 1.3 ns into its 2 ns bits.
