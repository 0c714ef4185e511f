v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname ief=@ief"
template="name=x1 ief=0.5m"
}
G {}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=inp dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=inn dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=outp dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=outn dir=out}
B 5 -62.5 27.5 -57.5 32.5 {name=ibias dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=vcc dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=gnd dir=inout}
T {@symname} -25 -5 0 0 0.25 0.25 {}
T {@name} 60 -55 0 0 0.2 0.2 {}
T {ief=@ief} -25 12 0 0 0.15 0.15 {}
T {inp} -55 -35 0 0 0.15 0.15 {}
T {inn} -55 -15 0 0 0.15 0.15 {}
T {ibias} -55 25 0 0 0.15 0.15 {}
T {outp} 55 -35 0 1 0.15 0.15 {}
T {outn} 55 -15 0 1 0.15 0.15 {}
T {vcc} 5 -37 0 0 0.15 0.15 {}
T {gnd} 5 25 0 0 0.15 0.15 {}
