v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf: CK8 input termination, CML amplifier and emitter followers to L2} -520 -640 0 0 0.35 0.35 {}
T {MOS junction areas from the kit model (pre_layout)} -520 -40 0 0 0.2 0.2 {}
T {termination: 50 ohm per side
to the held common mode (l = 0.5 um)} -360 -570 0 0 0.2 0.2 {}
T {a second instance on the same CK8
pins takes rterm=5k: only its bias path} -360 -390 0 0 0.2 0.2 {}
T {cm at 0.8 vcc: 5 k and 20 k
(100 uA), 0.9 pF to ground
input 0.5 V below vcc: the off input
device stays under 1.5 V VCE at fast} -360 -130 0 0 0.2 0.2 {}
T {input pair, Nx=1
near peak fT at 0.9 mA} -20 -620 0 0 0.2 0.2 {}
T {loads: 0.3 V per side at iamp, L1} -20 -560 0 0 0.2 0.2 {}
T {tail drops 0.45 V in rppd:
drain under 1.32 V} 120 -270 0 0 0.2 0.2 {}
T {followers to L2, Nx=2
for the 8-load edge current} 300 -480 0 0 0.2 0.2 {}
T {sinks 0.68 V below the outputs,
which reach 1.87 V hot at the high supply} 300 -120 0 0 0.2 0.2 {}
T {wire est} 640 -380 0 0 0.2 0.2 {}
C {ipin.sym} -520 -560 0 0 {name=p1 lab=ckinp}
C {ipin.sym} -520 -530 0 0 {name=p2 lab=ckinn}
C {opin.sym} -480 -500 0 0 {name=p3 lab=ckp}
C {opin.sym} -480 -470 0 0 {name=p4 lab=ckn}
C {ipin.sym} -520 -440 0 0 {name=p5 lab=ibias}
C {iopin.sym} -520 -410 0 0 {name=p6 lab=vcc}
C {iopin.sym} -520 -380 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/rppd.sym} -320 -440 0 0 {name=RT1 w=4u l=\{(rterm-16.3)/67.4*1e-6\} model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -320 -470 0 0 {name=l1 lab=ckinp}
C {lab_pin.sym} -320 -410 0 0 {name=l2 lab=cm}
C {sg13g2_pr/rppd.sym} -220 -440 0 0 {name=RT2 w=4u l=\{(rterm-16.3)/67.4*1e-6\} model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 -470 0 1 {name=l3 lab=ckinn}
C {lab_pin.sym} -220 -410 0 1 {name=l4 lab=cm}
N -320 -270 -320 -210 {lab=cm}
C {sg13g2_pr/rppd.sym} -320 -300 0 0 {name=RC1 w=1u l=18.3u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -320 -330 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} -320 -240 0 0 {name=l6 lab=cm}
C {sg13g2_pr/rppd.sym} -320 -180 0 0 {name=RC2 w=1u l=73.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -320 -150 0 0 {name=l7 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -220 -240 0 0 {name=CC model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} -220 -270 0 1 {name=l8 lab=cm}
C {lab_pin.sym} -220 -210 0 1 {name=l9 lab=gnd}
N 20 -430 20 -400 {lab=on}
C {sg13g2_pr/rppd.sym} 20 -460 0 0 {name=RL1 w=2u l=\{(0.3/iamp-35)/135*1e-6\} model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -490 0 0 {name=l10 lab=vcc}
C {lab_pin.sym} 20 -415 0 0 {name=l11 lab=on}
C {sg13g2_pr/npn13G2.sym} 0 -370 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -20 -370 0 0 {name=l12 lab=ckinp}
C {lab_pin.sym} 20 -370 0 1 {name=l13 lab=gnd}
C {lab_pin.sym} 20 -340 0 0 {name=l14 lab=et}
N 160 -430 160 -400 {lab=op}
C {sg13g2_pr/rppd.sym} 160 -460 0 0 {name=RL2 w=2u l=\{(0.3/iamp-35)/135*1e-6\} model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -490 0 0 {name=l15 lab=vcc}
C {lab_pin.sym} 160 -415 0 1 {name=l16 lab=op}
C {sg13g2_pr/npn13G2.sym} 140 -370 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -370 0 0 {name=l17 lab=ckinn}
C {lab_pin.sym} 160 -370 0 1 {name=l18 lab=gnd}
C {lab_pin.sym} 160 -340 0 1 {name=l19 lab=et}
N 90 -250 90 -220 {lab=tail}
C {sg13g2_pr/rppd.sym} 90 -280 0 0 {name=RS w=2u l=\{(0.45/iamp-35)/135*1e-6\} model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 90 -310 0 0 {name=l20 lab=et}
C {lab_pin.sym} 90 -235 0 1 {name=l21 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 70 -190 0 0 {name=MT l=0.5u w=\{iamp/40e-6*1e-6\} ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 50 -190 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 90 -190 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 90 -160 0 0 {name=l24 lab=gnd}
N 340 -340 340 -310 {lab=ckn}
N 340 -250 340 -220 {lab=sn}
C {sg13g2_pr/npn13G2.sym} 320 -370 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 340 -400 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 300 -370 0 0 {name=l26 lab=on}
C {lab_pin.sym} 340 -370 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 340 -325 0 1 {name=l28 lab=ckn}
C {sg13g2_pr/rppd.sym} 340 -280 0 0 {name=R3 w=2u l=\{(0.68/ief-35)/135*1e-6\} model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -235 0 1 {name=l29 lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -190 0 0 {name=M3 l=0.5u w=\{ief/40e-6*1e-6\} ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -190 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 340 -190 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 340 -160 0 0 {name=l32 lab=gnd}
N 500 -340 500 -310 {lab=ckp}
N 500 -250 500 -220 {lab=sp}
C {sg13g2_pr/npn13G2.sym} 480 -370 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 500 -400 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 460 -370 0 0 {name=l34 lab=op}
C {lab_pin.sym} 500 -370 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 500 -325 0 1 {name=l36 lab=ckp}
C {sg13g2_pr/rppd.sym} 500 -280 0 0 {name=R4 w=2u l=\{(0.68/ief-35)/135*1e-6\} model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -235 0 1 {name=l37 lab=sp}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -190 0 0 {name=M4 l=0.5u w=\{ief/40e-6*1e-6\} ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -190 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 500 -190 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 500 -160 0 0 {name=l40 lab=gnd}
C {capa.sym} 640 -300 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 640 -330 0 0 {name=l41 lab=on}
C {lab_pin.sym} 640 -270 0 0 {name=l42 lab=gnd}
C {capa.sym} 720 -300 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 720 -330 0 0 {name=l43 lab=op}
C {lab_pin.sym} 720 -270 0 0 {name=l44 lab=gnd}
C {capa.sym} 800 -300 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 800 -330 0 0 {name=l45 lab=et}
C {lab_pin.sym} 800 -270 0 0 {name=l46 lab=gnd}
C {capa.sym} 880 -300 0 0 {name=C4 m=1 value=30f}
C {lab_pin.sym} 880 -330 0 0 {name=l47 lab=ckp}
C {lab_pin.sym} 880 -270 0 0 {name=l48 lab=gnd}
C {capa.sym} 960 -300 0 0 {name=C5 m=1 value=30f}
C {lab_pin.sym} 960 -330 0 0 {name=l49 lab=ckn}
C {lab_pin.sym} 960 -270 0 0 {name=l50 lab=gnd}
