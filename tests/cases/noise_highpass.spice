* high-pass noise stand-in of apf
.subckt apf IN OUT VDD VSS

* set the bias node as a share of VDD
evb vb VSS VDD VSS {bias_share}

* load the input apart from the output
rin IN VSS 10k

* load the output with a noisy resistor behind a series capacitor
cnoise OUT mid {noise_farad}
rnoise mid VSS {noise_ohm}
.ends
