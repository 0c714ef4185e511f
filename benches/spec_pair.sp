* spec_pair ring: E and O phases closed through their h1 muxes, 8 GHz clock, h1 pattern at 16 Gb/s
.include cells/bias.spice
.include cells/cml_latch.spice
.include cells/emfol.spice
.include cells/h1mux.spice
.include cells/slicer_front.spice
.include cells/slicer.spice
.include cells/levels/spec_pair.spice

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* bias line through the bias cell, as in the slice; the run starts from the operating point
Iref vcc iref 100u
XBIAS iref vbn vtt vcc vdd 0 bias

* CK8 at L1 levels, 20 ps edges, 50 ohm a side, into an emfol: L2 clock
Vckp ck0p vcc pulse(-0.3 0 0 20p 20p 42.5p 125p)
Vckn ck0n vcc pulse(0 -0.3 0 20p 20p 42.5p 125p)
Rckp ck0p ck1p 50
Rckn ck0n ck1n 50
XCK ck1p ck1n ckp ckn vbn vcc 0 emfol ief=1m
* wire est
Cckp ckp 0 30f
Cckn ckn 0 30f

* summer output: 100 mV main cursor and 60 mV h1, differential, 20 ps edges, 50 ohm a side
Vcm cm vcc dc -0.3
Vdp dp0 cm pwl(0.00p -0.0800 5031.25p -0.0800 5051.25p 0.0200 5093.75p 0.0200 5113.75p 0.0800 5156.25p 0.0800 5176.25p -0.0200 5218.75p -0.0200 5238.75p -0.0800 5281.25p -0.0800 5301.25p 0.0200 5343.75p 0.0200 5363.75p 0.0800 5406.25p 0.0800 5426.25p -0.0200 5468.75p -0.0200 5488.75p -0.0800 5531.25p -0.0800 5551.25p 0.0200 5593.75p 0.0200 5613.75p 0.0800 5656.25p 0.0800 5676.25p -0.0200 5718.75p -0.0200 5738.75p -0.0800 5781.25p -0.0800 5801.25p 0.0200 5843.75p 0.0200 5863.75p -0.0200 5906.25p -0.0200 5926.25p 0.0200 5968.75p 0.0200 5988.75p -0.0200 6031.25p -0.0200 6051.25p 0.0200 6093.75p 0.0200 6113.75p -0.0200 6156.25p -0.0200 6176.25p 0.0200 6218.75p 0.0200 6238.75p -0.0200 6281.25p -0.0200 6301.25p 0.0200 6343.75p 0.0200 6363.75p 0.0800 6406.25p 0.0800 6426.25p 0.0800 6468.75p 0.0800 6488.75p -0.0200 6531.25p -0.0200 6551.25p -0.0800 6593.75p -0.0800 6613.75p -0.0800 6656.25p -0.0800 6676.25p -0.0800 6718.75p -0.0800 6738.75p 0.0200 6781.25p 0.0200 6801.25p -0.0200 6843.75p -0.0200 6863.75p 0.0200 6906.25p 0.0200 6926.25p 0.0800 6968.75p 0.0800 6988.75p -0.0200 7031.25p -0.0200 7051.25p 0.0200 7093.75p 0.0200 7113.75p -0.0200 7156.25p -0.0200 7176.25p -0.0800 7218.75p -0.0800 7238.75p 0.0200 7281.25p 0.0200 7301.25p -0.0200 7343.75p -0.0200 7363.75p -0.0800 7406.25p -0.0800 7426.25p -0.0800 7468.75p -0.0800 7488.75p -0.0800 7531.25p -0.0800 7551.25p -0.0800 7593.75p -0.0800 7613.75p -0.0800 7656.25p -0.0800 7676.25p 0.0200 7718.75p 0.0200 7738.75p -0.0200 7781.25p -0.0200 7801.25p -0.0800 7843.75p -0.0800 7863.75p -0.0800 7906.25p -0.0800 7926.25p -0.0800 7968.75p -0.0800 7988.75p -0.0800 8031.25p -0.0800 8051.25p 0.0200 8093.75p 0.0200 8113.75p 0.0800 8156.25p 0.0800 8176.25p -0.0200 8218.75p -0.0200 8238.75p -0.0800 8281.25p -0.0800 8301.25p -0.0800 8343.75p -0.0800 8363.75p -0.0800 8406.25p -0.0800 8426.25p 0.0200 8468.75p 0.0200 8488.75p -0.0200 8531.25p -0.0200 8551.25p 0.0200 8593.75p 0.0200 8613.75p -0.0200 8656.25p -0.0200 8676.25p -0.0800 8718.75p -0.0800 8738.75p -0.0800 8781.25p -0.0800 8801.25p 0.0200 8843.75p 0.0200 8863.75p 0.0800 8906.25p 0.0800 8926.25p 0.0800 8968.75p 0.0800 8988.75p 0.0800 9187.50p 0.0800)
Vdn dn0 cm pwl(0.00p 0.0800 5031.25p 0.0800 5051.25p -0.0200 5093.75p -0.0200 5113.75p -0.0800 5156.25p -0.0800 5176.25p 0.0200 5218.75p 0.0200 5238.75p 0.0800 5281.25p 0.0800 5301.25p -0.0200 5343.75p -0.0200 5363.75p -0.0800 5406.25p -0.0800 5426.25p 0.0200 5468.75p 0.0200 5488.75p 0.0800 5531.25p 0.0800 5551.25p -0.0200 5593.75p -0.0200 5613.75p -0.0800 5656.25p -0.0800 5676.25p 0.0200 5718.75p 0.0200 5738.75p 0.0800 5781.25p 0.0800 5801.25p -0.0200 5843.75p -0.0200 5863.75p 0.0200 5906.25p 0.0200 5926.25p -0.0200 5968.75p -0.0200 5988.75p 0.0200 6031.25p 0.0200 6051.25p -0.0200 6093.75p -0.0200 6113.75p 0.0200 6156.25p 0.0200 6176.25p -0.0200 6218.75p -0.0200 6238.75p 0.0200 6281.25p 0.0200 6301.25p -0.0200 6343.75p -0.0200 6363.75p -0.0800 6406.25p -0.0800 6426.25p -0.0800 6468.75p -0.0800 6488.75p 0.0200 6531.25p 0.0200 6551.25p 0.0800 6593.75p 0.0800 6613.75p 0.0800 6656.25p 0.0800 6676.25p 0.0800 6718.75p 0.0800 6738.75p -0.0200 6781.25p -0.0200 6801.25p 0.0200 6843.75p 0.0200 6863.75p -0.0200 6906.25p -0.0200 6926.25p -0.0800 6968.75p -0.0800 6988.75p 0.0200 7031.25p 0.0200 7051.25p -0.0200 7093.75p -0.0200 7113.75p 0.0200 7156.25p 0.0200 7176.25p 0.0800 7218.75p 0.0800 7238.75p -0.0200 7281.25p -0.0200 7301.25p 0.0200 7343.75p 0.0200 7363.75p 0.0800 7406.25p 0.0800 7426.25p 0.0800 7468.75p 0.0800 7488.75p 0.0800 7531.25p 0.0800 7551.25p 0.0800 7593.75p 0.0800 7613.75p 0.0800 7656.25p 0.0800 7676.25p -0.0200 7718.75p -0.0200 7738.75p 0.0200 7781.25p 0.0200 7801.25p 0.0800 7843.75p 0.0800 7863.75p 0.0800 7906.25p 0.0800 7926.25p 0.0800 7968.75p 0.0800 7988.75p 0.0800 8031.25p 0.0800 8051.25p -0.0200 8093.75p -0.0200 8113.75p -0.0800 8156.25p -0.0800 8176.25p 0.0200 8218.75p 0.0200 8238.75p 0.0800 8281.25p 0.0800 8301.25p 0.0800 8343.75p 0.0800 8363.75p 0.0800 8406.25p 0.0800 8426.25p -0.0200 8468.75p -0.0200 8488.75p 0.0200 8531.25p 0.0200 8551.25p -0.0200 8593.75p -0.0200 8613.75p 0.0200 8656.25p 0.0200 8676.25p 0.0800 8718.75p 0.0800 8738.75p 0.0800 8781.25p 0.0800 8801.25p -0.0200 8843.75p -0.0200 8863.75p -0.0800 8906.25p -0.0800 8926.25p -0.0800 8968.75p -0.0800 8988.75p -0.0800 9187.50p -0.0800)
Rdp dp0 inp 50
Rdn dn0 inn 50

