v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=code dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=gate dir=out}
B 5 -22.5 -42.5 -17.5 -37.5 {name=vcc dir=inout}
B 5 17.5 -42.5 22.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=gnd dir=inout}
T {@symname} -35 10 0 0 0.2 0.2 {}
T {@name} 60 -55 0 0 0.2 0.2 {}
T {code} -55 -5 0 0 0.15 0.15 {}
T {gate} 55 -5 0 1 0.15 0.15 {}
T {vcc} -35 -35 0 0 0.15 0.15 {}
T {vdd} 5 -35 0 0 0.15 0.15 {}
T {gnd} 5 25 0 0 0.15 0.15 {}
