* A cell with no res_xhigh_po
.subckt no_resistor a VSS
XM1 a a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=14 W=16 nf=16
.ends
