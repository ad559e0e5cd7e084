* resistor noise stand-in of apf
.subckt apf IN OUT VDD VSS

* set the bias node as a share of VDD
evb vb VSS VDD VSS {bias_share}

* load the input apart from the output
rin IN VSS 10k

* load the output with a noisy resistor
rnoise OUT VSS {noise_ohm}
.ends
