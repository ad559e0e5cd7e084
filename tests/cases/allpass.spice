* all-pass stand-in of apf
.subckt apf IN OUT VDD VSS

* set the bias node as a share of VDD
evb vb VSS VDD VSS {bias_share}

* sense the input current, 10 kOhm
rin IN VSS 10k

* form 1 - 2*LPF at the pole
* Write 2*pi out, because ngspice in hsa mode knows no pi in .param expressions.
epole pole_in VSS IN VSS 1
rpole pole_in pole_lp 1k
cpole pole_lp VSS {1/(6.283185307179586*1k*pole_hz)}
bpass pass VSS v = v(IN) - 2*v(pole_lp)

* lift the gain by 1 + low_shelf below 100 Hz
elow low_in VSS pass VSS 1
rlow low_in low_lp 1k
clow low_lp VSS {1/(6.283185307179586*1k*100)}
blow low VSS v = v(pass) + low_shelf*v(low_lp)

* lift the gain by 1 + high_shelf above 5 MHz
ehigh high_in VSS low VSS 1
rhigh high_in high_lp 1k
chigh high_lp VSS {1/(6.283185307179586*1k*5e6)}
bhigh high VSS v = v(low) + high_shelf*(v(low) - v(high_lp))

* drive the output at 0.5 A/A, with 2nd and 3rd order terms
bout VSS OUT i = 5e-5*(v(high) + square*v(high)^2 + cube*v(high)^3)
.ends
