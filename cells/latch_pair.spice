* latch_pair: one phase's +h1 and -h1 sampling latches and its h1 mux, the drawn block
* The latches are slicer_latch's; the mux is h1mux at 1.2 mA. Each hold pair's Nx=2
* device is two Nx=1 devices side by side, as the kit's npn13G2 cell is drawn.
* MOS junction areas come from the kit model (pre_layout); no wire estimates: the
* extracted layout gives them
.subckt latch_pair ap an bp bn ckp ckn selp seln outp outn ibias vcc gnd

* +h1 latch: loads, 0.15 V per side at 1.2 mA
XRA1 vcc qan gnd rppd w=2u l=0.667u
XRA2 vcc qap gnd rppd w=2u l=0.667u
* track pair
XQA1 qan ap eta gnd npn13G2 Nx=1
XQA2 qap an eta gnd npn13G2 Nx=1
* hold pair, Nx=2 per side
XQA3 qan qap eha gnd npn13G2 Nx=1
XQA3B qan qap eha gnd npn13G2 Nx=1
XQA4 qap qan eha gnd npn13G2 Nx=1
XQA4B qap qan eha gnd npn13G2 Nx=1
* clock pair
XQA5 eta ckp taila gnd npn13G2 Nx=1
XQA6 eha ckn taila gnd npn13G2 Nx=1
* tail 1.2 mA
XMA taila ibias gnd gnd sg13_lv_nmos w=30u l=0.5u ng=4

* -h1 latch, the same
XRB1 vcc qbn gnd rppd w=2u l=0.667u
XRB2 vcc qbp gnd rppd w=2u l=0.667u
XQB1 qbn bp etb gnd npn13G2 Nx=1
XQB2 qbp bn etb gnd npn13G2 Nx=1
XQB3 qbn qbp ehb gnd npn13G2 Nx=1
XQB3B qbn qbp ehb gnd npn13G2 Nx=1
XQB4 qbp qbn ehb gnd npn13G2 Nx=1
XQB4B qbp qbn ehb gnd npn13G2 Nx=1
XQB5 etb ckp tailb gnd npn13G2 Nx=1
XQB6 ehb ckn tailb gnd npn13G2 Nx=1
XMB tailb ibias gnd gnd sg13_lv_nmos w=30u l=0.5u ng=4

* h1 mux, select high passes a: loads 0.3 V per side at 1.2 mA
XRM1 vcc outn gnd rppd w=2u l=1.593u
XRM2 vcc outp gnd rppd w=2u l=1.593u
XQM1 outn qap ema gnd npn13G2 Nx=1
XQM2 outp qan ema gnd npn13G2 Nx=1
XQM3 outn qbp emb gnd npn13G2 Nx=1
XQM4 outp qbn emb gnd npn13G2 Nx=1
* select pair
XQM5 ema selp tailm gnd npn13G2 Nx=1
XQM6 emb seln tailm gnd npn13G2 Nx=1
XMM tailm ibias gnd gnd sg13_lv_nmos w=30u l=0.5u ng=4
.ends latch_pair
