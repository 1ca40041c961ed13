v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 -100 -20 -80 {}
L 4 20 -100 20 -80 {}
L 4 -20 80 -20 100 {}
L 4 20 80 20 100 {}
L 4 -20 -15 -20 15 {}
L 4 -20 -15 10 0 {}
L 4 -20 15 10 0 {}
L 4 10 0 15 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 17.5 -102.5 22.5 -97.5 {name=VBP dir=in}
B 5 17.5 97.5 22.5 102.5 {name=VBN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VDD dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=VSS dir=inout}
T {@symname} -55 -125 0 0 0.15 0.15 {}
T {@name} -55 60 0 0 0.15 0.15 {}
T {VDD} -20 -75 1 0 0.1 0.1 {}
T {VBP} 20 -75 1 0 0.1 0.1 {}
T {VSS} -25 75 3 0 0.1 0.1 {}
T {VBN} 15 75 3 0 0.1 0.1 {}
