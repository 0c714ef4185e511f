v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {term_cal_sink: one mirror unit} -200 -180 0 0 0.3 0.3 {}
T {50 uA, 1.05 V across R:
keeps the output's VCE under 1.5 V
at fast with every leg on} 60 -20 0 0 0.2 0.2 {}
C {iopin.sym} -180 -120 0 0 {name=p1 lab=c}
C {ipin.sym} -180 -90 0 0 {name=p2 lab=b}
C {iopin.sym} -180 -60 0 0 {name=p3 lab=gnd}
N 20 -10 20 10 {lab=e}
C {sg13g2_pr/npn13G2.sym} 0 -40 0 0 {name=Q model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=c}
C {lab_pin.sym} -20 -40 0 0 {name=l2 lab=b}
C {lab_pin.sym} 20 -40 0 1 {name=l3 lab=gnd}
C {sg13g2_pr/rppd.sym} 20 40 0 0 {name=R w=0.5u l=40.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 10 0 1 {name=l4 lab=e}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=gnd}
