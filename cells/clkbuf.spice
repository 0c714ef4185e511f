* clkbuf: CK8 input termination, CML amplifier and emitter followers to L2
* MOS junction areas are computed by the kit model (pre_layout).
.subckt clkbuf ckinp ckinn ckp ckn ibias vcc gnd iamp=0.9m ief=1.0m rterm=50

* termination, 50 ohm a side to the held common mode (l = 0.5 um)
* A second instance on the same CK8 pins takes rterm=5k, which leaves only its bias path.
XRT1 ckinp cm gnd rppd w=4u l={(rterm-16.3)/67.4*1e-6}
XRT2 ckinn cm gnd rppd w=4u l={(rterm-16.3)/67.4*1e-6}

* common mode at 0.8 vcc from 5 k and 20 k (100 uA), 0.9 pF to ground
* The input sits only 0.5 V below vcc so that the off input device stays under 1.5 V VCE at fast.
XRC1 vcc cm gnd rppd w=1u l=18.3u
XRC2 cm gnd gnd rppd w=1u l=73.8u
XCC cm gnd cap_cmim w=25u l=25u

* input pair, Nx=1 near peak fT at 0.9 mA
XQ1 on ckinp et gnd npn13G2 Nx=1
XQ2 op ckinn et gnd npn13G2 Nx=1

* loads: 0.3 V single-ended at iamp, L1
XRL1 vcc on gnd rppd w=2u l={(0.3/iamp-35)/135*1e-6}
XRL2 vcc op gnd rppd w=2u l={(0.3/iamp-35)/135*1e-6}

* tail drops 0.45 V in rppd to keep the source drain under 1.32 V
XRS et tail gnd rppd w=2u l={(0.45/iamp-35)/135*1e-6}
XMT tail ibias gnd gnd sg13_lv_nmos w={iamp/40e-6*1e-6} l=0.5u ng=4

* followers to L2, Nx=2 for the 8-load edge current
XQ3 vcc on ckn gnd npn13G2 Nx=2
XQ4 vcc op ckp gnd npn13G2 Nx=2

* sinks 0.68 V below the outputs, which reach 1.87 V hot at the high supply
XR3 ckn sn gnd rppd w=2u l={(0.68/ief-35)/135*1e-6}
XR4 ckp sp gnd rppd w=2u l={(0.68/ief-35)/135*1e-6}
XM3 sn ibias gnd gnd sg13_lv_nmos w={ief/40e-6*1e-6} l=0.5u ng=4
XM4 sp ibias gnd gnd sg13_lv_nmos w={ief/40e-6*1e-6} l=0.5u ng=4

* wire est
C1 on gnd 5f
C2 op gnd 5f
C3 et gnd 5f
C4 ckp gnd 30f
C5 ckn gnd 30f
.ends clkbuf
