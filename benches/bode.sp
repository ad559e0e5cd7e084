apf Bode plot for whichwidth

.param vdd=3.3

* power the filter
vdd vdd 0 {vdd}
xdut in out vdd 0 apf

* Solve the operating point by gmin stepping, as the ac bench does
.option noopiter

* drive the input, sense the output current at 1.65 V
iin 0 in dc 0 ac 1
vsense out load 0
vload load 0 1.65

.control
op
if v(xdut.vb) lt 0.3
  echo "Error: VB is below 0.3 V, so the bias never started"
else
  * sweep the input current over the band and a decade either side
  ac dec 20 10 50meg

  * write gain in dB and phase in 0 to 360 degrees of iout/iin
  let gain_db = db(i(vsense))
  let phase = 180/pi*ph(i(vsense))
  let phase = phase - 360*floor(phase/360)
  wrdata bode.txt gain_db phase
  let bode_points = length(gain_db)
  print bode_points
end
.endc

.end
