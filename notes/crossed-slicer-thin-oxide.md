# Slicer DAC: bit switches past 1.32 V when hot at the high supply

Seen: at slow_hot_high (ss, HBT wcs, rppd and cap_cmim wcs, 105 C, vcc 2.625 V, vdd
1.26 V) the slicer bench read 1.372 V on node `s` of `slicer_front`, which joins the
drains of the threshold DAC's sg13_lv bit switches (`signoff sim benches/crossed.toml
slicer`, schematic, 20 December). Row slicer_thin_oxide (1.32 V) missed. An off switch has
its gate and its bulk at ground, so it carries the whole of `s` from gate to drain and
from drain to bulk.

Cause: the sign bases sat at 0.76 vcc from plain dividers, and `s` one VBE below the
selected one. The old sizing kept the switches under the limit at the fast corner, where
vcc is high but the junction is cold and VBE large. Hot, VBE falls by about 0.17 V, and no
locked corner joins 105 C with the high supply. With a plain divider the node has a window
of only about 0.2 V at the high supply: above it the bit switches pass 1.32 V hot, below it
the sign pair's VCE passes 1.5 V cold, because its collectors sit near vcc.

## Fix: a diode under each divider

Each sign base divider now ends in a diode-connected npn13G2, so the selected base sits at
VBE + k (vcc - VBE) with k = 0.63, and `s` at k (vcc - VBE): it loses only k of VBE's fall
when hot, which narrows its spread over temperature by a third. The switch that deselects
a base shorts the lower resistor and the diode, so the deselected base sits at 0.60 vcc
from resistors alone, and the switch's drain stays under 1 V. We sized k so that the two
limits keep about the same margin, and the divider's resistance so that a new sign
settles faster than before at every corner; that costs 31 uA per front (38 uA through the
selected divider, 59 uA through the deselected one, at typ).

Slicer bench after the change, `signoff sim signoff/korspec.toml slicer --corner
typ,slow,fast,cold -j 2` and `signoff sim benches/crossed.toml slicer --corner <all eight
crossings> -j 2`, schematic, 20 December. `s` is the highest over all codes; the VCE is
the sign pair's largest at codes 0 and +-255 with the input at zero; step from codes
+-100, full scale at codes +-255, current per front from vcc:

| corner | `s` (V) | sign VCE (V) | step (mV per code) | full scale (mV) | slope error (%) | current (mA) |
|---|---|---|---|---|---|---|
| typ | 1.142 | 1.329 | 2.000 | +-512.5 | 0.49 | 1.256 |
| slow | 1.127 | 1.259 | 2.000 | +-510.8 | 1.51 | 1.176 |
| fast | 1.167 | 1.400 | 1.981 | +-507.7 | 1.57 | 1.344 |
| cold | 1.011 | 1.316 | 2.290 | +-586.8 | 4.57 | 1.234 |
| fast_hot_low | 1.128 | 1.249 | 1.720 | +-440.6 | 2.06 | 1.227 |
| fast_hot_low_rcwide | 1.126 | 1.225 | 2.024 | +-518.0 | 2.05 | 1.199 |
| slow_hot_rcnarrow | 1.130 | 1.279 | 1.704 | +-435.8 | 1.47 | 1.204 |
| slow_cold_rcnarrow | 1.013 | 1.339 | 1.951 | +-500.5 | 4.56 | 1.266 |
| fast_cold_rcwide | 1.165 | 1.375 | 2.339 | +-598.9 | 1.58 | 1.311 |
| slow_hot_high | 1.286 | 1.347 | 2.108 | +-539.7 | 1.90 | 1.225 |
| typ_rcwide | 1.141 | 1.318 | 2.161 | +-553.6 | 0.45 | 1.242 |
| typ_rcnarrow | 1.143 | 1.341 | 1.835 | +-470.5 | 0.53 | 1.272 |

The same bench on the cell before the change, at the locked corners:

| corner | `s` (V) | sign VCE (V) | step (mV per code) | full scale (mV) | current (mA) |
|---|---|---|---|---|---|
| typ | 1.184 | 1.292 | 2.001 | +-512.7 | 1.225 |
| slow | 1.183 | 1.216 | 2.002 | +-510.9 | 1.149 |
| fast | 1.200 | 1.369 | 1.982 | +-507.8 | 1.308 |
| cold | 1.011 | 1.321 | 2.290 | +-586.7 | 1.209 |

The step and the full scale move by under 0.2 % at every corner, and the crossings'
full scales agree with the note "The blocks' shortest benches at crossed corners" to
within 1 mV.

## Every thin-oxide device, and the sign pair under a full input

The bench reads `s` only. A scratch deck (not committed) put one front at codes 0, +255
and -255 on each corner's header and swept the input over +-400 mV, reading every node of
an sg13_lv device (`s`, the bleeds' `sb`, the tail drains, the sign switches' drains, the
unit drains, the inverter) and the sign pair's VCE. Every one of these devices has a
terminal at ground, so the highest node is its worst terminal difference:

| corner | highest sg13_lv node (V) | tail drains at +-400 mV (V) | sign VCE at +-400 mV (V) |
|---|---|---|---|
| slow_hot_high | 1.286 (`sb`) | 1.241 | 1.411 |
| fast | 1.260 (vdd) | 1.204 | 1.469 |
| fast_cold_rcwide | 1.260 (vdd) | 1.128 | 1.444 |
| cold | 1.140 (vdd) | 0.881 | 1.385 |

Before the change the same deck read 1.437 V of sign VCE at fast and 1.372 V on `sb` at
slow_hot_high. The VCE is highest on the deselected device, whose collector rises with
the input.

## Code settling

A scratch transient (not committed) drove one front's code pins through 200 ohm with
50 ps edges, input at zero, each front's outputs loaded by 15 fF per side, and read the
time after the edge from which the front's differential output stays within 1 % of its
step. The sign flip is code +100 to -100; the magnitude step code 1 to 255, on another
front 3.5 ns later:

| corner | sign flip, before / after (ps) | magnitude step, before / after (ps) |
|---|---|---|
| typ | 733 / 599 | 1023 / 1003 |
| slow | 1061 / 573 | 419 / 421 |
| fast | 543 / 535 | 1609 / 1605 |
| cold | 807 / 679 | 435 / 477 |
| slow_hot_high | 969 / 555 | 527 / 533 |

The magnitude step's last percent is a tail of about 2 mV that decays over nanoseconds in
both cells; at cold the two waveforms differ by at most 0.5 mV from 150 ps on, and the
1 % crossing of that tail moves by 42 ps.

The model bench at cold on the new cell (`signoff sim signoff/korspec.toml model --corner
cold`, schematic, 20 December) read its own code-write figure, threshold_code_settle_ps
(code 0 to 32, 1 %), as 202.5 ps; the repository holds no earlier figure at cold to set
beside it. Its two-pass threshold sweep read 2.2747 mV per code with no reversal, and the
logic on the model trained in 142.46 us, ran 1,000,696 PRBS31 bits without error and kept
a margin of 0.754 UI at 1e-12.
