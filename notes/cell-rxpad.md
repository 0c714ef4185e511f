# rxpad: schematic matched against the hand netlist

rxpad is one receive pad: the kit's 2 kV ESD diodes to vcc and to ground, and the pad
metal as an explicit capacitor, because the kit's bondpad model holds none.

## Match

On 2026-12-21, `make match CELL=rxpad HAND=cells/rxpad.spice` at commit 9991858 gave
"Circuits match uniquely" with no property errors. Netgen's summary, the same for both
netlists:

| device class | devices |
|---|---|
| diodevdd_2kv | 1 |
| diodevss_2kv | 1 |
| c | 1 |
| nets | 3 |

Netgen takes both diodes as black boxes, compared by pin order. We also compared the
instance lines (the symbols add m=1, the model's own default) and an AC run at 1 GHz with
the pad at 2.08 V: both netlists give 200.5 fF at the pad.
