# CMOS latches: clock kicks past the thin-oxide limit at fast

Seen: a 30 ns run of the old branch bench at fast (ff, -40 C, vdd 1.26 V, vcc 2.625 V),
with every sg13_lv device's terminal pairs checked over 3 to 30 ns, showed 1.47 V drain
to source on the clocked NMOS of the TSPC latches (1.395 V at typ), and 1.36 V across
the TSPC dividers' stacked PMOS.

Cause: a dynamic latch leaves nodes floating. The stack node between the clocked and
the data NMOS floats while both are off, and the falling clock's channel charge and
overlap pull it to -0.2 V while the drain above sits at vdd. A dynamic output held low
is pulled about -0.17 V the same way, and the next latch's input PMOS then sees 1.43 V
gate to drain. A static transmission-gate latch tried earlier (with a local clock
inverter a latch) came down to 1.32 V but was too slow at cold, and was dropped.

Fix: `cmos_latch` and `cmos_div2` are now static transmission-gate latches with no
series stack at all: an input gate, two inverters and a feedback gate from the output,
every node driven by a gate at all times. The latch takes both clock phases
(`clk`, `clkb`) from the tree, so it has no local inverter: 8 devices against the
TSPC latch's 6. The first 1:2 keeps k = 2. The two phases of ck1 come from cml2cmos's
complementary outputs through equal buffer chains, so the gates open and close
together. The tree bench checks every sg13_lv device against 1.32 V at every corner.

## The first 1:2's outputs kicked past vdd at fast

Seen: the tree bench at fast (`signoff sim` of bench tree, schematic, 20 December, on
commit d27db0a) read 1.3214 V on 2 of its 2,899 thin-oxide devices: the output NMOS and
feedback gate of `x1mb` in the error line's branch and the input gate of the `x1sb`
behind it. Row tree_stress missed by 1.4 mV, and by 3.4 mV at the crossing
fast_cold_rcwide (note "Crossed corners").

Cause: in the first 1:2's master latches the input gate is open while the data line
changes, so x follows the line's sharp edge from cml2cmos, and y, the storage inverter's
output, swings rail to rail in about 40 ps at fast. The rising y couples into q through
the output inverter's gate-drain capacitance before its NMOS pulls q down. We read it in
the deck of `benches/tree_step.py` (the tree bench's sources, launch latches, dividers and
cml2cmos, one carried branch with eight sibling loads, 16 ns) with the error line on the
carried branch (`--line 8`), at fast: q of both masters reached 1.313 V, 53 mV over vdd,
and the slave output `1sb` 46 mV. No other node of the tree went more than 45 mV over
vdd: the tree dividers' storage nodes `ym` 45 mV, the ck500 chain's small inverters 42 mV,
the first 1:2's outputs `a` and `b` 37 mV.

