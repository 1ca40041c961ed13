v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rastim_gate} 0 -200 0 0 0.6 0.6 {}
T {Written by tools/draw_schematic.py from xschem/src/rastim_gate.cells; edit that table.} 0 -140 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=PULSEP}
C {ipin.sym} -300 30 0 0 {name=p1 lab=PULSEN}
C {ipin.sym} -300 60 0 0 {name=p2 lab=CK}
C {opin.sym} -300 90 0 0 {name=p3 lab=GP}
C {opin.sym} -300 120 0 0 {name=p4 lab=GN}
C {opin.sym} -300 150 0 0 {name=p5 lab=EN}
C {opin.sym} -300 180 0 0 {name=p6 lab=BOTH}
C {iopin.sym} -300 210 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MGP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=GPB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PULSEP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {NAND2 with CK, so reset-phase pulses never reach the ring or the logic} 40 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MGP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=CK}
C {lab_pin.sym} 440 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {NAND2, four times the minimum for the drawn GPB} 460 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MGP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=PULSEP}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=NGP}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {NAND2, pulse on the output side} 880 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MGP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=NGP}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {NAND2} 1300 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MGN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 30 0 1 {name=l17 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=PULSEN}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {same gate for the N pulse} 1720 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MGN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 30 0 1 {name=l21 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=CK}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {NAND2} 2140 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MGN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 190 0 1 {name=l25 sig_type=std_logic lab=GNB}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=PULSEN}
C {lab_pin.sym} 20 250 0 1 {name=l27 sig_type=std_logic lab=NGN}
C {lab_pin.sym} 20 220 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {NAND2} 40 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MGN4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 190 0 1 {name=l29 sig_type=std_logic lab=NGN}
C {lab_pin.sym} 400 220 0 0 {name=l30 sig_type=std_logic lab=CK}
C {lab_pin.sym} 440 250 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 220 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {NAND2} 460 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MIPP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 250 0 1 {name=l33 sig_type=std_logic lab=GP}
C {lab_pin.sym} 820 220 0 0 {name=l34 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 860 190 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 220 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {GP drives the XOR and about 30 fF of wire into the order cell} 880 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=MIPN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 190 0 1 {name=l37 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1240 220 0 0 {name=l38 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 1280 250 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 220 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {inverter} 1300 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 220 0 0 {name=MINP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 250 0 1 {name=l41 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1660 220 0 0 {name=l42 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 1700 190 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 220 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {GN, same load as GP} 1720 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=MINN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 190 0 1 {name=l45 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2080 220 0 0 {name=l46 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 2120 250 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 220 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {inverter} 2140 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MX1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 410 0 1 {name=l49 sig_type=std_logic lab=EX}
C {lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 470 0 1 {name=l51 sig_type=std_logic lab=NX1}
C {lab_pin.sym} 20 440 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {both high, twice the minimum for the drawn EX} 40 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 440 0 0 {name=MX2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 410 0 1 {name=l53 sig_type=std_logic lab=NX1}
C {lab_pin.sym} 400 440 0 0 {name=l54 sig_type=std_logic lab=GN}
C {lab_pin.sym} 440 470 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 440 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {both high} 460 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=MX3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 410 0 1 {name=l57 sig_type=std_logic lab=EX}
C {lab_pin.sym} 820 440 0 0 {name=l58 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 860 470 0 1 {name=l59 sig_type=std_logic lab=NX2}
C {lab_pin.sym} 860 440 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {both low} 880 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=MX4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 410 0 1 {name=l61 sig_type=std_logic lab=NX2}
C {lab_pin.sym} 1240 440 0 0 {name=l62 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 1280 470 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 440 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {both low} 1300 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 440 0 0 {name=MX5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 470 0 1 {name=l65 sig_type=std_logic lab=PX}
C {lab_pin.sym} 1660 440 0 0 {name=l66 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1700 410 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 440 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {pull-up group} 1720 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 440 0 0 {name=MX6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 470 0 1 {name=l69 sig_type=std_logic lab=PX}
C {lab_pin.sym} 2080 440 0 0 {name=l70 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2120 410 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 440 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {pull-up group} 2140 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MX7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 690 0 1 {name=l73 sig_type=std_logic lab=EX}
C {lab_pin.sym} -20 660 0 0 {name=l74 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 20 630 0 1 {name=l75 sig_type=std_logic lab=PX}
C {lab_pin.sym} 20 660 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {pull-up group} 40 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 660 0 0 {name=MX8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 690 0 1 {name=l77 sig_type=std_logic lab=EX}
C {lab_pin.sym} 400 660 0 0 {name=l78 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 440 630 0 1 {name=l79 sig_type=std_logic lab=PX}
C {lab_pin.sym} 440 660 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {pull-up group} 460 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 660 0 0 {name=MEN1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 690 0 1 {name=l81 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 820 660 0 0 {name=l82 sig_type=std_logic lab=EX}
C {lab_pin.sym} 860 630 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 660 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {first stage of a taper, sized for the drawn ENI} 880 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 660 0 0 {name=MEN1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 630 0 1 {name=l85 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1240 660 0 0 {name=l86 sig_type=std_logic lab=EX}
C {lab_pin.sym} 1280 690 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 660 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {taper} 1300 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 660 0 0 {name=MEN2P l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 690 0 1 {name=l89 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1660 660 0 0 {name=l90 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 1700 630 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 660 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {drives about 40 fF of ring gates with equal rise and fall} 1720 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 660 0 0 {name=MEN2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 630 0 1 {name=l93 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2080 660 0 0 {name=l94 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 2120 690 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 660 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {taper} 2140 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 910 0 1 {name=l97 sig_type=std_logic lab=NB1}
C {lab_pin.sym} -20 880 0 0 {name=l98 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 20 850 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 880 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {NOR2 of the complements is the AND of GP and GN} 40 920 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 880 0 0 {name=MB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 910 0 1 {name=l101 sig_type=std_logic lab=BA}
C {lab_pin.sym} 400 880 0 0 {name=l102 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 440 850 0 1 {name=l103 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 440 880 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {NOR2 series pair, twice the width for the drawn BA} 460 920 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 880 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 850 0 1 {name=l105 sig_type=std_logic lab=BA}
C {lab_pin.sym} 820 880 0 0 {name=l106 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 860 910 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 880 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {NOR2} 880 920 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 880 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 850 0 1 {name=l109 sig_type=std_logic lab=BA}
C {lab_pin.sym} 1240 880 0 0 {name=l110 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 1280 910 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 880 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {NOR2} 1300 920 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 880 0 0 {name=MD1P l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 910 0 1 {name=l113 sig_type=std_logic lab=BD1}
C {lab_pin.sym} 1660 880 0 0 {name=l114 sig_type=std_logic lab=BA}
C {lab_pin.sym} 1700 850 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 880 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {long channels hold BOTH until the frozen ring has settled, about 500 ps at tt} 1720 920 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 880 0 0 {name=MD1N l=0.8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 850 0 1 {name=l117 sig_type=std_logic lab=BD1}
C {lab_pin.sym} 2080 880 0 0 {name=l118 sig_type=std_logic lab=BA}
C {lab_pin.sym} 2120 910 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 880 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {delay} 2140 920 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MD2P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1130 0 1 {name=l121 sig_type=std_logic lab=BD2}
C {lab_pin.sym} -20 1100 0 0 {name=l122 sig_type=std_logic lab=BD1}
C {lab_pin.sym} 20 1070 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1100 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {delay} 40 1140 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1100 0 0 {name=MD2N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 1070 0 1 {name=l125 sig_type=std_logic lab=BD2}
C {lab_pin.sym} 400 1100 0 0 {name=l126 sig_type=std_logic lab=BD1}
C {lab_pin.sym} 440 1130 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1100 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {delay} 460 1140 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1100 0 0 {name=MD3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 1130 0 1 {name=l129 sig_type=std_logic lab=BD3}
C {lab_pin.sym} 820 1100 0 0 {name=l130 sig_type=std_logic lab=BD2}
C {lab_pin.sym} 860 1070 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1100 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {restores the edge} 880 1140 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1100 0 0 {name=MD3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 1070 0 1 {name=l133 sig_type=std_logic lab=BD3}
C {lab_pin.sym} 1240 1100 0 0 {name=l134 sig_type=std_logic lab=BD2}
C {lab_pin.sym} 1280 1130 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1100 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {restores the edge} 1300 1140 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1100 0 0 {name=MD4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 1130 0 1 {name=l137 sig_type=std_logic lab=BOTH}
C {lab_pin.sym} 1660 1100 0 0 {name=l138 sig_type=std_logic lab=BD3}
C {lab_pin.sym} 1700 1070 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 1100 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {drives the mid-capture clock tree of the logic} 1720 1140 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=MD4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1070 0 1 {name=l141 sig_type=std_logic lab=BOTH}
C {lab_pin.sym} 2080 1100 0 0 {name=l142 sig_type=std_logic lab=BD3}
C {lab_pin.sym} 2120 1130 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1100 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {output} 2140 1140 0 0 0.2 0.2 {layer=8}
T {estimated wire loads, removed once drawn} 0 1360 0 0 0.3 0.3 {}
C {capa.sym} 0 1420 0 0 {name=Cw0 m=1 value=18f}
C {lab_pin.sym} 0 1390 0 1 {name=l145 sig_type=std_logic lab=BA}
C {lab_pin.sym} 0 1450 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {capa.sym} 120 1420 0 0 {name=Cw1 m=1 value=11f}
C {lab_pin.sym} 120 1390 0 1 {name=l147 sig_type=std_logic lab=BD1}
C {lab_pin.sym} 120 1450 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {capa.sym} 240 1420 0 0 {name=Cw2 m=1 value=12f}
C {lab_pin.sym} 240 1390 0 1 {name=l149 sig_type=std_logic lab=BD2}
C {lab_pin.sym} 240 1450 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1420 0 0 {name=Cw3 m=1 value=10f}
C {lab_pin.sym} 360 1390 0 1 {name=l151 sig_type=std_logic lab=BD3}
C {lab_pin.sym} 360 1450 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {capa.sym} 480 1420 0 0 {name=Cw4 m=1 value=1.1f}
C {lab_pin.sym} 480 1390 0 1 {name=l153 sig_type=std_logic lab=BOTH}
C {lab_pin.sym} 480 1450 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {capa.sym} 600 1420 0 0 {name=Cw5 m=1 value=1.7f}
C {lab_pin.sym} 600 1390 0 1 {name=l155 sig_type=std_logic lab=CK}
C {lab_pin.sym} 600 1450 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {capa.sym} 720 1420 0 0 {name=Cw6 m=1 value=1.1f}
C {lab_pin.sym} 720 1390 0 1 {name=l157 sig_type=std_logic lab=EN}
C {lab_pin.sym} 720 1450 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {capa.sym} 840 1420 0 0 {name=Cw7 m=1 value=14f}
C {lab_pin.sym} 840 1390 0 1 {name=l159 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 840 1450 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {capa.sym} 960 1420 0 0 {name=Cw8 m=1 value=16f}
C {lab_pin.sym} 960 1390 0 1 {name=l161 sig_type=std_logic lab=EX}
C {lab_pin.sym} 960 1450 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 1420 0 0 {name=Cw9 m=1 value=17f}
C {lab_pin.sym} 1080 1390 0 1 {name=l163 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1080 1450 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 1420 0 0 {name=Cw10 m=1 value=25f}
C {lab_pin.sym} 1200 1390 0 1 {name=l165 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 1200 1450 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 1420 0 0 {name=Cw11 m=1 value=17f}
C {lab_pin.sym} 1320 1390 0 1 {name=l167 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1320 1450 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {capa.sym} 0 1540 0 0 {name=Cw12 m=1 value=22f}
C {lab_pin.sym} 0 1510 0 1 {name=l169 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 0 1570 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {capa.sym} 120 1540 0 0 {name=Cw13 m=1 value=1.1f}
C {lab_pin.sym} 120 1510 0 1 {name=l171 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 120 1570 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {capa.sym} 240 1540 0 0 {name=Cw14 m=1 value=5f}
C {lab_pin.sym} 240 1510 0 1 {name=l173 sig_type=std_logic lab=NGN}
C {lab_pin.sym} 240 1570 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1540 0 0 {name=Cw15 m=1 value=5f}
C {lab_pin.sym} 360 1510 0 1 {name=l175 sig_type=std_logic lab=NGP}
C {lab_pin.sym} 360 1570 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {capa.sym} 480 1540 0 0 {name=Cw16 m=1 value=1.1f}
C {lab_pin.sym} 480 1510 0 1 {name=l177 sig_type=std_logic lab=NX1}
C {lab_pin.sym} 480 1570 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {capa.sym} 600 1540 0 0 {name=Cw17 m=1 value=1.1f}
C {lab_pin.sym} 600 1510 0 1 {name=l179 sig_type=std_logic lab=NX2}
C {lab_pin.sym} 600 1570 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {capa.sym} 720 1540 0 0 {name=Cw18 m=1 value=1.1f}
C {lab_pin.sym} 720 1510 0 1 {name=l181 sig_type=std_logic lab=PULSEN}
C {lab_pin.sym} 720 1570 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {capa.sym} 840 1540 0 0 {name=Cw19 m=1 value=1.1f}
C {lab_pin.sym} 840 1510 0 1 {name=l183 sig_type=std_logic lab=PULSEP}
C {lab_pin.sym} 840 1570 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {capa.sym} 960 1540 0 0 {name=Cw20 m=1 value=11f}
C {lab_pin.sym} 960 1510 0 1 {name=l185 sig_type=std_logic lab=PX}
C {lab_pin.sym} 960 1570 0 1 {name=l186 sig_type=std_logic lab=VSS}
