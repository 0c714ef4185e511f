v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {term: trimmed 100 ohm differential termination} -700 -620 0 0 0.35 0.35 {}
T {gate levels, shared by both pads} 40 -520 0 0 0.2 0.2 {}
T {per side: 73.5 ohm fixed, binary legs of 0.4 mS per code in parallel;
code 16 gives 50 ohm, one code moves the pair by about 2 ohm} -700 -320 0 0 0.2 0.2 {}
T {leg: 1.94 k rppd units (m = 2^k) and its switch;
the switch is 0.56 k x 2^-k of the leg at typ,
its width scales with the leg: every leg moves alike over the corners} 40 -320 0 0 0.2 0.2 {}
T {fixed leg, 73.5 ohm} -160 -40 0 0 0.2 0.2 {}
T {padp trim legs} 40 -270 0 0 0.2 0.2 {}
T {switches: 7 k x um on at typ, well on vtt} 1000 -260 0 0 0.2 0.2 {}
T {fixed leg, 73.5 ohm} -160 260 0 0 0.2 0.2 {}
T {padn trim legs} 40 30 0 0 0.2 0.2 {}
T {wire est} 1280 -40 0 0 0.2 0.2 {}
T {MOS junction areas from the kit model (pre_layout)} -700 420 0 0 0.2 0.2 {}
C {iopin.sym} -680 -560 0 0 {name=p1 lab=padp}
C {iopin.sym} -680 -530 0 0 {name=p2 lab=padn}
C {iopin.sym} -680 -500 0 0 {name=p3 lab=vtt}
C {ipin.sym} -680 -470 0 0 {name=p4 lab=code0}
C {ipin.sym} -680 -440 0 0 {name=p5 lab=code1}
C {ipin.sym} -680 -410 0 0 {name=p6 lab=code2}
C {ipin.sym} -680 -380 0 0 {name=p7 lab=code3}
C {ipin.sym} -680 -350 0 0 {name=p8 lab=code4}
C {iopin.sym} -560 -560 0 0 {name=p9 lab=vcc}
C {iopin.sym} -560 -530 0 0 {name=p10 lab=vdd}
C {iopin.sym} -560 -500 0 0 {name=p11 lab=gnd}
C {term_shift.sym} 100 -440 0 0 {name=XS0}
C {lab_pin.sym} 40 -440 0 0 {name=l1 lab=code0}
C {lab_pin.sym} 160 -440 0 1 {name=l2 lab=g0}
C {lab_pin.sym} 80 -480 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 120 -480 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 100 -400 0 0 {name=l5 lab=gnd}
C {term_shift.sym} 300 -440 0 0 {name=XS1}
C {lab_pin.sym} 240 -440 0 0 {name=l6 lab=code1}
C {lab_pin.sym} 360 -440 0 1 {name=l7 lab=g1}
C {lab_pin.sym} 280 -480 0 0 {name=l8 lab=vcc}
C {lab_pin.sym} 320 -480 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 300 -400 0 0 {name=l10 lab=gnd}
C {term_shift.sym} 500 -440 0 0 {name=XS2}
C {lab_pin.sym} 440 -440 0 0 {name=l11 lab=code2}
C {lab_pin.sym} 560 -440 0 1 {name=l12 lab=g2}
C {lab_pin.sym} 480 -480 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 520 -480 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 500 -400 0 0 {name=l15 lab=gnd}
C {term_shift.sym} 700 -440 0 0 {name=XS3}
C {lab_pin.sym} 640 -440 0 0 {name=l16 lab=code3}
C {lab_pin.sym} 760 -440 0 1 {name=l17 lab=g3}
C {lab_pin.sym} 680 -480 0 0 {name=l18 lab=vcc}
C {lab_pin.sym} 720 -480 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 700 -400 0 0 {name=l20 lab=gnd}
C {term_shift.sym} 900 -440 0 0 {name=XS4}
C {lab_pin.sym} 840 -440 0 0 {name=l21 lab=code4}
C {lab_pin.sym} 960 -440 0 1 {name=l22 lab=g4}
C {lab_pin.sym} 880 -480 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 920 -480 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 900 -400 0 0 {name=l25 lab=gnd}
C {sg13g2_pr/rppd.sym} -100 -110 0 0 {name=RPF w=10u l=2.567u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -140 0 0 {name=l26 lab=padp}
C {lab_pin.sym} -100 -80 0 0 {name=l27 lab=vtt}
N 100 -170 100 -140 {lab=sp0}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -200 0 0 {name=MP0 l=0.4u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -230 0 0 {name=l28 lab=vtt}
C {lab_pin.sym} 60 -200 0 0 {name=l29 lab=g0}
C {lab_pin.sym} 100 -200 0 1 {name=l30 lab=vtt}
C {lab_pin.sym} 100 -155 0 1 {name=l31 lab=sp0}
C {sg13g2_pr/rppd.sym} 100 -110 2 0 {name=RP0 w=1u l=7.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -80 0 0 {name=l32 lab=padp}
N 300 -170 300 -140 {lab=sp1}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -200 0 0 {name=MP1 l=0.4u w=25u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l33 lab=vtt}
C {lab_pin.sym} 260 -200 0 0 {name=l34 lab=g1}
C {lab_pin.sym} 300 -200 0 1 {name=l35 lab=vtt}
C {lab_pin.sym} 300 -155 0 1 {name=l36 lab=sp1}
C {sg13g2_pr/rppd.sym} 300 -110 2 0 {name=RP1 w=1u l=7.2u model=rppd body=gnd spiceprefix=X b=0 m=2}
C {lab_pin.sym} 300 -80 0 0 {name=l37 lab=padp}
N 500 -170 500 -140 {lab=sp2}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -200 0 0 {name=MP2 l=0.4u w=50u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l38 lab=vtt}
C {lab_pin.sym} 460 -200 0 0 {name=l39 lab=g2}
C {lab_pin.sym} 500 -200 0 1 {name=l40 lab=vtt}
C {lab_pin.sym} 500 -155 0 1 {name=l41 lab=sp2}
C {sg13g2_pr/rppd.sym} 500 -110 2 0 {name=RP2 w=1u l=7.2u model=rppd body=gnd spiceprefix=X b=0 m=4}
C {lab_pin.sym} 500 -80 0 0 {name=l42 lab=padp}
N 700 -170 700 -140 {lab=sp3}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -200 0 0 {name=MP3 l=0.4u w=100u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l43 lab=vtt}
C {lab_pin.sym} 660 -200 0 0 {name=l44 lab=g3}
C {lab_pin.sym} 700 -200 0 1 {name=l45 lab=vtt}
C {lab_pin.sym} 700 -155 0 1 {name=l46 lab=sp3}
C {sg13g2_pr/rppd.sym} 700 -110 2 0 {name=RP3 w=1u l=7.2u model=rppd body=gnd spiceprefix=X b=0 m=8}
C {lab_pin.sym} 700 -80 0 0 {name=l47 lab=padp}
N 900 -170 900 -140 {lab=sp4}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -200 0 0 {name=MP4 l=0.4u w=200u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l48 lab=vtt}
C {lab_pin.sym} 860 -200 0 0 {name=l49 lab=g4}
C {lab_pin.sym} 900 -200 0 1 {name=l50 lab=vtt}
C {lab_pin.sym} 900 -155 0 1 {name=l51 lab=sp4}
C {sg13g2_pr/rppd.sym} 900 -110 2 0 {name=RP4 w=1u l=7.2u model=rppd body=gnd spiceprefix=X b=0 m=16}
C {lab_pin.sym} 900 -80 0 0 {name=l52 lab=padp}
C {sg13g2_pr/rppd.sym} -100 190 0 0 {name=RNF w=10u l=2.567u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 160 0 0 {name=l53 lab=padn}
C {lab_pin.sym} -100 220 0 0 {name=l54 lab=vtt}
N 100 130 100 160 {lab=sn0}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 100 0 0 {name=MN0 l=0.4u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l55 lab=vtt}
C {lab_pin.sym} 60 100 0 0 {name=l56 lab=g0}
C {lab_pin.sym} 100 100 0 1 {name=l57 lab=vtt}
C {lab_pin.sym} 100 145 0 1 {name=l58 lab=sn0}
C {sg13g2_pr/rppd.sym} 100 190 2 0 {name=RN0 w=1u l=7.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 220 0 0 {name=l59 lab=padn}
N 300 130 300 160 {lab=sn1}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 100 0 0 {name=MN1 l=0.4u w=25u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 70 0 0 {name=l60 lab=vtt}
C {lab_pin.sym} 260 100 0 0 {name=l61 lab=g1}
C {lab_pin.sym} 300 100 0 1 {name=l62 lab=vtt}
C {lab_pin.sym} 300 145 0 1 {name=l63 lab=sn1}
C {sg13g2_pr/rppd.sym} 300 190 2 0 {name=RN1 w=1u l=7.2u model=rppd body=gnd spiceprefix=X b=0 m=2}
C {lab_pin.sym} 300 220 0 0 {name=l64 lab=padn}
N 500 130 500 160 {lab=sn2}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 100 0 0 {name=MN2 l=0.4u w=50u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l65 lab=vtt}
C {lab_pin.sym} 460 100 0 0 {name=l66 lab=g2}
C {lab_pin.sym} 500 100 0 1 {name=l67 lab=vtt}
C {lab_pin.sym} 500 145 0 1 {name=l68 lab=sn2}
C {sg13g2_pr/rppd.sym} 500 190 2 0 {name=RN2 w=1u l=7.2u model=rppd body=gnd spiceprefix=X b=0 m=4}
C {lab_pin.sym} 500 220 0 0 {name=l69 lab=padn}
N 700 130 700 160 {lab=sn3}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 100 0 0 {name=MN3 l=0.4u w=100u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 70 0 0 {name=l70 lab=vtt}
C {lab_pin.sym} 660 100 0 0 {name=l71 lab=g3}
C {lab_pin.sym} 700 100 0 1 {name=l72 lab=vtt}
C {lab_pin.sym} 700 145 0 1 {name=l73 lab=sn3}
C {sg13g2_pr/rppd.sym} 700 190 2 0 {name=RN3 w=1u l=7.2u model=rppd body=gnd spiceprefix=X b=0 m=8}
C {lab_pin.sym} 700 220 0 0 {name=l74 lab=padn}
N 900 130 900 160 {lab=sn4}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 100 0 0 {name=MN4 l=0.4u w=200u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l75 lab=vtt}
C {lab_pin.sym} 860 100 0 0 {name=l76 lab=g4}
C {lab_pin.sym} 900 100 0 1 {name=l77 lab=vtt}
C {lab_pin.sym} 900 145 0 1 {name=l78 lab=sn4}
C {sg13g2_pr/rppd.sym} 900 190 2 0 {name=RN4 w=1u l=7.2u model=rppd body=gnd spiceprefix=X b=0 m=16}
C {lab_pin.sym} 900 220 0 0 {name=l79 lab=padn}
C {capa.sym} 1300 -110 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 1300 -140 0 0 {name=l80 lab=padp}
C {lab_pin.sym} 1300 -80 0 0 {name=l81 lab=gnd}
C {capa.sym} 1400 190 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 1400 160 0 0 {name=l82 lab=padn}
C {lab_pin.sym} 1400 220 0 0 {name=l83 lab=gnd}
