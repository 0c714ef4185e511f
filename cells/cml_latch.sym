v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname itail=@itail"
template="name=x1 itail=1.2m"
}
G {}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 -70 60 70 60 {}
L 4 -70 -60 -70 60 {}
L 4 70 -60 70 60 {}
B 5 -72.5 -42.5 -67.5 -37.5 {name=dp dir=in}
B 5 -72.5 -22.5 -67.5 -17.5 {name=dn dir=in}
B 5 -72.5 -2.5 -67.5 2.5 {name=ckp dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=ckn dir=in}
B 5 67.5 -42.5 72.5 -37.5 {name=qp dir=out}
B 5 67.5 -22.5 72.5 -17.5 {name=qn dir=out}
B 5 -72.5 37.5 -67.5 42.5 {name=ibias dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vcc dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=gnd dir=inout}
T {@symname} -30 -5 0 0 0.25 0.25 {}
T {@name} 70 -75 0 0 0.2 0.2 {}
T {itail=@itail} -30 12 0 0 0.15 0.15 {}
T {dp} -65 -45 0 0 0.15 0.15 {}
T {dn} -65 -25 0 0 0.15 0.15 {}
T {ckp} -65 -5 0 0 0.15 0.15 {}
T {ckn} -65 15 0 0 0.15 0.15 {}
T {ibias} -65 35 0 0 0.15 0.15 {}
T {qp} 65 -45 0 1 0.15 0.15 {}
T {qn} 65 -25 0 1 0.15 0.15 {}
T {vcc} 5 -57 0 0 0.15 0.15 {}
T {gnd} 5 45 0 0 0.15 0.15 {}
