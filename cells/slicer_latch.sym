v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=dp dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=dn dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=ckp dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=ckn dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=qp dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=qn dir=out}
B 5 -22.5 47.5 -17.5 52.5 {name=ibias dir=in}
B 5 -2.5 -52.5 2.5 -47.5 {name=vcc dir=inout}
B 5 17.5 47.5 22.5 52.5 {name=gnd dir=inout}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} 60 -65 0 0 0.2 0.2 {}
T {dp} -55 -35 0 0 0.15 0.15 {}
T {dn} -55 -15 0 0 0.15 0.15 {}
T {ckp} -55 5 0 0 0.15 0.15 {}
T {ckn} -55 25 0 0 0.15 0.15 {}
T {qp} 55 -35 0 1 0.15 0.15 {}
T {qn} 55 -15 0 1 0.15 0.15 {}
T {vcc} 5 -47 0 0 0.15 0.15 {}
T {ibias} -35 35 0 0 0.15 0.15 {}
T {gnd} 15 35 0 0 0.15 0.15 {}
