# ctle schematic

The ctle is a degenerated HBT pair whose peaking is set by switched capacitance from
each emitter to ground. A fixed capacitor and three binary steps (boost0 to boost2),
each behind its own NMOS switch, give the eight boost codes. The vdd pin has no
connection inside the cell.

## Match against the hand netlist

On 2026-12-21, `make match CELL=ctle HAND=cells/ctle.spice` at commit a217ed0 gave
"Circuits match uniquely" with no property errors.

| class | devices |
|---|---|
| rppd | 11 |
| npn13G2 | 2 |
| sg13_lv_nmos | 8 |
| cap_cmim | 10 |
| c | 4 |

That is 35 devices and 20 nets in both netlists. The kit's netgen setup ignores ng and
Nx, so we also compared every instance line (nodes and all parameters) against the hand
file and found them equal. An operating point of both netlists in ngspice, at boost
code 5, gave the same values on all 126 printed nodes and branches. The hand netlist
was then removed.
