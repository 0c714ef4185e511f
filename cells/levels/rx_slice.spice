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
+ q0 q1 q2 q3 q4 q5 q6 q7 ck250 reset
+ vcc_fe vcc_dfe vcc_clk vcc_dmx vcc_c2c vdd_c2c vdd_code vdd_branch vdd_div vdd_load gnd

* bias, front end, summers and CK8 buffers
XFRONT padp padn ck8p ck8n iref tcode0 tcode1 tcode2 tcode3 tcode4 boost0 boost1 boost2
+ tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 tap2_6
+ tap3_0 tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 tap3_6
+ tap4_0 tap4_1 tap4_2 tap4_3 tap4_4 tap4_5 tap4_6 mute
+ d2ep d2en do1p do1n de2p de2n d2op d2on de1p de1n do2p do2n
+ sep sen sop son cksp cksn ckbp ckbn vbn vcc_fe vcc_dfe vcc_clk vdd_code gnd rx_front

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
* Mux and retime run at half the data path's 1.2 mA: each drives one latch input, and
* the decimating latch after them takes a bit that holds for 2 UI.
XSX sep sen cksp cksn xsp xsn thr_x0 thr_x1 thr_x2 thr_x3 thr_x4 thr_x5 thr_x6 thr_x7 thr_x8
+ vdd_code vbn vcc_dfe vdd_code gnd slicer
XMX xsp xsn xsp xsn d2op d2on xmp xmn vbn vcc_dfe gnd h1mux itail=0.6m
XRX xmp xmn cksn cksp xrp xrn vbn vcc_dfe gnd cml_latch itail=0.6m

* parked dummy on summer O, the load of the error slicer: a front alone, since a
* latch behind it would match nothing and each latch loads both clock lines alike
XSD sop son xdp xdn thr_d0 thr_d1 thr_d2 thr_d3 thr_d4 thr_d5 thr_d6 thr_d7 thr_d8
+ vbn vcc_dfe vdd_code gnd slicer_front

* tap delays: latch 1 gives the stream 1 UI later than its retime, latch 2 2 UI later
* 0.6 mA per latch: each drives a follower and at most one latch input
XTE1 rep ren ckbp ckbn te1p te1n vbn vcc_dfe gnd cml_latch itail=0.6m
XTE2 te1p te1n ckbn ckbp te2p te2n vbn vcc_dfe gnd cml_latch itail=0.6m
XTO1 rop ron ckbn ckbp to1p to1n vbn vcc_dfe gnd cml_latch itail=0.6m
XTO2 to1p to1n ckbp ckbn to2p to2n vbn vcc_dfe gnd cml_latch itail=0.6m
* followers at 0.4 mA per side: each drives one summer's tap pairs (four bases) and
* 10 fF, and its input changes every 2 UI
XFE1 te1p te1n de1p de1n vbn vcc_dfe gnd emfol ief=0.4m
XFE2 te2p te2n de2p de2n vbn vcc_dfe gnd emfol ief=0.4m
XFO1 to1p to1n do1p do1n vbn vcc_dfe gnd emfol ief=0.4m
XFO2 to2p to2n do2p do2n vbn vcc_dfe gnd emfol ief=0.4m

* dividers 8 -> 4 -> 2 -> 1 GHz, held while reset is high: the HBT chain then starts
* at the first 8 GHz edge after release, and its first 1 GHz edge reaches the CMOS
* dividers about 1 ns later, long after their own release, so every start puts the
* same 250 MHz phase on the same HBT launch edge
XD4 ckbp ckbn c4p c4n c4qp c4qn rst vbn vcc_dmx gnd div2 itail=1.2m
XD2 c4p c4n c2p c2n c2qp c2qn rst vbn vcc_dmx gnd div2 itail=0.6m iefi=0.2m iefq=0.6m
* The 1 GHz divider runs on the in-phase 2 GHz, a quarter period (125 ps) ahead of
* the quadrature edge that launches the lines: the CMOS capture clock, which has
* four more CMOS stages than the data, then lands near mid-bit (design review R6;
* notes/cmos-capture-phase.md)
XD1 c2p c2n c1p c1n c1qp c1qn rst vbn vcc_dmx gnd div2_l1 itail=0.4m

* reset buffer: about 50 fF of switch and NOR gates and the wire across the dividers
* It sits on the code supply, so the HBT dividers are held from the operating point
* on; left balanced there with the reset branches in place, the operating point of
* the lane did not converge in 6 CPU minutes at typ.
XMR1 rstb reset gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMR2 rstb reset vdd_code vdd_code sg13_lv_pmos w=1u l=0.13u
XMR3 rst rstb gnd gnd sg13_lv_nmos w=1u l=0.13u
XMR4 rst rstb vdd_code vdd_code sg13_lv_pmos w=2u l=0.13u