* thresholds +-60 mV: code 30, sign 0 (+h1) and 1 (-h1)
XE inp inn ckp ckn rfOp rfOn 0 vdd vdd vdd vdd 0 0 0 0 0 vdd vdd vdd vdd 0 0 0 vdd rEp rEn rfEp rfEn vbn vcc vdd 0 spec_pair
XO inp inn ckn ckp rfEp rfEn 0 vdd vdd vdd vdd 0 0 0 0 0 vdd vdd vdd vdd 0 0 0 vdd rOp rOn rfOp rfOn vbn vcc vdd 0 spec_pair
* tap inputs on the L2 outputs
CtrfEp rfEp 0 20f
CtrfEn rfEn 0 20f
CtrfOp rfOp 0 20f
CtrfOn rfOn 0 20f

* retime set-up: mux + retime copies on their own clock emfol, data stepped at 4 ps intervals before a closing edge
* each group of four copies has its own clock emfol, about the ring's clock load
Vsckp0 sck0p0 vcc pulse(-0.3 0 0 20p 20p 42.5p 125p)
Vsckn0 sck0n0 vcc pulse(0 -0.3 0 20p 20p 42.5p 125p)
Rsckp0 sck0p0 sck1p0 50
Rsckn0 sck0n0 sck1n0 50
XSCK0 sck1p0 sck1n0 sckp0 sckn0 vbn vcc 0 emfol ief=1m
Csckp0 sckp0 0 30f
Csckn0 sckn0 0 30f
Vsckp1 sck0p1 vcc pulse(-0.3 0 0 20p 20p 42.5p 125p)
Vsckn1 sck0n1 vcc pulse(0 -0.3 0 20p 20p 42.5p 125p)
Rsckp1 sck0p1 sck1p1 50
Rsckn1 sck0n1 sck1n1 50
XSCK1 sck1p1 sck1n1 sckp1 sckn1 vbn vcc 0 emfol ief=1m
Csckp1 sckp1 0 30f
Csckn1 sckn1 0 30f
Vsckp2 sck0p2 vcc pulse(-0.3 0 0 20p 20p 42.5p 125p)
Vsckn2 sck0n2 vcc pulse(0 -0.3 0 20p 20p 42.5p 125p)
Rsckp2 sck0p2 sck1p2 50
Rsckn2 sck0n2 sck1n2 50
XSCK2 sck1p2 sck1n2 sckp2 sckn2 vbn vcc 0 emfol ief=1m
Csckp2 sckp2 0 30f
Csckn2 sckn2 0 30f
Vsckp3 sck0p3 vcc pulse(-0.3 0 0 20p 20p 42.5p 125p)
Vsckn3 sck0n3 vcc pulse(0 -0.3 0 20p 20p 42.5p 125p)
Rsckp3 sck0p3 sck1p3 50
Rsckn3 sck0n3 sck1n3 50
XSCK3 sck1p3 sck1n3 sckp3 sckn3 vbn vcc 0 emfol ief=1m
Csckp3 sckp3 0 30f
Csckn3 sckn3 0 30f
Vsckp4 sck0p4 vcc pulse(-0.3 0 0 20p 20p 42.5p 125p)
Vsckn4 sck0n4 vcc pulse(0 -0.3 0 20p 20p 42.5p 125p)
Rsckp4 sck0p4 sck1p4 50
Rsckn4 sck0n4 sck1n4 50
XSCK4 sck1p4 sck1n4 sckp4 sckn4 vbn vcc 0 emfol ief=1m
Csckp4 sckp4 0 30f
Csckn4 sckn4 0 30f
Vsckp5 sck0p5 vcc pulse(-0.3 0 0 20p 20p 42.5p 125p)
Vsckn5 sck0n5 vcc pulse(0 -0.3 0 20p 20p 42.5p 125p)
Rsckp5 sck0p5 sck1p5 50
Rsckn5 sck0n5 sck1n5 50
XSCK5 sck1p5 sck1n5 sckp5 sckn5 vbn vcc 0 emfol ief=1m
Csckp5 sckp5 0 30f
Csckn5 sckn5 0 30f
Vsl sl vcc dc -0.3
Vsh sh vcc dc 0
XSEL sh sl ssp ssn vbn vcc 0 emfol
Vsa0 sa0 vcc pwl(0 -0.3 6450.00p -0.3 6470.00p 0)
Vsb0 sb0 vcc pwl(0 0 6450.00p 0 6470.00p -0.3)
Rsa0 sa0 sap0 50
Rsb0 sb0 san0 50
XSM0 sap0 san0 sl sh ssp ssn smp0 smn0 vbn vcc 0 h1mux
XSR0 smp0 smn0 sckn0 sckp0 srp0 srn0 vbn vcc 0 cml_latch
Vsa1 sa1 vcc pwl(0 -0.3 6454.00p -0.3 6474.00p 0)
Vsb1 sb1 vcc pwl(0 0 6454.00p 0 6474.00p -0.3)
Rsa1 sa1 sap1 50
Rsb1 sb1 san1 50
XSM1 sap1 san1 sl sh ssp ssn smp1 smn1 vbn vcc 0 h1mux
XSR1 smp1 smn1 sckn0 sckp0 srp1 srn1 vbn vcc 0 cml_latch
Vsa2 sa2 vcc pwl(0 -0.3 6458.00p -0.3 6478.00p 0)
Vsb2 sb2 vcc pwl(0 0 6458.00p 0 6478.00p -0.3)
Rsa2 sa2 sap2 50
Rsb2 sb2 san2 50
XSM2 sap2 san2 sl sh ssp ssn smp2 smn2 vbn vcc 0 h1mux
XSR2 smp2 smn2 sckn0 sckp0 srp2 srn2 vbn vcc 0 cml_latch
Vsa3 sa3 vcc pwl(0 -0.3 6462.00p -0.3 6482.00p 0)
Vsb3 sb3 vcc pwl(0 0 6462.00p 0 6482.00p -0.3)
Rsa3 sa3 sap3 50
Rsb3 sb3 san3 50
XSM3 sap3 san3 sl sh ssp ssn smp3 smn3 vbn vcc 0 h1mux
XSR3 smp3 smn3 sckn0 sckp0 srp3 srn3 vbn vcc 0 cml_latch
Vsa4 sa4 vcc pwl(0 -0.3 6466.00p -0.3 6486.00p 0)
Vsb4 sb4 vcc pwl(0 0 6466.00p 0 6486.00p -0.3)
Rsa4 sa4 sap4 50
Rsb4 sb4 san4 50
XSM4 sap4 san4 sl sh ssp ssn smp4 smn4 vbn vcc 0 h1mux
XSR4 smp4 smn4 sckn1 sckp1 srp4 srn4 vbn vcc 0 cml_latch
Vsa5 sa5 vcc pwl(0 -0.3 6470.00p -0.3 6490.00p 0)
Vsb5 sb5 vcc pwl(0 0 6470.00p 0 6490.00p -0.3)
Rsa5 sa5 sap5 50
Rsb5 sb5 san5 50
XSM5 sap5 san5 sl sh ssp ssn smp5 smn5 vbn vcc 0 h1mux
XSR5 smp5 smn5 sckn1 sckp1 srp5 srn5 vbn vcc 0 cml_latch
Vsa6 sa6 vcc pwl(0 -0.3 6474.00p -0.3 6494.00p 0)
Vsb6 sb6 vcc pwl(0 0 6474.00p 0 6494.00p -0.3)
Rsa6 sa6 sap6 50
Rsb6 sb6 san6 50
XSM6 sap6 san6 sl sh ssp ssn smp6 smn6 vbn vcc 0 h1mux
XSR6 smp6 smn6 sckn1 sckp1 srp6 srn6 vbn vcc 0 cml_latch
Vsa7 sa7 vcc pwl(0 -0.3 6478.00p -0.3 6498.00p 0)
Vsb7 sb7 vcc pwl(0 0 6478.00p 0 6498.00p -0.3)
Rsa7 sa7 sap7 50
Rsb7 sb7 san7 50
XSM7 sap7 san7 sl sh ssp ssn smp7 smn7 vbn vcc 0 h1mux
XSR7 smp7 smn7 sckn1 sckp1 srp7 srn7 vbn vcc 0 cml_latch
Vsa8 sa8 vcc pwl(0 -0.3 6482.00p -0.3 6502.00p 0)
Vsb8 sb8 vcc pwl(0 0 6482.00p 0 6502.00p -0.3)
Rsa8 sa8 sap8 50
Rsb8 sb8 san8 50
XSM8 sap8 san8 sl sh ssp ssn smp8 smn8 vbn vcc 0 h1mux
XSR8 smp8 smn8 sckn2 sckp2 srp8 srn8 vbn vcc 0 cml_latch
Vsa9 sa9 vcc pwl(0 -0.3 6486.00p -0.3 6506.00p 0)
Vsb9 sb9 vcc pwl(0 0 6486.00p 0 6506.00p -0.3)
Rsa9 sa9 sap9 50
Rsb9 sb9 san9 50
XSM9 sap9 san9 sl sh ssp ssn smp9 smn9 vbn vcc 0 h1mux
XSR9 smp9 smn9 sckn2 sckp2 srp9 srn9 vbn vcc 0 cml_latch
Vsa10 sa10 vcc pwl(0 -0.3 6490.00p -0.3 6510.00p 0)
Vsb10 sb10 vcc pwl(0 0 6490.00p 0 6510.00p -0.3)
Rsa10 sa10 sap10 50
Rsb10 sb10 san10 50
XSM10 sap10 san10 sl sh ssp ssn smp10 smn10 vbn vcc 0 h1mux
XSR10 smp10 smn10 sckn2 sckp2 srp10 srn10 vbn vcc 0 cml_latch
Vsa11 sa11 vcc pwl(0 -0.3 6494.00p -0.3 6514.00p 0)
Vsb11 sb11 vcc pwl(0 0 6494.00p 0 6514.00p -0.3)
Rsa11 sa11 sap11 50
Rsb11 sb11 san11 50
XSM11 sap11 san11 sl sh ssp ssn smp11 smn11 vbn vcc 0 h1mux
XSR11 smp11 smn11 sckn2 sckp2 srp11 srn11 vbn vcc 0 cml_latch
Vsa12 sa12 vcc pwl(0 -0.3 6498.00p -0.3 6518.00p 0)
Vsb12 sb12 vcc pwl(0 0 6498.00p 0 6518.00p -0.3)
Rsa12 sa12 sap12 50
Rsb12 sb12 san12 50
XSM12 sap12 san12 sl sh ssp ssn smp12 smn12 vbn vcc 0 h1mux
XSR12 smp12 smn12 sckn3 sckp3 srp12 srn12 vbn vcc 0 cml_latch
Vsa13 sa13 vcc pwl(0 -0.3 6502.00p -0.3 6522.00p 0)
Vsb13 sb13 vcc pwl(0 0 6502.00p 0 6522.00p -0.3)
Rsa13 sa13 sap13 50
Rsb13 sb13 san13 50
XSM13 sap13 san13 sl sh ssp ssn smp13 smn13 vbn vcc 0 h1mux
XSR13 smp13 smn13 sckn3 sckp3 srp13 srn13 vbn vcc 0 cml_latch
Vsa14 sa14 vcc pwl(0 -0.3 6506.00p -0.3 6526.00p 0)
Vsb14 sb14 vcc pwl(0 0 6506.00p 0 6526.00p -0.3)
Rsa14 sa14 sap14 50
Rsb14 sb14 san14 50
XSM14 sap14 san14 sl sh ssp ssn smp14 smn14 vbn vcc 0 h1mux
XSR14 smp14 smn14 sckn3 sckp3 srp14 srn14 vbn vcc 0 cml_latch
Vsa15 sa15 vcc pwl(0 -0.3 6510.00p -0.3 6530.00p 0)
Vsb15 sb15 vcc pwl(0 0 6510.00p 0 6530.00p -0.3)
Rsa15 sa15 sap15 50
Rsb15 sb15 san15 50
XSM15 sap15 san15 sl sh ssp ssn smp15 smn15 vbn vcc 0 h1mux
XSR15 smp15 smn15 sckn3 sckp3 srp15 srn15 vbn vcc 0 cml_latch
* slicer clock-to-Q at a late input: code 0, input stepped -20 to +20 mV at 5 ps intervals before a sampling edge
Vla0 la0 cm pwl(0 -0.01 6512.50p -0.01 6532.50p 0.01)
Vlb0 lb0 cm pwl(0 0.01 6512.50p 0.01 6532.50p -0.01)
Rla0 la0 lap0 50
Rlb0 lb0 lan0 50
XSL0 lap0 lan0 sckp4 sckn4 lqp0 lqn0 0 0 0 0 0 0 0 0 0 0 vbn vcc vdd 0 slicer
Vla1 la1 cm pwl(0 -0.01 6517.50p -0.01 6537.50p 0.01)
Vlb1 lb1 cm pwl(0 0.01 6517.50p 0.01 6537.50p -0.01)
Rla1 la1 lap1 50
Rlb1 lb1 lan1 50
XSL1 lap1 lan1 sckp4 sckn4 lqp1 lqn1 0 0 0 0 0 0 0 0 0 0 vbn vcc vdd 0 slicer
Vla2 la2 cm pwl(0 -0.01 6522.50p -0.01 6542.50p 0.01)
Vlb2 lb2 cm pwl(0 0.01 6522.50p 0.01 6542.50p -0.01)
Rla2 la2 lap2 50
Rlb2 lb2 lan2 50
XSL2 lap2 lan2 sckp4 sckn4 lqp2 lqn2 0 0 0 0 0 0 0 0 0 0 vbn vcc vdd 0 slicer
Vla3 la3 cm pwl(0 -0.01 6527.50p -0.01 6547.50p 0.01)
Vlb3 lb3 cm pwl(0 0.01 6527.50p 0.01 6547.50p -0.01)
Rla3 la3 lap3 50
Rlb3 lb3 lan3 50
XSL3 lap3 lan3 sckp4 sckn4 lqp3 lqn3 0 0 0 0 0 0 0 0 0 0 vbn vcc vdd 0 slicer
Vla4 la4 cm pwl(0 -0.01 6532.50p -0.01 6552.50p 0.01)
Vlb4 lb4 cm pwl(0 0.01 6532.50p 0.01 6552.50p -0.01)
Rla4 la4 lap4 50
Rlb4 lb4 lan4 50
XSL4 lap4 lan4 sckp5 sckn5 lqp4 lqn4 0 0 0 0 0 0 0 0 0 0 vbn vcc vdd 0 slicer
Vla5 la5 cm pwl(0 -0.01 6537.50p -0.01 6557.50p 0.01)
Vlb5 lb5 cm pwl(0 0.01 6537.50p 0.01 6557.50p -0.01)
Rla5 la5 lap5 50
Rlb5 lb5 lan5 50
XSL5 lap5 lan5 sckp5 sckn5 lqp5 lqn5 0 0 0 0 0 0 0 0 0 0 vbn vcc vdd 0 slicer
Vla6 la6 cm pwl(0 -0.01 6542.50p -0.01 6562.50p 0.01)
Vlb6 lb6 cm pwl(0 0.01 6542.50p 0.01 6562.50p -0.01)
Rla6 la6 lap6 50
Rlb6 lb6 lan6 50
XSL6 lap6 lan6 sckp5 sckn5 lqp6 lqn6 0 0 0 0 0 0 0 0 0 0 vbn vcc vdd 0 slicer
Vla7 la7 cm pwl(0 -0.01 6547.50p -0.01 6567.50p 0.01)
Vlb7 lb7 cm pwl(0 0.01 6547.50p 0.01 6567.50p -0.01)
Rla7 la7 lap7 50
Rlb7 lb7 lan7 50
XSL7 lap7 lan7 sckp5 sckn5 lqp7 lqn7 0 0 0 0 0 0 0 0 0 0 vbn vcc vdd 0 slicer

