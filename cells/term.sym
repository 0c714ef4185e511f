v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 -70 70 70 70 {}
L 4 -70 -70 -70 70 {}
L 4 70 -70 70 70 {}
B 5 67.5 -42.5 72.5 -37.5 {name=padp dir=inout}
B 5 67.5 -22.5 72.5 -17.5 {name=padn dir=inout}
B 5 67.5 37.5 72.5 42.5 {name=vtt dir=inout}
B 5 -72.5 -42.5 -67.5 -37.5 {name=code0 dir=in}
B 5 -72.5 -22.5 -67.5 -17.5 {name=code1 dir=in}
B 5 -72.5 -2.5 -67.5 2.5 {name=code2 dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=code3 dir=in}
B 5 -72.5 37.5 -67.5 42.5 {name=code4 dir=in}
B 5 -22.5 -72.5 -17.5 -67.5 {name=vcc dir=inout}
B 5 17.5 -72.5 22.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=gnd dir=inout}
T {@symname} -20 -5 0 0 0.25 0.25 {}
T {@name} 70 -85 0 0 0.2 0.2 {}
T {padp} 65 -45 0 1 0.15 0.15 {}
T {padn} 65 -25 0 1 0.15 0.15 {}
T {vtt} 65 35 0 1 0.15 0.15 {}
T {code0} -65 -45 0 0 0.15 0.15 {}
T {code1} -65 -25 0 0 0.15 0.15 {}
T {code2} -65 -5 0 0 0.15 0.15 {}
T {code3} -65 15 0 0 0.15 0.15 {}
T {code4} -65 35 0 0 0.15 0.15 {}
T {vcc} -35 -65 0 0 0.15 0.15 {}
T {vdd} 5 -65 0 0 0.15 0.15 {}
T {gnd} 5 55 0 0 0.15 0.15 {}
