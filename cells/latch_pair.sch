v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch_pair: one phase's +h1 and -h1 sampling latches and its h1 mux, the drawn block} -400 -640 0 0 0.35 0.35 {}
T {latches as slicer_latch; mux as h1mux at 1.2 mA
MOS junction areas from the kit model (pre_layout)
no wire estimates: the extracted layout gives them} -400 -590 0 0 0.2 0.2 {}
T {+h1 latch} -20 -540 0 0 0.3 0.3 {}
T {loads: 0.15 V per side at 1.2 mA
l on the 5 nm grid, as drawn} 240 -450 0 0 0.2 0.2 {}
T {track pair} -200 -360 0 0 0.2 0.2 {}
T {hold pair, Nx=2 per side: two Nx=1 devices
side by side, as the kit's npn13G2 cell is drawn} 360 -400 0 0 0.2 0.2 {}
T {clock pair} 140 -210 0 0 0.2 0.2 {}
T {tail 1.2 mA} 360 -100 0 0 0.2 0.2 {}
T {-h1 latch, the same} 980 -540 0 0 0.3 0.3 {}
T {h1 mux, select high passes a} -20 60 0 0 0.3 0.3 {}
T {loads: 0.3 V per side at 1.2 mA
l on the 5 nm grid, as drawn} 240 150 0 0 0.2 0.2 {}
T {select pair} 140 390 0 0 0.2 0.2 {}
C {ipin.sym} -380 -480 0 0 {name=p1 lab=ap}
C {ipin.sym} -380 -450 0 0 {name=p2 lab=an}
C {ipin.sym} -380 -420 0 0 {name=p3 lab=bp}
C {ipin.sym} -380 -390 0 0 {name=p4 lab=bn}
C {ipin.sym} -380 -360 0 0 {name=p5 lab=ckp}
C {ipin.sym} -380 -330 0 0 {name=p6 lab=ckn}
C {ipin.sym} -380 -300 0 0 {name=p7 lab=selp}
C {ipin.sym} -380 -270 0 0 {name=p8 lab=seln}
C {opin.sym} -340 -240 0 0 {name=p9 lab=outp}
C {opin.sym} -340 -210 0 0 {name=p10 lab=outn}
C {ipin.sym} -380 -180 0 0 {name=p11 lab=ibias}
C {iopin.sym} -380 -150 0 0 {name=p12 lab=vcc}
C {iopin.sym} -380 -120 0 0 {name=p13 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 -440 0 0 {name=RA1 w=2u l=0.665u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -470 0 0 {name=la1 lab=vcc}
C {sg13g2_pr/rppd.sym} 200 -440 0 0 {name=RA2 w=2u l=0.665u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -470 0 0 {name=la2 lab=vcc}
N 0 -410 0 -330 {lab=qan}
N 200 -410 200 -330 {lab=qap}
C {lab_pin.sym} 0 -380 0 0 {name=la3 lab=qan}
C {lab_pin.sym} 200 -380 0 1 {name=la4 lab=qap}
C {sg13g2_pr/npn13G2.sym} -20 -300 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -40 -300 0 0 {name=la5 lab=ap}
C {lab_pin.sym} 0 -300 0 1 {name=la6 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 -300 0 1 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240 -300 0 1 {name=la7 lab=an}
C {lab_pin.sym} 200 -300 0 0 {name=la8 lab=gnd}
N 0 -270 0 -240 {lab=eta}
N 0 -240 100 -240 {lab=eta}
N 100 -240 200 -240 {lab=eta}
N 200 -270 200 -240 {lab=eta}
N 100 -240 100 -210 {lab=eta}
C {lab_pin.sym} 50 -240 0 1 {name=la9 lab=eta}
C {sg13g2_pr/npn13G2.sym} 360 -300 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -330 0 0 {name=la10 lab=qan}
C {lab_pin.sym} 340 -300 0 0 {name=la11 lab=qap}
C {lab_pin.sym} 380 -300 0 1 {name=la12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 460 -300 0 0 {name=QA3B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 -330 0 0 {name=la13 lab=qan}
C {lab_pin.sym} 440 -300 0 0 {name=la14 lab=qap}
C {lab_pin.sym} 480 -300 0 1 {name=la15 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 620 -300 0 1 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 600 -330 0 1 {name=la16 lab=qap}
C {lab_pin.sym} 640 -300 0 1 {name=la17 lab=qan}
C {lab_pin.sym} 600 -300 0 0 {name=la18 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 720 -300 0 1 {name=QA4B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 700 -330 0 1 {name=la19 lab=qap}
C {lab_pin.sym} 740 -300 0 1 {name=la20 lab=qan}
C {lab_pin.sym} 700 -300 0 0 {name=la21 lab=gnd}
N 380 -270 380 -240 {lab=eha}
N 480 -270 480 -240 {lab=eha}
N 600 -270 600 -240 {lab=eha}
N 700 -270 700 -240 {lab=eha}
N 380 -240 480 -240 {lab=eha}
N 480 -240 540 -240 {lab=eha}
N 540 -240 600 -240 {lab=eha}
N 600 -240 700 -240 {lab=eha}
N 540 -240 540 -210 {lab=eha}
C {lab_pin.sym} 430 -240 0 1 {name=la22 lab=eha}
C {sg13g2_pr/npn13G2.sym} 80 -180 0 0 {name=QA5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 60 -180 0 0 {name=la23 lab=ckp}
C {lab_pin.sym} 100 -180 0 1 {name=la24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 560 -180 0 1 {name=QA6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 580 -180 0 1 {name=la25 lab=ckn}
C {lab_pin.sym} 540 -180 0 0 {name=la26 lab=gnd}
N 100 -150 100 -120 {lab=taila}
N 100 -120 320 -120 {lab=taila}
N 320 -120 540 -120 {lab=taila}
N 540 -150 540 -120 {lab=taila}
C {lab_pin.sym} 210 -120 0 1 {name=la27 lab=taila}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -90 0 0 {name=MA l=0.5u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -90 0 0 {name=la28 lab=ibias}
C {lab_pin.sym} 320 -90 0 1 {name=la29 lab=gnd}
C {lab_pin.sym} 320 -60 0 0 {name=la30 lab=gnd}
C {sg13g2_pr/rppd.sym} 1000 -440 0 0 {name=RB1 w=2u l=0.665u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -470 0 0 {name=lb1 lab=vcc}
C {sg13g2_pr/rppd.sym} 1200 -440 0 0 {name=RB2 w=2u l=0.665u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -470 0 0 {name=lb2 lab=vcc}
N 1000 -410 1000 -330 {lab=qbn}
N 1200 -410 1200 -330 {lab=qbp}
C {lab_pin.sym} 1000 -380 0 0 {name=lb3 lab=qbn}
C {lab_pin.sym} 1200 -380 0 1 {name=lb4 lab=qbp}
C {sg13g2_pr/npn13G2.sym} 980 -300 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 960 -300 0 0 {name=lb5 lab=bp}
C {lab_pin.sym} 1000 -300 0 1 {name=lb6 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1220 -300 0 1 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1240 -300 0 1 {name=lb7 lab=bn}
C {lab_pin.sym} 1200 -300 0 0 {name=lb8 lab=gnd}
N 1000 -270 1000 -240 {lab=etb}
N 1000 -240 1100 -240 {lab=etb}
N 1100 -240 1200 -240 {lab=etb}
N 1200 -270 1200 -240 {lab=etb}
N 1100 -240 1100 -210 {lab=etb}
C {lab_pin.sym} 1050 -240 0 1 {name=lb9 lab=etb}
C {sg13g2_pr/npn13G2.sym} 1360 -300 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1380 -330 0 0 {name=lb10 lab=qbn}
C {lab_pin.sym} 1340 -300 0 0 {name=lb11 lab=qbp}
C {lab_pin.sym} 1380 -300 0 1 {name=lb12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1460 -300 0 0 {name=QB3B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1480 -330 0 0 {name=lb13 lab=qbn}
C {lab_pin.sym} 1440 -300 0 0 {name=lb14 lab=qbp}
C {lab_pin.sym} 1480 -300 0 1 {name=lb15 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1620 -300 0 1 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1600 -330 0 1 {name=lb16 lab=qbp}
C {lab_pin.sym} 1640 -300 0 1 {name=lb17 lab=qbn}
C {lab_pin.sym} 1600 -300 0 0 {name=lb18 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1720 -300 0 1 {name=QB4B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 -330 0 1 {name=lb19 lab=qbp}
C {lab_pin.sym} 1740 -300 0 1 {name=lb20 lab=qbn}
C {lab_pin.sym} 1700 -300 0 0 {name=lb21 lab=gnd}
N 1380 -270 1380 -240 {lab=ehb}
N 1480 -270 1480 -240 {lab=ehb}
N 1600 -270 1600 -240 {lab=ehb}
N 1700 -270 1700 -240 {lab=ehb}
N 1380 -240 1480 -240 {lab=ehb}
N 1480 -240 1540 -240 {lab=ehb}
N 1540 -240 1600 -240 {lab=ehb}
N 1600 -240 1700 -240 {lab=ehb}
N 1540 -240 1540 -210 {lab=ehb}
C {lab_pin.sym} 1430 -240 0 1 {name=lb22 lab=ehb}
C {sg13g2_pr/npn13G2.sym} 1080 -180 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 -180 0 0 {name=lb23 lab=ckp}
C {lab_pin.sym} 1100 -180 0 1 {name=lb24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1560 -180 0 1 {name=QB6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 -180 0 1 {name=lb25 lab=ckn}
C {lab_pin.sym} 1540 -180 0 0 {name=lb26 lab=gnd}
N 1100 -150 1100 -120 {lab=tailb}
N 1100 -120 1320 -120 {lab=tailb}
N 1320 -120 1540 -120 {lab=tailb}
N 1540 -150 1540 -120 {lab=tailb}
C {lab_pin.sym} 1210 -120 0 1 {name=lb27 lab=tailb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -90 0 0 {name=MB l=0.5u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -90 0 0 {name=lb28 lab=ibias}
C {lab_pin.sym} 1320 -90 0 1 {name=lb29 lab=gnd}
C {lab_pin.sym} 1320 -60 0 0 {name=lb30 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=RM1 w=2u l=1.595u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 0 {name=lm1 lab=vcc}
C {sg13g2_pr/rppd.sym} 200 160 0 0 {name=RM2 w=2u l=1.595u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 130 0 0 {name=lm2 lab=vcc}
N 0 190 0 270 {lab=outn}
N 200 190 200 270 {lab=outp}
C {lab_pin.sym} 0 220 0 0 {name=lm3 lab=outn}
C {lab_pin.sym} 200 220 0 1 {name=lm4 lab=outp}
C {sg13g2_pr/npn13G2.sym} -20 300 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -40 300 0 0 {name=lm5 lab=qap}
C {lab_pin.sym} 0 300 0 1 {name=lm6 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 300 0 1 {name=QM2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240 300 0 1 {name=lm7 lab=qan}
C {lab_pin.sym} 200 300 0 0 {name=lm8 lab=gnd}
N 0 330 0 360 {lab=ema}
N 0 360 100 360 {lab=ema}
N 100 360 200 360 {lab=ema}
N 200 330 200 360 {lab=ema}
N 100 360 100 390 {lab=ema}
C {lab_pin.sym} 50 360 0 1 {name=lm9 lab=ema}
C {sg13g2_pr/npn13G2.sym} 380 300 0 0 {name=QM3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 400 270 0 0 {name=lm10 lab=outn}
C {lab_pin.sym} 360 300 0 0 {name=lm11 lab=qbp}
C {lab_pin.sym} 400 300 0 1 {name=lm12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 520 300 0 1 {name=QM4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 270 0 1 {name=lm13 lab=outp}
C {lab_pin.sym} 540 300 0 1 {name=lm14 lab=qbn}
C {lab_pin.sym} 500 300 0 0 {name=lm15 lab=gnd}
N 400 330 400 360 {lab=emb}
N 400 360 400 390 {lab=emb}
N 400 360 500 360 {lab=emb}
N 500 330 500 360 {lab=emb}
C {lab_pin.sym} 450 360 0 1 {name=lm16 lab=emb}
C {sg13g2_pr/npn13G2.sym} 80 420 0 0 {name=QM5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 60 420 0 0 {name=lm17 lab=selp}
C {lab_pin.sym} 100 420 0 1 {name=lm18 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 420 420 0 1 {name=QM6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 420 0 1 {name=lm19 lab=seln}
C {lab_pin.sym} 400 420 0 0 {name=lm20 lab=gnd}
N 100 450 100 480 {lab=tailm}
N 100 480 250 480 {lab=tailm}
N 250 480 400 480 {lab=tailm}
N 400 450 400 480 {lab=tailm}
C {lab_pin.sym} 175 480 0 1 {name=lm21 lab=tailm}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 510 0 0 {name=MM l=0.5u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 210 510 0 0 {name=lm22 lab=ibias}
C {lab_pin.sym} 250 510 0 1 {name=lm23 lab=gnd}
C {lab_pin.sym} 250 540 0 0 {name=lm24 lab=gnd}
