* term_cal: replica of one termination side at 32 times its resistance, and its comparator
* MOS junction areas come from the kit model (pre_layout)

* The replica's switch sources sit on vcc, not on vtt, so its gates swing from vcc
* down to low (4/25 vcc) instead of ground. Each switch then sees the same
* gate-source voltage as the termination's, whose sources sit on vtt = 5/6 vcc.
.subckt term_cal_shift code gate low vcc vdd gnd
* the termination's level shifter, fed the inverted code
XMPI codeb code vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNI codeb code gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMN1 other codeb gnd gnd sg13_hv_nmos w=2u l=0.45u
XMN2 high code gnd gnd sg13_hv_nmos w=2u l=0.45u
XMP1 other high vcc vcc sg13_hv_pmos w=0.5u l=1u
XMP2 high other vcc vcc sg13_hv_pmos w=0.5u l=1u

* inverter from vcc to low
XMP gate other vcc vcc sg13_hv_pmos w=0.5u l=1u
XMN gate other low gnd sg13_hv_nmos w=2u l=0.45u
.ends term_cal_shift

* trim leg units in series, the termination's unit each
.subckt term_cal_trim2 a b gnd
XR1 a m gnd rppd w=1u l=7.2u
XR2 m b gnd rppd w=1u l=7.2u
.ends term_cal_trim2
.subckt term_cal_trim4 a b gnd
X1 a m gnd term_cal_trim2
X2 m b gnd term_cal_trim2
.ends term_cal_trim4
.subckt term_cal_trim8 a b gnd
X1 a m gnd term_cal_trim4
X2 m b gnd term_cal_trim4
.ends term_cal_trim8
.subckt term_cal_trim16 a b gnd
X1 a m gnd term_cal_trim8
X2 m b gnd term_cal_trim8
.ends term_cal_trim16
.subckt term_cal_trim32 a b gnd
X1 a m gnd term_cal_trim16
X2 m b gnd term_cal_trim16
.ends term_cal_trim32

* fixed leg units in series, the termination's fixed leg each
.subckt term_cal_fixed2 a b gnd
XR1 a m gnd rppd w=10u l=2.567u
XR2 m b gnd rppd w=10u l=2.567u
.ends term_cal_fixed2
.subckt term_cal_fixed8 a b gnd
X1 a m1 gnd term_cal_fixed2
X2 m1 m2 gnd term_cal_fixed2
X3 m2 m3 gnd term_cal_fixed2
X4 m3 b gnd term_cal_fixed2
.ends term_cal_fixed8
.subckt term_cal_fixed32 a b gnd
X1 a m1 gnd term_cal_fixed8
X2 m1 m2 gnd term_cal_fixed8
X3 m2 m3 gnd term_cal_fixed8
X4 m3 b gnd term_cal_fixed8
.ends term_cal_fixed32

* one mirror unit, 50 uA with 1.05 V across its emitter resistor; the drop keeps
* the output's VCE under 1.5 V at fast with every leg on
.subckt term_cal_sink c b gnd
XQ c b e gnd npn13G2 Nx=1
XR e gnd gnd rppd w=0.5u l=40.6u
.ends term_cal_sink

.subckt term_cal code0 code1 code2 code3 code4 iref cmp vcc vdd gnd

* gate levels
XS0 code0 g0 low vcc vdd gnd term_cal_shift
XS1 code1 g1 low vcc vdd gnd term_cal_shift
XS2 code2 g2 low vcc vdd gnd term_cal_shift
XS3 code3 g3 low vcc vdd gnd term_cal_shift
XS4 code4 g4 low vcc vdd gnd term_cal_shift

* Every replica leg is 32 termination legs in series: the same units, so the
* ratio holds over process and temperature. The target is 32 x 50 = 1600 ohm.
* fixed leg
XF vcc rep gnd term_cal_fixed32
* trim legs, 32 x 2^-k units
XL0 r0 rep gnd term_cal_trim32
XL1 r1 rep gnd term_cal_trim16
XL2 r2 rep gnd term_cal_trim8
XL3 r3 rep gnd term_cal_trim4
XL4 r4 rep gnd term_cal_trim2
* switches at 1/32 of the termination's width per code
XMS0 r0 g0 vcc vcc sg13_hv_pmos w=0.39u l=0.4u
XMS1 r1 g1 vcc vcc sg13_hv_pmos w=0.78u l=0.4u
XMS2 r2 g2 vcc vcc sg13_hv_pmos w=1.5625u l=0.4u
XMS3 r3 g3 vcc vcc sg13_hv_pmos w=3.125u l=0.4u
XMS4 r4 g4 vcc vcc sg13_hv_pmos w=6.25u l=0.4u

