* rx_slice: pads to the carried CMOS branch, one lane
.subckt rx_slice padp padn ck8p ck8n iref
+ tcode0 tcode1 tcode2 tcode3 tcode4 boost0 boost1 boost2
+ thr_ep0 thr_ep1 thr_ep2 thr_ep3 thr_ep4 thr_ep5 thr_ep6 thr_ep7 thr_ep8
+ thr_en0 thr_en1 thr_en2 thr_en3 thr_en4 thr_en5 thr_en6 thr_en7 thr_en8
+ thr_op0 thr_op1 thr_op2 thr_op3 thr_op4 thr_op5 thr_op6 thr_op7 thr_op8
+ thr_on0 thr_on1 thr_on2 thr_on3 thr_on4 thr_on5 thr_on6 thr_on7 thr_on8
+ thr_x0 thr_x1 thr_x2 thr_x3 thr_x4 thr_x5 thr_x6 thr_x7 thr_x8
+ thr_d0 thr_d1 thr_d2 thr_d3 thr_d4 thr_d5 thr_d6 thr_d7 thr_d8
+ tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 tap2_6
+ tap3_0 tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 tap3_6
+ tap4_0 tap4_1 tap4_2 tap4_3 tap4_4 tap4_5 tap4_6 mute
+ q0 q1 q2 q3 q4 q5 q6 q7 ck250
+ vcc_fe vcc_dfe vcc_clk vcc_dmx vcc_c2c vdd_c2c vdd_code vdd_branch vdd_div vdd_load gnd

* bias and front end
XBIAS iref vbn vtt vcc_fe vdd_code gnd bias
XPADP padp vcc_fe gnd rxpad
XPADN padn vcc_fe gnd rxpad
XTERM padp padn vtt tcode0 tcode1 tcode2 tcode3 tcode4 vcc_fe vdd_code gnd term
XCTLE padp padn cp cn boost0 boost1 boost2 vbn vcc_fe vdd_code gnd ctle

* summers: E takes its own retime (h2), odd stream 3 UI back (h3), even 4 UI back (h4)
XSUME cp cn sep sen d2ep d2en do1p do1n de2p de2n
+ tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 tap2_6
+ tap3_0 tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 tap3_6
+ tap4_0 tap4_1 tap4_2 tap4_3 tap4_4 tap4_5 tap4_6 mute vbn vcc_dfe vdd_code gnd summer
XSUMO cp cn sop son d2op d2on de1p de1n do2p do2n
+ tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 tap2_6
+ tap3_0 tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 tap3_6
+ tap4_0 tap4_1 tap4_2 tap4_3 tap4_4 tap4_5 tap4_6 mute vbn vcc_dfe vdd_code gnd summer

* CK8 to slicers and retime (a), tap delays and first divider (b); b bridges
* CK8 without its own 50 ohm, so the input stays terminated once
XCKA ck8p ck8n cksp cksn vbn vcc_clk gnd clkbuf
XCKB ck8p ck8n ckbp ckbn vbn vcc_clk gnd clkbuf rterm=5k

* look-ahead pairs: E samples on the falling ck8p, O on the rising; each mux is
* selected by the other phase's retime output
XPE sep sen cksp cksn d2op d2on
+ thr_ep0 thr_ep1 thr_ep2 thr_ep3 thr_ep4 thr_ep5 thr_ep6 thr_ep7 thr_ep8
+ thr_en0 thr_en1 thr_en2 thr_en3 thr_en4 thr_en5 thr_en6 thr_en7 thr_en8
+ rep ren d2ep d2en vbn vcc_dfe vdd_code gnd spec_pair
XPO sop son cksn cksp d2ep d2en
+ thr_op0 thr_op1 thr_op2 thr_op3 thr_op4 thr_op5 thr_op6 thr_op7 thr_op8
+ thr_on0 thr_on1 thr_on2 thr_on3 thr_on4 thr_on5 thr_on6 thr_on7 thr_on8
+ rop ron d2op d2on vbn vcc_dfe vdd_code gnd spec_pair

* error path on summer E: the data path's stages, the mux with both inputs tied
XSX sep sen cksp cksn xsp xsn thr_x0 thr_x1 thr_x2 thr_x3 thr_x4 thr_x5 thr_x6 thr_x7 thr_x8
+ vdd_code vbn vcc_dfe vdd_code gnd slicer
XMX xsp xsn xsp xsn d2op d2on xmp xmn vbn vcc_dfe gnd h1mux
XRX xmp xmn cksn cksp xrp xrn vbn vcc_dfe gnd cml_latch

