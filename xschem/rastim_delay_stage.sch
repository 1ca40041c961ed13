v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay stage, starved inverter} -160 -640 0 0 0.6 0.6 {}
T {estimated wire loads, stripped for LVS} -120 540 0 0 0.3 0.3 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -160 -360 0 0 {name=p2 lab=VBP}
C {ipin.sym} -160 360 0 0 {name=p3 lab=VBN}
C {opin.sym} 160 0 0 0 {name=p4 lab=OUT}
C {iopin.sym} -160 -480 0 1 {name=p5 lab=VDD}
C {iopin.sym} -160 480 0 1 {name=p6 lab=VSS}
N -160 -480 400 -480 {lab=VDD}
N -160 480 400 480 {lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MSA l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MSC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MSD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {about 40 uA from VBP,
so the delay tracks
the cores} 90 -390 0 0 0.2 0.2 {}
T {switch} 90 -260 0 0 0.2 0.2 {}
T {switch} 90 220 0 0 0.2 0.2 {}
T {about 40 uA from VBN} 90 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -240 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 240 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l3 lab=P}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=N}
N -160 -360 -20 -360 {lab=VBP}
N -160 360 -20 360 {lab=VBN}
N -160 0 -60 0 {lab=IN}
N -60 -240 -60 240 {lab=IN}
N -60 -240 -20 -240 {lab=IN}
N -60 240 -20 240 {lab=IN}
N 20 -480 20 -390 {lab=VDD}
N 20 -390 20 -360 {lab=VDD}
N 20 -330 20 -300 {lab=P}
N 20 -300 20 -270 {lab=P}
N 20 -210 20 210 {lab=OUT}
N 20 0 160 0 {lab=OUT}
N 20 270 20 300 {lab=N}
N 20 300 20 330 {lab=N}
N 20 390 20 480 {lab=VSS}
N 20 360 20 390 {lab=VSS}

C {capa.sym} -100 640 0 0 {name=Cw0 m=1 value=1.1f}
C {capa.sym} 60 640 0 0 {name=Cw1 m=1 value=1.1f}
C {lab_pin.sym} -100 610 0 1 {name=l5 lab=N}
C {lab_pin.sym} 60 610 0 1 {name=l6 lab=P}
N -160 480 -160 670 {lab=VSS}
N -160 670 60 670 {lab=VSS}
