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
B 5 -62.5 -32.5 -57.5 -27.5 {name=clk dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=clkb dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=reset dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=q dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=qb dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=gnd dir=inout}
T {@symname} -30 -5 0 0 0.25 0.25 {}
T {@name} 60 -55 0 0 0.2 0.2 {}
T {clk} -55 -35 0 0 0.15 0.15 {}
T {clkb} -55 -15 0 0 0.15 0.15 {}
T {reset} -55 25 0 0 0.15 0.15 {}
T {q} 55 -35 0 1 0.15 0.15 {}
T {qb} 55 -15 0 1 0.15 0.15 {}
T {vdd} 5 -37 0 0 0.15 0.15 {}
T {gnd} 5 25 0 0 0.15 0.15 {}