.control
tran 2p 9.1875n
let vck = v(ckp)-v(ckn)
compose pat values 1 1 0 0 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 0 1 1 1 0 0 0 0 1 0 1 1 0 1 0 0 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1
let nerr = 0
let nbit = 0
let cqmax = -1
let mxmax = -1
let k = 2
while k < 64
  let tid = 5.0625e-09 + k*6.2500e-11 - 20e-12
  meas tran te when vck=0 cross=1 from=$&tid
  let ta = te - 62.5e-12
  let tb = te + 62.5e-12
  let tr = te + 95e-12
  if k % 2 = 0
    let s1 = v(xe.ap)-v(xe.an)
    let s2 = v(xe.bp)-v(xe.bn)
    let sm = v(xe.mp)-v(xe.mn)
    let sr = v(rEp)-v(rEn)
    let sel = v(rfOp)-v(rfOn)
  else
    let s1 = v(xo.ap)-v(xo.an)
    let s2 = v(xo.bp)-v(xo.bn)
    let sm = v(xo.mp)-v(xo.mn)
    let sr = v(rOp)-v(rOn)
    let sel = v(rfEp)-v(rfEn)
  end
  let t1 = -1
  let t2 = -1
  let t3 = -1
  meas tran t1 when s1=0 cross=LAST from=$&ta to=$&tb
  meas tran t2 when s2=0 cross=LAST from=$&ta to=$&tb
  meas tran t3 when sm=0 cross=LAST from=$&ta to=$&tb
  if t1 > 0
    if t1 - te > cqmax
      let cqmax = t1 - te
    end
  end
  if t2 > 0
    if t2 - te > cqmax
      let cqmax = t2 - te
    end
  end
  meas tran selv find sel at=$&te
  let tsl = t2
  if selv > 0
    let tsl = t1
  end
  if t3 > 0
    if tsl > 0
      if t3 - tsl > mxmax
        let mxmax = t3 - tsl
      end
    end
  end
  meas tran rv find sr at=$&tr
  let dec = 0
  if rv > 0
    let dec = 1
  end
  if dec <> pat[$&k]
    let nerr = nerr + 1
  end
  let nbit = nbit + 1
  let k = k + 1
