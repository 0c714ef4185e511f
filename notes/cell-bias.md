# bias: schematic matched against the hand netlist

bias makes the tails' gate line vbn from a 100 uA reference through a diode and an RC
filter, and the termination centre vtt at 5/6 of vcc from a chain of six rppd units with
its decoupling. Its vdd pin has no connection inside.

## Match

On 2026-12-21, `make match CELL=bias HAND=cells/bias.spice` at commit 9991858 gave
"Circuits match uniquely" with no property errors. Netgen's summary, the same for both
netlists:

| device class | devices |
|---|---|
| sg13_lv_nmos | 1 |
| rppd | 7, 3 after series and parallel merging |
| cap_cmim | 6, 2 after parallel merging |
| c | 2 |
| nets | 5 |

The kit's netgen setup ignores ng and Nx and merges parallel and series devices, so we
also compared the instance lines of both netlists, with the symbols' m=1 and b=0 left out,
and the `.op` of one instance of each netlist on the kit's typical models, node by node.
The reference diode MD differs in one word: the symbol writes ng=1 where the hand netlist
left it out. That is the model's default, and the operating points agreed at every node
(vtt at 2.083 V with vcc at 2.5 V).
