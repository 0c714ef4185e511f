# latch_pair floorplan

`layout/latch_pair.py` draws the block with the kit's fixed npn13G2 cell and
its rppd and nmos PCells, and places every wire and via by coordinates. `make
gds` writes `build/gds/latch_pair.gds` and `make layout-plot` the picture in
`docs/plots/latch_pair_layout.png`.

## Placement

The 22 npn13G2 sit on a grid of 5.8 by 6.21 um, the pitch at which the p+ rings
of neighbouring cells coincide, so each ring is shared. We put Metal1 and
contacts on every ring segment and tie the grid to gnd, which gives each
transistor a substrate tie on all four sides. The block is two halves mirrored
about its vertical centre line. The +h1 latch and the mux input pair fed from
it form the left half, and the -h1 latch with the other mux input pair forms
the right half. The two latches are therefore drawn alike and see the same
wiring, so their clock-to-Q match.

| column (left half) | row 1 | row 2 |
|---|---|---|
| 0 | QA3 (hold) | QA4B (hold) |
| 1 | QA1 (track) | QA5 (clock, ckp) |
| 2 | QA2 (track) | QA6 (clock, ckn) |
| 3 | QA4 (hold) | QA3B (hold) |
| 4 | QM1 (mux, outn) | empty |
| 5 | QM2 (mux, outp) | QM5 (select, selp) |

Columns 6 to 11 hold the mirror image: QM4 and QM6 in column 6, QM3 in column
7, and the -h1 latch in columns 8 to 11. The hold pair of each latch is a
cross-quad (QA3 and QA3B on one diagonal, QA4 and QA4B on the other), so its
two sides share one centroid. The track, clock and select pairs are mirrored
about their own centre lines. The load resistors sit in a row above the
transistors, mirrored like the pairs they load, and join the vcc rail
directly in Metal1. Each tail nMOS sits under its own clock or select pair,
with its sources on the gnd rail.

## Wiring

Inside a cell, a Metal1 stub as wide as the collector bar goes up to a via
stack, or a narrow one goes down from the base bar, and the emitter's Metal2 pad
takes its vias from the track above. The horizontal tracks are Metal3.
Collectors run above the emitters and bases run below them, so a collector stub
and a base stub never cross. In row 2 the collector's vias sit on the bar
itself and a Metal2 strip carries the current out to a riser. Connections that
must pass a cell (the hold cross-coupling, the clock collectors into the
emitter nodes above them and the resistor taps) are Metal2 risers beside the
emitter: 1.5 um out for the hold and base risers and the loads, 1.6 um out for
the wider clock and select risers. Metal4 carries qap and qan down into the mux
and each tail's drain up to its emitter track.

A channel under row 2 holds, from the top, a gnd shield, ckp and ckn, a gnd
shield, selp and seln, a gnd shield, and ibias. The clock lines run the full
width and the select lines the width of the mux, and the two descenders of
each pair both reach its lower track, so both lines of a pair have the same
length and neighbours. Where two tracks of one node pair would still see
different neighbours, we chose which track sits next to the emitter nodes
(outp, outn), or extended the shorter one as a stub (qap into the mux, ap and
bp), until the extracted wiring matched.

Every connection is sized for its DC worst case, which for a branch is its
tail's full 1.2 mA (see the note on current per via). Each tail's drain, each
clock, select, track and mux device and each load has four vias per level and
at least 0.6 um of Metal2 to Metal4; each hold device, which shares its side
with its twin, has two vias and 0.4 um. The rails are Metal1, 5 um wide each,
and carry the block's 3.6 mA with about 40 % to spare. A p+ tie runs under the
whole gnd rail.

## Ports

| port | layer | where |
|---|---|---|
| ap, an | Metal3 | left edge, row 1 base tracks |
| bp, bn | Metal3 | right edge, row 1 base tracks |
| outp, outn | Metal3 | centre, mux collector tracks |
| ckp, ckn, ibias | Metal3 | left edge, channel (full width) |
| selp, seln | Metal3 | left end of the select tracks, over the mux |
| vcc, gnd | Metal1 | top and bottom rails |

Each label is a text on the layer's text purpose (datatype 25) over a small
pin shape (datatype 2). The four latch outputs qap, qan, qbp and qbn carry a
text alone, on their Metal3 tracks, so the extracted netlist keeps their names
for the benches' probes without making them ports.

## Results

Commit 3069f28, `signoff run signoff/latch_pair.toml --only drc,lvs,pex,faults`:
the kit's DRC deck finds no violation, LVS matches 31 devices and 13 ports, the
select-swap fault is caught by LVS, and the figures are latch_pair.area_um2 =
2869.1 (71.0 by 40.41 um) and latch_pair.wiring_fF = 184.8. The extracted
nMOS come out as four fingers of 7.5 um each, which simulate as the
schematic's one device with ng = 4.

The wiring capacitance of each differential node pair, summed per net from
the extracted netlist with `python3 layout/net_caps.py
build/signoff/latch_pair/netlists/latch_pair.spice`:

| nodes | wiring (fF) |
|---|---|
| ap, an | 2.46, 2.56 |
| qap, qan | 13.27, 13.29 |
| qbp, qbn | 13.27, 13.29 |
| outp, outn | 6.06, 6.06 |
| ckp, ckn | 23.36, 23.34 |
| selp, seln | 6.69, 6.69 |
| taila, tailb, tailm | 8.82, 8.82, 7.66 |

The two latches are equal node for node. The wider emitter track under qan
first gave qan 0.46 fF more than qap; we moved both collector tracks 0.1 um up,
away from the emitter tracks, which brought the pair within 0.02 fF. The
largest loads are still the clock lines, which span the block from one latch
to the other.

The space to the left and right of each tail nMOS, under the channel, is empty.
Turning the nMOS on its side would save about 4 um of height, but its drains
and sources would then have to cross in Metal2, and we kept the simpler form.
