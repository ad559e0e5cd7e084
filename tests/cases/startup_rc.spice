* RC start-up stand-in of apf
.subckt apf IN OUT VDD VSS

* charge the bias node from VDD
rbias VDD vb {bias_ohm}
cbias vb VSS {bias_farad}

* load the pins
rin IN VSS 10k
rout OUT VSS 1meg
.ends
