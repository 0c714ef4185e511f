v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname iamp=@iamp ief=@ief rterm=@rterm"
template="name=x1 iamp=0.9m ief=1.0m rterm=50"
}
G {}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=ckinp dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=ckinn dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=ckp dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=ckn dir=out}
B 5 -62.5 27.5 -57.5 32.5 {name=ibias dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=vcc dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=gnd dir=inout}
T {@symname} -25 -5 0 0 0.25 0.25 {}
T {@name} 60 -55 0 0 0.2 0.2 {}
T {iamp=@iamp ief=@ief rterm=@rterm} -55 12 0 0 0.12 0.12 {}
T {ckinp} -55 -35 0 0 0.15 0.15 {}
T {ckinn} -55 -15 0 0 0.15 0.15 {}
T {ibias} -55 25 0 0 0.15 0.15 {}
T {ckp} 55 -35 0 1 0.15 0.15 {}
T {ckn} 55 -15 0 1 0.15 0.15 {}
T {vcc} 5 -37 0 0 0.15 0.15 {}
T {gnd} 5 25 0 0 0.15 0.15 {}
