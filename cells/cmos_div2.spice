* cmos_div2: TSPC divide-by-two on the rising clk, no reset
* MOS junction areas come from the kit model (pre_layout)
.subckt cmos_div2 clk q qb vdd gnd
* z toggles on every rising clk from whatever state it powers up in

* p stage, transparent while clk is low: x = not z
XMP1 m z vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMP2 x clk m vdd sg13_lv_pmos w=1.5u l=0.13u
XMN1 x z gnd gnd sg13_lv_nmos w=0.6u l=0.13u

* precharged n stage: y precharged while clk is low, y = not x after the edge
XMP3 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN2 y x n gnd sg13_lv_nmos w=1u l=0.13u
XMN3 n clk gnd gnd sg13_lv_nmos w=1u l=0.13u

* output stage, z = not y while clk is high, held while low
XMP4 z y vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMN4 z clk p gnd sg13_lv_nmos w=1u l=0.13u
XMN5 p y gnd gnd sg13_lv_nmos w=1u l=0.13u

* buffers: qb one inverter after z, q two
XMN6 qb z gnd gnd sg13_lv_nmos w=1u l=0.13u
XMP6 qb z vdd vdd sg13_lv_pmos w=2u l=0.13u
XMN7 zb z gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMP7 zb z vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN8 q zb gnd gnd sg13_lv_nmos w=1u l=0.13u
XMP8 q zb vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire est
C1 x gnd 5f
C2 y gnd 5f
C3 z gnd 5f
C4 zb gnd 5f
C5 q gnd 10f
C6 qb gnd 10f
C7 m gnd 5f
C8 n gnd 5f
C9 p gnd 5f
.ends cmos_div2
