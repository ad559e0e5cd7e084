* One n-diffusion segment of 1 by 40 um, beside a shorted res_xhigh_po that the bench must also find
.subckt segment p VSS
X1 p VSS VSS sky130_fd_pr__res_generic_nd__hv w=1 l=40
X2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=20
.ends
