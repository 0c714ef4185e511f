v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist cml2cmos"
spice_sym_def="* cml2cmos: from its own cell's netlist"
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
B 5 57.5 -42.5 62.5 -37.5 {name=out dir=out}
B 5 57.5 -22.5 62.5 -17.5 {name=outb dir=out}
B 5 -62.5 37.5 -57.5 42.5 {name=ibias dir=in}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vcc dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=gnd dir=inout}
T {cml2cmos} -35 -5 0 0 0.25 0.25 {}
T {netlist from its own cell} -50 12 0 0 0.12 0.12 {}
T {@name} 60 -75 0 0 0.2 0.2 {}
T {inp} -55 -45 0 0 0.15 0.15 {}
T {inn} -55 -25 0 0 0.15 0.15 {}
T {ibias} -55 35 0 0 0.15 0.15 {}
T {out} 55 -45 0 1 0.15 0.15 {}
T {outb} 55 -25 0 1 0.15 0.15 {}
T {vcc} -28 -55 0 0 0.15 0.15 {}
T {vdd} 12 -55 0 0 0.15 0.15 {}
T {gnd} 5 45 0 0 0.15 0.15 {}