end

* retime set-up from the copies
let lpass = 1
let lfail = -1
let i = 0
while i < 16
  let g = floor(i/4)
  let vsck = v(sckp$&g)-v(sckn$&g)
  meas tran tcl when vsck=0 rise=1 from=6480.0p
  let tq = tcl + 40e-12
  let dd = v(smp$&i)-v(smn$&i)
  let qq = v(srp$&i)-v(srn$&i)
  meas tran td when dd=0 cross=1 from=6420.0p
  meas tran qv find qq at=$&tq
  let lead = tcl - td
  if qv > 0
    if lead < lpass
      let lpass = lead
    end
  else
    if lead > lfail
      let lfail = lead
    end
  end
  let i = i + 1
end
let setup = (lpass+lfail)/2

* slicer clock-to-Q: the latest output crossing among copies that still decide 1
let cqlate = -1
let i = 0
while i < 8
  let g = 4 + floor(i/4)
  let vsck = v(sckp$&g)-v(sckn$&g)
  meas tran tfl when vsck=0 fall=1 from=6542.5p
  let tq2 = tfl + 50e-12
  let ta2 = tfl - 62.5e-12
  let qq = v(lqp$&i)-v(lqn$&i)
  let tx = -1
  meas tran tx when qq=0 cross=LAST from=$&ta2 to=$&tq2
  meas tran qv find qq at=$&tq2
  if qv > 0
    if tx - tfl > cqlate
      let cqlate = tx - tfl
    end
  end
  let i = i + 1
