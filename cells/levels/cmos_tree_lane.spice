* cmos_tree_lane: the tree's clocks, the carried branch on line 0 and eight sibling loads
.subckt cmos_tree_lane d0 d1 d2 d3 d4 d5 d6 d7 derr ck1in ck1bin q0 q1 q2 q3 q4 q5 q6 q7 ck250o
+ reset vdd_branch vdd_div vdd_load gnd

XCK ck1in ck1bin ck1 ck1b ck500 ck500b ck250 ck250b ck250o reset vdd_div gnd cmos_clocks

* carried branch, line 0
XB0 d0 ck1 ck1b ck500 ck500b ck250 ck250b q0 q1 q2 q3 q4 q5 q6 q7 vdd_branch gnd cmos_branch

* siblings, lines 1 to 7 and the error line: their clock pins as one shared load
XL ck1 ck1b ck500 ck500b ck250 ck250b vdd_load gnd cmos_load n=8

* sibling data inputs: the diffusions of the two k = 2 input gates of a first 1:2, held off
XMN1 gnd gnd d1 gnd sg13_lv_nmos w=1.2u l=0.13u m=2
XMP1 vdd_load vdd_load d1 vdd_load sg13_lv_pmos w=1.2u l=0.13u m=2
XMN2 gnd gnd d2 gnd sg13_lv_nmos w=1.2u l=0.13u m=2
XMP2 vdd_load vdd_load d2 vdd_load sg13_lv_pmos w=1.2u l=0.13u m=2
XMN3 gnd gnd d3 gnd sg13_lv_nmos w=1.2u l=0.13u m=2
XMP3 vdd_load vdd_load d3 vdd_load sg13_lv_pmos w=1.2u l=0.13u m=2
XMN4 gnd gnd d4 gnd sg13_lv_nmos w=1.2u l=0.13u m=2
XMP4 vdd_load vdd_load d4 vdd_load sg13_lv_pmos w=1.2u l=0.13u m=2
XMN5 gnd gnd d5 gnd sg13_lv_nmos w=1.2u l=0.13u m=2
XMP5 vdd_load vdd_load d5 vdd_load sg13_lv_pmos w=1.2u l=0.13u m=2
XMN6 gnd gnd d6 gnd sg13_lv_nmos w=1.2u l=0.13u m=2
XMP6 vdd_load vdd_load d6 vdd_load sg13_lv_pmos w=1.2u l=0.13u m=2
XMN7 gnd gnd d7 gnd sg13_lv_nmos w=1.2u l=0.13u m=2
XMP7 vdd_load vdd_load d7 vdd_load sg13_lv_pmos w=1.2u l=0.13u m=2
XMN8 gnd gnd derr gnd sg13_lv_nmos w=1.2u l=0.13u m=2
XMP8 vdd_load vdd_load derr vdd_load sg13_lv_pmos w=1.2u l=0.13u m=2

* wire est: data lines from cml2cmos to the branches
C1 d0 gnd 10f
C2 d1 gnd 10f
C3 d2 gnd 10f
C4 d3 gnd 10f
C5 d4 gnd 10f
C6 d5 gnd 10f
C7 d6 gnd 10f
C8 d7 gnd 10f
C9 derr gnd 10f
.ends cmos_tree_lane