What we tried, in that deck at fast on the error line and at cold on line 0, where the
set-up was least (schematic, 20 December; the variants are the deck of commit c53a576
with the first 1:2's widths changed by a dev script outside the repository):

| first 1:2 latches, per unit of k | masters' q, highest at fast | set-up at fast | set-up at cold |
|---|---|---|---|
| as before: storage pull-up 1 um, output inverter 0.8 / 1.6 um | 1.3131 V | 151.5 ps | 78.9 ps |
| output inverter 0.6 / 1.2 um | 1.3121 V | 152.1 ps | not run |
| output PMOS 1.2 um | 1.3121 V | 149.7 ps | not run |
| storage pull-up 0.6 um | 1.3019 V | 146.3 ps | 90.5 ps |
| storage pull-up 0.4 um | 1.2926 V | 128.3 ps | 85.8 ps |

The smaller output inverter, the fix we had expected, moved the kick by 1 mV: its
gate-drain capacitance and the NMOS current that ends the kick shrink together, and y,
with less load, rises faster. The kick follows how fast y rises, so the fix is y's
pull-up.

Fix: the five latches of the first 1:2 take a storage pull-up of 0.4 um per unit of k
(0.8 um at k = 2, against the 1 um pull-down), a parameter of `cmos_latch` that the branch
sets; the latches below keep 1 um. In the deck the masters' outputs now stay 33 mV over
vdd, under every other node of the tree. The slower rise of y costs set-up at fast, where
there is most; at cold the smaller gate on x makes x faster and the set-up grew. At cold
the first 1:2's outputs `a` and `b` changed 274 to 293 ps after the rising ck1, against 220
to 296 ps before, so the second 1:2 sees them no later. On commit abf477c,
`benches/tree_step.py --line 8 10e-12` under `signoff sim` with the tree bench's cells gave
the same figures at fast as the variant, and a set-up and hold of 111.5 and 66.7 ps on the
error line at cold.

The whole tree bench on this fix (`signoff sim benches/tree.toml tree --corner C`,
commit abf477c, schematic, 20 December; the crossing through a copy of
`benches/crossed.toml` in the build folder with the tree bench's cell list completed by
`cml_latch_reset`, which the divider needs):

| corner | errors | lines, bits per line | set-up / hold at the first 1:2 | output delay after ck250 | worst thin-oxide difference | CPU |
|---|---|---|---|---|---|---|
| typ | 0 | 64 and the error line's 8, 136 | 102.4 / 176.3 ps | 0.1789 to 0.1913 ns | 1.2876 V, follower sink | 2,088 s |
| slow | 0 | 64 and 8, 136 | 88.1 / 62.5 ps | 0.2586 to 0.2734 ns | 1.2865 V, follower sink | 2,011 s |
| fast | 0 | 64 and 8, 136 | 109.0 / 238.3 ps | 0.1284 to 0.1349 ns | 1.3116 V, follower sink | 2,792 s |
| cold | 0 | 64 and 8, 136 | 82.5 / 71.6 ps | 0.2546 to 0.2694 ns | 1.2029 V, tree's 500 MHz divider | 2,443 s |
| fast_cold_rcwide | 0 | 64 and 8, 136 | 110.6 / 236.4 ps | 0.1285 to 0.1345 ns | 1.3088 V, tree's 500 MHz divider | 2,722 s |

Against the runs before the fix (typ and fast on commit d27db0a, slow and cold on commit
069ff80), the set-up fell at typ and fast (from 118.1 and 131.9 ps) and rose at slow and
cold (from 86.0 and 73.5 ps); the holds moved by 2.1 ps or less, and the output delays
did not move.

Read from the fast and crossing runs' waveforms by a dev script, the first 1:2's worst
device is the feedback PMOS of the error branch's `x1ma`, at 1.3050 V at both corners, and
the other latches of the branches reach at most 1.3011 V. The row is now set outside the first
1:2: at fast by the sink of the bench's 2 GHz HBT divider's in-phase follower (`emfol`),
which the wcs rppd of the crossing relieve, and then by the reset NMOS on `ym` of the
tree's 500 MHz divider (1.3084 V at fast; it sets the crossing's figure), the node that the
step deck put at 45 mV over vdd.

What is left: the row holds with 8.4 mV at fast, not the 20 mV we aim at. The follower
sink's drain is set by the follower cell's resistor. The tree dividers' `ym` is kicked
the same way as the latches' q, by the rise of `xm` when the master's input gate opens
(read in the step deck at fast). In that deck (error line, fixed latches, dev variant as above), a master
input gate of 0.4 um in `cmos_div2` against 0.6 um brought `ym` from 1.3041 to 1.2992 V at
fast, and the worst tree device in the deck is then an inverter of the ck500 chain at
1.3016 V. The ck500 and ck250 edges stayed within 3 ps of where they were at fast and at
cold, but at cold the master's output `m` settled 66 ps before the rising ck1 that closes
the master, against 116 ps. We have not taken it: the whole tree bench has not run on it.
