# cml2cmos: schematic and its match

cml2cmos turns an HBT CML signal at L1 into a rail-to-rail vdd signal and its
complement. We shift the input down with followers and a compensated divider,
steer two mirror amplifiers with their inputs swapped, and average their edges
in cross-coupled inverters before the output inverters.

The schematic and symbol (cells/cml2cmos.sch, cells/cml2cmos.sym) were drawn from
the hand netlist, which was then removed.

Match on 2026-12-21, `make match CELL=cml2cmos HAND=cells/cml2cmos.spice
LEAF_CELLS=cml2cmos` at commit 529d7a1 (netgen with the kit's setup):

| class | devices per circuit |
|---|---|
| npn13G2 | 2 |
| rppd | 4 |
| cap_cmim | 4 |
| sg13_lv_pmos | 12 |
| sg13_lv_nmos | 17 |
| c | 13 |

52 devices and 19 nets per circuit; "Circuits match uniquely", no property
errors. A width changed in a copy (MP9 at 3 um) gave a property error, and a
swapped gate label gave pin mismatches, so the match can fail.

The kit symbols add `ng=1` and `m=1` to each MOS, `m=1 b=0` to each rppd and
`m=1` to each cap_cmim; these are the kit's defaults, so the simulated circuit
is unchanged. ngspice reads the netlist with the kit's models (`.op` on one
instance at typ).
