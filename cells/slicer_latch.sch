v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slicer_latch: a cml_latch at half its swing, transparent while ckp > ckn} -300 -620 0 0 0.35 0.35 {}
T {The front's gain is 0.33, so whatever the latch keeps of its last decision shows three
times larger at the slicer input. At 0.3 V per side its outputs did not settle within
the track phase and the error slicer's trip followed its last decision by 17 mV; half
the load resistance halves that time constant, and 0.15 V per side still switches a
mux input pair fully.} -300 -580 0 0 0.2 0.2 {}
T {loads: 0.15 V per side at 1.2 mA} 40 -450 0 0 0.2 0.2 {}
T {track pair, Nx=1 for the
least load on the front} 340 -330 0 0 0.2 0.2 {}
T {hold pair, Nx=2: the side that holds the usual decision runs
warmer, and at Nx=1 its self-heating moved the error slicer's
trip 12 mV further up when it decided zeros nine times in ten} 60 -270 0 0 0.2 0.2 {}
T {clock pair at L2} 260 -210 0 0 0.2 0.2 {}
T {tail 1.2 mA: 40 uA/um
at L = 0.5 um from vbn} 180 -110 0 0 0.2 0.2 {}
T {wire est} 440 -480 0 0 0.2 0.2 {}
T {MOS junction areas from the kit model (pre_layout)} -300 0 0 0 0.2 0.2 {}
C {ipin.sym} -280 -440 0 0 {name=p1 lab=dp}
C {ipin.sym} -280 -410 0 0 {name=p2 lab=dn}
C {ipin.sym} -280 -380 0 0 {name=p3 lab=ckp}
C {ipin.sym} -280 -350 0 0 {name=p4 lab=ckn}
C {opin.sym} -240 -320 0 0 {name=p5 lab=qp}
C {opin.sym} -240 -290 0 0 {name=p6 lab=qn}
C {ipin.sym} -280 -260 0 0 {name=p7 lab=ibias}
C {iopin.sym} -280 -230 0 0 {name=p8 lab=vcc}
C {iopin.sym} -280 -200 0 0 {name=p9 lab=gnd}
N 20 -370 20 -340 {lab=qn}
C {sg13g2_pr/rppd.sym} 20 -400 0 0 {name=RL1 w=2u l=0.667u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 20 -355 0 0 {name=l2 lab=qn}
C {sg13g2_pr/npn13G2.sym} 0 -310 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -20 -310 0 0 {name=l3 lab=dp}
C {lab_pin.sym} 20 -310 0 1 {name=l4 lab=gnd}
C {lab_pin.sym} 20 -280 0 0 {name=l5 lab=et}
N 300 -370 300 -340 {lab=qp}
C {sg13g2_pr/rppd.sym} 300 -400 0 0 {name=RL2 w=2u l=0.667u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -430 0 0 {name=l6 lab=vcc}
C {lab_pin.sym} 300 -355 0 1 {name=l7 lab=qp}
C {sg13g2_pr/npn13G2.sym} 280 -310 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 -310 0 0 {name=l8 lab=dn}
C {lab_pin.sym} 300 -310 0 1 {name=l9 lab=gnd}
C {lab_pin.sym} 300 -280 0 1 {name=l10 lab=et}
C {sg13g2_pr/npn13G2.sym} 100 -370 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 120 -400 0 0 {name=l11 lab=qn}
C {lab_pin.sym} 80 -370 0 0 {name=l12 lab=qp}
C {lab_pin.sym} 120 -370 0 1 {name=l13 lab=gnd}
C {lab_pin.sym} 120 -340 0 0 {name=l14 lab=eh}
C {sg13g2_pr/npn13G2.sym} 200 -370 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 -400 0 1 {name=l15 lab=qp}
C {lab_pin.sym} 180 -370 0 0 {name=l16 lab=qn}
C {lab_pin.sym} 220 -370 0 1 {name=l17 lab=gnd}
C {lab_pin.sym} 220 -340 0 1 {name=l18 lab=eh}
C {sg13g2_pr/npn13G2.sym} 60 -180 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 -210 0 0 {name=l19 lab=et}
C {lab_pin.sym} 40 -180 0 0 {name=l20 lab=ckp}
C {lab_pin.sym} 80 -180 0 1 {name=l21 lab=gnd}
C {lab_pin.sym} 80 -150 0 0 {name=l22 lab=tail}
C {sg13g2_pr/npn13G2.sym} 200 -180 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -210 0 1 {name=l23 lab=eh}
C {lab_pin.sym} 180 -180 0 0 {name=l24 lab=ckn}
C {lab_pin.sym} 220 -180 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} 220 -150 0 1 {name=l26 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -70 0 0 {name=MT l=0.5u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -100 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 100 -70 0 0 {name=l28 lab=ibias}
C {lab_pin.sym} 140 -70 0 1 {name=l29 lab=gnd}
C {lab_pin.sym} 140 -40 0 1 {name=l30 lab=gnd}
C {capa.sym} 460 -400 0 0 {name=C1 m=1 value=10f}
C {lab_pin.sym} 460 -430 0 0 {name=l31 lab=qp}
C {lab_pin.sym} 460 -370 0 0 {name=l32 lab=gnd}
C {capa.sym} 540 -400 0 0 {name=C2 m=1 value=10f}
C {lab_pin.sym} 540 -430 0 0 {name=l33 lab=qn}
C {lab_pin.sym} 540 -370 0 0 {name=l34 lab=gnd}
C {capa.sym} 620 -400 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 620 -430 0 0 {name=l35 lab=et}
C {lab_pin.sym} 620 -370 0 0 {name=l36 lab=gnd}
C {capa.sym} 700 -400 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 700 -430 0 0 {name=l37 lab=eh}
C {lab_pin.sym} 700 -370 0 0 {name=l38 lab=gnd}
C {capa.sym} 780 -400 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 780 -430 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 780 -370 0 0 {name=l40 lab=gnd}
