* div2: CML divide-by-two, in-phase and quadrature outputs, with a reset

* latch loop, outputs at L1 (the 1 GHz stage feeds cml2cmos directly)
.subckt div2_l1 ckp ckn ip in qp qn reset ibias vcc gnd itail=1.2m
* Reset holds q low and i follows it high. Forcing i as well would leave one latch
* fighting its data at every clock edge; this way only the first stage's latch q
* fights, and its i output and every later stage's clock stand still. After release
* the first falling clock sets q and the next rising clock clears i.

* latch i, open while ckp is high; its output toggles on the rising clock
XLI qn qp ckp ckn ip in ibias vcc gnd cml_latch itail={itail}

* latch q, open while ckp is low; its output toggles on the falling clock
XLQ ip in ckn ckp qp qn reset rbase ibias vcc gnd cml_latch_reset itail={itail}

* reset bases at 0.70 vcc, 25 uA; at 0.76 vcc the bleeds' drains, one small VBE
* lower, reached 1.39 V hot at the high supply
XRB1 vcc rbase gnd rppd w=0.5u l=55.4u
XRB2 rbase gnd gnd rppd w=0.5u l=129.4u
.ends div2_l1

* same loop with followers, outputs at L2 to clock the next stage
.subckt div2 ckp ckn ip in qp qn reset ibias vcc gnd itail=1.2m iefi=0.5m iefq=0.5m
XDIV ckp ckn ilp iln qlp qln reset ibias vcc gnd div2_l1 itail={itail}
XEI ilp iln ip in ibias vcc gnd emfol ief={iefi}
XEQ qlp qln qp qn ibias vcc gnd emfol ief={iefq}

* wire est
C1 ip gnd 30f
C2 in gnd 30f
C3 qp gnd 30f
C4 qn gnd 30f
.ends div2
