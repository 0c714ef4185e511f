v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {term_cal_fixed2: two fixed-leg units in series} -200 -160 0 0 0.3 0.3 {}
T {the termination's fixed leg each} 40 -50 0 0 0.2 0.2 {}
C {iopin.sym} -180 -100 0 0 {name=p1 lab=a}
C {iopin.sym} -180 -70 0 0 {name=p2 lab=b}
C {iopin.sym} -180 -40 0 0 {name=p3 lab=gnd}
N 0 -10 0 10 {lab=m}
C {sg13g2_pr/rppd.sym} 0 -40 0 0 {name=R1 w=10u l=2.567u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=R2 w=10u l=2.567u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -70 0 1 {name=l1 lab=a}
C {lab_pin.sym} 0 10 0 1 {name=l2 lab=m}
C {lab_pin.sym} 0 70 0 1 {name=l3 lab=b}
