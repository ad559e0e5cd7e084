* Sheet value unlike any corner of the kit, to show that rs is read from the included file
.param sw_sky130_fd_pr__res_generic_po_rs = {48.2+corner_factor*0.0}
.param sw_sky130_fd_pr__res_xhigh_po_rs = {1234.0+corner_factor*100.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
