# Two vias where a branch carries its tail's full current

The first drawing of `latch_pair` gave every collector, emitter and load
connection two vias per level and 0.4 um tracks, sized for the average per
branch of a latch clocked at 8 GHz, half the tail current. But a branch
carries its tail's full 1.2 mA DC for as long as its input stays put. The mux's select device on the
selected side, the conducting side of its pair, that side's load and the tail
carry it with no clock at all, and a latch branch holds it through a run of
equal bits, or for good while the clock stands still. Two vias carry 0.8 mA.
The same slip hid in three other places: the 0.24 um Metal1 that took each
row-2 collector bar out to its riser, the 0.4 um risers and tracks, and the
kit nMOS's 0.16 um Metal1 source strips, whose middle one collects two
fingers' current.

## The kit's limit

The SG13G2 Process Specification, Rev. 1.2, section 2.15 "Maximum Current
Densities", gives average currents for 11 years at 105 C with under 0.01 %
failures, which is also our slow corner's temperature:

| layer | limit |
|---|---|
| Contact | 0.3 mA per contact |
| Via1 to Via4 | 0.4 mA per via |
| Metal1 | 1 mA/um; 0.36 mA below 0.36 um width |
| Metal2 to Metal5 | 2 mA/um; 0.6 mA from 0.2 to 0.3 um width |

The kit's technology LEF carries the same numbers as its DC current densities,
without a temperature.

## Fix

We now size each connection for its DC worst case:

| connection | DC worst case | vias per level | wire |
|---|---|---|---|
| track, clock, select and mux devices, loads | the tail's full current | 4 | 0.6 um Metal2 to Metal4, wider at the clock and select risers |
| each hold device | half its side's, 0.6 mA | 2 | as before |
| tail nMOS middle source | two fingers' | kit contacts | 0.7 um Metal1 over the full strip |

Four vias carry a third more than the branch. In row 1 the collector stub is
now as wide as the bar, 1.85 um of Metal1. In row 2 the four Via1 sit on the
collector bar and a Metal2 strip goes out to the riser. The clock and select
risers are 0.7 um wide, to hold a square of four Via2 at their track, and
moved 0.1 um further out to keep the wide-metal spacing to the emitter pad.

Two DRC failures came on the way. Four Via2 in a row at the loads stood 0.08 um
from the collector's own row on the same track (V2.b); the loads now land with a
square of four. The emitter tracks ended inside the outer via of four (M3.c1);
they now run 0.8 um past the device's centre.

The kit's own cells are left as drawn. The npn13G2's emitter reaches its
Metal2 pad through eight Via1; its collector contact and the rppd's two are
single bars, for which the specification gives no figure.
