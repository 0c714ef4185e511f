* summer: CML summer, degenerated main pair and three signed tail taps (h2, h3, h4)
* MOS junction areas come from the kit model (pre_layout).

* code bit to tail gate: gon = vbn when b = 1, goff = vbn when b = 0, else ground
* The pass pmos has its bulk on ibias. An nmos pass alone barely conducts vbn
* at slow-process cold, and DAC gate leakage then pulls the gates mV low.
.subckt summer_gate b gon goff ibias vdd gnd
XMip bb b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMin bb b gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMpa ibias b gon gnd sg13_lv_nmos w=0.3u l=0.13u
XMpb gon bb ibias ibias sg13_lv_pmos w=0.6u l=0.13u
XMpd gon bb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMqa ibias bb goff gnd sg13_lv_nmos w=0.3u l=0.13u
XMqb goff b ibias ibias sg13_lv_pmos w=0.6u l=0.13u
XMqd goff b gnd gnd sg13_lv_nmos w=0.3u l=0.13u
.ends summer_gate

* one DAC bit: its units go to the tap's sum (b = 1) or to the balanced pair
* Both switches run as cascodes at the same current density, so a unit's drain
* stays where it is when its bit changes, and the load current with it.
.subckt summer_bit b sum ec ibias vdd gnd units=1
XMip bb b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMin bb b gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMon sum b d gnd sg13_lv_nmos w=0.3u l=0.13u m={units}
XMoff ec bb d gnd sg13_lv_nmos w=0.3u l=0.13u m={units}

* unit 6.4 uA, 1 mV on the load; L = 2u for matching and output resistance
XMd d ibias gnd gnd sg13_lv_nmos w=0.508u l=2u m={units}
.ends summer_bit

* signed tail tap
.subckt summer_tap dp dn xp xn ec b0 b1 b2 b3 b4 b5 s ibias vdd gnd
* straight pair: d = 1 pulls outp down, a positive code subtracts
XQp1 xp dp ep gnd npn13G2 Nx=1
XQp2 xn dn ep gnd npn13G2 Nx=1

* crossed pair
XQn1 xn dp en gnd npn13G2 Nx=1
XQn2 xp dn en gnd npn13G2 Nx=1

* sign pair: the sum goes to the crossed pair when s
* Wide, so its drop at full scale (0.4 mA) leaves the bit switches in saturation.
XMsp ep sb sum gnd sg13_lv_nmos w=20u l=0.13u ng=4
XMsn en s sum gnd sg13_lv_nmos w=20u l=0.13u ng=4
XMip sb s vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMin sb s gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* Equal bleeds keep the idle pair biased. The two pairs steer them in opposite senses and they cancel.
XMbp ep ibias gnd gnd sg13_lv_nmos w=0.46u l=2u
XMbn en ibias gnd gnd sg13_lv_nmos w=0.46u l=2u

* 63 units full scale
X0 b0 sum ec ibias vdd gnd summer_bit units=1
X1 b1 sum ec ibias vdd gnd summer_bit units=2
X2 b2 sum ec ibias vdd gnd summer_bit units=4
X3 b3 sum ec ibias vdd gnd summer_bit units=8
X4 b4 sum ec ibias vdd gnd summer_bit units=16
X5 b5 sum ec ibias vdd gnd summer_bit units=32

* wire est
C1 ep gnd 5f
C2 en gnd 5f
C3 sum gnd 5f
.ends summer_tap

.subckt summer inp inn outp outn d2p d2n d3p d3n d4p d4n
+ tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 tap2_6
+ tap3_0 tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 tap3_6
+ tap4_0 tap4_1 tap4_2 tap4_3 tap4_4 tap4_5 tap4_6
+ mute ibias vcc vdd gnd

* loads 160 ohm: 1 mV a DAC unit, vcc - 0.3 V common mode at 3.7 mA
XRLp vcc outp gnd rppd w=6u l=3.44u
XRLn vcc outn gnd rppd w=6u l=3.44u

