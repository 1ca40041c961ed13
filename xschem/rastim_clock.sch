v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rastim_clock} 0 -200 0 0 0.6 0.6 {}
T {Written by tools/draw_schematic.py from xschem/src/rastim_clock.cells; edit that table.} 0 -140 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=CK_IN}
C {ipin.sym} -300 30 0 0 {name=p1 lab=VBN}
C {ipin.sym} -300 60 0 0 {name=p2 lab=VBP}
C {ipin.sym} -300 90 0 0 {name=p3 lab=RANGE}
C {opin.sym} -300 120 0 0 {name=p4 lab=CK}
C {opin.sym} -300 150 0 0 {name=p5 lab=CKD}
C {opin.sym} -300 180 0 0 {name=p6 lab=RST}
C {iopin.sym} -300 210 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCB1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=CKI}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CK_IN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {first stage of a taper} 40 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MCB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=CK_IN}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {taper} 460 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MCB2P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 30 0 1 {name=l9 sig_type=std_logic lab=CK}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 860 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {drives the cores, the gating, the delay line and the logic clock pins} 880 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MCB2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {taper} 1300 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MS1A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 30 0 1 {name=l17 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {about 40 uA from VBP, tracks the cores} 1720 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MS1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 30 0 1 {name=l21 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=CK}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {switch} 2140 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MS1C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 190 0 1 {name=l25 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 250 0 1 {name=l27 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 20 220 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {switch} 40 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MS1D l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 190 0 1 {name=l29 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 400 220 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 440 250 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 220 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {about 40 uA from VBN} 460 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MS2A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 250 0 1 {name=l33 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 820 220 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 860 190 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 220 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {starving source} 880 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 220 0 0 {name=MS2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 250 0 1 {name=l37 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1240 220 0 0 {name=l38 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1280 190 0 1 {name=l39 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 1280 220 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {switch} 1300 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 220 0 0 {name=MS2C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 190 0 1 {name=l41 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1660 220 0 0 {name=l42 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1700 250 0 1 {name=l43 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 1700 220 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {switch} 1720 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=MS2D l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 190 0 1 {name=l45 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 2080 220 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 250 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 220 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {starving source} 2140 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MS3A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 470 0 1 {name=l49 sig_type=std_logic lab=S3P}
C {lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 410 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 440 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {starving source} 40 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 440 0 0 {name=MS3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 470 0 1 {name=l53 sig_type=std_logic lab=D3}
C {lab_pin.sym} 400 440 0 0 {name=l54 sig_type=std_logic lab=D2}
C {lab_pin.sym} 440 410 0 1 {name=l55 sig_type=std_logic lab=S3P}
C {lab_pin.sym} 440 440 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {switch} 460 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=MS3C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 410 0 1 {name=l57 sig_type=std_logic lab=D3}
C {lab_pin.sym} 820 440 0 0 {name=l58 sig_type=std_logic lab=D2}
C {lab_pin.sym} 860 470 0 1 {name=l59 sig_type=std_logic lab=S3N}
C {lab_pin.sym} 860 440 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {switch} 880 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=MS3D l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 410 0 1 {name=l61 sig_type=std_logic lab=S3N}
C {lab_pin.sym} 1240 440 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 470 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 440 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {starving source} 1300 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 440 0 0 {name=MS4A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 470 0 1 {name=l65 sig_type=std_logic lab=S4P}
C {lab_pin.sym} 1660 440 0 0 {name=l66 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1700 410 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 440 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {starving source} 1720 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 440 0 0 {name=MS4B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 470 0 1 {name=l69 sig_type=std_logic lab=D4}
C {lab_pin.sym} 2080 440 0 0 {name=l70 sig_type=std_logic lab=D3}
C {lab_pin.sym} 2120 410 0 1 {name=l71 sig_type=std_logic lab=S4P}
C {lab_pin.sym} 2120 440 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {switch} 2140 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MS4C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 630 0 1 {name=l73 sig_type=std_logic lab=D4}
C {lab_pin.sym} -20 660 0 0 {name=l74 sig_type=std_logic lab=D3}
C {lab_pin.sym} 20 690 0 1 {name=l75 sig_type=std_logic lab=S4N}
C {lab_pin.sym} 20 660 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {switch} 40 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 0 0 {name=MS4D l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 630 0 1 {name=l77 sig_type=std_logic lab=S4N}
C {lab_pin.sym} 400 660 0 0 {name=l78 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 440 690 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 660 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {starving source} 460 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 660 0 0 {name=MS5A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 690 0 1 {name=l81 sig_type=std_logic lab=S5P}
C {lab_pin.sym} 820 660 0 0 {name=l82 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 860 630 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 660 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {starving source} 880 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 660 0 0 {name=MS5B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 690 0 1 {name=l85 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1240 660 0 0 {name=l86 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1280 630 0 1 {name=l87 sig_type=std_logic lab=S5P}
C {lab_pin.sym} 1280 660 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {switch} 1300 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 660 0 0 {name=MS5C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 630 0 1 {name=l89 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1660 660 0 0 {name=l90 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1700 690 0 1 {name=l91 sig_type=std_logic lab=S5N}
C {lab_pin.sym} 1700 660 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {switch} 1720 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 660 0 0 {name=MS5D l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 630 0 1 {name=l93 sig_type=std_logic lab=S5N}
C {lab_pin.sym} 2080 660 0 0 {name=l94 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 690 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 660 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {starving source} 2140 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MS6A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 910 0 1 {name=l97 sig_type=std_logic lab=S6P}
C {lab_pin.sym} -20 880 0 0 {name=l98 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 850 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 880 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {starving source} 40 920 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 880 0 0 {name=MS6B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 910 0 1 {name=l101 sig_type=std_logic lab=D6}
C {lab_pin.sym} 400 880 0 0 {name=l102 sig_type=std_logic lab=D5}
C {lab_pin.sym} 440 850 0 1 {name=l103 sig_type=std_logic lab=S6P}
C {lab_pin.sym} 440 880 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {switch} 460 920 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 880 0 0 {name=MS6C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 850 0 1 {name=l105 sig_type=std_logic lab=D6}
C {lab_pin.sym} 820 880 0 0 {name=l106 sig_type=std_logic lab=D5}
C {lab_pin.sym} 860 910 0 1 {name=l107 sig_type=std_logic lab=S6N}
C {lab_pin.sym} 860 880 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {switch} 880 920 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 880 0 0 {name=MS6D l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 850 0 1 {name=l109 sig_type=std_logic lab=S6N}
C {lab_pin.sym} 1240 880 0 0 {name=l110 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 910 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 880 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {starving source} 1300 920 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 880 0 0 {name=MS7A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 910 0 1 {name=l113 sig_type=std_logic lab=S7P}
C {lab_pin.sym} 1660 880 0 0 {name=l114 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1700 850 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 880 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {starving source} 1720 920 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 880 0 0 {name=MS7B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 910 0 1 {name=l117 sig_type=std_logic lab=D7}
C {lab_pin.sym} 2080 880 0 0 {name=l118 sig_type=std_logic lab=D6}
C {lab_pin.sym} 2120 850 0 1 {name=l119 sig_type=std_logic lab=S7P}
C {lab_pin.sym} 2120 880 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {switch} 2140 920 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MS7C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1070 0 1 {name=l121 sig_type=std_logic lab=D7}
C {lab_pin.sym} -20 1100 0 0 {name=l122 sig_type=std_logic lab=D6}
C {lab_pin.sym} 20 1130 0 1 {name=l123 sig_type=std_logic lab=S7N}
C {lab_pin.sym} 20 1100 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {switch} 40 1140 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1100 0 0 {name=MS7D l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1070 0 1 {name=l125 sig_type=std_logic lab=S7N}
C {lab_pin.sym} 400 1100 0 0 {name=l126 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 440 1130 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1100 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {starving source} 460 1140 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1100 0 0 {name=MS8A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1130 0 1 {name=l129 sig_type=std_logic lab=S8P}
C {lab_pin.sym} 820 1100 0 0 {name=l130 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 860 1070 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1100 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {starving source} 880 1140 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1100 0 0 {name=MS8B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 1130 0 1 {name=l133 sig_type=std_logic lab=D8}
C {lab_pin.sym} 1240 1100 0 0 {name=l134 sig_type=std_logic lab=D7}
C {lab_pin.sym} 1280 1070 0 1 {name=l135 sig_type=std_logic lab=S8P}
C {lab_pin.sym} 1280 1100 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {switch} 1300 1140 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1100 0 0 {name=MS8C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 1070 0 1 {name=l137 sig_type=std_logic lab=D8}
C {lab_pin.sym} 1660 1100 0 0 {name=l138 sig_type=std_logic lab=D7}
C {lab_pin.sym} 1700 1130 0 1 {name=l139 sig_type=std_logic lab=S8N}
C {lab_pin.sym} 1700 1100 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {switch} 1720 1140 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=MS8D l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1070 0 1 {name=l141 sig_type=std_logic lab=S8N}
C {lab_pin.sym} 2080 1100 0 0 {name=l142 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 1130 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1100 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {starving source} 2140 1140 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MS9A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1350 0 1 {name=l145 sig_type=std_logic lab=S9P}
C {lab_pin.sym} -20 1320 0 0 {name=l146 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 1290 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1320 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {starving source} 40 1360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1320 0 0 {name=MS9B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1350 0 1 {name=l149 sig_type=std_logic lab=D9}
C {lab_pin.sym} 400 1320 0 0 {name=l150 sig_type=std_logic lab=D8}
C {lab_pin.sym} 440 1290 0 1 {name=l151 sig_type=std_logic lab=S9P}
C {lab_pin.sym} 440 1320 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {switch} 460 1360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1320 0 0 {name=MS9C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1290 0 1 {name=l153 sig_type=std_logic lab=D9}
C {lab_pin.sym} 820 1320 0 0 {name=l154 sig_type=std_logic lab=D8}
C {lab_pin.sym} 860 1350 0 1 {name=l155 sig_type=std_logic lab=S9N}
C {lab_pin.sym} 860 1320 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {switch} 880 1360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1320 0 0 {name=MS9D l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 1290 0 1 {name=l157 sig_type=std_logic lab=S9N}
C {lab_pin.sym} 1240 1320 0 0 {name=l158 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 1350 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1320 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {starving source} 1300 1360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1320 0 0 {name=MRIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 1350 0 1 {name=l161 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 1660 1320 0 0 {name=l162 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 1700 1290 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 1320 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {local RANGE complement} 1720 1360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1320 0 0 {name=MRIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1290 0 1 {name=l165 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 2080 1320 0 0 {name=l166 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 2120 1350 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1320 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {inverter} 2140 1360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MTN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1510 0 1 {name=l169 sig_type=std_logic lab=DM}
C {lab_pin.sym} -20 1540 0 0 {name=l170 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 20 1570 0 1 {name=l171 sig_type=std_logic lab=D5}
C {lab_pin.sym} 20 1540 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {narrow tap, transmission gate} 40 1580 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1540 0 0 {name=MTN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1570 0 1 {name=l173 sig_type=std_logic lab=DM}
C {lab_pin.sym} 400 1540 0 0 {name=l174 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 440 1510 0 1 {name=l175 sig_type=std_logic lab=D5}
C {lab_pin.sym} 440 1540 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {narrow tap} 460 1580 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1540 0 0 {name=MTW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1510 0 1 {name=l177 sig_type=std_logic lab=DM}
C {lab_pin.sym} 820 1540 0 0 {name=l178 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 860 1570 0 1 {name=l179 sig_type=std_logic lab=D9}
C {lab_pin.sym} 860 1540 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {wide tap, transmission gate} 880 1580 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1540 0 0 {name=MTW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 1570 0 1 {name=l181 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1240 1540 0 0 {name=l182 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 1280 1510 0 1 {name=l183 sig_type=std_logic lab=D9}
C {lab_pin.sym} 1280 1540 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {wide tap} 1300 1580 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1540 0 0 {name=MDB0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 1570 0 1 {name=l185 sig_type=std_logic lab=CKDA}
C {lab_pin.sym} 1660 1540 0 0 {name=l186 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1700 1510 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 1540 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {restores the slow starved edge} 1720 1580 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1540 0 0 {name=MDB0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1510 0 1 {name=l189 sig_type=std_logic lab=CKDA}
C {lab_pin.sym} 2080 1540 0 0 {name=l190 sig_type=std_logic lab=DM}
C {lab_pin.sym} 2120 1570 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1540 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {restores the edge} 2140 1580 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=MDB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1790 0 1 {name=l193 sig_type=std_logic lab=CKDI}
C {lab_pin.sym} -20 1760 0 0 {name=l194 sig_type=std_logic lab=CKDA}
C {lab_pin.sym} 20 1730 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1760 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {buffer} 40 1800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1760 0 0 {name=MDB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1730 0 1 {name=l197 sig_type=std_logic lab=CKDI}
C {lab_pin.sym} 400 1760 0 0 {name=l198 sig_type=std_logic lab=CKDA}
C {lab_pin.sym} 440 1790 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1760 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {buffer} 460 1800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1760 0 0 {name=MDB2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1790 0 1 {name=l201 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 820 1760 0 0 {name=l202 sig_type=std_logic lab=CKDI}
C {lab_pin.sym} 860 1730 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1760 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {drives both R stages and the reset gate} 880 1800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1760 0 0 {name=MDB2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 1730 0 1 {name=l205 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 1240 1760 0 0 {name=l206 sig_type=std_logic lab=CKDI}
C {lab_pin.sym} 1280 1790 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1760 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {driver} 1300 1800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1760 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 1790 0 1 {name=l209 sig_type=std_logic lab=RX}
C {lab_pin.sym} 1660 1760 0 0 {name=l210 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1700 1730 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 1760 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {NOR2 series pair} 1720 1800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1760 0 0 {name=MR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1790 0 1 {name=l213 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2080 1760 0 0 {name=l214 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 2120 1730 0 1 {name=l215 sig_type=std_logic lab=RX}
C {lab_pin.sym} 2120 1760 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {NOR2 series pair} 2140 1800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1950 0 1 {name=l217 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} -20 1980 0 0 {name=l218 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 2010 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1980 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {NOR2} 40 2020 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1980 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1950 0 1 {name=l221 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 400 1980 0 0 {name=l222 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 440 2010 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1980 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {NOR2} 460 2020 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1980 0 0 {name=MR5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 2010 0 1 {name=l225 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 820 1980 0 0 {name=l226 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 860 1950 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1980 0 1 {name=l228 sig_type=std_logic lab=VDD}
T {buffer} 880 2020 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1980 0 0 {name=MR5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 1950 0 1 {name=l229 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 1240 1980 0 0 {name=l230 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1280 2010 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1980 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {buffer} 1300 2020 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1980 0 0 {name=MR6P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 2010 0 1 {name=l233 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1660 1980 0 0 {name=l234 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 1700 1950 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 1980 0 1 {name=l236 sig_type=std_logic lab=VDD}
T {drives the ring reset devices, the order latches and the lap counters} 1720 2020 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1980 0 0 {name=MR6N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1950 0 1 {name=l237 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2080 1980 0 0 {name=l238 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 2120 2010 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1980 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {driver} 2140 2020 0 0 0.2 0.2 {layer=8}
T {estimated wire loads, removed once drawn} 0 2240 0 0 0.3 0.3 {}
C {capa.sym} 0 2300 0 0 {name=Cw0 m=1 value=2.3f}
C {lab_pin.sym} 0 2270 0 1 {name=l241 sig_type=std_logic lab=CK}
C {lab_pin.sym} 0 2330 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {capa.sym} 120 2300 0 0 {name=Cw1 m=1 value=1.7f}
C {lab_pin.sym} 120 2270 0 1 {name=l243 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 120 2330 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {capa.sym} 240 2300 0 0 {name=Cw2 m=1 value=1.7f}
C {lab_pin.sym} 240 2270 0 1 {name=l245 sig_type=std_logic lab=CKDA}
C {lab_pin.sym} 240 2330 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2300 0 0 {name=Cw3 m=1 value=1.7f}
C {lab_pin.sym} 360 2270 0 1 {name=l247 sig_type=std_logic lab=CKDI}
C {lab_pin.sym} 360 2330 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {capa.sym} 480 2300 0 0 {name=Cw4 m=1 value=1.7f}
C {lab_pin.sym} 480 2270 0 1 {name=l249 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 480 2330 0 1 {name=l250 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2300 0 0 {name=Cw5 m=1 value=1.1f}
C {lab_pin.sym} 600 2270 0 1 {name=l251 sig_type=std_logic lab=CK_IN}
C {lab_pin.sym} 600 2330 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {capa.sym} 720 2300 0 0 {name=Cw6 m=1 value=1.7f}
C {lab_pin.sym} 720 2270 0 1 {name=l253 sig_type=std_logic lab=D1}
C {lab_pin.sym} 720 2330 0 1 {name=l254 sig_type=std_logic lab=VSS}
C {capa.sym} 840 2300 0 0 {name=Cw7 m=1 value=1.7f}
C {lab_pin.sym} 840 2270 0 1 {name=l255 sig_type=std_logic lab=D2}
C {lab_pin.sym} 840 2330 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {capa.sym} 960 2300 0 0 {name=Cw8 m=1 value=1.7f}
C {lab_pin.sym} 960 2270 0 1 {name=l257 sig_type=std_logic lab=D3}
C {lab_pin.sym} 960 2330 0 1 {name=l258 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 2300 0 0 {name=Cw9 m=1 value=1.7f}
C {lab_pin.sym} 1080 2270 0 1 {name=l259 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1080 2330 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 2300 0 0 {name=Cw10 m=1 value=2.3f}
C {lab_pin.sym} 1200 2270 0 1 {name=l261 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1200 2330 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 2300 0 0 {name=Cw11 m=1 value=1.7f}
C {lab_pin.sym} 1320 2270 0 1 {name=l263 sig_type=std_logic lab=D6}
C {lab_pin.sym} 1320 2330 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2420 0 0 {name=Cw12 m=1 value=1.7f}
C {lab_pin.sym} 0 2390 0 1 {name=l265 sig_type=std_logic lab=D7}
C {lab_pin.sym} 0 2450 0 1 {name=l266 sig_type=std_logic lab=VSS}
C {capa.sym} 120 2420 0 0 {name=Cw13 m=1 value=1.7f}
C {lab_pin.sym} 120 2390 0 1 {name=l267 sig_type=std_logic lab=D8}
C {lab_pin.sym} 120 2450 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {capa.sym} 240 2420 0 0 {name=Cw14 m=1 value=1.7f}
C {lab_pin.sym} 240 2390 0 1 {name=l269 sig_type=std_logic lab=D9}
C {lab_pin.sym} 240 2450 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2420 0 0 {name=Cw15 m=1 value=2.3f}
C {lab_pin.sym} 360 2390 0 1 {name=l271 sig_type=std_logic lab=DM}
C {lab_pin.sym} 360 2450 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {capa.sym} 480 2420 0 0 {name=Cw16 m=1 value=1.7f}
C {lab_pin.sym} 480 2390 0 1 {name=l273 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 480 2450 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2420 0 0 {name=Cw17 m=1 value=1.7f}
C {lab_pin.sym} 600 2390 0 1 {name=l275 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 600 2450 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {capa.sym} 720 2420 0 0 {name=Cw18 m=1 value=1.1f}
C {lab_pin.sym} 720 2390 0 1 {name=l277 sig_type=std_logic lab=RST}
C {lab_pin.sym} 720 2450 0 1 {name=l278 sig_type=std_logic lab=VSS}
C {capa.sym} 840 2420 0 0 {name=Cw19 m=1 value=2f}
C {lab_pin.sym} 840 2390 0 1 {name=l279 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 840 2450 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {capa.sym} 960 2420 0 0 {name=Cw20 m=1 value=1.7f}
C {lab_pin.sym} 960 2390 0 1 {name=l281 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 960 2450 0 1 {name=l282 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 2420 0 0 {name=Cw21 m=1 value=1.1f}
C {lab_pin.sym} 1080 2390 0 1 {name=l283 sig_type=std_logic lab=RX}
C {lab_pin.sym} 1080 2450 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 2420 0 0 {name=Cw22 m=1 value=1.1f}
C {lab_pin.sym} 1200 2390 0 1 {name=l285 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 1200 2450 0 1 {name=l286 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 2420 0 0 {name=Cw23 m=1 value=1.1f}
C {lab_pin.sym} 1320 2390 0 1 {name=l287 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 1320 2450 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2540 0 0 {name=Cw24 m=1 value=1.1f}
C {lab_pin.sym} 0 2510 0 1 {name=l289 sig_type=std_logic lab=S2N}
C {lab_pin.sym} 0 2570 0 1 {name=l290 sig_type=std_logic lab=VSS}
C {capa.sym} 120 2540 0 0 {name=Cw25 m=1 value=1.1f}
C {lab_pin.sym} 120 2510 0 1 {name=l291 sig_type=std_logic lab=S2P}
C {lab_pin.sym} 120 2570 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {capa.sym} 240 2540 0 0 {name=Cw26 m=1 value=1.1f}
C {lab_pin.sym} 240 2510 0 1 {name=l293 sig_type=std_logic lab=S3N}
C {lab_pin.sym} 240 2570 0 1 {name=l294 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2540 0 0 {name=Cw27 m=1 value=1.1f}
C {lab_pin.sym} 360 2510 0 1 {name=l295 sig_type=std_logic lab=S3P}
C {lab_pin.sym} 360 2570 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {capa.sym} 480 2540 0 0 {name=Cw28 m=1 value=1.1f}
C {lab_pin.sym} 480 2510 0 1 {name=l297 sig_type=std_logic lab=S4N}
C {lab_pin.sym} 480 2570 0 1 {name=l298 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2540 0 0 {name=Cw29 m=1 value=1.1f}
C {lab_pin.sym} 600 2510 0 1 {name=l299 sig_type=std_logic lab=S4P}
C {lab_pin.sym} 600 2570 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {capa.sym} 720 2540 0 0 {name=Cw30 m=1 value=1.1f}
C {lab_pin.sym} 720 2510 0 1 {name=l301 sig_type=std_logic lab=S5N}
C {lab_pin.sym} 720 2570 0 1 {name=l302 sig_type=std_logic lab=VSS}
C {capa.sym} 840 2540 0 0 {name=Cw31 m=1 value=1.1f}
C {lab_pin.sym} 840 2510 0 1 {name=l303 sig_type=std_logic lab=S5P}
C {lab_pin.sym} 840 2570 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {capa.sym} 960 2540 0 0 {name=Cw32 m=1 value=1.1f}
C {lab_pin.sym} 960 2510 0 1 {name=l305 sig_type=std_logic lab=S6N}
C {lab_pin.sym} 960 2570 0 1 {name=l306 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 2540 0 0 {name=Cw33 m=1 value=1.1f}
C {lab_pin.sym} 1080 2510 0 1 {name=l307 sig_type=std_logic lab=S6P}
C {lab_pin.sym} 1080 2570 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 2540 0 0 {name=Cw34 m=1 value=1.1f}
C {lab_pin.sym} 1200 2510 0 1 {name=l309 sig_type=std_logic lab=S7N}
C {lab_pin.sym} 1200 2570 0 1 {name=l310 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 2540 0 0 {name=Cw35 m=1 value=1.1f}
C {lab_pin.sym} 1320 2510 0 1 {name=l311 sig_type=std_logic lab=S7P}
C {lab_pin.sym} 1320 2570 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2660 0 0 {name=Cw36 m=1 value=1.1f}
C {lab_pin.sym} 0 2630 0 1 {name=l313 sig_type=std_logic lab=S8N}
C {lab_pin.sym} 0 2690 0 1 {name=l314 sig_type=std_logic lab=VSS}
C {capa.sym} 120 2660 0 0 {name=Cw37 m=1 value=1.1f}
C {lab_pin.sym} 120 2630 0 1 {name=l315 sig_type=std_logic lab=S8P}
C {lab_pin.sym} 120 2690 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {capa.sym} 240 2660 0 0 {name=Cw38 m=1 value=1.1f}
C {lab_pin.sym} 240 2630 0 1 {name=l317 sig_type=std_logic lab=S9N}
C {lab_pin.sym} 240 2690 0 1 {name=l318 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2660 0 0 {name=Cw39 m=1 value=1.1f}
C {lab_pin.sym} 360 2630 0 1 {name=l319 sig_type=std_logic lab=S9P}
C {lab_pin.sym} 360 2690 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {capa.sym} 480 2660 0 0 {name=Cw40 m=1 value=3.2f}
C {lab_pin.sym} 480 2630 0 1 {name=l321 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 480 2690 0 1 {name=l322 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2660 0 0 {name=Cw41 m=1 value=3.2f}
C {lab_pin.sym} 600 2630 0 1 {name=l323 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 600 2690 0 1 {name=l324 sig_type=std_logic lab=VSS}
