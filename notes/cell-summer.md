# Cell summer: schematics matched against the hand netlist

The summer adds the CTLE output and three decision-feedback taps (h2, h3, h4) on one pair
of 160 ohm loads. We degenerate the main pair, and a dummy pair with its own tail takes
the load current when mute is high; summer_gate moves the tail gate line between the two.
Each tap (summer_tap) steers a six-bit binary DAC (summer_bit, one per bit) through a
sign pair into its straight or crossed pair; DAC current not in use flows through the
balanced pair, so the load current stays the same at every code.

Match, 2026-12-21: `make match CELL=summer HAND=cells/summer.spice LEAF_CELLS=summer` at
commit 43323c0 (LEAF_CELLS keeps `make netlists` to the cells drawn so far). Netgen
compared all four subcircuits:

| subcircuit | devices per class | devices | nets |
|---|---|---|---|
| summer_bit | sg13_lv_pmos 1, sg13_lv_nmos 4 | 5 | 8 |
| summer_gate | sg13_lv_pmos 3, sg13_lv_nmos 5 | 8 | 7 |
| summer_tap | npn13G2 4, sg13_lv_nmos 5, sg13_lv_pmos 1, summer_bit 6, c 3 | 19 | 19 |
| summer | rppd 9, npn13G2 14, sg13_lv_nmos 5, summer_gate 1, cap_cmim 2, summer_tap 3, c 8 | 42 | 56 |

Every subcircuit read "Netlists match uniquely", pins equivalent, and the log holds no
property error; final result "Circuits match uniquely".

Two things netgen does not see here. The kit's netgen setup deletes Nx of the HBTs and ng
of the MOS before it compares, so the tail cascodes' Nx = 2 and the sign pairs' ng = 4
are not part of the match. And `make match` looks for "Property errors were found", which
netgen writes only for the top cell; a property error in summer_bit or summer_tap
appears as "Netlists match uniquely with property errors" and "The following cells had
property errors", and `make match` still passes (tried on a copy with one bit's units
changed). We therefore also compared both netlists card by card (instance names, nets in
order, every parameter): they are equal apart from the `m=1`, `ng=1` and `b=0` that the
kit symbols add. The same comparison finds a copy with Nx = 1 on the tail cascode or
ng = 2 on a sign switch.

These additions leave the simulated circuit unchanged: an operating point of both
netlists (typical models, tap codes +21, -5 and +63) gave the same -38.46 mV across the
outputs and 3.773 mA from vcc.
