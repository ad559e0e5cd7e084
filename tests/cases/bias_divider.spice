* bias operating point stand-in of apf
.subckt bias_divider VB VCG VDD VSS

* set each bias node as a share of VDD
enr nr VSS VDD VSS {nr_share}
evb VB VSS VDD VSS {bias_share}
evcg VCG VSS VDD VSS {vcg_share}
.ends

.subckt apf IN OUT VDD VSS
xbias vb vcg VDD VSS bias_divider

* load the pins
rin IN VSS 10k
rout OUT VSS 1meg
.ends
