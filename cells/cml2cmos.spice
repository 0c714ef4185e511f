* cml2cmos: HBT CML at L1 to a rail-to-rail vdd signal
* MOS junction areas come from the kit model (pre_layout)
.subckt cml2cmos inp inn out outb ibias vcc vdd gnd

* followers, one VBE down; VCE 1.16 V at worst (fast and cold)
XQ1 vcc inp ep gnd npn13G2 Nx=1
XQ2 vcc inn en gnd npn13G2 Nx=1

* dividers, 5.9k over 8.9k, to 0.6 of the emitter: 100 uA a side at typ, gates 0.82 to 0.97 V
* A ratio moves the common mode far less than a fixed I*R shift would over rppd spread.
XR1P ep gp gnd rppd w=0.5u l=10.7u
XR2P gp gnd gnd rppd w=0.5u l=16.2u
XR1N en gn gnd rppd w=0.5u l=10.7u
XR2N gn gnd gnd rppd w=0.5u l=16.2u

* compensation, R1*C1 = R2*(C2 + gate and wire): 42 fF across, 20 fF down
XC1P ep gp cap_cmim w=5.3u l=5.3u
XC2P gp gnd cap_cmim w=3.6u l=3.6u
XC1N en gn cap_cmim w=5.3u l=5.3u
XC2N gn gnd cap_cmim w=3.6u l=3.6u

* two pairs, inputs swapped: each mirror amplifier is slower rising than falling,
* so o1 and o1b are built alike and the cross-coupled inverters below average their edges
* 2 um pairs steer fully on the 0.36 Vppd at the gates
XMN1 a gp t gnd sg13_lv_nmos w=2u l=0.13u
XMN2 o1 gn t gnd sg13_lv_nmos w=2u l=0.13u
XMN3 ab gn t gnd sg13_lv_nmos w=2u l=0.13u
XMN4 o1b gp t gnd sg13_lv_nmos w=2u l=0.13u

* one tail for both pairs, 240 uA from vbn, 40 uA/um at L = 0.5 um; the pairs are
* matched and driven alike, so they split it as two tails of 120 uA would
XMT1 t ibias gnd gnd sg13_lv_nmos w=6u l=0.5u ng=4

* mirror loads, 2 um like the pair
XMP1 a a vdd vdd sg13_lv_pmos w=2u l=0.13u
XMP2 o1 a vdd vdd sg13_lv_pmos w=2u l=0.13u
XMP3 ab ab vdd vdd sg13_lv_pmos w=2u l=0.13u
XMP4 o1b ab vdd vdd sg13_lv_pmos w=2u l=0.13u

* 20 uA bleeds keep the mirrors on
XMB1 a ibias gnd gnd sg13_lv_nmos w=0.5u l=0.5u
XMB2 o1 ibias gnd gnd sg13_lv_nmos w=0.5u l=0.5u
XMB3 ab ibias gnd gnd sg13_lv_nmos w=0.5u l=0.5u
XMB4 o1b ibias gnd gnd sg13_lv_nmos w=0.5u l=0.5u

* inverters, 1/2 um: with 0.5/1 um, o1 to out took over 200 ps at typ
XMN5 o2 o1 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMP5 o2 o1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMN6 o2b o1b gnd gnd sg13_lv_nmos w=1u l=0.13u
XMP6 o2b o1b vdd vdd sg13_lv_pmos w=2u l=0.13u

* cross-coupled at 30 % strength: each edge lands between the two paths' edges
XMN7 o2 o2b gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMP7 o2 o2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN8 o2b o2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMP8 o2b o2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* complementary output inverters, 2/4 um for 25 fF; the 1 GHz instance drives the
* tree's two clock phases from out and outb
XMN9 out o2 gnd gnd sg13_lv_nmos w=2u l=0.13u
XMP9 out o2 vdd vdd sg13_lv_pmos w=4u l=0.13u
XMN10 outb o2b gnd gnd sg13_lv_nmos w=2u l=0.13u
XMP10 outb o2b vdd vdd sg13_lv_pmos w=4u l=0.13u

* cross-coupled at 25 %: out and outb cross midway, so out rises and falls alike
XMN11 out outb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMP11 out outb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN12 outb out gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMP12 outb out vdd vdd sg13_lv_pmos w=1u l=0.13u

* wire est
C1 gp gnd 5f
C2 gn gnd 5f
C3 a gnd 5f
C4 ab gnd 5f
C5 o1 gnd 5f
C6 o1b gnd 5f
C7 o2 gnd 5f
C8 o2b gnd 5f
C9 out gnd 10f
C10 outb gnd 10f
C11 ep gnd 5f
C12 en gnd 5f
C13 t gnd 5f
.ends cml2cmos
