v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname itail=@itail"
template="name=x1 itail=1.2m"
}
G {}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=dp dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=dn dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ckp dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=ckn dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=qp dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=qn dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=reset dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=rbase dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=ibias dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vcc dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=gnd dir=inout}
T {@symname} -50 -5 0 0 0.25 0.25 {}
T {@name} 80 -95 0 0 0.2 0.2 {}
T {itail=@itail} -30 12 0 0 0.15 0.15 {}
T {dp} -75 -65 0 0 0.15 0.15 {}
T {dn} -75 -45 0 0 0.15 0.15 {}
T {ckp} -75 -25 0 0 0.15 0.15 {}
T {ckn} -75 -5 0 0 0.15 0.15 {}
T {reset} -75 15 0 0 0.15 0.15 {}
T {rbase} -75 35 0 0 0.15 0.15 {}
T {ibias} -75 55 0 0 0.15 0.15 {}
T {qp} 75 -65 0 1 0.15 0.15 {}
T {qn} 75 -45 0 1 0.15 0.15 {}
T {vcc} 5 -77 0 0 0.15 0.15 {}
T {gnd} 5 65 0 0 0.15 0.15 {}
