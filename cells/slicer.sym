v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 160 80 160 {}
L 4 -80 -140 -80 160 {}
L 4 80 -140 80 160 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=inp dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=inn dir=in}
B 5 -82.5 -72.5 -77.5 -67.5 {name=ckp dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=ckn dir=in}
B 5 77.5 -122.5 82.5 -117.5 {name=qp dir=out}
B 5 77.5 -102.5 82.5 -97.5 {name=qn dir=out}
B 5 -82.5 -22.5 -77.5 -17.5 {name=thr0 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=thr1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=thr2 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=thr3 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=thr4 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=thr5 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=thr6 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=thr7 dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=thr8 dir=in}
B 5 77.5 137.5 82.5 142.5 {name=range dir=in}
B 5 -42.5 157.5 -37.5 162.5 {name=ibias dir=in}
B 5 -22.5 -142.5 -17.5 -137.5 {name=vcc dir=inout}
B 5 17.5 -142.5 22.5 -137.5 {name=vdd dir=inout}
B 5 17.5 157.5 22.5 162.5 {name=gnd dir=inout}
T {@symname} -30 -30 0 0 0.25 0.25 {}
T {@name} 80 -155 0 0 0.2 0.2 {}
T {inp} -75 -125 0 0 0.15 0.15 {}
T {inn} -75 -105 0 0 0.15 0.15 {}
T {ckp} -75 -75 0 0 0.15 0.15 {}
T {ckn} -75 -55 0 0 0.15 0.15 {}
T {thr0} -75 -25 0 0 0.15 0.15 {}
T {thr1} -75 -5 0 0 0.15 0.15 {}
T {thr2} -75 15 0 0 0.15 0.15 {}
T {thr3} -75 35 0 0 0.15 0.15 {}
T {thr4} -75 55 0 0 0.15 0.15 {}
T {thr5} -75 75 0 0 0.15 0.15 {}
T {thr6} -75 95 0 0 0.15 0.15 {}
T {thr7} -75 115 0 0 0.15 0.15 {}
T {thr8} -75 135 0 0 0.15 0.15 {}
T {qp} 75 -125 0 1 0.15 0.15 {}
T {qn} 75 -105 0 1 0.15 0.15 {}
T {range} 75 135 0 1 0.15 0.15 {}
T {vcc} -35 -135 0 0 0.15 0.15 {}
T {vdd} 5 -135 0 0 0.15 0.15 {}
T {ibias} -55 145 0 0 0.15 0.15 {}
T {gnd} 5 145 0 0 0.15 0.15 {}
