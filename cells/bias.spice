* bias: tail gate line and termination centre
* MOS junction areas come from the kit model (pre_layout)
.subckt bias iref vbn vtt vcc vdd gnd

* reference diode, 100 uA at 40 uA/um
XMD iref iref gnd gnd sg13_lv_nmos w=2.5u l=0.5u

* gate line filter, 2 k and 2 x 1.9 pF (about 8 ns)
XRF iref vbn gnd rppd w=1u l=7.43u
XCB1 vbn gnd cap_cmim w=35u l=35u
XCB2 vbn gnd cap_cmim w=35u l=35u

* vtt = 9/11 vcc from eleven 1 k units, 230 uA at typ
* vtt sits near 2.05 V rather than 1.7 V, so the CTLE input pair stays
* under 1.5 V collector to emitter at the fast corner (notes/front-vtt.md)
XRT1 vcc a1 gnd rppd w=1u l=3.585u
XRT2 a1 vtt gnd rppd w=1u l=3.585u
XRB1 vtt b1 gnd rppd w=1u l=3.585u
XRB2 b1 b2 gnd rppd w=1u l=3.585u
XRB3 b2 b3 gnd rppd w=1u l=3.585u
XRB4 b3 b4 gnd rppd w=1u l=3.585u
XRB5 b4 b5 gnd rppd w=1u l=3.585u
XRB6 b5 b6 gnd rppd w=1u l=3.585u
XRB7 b6 b7 gnd rppd w=1u l=3.585u
XRB8 b7 b8 gnd rppd w=1u l=3.585u
XRB9 b8 gnd gnd rppd w=1u l=3.585u

* vtt decoupling, 4 x 3 pF, common-mode return of both pads
XCT1 vtt gnd cap_cmim w=45u l=45u
XCT2 vtt gnd cap_cmim w=45u l=45u
XCT3 vtt gnd cap_cmim w=45u l=45u
XCT4 vtt gnd cap_cmim w=45u l=45u

* wire est
C1 vbn gnd 5f
C2 vtt gnd 5f
.ends bias
