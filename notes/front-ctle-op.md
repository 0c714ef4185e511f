# CTLE bench: operating point stalled with the summers as load

With the two summers (E and O) as the CTLE's load, `benches/ctle.sp` hung at
typ: ngspice reported a NaN in the HBT temperature limiting, then dynamic
gmin, true gmin and source stepping all failed and the run never finished.
The same deck with a stand-in load (two npn13G2 pairs and 20 fF a side)
solved in about a second, and a DC sweep of the CTLE input with the summers
as load stalled the same way at fast.

ngspice's message points at an HBT's self-heating node going to NaN in the
first Newton steps of the combined circuit, after which no stepping method
recovers; the device was not isolated.

Fix: `.option rshunt=1e9` in the bench, a 1 G resistor from every node to
ground. The operating point then solves at all four corners (about 30 s at
typ). On the stand-in-load deck, which solves either way, the shunt moved the
output common mode by 0.05 mV and the boost by 0.0002 dB at typ.
