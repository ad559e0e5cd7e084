* One res_xhigh_po as Magic extracts it, one as xschem writes it, one split over a continuation
.subckt two_forms a b c VSS
X1 a b VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
XR2 b c VSS sky130_fd_pr__res_xhigh_po W=0.69 L=39.6 mult=1 m=1
XR3 c VSS VSS sky130_fd_pr__res_xhigh_po
+ W=0.69 L=10 mult=1
XM1 a a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=14 W=16 nf=16
.ends
