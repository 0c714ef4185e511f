# clkbuf schematic

The clkbuf takes the CK8 clock from its pins, terminates it with 50 ohm per side to
a held common mode at 0.8 vcc, amplifies it in one CML stage and drives the eight
latch loads at L2 through emitter followers.

## Match against the hand netlist

On 2026-12-21, `make match CELL=clkbuf HAND=cells/clkbuf.spice` at commit cbaf94e
gave "Circuits match uniquely" with no property errors.

| class | devices |
|---|---|
| rppd | 9 |
| npn13G2 | 4 |
| sg13_lv_nmos | 3 |
| cap_cmim | 1 |
| c | 5 |

That is 22 devices and 14 nets in both netlists. The kit's netgen setup ignores ng
and Nx, so we also compared every instance line (nodes and all parameters) against
the hand file and found them equal. An operating point with both netlists in ngspice
gave the same values on all 91 printed nodes and branches, so the m=1 and b=0 that the kit symbols add
leave the circuit unchanged. The hand netlist was then removed.
