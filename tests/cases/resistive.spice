* resistive stand-in of apf
.subckt apf IN OUT VDD VSS

* set the bias node as a share of VDD
evb vb VSS VDD VSS {bias_share}

* copy the input current to the output
rin IN VSS 10k
bout VSS OUT i = gain*1e-4*v(IN)

* leak the supply into the output
rsupply VDD OUT {supply_ohm}
.ends
