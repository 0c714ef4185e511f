v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -90 -330 90 -330 {}
L 4 -90 380 90 380 {}
L 4 -90 -330 -90 380 {}
L 4 90 -330 90 380 {}
B 5 -92.5 -302.5 -87.5 -297.5 {name=inp dir=in}
B 5 -92.5 -282.5 -87.5 -277.5 {name=inn dir=in}
B 5 87.5 -302.5 92.5 -297.5 {name=outp dir=out}
B 5 87.5 -282.5 92.5 -277.5 {name=outn dir=out}
B 5 -92.5 -252.5 -87.5 -247.5 {name=d2p dir=in}
B 5 -92.5 -232.5 -87.5 -227.5 {name=d2n dir=in}
B 5 -92.5 -212.5 -87.5 -207.5 {name=d3p dir=in}
B 5 -92.5 -192.5 -87.5 -187.5 {name=d3n dir=in}
B 5 -92.5 -172.5 -87.5 -167.5 {name=d4p dir=in}
B 5 -92.5 -152.5 -87.5 -147.5 {name=d4n dir=in}
B 5 -92.5 -122.5 -87.5 -117.5 {name=tap2_0 dir=in}
B 5 -92.5 -102.5 -87.5 -97.5 {name=tap2_1 dir=in}
B 5 -92.5 -82.5 -87.5 -77.5 {name=tap2_2 dir=in}
B 5 -92.5 -62.5 -87.5 -57.5 {name=tap2_3 dir=in}
B 5 -92.5 -42.5 -87.5 -37.5 {name=tap2_4 dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=tap2_5 dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=tap2_6 dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=tap3_0 dir=in}
B 5 -92.5 47.5 -87.5 52.5 {name=tap3_1 dir=in}
B 5 -92.5 67.5 -87.5 72.5 {name=tap3_2 dir=in}
B 5 -92.5 87.5 -87.5 92.5 {name=tap3_3 dir=in}
B 5 -92.5 107.5 -87.5 112.5 {name=tap3_4 dir=in}
B 5 -92.5 127.5 -87.5 132.5 {name=tap3_5 dir=in}
B 5 -92.5 147.5 -87.5 152.5 {name=tap3_6 dir=in}
B 5 -92.5 177.5 -87.5 182.5 {name=tap4_0 dir=in}
B 5 -92.5 197.5 -87.5 202.5 {name=tap4_1 dir=in}
B 5 -92.5 217.5 -87.5 222.5 {name=tap4_2 dir=in}
B 5 -92.5 237.5 -87.5 242.5 {name=tap4_3 dir=in}
B 5 -92.5 257.5 -87.5 262.5 {name=tap4_4 dir=in}
B 5 -92.5 277.5 -87.5 282.5 {name=tap4_5 dir=in}
B 5 -92.5 297.5 -87.5 302.5 {name=tap4_6 dir=in}
B 5 -92.5 327.5 -87.5 332.5 {name=mute dir=in}
B 5 -92.5 347.5 -87.5 352.5 {name=ibias dir=in}
B 5 -22.5 -332.5 -17.5 -327.5 {name=vcc dir=inout}
B 5 17.5 -332.5 22.5 -327.5 {name=vdd dir=inout}
B 5 -2.5 377.5 2.5 382.5 {name=gnd dir=inout}
T {@symname} -10 0 0 0 0.25 0.25 {}
T {@name} 90 -345 0 0 0.2 0.2 {}
T {inp} -85 -305 0 0 0.15 0.15 {}
T {inn} -85 -285 0 0 0.15 0.15 {}
T {outp} 85 -305 0 1 0.15 0.15 {}
T {outn} 85 -285 0 1 0.15 0.15 {}
T {d2p} -85 -255 0 0 0.15 0.15 {}
T {d2n} -85 -235 0 0 0.15 0.15 {}
T {d3p} -85 -215 0 0 0.15 0.15 {}
T {d3n} -85 -195 0 0 0.15 0.15 {}
T {d4p} -85 -175 0 0 0.15 0.15 {}
T {d4n} -85 -155 0 0 0.15 0.15 {}
T {tap2_0} -85 -125 0 0 0.15 0.15 {}
T {tap2_1} -85 -105 0 0 0.15 0.15 {}
T {tap2_2} -85 -85 0 0 0.15 0.15 {}
T {tap2_3} -85 -65 0 0 0.15 0.15 {}
T {tap2_4} -85 -45 0 0 0.15 0.15 {}
T {tap2_5} -85 -25 0 0 0.15 0.15 {}
T {tap2_6} -85 -5 0 0 0.15 0.15 {}
T {tap3_0} -85 25 0 0 0.15 0.15 {}
T {tap3_1} -85 45 0 0 0.15 0.15 {}
T {tap3_2} -85 65 0 0 0.15 0.15 {}
T {tap3_3} -85 85 0 0 0.15 0.15 {}
T {tap3_4} -85 105 0 0 0.15 0.15 {}
T {tap3_5} -85 125 0 0 0.15 0.15 {}
T {tap3_6} -85 145 0 0 0.15 0.15 {}
T {tap4_0} -85 175 0 0 0.15 0.15 {}
T {tap4_1} -85 195 0 0 0.15 0.15 {}
T {tap4_2} -85 215 0 0 0.15 0.15 {}
T {tap4_3} -85 235 0 0 0.15 0.15 {}
T {tap4_4} -85 255 0 0 0.15 0.15 {}
T {tap4_5} -85 275 0 0 0.15 0.15 {}
T {tap4_6} -85 295 0 0 0.15 0.15 {}
T {mute} -85 325 0 0 0.15 0.15 {}
T {ibias} -85 345 0 0 0.15 0.15 {}
T {vcc} -35 -325 0 0 0.15 0.15 {}
T {vdd} 5 -325 0 0 0.15 0.15 {}
T {gnd} 5 365 0 0 0.15 0.15 {}
