v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -70 -110 70 -110 {}
L 4 -70 110 70 110 {}
L 4 -70 -110 -70 110 {}
L 4 70 -110 70 110 {}
B 5 -72.5 -92.5 -67.5 -87.5 {name=dp dir=in}
B 5 -72.5 -72.5 -67.5 -67.5 {name=dn dir=in}
B 5 67.5 -92.5 72.5 -87.5 {name=xp dir=inout}
B 5 67.5 -72.5 72.5 -67.5 {name=xn dir=inout}
B 5 67.5 -42.5 72.5 -37.5 {name=ec dir=inout}
B 5 -72.5 -42.5 -67.5 -37.5 {name=b0 dir=in}
B 5 -72.5 -22.5 -67.5 -17.5 {name=b1 dir=in}
B 5 -72.5 -2.5 -67.5 2.5 {name=b2 dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=b3 dir=in}
B 5 -72.5 37.5 -67.5 42.5 {name=b4 dir=in}
B 5 -72.5 57.5 -67.5 62.5 {name=b5 dir=in}
B 5 -72.5 77.5 -67.5 82.5 {name=s dir=in}
B 5 -72.5 97.5 -67.5 102.5 {name=ibias dir=in}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=gnd dir=inout}
T {@symname} -10 0 0 0 0.2 0.2 {}
T {@name} 70 -125 0 0 0.2 0.2 {}
T {dp} -65 -95 0 0 0.15 0.15 {}
T {dn} -65 -75 0 0 0.15 0.15 {}
T {b0} -65 -45 0 0 0.15 0.15 {}
T {b1} -65 -25 0 0 0.15 0.15 {}
T {b2} -65 -5 0 0 0.15 0.15 {}
T {b3} -65 15 0 0 0.15 0.15 {}
T {b4} -65 35 0 0 0.15 0.15 {}
T {b5} -65 55 0 0 0.15 0.15 {}
T {s} -65 75 0 0 0.15 0.15 {}
T {ibias} -65 95 0 0 0.15 0.15 {}
T {xp} 65 -95 0 1 0.15 0.15 {}
T {xn} 65 -75 0 1 0.15 0.15 {}
T {ec} 65 -45 0 1 0.15 0.15 {}
T {vdd} 5 -105 0 0 0.15 0.15 {}
T {gnd} 5 95 0 0 0.15 0.15 {}
