apf ac response

.param vdd=3.3

* power the filter
vdd vdd 0 {vdd}
xdut in out vdd 0 apf

* Solve the operating point by gmin stepping, because the plain Newton solve
* can settle the bias loop with nodes below VSS, a state power-up never reaches.
.option noopiter

* drive the input, sense the output current at 1.65 V
iin 0 in dc 0 ac 1
vsense out load 0
vload load 0 1.65

.control
* refuse an operating point where the bias never started
op
if v(xdut.vb) lt 0.3
  echo "Error: VB is below 0.3 V, so the bias never started"
else
  * sweep the input current
  ac dec 20 10 50meg

  * take gain and phase of iout/iin, phase in 0 to 360 degrees
  let gain = i(vsense)
  let gain_error = abs(db(gain) + 6.0206)
  let phase = 180/pi*ph(gain)
  let phase = phase - 360*floor(phase/360)

  * find the pole frequency
  meas ac fp_hz when phase=90 fall=1
  let fp_khz = fp_hz/1e3
  print fp_khz

  * Read both band edges by interpolation as well, because 100 Hz and 5 MHz
  * are not both points of the sweep.
  meas ac err_band_db max gain_error from=100 to=5e6
  meas ac err_100hz_db find gain_error at=100
  meas ac err_5mhz_db find gain_error at=5e6
  let err_edge = err_100hz_db gt err_5mhz_db ? err_100hz_db : err_5mhz_db
  let gain_err_db = err_band_db gt err_edge ? err_band_db : err_edge
  print gain_err_db
end
.endc

.end
