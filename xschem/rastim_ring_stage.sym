v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -120 0 -80 0 {}
L 4 80 -40 120 -40 {}
L 4 80 40 120 40 {}
L 4 -40 -120 -40 -100 {}
L 4 0 -120 0 -100 {}
L 4 40 -120 40 -100 {}
L 4 -40 100 -40 120 {}
L 4 0 100 0 120 {}
L 4 40 100 40 120 {}
L 4 -30 -20 -30 20 {}
L 4 -30 -20 10 0 {}
L 4 -30 20 10 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IN dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=ENB dir=in}
B 5 -2.5 117.5 2.5 122.5 {name=ENI dir=in}
B 5 37.5 117.5 42.5 122.5 {name=CLEAR dir=in}
B 5 37.5 -122.5 42.5 -117.5 {name=PRESETB dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=OUT dir=out}
B 5 117.5 37.5 122.5 42.5 {name=TAP dir=out}
B 5 -42.5 -122.5 -37.5 -117.5 {name=VDD dir=inout}
B 5 -42.5 117.5 -37.5 122.5 {name=VSS dir=inout}
T {@symname} -75 -150 0 0 0.2 0.2 {}
T {@name} -75 75 0 0 0.2 0.2 {}
T {IN} -75 -6 0 0 0.15 0.15 {}
T {OUT} 75 -46 0 1 0.15 0.15 {}
T {TAP} 75 34 0 1 0.15 0.15 {}
T {VDD} -40 -95 1 0 0.12 0.12 {}
T {ENB} 0 -95 1 0 0.12 0.12 {}
T {PRESETB} 40 -95 1 0 0.12 0.12 {}
T {VSS} -45 95 3 0 0.12 0.12 {}
T {ENI} -5 95 3 0 0.12 0.12 {}
T {CLEAR} 35 95 3 0 0.12 0.12 {}
