v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xcore"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VB dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VCG dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -40 -15 0 0 0.3 0.3 {}
T {@name} 85 -85 0 0 0.2 0.2 {}
T {IN} -75 -27 0 0 0.2 0.2 {}
T {OUT} 75 -27 0 1 0.2 0.2 {}
T {VB} -75 13 0 0 0.2 0.2 {}
T {VCG} -75 33 0 0 0.2 0.2 {}
T {VDD} 5 -57 0 0 0.2 0.2 {}
T {VSS} 5 43 0 0 0.2 0.2 {}
