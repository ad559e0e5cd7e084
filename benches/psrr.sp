apf supply rejection at 100 kHz

.param vdd=3.3

* power the filter through a ripple source
vsupply supply 0 {vdd}
vripple vdd supply dc 0 ac 0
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
  * measure the output for a 10 uA peak input
  ac lin 1 100k 100k
  let signal = 10e-6*mag(i(vsense))
  set input_plot = $curplot

  * measure the output for a 33 mV peak ripple on VDD
  alter @iin[acmag] = 0
  alter @vripple[acmag] = 1
  ac lin 1 100k 100k
  let ripple = 33e-3*mag(i(vsense))

  * compare the two
  let psrr_db = 20*log10({$input_plot}.signal/ripple)
  print psrr_db
end
.endc

.end
