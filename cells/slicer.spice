* slicer: slicer_front and its own CML sampling latch

* sampling latch: a cml_latch at half its swing, transparent while ckp > ckn
* The front's gain is 0.33, so whatever the latch keeps of its last decision shows three
* times larger at the slicer input. At 0.3 V per side its outputs did not settle within
* the track phase and the error slicer's trip followed its last decision by 17 mV; half
* the load resistance halves that time constant, and 0.15 V per side still switches a
* mux input pair fully.
* MOS junction areas come from the kit model (pre_layout)
.subckt slicer_latch dp dn ckp ckn qp qn ibias vcc gnd

* loads: 0.15 V per side at 1.2 mA
XRL1 vcc qn gnd rppd w=2u l=0.667u
XRL2 vcc qp gnd rppd w=2u l=0.667u

* track pair, Nx=1 for the least load on the front
XQ1 qn dp et gnd npn13G2 Nx=1
XQ2 qp dn et gnd npn13G2 Nx=1

* hold pair, Nx=2: the side that holds the usual decision runs warmer, and at Nx=1 its
* self-heating moved the error slicer's trip 12 mV further up when it decided zeros nine
* times in ten
XQ3 qn qp eh gnd npn13G2 Nx=2
XQ4 qp qn eh gnd npn13G2 Nx=2

* clock pair at L2
XQ5 et ckp tail gnd npn13G2 Nx=1
XQ6 eh ckn tail gnd npn13G2 Nx=1

* tail 1.2 mA: 40 uA/um at L = 0.5 um from vbn
XMT tail ibias gnd gnd sg13_lv_nmos w=30u l=0.5u ng=4

* wire est
C1 qp gnd 10f
C2 qn gnd 10f
C3 et gnd 5f
C4 eh gnd 5f
C5 tail gnd 5f
.ends slicer_latch

.subckt slicer inp inn ckp ckn qp qn thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 range ibias vcc vdd gnd

* range has no connection: the preamp stays linear over +-400 mV, so one 2 mV step serves both slicers
XF inp inn ap an thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 ibias vcc vdd gnd slicer_front

* 1.2 mA as the retime latches: it drives one mux input and 10 fF, and the h1 loop keeps
* its slack with the slower edge
XL ap an ckp ckn qp qn ibias vcc gnd slicer_latch
.ends slicer
