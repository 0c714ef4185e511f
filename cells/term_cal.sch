v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {term_cal: replica of one termination side at 32 times its resistance, and its comparator} -1500 -1160 0 0 0.35 0.35 {}
T {MOS junction areas from the kit model (pre_layout)} -1500 -1120 0 0 0.2 0.2 {}
T {gate levels} -1160 -1020 0 0 0.2 0.2 {}
T {fixed leg} -1400 -720 0 0 0.2 0.2 {}
T {switches at 1/32 of the termination's width per code} -60 -790 0 0 0.2 0.2 {}
T {trim legs, 32 x 2^-k units} -60 -700 0 0 0.2 0.2 {}
T {Every replica leg is 32 termination legs in series:
the same units, so the ratio holds over process
and temperature. The target is 32 x 50 = 1600 ohm.} -60 -660 0 0 0.2 0.2 {}
T {replica current, 2.5 x iref: two units in, five out} -1300 -320 0 0 0.2 0.2 {}
T {comparator pair, 50 uA
from a 25 k tail;
6 k loads give L1 levels} 260 -1000 0 0 0.2 0.2 {}
T {second stage, 50 uA
from a 30 k tail,
L1 in and out} 660 -1000 0 0 0.2 0.2 {}
T {cmp is 1 while rep is below ref} 1100 -900 0 0 0.2 0.2 {}
T {gate line for the
converter, about 40 uA} 1160 -600 0 0 0.2 0.2 {}
T {Reference: rep sits 4/25 vcc below vcc
at the target, 0.4 V at typ. The target
moves with vcc, so the calibrated
termination does too (5 % at the supply ends).} 1680 -1000 0 0 0.2 0.2 {}
T {25 units of 2 k: ref at 21
and low at 4 from ground} 1680 -860 0 0 0.2 0.2 {}
T {wire est} 260 -320 0 0 0.2 0.2 {}
C {ipin.sym} -1500 -1040 0 0 {name=p1 lab=code0}
C {ipin.sym} -1500 -1010 0 0 {name=p2 lab=code1}
C {ipin.sym} -1500 -980 0 0 {name=p3 lab=code2}
C {ipin.sym} -1500 -950 0 0 {name=p4 lab=code3}
C {ipin.sym} -1500 -920 0 0 {name=p5 lab=code4}
C {iopin.sym} -1500 -890 0 0 {name=p6 lab=iref}
C {opin.sym} -1460 -860 0 0 {name=p7 lab=cmp}
C {iopin.sym} -1500 -830 0 0 {name=p8 lab=vcc}
C {iopin.sym} -1500 -800 0 0 {name=p9 lab=vdd}
C {iopin.sym} -1500 -770 0 0 {name=p10 lab=gnd}
C {term_cal_shift.sym} -1100 -900 0 0 {name=XS0}
C {lab_pin.sym} -1160 -920 0 0 {name=l1 lab=code0}
C {lab_pin.sym} -1160 -880 0 0 {name=l2 lab=low}
C {lab_pin.sym} -1040 -900 0 1 {name=l3 lab=g0}
C {lab_pin.sym} -1120 -950 0 0 {name=l4 lab=vcc}
C {lab_pin.sym} -1080 -950 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -1100 -850 0 1 {name=l6 lab=gnd}
C {term_cal_shift.sym} -860 -900 0 0 {name=XS1}
C {lab_pin.sym} -920 -920 0 0 {name=l7 lab=code1}
C {lab_pin.sym} -920 -880 0 0 {name=l8 lab=low}
C {lab_pin.sym} -800 -900 0 1 {name=l9 lab=g1}
C {lab_pin.sym} -880 -950 0 0 {name=l10 lab=vcc}
C {lab_pin.sym} -840 -950 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -860 -850 0 1 {name=l12 lab=gnd}
C {term_cal_shift.sym} -620 -900 0 0 {name=XS2}
C {lab_pin.sym} -680 -920 0 0 {name=l13 lab=code2}
C {lab_pin.sym} -680 -880 0 0 {name=l14 lab=low}
C {lab_pin.sym} -560 -900 0 1 {name=l15 lab=g2}
C {lab_pin.sym} -640 -950 0 0 {name=l16 lab=vcc}
C {lab_pin.sym} -600 -950 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -620 -850 0 1 {name=l18 lab=gnd}
C {term_cal_shift.sym} -380 -900 0 0 {name=XS3}
C {lab_pin.sym} -440 -920 0 0 {name=l19 lab=code3}
C {lab_pin.sym} -440 -880 0 0 {name=l20 lab=low}
C {lab_pin.sym} -320 -900 0 1 {name=l21 lab=g3}
C {lab_pin.sym} -400 -950 0 0 {name=l22 lab=vcc}
C {lab_pin.sym} -360 -950 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -380 -850 0 1 {name=l24 lab=gnd}
C {term_cal_shift.sym} -140 -900 0 0 {name=XS4}
C {lab_pin.sym} -200 -920 0 0 {name=l25 lab=code4}
C {lab_pin.sym} -200 -880 0 0 {name=l26 lab=low}
C {lab_pin.sym} -80 -900 0 1 {name=l27 lab=g4}
C {lab_pin.sym} -160 -950 0 0 {name=l28 lab=vcc}
C {lab_pin.sym} -120 -950 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -140 -850 0 1 {name=l30 lab=gnd}
N -1260 -560 -1260 -520 {lab=rep}
N -1260 -520 -1100 -520 {lab=rep}
N -1100 -520 -860 -520 {lab=rep}
N -860 -520 -620 -520 {lab=rep}
N -620 -520 -380 -520 {lab=rep}
N -380 -520 -140 -520 {lab=rep}
C {lab_pin.sym} -140 -520 0 1 {name=l31 lab=rep}
C {term_cal_fixed32.sym} -1260 -610 0 0 {name=XF}
C {lab_pin.sym} -1260 -660 0 0 {name=l32 lab=vcc}
C {lab_pin.sym} -1230 -610 0 1 {name=l33 lab=gnd}
N -1100 -710 -1100 -660 {lab=r0}
N -1100 -560 -1100 -520 {lab=rep}
C {sg13g2_pr/sg13_hv_pmos.sym} -1120 -740 0 0 {name=MS0 l=0.4u w=0.39u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1100 -770 0 1 {name=l34 lab=vcc}
C {lab_pin.sym} -1140 -740 0 0 {name=l35 lab=g0}
C {lab_pin.sym} -1100 -740 0 1 {name=l36 lab=vcc}
C {term_cal_trim32.sym} -1100 -610 0 0 {name=XL0}
C {lab_pin.sym} -1100 -660 0 0 {name=l37 lab=r0}
C {lab_pin.sym} -1070 -610 0 1 {name=l38 lab=gnd}
N -860 -710 -860 -660 {lab=r1}
N -860 -560 -860 -520 {lab=rep}
C {sg13g2_pr/sg13_hv_pmos.sym} -880 -740 0 0 {name=MS1 l=0.4u w=0.78u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -860 -770 0 1 {name=l39 lab=vcc}
C {lab_pin.sym} -900 -740 0 0 {name=l40 lab=g1}
C {lab_pin.sym} -860 -740 0 1 {name=l41 lab=vcc}
C {term_cal_trim16.sym} -860 -610 0 0 {name=XL1}
C {lab_pin.sym} -860 -660 0 0 {name=l42 lab=r1}
C {lab_pin.sym} -830 -610 0 1 {name=l43 lab=gnd}
N -620 -710 -620 -660 {lab=r2}
N -620 -560 -620 -520 {lab=rep}
C {sg13g2_pr/sg13_hv_pmos.sym} -640 -740 0 0 {name=MS2 l=0.4u w=1.5625u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -770 0 1 {name=l44 lab=vcc}
C {lab_pin.sym} -660 -740 0 0 {name=l45 lab=g2}
C {lab_pin.sym} -620 -740 0 1 {name=l46 lab=vcc}
C {term_cal_trim8.sym} -620 -610 0 0 {name=XL2}
C {lab_pin.sym} -620 -660 0 0 {name=l47 lab=r2}
C {lab_pin.sym} -590 -610 0 1 {name=l48 lab=gnd}
N -380 -710 -380 -660 {lab=r3}
N -380 -560 -380 -520 {lab=rep}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -740 0 0 {name=MS3 l=0.4u w=3.125u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -770 0 1 {name=l49 lab=vcc}
C {lab_pin.sym} -420 -740 0 0 {name=l50 lab=g3}
C {lab_pin.sym} -380 -740 0 1 {name=l51 lab=vcc}
C {term_cal_trim4.sym} -380 -610 0 0 {name=XL3}
C {lab_pin.sym} -380 -660 0 0 {name=l52 lab=r3}
C {lab_pin.sym} -350 -610 0 1 {name=l53 lab=gnd}
N -140 -710 -140 -660 {lab=r4}
N -140 -560 -140 -520 {lab=rep}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -740 0 0 {name=MS4 l=0.4u w=6.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -770 0 1 {name=l54 lab=vcc}
C {lab_pin.sym} -180 -740 0 0 {name=l55 lab=g4}
C {lab_pin.sym} -140 -740 0 1 {name=l56 lab=vcc}
C {term_cal_trim2.sym} -140 -610 0 0 {name=XL4}
C {lab_pin.sym} -140 -660 0 0 {name=l57 lab=r4}
C {lab_pin.sym} -110 -610 0 1 {name=l58 lab=gnd}
C {term_cal_sink.sym} -1260 -400 0 0 {name=XMR1}
C {lab_pin.sym} -1260 -440 0 1 {name=l59 lab=iref}
C {lab_pin.sym} -1300 -400 0 0 {name=l60 lab=iref}
C {lab_pin.sym} -1260 -360 0 1 {name=l61 lab=gnd}
C {term_cal_sink.sym} -1140 -400 0 0 {name=XMR2}
C {lab_pin.sym} -1140 -440 0 1 {name=l62 lab=iref}
C {lab_pin.sym} -1180 -400 0 0 {name=l63 lab=iref}
C {lab_pin.sym} -1140 -360 0 1 {name=l64 lab=gnd}
C {term_cal_sink.sym} -1020 -400 0 0 {name=XM1}
C {lab_pin.sym} -1020 -440 0 1 {name=l65 lab=rep}
C {lab_pin.sym} -1060 -400 0 0 {name=l66 lab=iref}
C {lab_pin.sym} -1020 -360 0 1 {name=l67 lab=gnd}
C {term_cal_sink.sym} -900 -400 0 0 {name=XM2}
C {lab_pin.sym} -900 -440 0 1 {name=l68 lab=rep}
C {lab_pin.sym} -940 -400 0 0 {name=l69 lab=iref}
C {lab_pin.sym} -900 -360 0 1 {name=l70 lab=gnd}
C {term_cal_sink.sym} -780 -400 0 0 {name=XM3}
C {lab_pin.sym} -780 -440 0 1 {name=l71 lab=rep}
C {lab_pin.sym} -820 -400 0 0 {name=l72 lab=iref}
C {lab_pin.sym} -780 -360 0 1 {name=l73 lab=gnd}
C {term_cal_sink.sym} -660 -400 0 0 {name=XM4}
C {lab_pin.sym} -660 -440 0 1 {name=l74 lab=rep}
C {lab_pin.sym} -700 -400 0 0 {name=l75 lab=iref}
C {lab_pin.sym} -660 -360 0 1 {name=l76 lab=gnd}
C {term_cal_sink.sym} -540 -400 0 0 {name=XM5}
C {lab_pin.sym} -540 -440 0 1 {name=l77 lab=rep}
C {lab_pin.sym} -580 -400 0 0 {name=l78 lab=iref}
C {lab_pin.sym} -540 -360 0 1 {name=l79 lab=gnd}
N 320 -810 320 -790 {lab=cp}
N 520 -810 520 -790 {lab=cn}
N 320 -730 320 -700 {lab=ce}
N 320 -700 420 -700 {lab=ce}
N 420 -700 520 -700 {lab=ce}
N 520 -730 520 -700 {lab=ce}
N 420 -700 420 -670 {lab=ce}
C {sg13g2_pr/rppd.sym} 320 -840 0 0 {name=RL1 w=0.5u l=11.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -870 0 1 {name=l80 lab=vcc}
C {sg13g2_pr/rppd.sym} 520 -840 0 0 {name=RL2 w=0.5u l=11.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -870 0 1 {name=l81 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 300 -760 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -790 0 1 {name=l82 lab=cp}
C {lab_pin.sym} 280 -760 0 0 {name=l83 lab=rep}
C {lab_pin.sym} 320 -760 0 1 {name=l84 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 -760 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -790 0 1 {name=l85 lab=cn}
C {lab_pin.sym} 480 -760 0 0 {name=l86 lab=ref}
C {lab_pin.sym} 520 -760 0 1 {name=l87 lab=gnd}
C {sg13g2_pr/rppd.sym} 420 -640 0 0 {name=RT w=0.5u l=49u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -670 0 1 {name=l88 lab=ce}
C {lab_pin.sym} 420 -610 0 1 {name=l89 lab=gnd}
N 720 -810 720 -790 {lab=cp2}
N 920 -810 920 -790 {lab=cn2}
N 720 -730 720 -700 {lab=ce2}
N 720 -700 820 -700 {lab=ce2}
N 820 -700 920 -700 {lab=ce2}
N 920 -730 920 -700 {lab=ce2}
N 820 -700 820 -670 {lab=ce2}
C {sg13g2_pr/rppd.sym} 720 -840 0 0 {name=RL3 w=0.5u l=11.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -870 0 1 {name=l90 lab=vcc}
C {sg13g2_pr/rppd.sym} 920 -840 0 0 {name=RL4 w=0.5u l=11.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -870 0 1 {name=l91 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 700 -760 0 0 {name=QC3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -790 0 1 {name=l92 lab=cp2}
C {lab_pin.sym} 680 -760 0 0 {name=l93 lab=cn}
C {lab_pin.sym} 720 -760 0 1 {name=l94 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 -760 0 0 {name=QC4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -790 0 1 {name=l95 lab=cn2}
C {lab_pin.sym} 880 -760 0 0 {name=l96 lab=cp}
C {lab_pin.sym} 920 -760 0 1 {name=l97 lab=gnd}
C {sg13g2_pr/rppd.sym} 820 -640 0 0 {name=RT2 w=0.5u l=57.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -670 0 1 {name=l98 lab=ce2}
C {lab_pin.sym} 820 -610 0 1 {name=l99 lab=gnd}
C {cml2cmos_ext.sym} 1200 -760 0 0 {name=XO}
C {lab_pin.sym} 1140 -800 0 0 {name=l100 lab=cp2}
C {lab_pin.sym} 1140 -780 0 0 {name=l101 lab=cn2}
C {lab_pin.sym} 1260 -800 0 1 {name=l102 lab=cmp}
C {lab_pin.sym} 1260 -780 0 1 {name=l103 lab=cmpb}
C {lab_pin.sym} 1140 -720 0 0 {name=l104 lab=nb}
C {lab_pin.sym} 1180 -820 0 0 {name=l105 lab=vcc}
C {lab_pin.sym} 1220 -820 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1200 -700 0 1 {name=l107 lab=gnd}
N 1120 -530 1120 -500 {lab=nb}
C {sg13g2_pr/rppd.sym} 1120 -560 0 0 {name=RB w=0.5u l=30u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -590 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -470 0 0 {name=MB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -500 0 1 {name=l109 lab=nb}
C {lab_pin.sym} 1080 -470 0 0 {name=l110 lab=nb}
C {lab_pin.sym} 1120 -470 0 1 {name=l111 lab=gnd}
C {lab_pin.sym} 1120 -440 0 1 {name=l112 lab=gnd}
N 1600 -870 1600 -850 {lab=d1}
N 1600 -790 1600 -770 {lab=d2}
N 1600 -710 1600 -690 {lab=d3}
N 1600 -630 1600 -610 {lab=ref}
N 1600 -550 1600 -530 {lab=d5}
N 1600 -470 1600 -450 {lab=d6}
N 1600 -390 1600 -370 {lab=d7}
N 1600 -310 1600 -290 {lab=d8}
N 1600 -230 1600 -210 {lab=d9}
N 1600 -150 1600 -130 {lab=d10}
N 1600 -70 1600 -50 {lab=d11}
N 1600 10 1600 30 {lab=d12}
N 1600 90 1600 110 {lab=d13}
N 1600 170 1600 190 {lab=d14}
N 1600 250 1600 270 {lab=d15}
N 1600 330 1600 350 {lab=d16}
N 1600 410 1600 430 {lab=d17}
N 1600 490 1600 510 {lab=d18}
N 1600 570 1600 590 {lab=d19}
N 1600 650 1600 670 {lab=d20}
N 1600 730 1600 750 {lab=low}
N 1600 810 1600 830 {lab=d22}
N 1600 890 1600 910 {lab=d23}
N 1600 970 1600 990 {lab=d24}
C {lab_pin.sym} 1600 -930 0 1 {name=l113 lab=vcc}
C {sg13g2_pr/rppd.sym} 1600 -900 0 0 {name=D1 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -870 0 1 {name=l114 lab=d1}
C {sg13g2_pr/rppd.sym} 1600 -820 0 0 {name=D2 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -790 0 1 {name=l115 lab=d2}
C {sg13g2_pr/rppd.sym} 1600 -740 0 0 {name=D3 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -710 0 1 {name=l116 lab=d3}
C {sg13g2_pr/rppd.sym} 1600 -660 0 0 {name=D4 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -630 0 1 {name=l117 lab=ref}
C {sg13g2_pr/rppd.sym} 1600 -580 0 0 {name=D5 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -550 0 1 {name=l118 lab=d5}
C {sg13g2_pr/rppd.sym} 1600 -500 0 0 {name=D6 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -470 0 1 {name=l119 lab=d6}
C {sg13g2_pr/rppd.sym} 1600 -420 0 0 {name=D7 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -390 0 1 {name=l120 lab=d7}
C {sg13g2_pr/rppd.sym} 1600 -340 0 0 {name=D8 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -310 0 1 {name=l121 lab=d8}
C {sg13g2_pr/rppd.sym} 1600 -260 0 0 {name=D9 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -230 0 1 {name=l122 lab=d9}
C {sg13g2_pr/rppd.sym} 1600 -180 0 0 {name=D10 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -150 0 1 {name=l123 lab=d10}
C {sg13g2_pr/rppd.sym} 1600 -100 0 0 {name=D11 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -70 0 1 {name=l124 lab=d11}
C {sg13g2_pr/rppd.sym} 1600 -20 0 0 {name=D12 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 10 0 1 {name=l125 lab=d12}
C {sg13g2_pr/rppd.sym} 1600 60 0 0 {name=D13 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 90 0 1 {name=l126 lab=d13}
C {sg13g2_pr/rppd.sym} 1600 140 0 0 {name=D14 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 1 {name=l127 lab=d14}
C {sg13g2_pr/rppd.sym} 1600 220 0 0 {name=D15 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 250 0 1 {name=l128 lab=d15}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=D16 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 330 0 1 {name=l129 lab=d16}
C {sg13g2_pr/rppd.sym} 1600 380 0 0 {name=D17 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 410 0 1 {name=l130 lab=d17}
C {sg13g2_pr/rppd.sym} 1600 460 0 0 {name=D18 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 490 0 1 {name=l131 lab=d18}
C {sg13g2_pr/rppd.sym} 1600 540 0 0 {name=D19 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 1 {name=l132 lab=d19}
C {sg13g2_pr/rppd.sym} 1600 620 0 0 {name=D20 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 650 0 1 {name=l133 lab=d20}
C {sg13g2_pr/rppd.sym} 1600 700 0 0 {name=D21 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 730 0 1 {name=l134 lab=low}
C {sg13g2_pr/rppd.sym} 1600 780 0 0 {name=D22 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 810 0 1 {name=l135 lab=d22}
C {sg13g2_pr/rppd.sym} 1600 860 0 0 {name=D23 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 890 0 1 {name=l136 lab=d23}
C {sg13g2_pr/rppd.sym} 1600 940 0 0 {name=D24 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 970 0 1 {name=l137 lab=d24}
C {sg13g2_pr/rppd.sym} 1600 1020 0 0 {name=D25 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1050 0 1 {name=l138 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1720 780 0 0 {name=CL model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1720 750 0 1 {name=l139 lab=low}
C {lab_pin.sym} 1720 810 0 1 {name=l140 lab=gnd}
C {capa.sym} 300 -250 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 300 -280 0 1 {name=l141 lab=rep}
C {lab_pin.sym} 300 -220 0 1 {name=l142 lab=gnd}
C {capa.sym} 420 -250 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 420 -280 0 1 {name=l143 lab=ref}
C {lab_pin.sym} 420 -220 0 1 {name=l144 lab=gnd}
C {capa.sym} 540 -250 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 540 -280 0 1 {name=l145 lab=cp}
C {lab_pin.sym} 540 -220 0 1 {name=l146 lab=gnd}
C {capa.sym} 660 -250 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 660 -280 0 1 {name=l147 lab=cn}
C {lab_pin.sym} 660 -220 0 1 {name=l148 lab=gnd}
C {capa.sym} 780 -250 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 780 -280 0 1 {name=l149 lab=cp2}
C {lab_pin.sym} 780 -220 0 1 {name=l150 lab=gnd}
C {capa.sym} 900 -250 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 900 -280 0 1 {name=l151 lab=cn2}
C {lab_pin.sym} 900 -220 0 1 {name=l152 lab=gnd}
