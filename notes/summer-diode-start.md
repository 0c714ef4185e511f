# Summer: operating point failed with a diode straight from vcc

A diode-connected npn13G2 from vcc (collector and base on vcc) made the
level vcc - VBE for the balanced pair. In benches/summer.sp at typ the
operating point failed: gmin and source stepping failed and ngspice reported
a NaN in the HBT's temperature limiting.

The first Newton step put the whole 2.5 V across the base-emitter junction;
the self-heating node went to NaN and never recovered.

Fix: a 1 k rppd between vcc and the diode. It drops 40 mV at the string's
40 uA and lets every corner converge without options.
