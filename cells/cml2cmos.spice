* cml2cmos: HBT CML at L1 to a rail-to-rail vdd signal
* MOS junction areas come from the kit model (pre_layout)
.subckt cml2cmos inp inn out ibias vcc vdd gnd

* followers, one VBE down; VCE about 1.0 V, 1.3 V worst at fast
XQ1 vcc inp ep gnd npn13G2 Nx=1
XQ2 vcc inn en gnd npn13G2 Nx=1

* dividers to 0.6 of the emitter, 100 uA a side at typ
* A ratio moves the common mode far less than a fixed I*R shift would over rppd spread.
XR1P ep gp gnd rppd w=0.5u l=10.7u
XR2P gp gnd gnd rppd w=0.5u l=16.2u
XR1N en gn gnd rppd w=0.5u l=10.7u
XR2N gn gnd gnd rppd w=0.5u l=16.2u

* compensation, R1*C1 = R2*(C2 + gate and wire)
XC1P ep gp cap_cmim w=5.3u l=5.3u
XC2P gp gnd cap_cmim w=3.6u l=3.6u
XC1N en gn cap_cmim w=5.3u l=5.3u
XC2N gn gnd cap_cmim w=3.6u l=3.6u

* pair, fully steered by 0.36 Vppd
XMN1 a gp t gnd sg13_lv_nmos w=2u l=0.13u
XMN2 o1 gn t gnd sg13_lv_nmos w=2u l=0.13u

* tail: 160 uA from vbn, 40 uA/um at L = 0.5 um
XMT t ibias gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2

* mirror load
XMP1 a a vdd vdd sg13_lv_pmos w=2u l=0.13u
XMP2 o1 a vdd vdd sg13_lv_pmos w=2u l=0.13u

* 20 uA bleeds keep the mirror on, so o1 falls as fast as it rises
XMB1 a ibias gnd gnd sg13_lv_nmos w=0.5u l=0.5u
XMB2 o1 ibias gnd gnd sg13_lv_nmos w=0.5u l=0.5u

* inverters to the rail
XMN3 o2 o1 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMP3 o2 o1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMN4 out o2 gnd gnd sg13_lv_nmos w=2u l=0.13u
XMP4 out o2 vdd vdd sg13_lv_pmos w=4u l=0.13u

* wire est
C1 gp gnd 5f
C2 gn gnd 5f
C3 a gnd 5f
C4 o1 gnd 5f
C5 o2 gnd 5f
C6 out gnd 10f
.ends cml2cmos
