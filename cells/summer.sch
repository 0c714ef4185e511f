v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summer: CML summer, degenerated main pair and three signed tail taps (h2, h3, h4)} -900 -640 0 0 0.35 0.35 {}
T {loads 160 ohm: 1 mV per DAC unit,
vcc - 0.3 V common mode at 3.7 mA} -40 -540 0 0 0.2 0.2 {}
T {main pair, 1.2 mA per side near peak fT} -340 -290 0 0 0.2 0.2 {}
T {degeneration 75 ohm per side:
gain about 1.15 with the device's own 50 ohm} -340 -210 0 0 0.2 0.2 {}
T {tail cascode: holds the NMOS drain near vmc - VBE,
also while mute switches this tail off
(a resistor drop let that drain float to 1.66 V)} -340 -110 0 0 0.2 0.2 {}
T {tail 2.4 mA: 47 uA/um at 0.8 V drain, 8 fingers} -340 80 0 0 0.2 0.2 {}
T {mute dummy pair, bases at vq} 380 -340 0 0 0.2 0.2 {}
T {tap cascodes, tap pair VCE under 0.8 V} 780 -340 0 0 0.2 0.2 {}
T {balanced pair, unused DAC current of all taps} 1040 -160 0 0 0.2 0.2 {}
T {bleed: with every tap at full scale it alone
sets ec, one VBE under vm; six times the first
bleed keeps ec 45 mV under 1.32 V hot at the
high supply} 940 -20 0 0 0.2 0.2 {}
T {vq = vcc - 0.22 V, 75 uA: the tap pairs keep
their base-collector junction under 0.3 V
forward at slow and cold} 1240 -540 0 0 0.2 0.2 {}
T {vm = vcc - VBE, the high level of the tap
inputs, so ec sits with ep and en; 40 uA;
the 1 k keeps the first Newton steps off
a bare diode from vcc} 1640 -500 0 0 0.2 0.2 {}
T {vmc = vm - 0.2 V for the tail cascodes, whose
base-collector junction was 0.49 V forward
at slow with their bases at vm} 1740 -200 0 0 0.2 0.2 {}
T {taps} 740 200 0 0 0.2 0.2 {}
T {wire est} 1900 -420 0 0 0.2 0.2 {}
T {MOS junction areas from the kit model (pre_layout)} -900 500 0 0 0.2 0.2 {}
C {ipin.sym} -900 -560 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -530 0 0 {name=p2 lab=inn}
C {opin.sym} -860 -500 0 0 {name=p3 lab=outp}
C {opin.sym} -860 -470 0 0 {name=p4 lab=outn}
C {ipin.sym} -900 -440 0 0 {name=p5 lab=d2p}
C {ipin.sym} -900 -410 0 0 {name=p6 lab=d2n}
C {ipin.sym} -900 -380 0 0 {name=p7 lab=d3p}
C {ipin.sym} -900 -350 0 0 {name=p8 lab=d3n}
C {ipin.sym} -900 -320 0 0 {name=p9 lab=d4p}
C {ipin.sym} -900 -290 0 0 {name=p10 lab=d4n}
C {ipin.sym} -780 -560 0 0 {name=p11 lab=tap2_0}
C {ipin.sym} -780 -530 0 0 {name=p12 lab=tap2_1}
C {ipin.sym} -780 -500 0 0 {name=p13 lab=tap2_2}
C {ipin.sym} -780 -470 0 0 {name=p14 lab=tap2_3}
C {ipin.sym} -780 -440 0 0 {name=p15 lab=tap2_4}
C {ipin.sym} -780 -410 0 0 {name=p16 lab=tap2_5}
C {ipin.sym} -780 -380 0 0 {name=p17 lab=tap2_6}
C {ipin.sym} -660 -560 0 0 {name=p18 lab=tap3_0}
C {ipin.sym} -660 -530 0 0 {name=p19 lab=tap3_1}
C {ipin.sym} -660 -500 0 0 {name=p20 lab=tap3_2}
C {ipin.sym} -660 -470 0 0 {name=p21 lab=tap3_3}
C {ipin.sym} -660 -440 0 0 {name=p22 lab=tap3_4}
C {ipin.sym} -660 -410 0 0 {name=p23 lab=tap3_5}
C {ipin.sym} -660 -380 0 0 {name=p24 lab=tap3_6}
C {ipin.sym} -540 -560 0 0 {name=p25 lab=tap4_0}
C {ipin.sym} -540 -530 0 0 {name=p26 lab=tap4_1}
C {ipin.sym} -540 -500 0 0 {name=p27 lab=tap4_2}
C {ipin.sym} -540 -470 0 0 {name=p28 lab=tap4_3}
C {ipin.sym} -540 -440 0 0 {name=p29 lab=tap4_4}
C {ipin.sym} -540 -410 0 0 {name=p30 lab=tap4_5}
C {ipin.sym} -540 -380 0 0 {name=p31 lab=tap4_6}
C {ipin.sym} -900 -260 0 0 {name=p32 lab=mute}
C {ipin.sym} -900 -230 0 0 {name=p33 lab=ibias}
C {iopin.sym} -900 -200 0 0 {name=p34 lab=vcc}
C {iopin.sym} -900 -170 0 0 {name=p35 lab=vdd}
C {iopin.sym} -900 -140 0 0 {name=p36 lab=gnd}
N 0 -350 0 -290 {lab=outn}
N 200 -350 200 -290 {lab=outp}
C {sg13g2_pr/rppd.sym} 0 -380 0 0 {name=RLn w=6u l=3.44u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -410 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -320 0 0 {name=l2 lab=outn}
C {sg13g2_pr/rppd.sym} 200 -380 0 0 {name=RLp w=6u l=3.44u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -410 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 200 -320 0 1 {name=l4 lab=outp}
N 0 -230 0 -210 {lab=e1}
N 200 -230 200 -210 {lab=e2}
C {sg13g2_pr/npn13G2.sym} -20 -260 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -40 -260 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 0 -260 0 1 {name=l6 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 180 -260 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 -260 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 200 -260 0 1 {name=l8 lab=gnd}
C {lab_pin.sym} 0 -220 0 0 {name=l9 lab=e1}
C {lab_pin.sym} 200 -220 0 1 {name=l10 lab=e2}
C {sg13g2_pr/rppd.sym} 0 -180 0 0 {name=Re1 w=4u l=0.89u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -180 0 0 {name=Re2 w=4u l=0.89u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 0 -150 0 -130 {lab=t}
N 0 -130 100 -130 {lab=t}
N 100 -130 200 -130 {lab=t}
N 200 -130 200 -150 {lab=t}
N 100 -130 100 -90 {lab=t}
C {lab_pin.sym} 100 -110 0 1 {name=l11 lab=t}
C {sg13g2_pr/npn13G2.sym} 80 -60 0 0 {name=Qt model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 60 -60 0 0 {name=l12 lab=vmc}
C {lab_pin.sym} 100 -60 0 1 {name=l13 lab=gnd}
N 100 -30 100 10 {lab=tm}
C {lab_pin.sym} 100 -10 0 1 {name=l14 lab=tm}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 40 0 0 {name=Mt l=0.5u w=51u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 40 0 0 {name=l15 lab=gmain}
C {lab_pin.sym} 100 40 0 1 {name=l16 lab=gnd}
C {lab_pin.sym} 100 70 0 0 {name=l17 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 380 -260 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 400 -290 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 360 -260 0 0 {name=l19 lab=vq}
C {lab_pin.sym} 400 -260 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 580 -260 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 600 -290 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 560 -260 0 0 {name=l22 lab=vq}
C {lab_pin.sym} 600 -260 0 1 {name=l23 lab=gnd}
N 400 -230 400 -210 {lab=e3}
N 600 -230 600 -210 {lab=e4}
C {lab_pin.sym} 400 -220 0 1 {name=l24 lab=e3}
C {lab_pin.sym} 600 -220 0 1 {name=l25 lab=e4}
C {sg13g2_pr/rppd.sym} 400 -180 0 0 {name=Re3 w=4u l=0.89u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 -180 0 0 {name=Re4 w=4u l=0.89u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 400 -150 400 -130 {lab=t2}
N 400 -130 500 -130 {lab=t2}
N 500 -130 600 -130 {lab=t2}
N 600 -130 600 -150 {lab=t2}
N 500 -130 500 -90 {lab=t2}
C {lab_pin.sym} 500 -110 0 1 {name=l26 lab=t2}
C {sg13g2_pr/npn13G2.sym} 480 -60 0 0 {name=Qt2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 460 -60 0 0 {name=l27 lab=vmc}
C {lab_pin.sym} 500 -60 0 1 {name=l28 lab=gnd}
N 500 -30 500 10 {lab=tm2}
C {lab_pin.sym} 500 -10 0 1 {name=l29 lab=tm2}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 40 0 0 {name=Mt2 l=0.5u w=51u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 40 0 0 {name=l30 lab=gmute}
C {lab_pin.sym} 500 40 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 500 70 0 0 {name=l32 lab=gnd}
C {summer_gate.sym} 320 200 0 0 {name=Xmute}
C {lab_pin.sym} 260 180 0 0 {name=l33 lab=mute}
C {lab_pin.sym} 260 220 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 380 180 0 1 {name=l35 lab=gmute}
C {lab_pin.sym} 380 200 0 1 {name=l36 lab=gmain}
C {lab_pin.sym} 320 160 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 320 240 0 0 {name=l38 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 780 -260 0 0 {name=Qc1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -290 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 760 -260 0 0 {name=l40 lab=vq}
C {lab_pin.sym} 800 -260 0 1 {name=l41 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 980 -260 0 0 {name=Qc2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1000 -290 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 960 -260 0 0 {name=l43 lab=vq}
C {lab_pin.sym} 1000 -260 0 1 {name=l44 lab=gnd}
N 800 -230 800 -150 {lab=xp}
N 1000 -230 1000 -150 {lab=xn}
C {lab_pin.sym} 800 -190 0 1 {name=l45 lab=xp}
C {lab_pin.sym} 1000 -190 0 1 {name=l46 lab=xn}
C {sg13g2_pr/npn13G2.sym} 780 -120 0 0 {name=Qu1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 760 -120 0 0 {name=l47 lab=vm}
C {lab_pin.sym} 800 -120 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 980 -120 0 0 {name=Qu2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 960 -120 0 0 {name=l49 lab=vm}
C {lab_pin.sym} 1000 -120 0 1 {name=l50 lab=gnd}
N 800 -90 800 -70 {lab=ec}
N 800 -70 900 -70 {lab=ec}
N 900 -70 1000 -70 {lab=ec}
N 1000 -70 1000 -90 {lab=ec}
N 900 -70 900 -30 {lab=ec}
C {lab_pin.sym} 900 -50 0 1 {name=l51 lab=ec}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=Mbc l=2u w=2.76u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 0 0 0 {name=l52 lab=ibias}
C {lab_pin.sym} 900 0 0 1 {name=l53 lab=gnd}
C {lab_pin.sym} 900 30 0 0 {name=l54 lab=gnd}
N 1300 -350 1300 -330 {lab=vq}
N 1300 -330 1300 -310 {lab=vq}
N 1260 -330 1300 -330 {lab=vq}
N 1260 -330 1260 -280 {lab=vq}
C {sg13g2_pr/rppd.sym} 1300 -380 0 0 {name=Rq w=1u l=10.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -410 0 0 {name=l55 lab=vcc}
C {lab_pin.sym} 1300 -340 0 1 {name=l56 lab=vq}
C {sg13g2_pr/npn13G2.sym} 1280 -280 0 0 {name=Qb1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 -280 0 1 {name=l57 lab=gnd}
N 1300 -250 1300 -230 {lab=vb}
N 1300 -230 1300 -210 {lab=vb}
N 1260 -230 1300 -230 {lab=vb}
N 1260 -230 1260 -180 {lab=vb}
C {lab_pin.sym} 1300 -240 0 1 {name=l58 lab=vb}
C {sg13g2_pr/npn13G2.sym} 1280 -180 0 0 {name=Qb2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 -180 0 1 {name=l59 lab=gnd}
N 1300 -150 1300 -110 {lab=vs}
C {lab_pin.sym} 1300 -130 0 1 {name=l60 lab=vs}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -80 0 0 {name=Mb l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -80 0 0 {name=l61 lab=ibias}
C {lab_pin.sym} 1300 -80 0 1 {name=l62 lab=gnd}
C {lab_pin.sym} 1300 -50 0 0 {name=l63 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1420 -380 0 0 {name=Cq model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1420 -410 0 0 {name=l64 lab=vq}
C {lab_pin.sym} 1420 -350 0 0 {name=l65 lab=vcc}
N 1600 -350 1600 -330 {lab=vmt}
N 1600 -330 1600 -310 {lab=vmt}
N 1560 -330 1600 -330 {lab=vmt}
N 1560 -330 1560 -280 {lab=vmt}
C {sg13g2_pr/rppd.sym} 1600 -380 0 0 {name=Rm w=1u l=3.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -410 0 0 {name=l66 lab=vcc}
C {lab_pin.sym} 1600 -340 0 1 {name=l67 lab=vmt}
C {sg13g2_pr/npn13G2.sym} 1580 -280 0 0 {name=Qm1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1600 -280 0 1 {name=l68 lab=gnd}
N 1600 -250 1600 -230 {lab=vm}
C {lab_pin.sym} 1600 -240 0 1 {name=l69 lab=vm}
C {sg13g2_pr/rppd.sym} 1600 -200 0 0 {name=Rmc w=1u l=18.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1600 -170 1600 -150 {lab=vmc}
N 1600 -150 1600 -130 {lab=vmc}
N 1560 -150 1600 -150 {lab=vmc}
N 1560 -150 1560 -100 {lab=vmc}
C {lab_pin.sym} 1600 -160 0 1 {name=l70 lab=vmc}
C {sg13g2_pr/npn13G2.sym} 1580 -100 0 0 {name=Qm2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1600 -100 0 1 {name=l71 lab=gnd}
N 1600 -70 1600 -30 {lab=vs2}
C {lab_pin.sym} 1600 -50 0 1 {name=l72 lab=vs2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 0 0 0 {name=Mm l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 0 0 0 {name=l73 lab=ibias}
C {lab_pin.sym} 1600 0 0 1 {name=l74 lab=gnd}
C {lab_pin.sym} 1600 30 0 0 {name=l75 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1700 -100 0 0 {name=Cm model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -130 0 0 {name=l76 lab=vmc}
C {lab_pin.sym} 1700 -70 0 0 {name=l77 lab=gnd}
C {summer_tap.sym} 900 320 0 0 {name=Xt2}
C {lab_pin.sym} 830 230 0 0 {name=l78 lab=d2p}
C {lab_pin.sym} 830 250 0 0 {name=l79 lab=d2n}
C {lab_pin.sym} 830 280 0 0 {name=l80 lab=tap2_0}
C {lab_pin.sym} 830 300 0 0 {name=l81 lab=tap2_1}
C {lab_pin.sym} 830 320 0 0 {name=l82 lab=tap2_2}
C {lab_pin.sym} 830 340 0 0 {name=l83 lab=tap2_3}
C {lab_pin.sym} 830 360 0 0 {name=l84 lab=tap2_4}
C {lab_pin.sym} 830 380 0 0 {name=l85 lab=tap2_5}
C {lab_pin.sym} 830 400 0 0 {name=l86 lab=tap2_6}
C {lab_pin.sym} 830 420 0 0 {name=l87 lab=ibias}
C {lab_pin.sym} 970 230 0 1 {name=l88 lab=xp}
C {lab_pin.sym} 970 250 0 1 {name=l89 lab=xn}
C {lab_pin.sym} 970 280 0 1 {name=l90 lab=ec}
C {lab_pin.sym} 900 210 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 900 430 0 0 {name=l92 lab=gnd}
C {summer_tap.sym} 1200 320 0 0 {name=Xt3}
C {lab_pin.sym} 1130 230 0 0 {name=l93 lab=d3p}
C {lab_pin.sym} 1130 250 0 0 {name=l94 lab=d3n}
C {lab_pin.sym} 1130 280 0 0 {name=l95 lab=tap3_0}
C {lab_pin.sym} 1130 300 0 0 {name=l96 lab=tap3_1}
C {lab_pin.sym} 1130 320 0 0 {name=l97 lab=tap3_2}
C {lab_pin.sym} 1130 340 0 0 {name=l98 lab=tap3_3}
C {lab_pin.sym} 1130 360 0 0 {name=l99 lab=tap3_4}
C {lab_pin.sym} 1130 380 0 0 {name=l100 lab=tap3_5}
C {lab_pin.sym} 1130 400 0 0 {name=l101 lab=tap3_6}
C {lab_pin.sym} 1130 420 0 0 {name=l102 lab=ibias}
C {lab_pin.sym} 1270 230 0 1 {name=l103 lab=xp}
C {lab_pin.sym} 1270 250 0 1 {name=l104 lab=xn}
C {lab_pin.sym} 1270 280 0 1 {name=l105 lab=ec}
C {lab_pin.sym} 1200 210 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1200 430 0 0 {name=l107 lab=gnd}
C {summer_tap.sym} 1500 320 0 0 {name=Xt4}
C {lab_pin.sym} 1430 230 0 0 {name=l108 lab=d4p}
C {lab_pin.sym} 1430 250 0 0 {name=l109 lab=d4n}
C {lab_pin.sym} 1430 280 0 0 {name=l110 lab=tap4_0}
C {lab_pin.sym} 1430 300 0 0 {name=l111 lab=tap4_1}
C {lab_pin.sym} 1430 320 0 0 {name=l112 lab=tap4_2}
C {lab_pin.sym} 1430 340 0 0 {name=l113 lab=tap4_3}
C {lab_pin.sym} 1430 360 0 0 {name=l114 lab=tap4_4}
C {lab_pin.sym} 1430 380 0 0 {name=l115 lab=tap4_5}
C {lab_pin.sym} 1430 400 0 0 {name=l116 lab=tap4_6}
C {lab_pin.sym} 1430 420 0 0 {name=l117 lab=ibias}
C {lab_pin.sym} 1570 230 0 1 {name=l118 lab=xp}
C {lab_pin.sym} 1570 250 0 1 {name=l119 lab=xn}
C {lab_pin.sym} 1570 280 0 1 {name=l120 lab=ec}
C {lab_pin.sym} 1500 210 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1500 430 0 0 {name=l122 lab=gnd}
C {capa.sym} 1900 -360 0 0 {name=C1 m=1 value=10f}
C {lab_pin.sym} 1900 -390 0 0 {name=l123 lab=outp}
C {lab_pin.sym} 1900 -330 0 0 {name=l124 lab=gnd}
C {capa.sym} 1980 -360 0 0 {name=C2 m=1 value=10f}
C {lab_pin.sym} 1980 -390 0 0 {name=l125 lab=outn}
C {lab_pin.sym} 1980 -330 0 0 {name=l126 lab=gnd}
C {capa.sym} 2060 -360 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 2060 -390 0 0 {name=l127 lab=t}
C {lab_pin.sym} 2060 -330 0 0 {name=l128 lab=gnd}
C {capa.sym} 2140 -360 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 2140 -390 0 0 {name=l129 lab=xp}
C {lab_pin.sym} 2140 -330 0 0 {name=l130 lab=gnd}
C {capa.sym} 2220 -360 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 2220 -390 0 0 {name=l131 lab=xn}
C {lab_pin.sym} 2220 -330 0 0 {name=l132 lab=gnd}
C {capa.sym} 2300 -360 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 2300 -390 0 0 {name=l133 lab=e1}
C {lab_pin.sym} 2300 -330 0 0 {name=l134 lab=gnd}
C {capa.sym} 2380 -360 0 0 {name=C7 m=1 value=5f}
C {lab_pin.sym} 2380 -390 0 0 {name=l135 lab=e2}
C {lab_pin.sym} 2380 -330 0 0 {name=l136 lab=gnd}
C {capa.sym} 2460 -360 0 0 {name=C8 m=1 value=5f}
C {lab_pin.sym} 2460 -390 0 0 {name=l137 lab=ec}
C {lab_pin.sym} 2460 -330 0 0 {name=l138 lab=gnd}
