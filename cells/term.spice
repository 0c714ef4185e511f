* term: trimmed 100 ohm differential termination
* MOS junction areas come from the kit model (pre_layout)

* vdd code bit to an active-low vcc gate level for the hv pmos legs
.subckt term_shift code gate vcc vdd gnd
XMPI codeb code vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNI codeb code gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* pulldowns overpower the cross pair at vdd = 1.14 V
XMN1 gate code gnd gnd sg13_hv_nmos w=2u l=0.45u
XMN2 other codeb gnd gnd sg13_hv_nmos w=2u l=0.45u
XMP1 gate other vcc vcc sg13_hv_pmos w=0.5u l=1u
XMP2 other gate vcc vcc sg13_hv_pmos w=0.5u l=1u
.ends term_shift

.subckt term padp padn vtt code0 code1 code2 code3 code4 vcc vdd gnd

* gate levels, shared by both pads
XS0 code0 g0 vcc vdd gnd term_shift
XS1 code1 g1 vcc vdd gnd term_shift
XS2 code2 g2 vcc vdd gnd term_shift
XS3 code3 g3 vcc vdd gnd term_shift
XS4 code4 g4 vcc vdd gnd term_shift

* Each side is 73.5 ohm fixed in parallel with binary legs of 0.4 mS a code,
* so code 16 gives 50 ohm and one code moves the pair by about 2 ohm.
* A leg is 1.94 k rppd units (m = 2^k) plus its switch; the switch
* carries 0.56 k x 2^-k of the leg at typ, and its width scales with the leg
* so every leg moves alike over the corners.

* padp fixed leg, 73.5 ohm
XRPF padp vtt gnd rppd w=10u l=2.567u
* padp trim legs
XRP0 padp sp0 gnd rppd w=1u l=7.2u m=1
XRP1 padp sp1 gnd rppd w=1u l=7.2u m=2
XRP2 padp sp2 gnd rppd w=1u l=7.2u m=4
XRP3 padp sp3 gnd rppd w=1u l=7.2u m=8
XRP4 padp sp4 gnd rppd w=1u l=7.2u m=16
* switches, 7 k x um on at typ, well on vtt
XMP0 sp0 g0 vtt vtt sg13_hv_pmos w=12.5u l=0.4u ng=1
XMP1 sp1 g1 vtt vtt sg13_hv_pmos w=25u l=0.4u ng=2
XMP2 sp2 g2 vtt vtt sg13_hv_pmos w=50u l=0.4u ng=4
XMP3 sp3 g3 vtt vtt sg13_hv_pmos w=100u l=0.4u ng=8
XMP4 sp4 g4 vtt vtt sg13_hv_pmos w=200u l=0.4u ng=16

* padn fixed leg, 73.5 ohm
XRNF padn vtt gnd rppd w=10u l=2.567u
* padn trim legs
XRN0 padn sn0 gnd rppd w=1u l=7.2u m=1
XRN1 padn sn1 gnd rppd w=1u l=7.2u m=2
XRN2 padn sn2 gnd rppd w=1u l=7.2u m=4
XRN3 padn sn3 gnd rppd w=1u l=7.2u m=8
XRN4 padn sn4 gnd rppd w=1u l=7.2u m=16
* switches
XMN0 sn0 g0 vtt vtt sg13_hv_pmos w=12.5u l=0.4u ng=1
XMN1 sn1 g1 vtt vtt sg13_hv_pmos w=25u l=0.4u ng=2
XMN2 sn2 g2 vtt vtt sg13_hv_pmos w=50u l=0.4u ng=4
XMN3 sn3 g3 vtt vtt sg13_hv_pmos w=100u l=0.4u ng=8
XMN4 sn4 g4 vtt vtt sg13_hv_pmos w=200u l=0.4u ng=16

* wire est
C1 padp gnd 5f
C2 padn gnd 5f
.ends term
