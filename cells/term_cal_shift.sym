v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XS0"
}
G {}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 -50 40 50 40 {}
L 4 -50 -40 -50 40 {}
L 4 50 -40 50 40 {}
L 4 -60 -20 -50 -20 {}
L 4 50 0 60 0 {}
L 4 -60 20 -50 20 {}
L 4 -20 -50 -20 -40 {}
L 4 20 -50 20 -40 {}
L 4 0 40 0 50 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=code dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=gate dir=out}
B 5 -62.5 17.5 -57.5 22.5 {name=low dir=inout}
B 5 -22.5 -52.5 -17.5 -47.5 {name=vcc dir=inout}
B 5 17.5 -52.5 22.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=gnd dir=inout}
T {shift} -15 -5 0 0 0.2 0.2 {}
T {@name} 52 -55 0 0 0.15 0.15 {}
T {code} -46 -27 0 0 0.12 0.12 {}
T {low} -46 13 0 0 0.12 0.12 {}
T {gate} 46 -7 0 1 0.12 0.12 {}
T {vcc} -32 -37 0 0 0.12 0.12 {}
T {vdd} 8 -37 0 0 0.12 0.12 {}
T {gnd} 4 25 0 0 0.12 0.12 {}
