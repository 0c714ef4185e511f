* slicer: degenerated preamp, signed threshold DAC, CML sampling latch
* MOS junction areas come from the kit model (pre_layout)

* one DAC bit: steers its units to the p or n cascode
.subckt slicer_dacbit d cp cn code sgn sgnb vdd gnd wc=0.3u
XI1 codeb code vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XI2 codeb code gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* gp = code and not sgn
XP1 x1 codeb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XP2 gp sgn x1 vdd sg13_lv_pmos w=1.2u l=0.13u
XN1 gp codeb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XN2 gp sgn gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* gn = code and sgn
XP3 x2 codeb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XP4 gn sgnb x2 vdd sg13_lv_pmos w=1.2u l=0.13u
XN3 gn codeb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XN4 gn sgnb gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* switched cascodes, gate at vdd or ground; they hold the units' drain still
XCP cp gp d gnd sg13_lv_nmos w={wc} l=0.13u
XCN cn gn d gnd sg13_lv_nmos w={wc} l=0.13u
.ends slicer_dacbit

.subckt slicer inp inn ckp ckn qp qn thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 range ibias vcc vdd gnd

* range has no connection: the preamp stays linear over +-400 mV, so one 2 mV step serves both slicers

* preamp loads: 0.16 V drop at 0.45 mA
XRL1 vcc an gnd rppd w=2u l=2.333u
XRL2 vcc ap gnd rppd w=2u l=2.333u

* preamp pair
XQ1 an inp e1 gnd npn13G2 Nx=1
XQ2 ap inn e2 gnd npn13G2 Nx=1

* degeneration 2078 ohm: the trip point stays linear to +-400 mV at -40 C and sets 2 mV a code
XRE e1 e2 gnd rppd w=1u l=7.437u

* 0.42 V drop keeps the tail drains under 1.32 V at fast
XRS1 e1 t1 gnd rppd w=1u l=3.185u
XRS2 e2 t2 gnd rppd w=1u l=3.185u

* split tails, 0.45 mA each
XMT1 t1 ibias gnd gnd sg13_lv_nmos w=11.25u l=0.5u ng=2
XMT2 t2 ibias gnd gnd sg13_lv_nmos w=11.25u l=0.5u ng=2

* DAC cascodes into the preamp outputs (p lowers ap: positive threshold)
XQCP ap vcas cp gnd npn13G2 Nx=1
XQCN an vcas cn gnd npn13G2 Nx=1

* bleeds keep the cascode VBE, so cp and cn stay inside 1.0 to 1.32 V at fast
XMBP cp ibias gnd gnd sg13_lv_nmos w=0.15u l=0.5u
XMBN cn ibias gnd gnd sg13_lv_nmos w=0.15u l=0.5u

* cascode base at 0.760 vcc, 50 uA
XRD1 vcc vcas gnd rppd w=0.5u l=21.96u
XRD2 vcas gnd gnd rppd w=0.5u l=70.11u
XCD vcas gnd cap_cmim w=10u l=10u

