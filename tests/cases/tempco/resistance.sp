res_xhigh_po segment resistance

.param vdd=3.3
xdut p 0 segment
itest 0 p dc 100n

.control
op
let r_ohm = v(p)/100n
print r_ohm
.endc

.end
