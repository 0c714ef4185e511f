* rxpad: one receive pad with its ESD diodes
.subckt rxpad pad vcc gnd

* ESD, about 47 fF at the pad's 2.08 V bias (typ)
XDP vcc pad gnd diodevdd_2kv
XDN vcc pad gnd diodevss_2kv

* pad metal: the kit's bondpad model is empty, so its capacitance is explicit
* here, sized for 200 fF in all with the diodes at the pad's bias
CPAD pad gnd 153f
.ends rxpad