* sign inverter
XIS1 thr8b thr8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIS2 thr8b thr8 gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* DAC units: 0.9 um at L = 0.5 um (33 uA), LSB = 1/16 unit from series stacks
* widths trimmed by up to 0.7 % to square the binary weights in place at typ
* bit 0: 16 in series
XU0_0 d0 ibias s0_1 gnd sg13_lv_nmos w=0.906u l=0.5u
XU0_1 s0_1 ibias s0_2 gnd sg13_lv_nmos w=0.906u l=0.5u
XU0_2 s0_2 ibias s0_3 gnd sg13_lv_nmos w=0.906u l=0.5u
XU0_3 s0_3 ibias s0_4 gnd sg13_lv_nmos w=0.906u l=0.5u
XU0_4 s0_4 ibias s0_5 gnd sg13_lv_nmos w=0.906u l=0.5u
XU0_5 s0_5 ibias s0_6 gnd sg13_lv_nmos w=0.906u l=0.5u
XU0_6 s0_6 ibias s0_7 gnd sg13_lv_nmos w=0.906u l=0.5u
XU0_7 s0_7 ibias s0_8 gnd sg13_lv_nmos w=0.906u l=0.5u
XU0_8 s0_8 ibias s0_9 gnd sg13_lv_nmos w=0.906u l=0.5u
XU0_9 s0_9 ibias s0_10 gnd sg13_lv_nmos w=0.906u l=0.5u
XU0_10 s0_10 ibias s0_11 gnd sg13_lv_nmos w=0.906u l=0.5u
XU0_11 s0_11 ibias s0_12 gnd sg13_lv_nmos w=0.906u l=0.5u
XU0_12 s0_12 ibias s0_13 gnd sg13_lv_nmos w=0.906u l=0.5u
XU0_13 s0_13 ibias s0_14 gnd sg13_lv_nmos w=0.906u l=0.5u
XU0_14 s0_14 ibias s0_15 gnd sg13_lv_nmos w=0.906u l=0.5u
XU0_15 s0_15 ibias gnd gnd sg13_lv_nmos w=0.906u l=0.5u
* bit 1: 8 in series
XU1_0 d1 ibias s1_1 gnd sg13_lv_nmos w=0.9u l=0.5u
XU1_1 s1_1 ibias s1_2 gnd sg13_lv_nmos w=0.9u l=0.5u
XU1_2 s1_2 ibias s1_3 gnd sg13_lv_nmos w=0.9u l=0.5u
XU1_3 s1_3 ibias s1_4 gnd sg13_lv_nmos w=0.9u l=0.5u
XU1_4 s1_4 ibias s1_5 gnd sg13_lv_nmos w=0.9u l=0.5u
XU1_5 s1_5 ibias s1_6 gnd sg13_lv_nmos w=0.9u l=0.5u
XU1_6 s1_6 ibias s1_7 gnd sg13_lv_nmos w=0.9u l=0.5u
XU1_7 s1_7 ibias gnd gnd sg13_lv_nmos w=0.9u l=0.5u
* bit 2: 4 in series
XU2_0 d2 ibias s2_1 gnd sg13_lv_nmos w=0.899u l=0.5u
XU2_1 s2_1 ibias s2_2 gnd sg13_lv_nmos w=0.899u l=0.5u
XU2_2 s2_2 ibias s2_3 gnd sg13_lv_nmos w=0.899u l=0.5u
XU2_3 s2_3 ibias gnd gnd sg13_lv_nmos w=0.899u l=0.5u
* bit 3: 2 in series
XU3_0 d3 ibias s3_1 gnd sg13_lv_nmos w=0.906u l=0.5u
XU3_1 s3_1 ibias gnd gnd sg13_lv_nmos w=0.906u l=0.5u
XU4 d4 ibias gnd gnd sg13_lv_nmos w=0.907u l=0.5u
XU5 d5 ibias gnd gnd sg13_lv_nmos w=0.903u l=0.5u m=2
XU6 d6 ibias gnd gnd sg13_lv_nmos w=0.9u l=0.5u m=4
XU7 d7 ibias gnd gnd sg13_lv_nmos w=0.8955u l=0.5u m=8

* bit switches
XB0 d0 cp cn thr0 thr8 thr8b vdd gnd slicer_dacbit wc=0.3u
XB1 d1 cp cn thr1 thr8 thr8b vdd gnd slicer_dacbit wc=0.3u
XB2 d2 cp cn thr2 thr8 thr8b vdd gnd slicer_dacbit wc=0.3u
XB3 d3 cp cn thr3 thr8 thr8b vdd gnd slicer_dacbit wc=0.3u
XB4 d4 cp cn thr4 thr8 thr8b vdd gnd slicer_dacbit wc=0.6u
XB5 d5 cp cn thr5 thr8 thr8b vdd gnd slicer_dacbit wc=1.2u
XB6 d6 cp cn thr6 thr8 thr8b vdd gnd slicer_dacbit wc=2.4u
XB7 d7 cp cn thr7 thr8 thr8b vdd gnd slicer_dacbit wc=4.8u

* sampling latch, 1.5 mA
XL ap an ckp ckn qp qn ibias vcc gnd cml_latch itail=1.5m

* wire est
C1 ap gnd 5f
C2 an gnd 5f
C3 e1 gnd 5f
C4 e2 gnd 5f
C5 cp gnd 5f
C6 cn gnd 5f
.ends slicer