end
let ring_cq_ps = cqmax*1e12
let late_cq_ps = cqlate*1e12
let slicer_cq_ps = late_cq_ps
if cqmax > cqlate
  let slicer_cq_ps = ring_cq_ps
end
let mux_ps = mxmax*1e12
let retime_setup_ps = setup*1e12
let loop_ps = slicer_cq_ps + mux_ps + retime_setup_ps
let loop_slack_ps = 62.5 - loop_ps
let errors = nerr
let bits = nbit
let setup_pass_ps = lpass*1e12
let setup_fail_ps = lfail*1e12
print ring_cq_ps late_cq_ps slicer_cq_ps mux_ps retime_setup_ps setup_pass_ps setup_fail_ps
print loop_ps loop_slack_ps errors bits

* stress, phase E and the clock emfol
let lvm = 0
meas tran x max v(xe.xsp.xf.s) from=6.0n
echo lv xe.xsp.xf.s $&x
if x > lvm
  let lvm = x
end
meas tran x max v(xe.xsp.xf.sb) from=6.0n
echo lv xe.xsp.xf.sb $&x
if x > lvm
  let lvm = x
end
meas tran x max v(xe.xsp.xf.t1) from=6.0n
echo lv xe.xsp.xf.t1 $&x
if x > lvm
  let lvm = x
