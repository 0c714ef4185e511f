* bias: tail gate line and termination centre
* MOS junction areas come from the kit model (pre_layout)
.subckt bias iref vbn vtt vcc vdd gnd
* vdd is not used inside

* reference diode, 100 uA at 37 uA/um: the tails sit at 0.5 V and more of drain,
* where channel-length modulation gives them about 8 % more current a micron than
* the diode, so they land near the plan's 40 uA/um (43 uA/um with a 2.5 um diode)
XMD iref iref gnd gnd sg13_lv_nmos w=2.7u l=0.5u

* gate line filter, 2 k and 2 x 1.8 pF (about 7 ns)
XRF iref vbn gnd rppd w=1u l=7.43u
XCB1 vbn gnd cap_cmim w=35u l=35u
XCB2 vbn gnd cap_cmim w=35u l=35u

* vtt = 5/6 vcc from six 2 k units, 210 uA at typ
* vtt sits near 2.08 V rather than 1.7 V, so the CTLE input pair stays
* under 1.5 V collector to emitter at the fast corner (notes/front-vtt.md)
XRT1 vcc vtt gnd rppd w=1u l=7.43u
XRB1 vtt b1 gnd rppd w=1u l=7.43u
XRB2 b1 b2 gnd rppd w=1u l=7.43u
XRB3 b2 b3 gnd rppd w=1u l=7.43u
XRB4 b3 b4 gnd rppd w=1u l=7.43u
XRB5 b4 gnd gnd rppd w=1u l=7.43u

* vtt decoupling, 4 x 3 pF, common-mode return of both pads
XCT1 vtt gnd cap_cmim w=45u l=45u
XCT2 vtt gnd cap_cmim w=45u l=45u
XCT3 vtt gnd cap_cmim w=45u l=45u
XCT4 vtt gnd cap_cmim w=45u l=45u

* wire est
C1 vbn gnd 5f
C2 vtt gnd 5f
.ends bias
