v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slicer_front: degenerated preamp and signed threshold DAC} -300 -960 0 0 0.35 0.35 {}
T {MOS junction areas from the kit model (pre_layout)} -300 360 0 0 0.2 0.2 {}
T {preamp loads: 0.16 V drop at 0.45 mA} -40 -880 0 0 0.2 0.2 {}
T {preamp pair} 220 -710 0 0 0.2 0.2 {}
T {degeneration 2078 ohm: trip point linear
to +-400 mV at -40 C, 2 mV per code} 120 -660 0 0 0.2 0.2 {}
T {0.42 V drop keeps the tail
drains under 1.32 V at fast} 220 -620 0 0 0.2 0.2 {}
T {split tails, 0.45 mA each} 220 -530 0 0 0.2 0.2 {}
T {sign pair: the DAC sum leaves
outp (positive threshold) or outn} 320 -880 0 0 0.2 0.2 {}
T {The bleed holds s one VBE under the selected base at code 0.
It follows the sign, so a second bleed behind a crossed pair
loads the other output by the same current and code 0 stays at zero.} 600 -880 0 0 0.2 0.2 {}
T {sign bases: a diode under each divider
The selected base sits a VBE plus 0.63 of (vcc - VBE) high, so s, a VBE under it,
loses only 0.63 of the fall of VBE when hot: 1.29 V at most, hot at the high supply,
for the bit switches' 1.32 V; cold at the high supply it sits at 1.17 V, which holds
the sign pair's VCE under 1.5 V. The switch shorts RC and the diode: the deselected
base at 0.60 vcc stays 0.29 V under the selected one, hot at the low supply.} -300 -470 0 0 0.2 0.2 {}
T {11 k sources: a new sign settles within 0.7 ns
38 uA selected, 59 uA deselected} 240 -380 0 0 0.2 0.2 {}
T {sign inverter} 600 -360 0 0 0.2 0.2 {}
T {bit switches, gate at vdd or ground
each holds its own units' drain still} -40 60 0 0 0.2 0.2 {}
T {DAC units: one device per bit, at L = 2 um or longer, since units
at L = 0.5 um moved 5 to 9 % against the long ones over the corners} -40 290 0 0 0.2 0.2 {}
T {wire est} 940 -780 0 0 0.2 0.2 {}
C {ipin.sym} -280 -880 0 0 {name=p1 lab=inp}
C {ipin.sym} -280 -850 0 0 {name=p2 lab=inn}
C {opin.sym} -240 -820 0 0 {name=p3 lab=outp}
C {opin.sym} -240 -790 0 0 {name=p4 lab=outn}
C {ipin.sym} -280 -760 0 0 {name=p5 lab=thr0}
C {ipin.sym} -280 -740 0 0 {name=p6 lab=thr1}
C {ipin.sym} -280 -720 0 0 {name=p7 lab=thr2}
C {ipin.sym} -280 -700 0 0 {name=p8 lab=thr3}
C {ipin.sym} -280 -680 0 0 {name=p9 lab=thr4}
C {ipin.sym} -280 -660 0 0 {name=p10 lab=thr5}
C {ipin.sym} -280 -640 0 0 {name=p11 lab=thr6}
C {ipin.sym} -280 -620 0 0 {name=p12 lab=thr7}
C {ipin.sym} -280 -600 0 0 {name=p13 lab=thr8}
C {ipin.sym} -280 -570 0 0 {name=p14 lab=ibias}
C {iopin.sym} -280 -540 0 0 {name=p15 lab=vcc}
C {iopin.sym} -280 -520 0 0 {name=p16 lab=vdd}
C {iopin.sym} -280 -500 0 0 {name=p17 lab=gnd}
N 20 -760 20 -730 {lab=outn}
N 20 -670 20 -640 {lab=e1}
N 20 -580 20 -550 {lab=t1}
C {sg13g2_pr/rppd.sym} 20 -790 0 0 {name=RL1 w=2u l=2.333u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -820 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 20 -745 0 0 {name=l2 lab=outn}
C {sg13g2_pr/npn13G2.sym} 0 -700 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -20 -700 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=gnd}
C {lab_pin.sym} 20 -655 0 0 {name=l5 lab=e1}
C {sg13g2_pr/rppd.sym} 20 -610 0 0 {name=RS1 w=1u l=3.185u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -565 0 0 {name=l6 lab=t1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -520 0 0 {name=MT1 l=0.5u w=11.25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -520 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 20 -520 0 1 {name=l8 lab=gnd}
C {lab_pin.sym} 20 -490 0 0 {name=l9 lab=gnd}
N 200 -760 200 -730 {lab=outp}
N 200 -670 200 -640 {lab=e2}
N 200 -580 200 -550 {lab=t2}
C {sg13g2_pr/rppd.sym} 200 -790 0 0 {name=RL2 w=2u l=2.333u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -820 0 0 {name=l10 lab=vcc}
C {lab_pin.sym} 200 -745 0 1 {name=l11 lab=outp}
C {sg13g2_pr/npn13G2.sym} 180 -700 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 -700 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 200 -700 0 1 {name=l13 lab=gnd}
C {lab_pin.sym} 200 -655 0 1 {name=l14 lab=e2}
C {sg13g2_pr/rppd.sym} 200 -610 0 0 {name=RS2 w=1u l=3.185u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -565 0 1 {name=l15 lab=t2}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -520 0 0 {name=MT2 l=0.5u w=11.25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -520 0 0 {name=l16 lab=ibias}
C {lab_pin.sym} 200 -520 0 1 {name=l17 lab=gnd}
C {lab_pin.sym} 200 -490 0 0 {name=l18 lab=gnd}
C {sg13g2_pr/rppd.sym} 110 -610 0 0 {name=RE w=1u l=7.437u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 110 -640 0 0 {name=l19 lab=e1}
C {lab_pin.sym} 110 -580 0 0 {name=l20 lab=e2}
C {sg13g2_pr/npn13G2.sym} 340 -700 0 0 {name=QSP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 360 -730 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 320 -700 0 0 {name=l22 lab=vsp}
C {lab_pin.sym} 360 -700 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 360 -670 0 1 {name=l24 lab=s}
C {sg13g2_pr/npn13G2.sym} 480 -700 0 0 {name=QSN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -730 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 460 -700 0 0 {name=l26 lab=vsn}
C {lab_pin.sym} 500 -700 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 500 -670 0 1 {name=l28 lab=s}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -560 0 0 {name=MB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -590 0 1 {name=l29 lab=s}
C {lab_pin.sym} 320 -560 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 360 -560 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 360 -530 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 640 -700 0 0 {name=QBP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -730 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 620 -700 0 0 {name=l34 lab=vsp}
C {lab_pin.sym} 660 -700 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 660 -670 0 1 {name=l36 lab=sb}
C {sg13g2_pr/npn13G2.sym} 780 -700 0 0 {name=QBN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -730 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 760 -700 0 0 {name=l38 lab=vsn}
C {lab_pin.sym} 800 -700 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 800 -670 0 1 {name=l40 lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -560 0 0 {name=MBB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -590 0 1 {name=l41 lab=sb}
C {lab_pin.sym} 620 -560 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 660 -560 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 660 -530 0 1 {name=l44 lab=gnd}
N 20 -300 20 -270 {lab=vsp}
N 20 -210 20 -180 {lab=xp}
N 20 -120 20 -90 {lab=zp}
C {sg13g2_pr/rppd.sym} 20 -330 0 0 {name=RAP w=0.5u l=32.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -360 0 0 {name=l45 lab=vcc}
C {lab_pin.sym} 20 -285 0 0 {name=l46 lab=vsp}
C {sg13g2_pr/rppd.sym} 20 -240 0 0 {name=RBP w=0.5u l=49.52u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -195 0 0 {name=l47 lab=xp}
C {sg13g2_pr/rppd.sym} 20 -150 0 0 {name=RCP w=0.5u l=5.58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -105 0 1 {name=l48 lab=zp}
C {sg13g2_pr/npn13G2.sym} 0 -60 0 0 {name=QDP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -20 -60 0 0 {name=l49 lab=zp}
C {lab_pin.sym} 20 -60 0 1 {name=l50 lab=gnd}
C {lab_pin.sym} 20 -30 0 0 {name=l51 lab=gnd}
T {sign switch, below 1 V off} 80 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -210 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -240 0 1 {name=l52 lab=xp}
C {lab_pin.sym} 100 -210 0 0 {name=l53 lab=thr8}
C {lab_pin.sym} 140 -210 0 1 {name=l54 lab=gnd}
C {lab_pin.sym} 140 -180 0 1 {name=l55 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 200 -90 0 0 {name=CSP model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -120 0 1 {name=l56 lab=vsp}
C {lab_pin.sym} 200 -60 0 1 {name=l57 lab=gnd}
N 340 -300 340 -270 {lab=vsn}
N 340 -210 340 -180 {lab=xn}
N 340 -120 340 -90 {lab=zn}
C {sg13g2_pr/rppd.sym} 340 -330 0 0 {name=RAN w=0.5u l=32.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -360 0 0 {name=l58 lab=vcc}
C {lab_pin.sym} 340 -285 0 0 {name=l59 lab=vsn}
C {sg13g2_pr/rppd.sym} 340 -240 0 0 {name=RBN w=0.5u l=49.52u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -195 0 0 {name=l60 lab=xn}
C {sg13g2_pr/rppd.sym} 340 -150 0 0 {name=RCN w=0.5u l=5.58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -105 0 1 {name=l61 lab=zn}
C {sg13g2_pr/npn13G2.sym} 320 -60 0 0 {name=QDN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 300 -60 0 0 {name=l62 lab=zn}
C {lab_pin.sym} 340 -60 0 1 {name=l63 lab=gnd}
C {lab_pin.sym} 340 -30 0 0 {name=l64 lab=gnd}
T {sign switch, below 1 V off} 400 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -210 0 0 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -240 0 1 {name=l65 lab=xn}
C {lab_pin.sym} 420 -210 0 0 {name=l66 lab=thr8b}
C {lab_pin.sym} 460 -210 0 1 {name=l67 lab=gnd}
C {lab_pin.sym} 460 -180 0 1 {name=l68 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 520 -90 0 0 {name=CSN model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -120 0 1 {name=l69 lab=vsn}
C {lab_pin.sym} 520 -60 0 1 {name=l70 lab=gnd}
N 660 -270 660 -210 {lab=thr8b}
N 620 -300 620 -180 {lab=thr8}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -300 0 0 {name=IS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 660 -300 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 620 -240 0 0 {name=l73 lab=thr8}
C {lab_pin.sym} 660 -240 0 1 {name=l74 lab=thr8b}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -180 0 0 {name=IS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -180 0 1 {name=l75 lab=gnd}
C {lab_pin.sym} 660 -150 0 1 {name=l76 lab=gnd}
N 20 170 20 200 {lab=d0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=S0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l77 lab=s}
C {lab_pin.sym} -20 140 0 0 {name=l78 lab=thr0}
C {lab_pin.sym} 20 140 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 20 185 0 1 {name=l80 lab=d0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 230 0 0 {name=U0 l=8u w=0.5406u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 230 0 0 {name=l81 lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=l82 lab=gnd}
C {lab_pin.sym} 20 260 0 1 {name=l83 lab=gnd}
N 180 170 180 200 {lab=d1}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 140 0 0 {name=S1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 110 0 1 {name=l84 lab=s}
C {lab_pin.sym} 140 140 0 0 {name=l85 lab=thr1}
C {lab_pin.sym} 180 140 0 1 {name=l86 lab=gnd}
C {lab_pin.sym} 180 185 0 1 {name=l87 lab=d1}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 230 0 0 {name=U1 l=4u w=0.5815u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 230 0 0 {name=l88 lab=ibias}
C {lab_pin.sym} 180 230 0 1 {name=l89 lab=gnd}
C {lab_pin.sym} 180 260 0 1 {name=l90 lab=gnd}
N 340 170 340 200 {lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 140 0 0 {name=S2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 110 0 1 {name=l91 lab=s}
C {lab_pin.sym} 300 140 0 0 {name=l92 lab=thr2}
C {lab_pin.sym} 340 140 0 1 {name=l93 lab=gnd}
C {lab_pin.sym} 340 185 0 1 {name=l94 lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 230 0 0 {name=U2 l=2u w=0.6435u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l95 lab=ibias}
C {lab_pin.sym} 340 230 0 1 {name=l96 lab=gnd}
C {lab_pin.sym} 340 260 0 1 {name=l97 lab=gnd}
N 500 170 500 200 {lab=d3}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 140 0 0 {name=S3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 110 0 1 {name=l98 lab=s}
C {lab_pin.sym} 460 140 0 0 {name=l99 lab=thr3}
C {lab_pin.sym} 500 140 0 1 {name=l100 lab=gnd}
C {lab_pin.sym} 500 185 0 1 {name=l101 lab=d3}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 230 0 0 {name=U3 l=2u w=1.287u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 230 0 0 {name=l102 lab=ibias}
C {lab_pin.sym} 500 230 0 1 {name=l103 lab=gnd}
C {lab_pin.sym} 500 260 0 1 {name=l104 lab=gnd}
N 660 170 660 200 {lab=d4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 140 0 0 {name=S4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 110 0 1 {name=l105 lab=s}
C {lab_pin.sym} 620 140 0 0 {name=l106 lab=thr4}
C {lab_pin.sym} 660 140 0 1 {name=l107 lab=gnd}
C {lab_pin.sym} 660 185 0 1 {name=l108 lab=d4}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 230 0 0 {name=U4 l=2u w=1.287u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l109 lab=ibias}
C {lab_pin.sym} 660 230 0 1 {name=l110 lab=gnd}
C {lab_pin.sym} 660 260 0 1 {name=l111 lab=gnd}
N 820 170 820 200 {lab=d5}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 140 0 0 {name=S5 l=0.13u w=0.6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 110 0 1 {name=l112 lab=s}
C {lab_pin.sym} 780 140 0 0 {name=l113 lab=thr5}
C {lab_pin.sym} 820 140 0 1 {name=l114 lab=gnd}
C {lab_pin.sym} 820 185 0 1 {name=l115 lab=d5}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 230 0 0 {name=U5 l=2u w=1.287u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 230 0 0 {name=l116 lab=ibias}
C {lab_pin.sym} 820 230 0 1 {name=l117 lab=gnd}
C {lab_pin.sym} 820 260 0 1 {name=l118 lab=gnd}
N 980 170 980 200 {lab=d6}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 140 0 0 {name=S6 l=0.13u w=0.6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 110 0 1 {name=l119 lab=s}
C {lab_pin.sym} 940 140 0 0 {name=l120 lab=thr6}
C {lab_pin.sym} 980 140 0 1 {name=l121 lab=gnd}
C {lab_pin.sym} 980 185 0 1 {name=l122 lab=d6}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 230 0 0 {name=U6 l=2u w=1.287u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 230 0 0 {name=l123 lab=ibias}
C {lab_pin.sym} 980 230 0 1 {name=l124 lab=gnd}
C {lab_pin.sym} 980 260 0 1 {name=l125 lab=gnd}
N 1140 170 1140 200 {lab=d7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 140 0 0 {name=S7 l=0.13u w=0.6u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 110 0 1 {name=l126 lab=s}
C {lab_pin.sym} 1100 140 0 0 {name=l127 lab=thr7}
C {lab_pin.sym} 1140 140 0 1 {name=l128 lab=gnd}
C {lab_pin.sym} 1140 185 0 1 {name=l129 lab=d7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 230 0 0 {name=U7 l=2u w=1.287u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 0 {name=l130 lab=ibias}
C {lab_pin.sym} 1140 230 0 1 {name=l131 lab=gnd}
C {lab_pin.sym} 1140 260 0 1 {name=l132 lab=gnd}
C {capa.sym} 960 -700 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 960 -730 0 0 {name=l133 lab=outp}
C {lab_pin.sym} 960 -670 0 0 {name=l134 lab=gnd}
C {capa.sym} 1040 -700 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 1040 -730 0 0 {name=l135 lab=outn}
C {lab_pin.sym} 1040 -670 0 0 {name=l136 lab=gnd}
C {capa.sym} 1120 -700 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 1120 -730 0 0 {name=l137 lab=e1}
C {lab_pin.sym} 1120 -670 0 0 {name=l138 lab=gnd}
C {capa.sym} 1200 -700 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 1200 -730 0 0 {name=l139 lab=e2}
C {lab_pin.sym} 1200 -670 0 0 {name=l140 lab=gnd}
C {capa.sym} 1280 -700 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1280 -730 0 0 {name=l141 lab=s}
C {lab_pin.sym} 1280 -670 0 0 {name=l142 lab=gnd}
