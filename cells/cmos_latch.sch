v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmos_latch: static transmission-gate latch, transparent while clk is high} -300 -560 0 0 0.35 0.35 {}
T {k scales every width: 2 for the 1 GHz stage, 1 below it
storage_pmos: y's pull-up per unit of k, 0.4u in the 1 GHz stage
Every node is driven by a gate at all times, so no clock edge can kick a floating
node past the rails; the dynamic (TSPC) latch put 1.47 V across its clocked NMOS at fast.} -300 -510 0 0 0.2 0.2 {}
T {input gate, open while clk is high} -60 -380 0 0 0.2 0.2 {}
T {storage inverters, y drives only q} 160 -380 0 0 0.2 0.2 {}
T {A fast rise of y kicks q above vdd through the output
inverter's gate-drain capacitance before its nmos pulls q down.
In the 1 GHz stage x follows the data line's sharp edge, and with
a 1u pull-up q reached 53 mV over vdd at fast; 0.4u slows the rise.
A smaller output inverter does not help: its capacitance
and its drive shrink together.} 160 -90 0 0 0.2 0.2 {}
T {feedback gate from q, closed while clk high
minimum width: it only holds x} 560 -380 0 0 0.2 0.2 {}
T {wire est} 800 -380 0 0 0.2 0.2 {}
T {MOS junction areas from the kit model (pre_layout)} -300 20 0 0 0.2 0.2 {}
C {ipin.sym} -280 -320 0 0 {name=p1 lab=d}
C {ipin.sym} -280 -290 0 0 {name=p2 lab=clk}
C {ipin.sym} -280 -260 0 0 {name=p3 lab=clkb}
C {opin.sym} -240 -230 0 0 {name=p4 lab=q}
C {iopin.sym} -280 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -280 -170 0 0 {name=p6 lab=gnd}
N 20 -270 20 -190 {lab=d}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=\{k*0.6u\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=x}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=clkb}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -230 0 0 {name=l4 lab=d}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MN1 l=0.13u w=\{k*0.6u\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -160 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 20 -160 0 1 {name=l6 lab=gnd}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=x}
N 220 -270 220 -190 {lab=y}
N 180 -300 180 -160 {lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP2 l=0.13u w=\{k*storage_pmos\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -230 0 0 {name=l10 lab=x}
C {lab_pin.sym} 220 -230 0 1 {name=l11 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=MN2 l=0.13u w=\{k*0.5u\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -160 0 1 {name=l12 lab=gnd}
C {lab_pin.sym} 220 -130 0 1 {name=l13 lab=gnd}
N 420 -270 420 -190 {lab=q}
N 380 -300 380 -160 {lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP3 l=0.13u w=\{k*1.6u\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 380 -230 0 0 {name=l16 lab=y}
C {lab_pin.sym} 420 -230 0 1 {name=l17 lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -160 0 0 {name=MN3 l=0.13u w=\{k*0.8u\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -160 0 1 {name=l18 lab=gnd}
C {lab_pin.sym} 420 -130 0 1 {name=l19 lab=gnd}
N 620 -270 620 -190 {lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP4 l=0.13u w=\{k*0.3u\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l20 lab=x}
C {lab_pin.sym} 580 -300 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 620 -300 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 620 -230 0 1 {name=l23 lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 0 {name=MN4 l=0.13u w=\{k*0.3u\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -160 0 0 {name=l24 lab=clkb}
C {lab_pin.sym} 620 -160 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} 620 -130 0 1 {name=l26 lab=x}
C {capa.sym} 820 -300 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 820 -330 0 0 {name=l27 lab=x}
C {lab_pin.sym} 820 -270 0 0 {name=l28 lab=gnd}
C {capa.sym} 900 -300 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 900 -330 0 0 {name=l29 lab=y}
C {lab_pin.sym} 900 -270 0 0 {name=l30 lab=gnd}
C {capa.sym} 980 -300 0 0 {name=C3 m=1 value=10f}
C {lab_pin.sym} 980 -330 0 0 {name=l31 lab=q}
C {lab_pin.sym} 980 -270 0 0 {name=l32 lab=gnd}
