# Slicer DAC: bit switches past 1.32 V when hot at the high supply

Seen: at slow_hot_high (ss, HBT wcs, rppd and cap_cmim wcs, 105 C, vcc 2.625 V, vdd
1.26 V) the slicer bench read 1.372 V on node `s` of `slicer_front`, which joins the
drains of the threshold DAC's sg13_lv bit switches (`signoff sim benches/crossed.toml
slicer`, schematic, 20 December). Row slicer_thin_oxide (1.32 V) misses. An off switch has
its gate and its bulk at ground, so it carries the whole 1.372 V from gate to drain and
from drain to bulk.

Cause: the sign bases sit at 0.76 vcc and `s` one VBE below the selected one. The cell's
sizing comment keeps the switches under 1.32 V at the fast corner, where vcc is high but
VBE is large because the junction is cold. Hot, VBE falls by about 0.17 V, and no locked
corner joins 105 C with the high supply:

| corner | junction | vcc | `s` (V) |
|---|---|---|---|
| slow | 105 C | 2.375 V | 1.183 |
| fast | -40 C | 2.625 V | 1.200 |
| slow_hot_high | 105 C | 2.625 V | 1.372 |

The node moves by 0.76 V per volt of vcc, so at 105 C it passes 1.32 V above about 2.55 V.
Only the divider's ratio and the HBT's VBE set it, so the MOS corner hardly matters.

Not mended here: `slicer_front` belongs to the slicer work. The fix is a lower selected
base, or a base that falls with temperature, checked against the DAC's headroom at cold
and low supply, where `s` is lowest (1.011 V at cold).
