v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slicer: slicer_front and its own CML sampling latch} -400 -300 0 0 0.35 0.35 {}
T {range has no connection: the preamp stays linear
over +-400 mV, so one 2 mV step serves both slicers} -400 240 0 0 0.2 0.2 {}
T {1.2 mA as the retime latches: it drives one mux
input and 10 fF, and the h1 loop keeps its slack
with the slower edge} 200 40 0 0 0.2 0.2 {}
C {ipin.sym} -380 -240 0 0 {name=p1 lab=inp}
C {ipin.sym} -380 -220 0 0 {name=p2 lab=inn}
C {ipin.sym} -380 -200 0 0 {name=p3 lab=ckp}
C {ipin.sym} -380 -180 0 0 {name=p4 lab=ckn}
C {opin.sym} -340 -160 0 0 {name=p5 lab=qp}
C {opin.sym} -340 -140 0 0 {name=p6 lab=qn}
C {ipin.sym} -380 -120 0 0 {name=p7 lab=thr0}
C {ipin.sym} -380 -100 0 0 {name=p8 lab=thr1}
C {ipin.sym} -380 -80 0 0 {name=p9 lab=thr2}
C {ipin.sym} -380 -60 0 0 {name=p10 lab=thr3}
C {ipin.sym} -380 -40 0 0 {name=p11 lab=thr4}
C {ipin.sym} -380 -20 0 0 {name=p12 lab=thr5}
C {ipin.sym} -380 0 0 0 {name=p13 lab=thr6}
C {ipin.sym} -380 20 0 0 {name=p14 lab=thr7}
C {ipin.sym} -380 40 0 0 {name=p15 lab=thr8}
C {ipin.sym} -380 220 0 0 {name=p16 lab=range}
C {ipin.sym} -380 80 0 0 {name=p17 lab=ibias}
C {iopin.sym} -380 100 0 0 {name=p18 lab=vcc}
C {iopin.sym} -380 120 0 0 {name=p19 lab=vdd}
C {iopin.sym} -380 140 0 0 {name=p20 lab=gnd}
C {slicer_front_ext.sym} 0 0 0 0 {name=XF}
C {lab_pin.sym} -80 -100 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -80 -80 0 0 {name=l2 lab=inn}
C {lab_pin.sym} -80 -40 0 0 {name=l3 lab=thr0}
C {lab_pin.sym} -80 -20 0 0 {name=l4 lab=thr1}
C {lab_pin.sym} -80 0 0 0 {name=l5 lab=thr2}
C {lab_pin.sym} -80 20 0 0 {name=l6 lab=thr3}
C {lab_pin.sym} -80 40 0 0 {name=l7 lab=thr4}
C {lab_pin.sym} -80 60 0 0 {name=l8 lab=thr5}
C {lab_pin.sym} -80 80 0 0 {name=l9 lab=thr6}
C {lab_pin.sym} -80 100 0 0 {name=l10 lab=thr7}
C {lab_pin.sym} -80 120 0 0 {name=l11 lab=thr8}
C {lab_pin.sym} -40 140 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} -20 -120 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 20 -120 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 20 140 0 1 {name=l15 lab=gnd}
N 80 -100 240 -100 {lab=ap}
N 80 -80 240 -80 {lab=an}
C {lab_pin.sym} 160 -100 0 0 {name=l16 lab=ap}
C {lab_pin.sym} 160 -80 0 0 {name=l17 lab=an}
C {slicer_latch.sym} 300 -70 0 0 {name=XL}
C {lab_pin.sym} 240 -60 0 0 {name=l18 lab=ckp}
C {lab_pin.sym} 240 -40 0 0 {name=l19 lab=ckn}
C {lab_pin.sym} 360 -100 0 1 {name=l20 lab=qp}
C {lab_pin.sym} 360 -80 0 1 {name=l21 lab=qn}
C {lab_pin.sym} 280 -20 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 300 -120 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 320 -20 0 1 {name=l24 lab=gnd}
