* cml_latch_reset: cml_latch with a reset that forces q low, clock running or not
* MOS junction areas come from the kit model (pre_layout)
.subckt cml_latch_reset dp dn ckp ckn qp qn reset rbase ibias vcc gnd itail=1.2m

* loads: 0.3 V single-ended at itail (rppd 270 ohm/sq, 35 ohm um a head)
XRL1 vcc qn gnd rppd w=2u l={(0.3/itail-35)/135*1e-6}
XRL2 vcc qp gnd rppd w=2u l={(0.3/itail-35)/135*1e-6}

* track pair
XQ1 qn dp et gnd npn13G2 Nx=1
XQ2 qp dn et gnd npn13G2 Nx=1

* hold pair
XQ3 qn qp eh gnd npn13G2 Nx=1
XQ4 qp qn eh gnd npn13G2 Nx=1

* clock pair at L2
XQ5 et ckp tail gnd npn13G2 Nx=1
XQ6 eh ckn tail gnd npn13G2 Nx=1

* tail: 40 uA/um at L = 0.5 um from vbn
XMT tail ibias gnd gnd sg13_lv_nmos w={itail/40e-6*1e-6} l=0.5u ng=4

* reset: 1.5 itail drawn from qp outweighs the tail in either pair, so q falls and
* the hold pair keeps it there. qp then sits 0.75 V down, and XQ4's base-collector
* junction is forward by as much; its stored charge only slows the first edge after
* release.
XQR qp rbase sr gnd npn13G2 Nx=1
XMR sr ibias ir gnd sg13_lv_nmos w={1.5*itail/40e-6*1e-6} l=0.5u ng=4
XMS ir reset gnd gnd sg13_lv_nmos w={itail*6e-3} l=0.13u ng=2

* The bleed holds sr one VBE under rbase, so the source's drain stays under 1.32 V
* with the switch open; a twin bleed draws the same current from qn.
XMB sr ibias gnd gnd sg13_lv_nmos w=0.15u l=0.5u
XQT qn rbase st gnd npn13G2 Nx=1
XMBT st ibias gnd gnd sg13_lv_nmos w=0.15u l=0.5u

* wire est
C1 qp gnd 10f
C2 qn gnd 10f
C3 et gnd 5f
C4 eh gnd 5f
C5 tail gnd 5f
C6 sr gnd 5f
.ends cml_latch_reset
