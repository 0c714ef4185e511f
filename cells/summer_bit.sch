v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summer_bit: one DAC bit; its units go to the tap's sum (b = 1)
or to the balanced pair} -520 -300 0 0 0.35 0.35 {}
T {both switches cascodes at the same current density:
a unit's drain stays put when its bit changes,
and the load current with it} 220 -160 0 0 0.2 0.2 {}
T {unit 6.4 uA, 1 mV on the load;
L = 2u for matching and output resistance} 140 10 0 0 0.2 0.2 {}
T {bit inverter} -360 -170 0 0 0.2 0.2 {}
T {MOS junction areas from the kit model (pre_layout)} -520 120 0 0 0.2 0.2 {}
C {ipin.sym} -520 -220 0 0 {name=p1 lab=b}
C {iopin.sym} -520 -190 0 0 {name=p2 lab=sum}
C {iopin.sym} -520 -160 0 0 {name=p3 lab=ec}
C {ipin.sym} -520 -130 0 0 {name=p4 lab=ibias}
C {iopin.sym} -520 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -520 -70 0 0 {name=p6 lab=gnd}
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
N 20 -70 20 -50 {lab=d}
N 20 -50 100 -50 {lab=d}
N 100 -50 180 -50 {lab=d}
N 180 -50 180 -70 {lab=d}
N 100 -50 100 -30 {lab=d}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Mon l=0.13u w=0.3u ng=1 m=\{units\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l7 lab=sum}
C {lab_pin.sym} -20 -100 0 0 {name=l8 lab=b}
C {lab_pin.sym} 20 -100 0 1 {name=l9 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -100 0 0 {name=Moff l=0.13u w=0.3u ng=1 m=\{units\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -130 0 0 {name=l10 lab=ec}
C {lab_pin.sym} 140 -100 0 0 {name=l11 lab=bb}
C {lab_pin.sym} 180 -100 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 0 0 0 {name=Md l=2u w=0.508u ng=1 m=\{units\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 0 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 100 0 0 1 {name=l14 lab=gnd}
C {lab_pin.sym} 100 30 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 100 -40 0 1 {name=l16 lab=d}
