* cmos_load: input devices of one cmos_branch, nothing behind
* Each gate sits on its branch net with its channel tied off, as in a latch's clocked or data device.
.subckt cmos_load d ck1 ck500 ck500b ck250 ck250b vdd gnd

* data: two k = 2 latch inputs
XMPD vdd d vdd vdd sg13_lv_pmos w=2u l=0.13u m=2
XMND gnd d gnd gnd sg13_lv_nmos w=2u l=0.13u m=2

* ck1: three k = 2 latches and the ck1b inverter
XMN1A gnd ck1 gnd gnd sg13_lv_nmos w=2u l=0.13u m=3
XMN1B gnd ck1 gnd gnd sg13_lv_nmos w=3u l=0.13u m=3
XMNI gnd ck1 gnd gnd sg13_lv_nmos w=2u l=0.13u
XMPI vdd ck1 vdd vdd sg13_lv_pmos w=4u l=0.13u

* ck500: six latches, ck500b: four
XMN2A gnd ck500 gnd gnd sg13_lv_nmos w=1u l=0.13u m=6
XMN2B gnd ck500 gnd gnd sg13_lv_nmos w=1.5u l=0.13u m=6
XMN3A gnd ck500b gnd gnd sg13_lv_nmos w=1u l=0.13u m=4
XMN3B gnd ck500b gnd gnd sg13_lv_nmos w=1.5u l=0.13u m=4

* ck250: twelve latches, ck250b: eight
XMN4A gnd ck250 gnd gnd sg13_lv_nmos w=1u l=0.13u m=12
XMN4B gnd ck250 gnd gnd sg13_lv_nmos w=1.5u l=0.13u m=12
XMN5A gnd ck250b gnd gnd sg13_lv_nmos w=1u l=0.13u m=8
XMN5B gnd ck250b gnd gnd sg13_lv_nmos w=1.5u l=0.13u m=8
.ends cmos_load
