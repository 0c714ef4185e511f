v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle: degenerated HBT pair with switched emitter capacitance} -300 -960 0 0 0.35 0.35 {}
T {MOS junction areas from the kit model (pre_layout)} -300 -100 0 0 0.2 0.2 {}
T {loads, 143 ohm: vcc - 0.32 V common
mode at 2.25 mA per side (typ)} -40 -900 0 0 0.2 0.2 {}
T {50 fF per side brings the gain peak
from past 20 GHz down to 8-10 GHz} 280 -900 0 0 0.2 0.2 {}
T {input pair, Nx=2 for 2.25 mA} 220 -710 0 0 0.2 0.2 {}
T {degeneration, 235 ohm sets
about 0 dB at low frequency} 100 -660 0 0 0.2 0.2 {}
T {100 ohm drops 0.2 V: tail
drain under 1.32 V at fast} 220 -620 0 0 0.2 0.2 {}
T {split tails, 6 um fingers: 2.25 mA
each at typ, 4.7 mA in all at fast} 220 -530 0 0 0.2 0.2 {}
T {boost caps from each emitter to ground (half as much differential)
A fixed part under the binary steps spreads the codes more evenly in dB.} 480 -720 0 0 0.2 0.2 {}
T {switches, Ron x C near 6 ps at slow
10 k holds each switch drain at ground while
its switch is off, far above the degeneration} 1060 -560 0 0 0.2 0.2 {}
T {wire est} 1100 -880 0 0 0.2 0.2 {}
C {ipin.sym} -280 -880 0 0 {name=p1 lab=inp}
C {ipin.sym} -280 -850 0 0 {name=p2 lab=inn}
C {opin.sym} -240 -820 0 0 {name=p3 lab=outp}
C {opin.sym} -240 -790 0 0 {name=p4 lab=outn}
C {ipin.sym} -280 -760 0 0 {name=p5 lab=boost0}
C {ipin.sym} -280 -740 0 0 {name=p6 lab=boost1}
C {ipin.sym} -280 -720 0 0 {name=p7 lab=boost2}
C {ipin.sym} -280 -690 0 0 {name=p8 lab=ibias}
C {iopin.sym} -280 -660 0 0 {name=p9 lab=vcc}
C {iopin.sym} -280 -640 0 0 {name=p10 lab=vdd}
C {iopin.sym} -280 -620 0 0 {name=p11 lab=gnd}
N 20 -760 20 -730 {lab=outn}
N 20 -670 20 -640 {lab=e1}
N 20 -580 20 -550 {lab=t1}
C {sg13g2_pr/rppd.sym} 20 -790 0 0 {name=RL1 w=4u l=1.94u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -820 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 20 -745 0 0 {name=l2 lab=outn}
C {sg13g2_pr/npn13G2.sym} 0 -700 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} -20 -700 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=gnd}
C {lab_pin.sym} 20 -655 0 0 {name=l5 lab=e1}
C {sg13g2_pr/rppd.sym} 20 -610 0 0 {name=RD1 w=2u l=0.51u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -565 0 0 {name=l6 lab=t1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -520 0 0 {name=MT1 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -520 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 20 -520 0 1 {name=l8 lab=gnd}
C {lab_pin.sym} 20 -490 0 0 {name=l9 lab=gnd}
N 200 -760 200 -730 {lab=outp}
N 200 -670 200 -640 {lab=e2}
N 200 -580 200 -550 {lab=t2}
C {sg13g2_pr/rppd.sym} 200 -790 0 0 {name=RL2 w=4u l=1.94u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -820 0 0 {name=l10 lab=vcc}
C {lab_pin.sym} 200 -745 0 1 {name=l11 lab=outp}
C {sg13g2_pr/npn13G2.sym} 180 -700 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 160 -700 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 200 -700 0 1 {name=l13 lab=gnd}
C {lab_pin.sym} 200 -655 0 1 {name=l14 lab=e2}
C {sg13g2_pr/rppd.sym} 200 -610 0 0 {name=RD2 w=2u l=0.51u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -565 0 1 {name=l15 lab=t2}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -520 0 0 {name=MT2 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -520 0 0 {name=l16 lab=ibias}
C {lab_pin.sym} 200 -520 0 1 {name=l17 lab=gnd}
C {lab_pin.sym} 200 -490 0 0 {name=l18 lab=gnd}
C {sg13g2_pr/rppd.sym} 110 -610 0 0 {name=RS w=2u l=1.546u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 110 -640 0 0 {name=l19 lab=e1}
C {lab_pin.sym} 110 -580 0 0 {name=l20 lab=e2}
C {sg13g2_pr/cap_cmim.sym} 320 -790 0 0 {name=CO1 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -820 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 320 -760 0 0 {name=l22 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 400 -790 0 0 {name=CO2 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -820 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 400 -760 0 0 {name=l24 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 500 -600 0 0 {name=CF1 model=cap_cmim w=11.2u l=11.2u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -630 0 0 {name=l25 lab=e1}
C {lab_pin.sym} 500 -570 0 0 {name=l26 lab=gnd}
N 600 -570 600 -540 {lab=s01}
C {sg13g2_pr/cap_cmim.sym} 600 -600 0 0 {name=C01 model=cap_cmim w=9.2u l=9.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -630 0 0 {name=l27 lab=e1}
C {lab_pin.sym} 600 -555 0 0 {name=l28 lab=s01}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -510 0 0 {name=MS01 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -510 0 0 {name=l29 lab=boost0}
C {lab_pin.sym} 600 -510 0 1 {name=l30 lab=gnd}
C {lab_pin.sym} 600 -480 0 0 {name=l31 lab=gnd}
C {sg13g2_pr/rppd.sym} 660 -510 0 0 {name=RK01 w=0.5u l=19u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -540 0 1 {name=l32 lab=s01}
C {lab_pin.sym} 660 -480 0 1 {name=l33 lab=gnd}
N 780 -570 780 -540 {lab=s11}
C {sg13g2_pr/cap_cmim.sym} 780 -600 0 0 {name=C11 model=cap_cmim w=9.2u l=18.4u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -630 0 0 {name=l34 lab=e1}
C {lab_pin.sym} 780 -555 0 0 {name=l35 lab=s11}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -510 0 0 {name=MS11 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -510 0 0 {name=l36 lab=boost1}
C {lab_pin.sym} 780 -510 0 1 {name=l37 lab=gnd}
C {lab_pin.sym} 780 -480 0 0 {name=l38 lab=gnd}
C {sg13g2_pr/rppd.sym} 840 -510 0 0 {name=RK11 w=0.5u l=19u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -540 0 1 {name=l39 lab=s11}
C {lab_pin.sym} 840 -480 0 1 {name=l40 lab=gnd}
N 960 -570 960 -540 {lab=s21}
C {sg13g2_pr/cap_cmim.sym} 960 -600 0 0 {name=C21 model=cap_cmim w=18.4u l=18.4u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -630 0 0 {name=l41 lab=e1}
C {lab_pin.sym} 960 -555 0 0 {name=l42 lab=s21}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -510 0 0 {name=MS21 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -510 0 0 {name=l43 lab=boost2}
C {lab_pin.sym} 960 -510 0 1 {name=l44 lab=gnd}
C {lab_pin.sym} 960 -480 0 0 {name=l45 lab=gnd}
C {sg13g2_pr/rppd.sym} 1020 -510 0 0 {name=RK21 w=0.5u l=19u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -540 0 1 {name=l46 lab=s21}
C {lab_pin.sym} 1020 -480 0 1 {name=l47 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 500 -340 0 0 {name=CF2 model=cap_cmim w=11.2u l=11.2u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -370 0 0 {name=l48 lab=e2}
C {lab_pin.sym} 500 -310 0 0 {name=l49 lab=gnd}
N 600 -310 600 -280 {lab=s02}
C {sg13g2_pr/cap_cmim.sym} 600 -340 0 0 {name=C02 model=cap_cmim w=9.2u l=9.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -370 0 0 {name=l50 lab=e2}
C {lab_pin.sym} 600 -295 0 0 {name=l51 lab=s02}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -250 0 0 {name=MS02 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -250 0 0 {name=l52 lab=boost0}
C {lab_pin.sym} 600 -250 0 1 {name=l53 lab=gnd}
C {lab_pin.sym} 600 -220 0 0 {name=l54 lab=gnd}
C {sg13g2_pr/rppd.sym} 660 -250 0 0 {name=RK02 w=0.5u l=19u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -280 0 1 {name=l55 lab=s02}
C {lab_pin.sym} 660 -220 0 1 {name=l56 lab=gnd}
N 780 -310 780 -280 {lab=s12}
C {sg13g2_pr/cap_cmim.sym} 780 -340 0 0 {name=C12 model=cap_cmim w=9.2u l=18.4u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -370 0 0 {name=l57 lab=e2}
C {lab_pin.sym} 780 -295 0 0 {name=l58 lab=s12}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -250 0 0 {name=MS12 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -250 0 0 {name=l59 lab=boost1}
C {lab_pin.sym} 780 -250 0 1 {name=l60 lab=gnd}
C {lab_pin.sym} 780 -220 0 0 {name=l61 lab=gnd}
C {sg13g2_pr/rppd.sym} 840 -250 0 0 {name=RK12 w=0.5u l=19u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -280 0 1 {name=l62 lab=s12}
C {lab_pin.sym} 840 -220 0 1 {name=l63 lab=gnd}
N 960 -310 960 -280 {lab=s22}
C {sg13g2_pr/cap_cmim.sym} 960 -340 0 0 {name=C22 model=cap_cmim w=18.4u l=18.4u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -370 0 0 {name=l64 lab=e2}
C {lab_pin.sym} 960 -295 0 0 {name=l65 lab=s22}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -250 0 0 {name=MS22 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -250 0 0 {name=l66 lab=boost2}
C {lab_pin.sym} 960 -250 0 1 {name=l67 lab=gnd}
C {lab_pin.sym} 960 -220 0 0 {name=l68 lab=gnd}
C {sg13g2_pr/rppd.sym} 1020 -250 0 0 {name=RK22 w=0.5u l=19u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -280 0 1 {name=l69 lab=s22}
C {lab_pin.sym} 1020 -220 0 1 {name=l70 lab=gnd}
C {capa.sym} 1120 -800 0 0 {name=C1 m=1 value=10f}
C {lab_pin.sym} 1120 -830 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 1120 -770 0 0 {name=l72 lab=gnd}
C {capa.sym} 1200 -800 0 0 {name=C2 m=1 value=10f}
C {lab_pin.sym} 1200 -830 0 0 {name=l73 lab=outn}
C {lab_pin.sym} 1200 -770 0 0 {name=l74 lab=gnd}
C {capa.sym} 1280 -800 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 1280 -830 0 0 {name=l75 lab=e1}
C {lab_pin.sym} 1280 -770 0 0 {name=l76 lab=gnd}
C {capa.sym} 1360 -800 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 1360 -830 0 0 {name=l77 lab=e2}
C {lab_pin.sym} 1360 -770 0 0 {name=l78 lab=gnd}
