v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {term_cal_fixed32: four fixed8 in series} -200 -320 0 0 0.3 0.3 {}
C {iopin.sym} -180 -260 0 0 {name=p1 lab=a}
C {iopin.sym} -180 -230 0 0 {name=p2 lab=b}
C {iopin.sym} -180 -200 0 0 {name=p3 lab=gnd}
N 0 -130 0 -110 {lab=m1}
N 0 -10 0 10 {lab=m2}
N 0 110 0 130 {lab=m3}
C {term_cal_fixed8.sym} 0 -180 0 0 {name=X1}
C {term_cal_fixed8.sym} 0 -60 0 0 {name=X2}
C {term_cal_fixed8.sym} 0 60 0 0 {name=X3}
C {term_cal_fixed8.sym} 0 180 0 0 {name=X4}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=a}
C {lab_pin.sym} 30 -180 0 1 {name=l2 lab=gnd}
C {lab_pin.sym} 0 -110 0 0 {name=l3 lab=m1}
C {lab_pin.sym} 30 -60 0 1 {name=l4 lab=gnd}
C {lab_pin.sym} 0 10 0 0 {name=l5 lab=m2}
C {lab_pin.sym} 30 60 0 1 {name=l6 lab=gnd}
C {lab_pin.sym} 0 130 0 0 {name=l7 lab=m3}
C {lab_pin.sym} 30 180 0 1 {name=l8 lab=gnd}
C {lab_pin.sym} 0 230 0 1 {name=l9 lab=b}
