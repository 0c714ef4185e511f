v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos: HBT CML at L1 to a rail-to-rail vdd signal} -1000 -820 0 0 0.35 0.35 {}
T {MOS junction areas from the kit model (pre_layout)} -1000 -780 0 0 0.2 0.2 {}
T {followers, one VBE down:
VCE 1.16 V at worst (fast, cold)} -720 -720 0 0 0.2 0.2 {}
T {dividers, 5.9k over 8.9k: 0.6 of the emitter,
100 uA per side at typ, gates 0.82 to 0.97 V;
a ratio moves the common mode far less
than a fixed I*R shift over rppd spread} -720 -340 0 0 0.2 0.2 {}
T {compensation, R1*C1 = R2*(C2 + gate, wire):
42 fF across, 20 fF down} -720 -240 0 0 0.2 0.2 {}
T {mirror loads, 2 um like the pair} 0 -740 0 0 0.2 0.2 {}
T {two pairs, inputs swapped: each mirror amplifier rises
slower than it falls, so o1 and o1b are built alike
and the cross-coupled inverters average their edges;
2 um pairs steer fully on the 0.36 Vppd at the gates} 660 -660 0 0 0.2 0.2 {}
T {one tail for both pairs: 240 uA,
40 uA/um at L = 0.5 um; matched pairs
split it as two tails of 120 uA would} 880 -540 0 0 0.2 0.2 {}
T {20 uA bleeds keep the mirrors on} 0 -340 0 0 0.2 0.2 {}
T {inverters, 1/2 um: with 0.5/1 um,
o1 to out took over 200 ps at typ} -20 -310 0 0 0.2 0.2 {}
T {cross-coupled at 30 %: each edge
lands between the two paths' edges} 380 -310 0 0 0.2 0.2 {}
T {output, 2/4 um for 25 fF: the 1 GHz
instance drives the tree's two
clock phases from out and outb} 780 -330 0 0 0.2 0.2 {}
T {cross-coupled at 25 %: out and outb
cross midway, so out rises and falls alike} 1180 -310 0 0 0.2 0.2 {}
T {wire est} -720 60 0 0 0.2 0.2 {}
C {ipin.sym} -1000 -640 0 0 {name=p1 lab=inp}
C {ipin.sym} -1000 -610 0 0 {name=p2 lab=inn}
C {opin.sym} -960 -580 0 0 {name=p3 lab=out}
C {opin.sym} -960 -550 0 0 {name=p4 lab=outb}
C {ipin.sym} -1000 -520 0 0 {name=p5 lab=ibias}
C {iopin.sym} -1000 -490 0 0 {name=p6 lab=vcc}
C {iopin.sym} -1000 -460 0 0 {name=p7 lab=vdd}
C {iopin.sym} -1000 -430 0 0 {name=p8 lab=gnd}
N -680 -570 -680 -530 {lab=ep}
N -680 -530 -560 -530 {lab=ep}
N -680 -470 -560 -470 {lab=gp}
N -680 -470 -680 -430 {lab=gp}
N -560 -470 -560 -430 {lab=gp}
N -680 -430 -560 -430 {lab=gp}
C {sg13g2_pr/npn13G2.sym} -700 -600 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -680 -630 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -720 -600 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -680 -600 0 1 {name=l3 lab=gnd}
C {sg13g2_pr/rppd.sym} -680 -500 0 0 {name=R1P w=0.5u l=10.7u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -680 -400 0 0 {name=R2P w=0.5u l=16.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -560 -500 0 0 {name=C1P model=cap_cmim w=5.3u l=5.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -560 -400 0 0 {name=C2P model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} -560 -530 0 1 {name=l4 lab=ep}
C {lab_pin.sym} -560 -470 0 1 {name=l5 lab=gp}
C {lab_pin.sym} -680 -370 0 1 {name=l6 lab=gnd}
C {lab_pin.sym} -560 -370 0 1 {name=l7 lab=gnd}
N -380 -570 -380 -530 {lab=en}
N -380 -530 -260 -530 {lab=en}
N -380 -470 -260 -470 {lab=gn}
N -380 -470 -380 -430 {lab=gn}
N -260 -470 -260 -430 {lab=gn}
N -380 -430 -260 -430 {lab=gn}
C {sg13g2_pr/npn13G2.sym} -400 -600 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -380 -630 0 1 {name=l8 lab=vcc}
C {lab_pin.sym} -420 -600 0 0 {name=l9 lab=inn}
C {lab_pin.sym} -380 -600 0 1 {name=l10 lab=gnd}
C {sg13g2_pr/rppd.sym} -380 -500 0 0 {name=R1N w=0.5u l=10.7u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -380 -400 0 0 {name=R2N w=0.5u l=16.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -260 -500 0 0 {name=C1N model=cap_cmim w=5.3u l=5.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -260 -400 0 0 {name=C2N model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} -260 -530 0 1 {name=l11 lab=en}
C {lab_pin.sym} -260 -470 0 1 {name=l12 lab=gn}
C {lab_pin.sym} -380 -370 0 1 {name=l13 lab=gnd}
C {lab_pin.sym} -260 -370 0 1 {name=l14 lab=gnd}
N 20 -610 20 -550 {lab=a}
N 220 -610 220 -550 {lab=o1}
N 420 -610 420 -550 {lab=ab}
N 620 -610 620 -550 {lab=o1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -20 -640 0 0 {name=l16 lab=a}
C {lab_pin.sym} 20 -640 0 1 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -640 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -670 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 180 -640 0 0 {name=l19 lab=a}
C {lab_pin.sym} 220 -640 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -640 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -670 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 380 -640 0 0 {name=l22 lab=ab}
C {lab_pin.sym} 420 -640 0 1 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -640 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -670 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 580 -640 0 0 {name=l25 lab=ab}
C {lab_pin.sym} 620 -640 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -520 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -550 0 1 {name=l27 lab=a}
C {lab_pin.sym} -20 -520 0 0 {name=l28 lab=gp}
C {lab_pin.sym} 20 -520 0 1 {name=l29 lab=gnd}
C {lab_pin.sym} 20 -490 0 1 {name=l30 lab=t}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -520 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -550 0 1 {name=l31 lab=o1}
C {lab_pin.sym} 180 -520 0 0 {name=l32 lab=gn}
C {lab_pin.sym} 220 -520 0 1 {name=l33 lab=gnd}
C {lab_pin.sym} 220 -490 0 1 {name=l34 lab=t}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -520 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -550 0 1 {name=l35 lab=ab}
C {lab_pin.sym} 380 -520 0 0 {name=l36 lab=gn}
C {lab_pin.sym} 420 -520 0 1 {name=l37 lab=gnd}
C {lab_pin.sym} 420 -490 0 1 {name=l38 lab=t}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -520 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -550 0 1 {name=l39 lab=o1b}
C {lab_pin.sym} 580 -520 0 0 {name=l40 lab=gp}
C {lab_pin.sym} 620 -520 0 1 {name=l41 lab=gnd}
C {lab_pin.sym} 620 -490 0 1 {name=l42 lab=t}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -520 0 0 {name=MT1 l=0.5u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -550 0 1 {name=l43 lab=t}
C {lab_pin.sym} 780 -520 0 0 {name=l44 lab=ibias}
C {lab_pin.sym} 820 -520 0 1 {name=l45 lab=gnd}
C {lab_pin.sym} 820 -490 0 1 {name=l46 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MB1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l47 lab=a}
C {lab_pin.sym} -20 -400 0 0 {name=l48 lab=ibias}
C {lab_pin.sym} 20 -400 0 1 {name=l49 lab=gnd}
C {lab_pin.sym} 20 -370 0 1 {name=l50 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MB2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l51 lab=o1}
C {lab_pin.sym} 180 -400 0 0 {name=l52 lab=ibias}
C {lab_pin.sym} 220 -400 0 1 {name=l53 lab=gnd}
C {lab_pin.sym} 220 -370 0 1 {name=l54 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MB3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l55 lab=ab}
C {lab_pin.sym} 380 -400 0 0 {name=l56 lab=ibias}
C {lab_pin.sym} 420 -400 0 1 {name=l57 lab=gnd}
C {lab_pin.sym} 420 -370 0 1 {name=l58 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MB4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l59 lab=o1b}
C {lab_pin.sym} 580 -400 0 0 {name=l60 lab=ibias}
C {lab_pin.sym} 620 -400 0 1 {name=l61 lab=gnd}
C {lab_pin.sym} 620 -370 0 1 {name=l62 lab=gnd}
N 20 -190 20 -130 {lab=o2}
N -20 -220 -20 -100 {lab=o1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 20 -220 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l65 lab=o2}
C {lab_pin.sym} -20 -100 0 0 {name=l66 lab=o1}
C {lab_pin.sym} 20 -100 0 1 {name=l67 lab=gnd}
C {lab_pin.sym} 20 -70 0 1 {name=l68 lab=gnd}
N 220 -190 220 -130 {lab=o2b}
N 180 -220 180 -100 {lab=o1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -220 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -250 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 220 -220 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l71 lab=o2b}
C {lab_pin.sym} 180 -100 0 0 {name=l72 lab=o1b}
C {lab_pin.sym} 220 -100 0 1 {name=l73 lab=gnd}
C {lab_pin.sym} 220 -70 0 1 {name=l74 lab=gnd}
N 420 -190 420 -130 {lab=o2}
N 380 -220 380 -100 {lab=o2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -220 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -250 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 420 -220 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l77 lab=o2}
C {lab_pin.sym} 380 -100 0 0 {name=l78 lab=o2b}
C {lab_pin.sym} 420 -100 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 420 -70 0 1 {name=l80 lab=gnd}
N 620 -190 620 -130 {lab=o2b}
N 580 -220 580 -100 {lab=o2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -220 0 0 {name=MP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -250 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 620 -220 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l83 lab=o2b}
C {lab_pin.sym} 580 -100 0 0 {name=l84 lab=o2}
C {lab_pin.sym} 620 -100 0 1 {name=l85 lab=gnd}
C {lab_pin.sym} 620 -70 0 1 {name=l86 lab=gnd}
N 820 -190 820 -130 {lab=out}
N 780 -220 780 -100 {lab=o2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -220 0 0 {name=MP9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -250 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 820 -220 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MN9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l89 lab=out}
C {lab_pin.sym} 780 -100 0 0 {name=l90 lab=o2}
C {lab_pin.sym} 820 -100 0 1 {name=l91 lab=gnd}
C {lab_pin.sym} 820 -70 0 1 {name=l92 lab=gnd}
N 1020 -190 1020 -130 {lab=outb}
N 980 -220 980 -100 {lab=o2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -220 0 0 {name=MP10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -250 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1020 -220 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MN10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l95 lab=outb}
C {lab_pin.sym} 980 -100 0 0 {name=l96 lab=o2b}
C {lab_pin.sym} 1020 -100 0 1 {name=l97 lab=gnd}
C {lab_pin.sym} 1020 -70 0 1 {name=l98 lab=gnd}
N 1220 -190 1220 -130 {lab=out}
N 1180 -220 1180 -100 {lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -220 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -250 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1220 -220 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l101 lab=out}
C {lab_pin.sym} 1180 -100 0 0 {name=l102 lab=outb}
C {lab_pin.sym} 1220 -100 0 1 {name=l103 lab=gnd}
C {lab_pin.sym} 1220 -70 0 1 {name=l104 lab=gnd}
N 1420 -190 1420 -130 {lab=outb}
N 1380 -220 1380 -100 {lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -220 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -250 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1420 -220 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l107 lab=outb}
C {lab_pin.sym} 1380 -100 0 0 {name=l108 lab=out}
C {lab_pin.sym} 1420 -100 0 1 {name=l109 lab=gnd}
C {lab_pin.sym} 1420 -70 0 1 {name=l110 lab=gnd}
C {capa.sym} -700 120 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} -700 90 0 1 {name=l111 lab=gp}
C {lab_pin.sym} -700 150 0 1 {name=l112 lab=gnd}
C {capa.sym} -580 120 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} -580 90 0 1 {name=l113 lab=gn}
C {lab_pin.sym} -580 150 0 1 {name=l114 lab=gnd}
C {capa.sym} -460 120 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} -460 90 0 1 {name=l115 lab=a}
C {lab_pin.sym} -460 150 0 1 {name=l116 lab=gnd}
C {capa.sym} -340 120 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} -340 90 0 1 {name=l117 lab=ab}
C {lab_pin.sym} -340 150 0 1 {name=l118 lab=gnd}
C {capa.sym} -220 120 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} -220 90 0 1 {name=l119 lab=o1}
C {lab_pin.sym} -220 150 0 1 {name=l120 lab=gnd}
C {capa.sym} -100 120 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} -100 90 0 1 {name=l121 lab=o1b}
C {lab_pin.sym} -100 150 0 1 {name=l122 lab=gnd}
C {capa.sym} 20 120 0 0 {name=C7 m=1 value=5f}
C {lab_pin.sym} 20 90 0 1 {name=l123 lab=o2}
C {lab_pin.sym} 20 150 0 1 {name=l124 lab=gnd}
C {capa.sym} 140 120 0 0 {name=C8 m=1 value=5f}
C {lab_pin.sym} 140 90 0 1 {name=l125 lab=o2b}
C {lab_pin.sym} 140 150 0 1 {name=l126 lab=gnd}
C {capa.sym} 260 120 0 0 {name=C9 m=1 value=10f}
C {lab_pin.sym} 260 90 0 1 {name=l127 lab=out}
C {lab_pin.sym} 260 150 0 1 {name=l128 lab=gnd}
C {capa.sym} 380 120 0 0 {name=C10 m=1 value=10f}
C {lab_pin.sym} 380 90 0 1 {name=l129 lab=outb}
C {lab_pin.sym} 380 150 0 1 {name=l130 lab=gnd}
C {capa.sym} 500 120 0 0 {name=C11 m=1 value=5f}
C {lab_pin.sym} 500 90 0 1 {name=l131 lab=ep}
C {lab_pin.sym} 500 150 0 1 {name=l132 lab=gnd}
C {capa.sym} 620 120 0 0 {name=C12 m=1 value=5f}
C {lab_pin.sym} 620 90 0 1 {name=l133 lab=en}
C {lab_pin.sym} 620 150 0 1 {name=l134 lab=gnd}
C {capa.sym} 740 120 0 0 {name=C13 m=1 value=5f}
C {lab_pin.sym} 740 90 0 1 {name=l135 lab=t}
C {lab_pin.sym} 740 150 0 1 {name=l136 lab=gnd}
