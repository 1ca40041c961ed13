v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pulse XNOR, PULSE high from A falling to B rising} -1320 -640 0 0 0.6 0.6 {}
T {input complements} -1240 -560 0 0 0.3 0.3 {}
T {AOI22, XNOR of A and B} -560 -560 0 0 0.3 0.3 {}
T {output buffer} 160 -560 0 0 0.3 0.3 {}
T {estimated wire loads, stripped for LVS} -1260 530 0 0 0.3 0.3 {}
C {ipin.sym} -1320 0 0 0 {name=p1 lab=A}
C {ipin.sym} -980 120 0 0 {name=p2 lab=B}
C {opin.sym} 620 0 0 0 {name=p3 lab=PULSE}
C {iopin.sym} -1320 -480 0 1 {name=p4 lab=VDD}
C {iopin.sym} -1320 480 0 1 {name=p5 lab=VSS}
N -1320 -480 700 -480 {lab=VDD}
N -1320 480 700 480 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -360 0 0 {name=MAIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 360 0 0 {name=MAIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -360 0 0 {name=MBIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 360 0 0 {name=MBIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {twice the minimum
for the drawn wires} -1110 -390 0 0 0.2 0.2 {}
T {half the PMOS} -1110 340 0 0 0.2 0.2 {}
T {twice the minimum
for the drawn wires} -810 -390 0 0 0.2 0.2 {}
T {half the PMOS} -810 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -1180 0 0 1 {name=l1 lab=AB}
C {lab_pin.sym} -880 0 0 1 {name=l2 lab=BB}
N -1320 0 -1220 0 {lab=A}
N -1220 -360 -1220 360 {lab=A}
N -1180 -480 -1180 -390 {lab=VDD}
N -1180 -390 -1180 -360 {lab=VDD}
N -1180 390 -1180 480 {lab=VSS}
N -1180 360 -1180 390 {lab=VSS}
N -1180 -330 -1180 0 {lab=AB}
N -1180 0 -1180 330 {lab=AB}
N -980 120 -920 120 {lab=B}
N -920 -360 -920 360 {lab=B}
N -880 -480 -880 -390 {lab=VDD}
N -880 -390 -880 -360 {lab=VDD}
N -880 390 -880 480 {lab=VSS}
N -880 360 -880 390 {lab=VSS}
N -880 -330 -880 0 {lab=BB}
N -880 0 -880 330 {lab=BB}

C {sg13g2_pr/sg13_lv_nmos.sym} -500 240 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 360 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 240 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 360 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -360 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -360 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -240 0 0 {name=MP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -240 0 0 {name=MP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {twice the inverter
width, in parallel
with MP2} -410 -390 0 0 0.2 0.2 {}
T {series with MP1
and MP2} -410 -260 0 0 0.2 0.2 {}
T {twice the inverter
width} -70 -390 0 0 0.2 0.2 {}
T {series with MP1
and MP2} -70 -260 0 0 0.2 0.2 {}
T {series pair, twice
the inverter width} -410 220 0 0 0.2 0.2 {}
T {series pair} -410 340 0 0 0.2 0.2 {}
T {series pair, twice
the inverter width} -70 220 0 0 0.2 0.2 {}
T {series pair} -70 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -520 -360 0 0 {name=l3 lab=A}
C {lab_pin.sym} -520 -240 0 0 {name=l4 lab=AB}
C {lab_pin.sym} -180 -360 0 0 {name=l5 lab=BB}
C {lab_pin.sym} -180 -240 0 0 {name=l6 lab=B}
C {lab_pin.sym} -520 240 0 0 {name=l7 lab=A}
C {lab_pin.sym} -520 360 0 0 {name=l8 lab=BB}
C {lab_pin.sym} -180 240 0 0 {name=l9 lab=AB}
C {lab_pin.sym} -180 360 0 0 {name=l10 lab=B}
C {lab_pin.sym} -480 -240 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -140 -240 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -480 240 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -140 240 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -480 -300 0 0 {name=l15 lab=P1}
C {lab_pin.sym} -240 0 0 0 {name=l16 lab=XN}
C {lab_pin.sym} -480 300 0 0 {name=l17 lab=N1}
C {lab_pin.sym} -140 300 0 0 {name=l18 lab=N2}
N -480 -480 -480 -390 {lab=VDD}
N -480 -390 -480 -360 {lab=VDD}
N -140 -480 -140 -390 {lab=VDD}
N -140 -390 -140 -360 {lab=VDD}
N -480 -330 -480 -300 {lab=P1}
N -480 -300 -480 -270 {lab=P1}
N -140 -330 -140 -270 {lab=P1}
N -480 -300 -140 -300 {lab=P1}
N -480 -210 -480 -180 {lab=XN}
N -140 -210 -140 -180 {lab=XN}
N -480 -180 -140 -180 {lab=XN}
N -240 -180 -240 0 {lab=XN}
N -240 0 -240 180 {lab=XN}
N -480 180 -140 180 {lab=XN}
N -480 180 -480 210 {lab=XN}
N -140 180 -140 210 {lab=XN}
N -480 270 -480 300 {lab=N1}
N -480 300 -480 330 {lab=N1}
N -140 270 -140 300 {lab=N2}
N -140 300 -140 330 {lab=N2}
N -480 390 -480 480 {lab=VSS}
N -480 360 -480 390 {lab=VSS}
N -140 390 -140 480 {lab=VSS}
N -140 360 -140 390 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -360 0 0 {name=MO1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=MO1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -360 0 0 {name=MO2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 360 0 0 {name=MO2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {keeps the gating load
off the AOI} 290 -390 0 0 0.2 0.2 {}
T {half the PMOS} 290 340 0 0 0.2 0.2 {}
T {drives the gating gate
and 18 fF of drawn wire} 590 -390 0 0 0.2 0.2 {}
T {half the PMOS} 590 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 0 0 0 {name=l19 lab=PB}
N -240 0 180 0 {lab=XN}
N 180 -360 180 360 {lab=XN}
N 220 -480 220 -390 {lab=VDD}
N 220 -390 220 -360 {lab=VDD}
N 220 390 220 480 {lab=VSS}
N 220 360 220 390 {lab=VSS}
N 220 -330 220 330 {lab=PB}
N 220 0 360 0 {lab=PB}
N 360 0 480 0 {lab=PB}
N 480 -360 480 360 {lab=PB}
N 520 -480 520 -390 {lab=VDD}
N 520 -390 520 -360 {lab=VDD}
N 520 390 520 480 {lab=VSS}
N 520 360 520 390 {lab=VSS}
N 520 -330 520 330 {lab=PULSE}
N 520 0 620 0 {lab=PULSE}

C {capa.sym} -1200 620 0 0 {name=Cw0 m=1 value=1.7f}
C {capa.sym} -1040 620 0 0 {name=Cw1 m=1 value=1.7f}
C {capa.sym} -880 620 0 0 {name=Cw2 m=1 value=1.7f}
C {capa.sym} -720 620 0 0 {name=Cw3 m=1 value=1.7f}
C {capa.sym} -560 620 0 0 {name=Cw4 m=1 value=1.1f}
C {capa.sym} -400 620 0 0 {name=Cw5 m=1 value=1.1f}
C {capa.sym} -240 620 0 0 {name=Cw6 m=1 value=1.7f}
C {capa.sym} -80 620 0 0 {name=Cw7 m=1 value=1.7f}
C {capa.sym} 80 620 0 0 {name=Cw8 m=1 value=1.1f}
C {capa.sym} 240 620 0 0 {name=Cw9 m=1 value=2.3f}
C {lab_pin.sym} -1200 590 0 1 {name=l20 lab=A}
C {lab_pin.sym} -1040 590 0 1 {name=l21 lab=AB}
C {lab_pin.sym} -880 590 0 1 {name=l22 lab=B}
C {lab_pin.sym} -720 590 0 1 {name=l23 lab=BB}
C {lab_pin.sym} -560 590 0 1 {name=l24 lab=N1}
C {lab_pin.sym} -400 590 0 1 {name=l25 lab=N2}
C {lab_pin.sym} -240 590 0 1 {name=l26 lab=P1}
C {lab_pin.sym} -80 590 0 1 {name=l27 lab=PB}
C {lab_pin.sym} 80 590 0 1 {name=l28 lab=PULSE}
C {lab_pin.sym} 240 590 0 1 {name=l29 lab=XN}
N -1260 480 -1260 650 {lab=VSS}
N -1260 650 240 650 {lab=VSS}
