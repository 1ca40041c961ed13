v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rastim_bias} 0 -200 0 0 0.6 0.6 {}
T {Written by tools/draw_schematic.py from xschem/src/rastim_bias.cells; edit that table.} 0 -140 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=IREF}
C {opin.sym} -300 30 0 0 {name=p1 lab=VBN}
C {opin.sym} -300 60 0 0 {name=p2 lab=VBP}
C {iopin.sym} -300 90 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RN model=rppd w=0.5u l=19u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=VBN}
T {10 kOhm puts the cascode gate 0.2 V above VBN without a second branch} 40 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 -30 0 1 {name=l3 sig_type=std_logic lab=N1}
C {lab_pin.sym} 400 0 0 0 {name=l4 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 440 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {cascode, wide for a low VGS, holds N1 near 0.4 V} 460 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MNR1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 -30 0 1 {name=l7 sig_type=std_logic lab=N1}
C {lab_pin.sym} 820 0 0 0 {name=l8 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 860 30 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {reference unit, 10 uA, same size as every fixed source} 880 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MNR2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1240 0 0 0 {name=l12 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 30 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {second unit, separate instance} 1300 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNS1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1660 0 0 0 {name=l16 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 30 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {10 uA, drain near 0.4 V like the reference} 1720 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNS2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -30 0 1 {name=l19 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2080 0 0 0 {name=l20 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 30 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {10 uA} 2140 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RP model=rppd w=0.5u l=19u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=l23 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 0 250 0 1 {name=l24 sig_type=std_logic lab=VBPC}
T {10 kOhm, cascode gate 0.2 V below VBP} 40 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 0 {name=MPC l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 250 0 1 {name=l25 sig_type=std_logic lab=P1}
C {lab_pin.sym} 400 220 0 0 {name=l26 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 440 190 0 1 {name=l27 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 440 220 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {cascode, wide for a low VSG} 460 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MPR1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 250 0 1 {name=l29 sig_type=std_logic lab=P1}
C {lab_pin.sym} 820 220 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 860 190 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 220 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {reference unit, 10 uA} 880 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 220 0 0 {name=MPR2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 250 0 1 {name=l33 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1240 220 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1280 190 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 220 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {second unit} 1300 260 0 0 0.2 0.2 {layer=8}
T {estimated wire loads, removed once drawn} 0 480 0 0 0.3 0.3 {}
C {capa.sym} 0 540 0 0 {name=Cw0 m=1 value=1.1f}
C {lab_pin.sym} 0 510 0 1 {name=l37 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 0 570 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {capa.sym} 120 540 0 0 {name=Cw1 m=1 value=1.4f}
C {lab_pin.sym} 120 510 0 1 {name=l39 sig_type=std_logic lab=N1}
C {lab_pin.sym} 120 570 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {capa.sym} 240 540 0 0 {name=Cw2 m=1 value=1.4f}
C {lab_pin.sym} 240 510 0 1 {name=l41 sig_type=std_logic lab=P1}
C {lab_pin.sym} 240 570 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {capa.sym} 360 540 0 0 {name=Cw3 m=1 value=2.3f}
C {lab_pin.sym} 360 510 0 1 {name=l43 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 360 570 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {capa.sym} 480 540 0 0 {name=Cw4 m=1 value=1.7f}
C {lab_pin.sym} 480 510 0 1 {name=l45 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 480 570 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {capa.sym} 600 540 0 0 {name=Cw5 m=1 value=1.7f}
C {lab_pin.sym} 600 510 0 1 {name=l47 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 600 570 0 1 {name=l48 sig_type=std_logic lab=VSS}
