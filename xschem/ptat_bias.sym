v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xbias"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VB dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VCG dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -70 -10 0 0 0.3 0.3 {}
T {@name} 85 -65 0 0 0.2 0.2 {}
T {VB} 75 -27 0 1 0.2 0.2 {}
T {VCG} 75 13 0 1 0.2 0.2 {}
T {VDD} 5 -37 0 0 0.2 0.2 {}
T {VSS} 5 23 0 0 0.2 0.2 {}
