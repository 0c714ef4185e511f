# cmos_div2 schematic

The cmos_div2 divides its clock by two on the rising clk. Two static
transmission-gate latches form a ring with one inversion, and a NOR gate in each latch
takes the reset, which holds q high.

## Match against the hand netlist

On 2026-12-21, `make match CELL=cmos_div2 HAND=cells/cmos_div2.spice` at commit 0f82b0f
gave "Circuits match uniquely" with no property errors.

| class | devices |
|---|---|
| sg13_lv_pmos | 12 |
| sg13_lv_nmos | 12 |
| c | 8 |

That is 32 devices and 15 nets in both netlists. The kit's netgen setup ignores ng, so
we also compared every instance line (nodes and all parameters) against the hand file
and found them equal. An operating point of both netlists in ngspice, with reset
asserted, gave the same values on 94 of the 95 printed nodes and branches. The other is
the 12 pA leakage drawn from the reset source, which differs in the fifth digit; the
two netlists list the devices in another order, so the solver rounds differently. The
hand netlist was then removed.
