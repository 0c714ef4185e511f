* cmos_latch: TSPC n-latch, transparent while clk is high, holds while clk is low
* MOS junction areas come from the kit model (pre_layout)
.subckt cmos_latch d clk q vdd gnd k=1
* k scales every width: 2 for the 1 GHz stage, 1 below it

* first clocked inverter; x can only rise while clk is low
XMP1 x d vdd vdd sg13_lv_pmos w={k*1u} l=0.13u
XMN1 x clk a gnd sg13_lv_nmos w={k*1u} l=0.13u
XMN2 a d gnd gnd sg13_lv_nmos w={k*1u} l=0.13u

* second clocked inverter; q is held while clk is low
XMP2 q x vdd vdd sg13_lv_pmos w={k*1.5u} l=0.13u
XMN3 q clk b gnd sg13_lv_nmos w={k*1.5u} l=0.13u
XMN4 b x gnd gnd sg13_lv_nmos w={k*1.5u} l=0.13u

* wire est; they also limit the clock's kick on the stack nodes a and b
C1 x gnd 5f
C2 q gnd 10f
C3 a gnd 5f
C4 b gnd 5f
.ends cmos_latch
