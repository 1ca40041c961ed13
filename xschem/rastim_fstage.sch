v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {F stage, A falls after CK} -1820 -640 0 0 0.6 0.6 {}
T {clock complement} -1780 -560 0 0 0.3 0.3 {}
T {steering control, GSW = CK and not Y} -1360 -560 0 0 0.3 0.3 {}
T {precharge, steering pair and starving current} -460 -560 0 0 0.3 0.3 {}
T {load} 460 -560 0 0 0.3 0.3 {}
T {regenerative latch} 1100 -560 0 0 0.3 0.3 {}
T {two inverters, A falls} 1460 -560 0 0 0.3 0.3 {}
T {estimated wire loads, stripped for LVS} -1760 530 0 0 0.3 0.3 {}
C {ipin.sym} -1820 0 0 0 {name=p1 lab=CK}
C {ipin.sym} -200 360 0 0 {name=p2 lab=VIN}
C {ipin.sym} 140 430 0 0 {name=p3 lab=VBN}
C {ipin.sym} -200 -360 0 0 {name=p4 lab=VBP}
C {ipin.sym} 360 120 0 0 {name=p5 lab=RANGE}
C {opin.sym} 1920 0 0 0 {name=p6 lab=A}
C {iopin.sym} -1820 -480 0 1 {name=p7 lab=VDD}
C {iopin.sym} -1820 480 0 1 {name=p8 lab=VSS}
N -1820 -480 2000 -480 {lab=VDD}
N -1820 480 2000 480 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -360 0 0 {name=MCKP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 360 0 0 {name=MCKN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {drives 19 fF of drawn
wire to the NOR2} -1610 -390 0 0 0.2 0.2 {}
T {half the PMOS} -1610 340 0 0 0.2 0.2 {}
N -1820 0 -1720 0 {lab=CK}
N -1720 -360 -1720 360 {lab=CK}
N -1680 -480 -1680 -390 {lab=VDD}
N -1680 -390 -1680 -360 {lab=VDD}
N -1680 390 -1680 480 {lab=VSS}
N -1680 360 -1680 390 {lab=VSS}
N -1680 -330 -1680 330 {lab=CKB}
N -1680 0 -1360 0 {lab=CKB}
C {lab_pin.sym} -1360 0 0 1 {name=l29 lab=CKB}
N -1360 -360 -1360 360 {lab=CKB}
N -1360 -360 -1320 -360 {lab=CKB}
N -1360 360 -1320 360 {lab=CKB}

C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -360 0 0 {name=MGS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -240 0 0 {name=MGS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 360 0 0 {name=MGS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 360 0 0 {name=MGS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {wide on the clock side,
which switches first} -1210 -390 0 0 0.2 0.2 {}
T {series pair} -1210 -260 0 0 0.2 0.2 {}
T {pull-down} -1210 340 0 0 0.2 0.2 {}
T {ends the discharge
once Y fires} -910 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -1320 -240 0 0 {name=l1 lab=Y}
C {lab_pin.sym} -1280 -240 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -1020 360 0 0 {name=l3 lab=Y}
N -1280 -480 -1280 -390 {lab=VDD}
N -1280 -390 -1280 -360 {lab=VDD}
N -1280 -330 -1280 -300 {lab=GS1}
N -1280 -300 -1280 -270 {lab=GS1}
C {lab_pin.sym} -1280 -300 0 0 {name=l28 lab=GS1}
N -1280 -210 -1280 330 {lab=GSW}
N -1280 260 -980 260 {lab=GSW}
N -980 260 -980 330 {lab=GSW}
N -1280 390 -1280 480 {lab=VSS}
N -1280 360 -1280 390 {lab=VSS}
N -980 390 -980 480 {lab=VSS}
N -980 360 -980 390 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -740 -360 0 0 {name=MGDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 360 0 0 {name=MGDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {GDM is the complement
of GSW} -650 -390 0 0 0.2 0.2 {}
T {turns the dump device
off fast, so no current
is lost at the start} -650 340 0 0 0.2 0.2 {}
N -1280 0 -760 0 {lab=GSW}
C {lab_pin.sym} -1280 260 0 1 {name=l30 lab=GSW}
N -760 -360 -760 360 {lab=GSW}
N -720 -480 -720 -390 {lab=VDD}
N -720 -390 -720 -360 {lab=VDD}
N -720 390 -720 480 {lab=VSS}
N -720 360 -720 390 {lab=VSS}
N -720 -330 -720 330 {lab=GDM}
N -720 120 -460 120 {lab=GDM}
C {lab_pin.sym} -720 120 0 1 {name=l31 lab=GDM}

C {sg13g2_pr/sg13_lv_pmos.sym} -100 -360 0 0 {name=MPB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -240 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 120 0 0 {name=MSW l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 120 0 0 {name=MSD l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 360 0 0 {name=MIN l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 360 0 0 {name=MFX l=8u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {dumps the current to VDD
otherwise, so TAIL never
follows X to ground and
kicks neither VIN nor VBN} -350 160 0 0 0.2 0.2 {}
T {limits the precharge
current to about 40 uA} -10 -390 0 0 0.2 0.2 {}
T {off while CK is high} -10 -260 0 0 0.2 0.2 {}
T {steers the starving
current into X until Y
fires, long for matching} -10 100 0 0 0.2 0.2 {}
T {16 um2 for matching,
about 11 uA at 0.85 V} -10 340 0 0 0.2 0.2 {}
T {fixed share, 15 uA, over
half the current so the
cubic term stays small} 270 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -420 120 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -120 -240 0 0 {name=l5 lab=CK}
C {lab_pin.sym} -80 -240 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -80 120 0 1 {name=l7 lab=VSS}
N -760 0 -140 0 {lab=GSW}
N -140 0 -140 120 {lab=GSW}
N -140 120 -120 120 {lab=GSW}
N -200 -360 -120 -360 {lab=VBP}
N -200 360 -120 360 {lab=VIN}
N 140 430 140 360 {lab=VBN}
N 140 360 160 360 {lab=VBN}
N -420 90 -420 -480 {lab=VDD}
N -80 -480 -80 -390 {lab=VDD}
N -80 -390 -80 -360 {lab=VDD}
N -80 -330 -80 -300 {lab=PRE}
N -80 -300 -80 -270 {lab=PRE}
C {lab_pin.sym} -80 -300 0 0 {name=l32 lab=PRE}
N -80 -210 -80 90 {lab=X}
N -420 150 -420 220 {lab=TAIL}
N -420 220 200 220 {lab=TAIL}
C {lab_pin.sym} -420 220 0 0 {name=l34 lab=TAIL}
N -80 150 -80 220 {lab=TAIL}
N -80 220 -80 330 {lab=TAIL}
N 200 220 200 330 {lab=TAIL}
N -80 390 -80 480 {lab=VSS}
N -80 360 -80 390 {lab=VSS}
N 200 390 200 480 {lab=VSS}
N 200 360 200 390 {lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 820 0 0 0 {name=CL model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=CR model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 120 0 0 {name=MRG l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {19 fF for the wide range,
1.37 times the narrow
load in total} 560 -40 0 0 0.2 0.2 {}
T {adds the extra load
while RANGE is high} 550 100 0 0 0.2 0.2 {}
T {10 fF MIM, with the gates
and junctions t0 near
1.2 ns and 2.8 ps/mV} 900 -40 0 0 0.2 0.2 {}
N -80 -60 1460 -60 {lab=X}
C {lab_pin.sym} -80 -60 0 0 {name=l33 lab=X}
N 460 -60 460 -30 {lab=X}
N 460 30 460 60 {lab=XR}
N 460 60 460 90 {lab=XR}
C {lab_pin.sym} 460 60 0 1 {name=l35 lab=XR}
N 360 120 420 120 {lab=RANGE}
N 460 150 460 480 {lab=VSS}
N 460 120 460 150 {lab=VSS}
N 820 -60 820 -30 {lab=X}
N 820 30 820 480 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1160 240 0 0 {name=MK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 360 0 0 {name=MK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {pulls X down once Y
fires, so Y moves fast} 1250 220 0 0 0.2 0.2 {}
T {released while CK is
low so that the
precharge wins} 1250 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 240 0 0 {name=l8 lab=Y}
C {lab_pin.sym} 1180 240 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 1140 360 0 0 {name=l10 lab=CK}
N 1180 -60 1180 210 {lab=X}
N 1180 270 1180 300 {lab=K}
N 1180 300 1180 330 {lab=K}
C {lab_pin.sym} 1180 300 0 1 {name=l36 lab=K}
N 1180 390 1180 480 {lab=VSS}
N 1180 360 1180 390 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -360 0 0 {name=MI1P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 360 0 0 {name=MI1N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -360 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 360 0 0 {name=MI2N l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long, to cut threshold
mismatch on the slow ramp} 1570 -390 0 0 0.2 0.2 {}
T {1 um2, its threshold
mismatch sets part
of the offset} 1570 340 0 0 0.2 0.2 {}
T {drives the XNOR} 1890 -390 0 0 0.2 0.2 {}
T {long, its threshold on
the rising Y sets part
of the offset} 1890 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1640 0 0 0 {name=l11 lab=Y}
N 1460 -360 1460 360 {lab=X}
N 1500 -480 1500 -390 {lab=VDD}
N 1500 -390 1500 -360 {lab=VDD}
N 1500 390 1500 480 {lab=VSS}
N 1500 360 1500 390 {lab=VSS}
N 1500 -330 1500 330 {lab=Y}
N 1500 0 1640 0 {lab=Y}
N 1640 0 1780 0 {lab=Y}
N 1780 -360 1780 360 {lab=Y}
N 1820 -480 1820 -390 {lab=VDD}
N 1820 -390 1820 -360 {lab=VDD}
N 1820 390 1820 480 {lab=VSS}
N 1820 360 1820 390 {lab=VSS}
N 1820 -330 1820 330 {lab=A}
N 1820 0 1920 0 {lab=A}

C {capa.sym} -1700 620 0 0 {name=Cw0 m=1 value=1.1f}
C {capa.sym} -1540 620 0 0 {name=Cw1 m=1 value=1.7f}
C {capa.sym} -1380 620 0 0 {name=Cw2 m=1 value=1.7f}
C {capa.sym} -1220 620 0 0 {name=Cw3 m=1 value=1.4f}
C {capa.sym} -1060 620 0 0 {name=Cw4 m=1 value=1.1f}
C {capa.sym} -900 620 0 0 {name=Cw5 m=1 value=2.3f}
C {capa.sym} -740 620 0 0 {name=Cw6 m=1 value=1.1f}
C {capa.sym} -580 620 0 0 {name=Cw7 m=1 value=1.1f}
C {capa.sym} -420 620 0 0 {name=Cw8 m=1 value=0.8f}
C {capa.sym} -260 620 0 0 {name=Cw9 m=1 value=1.7f}
C {capa.sym} -100 620 0 0 {name=Cw10 m=1 value=0.8f}
C {capa.sym} 60 620 0 0 {name=Cw11 m=1 value=0.8f}
C {capa.sym} 220 620 0 0 {name=Cw12 m=1 value=0.8f}
C {capa.sym} 380 620 0 0 {name=Cw13 m=1 value=2.6f}
C {capa.sym} 540 620 0 0 {name=Cw14 m=1 value=1.1f}
C {capa.sym} 700 620 0 0 {name=Cw15 m=1 value=2.6f}
C {lab_pin.sym} -1700 590 0 1 {name=l12 lab=A}
C {lab_pin.sym} -1540 590 0 1 {name=l13 lab=CK}
C {lab_pin.sym} -1380 590 0 1 {name=l14 lab=CKB}
C {lab_pin.sym} -1220 590 0 1 {name=l15 lab=GDM}
C {lab_pin.sym} -1060 590 0 1 {name=l16 lab=GS1}
C {lab_pin.sym} -900 590 0 1 {name=l17 lab=GSW}
C {lab_pin.sym} -740 590 0 1 {name=l18 lab=K}
C {lab_pin.sym} -580 590 0 1 {name=l19 lab=PRE}
C {lab_pin.sym} -420 590 0 1 {name=l20 lab=RANGE}
C {lab_pin.sym} -260 590 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} -100 590 0 1 {name=l22 lab=VBN}
C {lab_pin.sym} 60 590 0 1 {name=l23 lab=VBP}
C {lab_pin.sym} 220 590 0 1 {name=l24 lab=VIN}
C {lab_pin.sym} 380 590 0 1 {name=l25 lab=X}
C {lab_pin.sym} 540 590 0 1 {name=l26 lab=XR}
C {lab_pin.sym} 700 590 0 1 {name=l27 lab=Y}
N -1760 480 -1760 650 {lab=VSS}
N -1760 650 700 650 {lab=VSS}
