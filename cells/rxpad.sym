v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=pad dir=inout}
B 5 -2.5 -32.5 2.5 -27.5 {name=vcc dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=gnd dir=inout}
T {@symname} -20 -5 0 0 0.25 0.25 {}
T {@name} 40 -45 0 0 0.2 0.2 {}
T {pad} -35 -5 0 0 0.15 0.15 {}
T {vcc} 5 -27 0 0 0.15 0.15 {}
T {gnd} 5 15 0 0 0.15 0.15 {}
