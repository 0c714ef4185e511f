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

What is left: the worst pair is now the output node of the first 1:2's capture latches
(k = 2), which its own output inverter kicks past the rails through its gate-drain
capacitance when the inverter's input switches. The tree bench at fast (`signoff sim`
of bench tree at fast, schematic, 20 December) reads 1.3214 V on 2 of its 2,899
thin-oxide devices: the output NMOS and feedback gate of `x1mb` in the error line's
branch and the input gate of the `x1sb` behind it (node `1mb` reaches 1.311 V and
-0.032 V in the data branches). Row tree_stress misses at fast by 1.4 mV; typ reads
1.2566 V. Not fixed yet. The candidate is a smaller output inverter at k = 2
(0.6/1.2 um per unit of k rather than 0.8/1.6), which cuts the kick at some cost in
d-to-q delay at cold, then a rerun of the tree bench at every corner.
