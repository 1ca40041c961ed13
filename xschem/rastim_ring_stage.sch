v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring stage, gated inverter with its reset devices and tap buffer} -160 -680 0 0 0.6 0.6 {}
T {gated inverter} -120 -580 0 0 0.3 0.3 {}
T {reset} 300 -580 0 0 0.3 0.3 {}
T {tap buffer} 640 -580 0 0 0.3 0.3 {}
T {Even stages tie CLEAR to RST and PRESETB to VDD, so they reset to 0. Odd stages tie CLEAR to VSS and PRESETB
to RSTB, so they reset to 1. The device held off matches the load of the other kind of stage.} -160 -560 0 0 0.22 0.22 {}
T {estimated wire loads, stripped for LVS} -120 540 0 0 0.3 0.3 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -160 -360 0 0 {name=p2 lab=ENB}
C {ipin.sym} -160 360 0 0 {name=p3 lab=ENI}
C {ipin.sym} 220 420 0 0 {name=p4 lab=CLEAR}
C {ipin.sym} 220 -420 0 0 {name=p5 lab=PRESETB}
C {opin.sym} 500 -120 0 0 {name=p6 lab=OUT}
C {opin.sym} 1120 0 0 0 {name=p7 lab=TAP}
C {iopin.sym} -160 -480 0 1 {name=p8 lab=VDD}
C {iopin.sym} -160 480 0 1 {name=p9 lab=VSS}
N -160 -480 1300 -480 {lab=VDD}
N -160 480 1300 480 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MPS l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.38e-12 ad=2.38e-12 ps=1.468e-05 pd=1.468e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MPI l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=8.5e-13 ad=8.5e-13 ps=5.68e-06 pd=5.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MNI l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MNS l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.38e-12 ad=2.38e-12 ps=1.468e-05 pd=1.468e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {supply switch as wide as
the NMOS one, so both sides
coast alike when frozen} 90 -390 0 0 0.2 0.2 {}
T {sets tau near 43 ps
with its switch} 90 -260 0 0 0.2 0.2 {}
T {rise and fall delays
within 1.5 ps} 90 220 0 0 0.2 0.2 {}
T {wide, to keep the
stack penalty small} 90 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -240 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 240 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l3 lab=P}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=N}
N -160 -360 -20 -360 {lab=ENB}
N -160 360 -20 360 {lab=ENI}
N -160 0 -60 0 {lab=IN}
N -60 -240 -60 240 {lab=IN}
N -60 -240 -20 -240 {lab=IN}
N -60 240 -20 240 {lab=IN}
N 20 -480 20 -390 {lab=VDD}
N 20 -390 20 -360 {lab=VDD}
N 20 -330 20 -300 {lab=P}
N 20 -300 20 -270 {lab=P}
N 20 -210 20 210 {lab=OUT}
N 20 270 20 300 {lab=N}
N 20 300 20 330 {lab=N}
N 20 390 20 480 {lab=VSS}
N 20 360 20 390 {lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 340 240 0 0 {name=MRN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -240 0 0 {name=MRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {presets to 1 within
1 ns at ss_cold from
any frozen state} 430 -270 0 0 0.2 0.2 {}
T {clears to 0, the stage
floats while EN is low} 430 220 0 0 0.2 0.2 {}
N 220 -420 300 -420 {lab=PRESETB}
N 300 -420 300 -240 {lab=PRESETB}
N 300 -240 320 -240 {lab=PRESETB}
N 220 420 300 420 {lab=CLEAR}
N 300 420 300 240 {lab=CLEAR}
N 300 240 320 240 {lab=CLEAR}
N 360 -480 360 -270 {lab=VDD}
N 360 -270 360 -240 {lab=VDD}
N 360 480 360 270 {lab=VSS}
N 360 270 360 240 {lab=VSS}
N 20 0 360 0 {lab=OUT}
N 360 -210 360 0 {lab=OUT}
N 360 0 360 210 {lab=OUT}
N 360 0 500 0 {lab=OUT}
N 500 0 640 0 {lab=OUT}
N 500 0 500 -120 {lab=OUT}

C {sg13g2_pr/sg13_lv_nmos.sym} 660 360 0 0 {name=MB1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -360 0 0 {name=MB1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=MB2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -360 0 0 {name=MB2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {minimum first buffer,
a small load on the ring} 750 -390 0 0 0.2 0.2 {}
T {minimum} 750 340 0 0 0.2 0.2 {}
T {drives three flip-flop
inputs, about 10 fF} 1090 -390 0 0 0.2 0.2 {}
T {half the PMOS} 1090 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 0 0 0 {name=l5 lab=B}
N 640 -360 640 360 {lab=OUT}
N 680 -480 680 -390 {lab=VDD}
N 680 -390 680 -360 {lab=VDD}
N 680 480 680 390 {lab=VSS}
N 680 390 680 360 {lab=VSS}
N 680 -330 680 330 {lab=B}
N 680 0 820 0 {lab=B}
N 820 0 980 0 {lab=B}
N 980 -360 980 360 {lab=B}
N 1020 -480 1020 -390 {lab=VDD}
N 1020 -390 1020 -360 {lab=VDD}
N 1020 480 1020 390 {lab=VSS}
N 1020 390 1020 360 {lab=VSS}
N 1020 -330 1020 330 {lab=TAP}
N 1020 0 1120 0 {lab=TAP}

C {capa.sym} -100 640 0 0 {name=Cw0 m=1 value=1.7f}
C {capa.sym} 60 640 0 0 {name=Cw1 m=1 value=1.1f}
C {capa.sym} 220 640 0 0 {name=Cw2 m=1 value=1.1f}
C {capa.sym} 380 640 0 0 {name=Cw3 m=1 value=2.9f}
C {capa.sym} 540 640 0 0 {name=Cw4 m=1 value=1.1f}
C {lab_pin.sym} -100 610 0 1 {name=l6 lab=B}
C {lab_pin.sym} 60 610 0 1 {name=l7 lab=N}
C {lab_pin.sym} 220 610 0 1 {name=l8 lab=P}
C {lab_pin.sym} 380 610 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 540 610 0 1 {name=l10 lab=TAP}
N -160 480 -160 670 {lab=VSS}
N -160 670 540 670 {lab=VSS}
