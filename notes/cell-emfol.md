# emfol: schematic matched against the hand netlist

emfol is the emitter-follower pair that takes L1 to L2: two npn13G2 followers, each with
an rppd drop and an nMOS sink set by the ief parameter (0.5 mA by default).

## Match

On 2026-12-21, `make match CELL=emfol HAND=cells/emfol.spice` at commit 9991858 gave
"Circuits match uniquely" with no property errors. Netgen's summary, the same for both
netlists:

| device class | devices |
|---|---|
| npn13G2 | 2 |
| rppd | 2 |
| sg13_lv_nmos | 2 |
| c | 2 |
| nets | 9 |

The kit's netgen setup ignores ng and Nx and merges parallel and series devices, so we
also compared the instance lines of both netlists, with the symbols' m=1 and b=0 left out,
and the `.op` of one instance of each netlist on the kit's typical models, node by node.
Both were equal.