end
meas tran x max v(xe.xsp.xf.t2) from=6.0n
echo lv xe.xsp.xf.t2 $&x
if x > lvm
  let lvm = x
end
meas tran x max v(xe.xsp.xl.tail) from=6.0n
echo lv xe.xsp.xl.tail $&x
if x > lvm
  let lvm = x
end
meas tran x max v(xe.xmx.tail) from=6.0n
echo lv xe.xmx.tail $&x
if x > lvm
  let lvm = x
end
meas tran x max v(xe.xrt.tail) from=6.0n
echo lv xe.xrt.tail $&x
if x > lvm
  let lvm = x
end
meas tran x max v(xe.xef.sp) from=6.0n
echo lv xe.xef.sp $&x
if x > lvm
  let lvm = x
end
meas tran x max v(xe.xef.sn) from=6.0n
echo lv xe.xef.sn $&x
if x > lvm
  let lvm = x
end
meas tran x max v(xck.sp) from=6.0n
echo lv xck.sp $&x
if x > lvm
  let lvm = x
end
meas tran x max v(xck.sn) from=6.0n
echo lv xck.sn $&x
if x > lvm
  let lvm = x
end
meas tran x max v(xe.xsp.xf.d7) from=6.0n
echo lv xe.xsp.xf.d7 $&x
if x > lvm
  let lvm = x
