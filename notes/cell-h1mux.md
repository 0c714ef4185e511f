# h1mux: schematic matched against the hand netlist

h1mux is the HBT CML 2:1 mux that picks one of the two speculative slicer decisions:
select high passes a. It has the latch's loads, tail and select pair at L2.

## Match

On 2026-12-21, `make match CELL=h1mux HAND=cells/h1mux.spice` at commit 9991858 gave
"Circuits match uniquely" with no property errors. Netgen's summary, the same for both
netlists:

| device class | devices |
|---|---|
| rppd | 2 |
| npn13G2 | 6 |
| sg13_lv_nmos | 1 |
| c | 5 |
| nets | 14 |

The kit's netgen setup ignores ng and Nx and merges parallel and series devices, so we
also compared the instance lines of both netlists, with the symbols' m=1 and b=0 left out,
and the `.op` of one instance of each netlist on the kit's typical models, node by node.
Both were equal.
