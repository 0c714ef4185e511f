* spec_pair: one phase of the look-ahead h1 decoder
.subckt spec_pair inp inn ckp ckn selp seln thrp0 thrp1 thrp2 thrp3 thrp4 thrp5 thrp6 thrp7 thrp8 thrn0 thrn1 thrn2 thrn3 thrn4 thrn5 thrn6 thrn7 thrn8 rp rn rfp rfn ibias vcc vdd gnd

* slicer fronts at +h1 and -h1, data range
XFP inp inn fap fan thrp0 thrp1 thrp2 thrp3 thrp4 thrp5 thrp6 thrp7 thrp8 ibias vcc vdd gnd slicer_front
XFN inp inn fbp fbn thrn0 thrn1 thrn2 thrn3 thrn4 thrn5 thrn6 thrn7 thrn8 ibias vcc vdd gnd slicer_front

* the drawn block: both sampling latches and the h1 select from the other phase's retime output
XLP fap fan fbp fbn ckp ckn selp seln mp mn ibias vcc gnd latch_pair

* retime, open while this phase's slicers hold
XRT mp mn ckn ckp rp rn ibias vcc gnd cml_latch itail=1.2m

* retime output at L2 for the other mux and the taps
XEF rp rn rfp rfn ibias vcc gnd emfol ief=0.5m

* wire est: fronts to the pair, the pair's mux to the retime latch
C1 fap gnd 10f
C2 fan gnd 10f
C3 fbp gnd 10f
C4 fbn gnd 10f
C5 mp gnd 10f
C6 mn gnd 10f
.ends spec_pair
