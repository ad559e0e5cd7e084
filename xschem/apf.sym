v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xapf"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -20 -10 0 0 0.3 0.3 {}
T {@name} 85 -65 0 0 0.2 0.2 {}
T {IN} -75 -7 0 0 0.2 0.2 {}
T {OUT} 75 -7 0 1 0.2 0.2 {}
T {VDD} 5 -37 0 0 0.2 0.2 {}
T {VSS} 5 23 0 0 0.2 0.2 {}
