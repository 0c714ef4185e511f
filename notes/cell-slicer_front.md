# slicer_front schematic

The slicer_front is the slicer's preamp, a degenerated HBT pair, with a signed
threshold DAC on its outputs. Eight binary-weighted current units sum into one node,
and a sign pair steers that sum to outp (positive threshold) or outn, set by thr8.

## Match against the hand netlist

On 2026-12-21, `make match CELL=slicer_front HAND=cells/slicer_front.spice` at commit
b8379b3 gave "Circuits match uniquely" with no property errors.

| class | devices |
|---|---|
| rppd | 11 |
| npn13G2 | 8 |
| sg13_lv_nmos | 23 (60 with m expanded) |
| cap_cmim | 2 |
| sg13_lv_pmos | 1 |
| c | 5 |

That is 50 devices and 38 nets in both netlists. The kit's netgen setup ignores ng and
Nx, so we also compared every instance line (nodes and all parameters) against the hand
file and found them equal. An operating point of both netlists in ngspice, at a mixed
code with thr8 high, gave the same values on 212 of the 213 printed nodes and branches.
The other is a 0.13 pA branch inside one rppd, which differs in the sixth digit because
the devices are listed in another order. The hand netlist was then removed.

## Planted fault

The fault threshold_sign_pair now patches this schematic. It swaps the gate labels of
the two sign switches (MSP on thr8b, MSN on thr8), the same slip as before. In a copy
of the project the patch applies (`git apply --check`), `make netlists` writes the
patched netlist, and netgen matches it uniquely, with no property errors, against the
hand netlist with the former patch applied. Against the unpatched hand netlist it does
not match.
