# slicer schematics

The slicer is the slicer_front followed by its own CML sampling latch, the
slicer_latch. The latch is a cml_latch at half its swing (0.15 V per side at 1.2 mA),
transparent while ckp > ckn. The slicer's range pin has no connection.

## How the slicer_front is placed

The slicer_front has its own schematic and netlist, so the slicer must not write it a
second time. In xschem 3.4.7 a `spice_sym_def` on the instance is not enough. xschem
copies an instance's `spice_sym_def` only into a new symbol made for an instance
`schematic=` attribute that names another cell, and it still writes the base symbol
it loaded. That gives either a second `.subckt slicer_front` or an instance of a cell
of another name. So the slicer places cells/slicer_front_ext.sym. It has the same pins in the same
order as slicer_front.sym, its format writes the cell name slicer_front, and its own
`spice_sym_def` holds only a comment line. build/netlists/slicer.spice therefore holds
one `.subckt slicer`, one `.subckt slicer_latch` and no `.subckt slicer_front`. The
configurations read the slicer_front from its own netlist.

## Match against the hand netlist

On 2026-12-21, `make match CELL=slicer HAND=cells/slicer.spice` at commit 3a3277b gave
"Circuits match uniquely" with no property errors, for both subcircuits.

| subcircuit | class | devices |
|---|---|---|
| slicer_latch | rppd | 2 |
| slicer_latch | npn13G2 | 6 |
| slicer_latch | sg13_lv_nmos | 1 |
| slicer_latch | c | 5 |
| slicer | slicer_front | 1 |
| slicer | slicer_latch | 1 |

The slicer_latch has 14 devices and 12 nets, and the slicer has 2 devices and 21 nets,
in both netlists. netgen treats slicer_front as a black box in both. The kit's netgen
setup ignores ng and Nx, so we also compared every instance line (nodes and all
parameters) against the hand file and found them equal. That includes the order of the
slicer_front pins. An operating point in ngspice of the slicer from both sources, each
with its own slicer_front, gave the same values on 257 of the 259 printed nodes and
branches. The other two are a 0.13 pA branch inside one rppd of the front, which
differs in the sixth digit because the devices are listed in another order. The hand
netlist was then removed.
