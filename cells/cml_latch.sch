v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_latch: HBT CML D latch, transparent while ckp > ckn} -400 -560 0 0 0.35 0.35 {}
T {loads: 0.3 V per side at itail
(rppd 270 ohm/sq, 35 ohm um per head)} 240 -450 0 0 0.2 0.2 {}
T {track pair, Nx=1
(fT still rising at 2.5 mA)} -260 -360 0 0 0.2 0.2 {}
T {hold pair} 420 -380 0 0 0.2 0.2 {}
T {clock pair at L2} 140 -210 0 0 0.2 0.2 {}
T {tail: 40 uA/um at L = 0.5 um} 290 -100 0 0 0.2 0.2 {}
T {wire est} 640 -240 0 0 0.2 0.2 {}
T {MOS junction areas from the kit model (pre_layout)} -400 20 0 0 0.2 0.2 {}
C {ipin.sym} -380 -480 0 0 {name=p1 lab=dp}
C {ipin.sym} -380 -450 0 0 {name=p2 lab=dn}
C {ipin.sym} -380 -420 0 0 {name=p3 lab=ckp}
C {ipin.sym} -380 -390 0 0 {name=p4 lab=ckn}
C {opin.sym} -340 -300 0 0 {name=p5 lab=qp}
C {opin.sym} -340 -270 0 0 {name=p6 lab=qn}
C {ipin.sym} -380 -240 0 0 {name=p7 lab=ibias}
C {iopin.sym} -380 -210 0 0 {name=p8 lab=vcc}
C {iopin.sym} -380 -180 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 -440 0 0 {name=RL1 w=2u l=\{(0.3/itail-35)/135*1e-6\} model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -470 0 0 {name=l1 lab=vcc}
C {sg13g2_pr/rppd.sym} 200 -440 0 0 {name=RL2 w=2u l=\{(0.3/itail-35)/135*1e-6\} model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -470 0 0 {name=l2 lab=vcc}
N 0 -410 0 -330 {lab=qn}
N 200 -410 200 -330 {lab=qp}
C {lab_pin.sym} 0 -380 0 0 {name=l3 lab=qn}
C {lab_pin.sym} 200 -380 0 1 {name=l4 lab=qp}
C {sg13g2_pr/npn13G2.sym} -20 -300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -40 -300 0 0 {name=l5 lab=dp}
C {lab_pin.sym} 0 -300 0 1 {name=l6 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 -300 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240 -300 0 1 {name=l7 lab=dn}
C {lab_pin.sym} 200 -300 0 0 {name=l8 lab=gnd}
N 0 -270 0 -240 {lab=et}
N 0 -240 100 -240 {lab=et}
N 100 -240 200 -240 {lab=et}
N 200 -270 200 -240 {lab=et}
N 100 -240 100 -210 {lab=et}
C {lab_pin.sym} 50 -240 0 1 {name=l9 lab=et}
C {sg13g2_pr/npn13G2.sym} 380 -300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 400 -330 0 0 {name=l10 lab=qn}
C {lab_pin.sym} 360 -300 0 0 {name=l11 lab=qp}
C {lab_pin.sym} 400 -300 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 520 -300 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -330 0 1 {name=l13 lab=qp}
C {lab_pin.sym} 540 -300 0 1 {name=l14 lab=qn}
C {lab_pin.sym} 500 -300 0 0 {name=l15 lab=gnd}
N 400 -270 400 -240 {lab=eh}
N 400 -240 400 -210 {lab=eh}
N 400 -240 500 -240 {lab=eh}
N 500 -270 500 -240 {lab=eh}
C {lab_pin.sym} 450 -240 0 1 {name=l16 lab=eh}
C {sg13g2_pr/npn13G2.sym} 80 -180 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 60 -180 0 0 {name=l17 lab=ckp}
C {lab_pin.sym} 100 -180 0 1 {name=l18 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 -180 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 -180 0 1 {name=l19 lab=ckn}
C {lab_pin.sym} 400 -180 0 0 {name=l20 lab=gnd}
N 100 -150 100 -120 {lab=tail}
N 100 -120 250 -120 {lab=tail}
N 250 -120 400 -120 {lab=tail}
N 400 -150 400 -120 {lab=tail}
C {lab_pin.sym} 175 -120 0 1 {name=l21 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -90 0 0 {name=MT l=0.5u w=\{itail/40e-6*1e-6\} ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 210 -90 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 250 -90 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 250 -60 0 0 {name=l24 lab=gnd}
C {capa.sym} 640 -180 0 0 {name=C1 m=1 value=10f}
C {lab_pin.sym} 640 -210 0 0 {name=l25 lab=qp}
C {lab_pin.sym} 640 -150 0 0 {name=l26 lab=gnd}
C {capa.sym} 720 -180 0 0 {name=C2 m=1 value=10f}
C {lab_pin.sym} 720 -210 0 0 {name=l27 lab=qn}
C {lab_pin.sym} 720 -150 0 0 {name=l28 lab=gnd}
C {capa.sym} 800 -180 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 800 -210 0 0 {name=l29 lab=et}
C {lab_pin.sym} 800 -150 0 0 {name=l30 lab=gnd}
C {capa.sym} 880 -180 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 880 -210 0 0 {name=l31 lab=eh}
C {lab_pin.sym} 880 -150 0 0 {name=l32 lab=gnd}
C {capa.sym} 960 -180 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 960 -210 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 960 -150 0 0 {name=l34 lab=gnd}
