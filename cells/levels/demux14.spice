* demux14: CML 1:4 demultiplexer from two demux12 levels
.subckt demux14 dp dn ck4p ck4n ck2p ck2n q0p q0n q1p q1n q2p q2n q3p q3n ibias vcc gnd it4=0.4m it2=0.25m

* latch tails: it4 for 125 ps bits, it2 for 250 ps bits, error-free at slow

* 8 Gb/s to two 4 Gb/s streams, a (earlier bit) and b (later bit)
XD4 dp dn ck4p ck4n ap an bp bn ibias vcc gnd demux12 itail={it4}

* 4 Gb/s to 2 Gb/s; q0..q3 hold the four bits in order of arrival
XD2A ap an ck2p ck2n q0p q0n q2p q2n ibias vcc gnd demux12 itail={it2}
XD2B bp bn ck2p ck2n q1p q1n q3p q3n ibias vcc gnd demux12 itail={it2}

* wire est: first 1:2 to the second level
C1 ap gnd 10f
C2 an gnd 10f
C3 bp gnd 10f
C4 bn gnd 10f
.ends demux14
