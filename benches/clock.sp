* clock: CK8 through clkbuf and the three div2 stages, loaded as in the lane
.include build/netlists/bias.spice
.include build/netlists/cml_latch.spice
.include build/netlists/emfol.spice
.include build/netlists/cml2cmos.spice
.include build/netlists/clkbuf.spice
.include cells/levels/div2.spice

* supplies, one ammeter a block under test
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vicb vcc vcc_cb 0
Vid8 vcc vcc_d8 0
Vid4 vcc vcc_d4 0
Vid2 vcc vcc_d2 0

* bias line through the bias cell, as in the slice
Iref vcc iref 100u
XBIAS iref vbn vtt vcc vdd 0 bias

* static data for the dummy latch loads
Vdh dh 0 {vcc}
Vdl dl 0 {vcc-0.3}

* CK8: 800 mVppd EMF, 20 ps edges, 50 ohm a side, AC coupled; starts at mid-swing
Vsp sp 0 PWL(0 0 10p 0.2 52.5p 0.2 72.5p -0.2 115p -0.2 135p 0.2) r=10p
Vsn sn 0 PWL(0 0 10p -0.2 52.5p -0.2 72.5p 0.2 115p 0.2 135p -0.2) r=10p
Rsp sp sap 50
Rsn sn san 50
Cap sap ckinp 10p
Can san ckinn 10p

* clock buffer: the divider and six more clock pairs (retime, tap delays)
XCB ckinp ckinn ck8p ck8n vbn vcc_cb 0 clkbuf
XL8a0 dh dl ck8p ck8n l8a0p l8a0n vbn vcc 0 cml_latch itail=1.2m
XL8a1 dh dl ck8n ck8p l8a1p l8a1n vbn vcc 0 cml_latch itail=1.2m
XL8a2 dh dl ck8p ck8n l8a2p l8a2n vbn vcc 0 cml_latch itail=1.2m
XL8a3 dh dl ck8n ck8p l8a3p l8a3n vbn vcc 0 cml_latch itail=1.2m
XL8b0 dh dl ck8p ck8n l8b0p l8b0n vbn vcc 0 cml_latch itail=0.8m
XL8b1 dh dl ck8n ck8p l8b1p l8b1n vbn vcc 0 cml_latch itail=0.8m

* 8 to 4 GHz; ck4i clocks the 2 GHz divider and demux E (5 pairs), ck4q demux O (5 pairs)
XD8 ck8p ck8n ck4ip ck4in ck4qp ck4qn 0 vbn vcc_d8 0 div2 itail=1.2m iefi=0.5m iefq=0.5m
XL4i0 dh dl ck4ip ck4in l4i0p l4i0n vbn vcc 0 cml_latch itail=0.6m
XL4i1 dh dl ck4in ck4ip l4i1p l4i1n vbn vcc 0 cml_latch itail=0.6m
XL4i2 dh dl ck4ip ck4in l4i2p l4i2n vbn vcc 0 cml_latch itail=0.6m
XL4i3 dh dl ck4in ck4ip l4i3p l4i3n vbn vcc 0 cml_latch itail=0.6m
XL4i4 dh dl ck4ip ck4in l4i4p l4i4n vbn vcc 0 cml_latch itail=0.6m
XL4q0 dh dl ck4qp ck4qn l4q0p l4q0n vbn vcc 0 cml_latch itail=0.6m
XL4q1 dh dl ck4qn ck4qp l4q1p l4q1n vbn vcc 0 cml_latch itail=0.6m
XL4q2 dh dl ck4qp ck4qn l4q2p l4q2n vbn vcc 0 cml_latch itail=0.6m
XL4q3 dh dl ck4qn ck4qp l4q3p l4q3n vbn vcc 0 cml_latch itail=0.6m
XL4q4 dh dl ck4qp ck4qn l4q4p l4q4n vbn vcc 0 cml_latch itail=0.6m

