v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rastim_xnor} 0 -200 0 0 0.6 0.6 {}
T {Written by tools/draw_schematic.py from xschem/src/rastim_xnor.cells; edit that table.} 0 -140 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=A}
C {ipin.sym} -300 30 0 0 {name=p1 lab=B}
C {opin.sym} -300 60 0 0 {name=p2 lab=PULSE}
C {iopin.sym} -300 90 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MAIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=AB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {twice the minimum for the drawn wires} 40 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MAIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=AB}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {inverter} 460 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MBIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 30 0 1 {name=l9 sig_type=std_logic lab=BB}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=B}
C {lab_pin.sym} 860 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {twice the minimum for the drawn wires} 880 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MBIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=BB}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=B}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {inverter} 1300 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=A}
C {lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {series pair, twice the inverter width} 1720 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=BB}
C {lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {series pair} 2140 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 190 0 1 {name=l25 sig_type=std_logic lab=XN}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=AB}
C {lab_pin.sym} 20 250 0 1 {name=l27 sig_type=std_logic lab=N2}
C {lab_pin.sym} 20 220 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {series pair} 40 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 190 0 1 {name=l29 sig_type=std_logic lab=N2}
C {lab_pin.sym} 400 220 0 0 {name=l30 sig_type=std_logic lab=B}
C {lab_pin.sym} 440 250 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 220 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {series pair} 460 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 250 0 1 {name=l33 sig_type=std_logic lab=P1}
C {lab_pin.sym} 820 220 0 0 {name=l34 sig_type=std_logic lab=A}
C {lab_pin.sym} 860 190 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 220 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {series pair, twice the inverter width} 880 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 220 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 250 0 1 {name=l37 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1240 220 0 0 {name=l38 sig_type=std_logic lab=BB}
C {lab_pin.sym} 1280 190 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 220 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {parallel with MP1} 1300 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 220 0 0 {name=MP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 250 0 1 {name=l41 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1660 220 0 0 {name=l42 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1700 190 0 1 {name=l43 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1700 220 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {second group} 1720 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 220 0 0 {name=MP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 250 0 1 {name=l45 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2080 220 0 0 {name=l46 sig_type=std_logic lab=B}
C {lab_pin.sym} 2120 190 0 1 {name=l47 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2120 220 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {second group} 2140 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MO1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 470 0 1 {name=l49 sig_type=std_logic lab=PB}
C {lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 410 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 440 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {isolates the AOI from the gating load} 40 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 440 0 0 {name=MO1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 410 0 1 {name=l53 sig_type=std_logic lab=PB}
C {lab_pin.sym} 400 440 0 0 {name=l54 sig_type=std_logic lab=XN}
C {lab_pin.sym} 440 470 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 440 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {buffer} 460 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 440 0 0 {name=MO2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 470 0 1 {name=l57 sig_type=std_logic lab=PULSE}
C {lab_pin.sym} 820 440 0 0 {name=l58 sig_type=std_logic lab=PB}
C {lab_pin.sym} 860 410 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 440 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {drives the gating gate and about 18 fF of drawn wire} 880 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=MO2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 410 0 1 {name=l61 sig_type=std_logic lab=PULSE}
C {lab_pin.sym} 1240 440 0 0 {name=l62 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1280 470 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 440 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {buffer} 1300 480 0 0 0.2 0.2 {layer=8}
T {estimated wire loads, removed once drawn} 0 700 0 0 0.3 0.3 {}
C {capa.sym} 0 760 0 0 {name=Cw0 m=1 value=1.7f}
C {lab_pin.sym} 0 730 0 1 {name=l65 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 790 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {capa.sym} 120 760 0 0 {name=Cw1 m=1 value=1.7f}
C {lab_pin.sym} 120 730 0 1 {name=l67 sig_type=std_logic lab=AB}
C {lab_pin.sym} 120 790 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {capa.sym} 240 760 0 0 {name=Cw2 m=1 value=1.7f}
C {lab_pin.sym} 240 730 0 1 {name=l69 sig_type=std_logic lab=B}
C {lab_pin.sym} 240 790 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {capa.sym} 360 760 0 0 {name=Cw3 m=1 value=1.7f}
C {lab_pin.sym} 360 730 0 1 {name=l71 sig_type=std_logic lab=BB}
C {lab_pin.sym} 360 790 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {capa.sym} 480 760 0 0 {name=Cw4 m=1 value=1.1f}
C {lab_pin.sym} 480 730 0 1 {name=l73 sig_type=std_logic lab=N1}
C {lab_pin.sym} 480 790 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {capa.sym} 600 760 0 0 {name=Cw5 m=1 value=1.1f}
C {lab_pin.sym} 600 730 0 1 {name=l75 sig_type=std_logic lab=N2}
C {lab_pin.sym} 600 790 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {capa.sym} 720 760 0 0 {name=Cw6 m=1 value=1.7f}
C {lab_pin.sym} 720 730 0 1 {name=l77 sig_type=std_logic lab=P1}
C {lab_pin.sym} 720 790 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {capa.sym} 840 760 0 0 {name=Cw7 m=1 value=1.7f}
C {lab_pin.sym} 840 730 0 1 {name=l79 sig_type=std_logic lab=PB}
C {lab_pin.sym} 840 790 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {capa.sym} 960 760 0 0 {name=Cw8 m=1 value=1.1f}
C {lab_pin.sym} 960 730 0 1 {name=l81 sig_type=std_logic lab=PULSE}
C {lab_pin.sym} 960 790 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 760 0 0 {name=Cw9 m=1 value=2.3f}
C {lab_pin.sym} 1080 730 0 1 {name=l83 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1080 790 0 1 {name=l84 sig_type=std_logic lab=VSS}
