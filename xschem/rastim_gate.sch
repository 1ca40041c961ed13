v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring gating, EN = (PULSEP xor PULSEN) and CK, BOTH delayed} -1900 -680 0 0 0.6 0.6 {}
T {gate each pulse with CK} -1760 -580 0 0 0.3 0.3 {}
T {XOR as AOI22 of both phases} -560 -580 0 0 0.3 0.3 {}
T {EN driver for 13 ring stages} 160 -580 0 0 0.3 0.3 {}
T {BOTH, late enough that the frozen ring has settled} -560 620 0 0 0.3 0.3 {}
T {wire loads of the drawn core, from its extraction (GP and GN at half the net shared with the order cell), stripped for LVS} -1840 1740 0 0 0.3 0.3 {}
C {ipin.sym} -1760 -360 0 0 {name=p1 lab=PULSEP}
C {ipin.sym} -1760 840 0 0 {name=p2 lab=PULSEN}
C {ipin.sym} -1800 360 0 0 {name=p3 lab=CK}
C {opin.sym} -880 0 0 0 {name=p4 lab=GP}
C {opin.sym} -880 1200 0 0 {name=p5 lab=GN}
C {opin.sym} 620 0 0 0 {name=p6 lab=EN}
C {opin.sym} 1020 1200 0 0 {name=p7 lab=BOTH}
C {iopin.sym} -1900 -480 0 1 {name=p8 lab=VDD}
C {iopin.sym} -1860 1680 0 1 {name=p9 lab=VSS}
N -1900 -480 1100 -480 {lab=VDD}
N -1860 480 1100 480 {lab=VSS}
N -1900 720 1100 720 {lab=VDD}
N -1860 1680 1100 1680 {lab=VSS}
N -1900 -480 -1900 720 {lab=VDD}
N -1860 480 -1860 1680 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -360 0 0 {name=MGP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -1360 -360 0 0 {name=MGP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 240 0 0 {name=MGP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 360 0 0 {name=MGP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {NAND2 with CK, so that
reset-phase pulses reach
neither the ring nor
the logic} -1610 -420 0 0 0.2 0.2 {}
T {four times the minimum
for the drawn GPB} -1270 -390 0 0 0.2 0.2 {}
T {pulse on the output side} -1610 220 0 0 0.2 0.2 {}
T {series pair} -1610 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -1380 -360 0 0 {name=l1 lab=CK}
C {lab_pin.sym} -1680 300 0 0 {name=l2 lab=NGP}
C {lab_pin.sym} -1680 240 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -1600 0 0 1 {name=l4 lab=GPB}
N -1680 -480 -1680 -390 {lab=VDD}
N -1680 -390 -1680 -360 {lab=VDD}
N -1340 -480 -1340 -390 {lab=VDD}
N -1340 -390 -1340 -360 {lab=VDD}
N -1680 -330 -1680 210 {lab=GPB}
N -1680 -270 -1340 -270 {lab=GPB}
N -1340 -330 -1340 -270 {lab=GPB}
N -1680 270 -1680 300 {lab=NGP}
N -1680 300 -1680 330 {lab=NGP}
N -1680 390 -1680 480 {lab=VSS}
N -1680 360 -1680 390 {lab=VSS}
N -1760 -360 -1720 -360 {lab=PULSEP}
N -1760 -360 -1760 240 {lab=PULSEP}
N -1760 240 -1720 240 {lab=PULSEP}
N -1800 360 -1720 360 {lab=CK}
N -1680 0 -1600 0 {lab=GPB}
N -1600 0 -1020 0 {lab=GPB}

C {sg13g2_pr/sg13_lv_pmos.sym} -1700 840 0 0 {name=MGN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -1360 840 0 0 {name=MGN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {drives the XOR and
30 fF of wire into
the order cell} -910 -390 0 0 0.2 0.2 {}
T {strong fall for the
NMOS side of the XOR} -910 340 0 0 0.2 0.2 {}
N -1020 -360 -1020 360 {lab=GPB}
N -980 -480 -980 -390 {lab=VDD}
N -980 -390 -980 -360 {lab=VDD}
N -980 390 -980 480 {lab=VSS}
N -980 360 -980 390 {lab=VSS}
N -980 -330 -980 330 {lab=GP}
N -980 0 -880 0 {lab=GP}

C {sg13g2_pr/sg13_lv_nmos.sym} -1700 1440 0 0 {name=MGN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 1560 0 0 {name=MGN4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -360 0 0 {name=MIPP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 360 0 0 {name=MIPN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 840 0 0 {name=MINP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 1560 0 0 {name=MINN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 240 0 0 {name=MX1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 360 0 0 {name=MX2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {pull-up group, twice
the NMOS width} -410 -390 0 0 0.2 0.2 {}
T {pull-up group} -410 -260 0 0 0.2 0.2 {}
T {pull-up group} -70 -390 0 0 0.2 0.2 {}
T {pull-up group} -70 -260 0 0 0.2 0.2 {}
T {both high, twice the
minimum for the drawn EX} -410 220 0 0 0.2 0.2 {}
T {both high} -410 340 0 0 0.2 0.2 {}
T {both low} -70 220 0 0 0.2 0.2 {}
T {both low} -70 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -520 -360 0 0 {name=l5 lab=GP}
C {lab_pin.sym} -520 -240 0 0 {name=l6 lab=GPB}
C {lab_pin.sym} -180 -360 0 0 {name=l7 lab=GN}
C {lab_pin.sym} -180 -240 0 0 {name=l8 lab=GNB}
C {lab_pin.sym} -520 240 0 0 {name=l9 lab=GP}
C {lab_pin.sym} -520 360 0 0 {name=l10 lab=GN}
C {lab_pin.sym} -180 240 0 0 {name=l11 lab=GPB}
C {lab_pin.sym} -180 360 0 0 {name=l12 lab=GNB}
C {lab_pin.sym} -480 -240 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -140 -240 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} -480 240 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -140 240 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} -480 -300 0 0 {name=l17 lab=PX}
C {lab_pin.sym} -240 0 0 0 {name=l18 lab=EX}
C {lab_pin.sym} -480 300 0 0 {name=l19 lab=NX1}
C {lab_pin.sym} -140 300 0 0 {name=l20 lab=NX2}
N -480 -480 -480 -390 {lab=VDD}
N -480 -390 -480 -360 {lab=VDD}
N -140 -480 -140 -390 {lab=VDD}
N -140 -390 -140 -360 {lab=VDD}
N -480 -330 -480 -300 {lab=PX}
N -480 -300 -480 -270 {lab=PX}
N -140 -330 -140 -270 {lab=PX}
N -480 -300 -140 -300 {lab=PX}
N -480 -210 -480 -180 {lab=EX}
N -140 -210 -140 -180 {lab=EX}
N -480 -180 -140 -180 {lab=EX}
N -240 -180 -240 0 {lab=EX}
N -240 0 -240 180 {lab=EX}
N -480 180 -140 180 {lab=EX}
N -480 180 -480 210 {lab=EX}
N -140 180 -140 210 {lab=EX}
N -480 270 -480 300 {lab=NX1}
N -480 300 -480 330 {lab=NX1}
N -140 270 -140 300 {lab=NX2}
N -140 300 -140 330 {lab=NX2}
N -480 390 -480 480 {lab=VSS}
N -480 360 -480 390 {lab=VSS}
N -140 390 -140 480 {lab=VSS}
N -140 360 -140 390 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} -160 240 0 0 {name=MX3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 360 0 0 {name=MX4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -360 0 0 {name=MX5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -360 0 0 {name=MX6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {first stage of the
taper, sized for the
drawn ENI} 290 -390 0 0 0.2 0.2 {}
T {taper} 290 340 0 0 0.2 0.2 {}
T {drives 40 fF of ring
gates with equal rise
and fall} 590 -390 0 0 0.2 0.2 {}
T {taper} 590 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 0 0 0 {name=l21 lab=ENI}
N -240 0 180 0 {lab=EX}
N 180 -360 180 360 {lab=EX}
N 220 -480 220 -390 {lab=VDD}
N 220 -390 220 -360 {lab=VDD}
N 220 390 220 480 {lab=VSS}
N 220 360 220 390 {lab=VSS}
N 220 -330 220 330 {lab=ENI}
N 220 0 360 0 {lab=ENI}
N 360 0 480 0 {lab=ENI}
N 480 -360 480 360 {lab=ENI}
N 520 -480 520 -390 {lab=VDD}
N 520 -390 520 -360 {lab=VDD}
N 520 390 520 480 {lab=VSS}
N 520 360 520 390 {lab=VSS}
N 520 -330 520 330 {lab=EN}
N 520 0 620 0 {lab=EN}

C {sg13g2_pr/sg13_lv_pmos.sym} -500 -240 0 0 {name=MX7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -240 0 0 {name=MX8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -360 0 0 {name=MEN1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=MEN1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {same gate for the
N pulse} -1610 810 0 0 0.2 0.2 {}
T {NAND2} -1270 810 0 0 0.2 0.2 {}
T {NAND2} -1610 1420 0 0 0.2 0.2 {}
T {NAND2} -1610 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} -1380 840 0 0 {name=l22 lab=CK}
C {lab_pin.sym} -1720 1560 0 0 {name=l23 lab=CK}
C {lab_pin.sym} -1680 1500 0 0 {name=l24 lab=NGN}
C {lab_pin.sym} -1680 1440 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -1600 1200 0 1 {name=l26 lab=GNB}
N -1680 720 -1680 810 {lab=VDD}
N -1680 810 -1680 840 {lab=VDD}
N -1340 720 -1340 810 {lab=VDD}
N -1340 810 -1340 840 {lab=VDD}
N -1680 870 -1680 1410 {lab=GNB}
N -1680 930 -1340 930 {lab=GNB}
N -1340 870 -1340 930 {lab=GNB}
N -1680 1470 -1680 1500 {lab=NGN}
N -1680 1500 -1680 1530 {lab=NGN}
N -1680 1590 -1680 1680 {lab=VSS}
N -1680 1560 -1680 1590 {lab=VSS}
N -1760 840 -1720 840 {lab=PULSEN}
N -1760 840 -1760 1440 {lab=PULSEN}
N -1760 1440 -1720 1440 {lab=PULSEN}
N -1680 1200 -1600 1200 {lab=GNB}
N -1600 1200 -1020 1200 {lab=GNB}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -360 0 0 {name=MEN2P l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 360 0 0 {name=MEN2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {GN, same load as GP} -910 810 0 0 0.2 0.2 {}
T {as for GP} -910 1540 0 0 0.2 0.2 {}
N -1020 840 -1020 1560 {lab=GNB}
N -980 720 -980 810 {lab=VDD}
N -980 810 -980 840 {lab=VDD}
N -980 1590 -980 1680 {lab=VSS}
N -980 1560 -980 1590 {lab=VSS}
N -980 870 -980 1530 {lab=GN}
N -980 1200 -880 1200 {lab=GN}

C {sg13g2_pr/sg13_lv_pmos.sym} -500 840 0 0 {name=MB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 960 0 0 {name=MB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1560 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 1560 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {NOR2 of the complements
is the AND of GP and GN} -410 810 0 0 0.2 0.2 {}
T {series pair, twice the
width for the drawn BA} -410 940 0 0 0.2 0.2 {}
T {NOR2} -410 1540 0 0 0.2 0.2 {}
T {NOR2} -150 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} -560 840 0 0 {name=l27 lab=GPB}
C {lab_pin.sym} -520 960 0 0 {name=l28 lab=GNB}
C {lab_pin.sym} -260 1560 0 0 {name=l29 lab=GNB}
C {lab_pin.sym} -480 900 0 0 {name=l30 lab=NB1}
C {lab_pin.sym} -480 960 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} -400 1200 0 0 {name=l32 lab=BA}
N -480 720 -480 810 {lab=VDD}
N -480 810 -480 840 {lab=VDD}
N -480 870 -480 900 {lab=NB1}
N -480 900 -480 930 {lab=NB1}
N -480 990 -480 1530 {lab=BA}
N -480 1460 -220 1460 {lab=BA}
N -220 1460 -220 1530 {lab=BA}
N -480 1590 -480 1680 {lab=VSS}
N -480 1560 -480 1590 {lab=VSS}
N -220 1590 -220 1680 {lab=VSS}
N -220 1560 -220 1590 {lab=VSS}
N -560 840 -520 840 {lab=GPB}
N -560 840 -560 1560 {lab=GPB}
N -560 1560 -520 1560 {lab=GPB}
N -480 1200 -400 1200 {lab=BA}
N -400 1200 -20 1200 {lab=BA}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MD1P l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MD1N l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 840 0 0 {name=MD2P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1560 0 0 {name=MD2N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 840 0 0 {name=MD3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1560 0 0 {name=MD3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 840 0 0 {name=MD4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1560 0 0 {name=MD4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long channels hold
BOTH until the frozen
ring has settled,
500 ps at tt} 90 810 0 0 0.2 0.2 {}
T {delay} 90 1540 0 0 0.2 0.2 {}
T {delay} 390 810 0 0 0.2 0.2 {}
T {delay} 390 1540 0 0 0.2 0.2 {}
T {restores the
edge} 690 810 0 0 0.2 0.2 {}
T {restores the
edge} 690 1540 0 0 0.2 0.2 {}
T {drives the
mid-capture
clock tree of
the logic} 990 810 0 0 0.2 0.2 {}
T {output} 990 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 1200 0 0 {name=l33 lab=BD1}
C {lab_pin.sym} 460 1200 0 0 {name=l34 lab=BD2}
C {lab_pin.sym} 760 1200 0 0 {name=l35 lab=BD3}
N -20 840 -20 1560 {lab=BA}
N 20 720 20 810 {lab=VDD}
N 20 810 20 840 {lab=VDD}
N 20 1590 20 1680 {lab=VSS}
N 20 1560 20 1590 {lab=VSS}
N 20 870 20 1530 {lab=BD1}
N 20 1200 160 1200 {lab=BD1}
N 160 1200 280 1200 {lab=BD1}
N 280 840 280 1560 {lab=BD1}
N 320 720 320 810 {lab=VDD}
N 320 810 320 840 {lab=VDD}
N 320 1590 320 1680 {lab=VSS}
N 320 1560 320 1590 {lab=VSS}
N 320 870 320 1530 {lab=BD2}
N 320 1200 460 1200 {lab=BD2}
N 460 1200 580 1200 {lab=BD2}
N 580 840 580 1560 {lab=BD2}
N 620 720 620 810 {lab=VDD}
N 620 810 620 840 {lab=VDD}
N 620 1590 620 1680 {lab=VSS}
N 620 1560 620 1590 {lab=VSS}
N 620 870 620 1530 {lab=BD3}
N 620 1200 760 1200 {lab=BD3}
N 760 1200 880 1200 {lab=BD3}
N 880 840 880 1560 {lab=BD3}
N 920 720 920 810 {lab=VDD}
N 920 810 920 840 {lab=VDD}
N 920 1590 920 1680 {lab=VSS}
N 920 1560 920 1590 {lab=VSS}
N 920 870 920 1530 {lab=BOTH}
N 920 1200 1020 1200 {lab=BOTH}

C {capa.sym} -1760 1880 0 0 {name=Cw0 m=1 value=18f}
C {capa.sym} -1620 1880 0 0 {name=Cw1 m=1 value=11f}
C {capa.sym} -1480 1880 0 0 {name=Cw2 m=1 value=12f}
C {capa.sym} -1340 1880 0 0 {name=Cw3 m=1 value=10f}
C {capa.sym} -1200 1880 0 0 {name=Cw4 m=1 value=1.1f}
C {capa.sym} -1060 1880 0 0 {name=Cw5 m=1 value=1.7f}
C {capa.sym} -920 1880 0 0 {name=Cw6 m=1 value=1.1f}
C {capa.sym} -780 1880 0 0 {name=Cw7 m=1 value=14f}
C {capa.sym} -640 1880 0 0 {name=Cw8 m=1 value=16f}
C {capa.sym} -500 1880 0 0 {name=Cw9 m=1 value=17f}
C {capa.sym} -360 1880 0 0 {name=Cw10 m=1 value=25f}
C {capa.sym} -220 1880 0 0 {name=Cw11 m=1 value=17f}
C {capa.sym} -80 1880 0 0 {name=Cw12 m=1 value=22f}
C {capa.sym} 60 1880 0 0 {name=Cw13 m=1 value=1.1f}
C {capa.sym} 200 1880 0 0 {name=Cw14 m=1 value=5f}
C {capa.sym} 340 1880 0 0 {name=Cw15 m=1 value=5f}
C {capa.sym} 480 1880 0 0 {name=Cw16 m=1 value=1.1f}
C {capa.sym} 620 1880 0 0 {name=Cw17 m=1 value=1.1f}
C {capa.sym} 760 1880 0 0 {name=Cw18 m=1 value=1.1f}
C {capa.sym} 900 1880 0 0 {name=Cw19 m=1 value=1.1f}
C {capa.sym} 1040 1880 0 0 {name=Cw20 m=1 value=11f}
C {lab_pin.sym} -1760 1850 0 1 {name=l40 lab=BA}
C {lab_pin.sym} -1620 1850 0 1 {name=l41 lab=BD1}
C {lab_pin.sym} -1480 1850 0 1 {name=l42 lab=BD2}
C {lab_pin.sym} -1340 1850 0 1 {name=l43 lab=BD3}
C {lab_pin.sym} -1200 1850 0 1 {name=l44 lab=BOTH}
C {lab_pin.sym} -1060 1850 0 1 {name=l45 lab=CK}
C {lab_pin.sym} -920 1850 0 1 {name=l46 lab=EN}
C {lab_pin.sym} -780 1850 0 1 {name=l47 lab=ENI}
C {lab_pin.sym} -640 1850 0 1 {name=l48 lab=EX}
C {lab_pin.sym} -500 1850 0 1 {name=l49 lab=GN}
C {lab_pin.sym} -360 1850 0 1 {name=l50 lab=GNB}
C {lab_pin.sym} -220 1850 0 1 {name=l51 lab=GP}
C {lab_pin.sym} -80 1850 0 1 {name=l52 lab=GPB}
C {lab_pin.sym} 60 1850 0 1 {name=l53 lab=NB1}
C {lab_pin.sym} 200 1850 0 1 {name=l54 lab=NGN}
C {lab_pin.sym} 340 1850 0 1 {name=l55 lab=NGP}
C {lab_pin.sym} 480 1850 0 1 {name=l56 lab=NX1}
C {lab_pin.sym} 620 1850 0 1 {name=l57 lab=NX2}
C {lab_pin.sym} 760 1850 0 1 {name=l58 lab=PULSEN}
C {lab_pin.sym} 900 1850 0 1 {name=l59 lab=PULSEP}
C {lab_pin.sym} 1040 1850 0 1 {name=l60 lab=PX}
N -1860 1680 -1860 1910 {lab=VSS}
N -1860 1910 1040 1910 {lab=VSS}
