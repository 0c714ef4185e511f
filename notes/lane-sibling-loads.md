# Lane: the sibling loads are no device-count lever

Seen: the lane costs 2.4 to 3.2 CPU s per simulated bit at typ against the plan's 2.5,
most of it in evaluating devices (design review, item L7). The sibling loads of the
carried CMOS branch and static code logic at the slice's level looked like places where
fewer devices could present the same capacitance and current to the clock and data nets.

Count: we counted the devices of `rx_slice` through its cells' netlists at commit cd3fa1f,
a device with a multiplier as one, since ngspice evaluates such an instance once:

| part | MOS | HBT |
|---|---|---|
| the whole slice | 1,214 | 474 |
| CMOS tree of the lane | 394 | 0 |
| of which the carried branch | 280 | 0 |
| of which the tree's clocks | 86 | 0 |
| of which the siblings' clock pins (`cmos_load`) | 12 | 0 |
| of which the siblings' data inputs | 16 | 0 |
| reset buffer | 4 | 0 |

The siblings' clock pins already sit on one device per clock net and polarity, which
carries all eight siblings through its multiplier. No code logic sits at the slice's
level: the code inputs come from the bench's sources, and the code logic lives inside the
summers' and slicers' own cells. The sibling loads are 28 of the slice's 1,688
transistors, under 2 %. Taking all of them out would save at most that share of the
device evaluation, well inside the spread of the lane's CPU per bit between runs, so no
lane run could show it, and each of those devices stands for a real gate's nonlinear
capacitance on its net.

Fix: none. We left both files as they were and ran no lane for it. The levers for L7 are
inside the summers and the slicers (the cells that hold the code logic) and in the
solver, not at the slice's level.
