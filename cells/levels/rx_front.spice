* rx_front: bias, pads, termination, CTLE, both summers and the CK8 buffers
* The lane's pulse deck runs this level alone, with the slice's loads on its outputs.
.subckt rx_front padp padn ck8p ck8n iref
+ tcode0 tcode1 tcode2 tcode3 tcode4 boost0 boost1 boost2
+ tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 tap2_6
+ tap3_0 tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 tap3_6
+ tap4_0 tap4_1 tap4_2 tap4_3 tap4_4 tap4_5 tap4_6 mute
+ d2ep d2en do1p do1n de2p de2n d2op d2on de1p de1n do2p do2n
+ sep sen sop son cksp cksn ckbp ckbn vbn
+ vcc_fe vcc_dfe vcc_clk vdd_code gnd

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

* wire est: CTLE to both summers
C1 cp gnd 10f
C2 cn gnd 10f
.ends rx_front
