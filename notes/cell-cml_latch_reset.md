# cml_latch_reset: schematic matched against the hand netlist

cml_latch_reset is cml_latch with a reset for the dividers: while reset is high, a current
of 1.5 itail drawn from qp holds q low, whether the clock runs or not. A twin bleed draws
the same small current from qn, so both outputs carry the same load.

## Match

On 2026-12-21, `make match CELL=cml_latch_reset HAND=cells/cml_latch_reset.spice` at
commit 9991858 gave "Circuits match uniquely" with no property errors. Netgen's summary,
the same for both netlists:

| device class | devices |
|---|---|
| rppd | 2 |
| npn13G2 | 8 |
| sg13_lv_nmos | 5 |
| c | 6 |
| nets | 17 |

The kit's netgen setup ignores ng and Nx and merges parallel and series devices, so we
also compared the instance lines of both netlists, with the symbols' m=1 and b=0 left out,
and the `.op` of one instance of each netlist on the kit's typical models, node by node.
The two bleed transistors differ in one word: the symbol writes ng=1 where the hand
netlist left it out. That is the model's default, and the operating points agreed at every
node.