* parked dummy on summer O, the load of the error slicer: a front alone, since a
* latch behind it would match nothing and each latch loads both clock lines alike
XSD sop son xdp xdn thr_d0 thr_d1 thr_d2 thr_d3 thr_d4 thr_d5 thr_d6 thr_d7 thr_d8
+ vbn vcc_dfe vdd_code gnd slicer_front

* tap delays: latch 1 gives the stream 1 UI later than its retime, latch 2 2 UI later
XTE1 rep ren ckbp ckbn te1p te1n vbn vcc_dfe gnd cml_latch itail=0.8m
XTE2 te1p te1n ckbn ckbp te2p te2n vbn vcc_dfe gnd cml_latch itail=0.8m
XTO1 rop ron ckbn ckbp to1p to1n vbn vcc_dfe gnd cml_latch itail=0.8m
XTO2 to1p to1n ckbp ckbn to2p to2n vbn vcc_dfe gnd cml_latch itail=0.8m
XFE1 te1p te1n de1p de1n vbn vcc_dfe gnd emfol
XFE2 te2p te2n de2p de2n vbn vcc_dfe gnd emfol
XFO1 to1p to1n do1p do1n vbn vcc_dfe gnd emfol
XFO2 to2p to2n do2p do2n vbn vcc_dfe gnd emfol

* dividers 8 -> 4 -> 2 -> 1 GHz
XD4 ckbp ckbn c4p c4n c4qp c4qn vbn vcc_dmx gnd div2 itail=1.2m
XD2 c4p c4n c2p c2n c2qp c2qn vbn vcc_dmx gnd div2 itail=0.6m iefi=0.2m iefq=0.6m
* The 1 GHz divider runs on the in-phase 2 GHz, a quarter period (125 ps) ahead of
* the quadrature edge that launches the lines: the CMOS capture clock, which has
* four more CMOS stages than the data, then lands near mid-bit (design review R6;
* notes/cmos-capture-phase.md)
XD1 c2p c2n c1p c1n c1qp c1qn vbn vcc_dmx gnd div2_l1 itail=0.4m

* 1:4 demultiplexers, lines 0-3 even and 4-7 odd, in order of arrival; the odd
* stream is half a UI later, so it takes the quadrature 4 GHz; every line is
* launched on the quadrature 2 GHz edge
XDME rep ren c4p c4n c2qp c2qn l0p l0n l1p l1n l2p l2n l3p l3n vbn vcc_dmx gnd demux14
XDMO rop ron c4qp c4qn c2qp c2qn l4p l4n l5p l5n l6p l6n l7p l7n vbn vcc_dmx gnd demux14

* error decimation: one sample in eight, on line 0's launch edge
XEF1 xrp xrn c2qn c2qp xf1p xf1n vbn vcc_dmx gnd cml_latch itail=0.4m
XEF2 xf1p xf1n c2qp c2qn erp ern vbn vcc_dmx gnd cml_latch itail=0.4m

* into CMOS: eight lines, the error line and the 1 GHz clock
XC0 l0p l0n cm0 vbn vcc_c2c vdd_c2c gnd cml2cmos
XC1 l1p l1n cm1 vbn vcc_c2c vdd_c2c gnd cml2cmos
XC2 l2p l2n cm2 vbn vcc_c2c vdd_c2c gnd cml2cmos
XC3 l3p l3n cm3 vbn vcc_c2c vdd_c2c gnd cml2cmos
XC4 l4p l4n cm4 vbn vcc_c2c vdd_c2c gnd cml2cmos
XC5 l5p l5n cm5 vbn vcc_c2c vdd_c2c gnd cml2cmos
XC6 l6p l6n cm6 vbn vcc_c2c vdd_c2c gnd cml2cmos
XC7 l7p l7n cm7 vbn vcc_c2c vdd_c2c gnd cml2cmos
XCE erp ern cmerr vbn vcc_c2c vdd_c2c gnd cml2cmos
XCK c1qp c1qn ck1c vbn vcc_c2c vdd_c2c gnd cml2cmos

* CMOS tree: the carried branch on line 0, the others as matched loads
XTREE cm0 cm1 cm2 cm3 cm4 cm5 cm6 cm7 cmerr ck1c q0 q1 q2 q3 q4 q5 q6 q7 ck250
+ vdd_branch vdd_div vdd_load gnd cmos_tree_lane
.ends rx_slice
