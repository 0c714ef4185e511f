v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname units=@units"
template="name=x1 units=1"
}
G {}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=b dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=sum dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=ec dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=ibias dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=gnd dir=inout}
T {@symname} -40 0 0 0 0.2 0.2 {}
T {@name} 60 -55 0 0 0.2 0.2 {}
T {units=@units} -40 15 0 0 0.15 0.15 {}
T {b} -55 -25 0 0 0.15 0.15 {}
T {ibias} -55 15 0 0 0.15 0.15 {}
T {sum} 55 -25 0 1 0.15 0.15 {}
T {ec} 55 -5 0 1 0.15 0.15 {}
T {vdd} 5 -35 0 0 0.15 0.15 {}
T {gnd} 5 25 0 0 0.15 0.15 {}
