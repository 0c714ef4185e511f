* cmos_latch: static transmission-gate latch, transparent while clk is high
* MOS junction areas come from the kit model (pre_layout)
.subckt cmos_latch d clk clkb q vdd gnd k=1 storage_pmos=1u
* k scales every width: 2 for the 1 GHz stage, 1 below it
* storage_pmos is y's pull-up per unit of k: 0.4u in the 1 GHz stage, see below
* Every node is driven by a gate at all times, so no clock edge can kick a floating
* node past the rails; the dynamic (TSPC) latch put 1.47 V across its clocked NMOS at fast.

* input gate, open while clk is high
XMN1 d clk x gnd sg13_lv_nmos w={k*0.6u} l=0.13u
XMP1 d clkb x vdd sg13_lv_pmos w={k*0.6u} l=0.13u

* storage inverters; y drives only q
* A fast rise of y kicks q above vdd through the output inverter's gate-drain capacitance
* before its nmos pulls q down. In the 1 GHz stage x follows the data line's sharp edge,
* and with a 1u pull-up q reached 53 mV over vdd at fast; 0.4u slows the rise and keeps
* q under the rest of the tree. A smaller output inverter does not help: its
* capacitance and its drive shrink together.
XMN2 y x gnd gnd sg13_lv_nmos w={k*0.5u} l=0.13u
XMP2 y x vdd vdd sg13_lv_pmos w={k*storage_pmos} l=0.13u
XMN3 q y gnd gnd sg13_lv_nmos w={k*0.8u} l=0.13u
XMP3 q y vdd vdd sg13_lv_pmos w={k*1.6u} l=0.13u

* feedback gate from q, closed while clk is high; minimum width, it only holds x
XMN4 q clkb x gnd sg13_lv_nmos w={k*0.3u} l=0.13u
XMP4 q clk x vdd sg13_lv_pmos w={k*0.3u} l=0.13u

* wire est
C1 x gnd 5f
C2 y gnd 5f
C3 q gnd 10f
.ends cmos_latch
