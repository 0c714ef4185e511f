v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {term_cal_shift: gate level of one replica switch} -300 -340 0 0 0.3 0.3 {}
T {The replica's switch sources sit on vcc, not on vtt, so its gates swing
from vcc down to low (4/25 vcc) instead of ground. Each switch then sees
the same gate-source voltage as the termination's, whose sources sit
on vtt = 5/6 vcc.} -300 -300 0 0 0.2 0.2 {}
T {the termination's level shifter,
fed the inverted code} 160 -220 0 0 0.2 0.2 {}
T {inverter from vcc to low} 560 -220 0 0 0.2 0.2 {}
C {ipin.sym} -280 -160 0 0 {name=p1 lab=code}
C {opin.sym} -240 -130 0 0 {name=p2 lab=gate}
C {iopin.sym} -280 -100 0 0 {name=p3 lab=low}
C {iopin.sym} -280 -70 0 0 {name=p4 lab=vcc}
C {iopin.sym} -280 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -280 -10 0 0 {name=p6 lab=gnd}
N 20 -110 20 -50 {lab=codeb}
N -20 -140 -20 -20 {lab=code}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -140 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=codeb}
C {lab_pin.sym} -20 -20 0 0 {name=l4 lab=code}
C {lab_pin.sym} 20 -20 0 1 {name=l5 lab=gnd}
C {lab_pin.sym} 20 10 0 1 {name=l6 lab=gnd}
N 220 -110 220 -50 {lab=other}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -140 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l7 lab=vcc}
C {lab_pin.sym} 180 -140 0 0 {name=l8 lab=high}
C {lab_pin.sym} 220 -140 0 1 {name=l9 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -20 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -50 0 1 {name=l10 lab=other}
C {lab_pin.sym} 180 -20 0 0 {name=l11 lab=codeb}
C {lab_pin.sym} 220 -20 0 1 {name=l12 lab=gnd}
C {lab_pin.sym} 220 10 0 1 {name=l13 lab=gnd}
N 420 -110 420 -50 {lab=high}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -140 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l14 lab=vcc}
C {lab_pin.sym} 380 -140 0 0 {name=l15 lab=other}
C {lab_pin.sym} 420 -140 0 1 {name=l16 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -20 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -50 0 1 {name=l17 lab=high}
C {lab_pin.sym} 380 -20 0 0 {name=l18 lab=code}
C {lab_pin.sym} 420 -20 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 420 10 0 1 {name=l20 lab=gnd}
N 620 -110 620 -50 {lab=gate}
N 580 -140 580 -20 {lab=other}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -140 0 0 {name=MP l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l21 lab=vcc}
C {lab_pin.sym} 620 -140 0 1 {name=l22 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -20 0 0 {name=MN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -50 0 1 {name=l23 lab=gate}
C {lab_pin.sym} 580 -20 0 0 {name=l24 lab=other}
C {lab_pin.sym} 620 -20 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} 620 10 0 1 {name=l26 lab=low}
