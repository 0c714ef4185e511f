v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summer_gate: code bit to tail gate
gon = vbn when b = 1, goff = vbn when b = 0, else ground} -520 -300 0 0 0.35 0.35 {}
T {pass pmos bulk on ibias: an nmos pass alone barely
conducts vbn at slow-process cold, and DAC gate
leakage then pulls the gates mV low} -20 -220 0 0 0.2 0.2 {}
T {bit inverter} -360 -170 0 0 0.2 0.2 {}
T {gon pass and pulldown} -20 100 0 0 0.2 0.2 {}
T {goff pass and pulldown} 380 100 0 0 0.2 0.2 {}
T {MOS junction areas from the kit model (pre_layout)} -520 180 0 0 0.2 0.2 {}
C {ipin.sym} -520 -200 0 0 {name=p1 lab=b}
C {opin.sym} -480 -170 0 0 {name=p2 lab=gon}
C {opin.sym} -480 -140 0 0 {name=p3 lab=goff}
C {ipin.sym} -520 -110 0 0 {name=p4 lab=ibias}
C {iopin.sym} -520 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -520 -50 0 0 {name=p6 lab=gnd}
N -340 -100 -340 0 {lab=b}
N -300 -70 -300 -30 {lab=bb}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -100 0 0 {name=Mip l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -300 -100 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 0 0 0 {name=Min l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 0 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} -300 30 0 0 {name=l4 lab=gnd}
C {lab_pin.sym} -340 -50 0 0 {name=l5 lab=b}
C {lab_pin.sym} -300 -50 0 1 {name=l6 lab=bb}
N 20 -70 20 -10 {lab=gon}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Mpa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} -20 -100 0 0 {name=l8 lab=b}
C {lab_pin.sym} 20 -100 0 1 {name=l9 lab=gnd}
C {lab_pin.sym} 20 -40 0 1 {name=l10 lab=gon}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -100 0 0 {name=Mpb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -130 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 140 -100 0 0 {name=l12 lab=bb}
C {lab_pin.sym} 180 -100 0 1 {name=l13 lab=ibias}
C {lab_pin.sym} 180 -70 0 1 {name=l14 lab=gon}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=Mpd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l15 lab=bb}
C {lab_pin.sym} 20 20 0 1 {name=l16 lab=gnd}
C {lab_pin.sym} 20 50 0 0 {name=l17 lab=gnd}
N 420 -70 420 -10 {lab=goff}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=Mqa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 380 -100 0 0 {name=l19 lab=bb}
C {lab_pin.sym} 420 -100 0 1 {name=l20 lab=gnd}
C {lab_pin.sym} 420 -40 0 1 {name=l21 lab=goff}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -100 0 0 {name=Mqb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -130 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 540 -100 0 0 {name=l23 lab=b}
C {lab_pin.sym} 580 -100 0 1 {name=l24 lab=ibias}
C {lab_pin.sym} 580 -70 0 1 {name=l25 lab=goff}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=Mqd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 20 0 0 {name=l26 lab=b}
C {lab_pin.sym} 420 20 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 420 50 0 0 {name=l28 lab=gnd}
