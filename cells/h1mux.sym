v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname itail=@itail"
template="name=x1 itail=1.2m"
}
G {}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 -70 70 70 70 {}
L 4 -70 -70 -70 70 {}
L 4 70 -70 70 70 {}
B 5 -72.5 -52.5 -67.5 -47.5 {name=ap dir=in}
B 5 -72.5 -32.5 -67.5 -27.5 {name=an dir=in}
B 5 -72.5 -12.5 -67.5 -7.5 {name=bp dir=in}
B 5 -72.5 7.5 -67.5 12.5 {name=bn dir=in}
B 5 -72.5 27.5 -67.5 32.5 {name=selp dir=in}
B 5 -72.5 47.5 -67.5 52.5 {name=seln dir=in}
B 5 67.5 -52.5 72.5 -47.5 {name=outp dir=out}
B 5 67.5 -32.5 72.5 -27.5 {name=outn dir=out}
B 5 67.5 47.5 72.5 52.5 {name=ibias dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=vcc dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=gnd dir=inout}
T {@symname} -30 -5 0 0 0.25 0.25 {}
T {@name} 70 -85 0 0 0.2 0.2 {}
T {itail=@itail} -30 12 0 0 0.15 0.15 {}
T {ap} -65 -55 0 0 0.15 0.15 {}
T {an} -65 -35 0 0 0.15 0.15 {}
T {bp} -65 -15 0 0 0.15 0.15 {}
T {bn} -65 5 0 0 0.15 0.15 {}
T {selp} -65 25 0 0 0.15 0.15 {}
T {seln} -65 45 0 0 0.15 0.15 {}
T {outp} 65 -55 0 1 0.15 0.15 {}
T {outn} 65 -35 0 1 0.15 0.15 {}
T {ibias} 65 45 0 1 0.15 0.15 {}
T {vcc} 5 -67 0 0 0.15 0.15 {}
T {gnd} 5 55 0 0 0.15 0.15 {}
