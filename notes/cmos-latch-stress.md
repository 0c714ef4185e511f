# CMOS latches: clock kicks past the thin-oxide limit at fast

A 30 ns run of benches/branch.sp at fast (ff, -40 C, vdd 1.26 V, vcc 2.625 V),
with every sg13_lv device's terminal pairs checked over 3 to 30 ns, showed 1.47 V
drain to source on the clocked NMOS of the TSPC latches. The stack node between the
clocked and the data NMOS floats while both are off, and the falling clock's channel
charge and overlap pull it to -0.2 V (-0.3 V before it had its 5 fF wire estimate);
the latch's drain node sits at vdd. A dynamic output held low is pulled about
-0.17 V the same way, and the next latch's input PMOS then sees 1.43 V gate to drain.
The TSPC dividers reach 1.36 V across their stacked PMOS. cml2cmos (1.28 V), the
clock buffers (1.29 V) and the sibling loads (1.28 V) stay inside the limit.

A static transmission-gate latch (complementary pass gates, local clock inverter,
pass-gate feedback) was tried instead. Its nodes are always driven, and the worst pair
came down to 1.32 to 1.325 V, but its clock-to-q at cold was far longer and the
carried branch made 2 errors in 120 bits at cold, so the TSPC latch was kept.

Not fixed yet. The candidates are a real cap_cmim of about 20 fF on each stack node, a
keeper on the outputs, or a faster static latch.
