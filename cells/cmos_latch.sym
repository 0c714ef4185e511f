v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname k=@k storage_pmos=@storage_pmos"
template="name=x1 k=1 storage_pmos=1u"
}
G {}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=d dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=clk dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=clkb dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=q dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=gnd dir=inout}
T {@symname} -30 -15 0 0 0.25 0.25 {}
T {@name} 60 -55 0 0 0.2 0.2 {}
T {k=@k storage_pmos=@storage_pmos} -10 12 0 0 0.12 0.12 {}
T {d} -55 -35 0 0 0.15 0.15 {}
T {clk} -55 -5 0 0 0.15 0.15 {}
T {clkb} -55 15 0 0 0.15 0.15 {}
T {q} 55 -35 0 1 0.15 0.15 {}
T {vdd} 5 -37 0 0 0.15 0.15 {}
T {gnd} 5 25 0 0 0.15 0.15 {}
