v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {term_shift: vdd code bit to an active-low vcc gate level for the hv pmos legs} -340 -260 0 0 0.35 0.35 {}
T {code inverter} -360 -170 0 0 0.2 0.2 {}
T {pulldowns overpower the cross pair
at vdd = 1.14 V} 40 110 0 0 0.2 0.2 {}
T {MOS junction areas from the kit model (pre_layout)} -340 200 0 0 0.2 0.2 {}
C {ipin.sym} -520 -180 0 0 {name=p1 lab=code}
C {opin.sym} -480 -150 0 0 {name=p2 lab=gate}
C {iopin.sym} -520 -120 0 0 {name=p3 lab=vcc}
C {iopin.sym} -520 -90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -520 -60 0 0 {name=p5 lab=gnd}
N -340 -100 -340 0 {lab=code}
N -300 -70 -300 -30 {lab=codeb}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -100 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -300 -100 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 0 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 0 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} -300 30 0 0 {name=l4 lab=gnd}
C {lab_pin.sym} -340 -50 0 0 {name=l5 lab=code}
C {lab_pin.sym} -300 -50 0 1 {name=l6 lab=codeb}
N 20 -10 20 30 {lab=gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -40 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=vcc}
C {lab_pin.sym} -20 -40 0 0 {name=l8 lab=other}
C {lab_pin.sym} 20 -40 0 1 {name=l9 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=code}
C {lab_pin.sym} 20 60 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 20 90 0 0 {name=l12 lab=gnd}
C {lab_pin.sym} 20 10 0 1 {name=l13 lab=gate}
N 220 -10 220 30 {lab=other}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -40 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l14 lab=vcc}
C {lab_pin.sym} 180 -40 0 0 {name=l15 lab=gate}
C {lab_pin.sym} 220 -40 0 1 {name=l16 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l17 lab=codeb}
C {lab_pin.sym} 220 60 0 1 {name=l18 lab=gnd}
C {lab_pin.sym} 220 90 0 0 {name=l19 lab=gnd}
C {lab_pin.sym} 220 10 0 1 {name=l20 lab=other}
