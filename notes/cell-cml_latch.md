# cml_latch: schematic matched against the hand netlist

We use cml_latch wherever the clock path needs a CML D latch: an HBT track pair and a
cross-coupled hold pair on one tail, steered by the clock pair. It is transparent while
ckp > ckn, and its loads set 0.3 V per side at the itail parameter (1.2 mA by default).

## Match

On 2026-12-21, `make match CELL=cml_latch HAND=cells/cml_latch.spice` at commit 9991858
gave "Circuits match uniquely" with no property errors. Netgen's summary, the same for
both netlists:

| device class | devices |
|---|---|
| rppd | 2 |
| npn13G2 | 6 |
| sg13_lv_nmos | 1 |
| c | 5 |
| nets | 12 |

The kit's netgen setup ignores ng and Nx and merges parallel and series devices, so we
also compared the instance lines of both netlists, with the symbols' m=1 and b=0 left out,
and the `.op` of one instance of each netlist on the kit's typical models, node by node.
Both were equal.