end
meas tran x max v(xe.xsp.xf.d0) from=6.0n
echo lv xe.xsp.xf.d0 $&x
if x > lvm
  let lvm = x
end
let vcem = 0
let dv = v(xe.xsp.an)-v(xe.xsp.xf.e1)
meas tran x max dv from=6.0n
echo vce xe.xsp.an xe.xsp.xf.e1 $&x
if x > vcem
  let vcem = x
end
let dv = v(xe.xsp.ap)-v(xe.xsp.xf.e2)
meas tran x max dv from=6.0n
echo vce xe.xsp.ap xe.xsp.xf.e2 $&x
if x > vcem
  let vcem = x
end
let dv = v(xe.xsp.ap)-v(xe.xsp.xf.s)
meas tran x max dv from=6.0n
echo vce xe.xsp.ap xe.xsp.xf.s $&x
if x > vcem
  let vcem = x
end
let dv = v(xe.xsp.an)-v(xe.xsp.xf.s)
meas tran x max dv from=6.0n
echo vce xe.xsp.an xe.xsp.xf.s $&x
if x > vcem
  let vcem = x
end
let dv = v(xe.ap)-v(xe.xsp.xl.et)
meas tran x max dv from=6.0n
echo vce xe.ap xe.xsp.xl.et $&x
if x > vcem
  let vcem = x
