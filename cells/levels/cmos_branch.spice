* cmos_branch: CMOS 1:8 of one 2 Gb/s line, q0 the earliest bit of a word, q7 the latest
.subckt cmos_branch d ck1 ck1b ck500 ck500b ck250 ck250b q0 q1 q2 q3 q4 q5 q6 q7 vdd gnd

* 2 Gb/s to 2 x 1 Gb/s on both ck1 edges; a (rising) holds the later bit of each pair;
* weak storage pull-ups keep the outputs' kick under the thin-oxide limit (cmos_latch)
X1MA d ck1b ck1 1ma vdd gnd cmos_latch k=2 storage_pmos=0.4u
X1SA 1ma ck1 ck1b a vdd gnd cmos_latch k=2 storage_pmos=0.4u
X1MB d ck1 ck1b 1mb vdd gnd cmos_latch k=2 storage_pmos=0.4u
X1SB 1mb ck1b ck1 1sb vdd gnd cmos_latch k=2 storage_pmos=0.4u
X1TB 1sb ck1 ck1b b vdd gnd cmos_latch k=2 storage_pmos=0.4u

* 1 Gb/s to 500 Mb/s on both ck500 edges, which sit midway between ck1 rising edges
X2AMA a ck500b ck500 2Ama vdd gnd cmos_latch
X2ASA 2Ama ck500 ck500b aa vdd gnd cmos_latch
X2AMB a ck500 ck500b 2Amb vdd gnd cmos_latch
X2ASB 2Amb ck500b ck500 2Asb vdd gnd cmos_latch
X2ATB 2Asb ck500 ck500b ab vdd gnd cmos_latch
X2BMA b ck500b ck500 2Bma vdd gnd cmos_latch
X2BSA 2Bma ck500 ck500b ba vdd gnd cmos_latch
X2BMB b ck500 ck500b 2Bmb vdd gnd cmos_latch
X2BSB 2Bmb ck500b ck500 2Bsb vdd gnd cmos_latch
X2BTB 2Bsb ck500 ck500b bb vdd gnd cmos_latch

* 500 Mb/s to 250 Mb/s on both ck250 edges, which sit midway between ck500 rising edges;
* q0..q7 hold eight bits in order of arrival, all launched on the rising ck250, and the
* dividers' start state only decides which bit opens a word
X3BBMA bb ck250b ck250 3BBma vdd gnd cmos_latch
X3BBSA 3BBma ck250 ck250b q4 vdd gnd cmos_latch
X3BBMB bb ck250 ck250b 3BBmb vdd gnd cmos_latch
X3BBSB 3BBmb ck250b ck250 3BBsb vdd gnd cmos_latch
X3BBTB 3BBsb ck250 ck250b q0 vdd gnd cmos_latch
X3ABMA ab ck250b ck250 3ABma vdd gnd cmos_latch
X3ABSA 3ABma ck250 ck250b q5 vdd gnd cmos_latch
X3ABMB ab ck250 ck250b 3ABmb vdd gnd cmos_latch
X3ABSB 3ABmb ck250b ck250 3ABsb vdd gnd cmos_latch
X3ABTB 3ABsb ck250 ck250b q1 vdd gnd cmos_latch
X3BAMA ba ck250b ck250 3BAma vdd gnd cmos_latch
X3BASA 3BAma ck250 ck250b q6 vdd gnd cmos_latch
X3BAMB ba ck250 ck250b 3BAmb vdd gnd cmos_latch
X3BASB 3BAmb ck250b ck250 3BAsb vdd gnd cmos_latch
X3BATB 3BAsb ck250 ck250b q2 vdd gnd cmos_latch
X3AAMA aa ck250b ck250 3AAma vdd gnd cmos_latch
X3AASA 3AAma ck250 ck250b q7 vdd gnd cmos_latch
X3AAMB aa ck250 ck250b 3AAmb vdd gnd cmos_latch
X3AASB 3AAmb ck250b ck250 3AAsb vdd gnd cmos_latch
X3AATB 3AAsb ck250 ck250b q3 vdd gnd cmos_latch

* wire est
C1 a gnd 5f
C2 b gnd 5f
C3 aa gnd 5f
C4 ab gnd 5f
C5 ba gnd 5f
C6 bb gnd 5f
.ends cmos_branch
