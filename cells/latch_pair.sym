v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=ap dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=an dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=bp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=bn dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ckp dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=ckn dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=selp dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=seln dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=outp dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=outn dir=out}
B 5 77.5 77.5 82.5 82.5 {name=ibias dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vcc dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=gnd dir=inout}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name} 80 -115 0 0 0.2 0.2 {}
T {ap} -75 -85 0 0 0.15 0.15 {}
T {an} -75 -65 0 0 0.15 0.15 {}
T {bp} -75 -45 0 0 0.15 0.15 {}
T {bn} -75 -25 0 0 0.15 0.15 {}
T {ckp} -75 15 0 0 0.15 0.15 {}
T {ckn} -75 35 0 0 0.15 0.15 {}
T {selp} -75 55 0 0 0.15 0.15 {}
T {seln} -75 75 0 0 0.15 0.15 {}
T {outp} 75 -85 0 1 0.15 0.15 {}
T {outn} 75 -65 0 1 0.15 0.15 {}
T {ibias} 75 75 0 1 0.15 0.15 {}
T {vcc} 5 -97 0 0 0.15 0.15 {}
T {gnd} 5 85 0 0 0.15 0.15 {}
