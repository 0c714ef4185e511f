v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
G {}
V {}
S {}
E {}
L 4 -20 -40 20 -40 {}
L 4 -20 40 20 40 {}
L 4 -20 -40 -20 40 {}
L 4 20 -40 20 40 {}
L 4 0 -50 0 -40 {}
L 4 0 40 0 50 {}
L 4 20 0 30 0 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=a dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=b dir=inout}
B 5 27.5 -2.5 32.5 2.5 {name=gnd dir=inout}
T {@symname} 25 -38 0 0 0.15 0.15 {}
T {@name} 25 12 0 0 0.15 0.15 {}
T {a} 4 -37 0 0 0.12 0.12 {}
T {b} 4 25 0 0 0.12 0.12 {}
