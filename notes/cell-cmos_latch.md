# cmos_latch schematic

The cmos_latch is a static transmission-gate latch, transparent while clk is high. It
stores the data in two inverters and closes the loop through a second transmission
gate, so every node is driven at all times. The parameter k scales every width and
storage_pmos sets the pull-up of the first storage inverter.

## Match against the hand netlist

On 2026-12-21, `make match CELL=cmos_latch HAND=cells/cmos_latch.spice` at commit b0d16bc
gave "Circuits match uniquely" with no property errors.

| class | devices |
|---|---|
| sg13_lv_pmos | 4 |
| sg13_lv_nmos | 4 |
| c | 3 |

That is 11 devices and 8 nets in both netlists. The kit's netgen setup ignores ng, so
we also compared every instance line (nodes and all parameters) against the hand file
and found them equal. An operating point of both netlists in ngspice, one instance at
k=2 and storage_pmos=0.4u and one at the defaults, gave the same values on all 67
printed nodes and branches. The hand netlist was then removed.
