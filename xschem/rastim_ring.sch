v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gated ring, 13 stages with switches at the rails and equal tap buffers} 0 -1780 0 0 0.6 0.6 {}
T {ENB for the PMOS switches, three inverters} 240 -1600 0 0 0.3 0.3 {}
T {ENI for the NMOS switches, four inverters} 1240 -1600 0 0 0.3 0.3 {}
T {RST complement} 2540 -1600 0 0 0.3 0.3 {}
T {ring of 13 stages, even stages reset to 0 and odd stages to 1} 240 -420 0 0 0.3 0.3 {}
T {VBN and VBP stay in the port list but are unused, because the ring runs unstarved.} 3000 -1300 0 0 0.25 0.25 {}
T {estimated wire loads, stripped for LVS} 160 340 0 0 0.3 0.3 {}
C {ipin.sym} 200 -1000 0 0 {name=p1 lab=EN}
C {ipin.sym} 160 160 0 0 {name=p2 lab=RST}
C {ipin.sym} 3100 -1200 0 0 {name=p3 lab=VBN}
C {ipin.sym} 3300 -1200 0 0 {name=p4 lab=VBP}
C {opin.sym} 540 40 0 0 {name=p5 lab=TAP0}
C {opin.sym} 900 40 0 0 {name=p6 lab=TAP1}
C {opin.sym} 1260 40 0 0 {name=p7 lab=TAP2}
C {opin.sym} 1620 40 0 0 {name=p8 lab=TAP3}
C {opin.sym} 1980 40 0 0 {name=p9 lab=TAP4}
C {opin.sym} 2340 40 0 0 {name=p10 lab=TAP5}
C {opin.sym} 2700 40 0 0 {name=p11 lab=TAP6}
C {opin.sym} 3060 40 0 0 {name=p12 lab=TAP7}
C {opin.sym} 3420 40 0 0 {name=p13 lab=TAP8}
C {opin.sym} 3780 40 0 0 {name=p14 lab=TAP9}
C {opin.sym} 4140 40 0 0 {name=p15 lab=TAP10}
C {opin.sym} 4500 40 0 0 {name=p16 lab=TAP11}
C {opin.sym} 4860 40 0 0 {name=p17 lab=TAP12}
C {iopin.sym} 0 -1480 0 1 {name=p18 lab=VDD}
C {iopin.sym} 40 450 0 1 {name=p19 lab=VSS}
N 0 -1480 2900 -1480 {lab=VDD}
N 40 -520 2900 -520 {lab=VSS}
N 0 -1480 0 -240 {lab=VDD}
N 0 -240 4800 -240 {lab=VDD}
N 40 -520 40 450 {lab=VSS}
N 40 240 4800 240 {lab=VSS}
N 160 -200 4800 -200 {lab=ENB}
N 160 -160 4800 -160 {lab=RSTB}
N 160 160 4800 160 {lab=RST}
N 160 200 4800 200 {lab=ENI}
C {lab_pin.sym} 160 -200 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} 160 -160 0 0 {name=l2 lab=RSTB}
C {lab_pin.sym} 160 200 0 0 {name=l3 lab=ENI}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 -640 0 0 {name=MEP1N l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.46e-13 ad=6.46e-13 ps=4.48e-06 pd=4.48e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1360 0 0 {name=MEP1P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -640 0 0 {name=MEP2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1360 0 0 {name=MEP2P l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.176e-12 ad=2.176e-12 ps=1.348e-05 pd=1.348e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -640 0 0 {name=MEP3N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1360 0 0 {name=MEP3P l=0.13u w=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02e-11 ad=1.02e-11 ps=6.068e-05 pd=6.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {its ratios set the
edges of ENB against
those of ENI} 390 -1390 0 0 0.2 0.2 {}
T {EN sees both first
stages, 18 fF in all} 390 -660 0 0 0.2 0.2 {}
T {taper} 690 -1390 0 0 0.2 0.2 {}
T {taper} 690 -660 0 0 0.2 0.2 {}
T {wide pull-up, because
the switch channels
slow the rising edge} 990 -1390 0 0 0.2 0.2 {}
T {drives 91 um of PMOS
switch gates} 990 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 450 -1000 0 0 {name=l4 lab=EP1}
C {lab_pin.sym} 750 -1000 0 0 {name=l5 lab=EP2}
C {lab_pin.sym} 1040 -1000 0 1 {name=l6 lab=ENB}
N 200 -1000 280 -1000 {lab=EN}
N 280 -1360 280 -640 {lab=EN}
N 320 -1480 320 -1390 {lab=VDD}
N 320 -1390 320 -1360 {lab=VDD}
N 320 -520 320 -610 {lab=VSS}
N 320 -610 320 -640 {lab=VSS}
N 320 -1330 320 -670 {lab=EP1}
N 320 -1000 450 -1000 {lab=EP1}
N 450 -1000 580 -1000 {lab=EP1}
N 580 -1360 580 -640 {lab=EP1}
N 620 -1480 620 -1390 {lab=VDD}
N 620 -1390 620 -1360 {lab=VDD}
N 620 -520 620 -610 {lab=VSS}
N 620 -610 620 -640 {lab=VSS}
N 620 -1330 620 -670 {lab=EP2}
N 620 -1000 750 -1000 {lab=EP2}
N 750 -1000 880 -1000 {lab=EP2}
N 880 -1360 880 -640 {lab=EP2}
N 920 -1480 920 -1390 {lab=VDD}
N 920 -1390 920 -1360 {lab=VDD}
N 920 -520 920 -610 {lab=VSS}
N 920 -610 920 -640 {lab=VSS}
N 920 -1330 920 -670 {lab=ENB}
N 920 -1000 1040 -1000 {lab=ENB}

C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -640 0 0 {name=MEN1N l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.46e-13 ad=6.46e-13 ps=4.48e-06 pd=4.48e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -1360 0 0 {name=MEN1P l=0.13u w=3.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.292e-12 ad=1.292e-12 ps=8.28e-06 pd=8.28e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -640 0 0 {name=MEN2N l=0.13u w=3.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.292e-12 ad=1.292e-12 ps=8.28e-06 pd=8.28e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1360 0 0 {name=MEN2P l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.55e-12 ad=2.55e-12 ps=1.568e-05 pd=1.568e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -640 0 0 {name=MEN3N l=0.13u w=5.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.87e-12 ad=1.87e-12 ps=1.168e-05 pd=1.168e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -1360 0 0 {name=MEN3P l=0.13u w=11u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.74e-12 ad=3.74e-12 ps=2.268e-05 pd=2.268e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -640 0 0 {name=MEN4N l=0.13u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.06e-12 ad=3.06e-12 ps=1.868e-05 pd=1.868e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1360 0 0 {name=MEN4P l=0.13u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.12e-12 ad=6.12e-12 ps=3.668e-05 pd=3.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {taper} 1390 -1390 0 0 0.2 0.2 {}
T {four stages here against
three on ENB give
equal delay} 1390 -660 0 0 0.2 0.2 {}
T {taper} 1690 -1390 0 0 0.2 0.2 {}
T {taper} 1690 -660 0 0 0.2 0.2 {}
T {taper} 1990 -1390 0 0 0.2 0.2 {}
T {taper} 1990 -660 0 0 0.2 0.2 {}
T {with MEP3P, both lines
turn on 8 ps sooner than
they turn off, so a window
W counts W/tau} 2290 -1390 0 0 0.2 0.2 {}
T {drives 91 um of NMOS
switch gates} 2290 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -1000 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 1450 -1000 0 0 {name=l8 lab=EN1}
C {lab_pin.sym} 1750 -1000 0 0 {name=l9 lab=EN2}
C {lab_pin.sym} 2050 -1000 0 0 {name=l10 lab=EN3}
C {lab_pin.sym} 2340 -1000 0 1 {name=l11 lab=ENI}
N 1200 -1000 1280 -1000 {lab=EN}
N 1280 -1360 1280 -640 {lab=EN}
N 1320 -1480 1320 -1390 {lab=VDD}
N 1320 -1390 1320 -1360 {lab=VDD}
N 1320 -520 1320 -610 {lab=VSS}
N 1320 -610 1320 -640 {lab=VSS}
N 1320 -1330 1320 -670 {lab=EN1}
N 1320 -1000 1450 -1000 {lab=EN1}
N 1450 -1000 1580 -1000 {lab=EN1}
N 1580 -1360 1580 -640 {lab=EN1}
N 1620 -1480 1620 -1390 {lab=VDD}
N 1620 -1390 1620 -1360 {lab=VDD}
N 1620 -520 1620 -610 {lab=VSS}
N 1620 -610 1620 -640 {lab=VSS}
N 1620 -1330 1620 -670 {lab=EN2}
N 1620 -1000 1750 -1000 {lab=EN2}
N 1750 -1000 1880 -1000 {lab=EN2}
N 1880 -1360 1880 -640 {lab=EN2}
N 1920 -1480 1920 -1390 {lab=VDD}
N 1920 -1390 1920 -1360 {lab=VDD}
N 1920 -520 1920 -610 {lab=VSS}
N 1920 -610 1920 -640 {lab=VSS}
N 1920 -1330 1920 -670 {lab=EN3}
N 1920 -1000 2050 -1000 {lab=EN3}
N 2050 -1000 2180 -1000 {lab=EN3}
N 2180 -1360 2180 -640 {lab=EN3}
N 2220 -1480 2220 -1390 {lab=VDD}
N 2220 -1390 2220 -1360 {lab=VDD}
N 2220 -520 2220 -610 {lab=VSS}
N 2220 -610 2220 -640 {lab=VSS}
N 2220 -1330 2220 -670 {lab=ENI}
N 2220 -1000 2340 -1000 {lab=ENI}

C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -640 0 0 {name=MRSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -1360 0 0 {name=MRSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {drives six small gates} 2690 -1390 0 0 0.2 0.2 {}
T {drives six small gates} 2690 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 -1000 0 0 {name=l12 lab=RST}
C {lab_pin.sym} 2740 -1000 0 1 {name=l13 lab=RSTB}
N 2500 -1000 2580 -1000 {lab=RST}
N 2580 -1360 2580 -640 {lab=RST}
N 2620 -1480 2620 -1390 {lab=VDD}
N 2620 -1390 2620 -1360 {lab=VDD}
N 2620 -520 2620 -610 {lab=VSS}
N 2620 -610 2620 -640 {lab=VSS}
N 2620 -1330 2620 -670 {lab=RSTB}
N 2620 -1000 2740 -1000 {lab=RSTB}

C {rastim_ring_stage.sym} 400 0 0 0 {name=x0}
N 360 -120 360 -240 {lab=VDD}
N 400 -120 400 -200 {lab=ENB}
N 440 -120 440 -240 {lab=VDD}
N 360 120 360 240 {lab=VSS}
N 400 120 400 200 {lab=ENI}
N 440 120 440 160 {lab=RST}
N 520 40 540 40 {lab=TAP0}
N 520 -40 580 -40 {lab=S0}
N 580 -40 580 0 {lab=S0}
N 580 0 640 0 {lab=S0}
C {lab_pin.sym} 580 0 0 1 {name=l20 lab=S0}

C {rastim_ring_stage.sym} 760 0 0 0 {name=x1}
N 720 -120 720 -240 {lab=VDD}
N 760 -120 760 -200 {lab=ENB}
N 800 -120 800 -160 {lab=RSTB}
N 720 120 720 240 {lab=VSS}
N 760 120 760 200 {lab=ENI}
N 800 120 800 240 {lab=VSS}
N 880 40 900 40 {lab=TAP1}
N 880 -40 940 -40 {lab=S1}
N 940 -40 940 0 {lab=S1}
N 940 0 1000 0 {lab=S1}
C {lab_pin.sym} 940 0 0 1 {name=l21 lab=S1}

C {rastim_ring_stage.sym} 1120 0 0 0 {name=x2}
N 1080 -120 1080 -240 {lab=VDD}
N 1120 -120 1120 -200 {lab=ENB}
N 1160 -120 1160 -240 {lab=VDD}
N 1080 120 1080 240 {lab=VSS}
N 1120 120 1120 200 {lab=ENI}
N 1160 120 1160 160 {lab=RST}
N 1240 40 1260 40 {lab=TAP2}
N 1240 -40 1300 -40 {lab=S2}
N 1300 -40 1300 0 {lab=S2}
N 1300 0 1360 0 {lab=S2}
C {lab_pin.sym} 1300 0 0 1 {name=l22 lab=S2}

C {rastim_ring_stage.sym} 1480 0 0 0 {name=x3}
N 1440 -120 1440 -240 {lab=VDD}
N 1480 -120 1480 -200 {lab=ENB}
N 1520 -120 1520 -160 {lab=RSTB}
N 1440 120 1440 240 {lab=VSS}
N 1480 120 1480 200 {lab=ENI}
N 1520 120 1520 240 {lab=VSS}
N 1600 40 1620 40 {lab=TAP3}
N 1600 -40 1660 -40 {lab=S3}
N 1660 -40 1660 0 {lab=S3}
N 1660 0 1720 0 {lab=S3}
C {lab_pin.sym} 1660 0 0 1 {name=l23 lab=S3}

C {rastim_ring_stage.sym} 1840 0 0 0 {name=x4}
N 1800 -120 1800 -240 {lab=VDD}
N 1840 -120 1840 -200 {lab=ENB}
N 1880 -120 1880 -240 {lab=VDD}
N 1800 120 1800 240 {lab=VSS}
N 1840 120 1840 200 {lab=ENI}
N 1880 120 1880 160 {lab=RST}
N 1960 40 1980 40 {lab=TAP4}
N 1960 -40 2020 -40 {lab=S4}
N 2020 -40 2020 0 {lab=S4}
N 2020 0 2080 0 {lab=S4}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=S4}

C {rastim_ring_stage.sym} 2200 0 0 0 {name=x5}
N 2160 -120 2160 -240 {lab=VDD}
N 2200 -120 2200 -200 {lab=ENB}
N 2240 -120 2240 -160 {lab=RSTB}
N 2160 120 2160 240 {lab=VSS}
N 2200 120 2200 200 {lab=ENI}
N 2240 120 2240 240 {lab=VSS}
N 2320 40 2340 40 {lab=TAP5}
N 2320 -40 2380 -40 {lab=S5}
N 2380 -40 2380 0 {lab=S5}
N 2380 0 2440 0 {lab=S5}
C {lab_pin.sym} 2380 0 0 1 {name=l25 lab=S5}

C {rastim_ring_stage.sym} 2560 0 0 0 {name=x6}
N 2520 -120 2520 -240 {lab=VDD}
N 2560 -120 2560 -200 {lab=ENB}
N 2600 -120 2600 -240 {lab=VDD}
N 2520 120 2520 240 {lab=VSS}
N 2560 120 2560 200 {lab=ENI}
N 2600 120 2600 160 {lab=RST}
N 2680 40 2700 40 {lab=TAP6}
N 2680 -40 2740 -40 {lab=S6}
N 2740 -40 2740 0 {lab=S6}
N 2740 0 2800 0 {lab=S6}
C {lab_pin.sym} 2740 0 0 1 {name=l26 lab=S6}

C {rastim_ring_stage.sym} 2920 0 0 0 {name=x7}
N 2880 -120 2880 -240 {lab=VDD}
N 2920 -120 2920 -200 {lab=ENB}
N 2960 -120 2960 -160 {lab=RSTB}
N 2880 120 2880 240 {lab=VSS}
N 2920 120 2920 200 {lab=ENI}
N 2960 120 2960 240 {lab=VSS}
N 3040 40 3060 40 {lab=TAP7}
N 3040 -40 3100 -40 {lab=S7}
N 3100 -40 3100 0 {lab=S7}
N 3100 0 3160 0 {lab=S7}
C {lab_pin.sym} 3100 0 0 1 {name=l27 lab=S7}

C {rastim_ring_stage.sym} 3280 0 0 0 {name=x8}
N 3240 -120 3240 -240 {lab=VDD}
N 3280 -120 3280 -200 {lab=ENB}
N 3320 -120 3320 -240 {lab=VDD}
N 3240 120 3240 240 {lab=VSS}
N 3280 120 3280 200 {lab=ENI}
N 3320 120 3320 160 {lab=RST}
N 3400 40 3420 40 {lab=TAP8}
N 3400 -40 3460 -40 {lab=S8}
N 3460 -40 3460 0 {lab=S8}
N 3460 0 3520 0 {lab=S8}
C {lab_pin.sym} 3460 0 0 1 {name=l28 lab=S8}

C {rastim_ring_stage.sym} 3640 0 0 0 {name=x9}
N 3600 -120 3600 -240 {lab=VDD}
N 3640 -120 3640 -200 {lab=ENB}
N 3680 -120 3680 -160 {lab=RSTB}
N 3600 120 3600 240 {lab=VSS}
N 3640 120 3640 200 {lab=ENI}
N 3680 120 3680 240 {lab=VSS}
N 3760 40 3780 40 {lab=TAP9}
N 3760 -40 3820 -40 {lab=S9}
N 3820 -40 3820 0 {lab=S9}
N 3820 0 3880 0 {lab=S9}
C {lab_pin.sym} 3820 0 0 1 {name=l29 lab=S9}

C {rastim_ring_stage.sym} 4000 0 0 0 {name=x10}
N 3960 -120 3960 -240 {lab=VDD}
N 4000 -120 4000 -200 {lab=ENB}
N 4040 -120 4040 -240 {lab=VDD}
N 3960 120 3960 240 {lab=VSS}
N 4000 120 4000 200 {lab=ENI}
N 4040 120 4040 160 {lab=RST}
N 4120 40 4140 40 {lab=TAP10}
N 4120 -40 4180 -40 {lab=S10}
N 4180 -40 4180 0 {lab=S10}
N 4180 0 4240 0 {lab=S10}
C {lab_pin.sym} 4180 0 0 1 {name=l30 lab=S10}

C {rastim_ring_stage.sym} 4360 0 0 0 {name=x11}
N 4320 -120 4320 -240 {lab=VDD}
N 4360 -120 4360 -200 {lab=ENB}
N 4400 -120 4400 -160 {lab=RSTB}
N 4320 120 4320 240 {lab=VSS}
N 4360 120 4360 200 {lab=ENI}
N 4400 120 4400 240 {lab=VSS}
N 4480 40 4500 40 {lab=TAP11}
N 4480 -40 4540 -40 {lab=S11}
N 4540 -40 4540 0 {lab=S11}
N 4540 0 4600 0 {lab=S11}
C {lab_pin.sym} 4540 0 0 1 {name=l31 lab=S11}

C {rastim_ring_stage.sym} 4720 0 0 0 {name=x12}
N 4680 -120 4680 -240 {lab=VDD}
N 4720 -120 4720 -200 {lab=ENB}
N 4760 -120 4760 -240 {lab=VDD}
N 4680 120 4680 240 {lab=VSS}
N 4720 120 4720 200 {lab=ENI}
N 4760 120 4760 160 {lab=RST}
N 4840 40 4860 40 {lab=TAP12}
N 4840 -40 4900 -40 {lab=S12}
N 4900 -40 4900 -320 {lab=S12}
N 4900 -320 220 -320 {lab=S12}
N 220 -320 220 0 {lab=S12}
N 220 0 280 0 {lab=S12}
C {lab_pin.sym} 4900 -40 0 1 {name=l32 lab=S12}

C {capa.sym} 200 420 0 0 {name=Cw0 m=1 value=1.7f}
C {capa.sym} 340 420 0 0 {name=Cw1 m=1 value=1.7f}
C {capa.sym} 480 420 0 0 {name=Cw2 m=1 value=1.7f}
C {capa.sym} 620 420 0 0 {name=Cw3 m=1 value=1.7f}
C {capa.sym} 760 420 0 0 {name=Cw4 m=1 value=5f}
C {capa.sym} 900 420 0 0 {name=Cw5 m=1 value=5f}
C {capa.sym} 1040 420 0 0 {name=Cw6 m=1 value=1.7f}
C {capa.sym} 1180 420 0 0 {name=Cw7 m=1 value=1.7f}
C {capa.sym} 1320 420 0 0 {name=Cw8 m=1 value=3.2f}
C {capa.sym} 1460 420 0 0 {name=Cw9 m=1 value=2.9f}
C {lab_pin.sym} 200 390 0 1 {name=l40 lab=EN}
C {lab_pin.sym} 340 390 0 1 {name=l41 lab=EN1}
C {lab_pin.sym} 480 390 0 1 {name=l42 lab=EN2}
C {lab_pin.sym} 620 390 0 1 {name=l43 lab=EN3}
C {lab_pin.sym} 760 390 0 1 {name=l44 lab=ENB}
C {lab_pin.sym} 900 390 0 1 {name=l45 lab=ENI}
C {lab_pin.sym} 1040 390 0 1 {name=l46 lab=EP1}
C {lab_pin.sym} 1180 390 0 1 {name=l47 lab=EP2}
C {lab_pin.sym} 1320 390 0 1 {name=l48 lab=RST}
C {lab_pin.sym} 1460 390 0 1 {name=l49 lab=RSTB}
N 40 450 1460 450 {lab=VSS}
