* demux12: CML 1:2 demultiplexer, both outputs launched on the rising clock
.subckt demux12 dp dn ckp ckn q0p q0n q1p q1n ibias vcc gnd itail=0.4m

* earlier bit: master-slave-slave, sampled on the falling clock
XM0 dp dn ckp ckn m0p m0n ibias vcc gnd cml_latch itail={itail}
XS0 m0p m0n ckn ckp s0p s0n ibias vcc gnd cml_latch itail={itail}
XT0 s0p s0n ckp ckn q0p q0n ibias vcc gnd cml_latch itail={itail}

* later bit: master-slave, sampled on the rising clock
XM1 dp dn ckn ckp m1p m1n ibias vcc gnd cml_latch itail={itail}
XS1 m1p m1n ckp ckn q1p q1n ibias vcc gnd cml_latch itail={itail}

* wire est: latch to latch
C1 m0p gnd 10f
C2 m0n gnd 10f
C3 s0p gnd 10f
C4 s0n gnd 10f
C5 m1p gnd 10f
C6 m1n gnd 10f
.ends demux12
