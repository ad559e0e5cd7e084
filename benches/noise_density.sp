apf output noise density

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
  * Append a second sweep to the same file, because the decade sweep stops
  * at its last point below 5 MHz. It starts on the next multiple of 10 Hz,
  * because a set variable keeps six digits and would step back in frequency.
  set appendwrite
  noise v(sense) iin dec 50 100 5meg
  setplot previous
  wrdata noise_density.txt onoise_spectrum
  let density_points = length(frequency)
  print density_points
  let top = 10*ceil(frequency[density_points-1]/10)
  set top = $&top
  noise v(sense) iin lin 2 $top 5meg
  setplot previous
  wrdata noise_density.txt onoise_spectrum
end
.endc

.end
