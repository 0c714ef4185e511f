# Capture into CMOS landed at the end of the bit at slow and cold

Seen: the first CMOS 1:2 of the lane's carried branch had 14.4 ps of hold at cold and
2.0 ps at slow (set-up 422.7 and 14.7 ps), against the plan's 50 ps each; typ had
400.3 / 74.8 ps and fast 354.5 / 118.2 ps (`benches/lane.py`, schematic; fast and cold from the
fresh-clone run of 19 December, typ and slow from `signoff sim` runs on 20 December).
The branch still carried its 16 compared bits at slow, with no margin.

Cause: the 1 GHz CMOS clock was divided from the same quadrature 2 GHz edge that
launches the eight lines, and reaches the latches through cml2cmos and four CMOS
stages more than the data. That extra delay grows at low supply and in the slow
process, so capture moved from mid-bit towards the next change of the line.

Fix: the 1 GHz divider (`XD1` in `rx_slice`) now runs on the in-phase 2 GHz, a quarter
period (125 ps) ahead of the launch edge, which moves the capture clock 125 ps earlier.
Dev runs of `benches/lane.py` on the schematic with this change (and the bias diode of
notes/spec-bias-density.md), run by hand with signoff's corner headers outside the
repository, gave set-up / hold of 271.3 / 199.9 ps at typ, 225.3 / 242.9 ps at fast and
285.6 / 121.1 ps at cold. A shift of 250 ps (the other phase of the 1 GHz divider) was
also possible; it would have left fast with about 105 ps of set-up.

## With the static latches

The transmission-gate latch samples at its closing edge rather than one d-to-q delay
ahead of it, so the same clock phase left little set-up: 75 ps of set-up against 250 ps
of hold at typ, and 13 ps of set-up at cold (one-branch variant of the tree bench deck,
carried branch only, schematic, TMAX 10 ps, dev runs not committed). Each ck1 buffer
chain in `cmos_clocks` now has a third stage (0.8/1.6 um) and takes the opposite
cml2cmos output, which delays capture by 50 to 70 ps. The same dev deck then gave
77 / 80 ps at cold and 80 / 65 ps at slow (set-up / hold, worse latch of the two).
The typical lane (`signoff sim` of bench lane at typ, schematic, 20 December) reads
120.0 / 191.1 ps on its carried branch, each latch at its own closing edge.
