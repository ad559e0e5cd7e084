* one-finger diode copied by a device of 16 fingers and by 16 single fingers
.lib "LIBRARY" fs
.temp -40
i1 0 g 0.625u
x11 g g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 nf=1
vd1 d1 0 1.65
x5 d1 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=14 nf=16
vd2 d2 0 1.65
x6 d2 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=14 nf=1
.control
op
let fingers = -i(vd1)/0.625e-6
let singles = -16*i(vd2)/0.625e-6
print fingers singles v(g)
.endc
.end
