* slicer: slicer_front and a CML sampling latch
.subckt slicer inp inn ckp ckn qp qn thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 range ibias vcc vdd gnd

* range has no connection: the preamp stays linear over +-400 mV, so one 2 mV step serves both slicers
XF inp inn ap an thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 thr8 ibias vcc vdd gnd slicer_front

* sampling latch, 1.2 mA as the retime latches: it drives one mux input and 10 fF, and
* the h1 loop keeps its slack with the slower edge
XL ap an ckp ckn qp qn ibias vcc gnd cml_latch itail=1.2m
.ends slicer
