* cmos_tree: the whole CMOS tree, nine 1:8 branches on one set of clocks
.subckt cmos_tree d0 d1 d2 d3 d4 d5 d6 d7 derr ck1in ck1bin
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35
+ q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59
+ q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71
+ ck250o reset vdd_branch vdd_div gnd

XCK ck1in ck1bin ck1 ck1b ck500 ck500b ck250 ck250b ck250o reset vdd_div gnd cmos_clocks

* branch b carries line b (8 the error line) to q(8b) .. q(8b+7), earliest first
XB0 d0 ck1 ck1b ck500 ck500b ck250 ck250b q0 q1 q2 q3 q4 q5 q6 q7 vdd_branch gnd cmos_branch
XB1 d1 ck1 ck1b ck500 ck500b ck250 ck250b q8 q9 q10 q11 q12 q13 q14 q15 vdd_branch gnd cmos_branch
XB2 d2 ck1 ck1b ck500 ck500b ck250 ck250b q16 q17 q18 q19 q20 q21 q22 q23 vdd_branch gnd cmos_branch
XB3 d3 ck1 ck1b ck500 ck500b ck250 ck250b q24 q25 q26 q27 q28 q29 q30 q31 vdd_branch gnd cmos_branch
XB4 d4 ck1 ck1b ck500 ck500b ck250 ck250b q32 q33 q34 q35 q36 q37 q38 q39 vdd_branch gnd cmos_branch
XB5 d5 ck1 ck1b ck500 ck500b ck250 ck250b q40 q41 q42 q43 q44 q45 q46 q47 vdd_branch gnd cmos_branch
XB6 d6 ck1 ck1b ck500 ck500b ck250 ck250b q48 q49 q50 q51 q52 q53 q54 q55 vdd_branch gnd cmos_branch
XB7 d7 ck1 ck1b ck500 ck500b ck250 ck250b q56 q57 q58 q59 q60 q61 q62 q63 vdd_branch gnd cmos_branch
XB8 derr ck1 ck1b ck500 ck500b ck250 ck250b q64 q65 q66 q67 q68 q69 q70 q71 vdd_branch gnd cmos_branch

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
.ends cmos_tree