* replica current, 2.5 x iref: two units in, five out
XMR1 iref iref gnd term_cal_sink
XMR2 iref iref gnd term_cal_sink
XM1 rep iref gnd term_cal_sink
XM2 rep iref gnd term_cal_sink
XM3 rep iref gnd term_cal_sink
XM4 rep iref gnd term_cal_sink
XM5 rep iref gnd term_cal_sink

* Reference: rep sits 4/25 vcc below vcc at the target, 0.4 V at typ. The target
* moves with vcc, so the calibrated termination does too (5 % at the supply ends).
* 25 units of 2 k, ref at 21 and low at 4 from ground
XD1 vcc d1 gnd rppd w=1u l=7.43u
XD2 d1 d2 gnd rppd w=1u l=7.43u
XD3 d2 d3 gnd rppd w=1u l=7.43u
XD4 d3 ref gnd rppd w=1u l=7.43u
XD5 ref d5 gnd rppd w=1u l=7.43u
XD6 d5 d6 gnd rppd w=1u l=7.43u
XD7 d6 d7 gnd rppd w=1u l=7.43u
XD8 d7 d8 gnd rppd w=1u l=7.43u
XD9 d8 d9 gnd rppd w=1u l=7.43u
XD10 d9 d10 gnd rppd w=1u l=7.43u
XD11 d10 d11 gnd rppd w=1u l=7.43u
XD12 d11 d12 gnd rppd w=1u l=7.43u
XD13 d12 d13 gnd rppd w=1u l=7.43u
XD14 d13 d14 gnd rppd w=1u l=7.43u
XD15 d14 d15 gnd rppd w=1u l=7.43u
XD16 d15 d16 gnd rppd w=1u l=7.43u
XD17 d16 d17 gnd rppd w=1u l=7.43u
XD18 d17 d18 gnd rppd w=1u l=7.43u
XD19 d18 d19 gnd rppd w=1u l=7.43u
XD20 d19 d20 gnd rppd w=1u l=7.43u
XD21 d20 low gnd rppd w=1u l=7.43u
XD22 low d22 gnd rppd w=1u l=7.43u
XD23 d22 d23 gnd rppd w=1u l=7.43u
XD24 d23 d24 gnd rppd w=1u l=7.43u
XD25 d24 gnd gnd rppd w=1u l=7.43u
XCL low gnd cap_cmim w=10u l=10u

* comparator pair, 50 uA from a 25 k tail; 6 k loads give L1 levels
XRT ce gnd gnd rppd w=0.5u l=49u
XQC1 cp rep ce gnd npn13G2 Nx=1
XQC2 cn ref ce gnd npn13G2 Nx=1
XRL1 vcc cp gnd rppd w=0.5u l=11.4u
XRL2 vcc cn gnd rppd w=0.5u l=11.4u

* second stage, 50 uA from a 30 k tail, L1 in and out
XRT2 ce2 gnd gnd rppd w=0.5u l=57.5u
XQC3 cp2 cn ce2 gnd npn13G2 Nx=1
XQC4 cn2 cp ce2 gnd npn13G2 Nx=1
XRL3 vcc cp2 gnd rppd w=0.5u l=11.4u
XRL4 vcc cn2 gnd rppd w=0.5u l=11.4u

* gate line for the converter, about 40 uA
XRB vdd nb gnd rppd w=0.5u l=30u
XMB nb nb gnd gnd sg13_lv_nmos w=1u l=0.5u

* cmp is 1 while rep is below ref
XO cp2 cn2 cmp cmpb nb vcc vdd gnd cml2cmos

* wire est
C1 rep gnd 5f
C2 ref gnd 5f
C3 cp gnd 5f
C4 cn gnd 5f
C5 cp2 gnd 5f
C6 cn2 gnd 5f
.ends term_cal
