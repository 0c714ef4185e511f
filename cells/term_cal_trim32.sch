v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {term_cal_trim32: two trim16 in series} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} -180 -140 0 0 {name=p1 lab=a}
C {iopin.sym} -180 -110 0 0 {name=p2 lab=b}
C {iopin.sym} -180 -80 0 0 {name=p3 lab=gnd}
N 0 -10 0 10 {lab=m}
C {term_cal_trim16.sym} 0 -60 0 0 {name=X1}
C {term_cal_trim16.sym} 0 60 0 0 {name=X2}
C {lab_pin.sym} 0 -110 0 1 {name=l1 lab=a}
C {lab_pin.sym} 30 -60 0 1 {name=l2 lab=gnd}
C {lab_pin.sym} 0 10 0 0 {name=l3 lab=m}
C {lab_pin.sym} 30 60 0 1 {name=l4 lab=gnd}
C {lab_pin.sym} 0 110 0 1 {name=l5 lab=b}