* main pair, 1.2 mA a side near peak fT
XQ1 outn inp e1 gnd npn13G2 Nx=1
XQ2 outp inn e2 gnd npn13G2 Nx=1
* degeneration, 75 ohm a side: gain about 1.15 with the device's own 50 ohm
XRe1 e1 t gnd rppd w=4u l=0.89u
XRe2 e2 t gnd rppd w=4u l=0.89u
* tail cascode: it holds the NMOS drain near vmc - VBE, also while mute switches
* this tail off (a resistor drop let that drain float to 1.66 V)
XQt t vmc tm gnd npn13G2 Nx=2
* tail 2.4 mA: 47 uA/um at 0.8 V drain with 8 fingers
XMt tm gmain gnd gnd sg13_lv_nmos w=51u l=0.5u ng=8

* mute dummy pair, bases at vq
XQ3 outn vq e3 gnd npn13G2 Nx=1
XQ4 outp vq e4 gnd npn13G2 Nx=1
XRe3 e3 t2 gnd rppd w=4u l=0.89u
XRe4 e4 t2 gnd rppd w=4u l=0.89u
XQt2 t2 vmc tm2 gnd npn13G2 Nx=2
XMt2 tm2 gmute gnd gnd sg13_lv_nmos w=51u l=0.5u ng=8
Xmute mute gmute gmain ibias vdd gnd summer_gate

* tap cascodes, tap pair VCE under 0.8 V
XQc1 outp vq xp gnd npn13G2 Nx=1
XQc2 outn vq xn gnd npn13G2 Nx=1

* balanced pair, unused DAC current of all taps
XQu1 xp vm ec gnd npn13G2 Nx=1
XQu2 xn vm ec gnd npn13G2 Nx=1
* bleed: with every tap at full scale it alone sets ec, one VBE under vm; six times
* the first bleed keeps ec 45 mV under 1.32 V hot at the high supply
XMbc ec ibias gnd gnd sg13_lv_nmos w=2.76u l=2u

* vq = vcc - 0.22 V, 75 uA: the tap pairs keep their base-collector junction
* under 0.3 V forward at slow and cold
XRq vcc vq gnd rppd w=1u l=10.8u
XQb1 vq vq vb gnd npn13G2 Nx=1
XQb2 vb vb vs gnd npn13G2 Nx=1
XMb vs ibias gnd gnd sg13_lv_nmos w=2u l=0.5u
XCq vq vcc cap_cmim w=10u l=10u

* vm = vcc - VBE, the high level of the tap inputs, so ec sits with ep and en; 40 uA
* The 1 k keeps the first Newton steps off a bare diode from vcc.
XRm vcc vmt gnd rppd w=1u l=3.6u
XQm1 vmt vmt vm gnd npn13G2 Nx=1
* vmc = vm - 0.2 V for the tail cascodes, whose base-collector junction was 0.49 V
* forward at slow with their bases at vm
XRmc vm vmc gnd rppd w=1u l=18.4u
XCm vmc gnd cap_cmim w=10u l=10u
XQm2 vmc vmc vs2 gnd npn13G2 Nx=1
XMm vs2 ibias gnd gnd sg13_lv_nmos w=1u l=0.5u

* taps
Xt2 d2p d2n xp xn ec tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 tap2_6 ibias vdd gnd summer_tap
Xt3 d3p d3n xp xn ec tap3_0 tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 tap3_6 ibias vdd gnd summer_tap
Xt4 d4p d4n xp xn ec tap4_0 tap4_1 tap4_2 tap4_3 tap4_4 tap4_5 tap4_6 ibias vdd gnd summer_tap

* wire est
C1 outp gnd 10f
C2 outn gnd 10f
C3 t gnd 5f
C4 xp gnd 5f
C5 xn gnd 5f
C6 e1 gnd 5f
C7 e2 gnd 5f
C8 ec gnd 5f
.ends summer