* 4 to 2 GHz; ck2q launches the nine 2 Gb/s lines: four demux12 and the error flip-flop (22 pairs)
XD4 ck4ip ck4in ck2ip ck2in ck2qp ck2qn 0 vbn vcc_d4 0 div2 itail=0.6m iefi=0.2m iefq=0.6m
XL2q0 dh dl ck2qp ck2qn l2q0p l2q0n vbn vcc 0 cml_latch itail=0.4m
XL2q1 dh dl ck2qn ck2qp l2q1p l2q1n vbn vcc 0 cml_latch itail=0.4m
XL2q2 dh dl ck2qp ck2qn l2q2p l2q2n vbn vcc 0 cml_latch itail=0.4m
XL2q3 dh dl ck2qn ck2qp l2q3p l2q3n vbn vcc 0 cml_latch itail=0.4m
XL2q4 dh dl ck2qp ck2qn l2q4p l2q4n vbn vcc 0 cml_latch itail=0.4m
XL2q5 dh dl ck2qn ck2qp l2q5p l2q5n vbn vcc 0 cml_latch itail=0.4m
XL2q6 dh dl ck2qp ck2qn l2q6p l2q6n vbn vcc 0 cml_latch itail=0.4m
XL2q7 dh dl ck2qn ck2qp l2q7p l2q7n vbn vcc 0 cml_latch itail=0.4m
XL2q8 dh dl ck2qp ck2qn l2q8p l2q8n vbn vcc 0 cml_latch itail=0.4m
XL2q9 dh dl ck2qn ck2qp l2q9p l2q9n vbn vcc 0 cml_latch itail=0.4m
XL2q10 dh dl ck2qp ck2qn l2q10p l2q10n vbn vcc 0 cml_latch itail=0.4m
XL2q11 dh dl ck2qn ck2qp l2q11p l2q11n vbn vcc 0 cml_latch itail=0.4m
XL2q12 dh dl ck2qp ck2qn l2q12p l2q12n vbn vcc 0 cml_latch itail=0.4m
XL2q13 dh dl ck2qn ck2qp l2q13p l2q13n vbn vcc 0 cml_latch itail=0.4m
XL2q14 dh dl ck2qp ck2qn l2q14p l2q14n vbn vcc 0 cml_latch itail=0.4m
XL2q15 dh dl ck2qn ck2qp l2q15p l2q15n vbn vcc 0 cml_latch itail=0.4m
XL2q16 dh dl ck2qp ck2qn l2q16p l2q16n vbn vcc 0 cml_latch itail=0.4m
XL2q17 dh dl ck2qn ck2qp l2q17p l2q17n vbn vcc 0 cml_latch itail=0.4m
XL2q18 dh dl ck2qp ck2qn l2q18p l2q18n vbn vcc 0 cml_latch itail=0.4m
XL2q19 dh dl ck2qn ck2qp l2q19p l2q19n vbn vcc 0 cml_latch itail=0.4m
XL2q20 dh dl ck2qp ck2qn l2q20p l2q20n vbn vcc 0 cml_latch itail=0.4m
XL2q21 dh dl ck2qn ck2qp l2q21p l2q21n vbn vcc 0 cml_latch itail=0.4m

* 2 to 1 GHz at L1, each phase into a cml2cmos as in the lane
XD2 ck2qp ck2qn ck1ip ck1in ck1qp ck1qn 0 vbn vcc_d2 0 div2_l1 itail=0.4m
XC1I ck1ip ck1in c1i c1ib vbn vcc vdd 0 cml2cmos
XC1Q ck1qp ck1qn c1q c1qb vbn vcc vdd 0 cml2cmos

.control
option noinit
tran 1p 10n 0 2p
* every node, for the thin-oxide stress that clock_stress.py reads
write clock.raw

* supply current a block, mA
meas tran i_clkbuf avg i(vicb) from=5n to=10n
meas tran i_div8 avg i(vid8) from=5n to=10n
meas tran i_div4 avg i(vid4) from=5n to=10n
meas tran i_div2 avg i(vid2) from=5n to=10n

