v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist slicer_front"
template="name=x1"
schematic=slicer_front
spice_sym_def="* slicer_front: from its own cell's netlist"
}
G {}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 140 80 140 {}
L 4 -80 -120 -80 140 {}
L 4 80 -120 80 140 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=inp dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=inn dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=outp dir=out}
B 5 77.5 -82.5 82.5 -77.5 {name=outn dir=out}
B 5 -82.5 -42.5 -77.5 -37.5 {name=thr0 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=thr1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=thr2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=thr3 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=thr4 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=thr5 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=thr6 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=thr7 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=thr8 dir=in}
B 5 -42.5 137.5 -37.5 142.5 {name=ibias dir=in}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vcc dir=inout}
B 5 17.5 -122.5 22.5 -117.5 {name=vdd dir=inout}
B 5 17.5 137.5 22.5 142.5 {name=gnd dir=inout}
T {slicer_front} -45 -30 0 0 0.25 0.25 {}
T {@name} 80 -135 0 0 0.2 0.2 {}
T {inp} -75 -105 0 0 0.15 0.15 {}
T {inn} -75 -85 0 0 0.15 0.15 {}
T {thr0} -75 -45 0 0 0.15 0.15 {}
T {thr1} -75 -25 0 0 0.15 0.15 {}
T {thr2} -75 -5 0 0 0.15 0.15 {}
T {thr3} -75 15 0 0 0.15 0.15 {}
T {thr4} -75 35 0 0 0.15 0.15 {}
T {thr5} -75 55 0 0 0.15 0.15 {}
T {thr6} -75 75 0 0 0.15 0.15 {}
T {thr7} -75 95 0 0 0.15 0.15 {}
T {thr8} -75 115 0 0 0.15 0.15 {}
T {outp} 75 -105 0 1 0.15 0.15 {}
T {outn} 75 -85 0 1 0.15 0.15 {}
T {vcc} -35 -115 0 0 0.15 0.15 {}
T {vdd} 5 -115 0 0 0.15 0.15 {}
T {ibias} -55 125 0 0 0.15 0.15 {}
T {gnd} 5 125 0 0 0.15 0.15 {}
