* supply current stand-in of apf
.subckt apf IN OUT VDD VSS

* set the bias node as a share of VDD
evb vb VSS VDD VSS {bias_share}

* load the pins
rin IN VSS 10k
rout OUT VSS 1meg
idd VDD VSS {idd}
.ends
