* cmos_load: clock-pin load of n cmos_branch instances, nothing behind
.subckt cmos_load ck1 ck1b ck500 ck500b ck250 ck250b vdd gnd n=1
* Each gate sits on its clock net with its channel tied to its rail, as a transmission
* gate's device sits on it; one device a net and polarity carries all n branches.

* ck1 and ck1b: per branch three k = 2 latches open on ck1 and two on ck1b
XMN1 gnd ck1 gnd gnd sg13_lv_nmos w=4.8u l=0.13u m={n}
XMP1 vdd ck1 vdd vdd sg13_lv_pmos w=4.2u l=0.13u m={n}
XMN2 gnd ck1b gnd gnd sg13_lv_nmos w=4.2u l=0.13u m={n}
XMP2 vdd ck1b vdd vdd sg13_lv_pmos w=4.8u l=0.13u m={n}

* ck500 and ck500b: six latches open on ck500, four on ck500b
XMN3 gnd ck500 gnd gnd sg13_lv_nmos w=4.8u l=0.13u m={n}
XMP3 vdd ck500 vdd vdd sg13_lv_pmos w=4.2u l=0.13u m={n}
XMN4 gnd ck500b gnd gnd sg13_lv_nmos w=4.2u l=0.13u m={n}
XMP4 vdd ck500b vdd vdd sg13_lv_pmos w=4.8u l=0.13u m={n}

* ck250 and ck250b: twelve latches open on ck250, eight on ck250b
XMN5 gnd ck250 gnd gnd sg13_lv_nmos w=9.6u l=0.13u m={n}
XMP5 vdd ck250 vdd vdd sg13_lv_pmos w=8.4u l=0.13u m={n}
XMN6 gnd ck250b gnd gnd sg13_lv_nmos w=8.4u l=0.13u m={n}
XMP6 vdd ck250b vdd vdd sg13_lv_pmos w=9.6u l=0.13u m={n}
.ends cmos_load
