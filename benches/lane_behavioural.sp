* lane_behavioural: bench transmitter and channel around behavioural blocks
* Each behavioural block carries a differential signal as one node to gnd.

* track and hold with a limiter, transparent while pol*ck > 0
.subckt blatch d ck q pol=1 thr=0 vs=0.02
Bt 0 h I = 5m * (v(d) - v(h)) * 0.5 * (1 + tanh(pol * v(ck) / 0.02))
Ch h 0 10f
Rh h 0 1g
Bq q 0 V = 0.3 * tanh((v(h) - thr) / vs)
.ends blatch

* select high passes a
.subckt bmux a b sel out
Bm out 0 V = 0.5 * (v(a) + v(b)) + 0.5 * (v(a) - v(b)) * tanh(v(sel) / 0.03)
.ends bmux

* ctle: zero at fz, poles at boost*fz and fp2, gain g at high frequency
.subckt bctle inp inn out g=3.16 fz=2.5g boost=3.16 fp2=15g
Ein c1 0 inp inn {g}
R1 c1 c2 {1k * (boost - 1)}
C1 c1 c2 {1 / (6.2832 * fz * 1k * (boost - 1))}
R2 c2 0 1k
Ebuf c3 0 c2 0 1
R3 c3 out 1k
C3 out 0 {1 / (6.2832 * fp2 * 1k)}
.ends bctle

* summer: taps in volts at the output, tap inputs at +-0.3 V, one pole
.subckt bsummer in d2 d3 d4 out h2=0 h3=0 h4=0 fp=20g
Bs s 0 V = v(in) - (h2 * v(d2) + h3 * v(d3) + h4 * v(d4)) / 0.3
R1 s out 1k
C1 out 0 {1 / (6.2832 * fp * 1k)}
.ends bsummer

* pads, 100 ohm termination, ctle
Cpadp padp 0 200f
Cpadn padn 0 200f
Rtp padp vtt 50
Rtn padn vtt 50
Vtt vtt 0 1.7
Xctle padp padn ctle bctle

* summers; even taps: own retime, odd stream's first delay latch, own second delay latch
Xsume ctle re ocd ed2 sume bsummer h2={tap2} h3={tap3} h4={tap4}
Xsumo ctle ro ed1 od2 sumo bsummer h2={tap2} h3={tap3} h4={tap4}

* even phase samples on the falling edge of ck8p
Xsep sume ck8 qep blatch pol=1 thr={h1} vs=1m
Xsem sume ck8 qem blatch pol=1 thr={-h1} vs=1m
Xmue qep qem ro mue bmux
Xrte mue ck8 re blatch pol=-1
Xed1 re ck8 ed1 blatch pol=1
Xed2 ed1 ck8 ed2 blatch pol=-1

* odd phase on the rising edge
Xsop sumo ck8 qop blatch pol=-1 thr={h1} vs=1m
Xsom sumo ck8 qom blatch pol=-1 thr={-h1} vs=1m
Xmuo qop qom re muo bmux
Xrto muo ck8 ro blatch pol=1
Xocd ro ck8 ocd blatch pol=-1
Xod2 ocd ck8 od2 blatch pol=1

* 1:4 per phase: sample-and-hold lines on 2 GHz strobes (line j strobed 1 UI after line j-1)
Xl0 re st0 l0 blatch
Xl1 ro st1 l1 blatch
Xl2 re st2 l2 blatch
Xl3 ro st3 l3 blatch
Xl4 re st4 l4 blatch
Xl5 ro st5 l5 blatch
Xl6 re st6 l6 blatch
Xl7 ro st7 l7 blatch

* codes, sources, clocks, channel and analysis, written by lane_behavioural.py
.include lane_behavioural_stim.spice
.end
