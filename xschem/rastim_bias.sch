v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator, resistor-biased cascode mirrors of IREF} -300 -700 0 0 0.6 0.6 {}
T {NMOS reference, 20 uA} -260 -600 0 0 0.3 0.3 {}
T {PMOS reference, 20 uA, from an NMOS copy} 880 -600 0 0 0.3 0.3 {}
T {estimated wire loads, stripped for LVS} -260 560 0 0 0.3 0.3 {}
C {ipin.sym} -300 -330 0 0 {name=p1 lab=IREF}
C {opin.sym} 1700 200 0 0 {name=p2 lab=VBN}
C {opin.sym} 1700 -200 0 0 {name=p3 lab=VBP}
C {iopin.sym} -300 -500 0 1 {name=p4 lab=VDD}
C {iopin.sym} -300 500 0 1 {name=p5 lab=VSS}
N -300 -500 1700 -500 {lab=VDD}
N -300 500 1700 500 {lab=VSS}

C {sg13g2_pr/rppd.sym} 0 -270 0 0 {name=RN model=rppd w=0.5u l=19u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -100 2 1 {name=MNC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 100 0 0 {name=MNR1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 0 {name=MNR2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {10 kOhm puts the cascode
gate 0.2 V above VBN
without a second branch} 130 -300 0 0 0.2 0.2 {}
T {cascode, wide for a low
VGS, holds N1 near 0.4 V} 90 -80 0 0 0.2 0.2 {}
T {reference unit, 10 uA,
the size of every
fixed source} 90 80 0 0 0.2 0.2 {}
T {second unit, its own
instance for mismatch} 470 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -100 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 0 40 0 0 {name=l2 lab=N1}
C {lab_pin.sym} -160 -200 0 0 {name=l3 lab=VBN}
N -300 -330 0 -330 {lab=IREF}
N 0 -330 0 -300 {lab=IREF}
N -100 -330 -100 -100 {lab=IREF}
N -100 -100 -40 -100 {lab=IREF}
N 0 -240 0 -200 {lab=VBN}
N 0 -200 0 -130 {lab=VBN}
N -160 -200 0 -200 {lab=VBN}
N -160 -200 -160 200 {lab=VBN}
N -160 200 1700 200 {lab=VBN}
N 0 -70 0 40 {lab=N1}
N 0 40 0 70 {lab=N1}
N 0 40 380 40 {lab=N1}
N 380 40 380 70 {lab=N1}
N -60 100 -40 100 {lab=VBN}
N -60 100 -60 200 {lab=VBN}
N 320 100 340 100 {lab=VBN}
N 320 100 320 200 {lab=VBN}
N 0 130 0 500 {lab=VSS}
N 0 100 0 130 {lab=VSS}
N 380 130 380 500 {lab=VSS}
N 380 100 380 130 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 0 0 {name=MNS1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 100 0 0 {name=MNS2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 1000 -140 0 0 {name=RP model=rppd w=0.5u l=19u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -260 2 1 {name=MPC l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -400 0 0 {name=MPR1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -400 0 0 {name=MPR2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {reference unit, 10 uA} 1090 -420 0 0 0.2 0.2 {}
T {second unit} 1490 -420 0 0 0.2 0.2 {}
T {cascode, wide for
a low VSG} 1090 -260 0 0 0.2 0.2 {}
T {10 kOhm, cascode gate
0.2 V below VBP} 1130 -160 0 0 0.2 0.2 {}
T {10 uA, drain near 0.4 V
like the reference} 1090 80 0 0 0.2 0.2 {}
T {10 uA} 1490 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -260 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 1360 -400 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 1000 -340 0 0 {name=l6 lab=P1}
C {lab_pin.sym} 1000 0 0 1 {name=l7 lab=VBPC}
N 1000 -500 1000 -430 {lab=VDD}
N 1000 -430 1000 -400 {lab=VDD}
N 1400 -500 1400 -430 {lab=VDD}
N 1400 -430 1400 -400 {lab=VDD}
N 1000 -370 1000 -340 {lab=P1}
N 1000 -340 1000 -290 {lab=P1}
N 1000 -340 1400 -340 {lab=P1}
N 1400 -370 1400 -340 {lab=P1}
N 1000 -230 1000 -200 {lab=VBP}
N 1000 -200 1000 -170 {lab=VBP}
N 900 -200 1000 -200 {lab=VBP}
N 1000 -200 1700 -200 {lab=VBP}
N 900 -200 900 -400 {lab=VBP}
N 900 -400 960 -400 {lab=VBP}
N 1000 -110 1000 0 {lab=VBPC}
N 1000 0 1000 40 {lab=VBPC}
N 1000 40 1000 70 {lab=VBPC}
N 1000 40 1400 40 {lab=VBPC}
N 1400 40 1400 70 {lab=VBPC}
N 1000 0 940 0 {lab=VBPC}
N 940 0 940 -260 {lab=VBPC}
N 940 -260 960 -260 {lab=VBPC}
N 920 100 960 100 {lab=VBN}
N 920 100 920 200 {lab=VBN}
N 1340 100 1360 100 {lab=VBN}
N 1340 100 1340 200 {lab=VBN}
N 1000 130 1000 500 {lab=VSS}
N 1000 100 1000 130 {lab=VSS}
N 1400 130 1400 500 {lab=VSS}
N 1400 100 1400 130 {lab=VSS}

C {capa.sym} -200 640 0 0 {name=Cw0 m=1 value=1.1f}
C {capa.sym} -40 640 0 0 {name=Cw1 m=1 value=1.4f}
C {capa.sym} 120 640 0 0 {name=Cw2 m=1 value=1.4f}
C {capa.sym} 280 640 0 0 {name=Cw3 m=1 value=2.3f}
C {capa.sym} 440 640 0 0 {name=Cw4 m=1 value=1.7f}
C {capa.sym} 600 640 0 0 {name=Cw5 m=1 value=1.7f}
C {lab_pin.sym} -200 610 0 1 {name=l8 lab=IREF}
C {lab_pin.sym} -40 610 0 1 {name=l9 lab=N1}
C {lab_pin.sym} 120 610 0 1 {name=l10 lab=P1}
C {lab_pin.sym} 280 610 0 1 {name=l11 lab=VBN}
C {lab_pin.sym} 440 610 0 1 {name=l12 lab=VBP}
C {lab_pin.sym} 600 610 0 1 {name=l13 lab=VBPC}
N -260 500 -260 670 {lab=VSS}
N -260 670 600 670 {lab=VSS}
