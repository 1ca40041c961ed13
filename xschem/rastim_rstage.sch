v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rastim_rstage} 0 -200 0 0 0.6 0.6 {}
T {Written by tools/draw_schematic.py from xschem/src/rastim_rstage.cells; edit that table.} 0 -140 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=CKD}
C {ipin.sym} -300 30 0 0 {name=p1 lab=VIN}
C {ipin.sym} -300 60 0 0 {name=p2 lab=VBN}
C {ipin.sym} -300 90 0 0 {name=p3 lab=VBP}
C {ipin.sym} -300 120 0 0 {name=p4 lab=RANGE}
C {opin.sym} -300 150 0 0 {name=p5 lab=B}
C {iopin.sym} -300 180 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 210 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCKP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=CKDB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {drives about 19 fF of drawn wire to the NOR2} 40 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MCKN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=CKDB}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {inverter} 460 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MGS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 30 0 1 {name=l9 sig_type=std_logic lab=GS1}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=CKDB}
C {lab_pin.sym} 860 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {NOR2 series pair, wide on the clock side} 880 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MGS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 30 0 1 {name=l13 sig_type=std_logic lab=GSW}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 sig_type=std_logic lab=GS1}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {NOR2 series pair} 1300 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MGS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=GSW}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=CKDB}
C {lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {NOR2} 1720 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MGS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=GSW}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {NOR2, ends the discharge once Y fires} 2140 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MGDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 250 0 1 {name=l25 sig_type=std_logic lab=GDM}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=GSW}
C {lab_pin.sym} 20 190 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 220 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {dump gate is the complement of GSW} 40 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MGDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 190 0 1 {name=l29 sig_type=std_logic lab=GDM}
C {lab_pin.sym} 400 220 0 0 {name=l30 sig_type=std_logic lab=GSW}
C {lab_pin.sym} 440 250 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 220 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {turns the dump device off fast, so no current is lost at the start} 460 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MPB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 250 0 1 {name=l33 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 820 220 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 860 190 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 220 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {limits the precharge current to about 40 uA} 880 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 220 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 250 0 1 {name=l37 sig_type=std_logic lab=X}
C {lab_pin.sym} 1240 220 0 0 {name=l38 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 1280 190 0 1 {name=l39 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1280 220 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {precharge switch, off while CKD is high} 1300 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 220 0 0 {name=MSW l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 190 0 1 {name=l41 sig_type=std_logic lab=X}
C {lab_pin.sym} 1660 220 0 0 {name=l42 sig_type=std_logic lab=GSW}
C {lab_pin.sym} 1700 250 0 1 {name=l43 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1700 220 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {steers the starving current into X until Y fires, long for matching} 1720 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=MSD l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 190 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 220 0 0 {name=l46 sig_type=std_logic lab=GDM}
C {lab_pin.sym} 2120 250 0 1 {name=l47 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2120 220 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {dumps it to VDD otherwise, so TAIL never follows X to ground and kicks neither VIN nor VBN} 2140 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MIN l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 410 0 1 {name=l49 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 470 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {input device, 16 um2 for matching, about 11 uA at 0.85 V} 40 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 440 0 0 {name=MFX l=8u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 410 0 1 {name=l53 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 400 440 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 440 470 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 440 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {fixed share, 15 uA, more than half of the current so the cubic term stays small} 460 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 840 440 0 0 {name=CL model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 840 410 0 1 {name=l57 sig_type=std_logic lab=X}
C {lab_pin.sym} 840 470 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {10 fF MIM, with the gates and junctions t0 near 1.2 ns and 2.8 ps/mV} 880 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1260 440 0 0 {name=CR model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 410 0 1 {name=l59 sig_type=std_logic lab=X}
C {lab_pin.sym} 1260 470 0 1 {name=l60 sig_type=std_logic lab=XR}
T {wide-range extra load, 19 fF, 1.37 times the narrow load in total} 1300 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 440 0 0 {name=MRG l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 410 0 1 {name=l61 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1660 440 0 0 {name=l62 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 1700 470 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 440 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {connects the extra load when RANGE is high} 1720 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=MK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 410 0 1 {name=l65 sig_type=std_logic lab=X}
C {lab_pin.sym} 2080 440 0 0 {name=l66 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2120 470 0 1 {name=l67 sig_type=std_logic lab=K}
C {lab_pin.sym} 2120 440 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {pulls X to ground once Y fires, so the edge regenerates and Y moves fast} 2140 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 630 0 1 {name=l69 sig_type=std_logic lab=K}
C {lab_pin.sym} -20 660 0 0 {name=l70 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 20 690 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {released while CKD is low so that the precharge wins} 40 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 660 0 0 {name=MI1P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 690 0 1 {name=l73 sig_type=std_logic lab=Y}
C {lab_pin.sym} 400 660 0 0 {name=l74 sig_type=std_logic lab=X}
C {lab_pin.sym} 440 630 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 660 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {long devices cut threshold mismatch on the slow ramp} 460 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 660 0 0 {name=MI1N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 630 0 1 {name=l77 sig_type=std_logic lab=Y}
C {lab_pin.sym} 820 660 0 0 {name=l78 sig_type=std_logic lab=X}
C {lab_pin.sym} 860 690 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 660 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {1 um2, its threshold mismatch sets part of the offset} 880 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 660 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 690 0 1 {name=l81 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1240 660 0 0 {name=l82 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1280 630 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 660 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {same load on Y as in the F stage} 1300 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 660 0 0 {name=MI2N l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 630 0 1 {name=l85 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1660 660 0 0 {name=l86 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1700 690 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 660 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {long NMOS, its threshold on the rising Y sets part of the offset} 1720 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 660 0 0 {name=MI3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 690 0 1 {name=l89 sig_type=std_logic lab=B}
C {lab_pin.sym} 2080 660 0 0 {name=l90 sig_type=std_logic lab=Z}
C {lab_pin.sym} 2120 630 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 660 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {output inverter drives the XNOR and about 10 fF of drawn wire} 2140 700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MI3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 850 0 1 {name=l93 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 880 0 0 {name=l94 sig_type=std_logic lab=Z}
C {lab_pin.sym} 20 910 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {output inverter} 40 920 0 0 0.2 0.2 {layer=8}
T {estimated wire loads, removed once drawn} 0 1140 0 0 0.3 0.3 {}
C {capa.sym} 0 1200 0 0 {name=Cw0 m=1 value=1.1f}
C {lab_pin.sym} 0 1170 0 1 {name=l97 sig_type=std_logic lab=B}
C {lab_pin.sym} 0 1230 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {capa.sym} 120 1200 0 0 {name=Cw1 m=1 value=1.7f}
C {lab_pin.sym} 120 1170 0 1 {name=l99 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 120 1230 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {capa.sym} 240 1200 0 0 {name=Cw2 m=1 value=1.7f}
C {lab_pin.sym} 240 1170 0 1 {name=l101 sig_type=std_logic lab=CKDB}
C {lab_pin.sym} 240 1230 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1200 0 0 {name=Cw3 m=1 value=1.4f}
C {lab_pin.sym} 360 1170 0 1 {name=l103 sig_type=std_logic lab=GDM}
C {lab_pin.sym} 360 1230 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {capa.sym} 480 1200 0 0 {name=Cw4 m=1 value=1.1f}
C {lab_pin.sym} 480 1170 0 1 {name=l105 sig_type=std_logic lab=GS1}
C {lab_pin.sym} 480 1230 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {capa.sym} 600 1200 0 0 {name=Cw5 m=1 value=2.3f}
C {lab_pin.sym} 600 1170 0 1 {name=l107 sig_type=std_logic lab=GSW}
C {lab_pin.sym} 600 1230 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {capa.sym} 720 1200 0 0 {name=Cw6 m=1 value=1.1f}
C {lab_pin.sym} 720 1170 0 1 {name=l109 sig_type=std_logic lab=K}
C {lab_pin.sym} 720 1230 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {capa.sym} 840 1200 0 0 {name=Cw7 m=1 value=1.1f}
C {lab_pin.sym} 840 1170 0 1 {name=l111 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 840 1230 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {capa.sym} 960 1200 0 0 {name=Cw8 m=1 value=0.8f}
C {lab_pin.sym} 960 1170 0 1 {name=l113 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 960 1230 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 1200 0 0 {name=Cw9 m=1 value=1.7f}
C {lab_pin.sym} 1080 1170 0 1 {name=l115 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1080 1230 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 1200 0 0 {name=Cw10 m=1 value=0.8f}
C {lab_pin.sym} 1200 1170 0 1 {name=l117 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1200 1230 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 1200 0 0 {name=Cw11 m=1 value=0.8f}
C {lab_pin.sym} 1320 1170 0 1 {name=l119 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 1230 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {capa.sym} 0 1320 0 0 {name=Cw12 m=1 value=0.8f}
C {lab_pin.sym} 0 1290 0 1 {name=l121 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 0 1350 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {capa.sym} 120 1320 0 0 {name=Cw13 m=1 value=2.6f}
C {lab_pin.sym} 120 1290 0 1 {name=l123 sig_type=std_logic lab=X}
C {lab_pin.sym} 120 1350 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {capa.sym} 240 1320 0 0 {name=Cw14 m=1 value=1.1f}
C {lab_pin.sym} 240 1290 0 1 {name=l125 sig_type=std_logic lab=XR}
C {lab_pin.sym} 240 1350 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1320 0 0 {name=Cw15 m=1 value=2.6f}
C {lab_pin.sym} 360 1290 0 1 {name=l127 sig_type=std_logic lab=Y}
C {lab_pin.sym} 360 1350 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {capa.sym} 480 1320 0 0 {name=Cw16 m=1 value=1.7f}
C {lab_pin.sym} 480 1290 0 1 {name=l129 sig_type=std_logic lab=Z}
C {lab_pin.sym} 480 1350 0 1 {name=l130 sig_type=std_logic lab=VSS}
