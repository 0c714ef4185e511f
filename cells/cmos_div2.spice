* cmos_div2: static divide-by-two on the rising clk, reset to q high
* MOS junction areas come from the kit model (pre_layout)
.subckt cmos_div2 clk clkb reset q qb vdd gnd
* Two transmission-gate latches in a ring with one inversion, every node driven at all
* times; the dynamic (TSPC) divider put 1.36 V across its stacked PMOS at fast.
* Reset forces m and z high through the two NOR gates, so both latches agree at either
* clock level and z first toggles on the first rising clk after release.

* master, open while clk is low: m = not z
XMN1 zb clkb xm gnd sg13_lv_nmos w=0.6u l=0.13u
XMP1 zb clk xm vdd sg13_lv_pmos w=0.6u l=0.13u
XMN2 ym xm gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMN2R ym reset gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMP2R ymr reset vdd vdd sg13_lv_pmos w=2u l=0.13u
XMP2 ym xm ymr vdd sg13_lv_pmos w=2u l=0.13u
XMN3 m ym gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMP3 m ym vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMN4 m clk xm gnd sg13_lv_nmos w=0.3u l=0.13u
XMP4 m clkb xm vdd sg13_lv_pmos w=0.3u l=0.13u

* slave, open while clk is high: z = m; series pmos twice as wide keep the edge
XMN5 m clk xs gnd sg13_lv_nmos w=0.6u l=0.13u
XMP5 m clkb xs vdd sg13_lv_pmos w=0.6u l=0.13u
XMN6 zb xs gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMN6R zb reset gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMP6R zbr reset vdd vdd sg13_lv_pmos w=3.2u l=0.13u
XMP6 zb xs zbr vdd sg13_lv_pmos w=3.2u l=0.13u
XMN7 z zb gnd gnd sg13_lv_nmos w=0.8u l=0.13u
XMP7 z zb vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMN8 z clkb xs gnd sg13_lv_nmos w=0.3u l=0.13u
XMP8 z clk xs vdd sg13_lv_pmos w=0.3u l=0.13u

* buffers, one inverter each: q after zb, qb after z
XMN9 q zb gnd gnd sg13_lv_nmos w=1u l=0.13u
XMP9 q zb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMN10 qb z gnd gnd sg13_lv_nmos w=1u l=0.13u
XMP10 qb z vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire est
C1 xm gnd 5f
C2 ym gnd 5f
C3 m gnd 5f
C4 xs gnd 5f
C5 zb gnd 5f
C6 z gnd 5f
C7 q gnd 10f
C8 qb gnd 10f
.ends cmos_div2
