v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rxpad: one receive pad with its ESD diodes} -260 -240 0 0 0.35 0.35 {}
T {ESD, about 47 fF at the pad's
2.08 V bias (typ)} -200 -80 0 0 0.2 0.2 {}
T {pad metal: the kit's bondpad model is
empty, so its capacitance is explicit
here, 200 fF in all with the diodes
at the pad's bias} 170 -70 0 0 0.2 0.2 {}
C {iopin.sym} -240 -180 0 0 {name=p1 lab=pad}
C {iopin.sym} -240 -150 0 0 {name=p2 lab=vcc}
C {iopin.sym} -240 -120 0 0 {name=p3 lab=gnd}
C {sg13g2_pr/diodevdd_2kv.sym} 0 -100 0 0 {name=DP model=diodevdd_2kv spiceprefix=X m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -30 -100 0 0 {name=l2 lab=gnd}
C {sg13g2_pr/diodevss_2kv.sym} 0 0 0 0 {name=DN model=diodevss_2kv spiceprefix=X m=1}
C {lab_pin.sym} -30 0 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=gnd}
N 0 -70 0 -50 {lab=pad}
N 0 -50 0 -30 {lab=pad}
N 0 -50 120 -50 {lab=pad}
C {lab_pin.sym} 60 -50 0 1 {name=l5 lab=pad}
C {capa.sym} 120 -20 0 0 {name=CPAD m=1 value=153f}
C {lab_pin.sym} 120 10 0 0 {name=l6 lab=gnd}
