* One res_xhigh_po segment of 0.69 by 20 um
.subckt segment p VSS
X1 p VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
.ends
