# Cell term: schematic matched against the hand netlist

The termination puts 100 ohm, trimmed by a five-bit code, between the pads and vtt.
Per side we have a fixed rppd leg and five binary rppd legs, each switched by a thick-oxide
pmos; term_shift lifts each code bit from vdd to an active-low gate level at vcc, and one
shifter per bit drives both sides.

Match, 2026-12-21: `make match CELL=term HAND=cells/term.spice LEAF_CELLS=term` at commit
ffdd159 (LEAF_CELLS keeps `make netlists` to the cells drawn so far). Netgen compared both
subcircuits:

| subcircuit | devices per class | devices | nets |
|---|---|---|---|
| term_shift | sg13_lv_pmos 1, sg13_lv_nmos 1, sg13_hv_pmos 2, sg13_hv_nmos 2 | 6 | 7 |
| term | term_shift 5, rppd 12 (64 with m expanded), sg13_hv_pmos 10, c 2 | 29 | 26 |

Both read "Netlists match uniquely", pins equivalent, no property errors; final result
"Circuits match uniquely". A copy of the hand netlist with one leg's `m` or one switch's `w`
changed, or two switch gates swapped, fails the match. The kit's netgen setup deletes ng
of the MOS before it compares, so we also compared both netlists card by card (instance
names, nets in order, every parameter): they are equal apart from the `m=1`, `ng=1` and
`b=0` that the kit symbols add, the switches' ng included.

These additions leave the simulated circuit unchanged: an operating point of both
netlists (typical models, code 16, 1 mA into padp) gave the same 50.36 mV across the
padp side.
