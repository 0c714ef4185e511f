* h1mux: HBT CML 2:1 mux, select high passes a
* MOS junction areas come from the kit model (pre_layout)
.subckt h1mux ap an bp bn selp seln outp outn ibias vcc gnd itail=1.2m

* loads: 0.3 V single-ended at itail
XRL1 vcc outn gnd rppd w=2u l={(0.3/itail-35)/135*1e-6}
XRL2 vcc outp gnd rppd w=2u l={(0.3/itail-35)/135*1e-6}

* a pair
XQ1 outn ap ea gnd npn13G2 Nx=1
XQ2 outp an ea gnd npn13G2 Nx=1

* b pair
XQ3 outn bp eb gnd npn13G2 Nx=1
XQ4 outp bn eb gnd npn13G2 Nx=1

* select pair at L2
XQ5 ea selp tail gnd npn13G2 Nx=1
XQ6 eb seln tail gnd npn13G2 Nx=1

* tail: 40 uA/um at L = 0.5 um from vbn
XMT tail ibias gnd gnd sg13_lv_nmos w={itail/40e-6*1e-6} l=0.5u ng=4

* wire est
C1 outp gnd 10f
C2 outn gnd 10f
C3 ea gnd 5f
C4 eb gnd 5f
C5 tail gnd 5f
.ends h1mux
