# cml2cmos: diode-loaded preamplifier too slow

A fully differential NMOS pair with PMOS diode loads (cross-coupled PMOS for gain)
was tried as the cml2cmos preamplifier, with weak cross-coupled inverters behind it to
pull both edges to the crossing. On a 2 Gb/s PRBS7 at typ the high side settled for
more than 1 ns (0.42 V to 0.98 V), and the cross-coupled inverters then held their state
and missed edges. The diode shuts off on the high side, so the last part of that edge
is a subthreshold tail. Resistive (rppd divider) loads fixed the tail but gave only
0.33 V of swing at 140 uA and a 350 to 520 ps delay.

Fix: an NMOS pair with a PMOS mirror load and a 20 uA bleed on both mirror nodes, so
the mirror never turns off; the first inverter sized 1/2 um so it is not the slow stage.
