* slicer_front: degenerated preamp and signed threshold DAC
* MOS junction areas come from the kit model (pre_layout)
.subckt slicer_front inp inn outp outn thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 ibias vcc vdd gnd

* preamp loads: 0.16 V drop at 0.45 mA
XRL1 vcc outn gnd rppd w=2u l=2.333u
XRL2 vcc outp gnd rppd w=2u l=2.333u

* preamp pair
XQ1 outn inp e1 gnd npn13G2 Nx=1
XQ2 outp inn e2 gnd npn13G2 Nx=1

* degeneration 2078 ohm: the trip point stays linear to +-400 mV at -40 C and sets 2 mV per code
XRE e1 e2 gnd rppd w=1u l=7.437u

* 0.42 V drop keeps the tail drains under 1.32 V at fast
XRS1 e1 t1 gnd rppd w=1u l=3.185u
XRS2 e2 t2 gnd rppd w=1u l=3.185u

* split tails, 0.45 mA each
XMT1 t1 ibias gnd gnd sg13_lv_nmos w=11.25u l=0.5u ng=2
XMT2 t2 ibias gnd gnd sg13_lv_nmos w=11.25u l=0.5u ng=2

* sign pair: the DAC sum leaves outp (positive threshold) or outn
XQSP outp vsp s gnd npn13G2 Nx=1
XQSN outn vsn s gnd npn13G2 Nx=1

* The bleed holds s one VBE under the selected base at code 0. It follows the
* sign, so a second bleed behind a crossed pair loads the other output by the
* same current and code 0 stays at zero.
XMB s ibias gnd gnd sg13_lv_nmos w=0.15u l=0.5u
XQBP outn vsp sb gnd npn13G2 Nx=1
XQBN outp vsn sb gnd npn13G2 Nx=1
XMBB sb ibias gnd gnd sg13_lv_nmos w=0.15u l=0.5u

* sign bases: a diode under each divider
* The selected base sits a VBE plus 0.63 of (vcc - VBE) high, so s, a VBE under it,
* loses only 0.63 of the fall of VBE when hot: 1.29 V at most, hot at the high supply,
* for the bit switches' 1.32 V; cold at the high supply it sits at 1.17 V, which holds
* the sign pair's VCE under 1.5 V. The switch shorts RC and the diode: the deselected base
* at 0.60 vcc stays 0.29 V under the selected one, hot at the low supply.
* 11 k sources: a new sign settles within 0.7 ns; 38 uA selected, 59 uA deselected
XRAP vcc vsp gnd rppd w=0.5u l=32.4u
XRBP vsp xp gnd rppd w=0.5u l=49.52u
XRCP xp zp gnd rppd w=0.5u l=5.58u
XQDP zp zp gnd gnd npn13G2 Nx=1
* sign switch, below 1 V off
XMSP xp thr8 gnd gnd sg13_lv_nmos w=1u l=0.13u
XCSP vsp gnd cap_cmim w=3u l=3u
XRAN vcc vsn gnd rppd w=0.5u l=32.4u
XRBN vsn xn gnd rppd w=0.5u l=49.52u
XRCN xn zn gnd rppd w=0.5u l=5.58u
XQDN zn zn gnd gnd npn13G2 Nx=1
* sign switch, below 1 V off
XMSN xn thr8b gnd gnd sg13_lv_nmos w=1u l=0.13u
XCSN vsn gnd cap_cmim w=3u l=3u

* sign inverter
XIS1 thr8b thr8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIS2 thr8b thr8 gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* DAC units: one device per bit, at L = 2 um or longer, since units
* at L = 0.5 um moved 5 to 9 % against the long ones over the corners
XU0 d0 ibias gnd gnd sg13_lv_nmos w=0.5406u l=8u
XU1 d1 ibias gnd gnd sg13_lv_nmos w=0.5815u l=4u
XU2 d2 ibias gnd gnd sg13_lv_nmos w=0.6435u l=2u
XU3 d3 ibias gnd gnd sg13_lv_nmos w=1.287u l=2u
XU4 d4 ibias gnd gnd sg13_lv_nmos w=1.287u l=2u m=2
XU5 d5 ibias gnd gnd sg13_lv_nmos w=1.287u l=2u m=4
XU6 d6 ibias gnd gnd sg13_lv_nmos w=1.287u l=2u m=8
XU7 d7 ibias gnd gnd sg13_lv_nmos w=1.287u l=2u m=16

* bit switches, gate at vdd or ground; each holds its own units' drain still
XS0 s thr0 d0 gnd sg13_lv_nmos w=0.3u l=0.13u
XS1 s thr1 d1 gnd sg13_lv_nmos w=0.3u l=0.13u
XS2 s thr2 d2 gnd sg13_lv_nmos w=0.3u l=0.13u
XS3 s thr3 d3 gnd sg13_lv_nmos w=0.3u l=0.13u
XS4 s thr4 d4 gnd sg13_lv_nmos w=0.6u l=0.13u
XS5 s thr5 d5 gnd sg13_lv_nmos w=0.6u l=0.13u m=2
XS6 s thr6 d6 gnd sg13_lv_nmos w=0.6u l=0.13u m=4
XS7 s thr7 d7 gnd sg13_lv_nmos w=0.6u l=0.13u m=8

* wire est
C1 outp gnd 5f
C2 outn gnd 5f
C3 e1 gnd 5f
C4 e2 gnd 5f
C5 s gnd 5f
.ends slicer_front
