v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: tail gate line and termination centre} -300 -400 0 0 0.35 0.35 {}
T {vdd not used inside} -180 -185 0 0 0.2 0.2 {}
T {reference diode, 100 uA at 37 uA/um
The tails sit at 0.5 V and more of drain,
where channel-length modulation gives them
about 8 % more current per micron than the
diode, so they land near 40 uA/um
(43 uA/um with a 2.5 um diode).} -300 60 0 0 0.2 0.2 {}
T {gate line filter
2 k and 2 x 1.8 pF (about 7 ns)} 140 -130 0 0 0.2 0.2 {}
T {vtt = 5/6 vcc from six 2 k units,
210 uA at typ. Near 2.08 V rather than
1.7 V, so the CTLE input pair stays under
1.5 V collector to emitter at the fast
corner (note: Termination centre raised
from 1.7 V to 5/6 of vcc).} 540 -60 0 0 0.2 0.2 {}
T {vtt decoupling, 4 x 3 pF
common-mode return of both pads} 620 -300 0 0 0.2 0.2 {}
T {wire est} 960 -240 0 0 0.2 0.2 {}
T {MOS junction areas from the kit model (pre_layout)} -300 220 0 0 0.2 0.2 {}
C {ipin.sym} -280 -340 0 0 {name=p1 lab=iref}
C {opin.sym} -240 -310 0 0 {name=p2 lab=vbn}
C {opin.sym} -240 -280 0 0 {name=p3 lab=vtt}
C {iopin.sym} -280 -250 0 0 {name=p4 lab=vcc}
C {iopin.sym} -280 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -280 -190 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD l=0.5u w=2.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -50 20 -30 {lab=iref}
N -40 -50 20 -50 {lab=iref}
N -40 -50 -40 0 {lab=iref}
N -40 0 -20 0 {lab=iref}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=gnd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=gnd}
C {sg13g2_pr/rppd.sym} 120 -60 0 0 {name=RF w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -90 0 0 {name=l4 lab=iref}
N 120 -30 120 -20 {lab=vbn}
N 120 -20 220 -20 {lab=vbn}
N 220 -20 300 -20 {lab=vbn}
C {lab_pin.sym} 120 -20 0 0 {name=l5 lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 220 10 0 0 {name=CB1 model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 220 40 0 0 {name=l6 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 300 10 0 0 {name=CB2 model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 300 40 0 0 {name=l7 lab=gnd}
C {sg13g2_pr/rppd.sym} 500 -240 0 0 {name=RT1 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -270 0 0 {name=l8 lab=vcc}
N 500 -210 500 -200 {lab=vtt}
N 500 -200 500 -190 {lab=vtt}
N 500 -200 620 -200 {lab=vtt}
N 620 -200 700 -200 {lab=vtt}
N 700 -200 780 -200 {lab=vtt}
N 780 -200 860 -200 {lab=vtt}
C {lab_pin.sym} 500 -200 0 0 {name=l9 lab=vtt}
C {sg13g2_pr/rppd.sym} 500 -160 0 0 {name=RB1 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 500 -130 500 -110 {lab=b1}
C {lab_pin.sym} 500 -120 0 0 {name=l10 lab=b1}
C {sg13g2_pr/rppd.sym} 500 -80 0 0 {name=RB2 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 500 -50 500 -30 {lab=b2}
C {lab_pin.sym} 500 -40 0 0 {name=l11 lab=b2}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RB3 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 500 30 500 50 {lab=b3}
C {lab_pin.sym} 500 40 0 0 {name=l12 lab=b3}
C {sg13g2_pr/rppd.sym} 500 80 0 0 {name=RB4 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 500 110 500 130 {lab=b4}
C {lab_pin.sym} 500 120 0 0 {name=l13 lab=b4}
C {sg13g2_pr/rppd.sym} 500 160 0 0 {name=RB5 w=1u l=7.43u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 190 0 0 {name=l14 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 620 -170 0 0 {name=CT1 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 620 -140 0 0 {name=l15 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 700 -170 0 0 {name=CT2 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -140 0 0 {name=l16 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 780 -170 0 0 {name=CT3 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -140 0 0 {name=l17 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 860 -170 0 0 {name=CT4 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 860 -140 0 0 {name=l18 lab=gnd}
C {capa.sym} 960 -170 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 960 -200 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 960 -140 0 0 {name=l20 lab=gnd}
C {capa.sym} 1040 -170 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 1040 -200 0 0 {name=l21 lab=vtt}
C {lab_pin.sym} 1040 -140 0 0 {name=l22 lab=gnd}
