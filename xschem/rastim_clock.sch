v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer, starved delay line and reset} 0 -1780 0 0 0.6 0.6 {}
T {clock buffer} 240 -1600 0 0 0.3 0.3 {}
T {tap select} 940 -1600 0 0 0.3 0.3 {}
T {CKD driver, three inverters because both taps are odd} 2340 -1600 0 0 0.3 0.3 {}
T {RST = NOR(CK, CKD)} 3340 -1600 0 0 0.3 0.3 {}
T {starved delay line, 5 stages narrow and 9 wide} 240 -420 0 0 0.3 0.3 {}
T {estimated wire loads, stripped for LVS} 160 340 0 0 0.3 0.3 {}
C {ipin.sym} 200 -1000 0 0 {name=p1 lab=CK_IN}
C {ipin.sym} 300 140 0 0 {name=p2 lab=VBN}
C {ipin.sym} 300 -140 0 0 {name=p3 lab=VBP}
C {ipin.sym} 900 -1000 0 0 {name=p4 lab=RANGE}
C {opin.sym} 760 -1000 0 0 {name=p5 lab=CK}
C {opin.sym} 3120 -1000 0 0 {name=p6 lab=CKD}
C {opin.sym} 4420 -1000 0 0 {name=p7 lab=RST}
C {iopin.sym} 0 -1480 0 1 {name=p8 lab=VDD}
C {iopin.sym} 40 450 0 1 {name=p9 lab=VSS}
N 0 -1480 4600 -1480 {lab=VDD}
N 40 -520 4600 -520 {lab=VSS}
N 0 -1480 0 -180 {lab=VDD}
N 0 -180 2400 -180 {lab=VDD}
N 40 -520 40 450 {lab=VSS}
N 40 180 2400 180 {lab=VSS}
N 300 -140 2400 -140 {lab=VBP}
N 300 140 2400 140 {lab=VBN}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1360 0 0 {name=MCB1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -640 0 0 {name=MCB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1360 0 0 {name=MCB2P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -640 0 0 {name=MCB2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {rastim_delay_stage.sym} 400 0 0 0 {name=x1}
C {rastim_delay_stage.sym} 640 0 0 0 {name=x2}
C {rastim_delay_stage.sym} 880 0 0 0 {name=x3}
C {rastim_delay_stage.sym} 1120 0 0 0 {name=x4}
C {rastim_delay_stage.sym} 1360 0 0 0 {name=x5}
C {rastim_delay_stage.sym} 1600 0 0 0 {name=x6}
C {rastim_delay_stage.sym} 1840 0 0 0 {name=x7}
C {rastim_delay_stage.sym} 2080 0 0 0 {name=x8}
C {rastim_delay_stage.sym} 2320 0 0 0 {name=x9}
T {first stage of
a taper} 390 -1390 0 0 0.2 0.2 {}
T {taper} 390 -660 0 0 0.2 0.2 {}
T {drives the cores, the
gating, the delay line
and the logic clock pins} 690 -1390 0 0 0.2 0.2 {}
T {taper} 690 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 450 -1000 0 0 {name=l1 lab=CKI}
N 200 -1000 280 -1000 {lab=CK_IN}
N 280 -1360 280 -640 {lab=CK_IN}
N 320 -1480 320 -1390 {lab=VDD}
N 320 -1390 320 -1360 {lab=VDD}
N 320 -520 320 -610 {lab=VSS}
N 320 -610 320 -640 {lab=VSS}
N 320 -1330 320 -670 {lab=CKI}
N 320 -1000 450 -1000 {lab=CKI}
N 450 -1000 580 -1000 {lab=CKI}
N 580 -1360 580 -640 {lab=CKI}
N 620 -1480 620 -1390 {lab=VDD}
N 620 -1390 620 -1360 {lab=VDD}
N 620 -520 620 -610 {lab=VSS}
N 620 -610 620 -640 {lab=VSS}
N 620 -1330 620 -670 {lab=CK}
N 620 -1000 760 -1000 {lab=CK}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1360 0 0 {name=MRIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -640 0 0 {name=MRIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {local RANGE complement} 1090 -1390 0 0 0.2 0.2 {}
T {half the PMOS} 1090 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -1000 0 1 {name=l2 lab=RANGEB}
N 900 -1000 980 -1000 {lab=RANGE}
N 980 -1360 980 -640 {lab=RANGE}
N 1020 -1480 1020 -1390 {lab=VDD}
N 1020 -1390 1020 -1360 {lab=VDD}
N 1020 -520 1020 -610 {lab=VSS}
N 1020 -610 1020 -640 {lab=VSS}
N 1020 -1330 1020 -670 {lab=RANGEB}
N 1020 -1000 1120 -1000 {lab=RANGEB}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1000 2 1 {name=MTN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -1000 0 0 {name=MTN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -1000 2 1 {name=MTW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -1000 0 0 {name=MTW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {narrow tap after five stages,
a transmission gate} 1380 -1240 0 0 0.2 0.2 {}
T {wide tap after nine stages} 1880 -1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 -1000 0 0 {name=l3 lab=RANGE}
C {lab_pin.sym} 1580 -1000 0 0 {name=l4 lab=RANGEB}
C {lab_pin.sym} 1880 -1000 0 0 {name=l5 lab=RANGEB}
C {lab_pin.sym} 2080 -1000 0 0 {name=l6 lab=RANGE}
C {lab_pin.sym} 1420 -1000 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 1620 -1000 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 1920 -1000 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 2120 -1000 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1520 -1120 0 0 {name=l11 lab=D5}
C {lab_pin.sym} 2020 -1120 0 0 {name=l12 lab=D9}
C {lab_pin.sym} 2250 -940 0 0 {name=l13 lab=DM}
N 1420 -1030 1420 -1060 {lab=D5}
N 1420 -1060 1620 -1060 {lab=D5}
N 1620 -1060 1620 -1030 {lab=D5}
N 1520 -1060 1520 -1120 {lab=D5}
N 1920 -1030 1920 -1060 {lab=D9}
N 1920 -1060 2120 -1060 {lab=D9}
N 2120 -1060 2120 -1030 {lab=D9}
N 2020 -1060 2020 -1120 {lab=D9}
N 1420 -970 1420 -940 {lab=DM}
N 1620 -970 1620 -940 {lab=DM}
N 1920 -970 1920 -940 {lab=DM}
N 2120 -970 2120 -940 {lab=DM}
N 1420 -940 2250 -940 {lab=DM}
N 2250 -940 2380 -940 {lab=DM}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1360 0 0 {name=MDB0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -640 0 0 {name=MDB0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -1360 0 0 {name=MDB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -640 0 0 {name=MDB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -1360 0 0 {name=MDB2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -640 0 0 {name=MDB2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {restores the slow
starved edge} 2490 -1390 0 0 0.2 0.2 {}
T {restores the edge} 2490 -660 0 0 0.2 0.2 {}
T {buffer} 2790 -1390 0 0 0.2 0.2 {}
T {buffer} 2790 -660 0 0 0.2 0.2 {}
T {drives both R stages
and the reset gate} 3090 -1390 0 0 0.2 0.2 {}
T {half the PMOS} 3090 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 2550 -1000 0 0 {name=l14 lab=CKDA}
C {lab_pin.sym} 2850 -1000 0 0 {name=l15 lab=CKDI}
N 2380 -1360 2380 -640 {lab=DM}
N 2420 -1480 2420 -1390 {lab=VDD}
N 2420 -1390 2420 -1360 {lab=VDD}
N 2420 -520 2420 -610 {lab=VSS}
N 2420 -610 2420 -640 {lab=VSS}
N 2420 -1330 2420 -670 {lab=CKDA}
N 2420 -1000 2550 -1000 {lab=CKDA}
N 2550 -1000 2680 -1000 {lab=CKDA}
N 2680 -1360 2680 -640 {lab=CKDA}
N 2720 -1480 2720 -1390 {lab=VDD}
N 2720 -1390 2720 -1360 {lab=VDD}
N 2720 -520 2720 -610 {lab=VSS}
N 2720 -610 2720 -640 {lab=VSS}
N 2720 -1330 2720 -670 {lab=CKDI}
N 2720 -1000 2850 -1000 {lab=CKDI}
N 2850 -1000 2980 -1000 {lab=CKDI}
N 2980 -1360 2980 -640 {lab=CKDI}
N 3020 -1480 3020 -1390 {lab=VDD}
N 3020 -1390 3020 -1360 {lab=VDD}
N 3020 -520 3020 -610 {lab=VSS}
N 3020 -610 3020 -640 {lab=VSS}
N 3020 -1330 3020 -670 {lab=CKD}
N 3020 -1000 3120 -1000 {lab=CKD}

C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -1360 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -1240 0 0 {name=MR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -640 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3660 -640 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {NOR2 series pair} 3490 -1390 0 0 0.2 0.2 {}
T {series pair} 3490 -1260 0 0 0.2 0.2 {}
T {pull-down} 3490 -660 0 0 0.2 0.2 {}
T {pull-down} 3750 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 3380 -1360 0 0 {name=l16 lab=CK}
C {lab_pin.sym} 3380 -640 0 0 {name=l17 lab=CK}
C {lab_pin.sym} 3640 -640 0 0 {name=l18 lab=CKD}
C {lab_pin.sym} 3420 -1240 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 3420 -1300 0 0 {name=l20 lab=RX}
C {lab_pin.sym} 3800 -1000 0 0 {name=l21 lab=RSTB}
N 3120 -1000 3280 -1000 {lab=CKD}
N 3280 -1000 3280 -1240 {lab=CKD}
N 3280 -1240 3380 -1240 {lab=CKD}
N 3420 -1480 3420 -1390 {lab=VDD}
N 3420 -1390 3420 -1360 {lab=VDD}
N 3420 -1330 3420 -1300 {lab=RX}
N 3420 -1300 3420 -1270 {lab=RX}
N 3420 -1210 3420 -670 {lab=RSTB}
N 3420 -740 3680 -740 {lab=RSTB}
N 3680 -740 3680 -670 {lab=RSTB}
N 3420 -520 3420 -610 {lab=VSS}
N 3420 -610 3420 -640 {lab=VSS}
N 3680 -520 3680 -610 {lab=VSS}
N 3680 -610 3680 -640 {lab=VSS}
N 3420 -1000 3800 -1000 {lab=RSTB}
N 3800 -1000 3980 -1000 {lab=RSTB}

C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -1360 0 0 {name=MR5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -640 0 0 {name=MR5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -1360 0 0 {name=MR6P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -640 0 0 {name=MR6N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {buffer} 4090 -1390 0 0 0.2 0.2 {}
T {buffer} 4090 -660 0 0 0.2 0.2 {}
T {drives the ring reset
devices, the order latches
and the lap counters} 4390 -1390 0 0 0.2 0.2 {}
T {half the PMOS} 4390 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 4150 -1000 0 0 {name=l22 lab=RSTI}
N 3980 -1360 3980 -640 {lab=RSTB}
N 4020 -1480 4020 -1390 {lab=VDD}
N 4020 -1390 4020 -1360 {lab=VDD}
N 4020 -520 4020 -610 {lab=VSS}
N 4020 -610 4020 -640 {lab=VSS}
N 4020 -1330 4020 -670 {lab=RSTI}
N 4020 -1000 4150 -1000 {lab=RSTI}
N 4150 -1000 4280 -1000 {lab=RSTI}
N 4280 -1360 4280 -640 {lab=RSTI}
N 4320 -1480 4320 -1390 {lab=VDD}
N 4320 -1390 4320 -1360 {lab=VDD}
N 4320 -520 4320 -610 {lab=VSS}
N 4320 -610 4320 -640 {lab=VSS}
N 4320 -1330 4320 -670 {lab=RST}
N 4320 -1000 4420 -1000 {lab=RST}

C {lab_pin.sym} 240 0 0 0 {name=l30 lab=CK}
N 240 0 320 0 {lab=CK}
N 380 -100 380 -180 {lab=VDD}
N 420 -100 420 -140 {lab=VBP}
N 380 100 380 180 {lab=VSS}
N 420 100 420 140 {lab=VBN}
N 480 0 520 0 {lab=D1}
N 520 0 560 0 {lab=D1}
C {lab_pin.sym} 520 0 0 1 {name=l31 lab=D1}
N 620 -100 620 -180 {lab=VDD}
N 660 -100 660 -140 {lab=VBP}
N 620 100 620 180 {lab=VSS}
N 660 100 660 140 {lab=VBN}
N 720 0 760 0 {lab=D2}
N 760 0 800 0 {lab=D2}
C {lab_pin.sym} 760 0 0 1 {name=l32 lab=D2}
N 860 -100 860 -180 {lab=VDD}
N 900 -100 900 -140 {lab=VBP}
N 860 100 860 180 {lab=VSS}
N 900 100 900 140 {lab=VBN}
N 960 0 1000 0 {lab=D3}
N 1000 0 1040 0 {lab=D3}
C {lab_pin.sym} 1000 0 0 1 {name=l33 lab=D3}
N 1100 -100 1100 -180 {lab=VDD}
N 1140 -100 1140 -140 {lab=VBP}
N 1100 100 1100 180 {lab=VSS}
N 1140 100 1140 140 {lab=VBN}
N 1200 0 1240 0 {lab=D4}
N 1240 0 1280 0 {lab=D4}
C {lab_pin.sym} 1240 0 0 1 {name=l34 lab=D4}
N 1340 -100 1340 -180 {lab=VDD}
N 1380 -100 1380 -140 {lab=VBP}
N 1340 100 1340 180 {lab=VSS}
N 1380 100 1380 140 {lab=VBN}
N 1440 0 1480 0 {lab=D5}
N 1480 0 1520 0 {lab=D5}
C {lab_pin.sym} 1480 0 0 1 {name=l35 lab=D5}
N 1580 -100 1580 -180 {lab=VDD}
N 1620 -100 1620 -140 {lab=VBP}
N 1580 100 1580 180 {lab=VSS}
N 1620 100 1620 140 {lab=VBN}
N 1680 0 1720 0 {lab=D6}
N 1720 0 1760 0 {lab=D6}
C {lab_pin.sym} 1720 0 0 1 {name=l36 lab=D6}
N 1820 -100 1820 -180 {lab=VDD}
N 1860 -100 1860 -140 {lab=VBP}
N 1820 100 1820 180 {lab=VSS}
N 1860 100 1860 140 {lab=VBN}
N 1920 0 1960 0 {lab=D7}
N 1960 0 2000 0 {lab=D7}
C {lab_pin.sym} 1960 0 0 1 {name=l37 lab=D7}
N 2060 -100 2060 -180 {lab=VDD}
N 2100 -100 2100 -140 {lab=VBP}
N 2060 100 2060 180 {lab=VSS}
N 2100 100 2100 140 {lab=VBN}
N 2160 0 2200 0 {lab=D8}
N 2200 0 2240 0 {lab=D8}
C {lab_pin.sym} 2200 0 0 1 {name=l38 lab=D8}
N 2300 -100 2300 -180 {lab=VDD}
N 2340 -100 2340 -140 {lab=VBP}
N 2300 100 2300 180 {lab=VSS}
N 2340 100 2340 140 {lab=VBN}
N 2400 0 2440 0 {lab=D9}
C {lab_pin.sym} 2440 0 0 1 {name=l39 lab=D9}

C {capa.sym} 200 420 0 0 {name=Cw0 m=1 value=2.3f}
C {capa.sym} 340 420 0 0 {name=Cw1 m=1 value=1.7f}
C {capa.sym} 480 420 0 0 {name=Cw2 m=1 value=1.7f}
C {capa.sym} 620 420 0 0 {name=Cw3 m=1 value=1.7f}
C {capa.sym} 760 420 0 0 {name=Cw4 m=1 value=1.7f}
C {capa.sym} 900 420 0 0 {name=Cw5 m=1 value=1.1f}
C {capa.sym} 1040 420 0 0 {name=Cw6 m=1 value=1.7f}
C {capa.sym} 1180 420 0 0 {name=Cw7 m=1 value=1.7f}
C {capa.sym} 1320 420 0 0 {name=Cw8 m=1 value=1.7f}
C {capa.sym} 1460 420 0 0 {name=Cw9 m=1 value=1.7f}
C {capa.sym} 1600 420 0 0 {name=Cw10 m=1 value=2.3f}
C {capa.sym} 1740 420 0 0 {name=Cw11 m=1 value=1.7f}
C {capa.sym} 1880 420 0 0 {name=Cw12 m=1 value=1.7f}
C {capa.sym} 2020 420 0 0 {name=Cw13 m=1 value=1.7f}
C {capa.sym} 2160 420 0 0 {name=Cw14 m=1 value=1.7f}
C {capa.sym} 2300 420 0 0 {name=Cw15 m=1 value=2.3f}
C {capa.sym} 2440 420 0 0 {name=Cw16 m=1 value=1.7f}
C {capa.sym} 2580 420 0 0 {name=Cw17 m=1 value=1.7f}
C {capa.sym} 2720 420 0 0 {name=Cw18 m=1 value=1.1f}
C {capa.sym} 2860 420 0 0 {name=Cw19 m=1 value=2f}
C {capa.sym} 3000 420 0 0 {name=Cw20 m=1 value=1.7f}
C {capa.sym} 3140 420 0 0 {name=Cw21 m=1 value=1.1f}
C {capa.sym} 3280 420 0 0 {name=Cw22 m=1 value=3.2f}
C {capa.sym} 3420 420 0 0 {name=Cw23 m=1 value=3.2f}
C {lab_pin.sym} 200 390 0 1 {name=l40 lab=CK}
C {lab_pin.sym} 340 390 0 1 {name=l41 lab=CKD}
C {lab_pin.sym} 480 390 0 1 {name=l42 lab=CKDA}
C {lab_pin.sym} 620 390 0 1 {name=l43 lab=CKDI}
C {lab_pin.sym} 760 390 0 1 {name=l44 lab=CKI}
C {lab_pin.sym} 900 390 0 1 {name=l45 lab=CK_IN}
C {lab_pin.sym} 1040 390 0 1 {name=l46 lab=D1}
C {lab_pin.sym} 1180 390 0 1 {name=l47 lab=D2}
C {lab_pin.sym} 1320 390 0 1 {name=l48 lab=D3}
C {lab_pin.sym} 1460 390 0 1 {name=l49 lab=D4}
C {lab_pin.sym} 1600 390 0 1 {name=l50 lab=D5}
C {lab_pin.sym} 1740 390 0 1 {name=l51 lab=D6}
C {lab_pin.sym} 1880 390 0 1 {name=l52 lab=D7}
C {lab_pin.sym} 2020 390 0 1 {name=l53 lab=D8}
C {lab_pin.sym} 2160 390 0 1 {name=l54 lab=D9}
C {lab_pin.sym} 2300 390 0 1 {name=l55 lab=DM}
C {lab_pin.sym} 2440 390 0 1 {name=l56 lab=RANGE}
C {lab_pin.sym} 2580 390 0 1 {name=l57 lab=RANGEB}
C {lab_pin.sym} 2720 390 0 1 {name=l58 lab=RST}
C {lab_pin.sym} 2860 390 0 1 {name=l59 lab=RSTB}
C {lab_pin.sym} 3000 390 0 1 {name=l60 lab=RSTI}
C {lab_pin.sym} 3140 390 0 1 {name=l61 lab=RX}
C {lab_pin.sym} 3280 390 0 1 {name=l62 lab=VBN}
C {lab_pin.sym} 3420 390 0 1 {name=l63 lab=VBP}
N 40 450 3420 450 {lab=VSS}
