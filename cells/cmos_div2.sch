v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmos_div2: static divide-by-two on the rising clk, reset to q high} -300 -760 0 0 0.35 0.35 {}
T {Two transmission-gate latches in a ring with one inversion, every node driven at all
times; the dynamic (TSPC) divider put 1.36 V across its stacked PMOS at fast.
Reset forces m and z high through the two NOR gates, so both latches agree at either
clock level and z first toggles on the first rising clk after release.} -300 -710 0 0 0.2 0.2 {}
T {master, open while clk is low: m = not z} -40 -600 0 0 0.25 0.25 {}
T {slave, open while clk is high: z = m} -40 -200 0 0 0.25 0.25 {}
T {series pmos twice as wide
keep the edge} 260 -180 0 0 0.2 0.2 {}
T {buffers: q after zb, qb after z} 780 -600 0 0 0.2 0.2 {}
T {wire est} 1000 -380 0 0 0.2 0.2 {}
T {MOS junction areas from the kit model (pre_layout)} -300 220 0 0 0.2 0.2 {}
C {ipin.sym} -280 -520 0 0 {name=p1 lab=clk}
C {ipin.sym} -280 -490 0 0 {name=p2 lab=clkb}
C {ipin.sym} -280 -460 0 0 {name=p3 lab=reset}
C {opin.sym} -240 -430 0 0 {name=p4 lab=q}
C {opin.sym} -240 -400 0 0 {name=p5 lab=qb}
C {iopin.sym} -280 -370 0 0 {name=p6 lab=vdd}
C {iopin.sym} -280 -340 0 0 {name=p7 lab=gnd}
N 20 -410 20 -330 {lab=zb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l1 lab=xm}
C {lab_pin.sym} -20 -440 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -440 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -370 0 0 {name=l4 lab=zb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 20 -300 0 1 {name=l6 lab=gnd}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=xm}
N 220 -490 220 -470 {lab=ymr}
N 220 -410 220 -330 {lab=ym}
N 180 -440 180 -300 {lab=xm}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -520 0 0 {name=MP2R l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -550 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 180 -520 0 0 {name=l9 lab=reset}
C {lab_pin.sym} 220 -520 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 220 -480 0 1 {name=l11 lab=ymr}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -440 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -440 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 180 -370 0 0 {name=l13 lab=xm}
C {lab_pin.sym} 220 -370 0 1 {name=l14 lab=ym}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -300 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 220 -270 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -300 0 0 {name=MN2R l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -330 0 1 {name=l17 lab=ym}
C {lab_pin.sym} 300 -300 0 0 {name=l18 lab=reset}
C {lab_pin.sym} 340 -300 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 340 -270 0 1 {name=l20 lab=gnd}
N 460 -410 460 -330 {lab=m}
N 420 -440 420 -300 {lab=ym}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -440 0 0 {name=MP3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -470 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 460 -440 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 420 -370 0 0 {name=l23 lab=ym}
C {lab_pin.sym} 460 -370 0 1 {name=l24 lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -300 0 0 {name=MN3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -300 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} 460 -270 0 1 {name=l26 lab=gnd}
N 640 -410 640 -330 {lab=m}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -440 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -470 0 1 {name=l27 lab=xm}
C {lab_pin.sym} 600 -440 0 0 {name=l28 lab=clkb}
C {lab_pin.sym} 640 -440 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 640 -370 0 1 {name=l30 lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -300 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -300 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 640 -300 0 1 {name=l32 lab=gnd}
C {lab_pin.sym} 640 -270 0 1 {name=l33 lab=xm}
N 20 -10 20 70 {lab=m}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l34 lab=xs}
C {lab_pin.sym} -20 -40 0 0 {name=l35 lab=clkb}
C {lab_pin.sym} 20 -40 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l37 lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 20 100 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 20 130 0 1 {name=l40 lab=xs}
N 220 -90 220 -70 {lab=zbr}
N 220 -10 220 70 {lab=zb}
N 180 -40 180 100 {lab=xs}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=MP6R l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 180 -120 0 0 {name=l42 lab=reset}
C {lab_pin.sym} 220 -120 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 220 -80 0 1 {name=l44 lab=zbr}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 0 0 {name=MP6 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -40 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 180 30 0 0 {name=l46 lab=xs}
C {lab_pin.sym} 220 30 0 1 {name=l47 lab=zb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 100 0 1 {name=l48 lab=gnd}
C {lab_pin.sym} 220 130 0 1 {name=l49 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 100 0 0 {name=MN6R l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 70 0 1 {name=l50 lab=zb}
C {lab_pin.sym} 300 100 0 0 {name=l51 lab=reset}
C {lab_pin.sym} 340 100 0 1 {name=l52 lab=gnd}
C {lab_pin.sym} 340 130 0 1 {name=l53 lab=gnd}
N 460 -10 460 70 {lab=z}
N 420 -40 420 100 {lab=zb}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -40 0 0 {name=MP7 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -70 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 460 -40 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l56 lab=zb}
C {lab_pin.sym} 460 30 0 1 {name=l57 lab=z}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 100 0 0 {name=MN7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 100 0 1 {name=l58 lab=gnd}
C {lab_pin.sym} 460 130 0 1 {name=l59 lab=gnd}
N 640 -10 640 70 {lab=z}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -40 0 0 {name=MP8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -70 0 1 {name=l60 lab=xs}
C {lab_pin.sym} 600 -40 0 0 {name=l61 lab=clk}
C {lab_pin.sym} 640 -40 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 640 30 0 1 {name=l63 lab=z}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 100 0 0 {name=l64 lab=clkb}
C {lab_pin.sym} 640 100 0 1 {name=l65 lab=gnd}
C {lab_pin.sym} 640 130 0 1 {name=l66 lab=xs}
N 840 -410 840 -330 {lab=q}
N 800 -440 800 -300 {lab=zb}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -440 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -470 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 840 -440 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 800 -370 0 0 {name=l69 lab=zb}
C {lab_pin.sym} 840 -370 0 1 {name=l70 lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -300 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -300 0 1 {name=l71 lab=gnd}
C {lab_pin.sym} 840 -270 0 1 {name=l72 lab=gnd}
N 840 -10 840 70 {lab=qb}
N 800 -40 800 100 {lab=z}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -40 0 0 {name=MP10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -70 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 840 -40 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l75 lab=z}
C {lab_pin.sym} 840 30 0 1 {name=l76 lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 100 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 100 0 1 {name=l77 lab=gnd}
C {lab_pin.sym} 840 130 0 1 {name=l78 lab=gnd}
C {capa.sym} 1020 -300 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 1020 -330 0 0 {name=l79 lab=xm}
C {lab_pin.sym} 1020 -270 0 0 {name=l80 lab=gnd}
C {capa.sym} 1100 -300 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 1100 -330 0 0 {name=l81 lab=ym}
C {lab_pin.sym} 1100 -270 0 0 {name=l82 lab=gnd}
C {capa.sym} 1180 -300 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 1180 -330 0 0 {name=l83 lab=m}
C {lab_pin.sym} 1180 -270 0 0 {name=l84 lab=gnd}
C {capa.sym} 1260 -300 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 1260 -330 0 0 {name=l85 lab=xs}
C {lab_pin.sym} 1260 -270 0 0 {name=l86 lab=gnd}
C {capa.sym} 1020 -100 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1020 -130 0 0 {name=l87 lab=zb}
C {lab_pin.sym} 1020 -70 0 0 {name=l88 lab=gnd}
C {capa.sym} 1100 -100 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 1100 -130 0 0 {name=l89 lab=z}
C {lab_pin.sym} 1100 -70 0 0 {name=l90 lab=gnd}
C {capa.sym} 1180 -100 0 0 {name=C7 m=1 value=10f}
C {lab_pin.sym} 1180 -130 0 0 {name=l91 lab=q}
C {lab_pin.sym} 1180 -70 0 0 {name=l92 lab=gnd}
C {capa.sym} 1260 -100 0 0 {name=C8 m=1 value=10f}
C {lab_pin.sym} 1260 -130 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 1260 -70 0 0 {name=l94 lab=gnd}
