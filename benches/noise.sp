apf output noise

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

* copy the output current to a voltage, 1 V per A, without noise
hsense sense 0 vsense 1

.control
* refuse an operating point where the bias never started
op
if v(xdut.vb) lt 0.3
  echo "Error: VB is below 0.3 V, so the bias never started"
else
  * Finish the band with a second sweep, because the decade sweep stops at
  * its last point below 5 MHz (4.47 MHz).
  noise v(sense) iin dec 20 100 5meg
  set band = $curplot
  setplot previous
  let points = length(frequency)
  let top = frequency[points-1]
  set top = $&top
  noise v(sense) iin lin 2 $top 5meg

  * integrate over both sweeps, full scale 3.5355 uA rms
  let out_rms = sqrt({$band}.onoise_total^2 + onoise_total^2)
  let out_rms_na = out_rms*1e9
  let dr_db = 20*log10(3.5355e-6/out_rms)
  print out_rms_na
  print dr_db
end
.endc

.end
