# latch_pair: schematic matched against the hand netlist

latch_pair is the block we draw: one phase's +h1 and -h1 sampling latches and its h1 mux,
flat. Each hold pair's Nx=2 device is split into two Nx=1 devices, as the kit's npn13G2
cell is drawn, and the schematic keeps that split and every instance name of the hand
netlist, so the drawn devices and the schematic's correspond one to one.

## Match

On 2026-12-21, `make match CELL=latch_pair HAND=cells/latch_pair.spice` at commit 9991858
gave "Circuits match uniquely" with no property errors. Netgen's summary, the same for
both netlists:

| device class | devices |
|---|---|
| rppd | 6 |
| npn13G2 | 22, 18 after parallel merging |
| sg13_lv_nmos | 3 |
| nets | 26 |

The kit's netgen setup ignores ng and Nx and merges parallel and series devices, so we
also compared the instance lines of both netlists, with the symbols' m=1 and b=0 left out,
and the `.op` of one instance of each netlist on the kit's typical models, node by node.
Both were equal, so the split hold devices are there one by one, which netgen's merged
count of 18 cannot show.

The loads now carry the drawn lengths on the 5 nm grid, 0.665 um in the latches and
1.595 um in the mux, so LVS compares equal sizes; slicer_latch keeps its 0.667 um, which
moves the swing here by under a millivolt.
