v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {emfol: emitter-follower pair, L1 in, L2 out} -260 -340 0 0 0.35 0.35 {}
T {Nx=1 at 0.5 mA} 0 -250 0 0 0.2 0.2 {}
T {drop 0.72 V: hot at the high supply
the output reaches 1.9 V; the sink
keeps 60 mV above its knee at cold,
low supply} 0 -160 0 0 0.2 0.2 {}
T {sinks: 40 uA/um at L = 0.5 um} 0 -60 0 0 0.2 0.2 {}
T {wire est} 260 -160 0 0 0.2 0.2 {}
T {MOS junction areas from the kit model (pre_layout)} -260 40 0 0 0.2 0.2 {}
C {ipin.sym} -240 -260 0 0 {name=p1 lab=inp}
C {ipin.sym} -240 -230 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -200 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -170 0 0 {name=p4 lab=outn}
C {ipin.sym} -240 -140 0 0 {name=p5 lab=ibias}
C {iopin.sym} -240 -110 0 0 {name=p6 lab=vcc}
C {iopin.sym} -240 -80 0 0 {name=p7 lab=gnd}
N -80 -190 -80 -160 {lab=outp}
N -80 -100 -80 -70 {lab=sp}
N 120 -190 120 -160 {lab=outn}
N 120 -100 120 -70 {lab=sn}
C {sg13g2_pr/npn13G2.sym} -100 -220 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 -250 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -120 -220 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -80 -220 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} -80 -175 0 1 {name=l4 lab=outp}
C {sg13g2_pr/npn13G2.sym} 100 -220 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -250 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 80 -220 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 120 -220 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 120 -175 0 1 {name=l8 lab=outn}
C {sg13g2_pr/rppd.sym} -80 -130 0 0 {name=R1 w=1u l=\{(0.72/ief-70)/270*1e-6\} model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 120 -130 0 0 {name=R2 w=1u l=\{(0.72/ief-70)/270*1e-6\} model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -40 0 0 {name=M1 l=0.5u w=\{ief/40e-6*1e-6\} ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -40 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} -80 -40 0 1 {name=l10 lab=gnd}
C {lab_pin.sym} -80 -10 0 0 {name=l11 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -40 0 0 {name=M2 l=0.5u w=\{ief/40e-6*1e-6\} ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -40 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} 120 -40 0 1 {name=l13 lab=gnd}
C {lab_pin.sym} 120 -10 0 0 {name=l14 lab=gnd}
C {capa.sym} 260 -130 0 0 {name=C1 m=1 value=10f}
C {lab_pin.sym} 260 -160 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 260 -100 0 0 {name=l16 lab=gnd}
C {capa.sym} 340 -130 0 0 {name=C2 m=1 value=10f}
C {lab_pin.sym} 340 -160 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 340 -100 0 0 {name=l18 lab=gnd}
C {lab_pin.sym} -80 -85 0 1 {name=l19 lab=sp}
C {lab_pin.sym} 120 -85 0 1 {name=l20 lab=sn}
