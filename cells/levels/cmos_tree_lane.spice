* cmos_tree_lane: CMOS dividers, the carried branch on line 0 and eight sibling loads
.subckt cmos_tree_lane d0 d1 d2 d3 d4 d5 d6 d7 derr ck1in q0 q1 q2 q3 q4 q5 q6 q7 ck250o vdd_branch vdd_div vdd_load gnd

* ck1 buffer: nine branches and the divider, about 260 fF with the wire
XMN1 ck1i ck1in gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XMP1 ck1i ck1in vdd_div vdd_div sg13_lv_pmos w=3u l=0.13u
XMN2 ck1 ck1i gnd gnd sg13_lv_nmos w=6u l=0.13u ng=2
XMP2 ck1 ck1i vdd_div vdd_div sg13_lv_pmos w=12u l=0.13u ng=4

* ck500 toggles on the rising ck1, the edge that launches the first 1:2's outputs:
* the divider and its buffer take 300 to 700 ps over the corners, so its edges land
* inside the 1 ns bits of the first 1:2, away from their changes. Toggling on the
* falling ck1 put them within about 100 ps of those changes and the second 1:2
* took wrong bits (notes/cmos-tree-divider-phase.md). Its buffers drive about
* 190 fF a phase, the ck250 ones about 350 fF.
XD1 ck1 d500 d500b vdd_div gnd cmos_div2
XMN4 ck500 d500b gnd gnd sg13_lv_nmos w=6u l=0.13u ng=2
XMP4 ck500 d500b vdd_div vdd_div sg13_lv_pmos w=12u l=0.13u ng=4
XMN5 ck500b d500 gnd gnd sg13_lv_nmos w=6u l=0.13u ng=2
XMP5 ck500b d500 vdd_div vdd_div sg13_lv_pmos w=12u l=0.13u ng=4

* ck250 toggles on the falling ck500, with the same divider delay 1.3 to 1.7 ns after
* the second 1:2 launches, inside their 2 ns bits
XD2 ck500b d250 d250b vdd_div gnd cmos_div2
XMN6 ck250 d250b gnd gnd sg13_lv_nmos w=6u l=0.13u ng=2
XMP6 ck250 d250b vdd_div vdd_div sg13_lv_pmos w=12u l=0.13u ng=4
XMN7 ck250b d250 gnd gnd sg13_lv_nmos w=6u l=0.13u ng=2
XMP7 ck250b d250 vdd_div vdd_div sg13_lv_pmos w=12u l=0.13u ng=4

* 250 MHz clock to the logic
XMN8 ck250o ck250b gnd gnd sg13_lv_nmos w=1u l=0.13u
XMP8 ck250o ck250b vdd_div vdd_div sg13_lv_pmos w=2u l=0.13u

* carried branch, line 0
XB0 d0 ck1 ck500 ck500b ck250 ck250b q0 q1 q2 q3 q4 q5 q6 q7 vdd_branch gnd cmos_branch

* siblings: lines 1 to 7 and the error line
XL1 d1 ck1 ck500 ck500b ck250 ck250b vdd_load gnd cmos_load
XL2 d2 ck1 ck500 ck500b ck250 ck250b vdd_load gnd cmos_load
XL3 d3 ck1 ck500 ck500b ck250 ck250b vdd_load gnd cmos_load
XL4 d4 ck1 ck500 ck500b ck250 ck250b vdd_load gnd cmos_load
XL5 d5 ck1 ck500 ck500b ck250 ck250b vdd_load gnd cmos_load
XL6 d6 ck1 ck500 ck500b ck250 ck250b vdd_load gnd cmos_load
XL7 d7 ck1 ck500 ck500b ck250 ck250b vdd_load gnd cmos_load
XLE derr ck1 ck500 ck500b ck250 ck250b vdd_load gnd cmos_load

* wire est
C1 ck1 gnd 30f
C2 ck500 gnd 30f
C3 ck500b gnd 30f
C4 ck250 gnd 30f
C5 ck250b gnd 30f
C6 ck1i gnd 5f
C7 ck1n gnd 5f
C8 ck250o gnd 10f
.ends cmos_tree_lane
