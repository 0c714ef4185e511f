v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XM1"
}
G {}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 -30 30 30 30 {}
L 4 -30 -30 -30 30 {}
L 4 30 -30 30 30 {}
L 4 0 -40 0 -30 {}
L 4 -40 0 -30 0 {}
L 4 0 30 0 40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=c dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=b dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=gnd dir=inout}
T {sink} -12 -8 0 0 0.15 0.15 {}
T {@name} 32 -28 0 0 0.15 0.15 {}
T {c} 4 -28 0 0 0.12 0.12 {}
T {b} -27 -8 0 0 0.12 0.12 {}