end
let dv = v(xe.an)-v(xe.xsp.xl.et)
meas tran x max dv from=6.0n
echo vce xe.an xe.xsp.xl.et $&x
if x > vcem
  let vcem = x
end
let dv = v(xe.ap)-v(xe.xsp.xl.eh)
meas tran x max dv from=6.0n
echo vce xe.ap xe.xsp.xl.eh $&x
if x > vcem
  let vcem = x
end
let dv = v(xe.an)-v(xe.xsp.xl.eh)
meas tran x max dv from=6.0n
echo vce xe.an xe.xsp.xl.eh $&x
if x > vcem
  let vcem = x
end
let dv = v(xe.xsp.xl.et)-v(xe.xsp.xl.tail)
meas tran x max dv from=6.0n
echo vce xe.xsp.xl.et xe.xsp.xl.tail $&x
if x > vcem
  let vcem = x
end
let dv = v(xe.xsp.xl.eh)-v(xe.xsp.xl.tail)
meas tran x max dv from=6.0n
echo vce xe.xsp.xl.eh xe.xsp.xl.tail $&x
if x > vcem
  let vcem = x
end
let dv = v(xe.mp)-v(xe.xmx.ea)
meas tran x max dv from=6.0n
echo vce xe.mp xe.xmx.ea $&x
if x > vcem
  let vcem = x
end
let dv = v(xe.mn)-v(xe.xmx.ea)
meas tran x max dv from=6.0n
echo vce xe.mn xe.xmx.ea $&x
if x > vcem
  let vcem = x
end
let dv = v(xe.mp)-v(xe.xmx.eb)
meas tran x max dv from=6.0n
echo vce xe.mp xe.xmx.eb $&x
if x > vcem
  let vcem = x
end
let dv = v(xe.mn)-v(xe.xmx.eb)
meas tran x max dv from=6.0n
echo vce xe.mn xe.xmx.eb $&x
if x > vcem
  let vcem = x
end
let dv = v(xe.xmx.ea)-v(xe.xmx.tail)
meas tran x max dv from=6.0n
echo vce xe.xmx.ea xe.xmx.tail $&x
if x > vcem
  let vcem = x
end
let dv = v(xe.xmx.eb)-v(xe.xmx.tail)
meas tran x max dv from=6.0n
echo vce xe.xmx.eb xe.xmx.tail $&x
if x > vcem
  let vcem = x
end
let dv = v(rEp)-v(xe.xrt.et)
meas tran x max dv from=6.0n
echo vce rEp xe.xrt.et $&x
if x > vcem
  let vcem = x
end
let dv = v(rEn)-v(xe.xrt.et)
meas tran x max dv from=6.0n
echo vce rEn xe.xrt.et $&x
if x > vcem
  let vcem = x
end
let dv = v(xe.xrt.et)-v(xe.xrt.tail)
meas tran x max dv from=6.0n
echo vce xe.xrt.et xe.xrt.tail $&x
if x > vcem
  let vcem = x
end
let dv = v(xe.xrt.eh)-v(xe.xrt.tail)
meas tran x max dv from=6.0n
echo vce xe.xrt.eh xe.xrt.tail $&x
if x > vcem
  let vcem = x
end
let dv = v(vcc)-v(rfEp)
meas tran x max dv from=6.0n
echo vce vcc rfEp $&x
if x > vcem
  let vcem = x
end
let dv = v(vcc)-v(rfEn)
meas tran x max dv from=6.0n
echo vce vcc rfEn $&x
if x > vcem
  let vcem = x
end
let dv = v(vcc)-v(ckp)
meas tran x max dv from=6.0n
echo vce vcc ckp $&x
if x > vcem
  let vcem = x
end
let dv = v(vcc)-v(ckn)
meas tran x max dv from=6.0n
echo vce vcc ckn $&x
if x > vcem
  let vcem = x
end
let lv_max_v = lvm
let vce_max_v = vcem
print lv_max_v vce_max_v
.endc
.end
