* ctle: degenerated HBT pair with switched emitter capacitance
* MOS junction areas come from the kit model (pre_layout)
.subckt ctle inp inn outp outn boost0 boost1 boost2 ibias vcc vdd gnd

* loads, 143 ohm: vcc - 0.32 V common mode at 2.25 mA a side (typ)
XRL1 vcc outn gnd rppd w=4u l=1.94u
XRL2 vcc outp gnd rppd w=4u l=1.94u

* 50 fF a side brings the gain peak from past 20 GHz down to 8-10 GHz
XCO1 outp gnd cap_cmim w=5.7u l=5.7u
XCO2 outn gnd cap_cmim w=5.7u l=5.7u

* input pair, Nx=2 for 2.25 mA
XQ1 outn inp e1 gnd npn13G2 Nx=2
XQ2 outp inn e2 gnd npn13G2 Nx=2

* degeneration, 235 ohm sets about 0 dB at low frequency
XRS e1 e2 gnd rppd w=2u l=1.546u

* boost caps from each emitter to ground (half as much differential)
* A fixed part under the binary steps spreads the codes more evenly in dB.
XCF1 e1 gnd cap_cmim w=11.2u l=11.2u
XCF2 e2 gnd cap_cmim w=11.2u l=11.2u
XC01 e1 s01 cap_cmim w=9.2u l=9.2u
XC02 e2 s02 cap_cmim w=9.2u l=9.2u
XC11 e1 s11 cap_cmim w=9.2u l=18.4u
XC12 e2 s12 cap_cmim w=9.2u l=18.4u
XC21 e1 s21 cap_cmim w=18.4u l=18.4u
XC22 e2 s22 cap_cmim w=18.4u l=18.4u
* switches, Ron x C near 6 ps at slow
XMS01 s01 boost0 gnd gnd sg13_lv_nmos w=16u l=0.13u ng=4
XMS02 s02 boost0 gnd gnd sg13_lv_nmos w=16u l=0.13u ng=4
XMS11 s11 boost1 gnd gnd sg13_lv_nmos w=32u l=0.13u ng=8
XMS12 s12 boost1 gnd gnd sg13_lv_nmos w=32u l=0.13u ng=8
XMS21 s21 boost2 gnd gnd sg13_lv_nmos w=64u l=0.13u ng=16
XMS22 s22 boost2 gnd gnd sg13_lv_nmos w=64u l=0.13u ng=16

* 10 k holds each switch drain at ground while its switch is off, far above
* the degeneration
XRK01 s01 gnd gnd rppd w=0.5u l=19u
XRK02 s02 gnd gnd rppd w=0.5u l=19u
XRK11 s11 gnd gnd rppd w=0.5u l=19u
XRK12 s12 gnd gnd rppd w=0.5u l=19u
XRK21 s21 gnd gnd rppd w=0.5u l=19u
XRK22 s22 gnd gnd rppd w=0.5u l=19u

* 100 ohm drops 0.2 V so the tail drain stays under 1.32 V at fast
XRD1 e1 t1 gnd rppd w=2u l=0.51u
XRD2 e2 t2 gnd rppd w=2u l=0.51u

* split tails, 6 um fingers: 2.25 mA each at typ, 4.7 mA in all at fast
XMT1 t1 ibias gnd gnd sg13_lv_nmos w=48u l=0.5u ng=8
XMT2 t2 ibias gnd gnd sg13_lv_nmos w=48u l=0.5u ng=8

* wire est
C1 outp gnd 10f
C2 outn gnd 10f
C3 e1 gnd 5f
C4 e2 gnd 5f
.ends ctle
