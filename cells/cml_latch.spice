* cml_latch: HBT CML D latch, transparent while ckp > ckn
* MOS junction areas come from the kit model (pre_layout)
.subckt cml_latch dp dn ckp ckn qp qn ibias vcc gnd itail=1.2m

* loads: 0.3 V single-ended at itail (rppd 270 ohm/sq, 35 ohm um a head)
XRL1 vcc qn gnd rppd w=2u l={(0.3/itail-35)/135*1e-6}
XRL2 vcc qp gnd rppd w=2u l={(0.3/itail-35)/135*1e-6}

* track pair, Nx=1 (fT still rising at 2.5 mA)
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

* wire est
C1 qp gnd 10f
C2 qn gnd 10f
C3 et gnd 5f
C4 eh gnd 5f
C5 tail gnd 5f
.ends cml_latch
