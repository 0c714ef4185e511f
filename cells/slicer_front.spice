* slicer_front: degenerated preamp and signed threshold DAC
* MOS junction areas come from the kit model (pre_layout)
.subckt slicer_front inp inn outp outn thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 ibias vcc vdd gnd

* preamp loads: 0.16 V drop at 0.45 mA
XRL1 vcc outn gnd rppd w=2u l=2.333u
XRL2 vcc outp gnd rppd w=2u l=2.333u

* preamp pair
XQ1 outn inp e1 gnd npn13G2 Nx=1
XQ2 outp inn e2 gnd npn13G2 Nx=1

* degeneration 2078 ohm: the trip point stays linear to +-400 mV at -40 C and sets 2 mV a code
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

* The bleed holds s one VBE under the selected base at code 0, so the bit switches
* stay under 1.32 V at fast. It follows the sign, so a second bleed behind a crossed
* pair loads the other output by the same current and code 0 stays at zero.
XMB s ibias gnd gnd sg13_lv_nmos w=0.15u l=0.5u
XQBP outn vsp sb gnd npn13G2 Nx=1
XQBN outp vsn sb gnd npn13G2 Nx=1
XMBB sb ibias gnd gnd sg13_lv_nmos w=0.15u l=0.5u

* sign bases: 0.76 vcc selected, 0.64 vcc deselected, 25 uA per divider
* The switch shorts the lower third of the divider, below 0.9 V at fast. The base
* capacitors stay small so a new sign settles within 1 ns (18 k source).
XRAP vcc vsp gnd rppd w=0.5u l=44.3u
XRBP vsp xp gnd rppd w=0.5u l=78.9u
XRCP xp gnd gnd rppd w=0.5u l=61.6u
XMSP xp thr8 gnd gnd sg13_lv_nmos w=1u l=0.13u
XCSP vsp gnd cap_cmim w=3u l=3u
XRAN vcc vsn gnd rppd w=0.5u l=44.3u
XRBN vsn xn gnd rppd w=0.5u l=78.9u
XRCN xn gnd gnd rppd w=0.5u l=61.6u
XMSN xn thr8b gnd gnd sg13_lv_nmos w=1u l=0.13u
XCSN vsn gnd cap_cmim w=3u l=3u

* sign inverter
XIS1 thr8b thr8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIS2 thr8b thr8 gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* DAC units: one device a bit, at L = 2 um or longer, since units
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
