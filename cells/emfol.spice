* emfol: emitter-follower pair, L1 in, L2 out
* MOS junction areas come from the kit model (pre_layout)
.subckt emfol inp inn outp outn ibias vcc gnd ief=0.5m

* followers, Nx=1 at 0.5 mA
XQ1 vcc inp outp gnd npn13G2 Nx=1
XQ2 vcc inn outn gnd npn13G2 Nx=1

* drop 0.72 V, since hot at the high supply the output reaches 1.9 V; the sink keeps
* 60 mV above its knee at cold, low supply
XR1 outp sp gnd rppd w=1u l={(0.72/ief-70)/270*1e-6}
XR2 outn sn gnd rppd w=1u l={(0.72/ief-70)/270*1e-6}

* sinks: 40 uA/um at L = 0.5 um from vbn
XM1 sp ibias gnd gnd sg13_lv_nmos w={ief/40e-6*1e-6} l=0.5u ng=2
XM2 sn ibias gnd gnd sg13_lv_nmos w={ief/40e-6*1e-6} l=0.5u ng=2

* wire est
C1 outp gnd 10f
C2 outn gnd 10f
.ends emfol