* clkbuf output swing, single-ended peak to peak
meas tran ckmax max v(ck8p) from=5n to=10n
meas tran ckmin min v(ck8p) from=5n to=10n

* stage delays, input crossing to output crossing after 8 ns; a failed meas leaves its zero
let ta = 0
let tb = 0
let t8 = 0
let t4 = 0
let t4f = 0
let t2 = 0
let t2f = 0
let t1 = 0
meas tran tb when v(ck8p)=v(ck8n) rise=1 td=8n
let tx = tb - 100p
meas tran ta when v(ckinp)=v(ckinn) rise=1 td=$&tx
meas tran t4 when v(ck4ip)=v(ck4in) cross=1 td=8n
let tx = t4 - 110p
meas tran t8 when v(ck8p)=v(ck8n) rise=1 td=$&tx
meas tran t2 when v(ck2qp)=v(ck2qn) cross=1 td=8n
let tx = t2 - 230p
meas tran t4f when v(ck4ip)=v(ck4in) fall=1 td=$&tx
meas tran t1 when v(ck1qp)=v(ck1qn) cross=1 td=8n
let tx = t1 - 480p
meas tran t2f when v(ck2qp)=v(ck2qn) fall=1 td=$&tx

* edge count over 4 to 10 ns: each stage must give half its input's crossings
let k = length(time) - 1
let i0 = floor(length(time) * mean(time lt 4n))
let s = (v(ck8p) gt v(ck8n))
let n8 = mean(abs(s[i0+1,k] - s[i0,k-1])) * (k - i0)
let s = (v(ck4ip) gt v(ck4in))
let n4i = mean(abs(s[i0+1,k] - s[i0,k-1])) * (k - i0)
let s = (v(ck4qp) gt v(ck4qn))
let n4q = mean(abs(s[i0+1,k] - s[i0,k-1])) * (k - i0)
let s = (v(ck2ip) gt v(ck2in))
let n2i = mean(abs(s[i0+1,k] - s[i0,k-1])) * (k - i0)
let s = (v(ck2qp) gt v(ck2qn))
let n2q = mean(abs(s[i0+1,k] - s[i0,k-1])) * (k - i0)
let s = (v(ck1ip) gt v(ck1in))
let n1i = mean(abs(s[i0+1,k] - s[i0,k-1])) * (k - i0)
let s = (v(ck1qp) gt v(ck1qn))
let n1q = mean(abs(s[i0+1,k] - s[i0,k-1])) * (k - i0)
let ok8 = (abs(n8 - 2*n4i) le 2) * (abs(n8 - 2*n4q) le 2) * (n8 gt 80)
let ok4 = (abs(n4i - 2*n2i) le 2) * (abs(n4i - 2*n2q) le 2)
let ok2 = (abs(n2q - 2*n1i) le 2) * (abs(n2q - 2*n1q) le 2) * (n1q ge 8)

let div_ok = ok8 * ok4 * ok2
let ck_swing_mv = 1000 * (ckmax - ckmin)
let d_clkbuf_ps = 1e12 * (tb - ta) * (ta gt 0) * (tb gt 0)
let d_div8_ps = 1e12 * (t4 - t8) * (t8 gt 0) * (t4 gt 0)
let d_div4_ps = 1e12 * (t2 - t4f) * (t4f gt 0) * (t2 gt 0)
let d_div2_ps = 1e12 * (t1 - t2f) * (t2f gt 0) * (t1 gt 0)
let i_clkbuf_ma = 1000 * i_clkbuf
let i_div8_ma = 1000 * i_div8
let i_div4_ma = 1000 * i_div4
let i_div2_ma = 1000 * i_div2
echo edges n8 $&n8 n4i $&n4i n4q $&n4q n2i $&n2i n2q $&n2q n1i $&n1i n1q $&n1q
print div_ok
print ck_swing_mv
print d_clkbuf_ps d_div8_ps d_div4_ps d_div2_ps
print i_clkbuf_ma i_div8_ma i_div4_ma i_div2_ma
.endc
.end