* 1:4 demultiplexers, lines 0-3 even and 4-7 odd, in order of arrival; the odd
* stream is half a UI later, so it takes the quadrature 4 GHz; every line is
* launched on the quadrature 2 GHz edge
XDME rep ren c4p c4n c2qp c2qn l0p l0n l1p l1n l2p l2n l3p l3n vbn vcc_dmx gnd demux14
XDMO rop ron c4qp c4qn c2qp c2qn l4p l4n l5p l5n l6p l6n l7p l7n vbn vcc_dmx gnd demux14

* error decimation: one sample in eight, on line 0's launch edge
XEF1 xrp xrn c2qn c2qp xf1p xf1n vbn vcc_dmx gnd cml_latch itail=0.4m
XEF2 xf1p xf1n c2qp c2qn erp ern vbn vcc_dmx gnd cml_latch itail=0.4m

* into CMOS: eight lines, the error line and the 1 GHz clock; a line's complementary
* output (cmNb) stays unused, the clock's is the tree's ck1b
XC0 l0p l0n cm0 cm0b vbn vcc_c2c vdd_c2c gnd cml2cmos
XC1 l1p l1n cm1 cm1b vbn vcc_c2c vdd_c2c gnd cml2cmos
XC2 l2p l2n cm2 cm2b vbn vcc_c2c vdd_c2c gnd cml2cmos
XC3 l3p l3n cm3 cm3b vbn vcc_c2c vdd_c2c gnd cml2cmos
XC4 l4p l4n cm4 cm4b vbn vcc_c2c vdd_c2c gnd cml2cmos
XC5 l5p l5n cm5 cm5b vbn vcc_c2c vdd_c2c gnd cml2cmos
XC6 l6p l6n cm6 cm6b vbn vcc_c2c vdd_c2c gnd cml2cmos
XC7 l7p l7n cm7 cm7b vbn vcc_c2c vdd_c2c gnd cml2cmos
XCE erp ern cmerr cmerrb vbn vcc_c2c vdd_c2c gnd cml2cmos
XCK c1qp c1qn ck1c ck1cb vbn vcc_c2c vdd_c2c gnd cml2cmos

* CMOS tree: the carried branch on line 0, the others as matched loads
XTREE cm0 cm1 cm2 cm3 cm4 cm5 cm6 cm7 cmerr ck1c ck1cb q0 q1 q2 q3 q4 q5 q6 q7 ck250
+ rst vdd_branch vdd_div vdd_load gnd cmos_tree_lane

* wire est between blocks: 10 fF a side on local nets, 30 fF a side on the
* clock nets and the bias line that cross the slice
CW1 sep gnd 10f
CW2 sen gnd 10f
CW3 sop gnd 10f
CW4 son gnd 10f
CW5 cksp gnd 30f
CW6 cksn gnd 30f
CW7 ckbp gnd 30f
CW8 ckbn gnd 30f
CW9 vbn gnd 30f
CW10 d2ep gnd 10f
CW11 d2en gnd 10f
CW12 d2op gnd 10f
CW13 d2on gnd 10f
CW14 rep gnd 10f
CW15 ren gnd 10f
CW16 rop gnd 10f
CW17 ron gnd 10f
CW18 te1p gnd 10f
CW19 te1n gnd 10f
CW20 te2p gnd 10f
CW21 te2n gnd 10f
CW22 to1p gnd 10f
CW23 to1n gnd 10f
CW24 to2p gnd 10f
CW25 to2n gnd 10f
CW26 de1p gnd 10f
CW27 de1n gnd 10f
CW28 de2p gnd 10f
CW29 de2n gnd 10f
CW30 do1p gnd 10f
CW31 do1n gnd 10f
CW32 do2p gnd 10f
CW33 do2n gnd 10f
CW34 xsp gnd 10f
CW35 xsn gnd 10f
CW36 xmp gnd 10f
CW37 xmn gnd 10f
CW38 xrp gnd 10f
CW39 xrn gnd 10f
CW40 xf1p gnd 10f
CW41 xf1n gnd 10f
CW42 erp gnd 10f
CW43 ern gnd 10f
CW44 c1qp gnd 10f
CW45 c1qn gnd 10f
CW46 l0p gnd 10f
CW47 l0n gnd 10f
CW48 l1p gnd 10f
CW49 l1n gnd 10f
CW50 l2p gnd 10f
CW51 l2n gnd 10f
CW52 l3p gnd 10f
CW53 l3n gnd 10f
CW54 l4p gnd 10f
CW55 l4n gnd 10f
CW56 l5p gnd 10f
CW57 l5n gnd 10f
CW58 l6p gnd 10f
CW59 l6n gnd 10f
CW60 l7p gnd 10f
CW61 l7n gnd 10f
CW62 cm0 gnd 10f
CW63 cm1 gnd 10f
CW64 cm2 gnd 10f
CW65 cm3 gnd 10f
CW66 cm4 gnd 10f
CW67 cm5 gnd 10f
CW68 cm6 gnd 10f
CW69 cm7 gnd 10f
CW70 cmerr gnd 10f
CW71 ck1c gnd 10f
CW72 rst gnd 30f
CW73 rstb gnd 5f
.ends rx_slice
