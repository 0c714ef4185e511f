v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summer_tap: signed tail tap} -520 -400 0 0 0.35 0.35 {}
T {straight pair: d = 1 pulls outp down,
a positive code subtracts} -40 -320 0 0 0.2 0.2 {}
T {crossed pair} 380 -320 0 0 0.2 0.2 {}
T {sign pair: the sum goes to the crossed pair when s;
wide: its drop at full scale (0.4 mA)
leaves the bit switches in saturation} 140 20 0 0 0.2 0.2 {}
T {equal bleeds keep the idle pair biased;
the two pairs steer them in opposite senses
and they cancel} -260 20 0 0 0.2 0.2 {}
T {sign inverter} 840 -170 0 0 0.2 0.2 {}
T {63 units full scale} 40 120 0 0 0.2 0.2 {}
T {wire est} 1100 -280 0 0 0.2 0.2 {}
T {MOS junction areas from the kit model (pre_layout)} -520 340 0 0 0.2 0.2 {}
C {ipin.sym} -520 -340 0 0 {name=p1 lab=dp}
C {ipin.sym} -520 -310 0 0 {name=p2 lab=dn}
C {iopin.sym} -520 -280 0 0 {name=p3 lab=xp}
C {iopin.sym} -520 -250 0 0 {name=p4 lab=xn}
C {iopin.sym} -520 -220 0 0 {name=p5 lab=ec}
C {ipin.sym} -520 -190 0 0 {name=p6 lab=b0}
C {ipin.sym} -520 -160 0 0 {name=p7 lab=b1}
C {ipin.sym} -520 -130 0 0 {name=p8 lab=b2}
C {ipin.sym} -520 -100 0 0 {name=p9 lab=b3}
C {ipin.sym} -520 -70 0 0 {name=p10 lab=b4}
C {ipin.sym} -520 -40 0 0 {name=p11 lab=b5}
C {ipin.sym} -520 -10 0 0 {name=p12 lab=s}
C {ipin.sym} -520 20 0 0 {name=p13 lab=ibias}
C {iopin.sym} -520 50 0 0 {name=p14 lab=vdd}
C {iopin.sym} -520 80 0 0 {name=p15 lab=gnd}
N 20 -170 20 -130 {lab=ep}
N 20 -130 120 -130 {lab=ep}
N 120 -130 220 -130 {lab=ep}
N 220 -130 220 -170 {lab=ep}
N 120 -130 120 -90 {lab=ep}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Qp1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=xp}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=dp}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=Qp2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -230 0 0 {name=l4 lab=xn}
C {lab_pin.sym} 180 -200 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 220 -200 0 1 {name=l6 lab=gnd}
C {lab_pin.sym} 120 -110 0 1 {name=l7 lab=ep}
N 420 -170 420 -130 {lab=en}
N 420 -130 520 -130 {lab=en}
N 520 -130 620 -130 {lab=en}
N 620 -130 620 -170 {lab=en}
N 520 -130 520 -90 {lab=en}
C {sg13g2_pr/npn13G2.sym} 400 -200 0 0 {name=Qn1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -230 0 0 {name=l8 lab=xn}
C {lab_pin.sym} 380 -200 0 0 {name=l9 lab=dp}
C {lab_pin.sym} 420 -200 0 1 {name=l10 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=Qn2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -230 0 0 {name=l11 lab=xp}
C {lab_pin.sym} 580 -200 0 0 {name=l12 lab=dn}
C {lab_pin.sym} 620 -200 0 1 {name=l13 lab=gnd}
C {lab_pin.sym} 520 -110 0 1 {name=l14 lab=en}
N 120 -30 120 0 {lab=sum}
N 120 0 320 0 {lab=sum}
N 320 0 520 0 {lab=sum}
N 520 0 520 -30 {lab=sum}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=Msp l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -60 0 0 {name=l15 lab=sb}
C {lab_pin.sym} 120 -60 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=Msn l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -60 0 0 {name=l17 lab=s}
C {lab_pin.sym} 520 -60 0 1 {name=l18 lab=gnd}
C {lab_pin.sym} 320 0 0 0 {name=l19 lab=sum}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -60 0 0 {name=Mbp l=2u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -90 0 0 {name=l20 lab=ep}
C {lab_pin.sym} -120 -60 0 0 {name=l21 lab=ibias}
C {lab_pin.sym} -80 -60 0 1 {name=l22 lab=gnd}
C {lab_pin.sym} -80 -30 0 0 {name=l23 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=Mbn l=2u w=0.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -90 0 0 {name=l24 lab=en}
C {lab_pin.sym} 680 -60 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 720 -60 0 1 {name=l26 lab=gnd}
C {lab_pin.sym} 720 -30 0 0 {name=l27 lab=gnd}
N 880 -100 880 0 {lab=s}
N 920 -70 920 -30 {lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=Mip l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 920 -100 0 1 {name=l29 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Min l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 0 0 1 {name=l30 lab=gnd}
C {lab_pin.sym} 920 30 0 0 {name=l31 lab=gnd}
C {lab_pin.sym} 880 -50 0 0 {name=l32 lab=s}
C {lab_pin.sym} 920 -50 0 1 {name=l33 lab=sb}
C {summer_bit.sym} 100 220 0 0 {name=X0 units=1}
C {lab_pin.sym} 40 200 0 0 {name=l34 lab=b0}
C {lab_pin.sym} 40 240 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 160 200 0 1 {name=l36 lab=sum}
C {lab_pin.sym} 160 220 0 1 {name=l37 lab=ec}
C {lab_pin.sym} 100 180 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 100 260 0 0 {name=l39 lab=gnd}
C {summer_bit.sym} 320 220 0 0 {name=X1 units=2}
C {lab_pin.sym} 260 200 0 0 {name=l40 lab=b1}
C {lab_pin.sym} 260 240 0 0 {name=l41 lab=ibias}
C {lab_pin.sym} 380 200 0 1 {name=l42 lab=sum}
C {lab_pin.sym} 380 220 0 1 {name=l43 lab=ec}
C {lab_pin.sym} 320 180 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 320 260 0 0 {name=l45 lab=gnd}
C {summer_bit.sym} 540 220 0 0 {name=X2 units=4}
C {lab_pin.sym} 480 200 0 0 {name=l46 lab=b2}
C {lab_pin.sym} 480 240 0 0 {name=l47 lab=ibias}
C {lab_pin.sym} 600 200 0 1 {name=l48 lab=sum}
C {lab_pin.sym} 600 220 0 1 {name=l49 lab=ec}
C {lab_pin.sym} 540 180 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 540 260 0 0 {name=l51 lab=gnd}
C {summer_bit.sym} 760 220 0 0 {name=X3 units=8}
C {lab_pin.sym} 700 200 0 0 {name=l52 lab=b3}
C {lab_pin.sym} 700 240 0 0 {name=l53 lab=ibias}
C {lab_pin.sym} 820 200 0 1 {name=l54 lab=sum}
C {lab_pin.sym} 820 220 0 1 {name=l55 lab=ec}
C {lab_pin.sym} 760 180 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 760 260 0 0 {name=l57 lab=gnd}
C {summer_bit.sym} 980 220 0 0 {name=X4 units=16}
C {lab_pin.sym} 920 200 0 0 {name=l58 lab=b4}
C {lab_pin.sym} 920 240 0 0 {name=l59 lab=ibias}
C {lab_pin.sym} 1040 200 0 1 {name=l60 lab=sum}
C {lab_pin.sym} 1040 220 0 1 {name=l61 lab=ec}
C {lab_pin.sym} 980 180 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 980 260 0 0 {name=l63 lab=gnd}
C {summer_bit.sym} 1200 220 0 0 {name=X5 units=32}
C {lab_pin.sym} 1140 200 0 0 {name=l64 lab=b5}
C {lab_pin.sym} 1140 240 0 0 {name=l65 lab=ibias}
C {lab_pin.sym} 1260 200 0 1 {name=l66 lab=sum}
C {lab_pin.sym} 1260 220 0 1 {name=l67 lab=ec}
C {lab_pin.sym} 1200 180 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 1200 260 0 0 {name=l69 lab=gnd}
C {capa.sym} 1100 -200 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 1100 -230 0 0 {name=l70 lab=ep}
C {lab_pin.sym} 1100 -170 0 0 {name=l71 lab=gnd}
C {capa.sym} 1180 -200 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 1180 -230 0 0 {name=l72 lab=en}
C {lab_pin.sym} 1180 -170 0 0 {name=l73 lab=gnd}
C {capa.sym} 1260 -200 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 1260 -230 0 0 {name=l74 lab=sum}
C {lab_pin.sym} 1260 -170 0 0 {name=l75 lab=gnd}
