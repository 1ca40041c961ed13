v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Order flip-flops, which pulse rose first and which fell first} -1600 -680 0 0 0.6 0.6 {}
T {rise latch, set by GP, cleared by RST} -1440 -580 0 0 0.3 0.3 {}
T {fall detector} -260 -580 0 0 0.3 0.3 {}
T {lead arbiter} 300 -580 0 0 0.3 0.3 {}
T {trail arbiter} 1320 -580 0 0 0.3 0.3 {}
T {rise latch, set by GN} -1440 620 0 0 0.3 0.3 {}
T {estimated wire loads, stripped for LVS} -1500 1740 0 0 0.3 0.3 {}
C {ipin.sym} -800 -360 0 0 {name=p1 lab=GP}
C {ipin.sym} -800 840 0 0 {name=p2 lab=GN}
C {ipin.sym} -1360 -360 0 0 {name=p3 lab=RST}
C {opin.sym} 1100 0 0 0 {name=p4 lab=SL}
C {opin.sym} 2120 1200 0 0 {name=p5 lab=SR}
C {iopin.sym} -1600 -480 0 1 {name=p6 lab=VDD}
C {iopin.sym} -1560 1680 0 1 {name=p7 lab=VSS}
N -1600 -480 2300 -480 {lab=VDD}
N -1560 480 2300 480 {lab=VSS}
N -1600 720 2300 720 {lab=VDD}
N -1560 1680 2300 1680 {lab=VSS}
N -1600 -480 -1600 720 {lab=VDD}
N -1560 480 -1560 1680 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -360 0 0 {name=MLQP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -240 0 0 {name=MLQP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 360 0 0 {name=MLQP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 360 0 0 {name=MLQP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {NOR latch, holds the
rise of GP until RST} -1210 -390 0 0 0.2 0.2 {}
T {series pair} -1210 -260 0 0 0.2 0.2 {}
T {pull-down} -1210 340 0 0 0.2 0.2 {}
T {pull-down} -950 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -1280 -300 0 0 {name=l1 lab=LQPX}
C {lab_pin.sym} -1280 -240 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -1200 0 0 1 {name=l3 lab=LP}
C {lab_pin.sym} -1320 -240 0 0 {name=l4 lab=LPB}
C {lab_pin.sym} -1060 360 0 0 {name=l5 lab=LPB}
N -1280 -480 -1280 -390 {lab=VDD}
N -1280 -390 -1280 -360 {lab=VDD}
N -1280 -330 -1280 -300 {lab=LQPX}
N -1280 -300 -1280 -270 {lab=LQPX}
N -1280 -210 -1280 330 {lab=LP}
N -1280 260 -1020 260 {lab=LP}
N -1020 260 -1020 330 {lab=LP}
N -1280 0 -1200 0 {lab=LP}
N -1280 390 -1280 480 {lab=VSS}
N -1280 360 -1280 390 {lab=VSS}
N -1020 390 -1020 480 {lab=VSS}
N -1020 360 -1020 390 {lab=VSS}
N -1360 -360 -1320 -360 {lab=RST}
N -1360 -360 -1360 360 {lab=RST}
N -1360 360 -1320 360 {lab=RST}

C {sg13g2_pr/sg13_lv_pmos.sym} -740 -360 0 0 {name=MLBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -240 0 0 {name=MLBP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 360 0 0 {name=MLBP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 360 0 0 {name=MLBP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {NOR latch, set by GP} -650 -390 0 0 0.2 0.2 {}
T {series pair} -650 -260 0 0 0.2 0.2 {}
T {pull-down} -650 340 0 0 0.2 0.2 {}
T {pull-down} -390 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 -300 0 0 {name=l6 lab=LBPX}
C {lab_pin.sym} -720 -240 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -640 0 0 1 {name=l8 lab=LPB}
C {lab_pin.sym} -760 -240 0 0 {name=l9 lab=LP}
C {lab_pin.sym} -500 360 0 0 {name=l10 lab=LP}
N -720 -480 -720 -390 {lab=VDD}
N -720 -390 -720 -360 {lab=VDD}
N -720 -330 -720 -300 {lab=LBPX}
N -720 -300 -720 -270 {lab=LBPX}
N -720 -210 -720 330 {lab=LPB}
N -720 260 -460 260 {lab=LPB}
N -460 260 -460 330 {lab=LPB}
N -720 0 -640 0 {lab=LPB}
N -720 390 -720 480 {lab=VSS}
N -720 360 -720 390 {lab=VSS}
N -460 390 -460 480 {lab=VSS}
N -460 360 -460 390 {lab=VSS}
N -800 -360 -760 -360 {lab=GP}
N -800 -360 -800 360 {lab=GP}
N -800 360 -760 360 {lab=GP}

C {sg13g2_pr/sg13_lv_pmos.sym} -1300 840 0 0 {name=MLQN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 960 0 0 {name=MLQN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 1560 0 0 {name=MLQN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 1560 0 0 {name=MLQN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {FP rises once P has
risen and fallen} -90 -390 0 0 0.2 0.2 {}
T {series pair} -90 -260 0 0 0.2 0.2 {}
T {pull-down} -90 340 0 0 0.2 0.2 {}
T {pull-down} 170 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -160 -300 0 0 {name=l11 lab=FDPX}
C {lab_pin.sym} -160 -240 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -80 0 0 1 {name=l13 lab=FP}
C {lab_pin.sym} -200 -240 0 0 {name=l14 lab=LPB}
C {lab_pin.sym} 60 360 0 0 {name=l15 lab=LPB}
C {lab_pin.sym} -240 -360 0 0 {name=l16 lab=GP}
N -160 -480 -160 -390 {lab=VDD}
N -160 -390 -160 -360 {lab=VDD}
N -160 -330 -160 -300 {lab=FDPX}
N -160 -300 -160 -270 {lab=FDPX}
N -160 -210 -160 330 {lab=FP}
N -160 260 100 260 {lab=FP}
N 100 260 100 330 {lab=FP}
N -160 0 -80 0 {lab=FP}
N -160 390 -160 480 {lab=VSS}
N -160 360 -160 390 {lab=VSS}
N 100 390 100 480 {lab=VSS}
N 100 360 100 390 {lab=VSS}
N -240 -360 -200 -360 {lab=GP}
N -240 -360 -240 360 {lab=GP}
N -240 360 -200 360 {lab=GP}

C {sg13g2_pr/sg13_lv_pmos.sym} -740 840 0 0 {name=MLBN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 960 0 0 {name=MLBN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 1560 0 0 {name=MLBN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 1560 0 0 {name=MLBN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {symmetric NAND
mutual exclusion} 490 -390 0 0 0.2 0.2 {}
T {cross-coupled input} 790 -390 0 0 0.2 0.2 {}
T {series pair} 490 220 0 0 0.2 0.2 {}
T {cross-coupled input
at the bottom} 490 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 300 0 0 {name=l17 lab=APX}
C {lab_pin.sym} 400 240 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 480 0 0 1 {name=l19 lab=MP}
C {lab_pin.sym} 320 -360 0 0 {name=l20 lab=LP}
C {lab_pin.sym} 660 -360 0 0 {name=l21 lab=MN}
C {lab_pin.sym} 360 360 0 0 {name=l22 lab=MN}
N 400 -480 400 -390 {lab=VDD}
N 400 -390 400 -360 {lab=VDD}
N 700 -480 700 -390 {lab=VDD}
N 700 -390 700 -360 {lab=VDD}
N 400 -330 400 210 {lab=MP}
N 400 -270 700 -270 {lab=MP}
N 700 -330 700 -270 {lab=MP}
N 400 0 480 0 {lab=MP}
N 400 270 400 300 {lab=APX}
N 400 300 400 330 {lab=APX}
N 400 390 400 480 {lab=VSS}
N 400 360 400 390 {lab=VSS}
N 320 -360 360 -360 {lab=LP}
N 320 -360 320 240 {lab=LP}
N 320 240 360 240 {lab=LP}

C {sg13g2_pr/sg13_lv_pmos.sym} 380 -360 0 0 {name=MAP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -360 0 0 {name=MAP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {SL is high when the
P pulse rose first} 1110 -390 0 0 0.2 0.2 {}
T {half the PMOS} 1110 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -360 0 0 {name=l23 lab=MP}
N 980 -360 980 360 {lab=MP}
N 1020 -480 1020 -390 {lab=VDD}
N 1020 -390 1020 -360 {lab=VDD}
N 1020 390 1020 480 {lab=VSS}
N 1020 360 1020 390 {lab=VSS}
N 1020 -330 1020 330 {lab=SL}
N 1020 0 1100 0 {lab=SL}

C {sg13g2_pr/sg13_lv_nmos.sym} 380 240 0 0 {name=MAP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 360 0 0 {name=MAP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 840 0 0 {name=MAN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 840 0 0 {name=MAN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {symmetric NAND
mutual exclusion} 1510 -390 0 0 0.2 0.2 {}
T {cross-coupled input} 1810 -390 0 0 0.2 0.2 {}
T {series pair} 1510 220 0 0 0.2 0.2 {}
T {cross-coupled input
at the bottom} 1510 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 300 0 0 {name=l24 lab=TRPX}
C {lab_pin.sym} 1420 240 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1500 0 0 1 {name=l26 lab=TP}
C {lab_pin.sym} 1340 -360 0 0 {name=l27 lab=FP}
C {lab_pin.sym} 1680 -360 0 0 {name=l28 lab=TN}
C {lab_pin.sym} 1380 360 0 0 {name=l29 lab=TN}
N 1420 -480 1420 -390 {lab=VDD}
N 1420 -390 1420 -360 {lab=VDD}
N 1720 -480 1720 -390 {lab=VDD}
N 1720 -390 1720 -360 {lab=VDD}
N 1420 -330 1420 210 {lab=TP}
N 1420 -270 1720 -270 {lab=TP}
N 1720 -330 1720 -270 {lab=TP}
N 1420 0 1500 0 {lab=TP}
N 1420 270 1420 300 {lab=TRPX}
N 1420 300 1420 330 {lab=TRPX}
N 1420 390 1420 480 {lab=VSS}
N 1420 360 1420 390 {lab=VSS}
N 1340 -360 1380 -360 {lab=FP}
N 1340 -360 1340 240 {lab=FP}
N 1340 240 1380 240 {lab=FP}

C {sg13g2_pr/sg13_lv_nmos.sym} 380 1440 0 0 {name=MAN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1560 0 0 {name=MAN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {dummy, equal load on
both arbiter nodes} 2130 -390 0 0 0.2 0.2 {}
T {half the PMOS} 2130 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -360 0 0 {name=l30 lab=TP}
C {lab_pin.sym} 2120 0 0 1 {name=l31 lab=SRD}
N 2000 -360 2000 360 {lab=TP}
N 2040 -480 2040 -390 {lab=VDD}
N 2040 -390 2040 -360 {lab=VDD}
N 2040 390 2040 480 {lab=VSS}
N 2040 360 2040 390 {lab=VSS}
N 2040 -330 2040 330 {lab=SRD}
N 2040 0 2120 0 {lab=SRD}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -360 0 0 {name=MSLP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=MSLN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 840 0 0 {name=MSLDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1560 0 0 {name=MSLDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same latch for GN} -1210 810 0 0 0.2 0.2 {}
T {series pair} -1210 940 0 0 0.2 0.2 {}
T {pull-down} -1210 1540 0 0 0.2 0.2 {}
T {pull-down} -950 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} -1280 900 0 0 {name=l41 lab=LQNX}
C {lab_pin.sym} -1280 960 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} -1200 1200 0 1 {name=l43 lab=LN}
C {lab_pin.sym} -1320 960 0 0 {name=l44 lab=LNB}
C {lab_pin.sym} -1060 1560 0 0 {name=l45 lab=LNB}
N -1280 720 -1280 810 {lab=VDD}
N -1280 810 -1280 840 {lab=VDD}
N -1280 870 -1280 900 {lab=LQNX}
N -1280 900 -1280 930 {lab=LQNX}
N -1280 990 -1280 1530 {lab=LN}
N -1280 1460 -1020 1460 {lab=LN}
N -1020 1460 -1020 1530 {lab=LN}
N -1280 1200 -1200 1200 {lab=LN}
N -1280 1590 -1280 1680 {lab=VSS}
N -1280 1560 -1280 1590 {lab=VSS}
N -1020 1590 -1020 1680 {lab=VSS}
N -1020 1560 -1020 1590 {lab=VSS}
N -1360 840 -1320 840 {lab=RST}
N -1360 840 -1360 1560 {lab=RST}
N -1360 1560 -1320 1560 {lab=RST}

C {sg13g2_pr/sg13_lv_pmos.sym} -180 -360 0 0 {name=MFDP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -240 0 0 {name=MFDP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 360 0 0 {name=MFDP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 360 0 0 {name=MFDP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {NOR latch, set by GN} -650 810 0 0 0.2 0.2 {}
T {series pair} -650 940 0 0 0.2 0.2 {}
T {pull-down} -650 1540 0 0 0.2 0.2 {}
T {pull-down} -390 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 900 0 0 {name=l46 lab=LBNX}
C {lab_pin.sym} -720 960 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} -640 1200 0 1 {name=l48 lab=LNB}
C {lab_pin.sym} -760 960 0 0 {name=l49 lab=LN}
C {lab_pin.sym} -500 1560 0 0 {name=l50 lab=LN}
N -720 720 -720 810 {lab=VDD}
N -720 810 -720 840 {lab=VDD}
N -720 870 -720 900 {lab=LBNX}
N -720 900 -720 930 {lab=LBNX}
N -720 990 -720 1530 {lab=LNB}
N -720 1460 -460 1460 {lab=LNB}
N -460 1460 -460 1530 {lab=LNB}
N -720 1200 -640 1200 {lab=LNB}
N -720 1590 -720 1680 {lab=VSS}
N -720 1560 -720 1590 {lab=VSS}
N -460 1590 -460 1680 {lab=VSS}
N -460 1560 -460 1590 {lab=VSS}
N -800 840 -760 840 {lab=GN}
N -800 840 -800 1560 {lab=GN}
N -800 1560 -760 1560 {lab=GN}

C {sg13g2_pr/sg13_lv_pmos.sym} -180 840 0 0 {name=MFDN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 960 0 0 {name=MFDN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 1560 0 0 {name=MFDN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1560 0 0 {name=MFDN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {FN rises once N has
risen and fallen} -90 810 0 0 0.2 0.2 {}
T {series pair} -90 940 0 0 0.2 0.2 {}
T {pull-down} -90 1540 0 0 0.2 0.2 {}
T {pull-down} 170 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} -160 900 0 0 {name=l51 lab=FDNX}
C {lab_pin.sym} -160 960 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} -80 1200 0 1 {name=l53 lab=FN}
C {lab_pin.sym} -200 960 0 0 {name=l54 lab=LNB}
C {lab_pin.sym} 60 1560 0 0 {name=l55 lab=LNB}
C {lab_pin.sym} -240 840 0 0 {name=l56 lab=GN}
N -160 720 -160 810 {lab=VDD}
N -160 810 -160 840 {lab=VDD}
N -160 870 -160 900 {lab=FDNX}
N -160 900 -160 930 {lab=FDNX}
N -160 990 -160 1530 {lab=FN}
N -160 1460 100 1460 {lab=FN}
N 100 1460 100 1530 {lab=FN}
N -160 1200 -80 1200 {lab=FN}
N -160 1590 -160 1680 {lab=VSS}
N -160 1560 -160 1590 {lab=VSS}
N 100 1590 100 1680 {lab=VSS}
N 100 1560 100 1590 {lab=VSS}
N -240 840 -200 840 {lab=GN}
N -240 840 -240 1560 {lab=GN}
N -240 1560 -200 1560 {lab=GN}

C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -360 0 0 {name=MTRP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -360 0 0 {name=MTRP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MTRP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 360 0 0 {name=MTRP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {symmetric NAND
mutual exclusion} 490 810 0 0 0.2 0.2 {}
T {cross-coupled input} 790 810 0 0 0.2 0.2 {}
T {series pair} 490 1420 0 0 0.2 0.2 {}
T {cross-coupled input
at the bottom} 490 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1500 0 0 {name=l57 lab=ANX}
C {lab_pin.sym} 400 1440 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 480 1200 0 1 {name=l59 lab=MN}
C {lab_pin.sym} 320 840 0 0 {name=l60 lab=LN}
C {lab_pin.sym} 660 840 0 0 {name=l61 lab=MP}
C {lab_pin.sym} 360 1560 0 0 {name=l62 lab=MP}
N 400 720 400 810 {lab=VDD}
N 400 810 400 840 {lab=VDD}
N 700 720 700 810 {lab=VDD}
N 700 810 700 840 {lab=VDD}
N 400 870 400 1410 {lab=MN}
N 400 930 700 930 {lab=MN}
N 700 870 700 930 {lab=MN}
N 400 1200 480 1200 {lab=MN}
N 400 1470 400 1500 {lab=ANX}
N 400 1500 400 1530 {lab=ANX}
N 400 1590 400 1680 {lab=VSS}
N 400 1560 400 1590 {lab=VSS}
N 320 840 360 840 {lab=LN}
N 320 840 320 1440 {lab=LN}
N 320 1440 360 1440 {lab=LN}

C {sg13g2_pr/sg13_lv_pmos.sym} 1400 840 0 0 {name=MTRN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 840 0 0 {name=MTRN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {dummy, equal load on
both arbiter nodes} 1110 810 0 0 0.2 0.2 {}
T {half the PMOS} 1110 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 840 0 0 {name=l63 lab=MN}
N 980 840 980 1560 {lab=MN}
N 1020 720 1020 810 {lab=VDD}
N 1020 810 1020 840 {lab=VDD}
N 1020 1590 1020 1680 {lab=VSS}
N 1020 1560 1020 1590 {lab=VSS}
N 1020 870 1020 1530 {lab=SLD}
N 1020 1200 1100 1200 {lab=SLD}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1440 0 0 {name=MTRN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1560 0 0 {name=MTRN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 840 0 0 {name=MSRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1560 0 0 {name=MSRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {symmetric NAND
mutual exclusion} 1510 810 0 0 0.2 0.2 {}
T {cross-coupled input} 1810 810 0 0 0.2 0.2 {}
T {series pair} 1510 1420 0 0 0.2 0.2 {}
T {cross-coupled input
at the bottom} 1510 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1500 0 0 {name=l64 lab=TRNX}
C {lab_pin.sym} 1420 1440 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1500 1200 0 1 {name=l66 lab=TN}
C {lab_pin.sym} 1340 840 0 0 {name=l67 lab=FN}
C {lab_pin.sym} 1680 840 0 0 {name=l68 lab=TP}
C {lab_pin.sym} 1380 1560 0 0 {name=l69 lab=TP}
N 1420 720 1420 810 {lab=VDD}
N 1420 810 1420 840 {lab=VDD}
N 1720 720 1720 810 {lab=VDD}
N 1720 810 1720 840 {lab=VDD}
N 1420 870 1420 1410 {lab=TN}
N 1420 930 1720 930 {lab=TN}
N 1720 870 1720 930 {lab=TN}
N 1420 1200 1500 1200 {lab=TN}
N 1420 1470 1420 1500 {lab=TRNX}
N 1420 1500 1420 1530 {lab=TRNX}
N 1420 1590 1420 1680 {lab=VSS}
N 1420 1560 1420 1590 {lab=VSS}
N 1340 840 1380 840 {lab=FN}
N 1340 840 1340 1440 {lab=FN}
N 1340 1440 1380 1440 {lab=FN}

C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -360 0 0 {name=MSRDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 360 0 0 {name=MSRDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {SR is high when the
N pulse fell first} 2130 810 0 0 0.2 0.2 {}
T {half the PMOS} 2130 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 840 0 0 {name=l70 lab=TN}
N 2000 840 2000 1560 {lab=TN}
N 2040 720 2040 810 {lab=VDD}
N 2040 810 2040 840 {lab=VDD}
N 2040 1590 2040 1680 {lab=VSS}
N 2040 1560 2040 1590 {lab=VSS}
N 2040 870 2040 1530 {lab=SR}
N 2040 1200 2120 1200 {lab=SR}
C {lab_pin.sym} 1100 1200 0 1 {name=l80 lab=SLD}
C {lab_pin.sym} -1360 840 0 0 {name=l81 lab=RST}

C {capa.sym} -1480 1820 0 0 {name=Cw0 m=1 value=1.1f}
C {capa.sym} -1340 1820 0 0 {name=Cw1 m=1 value=1.1f}
C {capa.sym} -1200 1820 0 0 {name=Cw2 m=1 value=1.1f}
C {capa.sym} -1060 1820 0 0 {name=Cw3 m=1 value=1.1f}
C {capa.sym} -920 1820 0 0 {name=Cw4 m=1 value=2f}
C {capa.sym} -780 1820 0 0 {name=Cw5 m=1 value=2f}
C {capa.sym} -640 1820 0 0 {name=Cw6 m=1 value=1.7f}
C {capa.sym} -500 1820 0 0 {name=Cw7 m=1 value=1.7f}
C {capa.sym} -360 1820 0 0 {name=Cw8 m=1 value=1.1f}
C {capa.sym} -220 1820 0 0 {name=Cw9 m=1 value=1.1f}
C {capa.sym} -80 1820 0 0 {name=Cw10 m=1 value=2.6f}
C {capa.sym} 60 1820 0 0 {name=Cw11 m=1 value=2.6f}
C {capa.sym} 200 1820 0 0 {name=Cw12 m=1 value=2.6f}
C {capa.sym} 340 1820 0 0 {name=Cw13 m=1 value=2.6f}
C {capa.sym} 480 1820 0 0 {name=Cw14 m=1 value=1.1f}
C {capa.sym} 620 1820 0 0 {name=Cw15 m=1 value=1.1f}
C {capa.sym} 760 1820 0 0 {name=Cw16 m=1 value=2.6f}
C {capa.sym} 900 1820 0 0 {name=Cw17 m=1 value=2.6f}
C {capa.sym} 1040 1820 0 0 {name=Cw18 m=1 value=1.7f}
C {capa.sym} 1180 1820 0 0 {name=Cw19 m=1 value=1.1f}
C {capa.sym} 1320 1820 0 0 {name=Cw20 m=1 value=1.1f}
C {capa.sym} 1460 1820 0 0 {name=Cw21 m=1 value=1.1f}
C {capa.sym} 1600 1820 0 0 {name=Cw22 m=1 value=1.1f}
C {capa.sym} 1740 1820 0 0 {name=Cw23 m=1 value=2.6f}
C {capa.sym} 1880 1820 0 0 {name=Cw24 m=1 value=2.6f}
C {capa.sym} 2020 1820 0 0 {name=Cw25 m=1 value=1.1f}
C {capa.sym} 2160 1820 0 0 {name=Cw26 m=1 value=1.1f}
C {lab_pin.sym} -1480 1790 0 1 {name=l90 lab=ANX}
C {lab_pin.sym} -1340 1790 0 1 {name=l91 lab=APX}
C {lab_pin.sym} -1200 1790 0 1 {name=l92 lab=FDNX}
C {lab_pin.sym} -1060 1790 0 1 {name=l93 lab=FDPX}
C {lab_pin.sym} -920 1790 0 1 {name=l94 lab=FN}
C {lab_pin.sym} -780 1790 0 1 {name=l95 lab=FP}
C {lab_pin.sym} -640 1790 0 1 {name=l96 lab=GN}
C {lab_pin.sym} -500 1790 0 1 {name=l97 lab=GP}
C {lab_pin.sym} -360 1790 0 1 {name=l98 lab=LBNX}
C {lab_pin.sym} -220 1790 0 1 {name=l99 lab=LBPX}
C {lab_pin.sym} -80 1790 0 1 {name=l100 lab=LN}
C {lab_pin.sym} 60 1790 0 1 {name=l101 lab=LNB}
C {lab_pin.sym} 200 1790 0 1 {name=l102 lab=LP}
C {lab_pin.sym} 340 1790 0 1 {name=l103 lab=LPB}
C {lab_pin.sym} 480 1790 0 1 {name=l104 lab=LQNX}
C {lab_pin.sym} 620 1790 0 1 {name=l105 lab=LQPX}
C {lab_pin.sym} 760 1790 0 1 {name=l106 lab=MN}
C {lab_pin.sym} 900 1790 0 1 {name=l107 lab=MP}
C {lab_pin.sym} 1040 1790 0 1 {name=l108 lab=RST}
C {lab_pin.sym} 1180 1790 0 1 {name=l109 lab=SL}
C {lab_pin.sym} 1320 1790 0 1 {name=l110 lab=SLD}
C {lab_pin.sym} 1460 1790 0 1 {name=l111 lab=SR}
C {lab_pin.sym} 1600 1790 0 1 {name=l112 lab=SRD}
C {lab_pin.sym} 1740 1790 0 1 {name=l113 lab=TN}
C {lab_pin.sym} 1880 1790 0 1 {name=l114 lab=TP}
C {lab_pin.sym} 2020 1790 0 1 {name=l115 lab=TRNX}
C {lab_pin.sym} 2160 1790 0 1 {name=l116 lab=TRPX}
N -1560 1680 -1560 1850 {lab=VSS}
N -1560 1850 2160 1850 {lab=VSS}
