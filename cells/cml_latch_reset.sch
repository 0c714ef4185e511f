v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_latch_reset: cml_latch with a reset that forces q low, clock running or not} -400 -560 0 0 0.35 0.35 {}
T {loads: 0.3 V per side at itail
(rppd 270 ohm/sq, 35 ohm um per head)} 240 -450 0 0 0.2 0.2 {}
T {track pair} -200 -360 0 0 0.2 0.2 {}
T {hold pair} 420 -380 0 0 0.2 0.2 {}
T {clock pair at L2} 140 -210 0 0 0.2 0.2 {}
T {tail: 40 uA/um at L = 0.5 um} 290 -100 0 0 0.2 0.2 {}
T {reset: 1.5 itail drawn from qp outweighs
the tail in either pair, so q falls and the
hold pair keeps it there. Q4's base-collector
junction is then 0.75 V forward; its charge
only slows the first edge after release.} 620 -480 0 0 0.2 0.2 {}
T {bleed: holds sr one VBE under rbase,
so MR's drain stays under 1.32 V
with the switch open} 720 -150 0 0 0.2 0.2 {}
T {twin bleed, the same current from qn} 940 -240 0 0 0.2 0.2 {}
T {wire est} 1040 -240 0 0 0.2 0.2 {}
T {MOS junction areas from the kit model (pre_layout)} -400 20 0 0 0.2 0.2 {}
C {ipin.sym} -380 -480 0 0 {name=p1 lab=dp}
C {ipin.sym} -380 -450 0 0 {name=p2 lab=dn}
C {ipin.sym} -380 -420 0 0 {name=p3 lab=ckp}
C {ipin.sym} -380 -390 0 0 {name=p4 lab=ckn}
C {opin.sym} -340 -300 0 0 {name=p5 lab=qp}
C {opin.sym} -340 -270 0 0 {name=p6 lab=qn}
C {ipin.sym} -380 -240 0 0 {name=p7 lab=reset}
C {ipin.sym} -380 -210 0 0 {name=p8 lab=rbase}
C {ipin.sym} -380 -180 0 0 {name=p9 lab=ibias}
C {iopin.sym} -380 -150 0 0 {name=p10 lab=vcc}
C {iopin.sym} -380 -120 0 0 {name=p11 lab=gnd}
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
C {sg13g2_pr/npn13G2.sym} 660 -300 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 -330 0 0 {name=l35 lab=qp}
C {lab_pin.sym} 640 -300 0 0 {name=l36 lab=rbase}
C {lab_pin.sym} 680 -300 0 1 {name=l37 lab=gnd}
N 680 -270 680 -260 {lab=sr}
N 680 -260 680 -250 {lab=sr}
N 680 -260 800 -260 {lab=sr}
N 800 -260 800 -250 {lab=sr}
C {lab_pin.sym} 740 -260 0 1 {name=l38 lab=sr}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -220 0 0 {name=MR l=0.5u w=\{1.5*itail/40e-6*1e-6\} ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -220 0 0 {name=l39 lab=ibias}
C {lab_pin.sym} 680 -220 0 1 {name=l40 lab=gnd}
N 680 -190 680 -170 {lab=ir}
C {lab_pin.sym} 680 -180 0 1 {name=l41 lab=ir}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -140 0 0 {name=MS l=0.13u w=\{itail*6e-3\} ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -140 0 0 {name=l42 lab=reset}
C {lab_pin.sym} 680 -140 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 680 -110 0 0 {name=l44 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -220 0 0 {name=MB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -220 0 0 {name=l45 lab=ibias}
C {lab_pin.sym} 800 -220 0 1 {name=l46 lab=gnd}
C {lab_pin.sym} 800 -190 0 0 {name=l47 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 -300 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -330 0 0 {name=l48 lab=qn}
C {lab_pin.sym} 880 -300 0 0 {name=l49 lab=rbase}
C {lab_pin.sym} 920 -300 0 1 {name=l50 lab=gnd}
N 920 -270 920 -250 {lab=st}
C {lab_pin.sym} 920 -260 0 1 {name=l51 lab=st}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -220 0 0 {name=MBT l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -220 0 0 {name=l52 lab=ibias}
C {lab_pin.sym} 920 -220 0 1 {name=l53 lab=gnd}
C {lab_pin.sym} 920 -190 0 0 {name=l54 lab=gnd}
C {capa.sym} 1040 -180 0 0 {name=C1 m=1 value=10f}
C {lab_pin.sym} 1040 -210 0 0 {name=l25 lab=qp}
C {lab_pin.sym} 1040 -150 0 0 {name=l26 lab=gnd}
C {capa.sym} 1120 -180 0 0 {name=C2 m=1 value=10f}
C {lab_pin.sym} 1120 -210 0 0 {name=l27 lab=qn}
C {lab_pin.sym} 1120 -150 0 0 {name=l28 lab=gnd}
C {capa.sym} 1200 -180 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 1200 -210 0 0 {name=l29 lab=et}
C {lab_pin.sym} 1200 -150 0 0 {name=l30 lab=gnd}
C {capa.sym} 1280 -180 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 1280 -210 0 0 {name=l31 lab=eh}
C {lab_pin.sym} 1280 -150 0 0 {name=l32 lab=gnd}
C {capa.sym} 1360 -180 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1360 -210 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 1360 -150 0 0 {name=l34 lab=gnd}
C {capa.sym} 1440 -180 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 1440 -210 0 0 {name=l55 lab=sr}
C {lab_pin.sym} 1440 -150 0 0 {name=l56 lab=gnd}
