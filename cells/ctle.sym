v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=inp dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inn dir=in}
B 5 57.5 -42.5 62.5 -37.5 {name=outp dir=out}
B 5 57.5 -22.5 62.5 -17.5 {name=outn dir=out}
B 5 -62.5 7.5 -57.5 12.5 {name=boost0 dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=boost1 dir=in}
B 5 -62.5 47.5 -57.5 52.5 {name=boost2 dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=ibias dir=in}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vcc dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=vdd dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=gnd dir=inout}
T {@symname} -20 -5 0 0 0.25 0.25 {}
T {@name} 60 -75 0 0 0.2 0.2 {}
T {inp} -55 -45 0 0 0.15 0.15 {}
T {inn} -55 -25 0 0 0.15 0.15 {}
T {boost0} -55 5 0 0 0.15 0.15 {}
T {boost1} -55 25 0 0 0.15 0.15 {}
T {boost2} -55 45 0 0 0.15 0.15 {}
T {outp} 55 -45 0 1 0.15 0.15 {}
T {outn} 55 -25 0 1 0.15 0.15 {}
T {vcc} -35 -55 0 0 0.15 0.15 {}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {ibias} -35 45 0 0 0.15 0.15 {}
T {gnd} 5 45 0 0 0.15 0.15 {}
