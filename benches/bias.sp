apf bias operating point

.param vdd=3.3

* power the filter
vdd vdd 0 {vdd}
xdut in out vdd 0 apf

* Solve the operating point by gmin stepping, because the plain Newton solve
* can settle the bias loop with nodes below VSS, a state power-up never reaches.
.option noopiter

* leave the input open, hold the output at 1.65 V
iin 0 in dc 0
vsense out load 0
vload load 0 1.65

.control
* refuse an operating point where the bias never started
op
if v(xdut.vb) lt 0.3
  echo "Error: VB is below 0.3 V, so the bias never started"
else
  * report the voltage across R1 and the two bias outputs
  let vr1_mv = v(xdut.xbias.nr)*1e3
  let vb_v = v(xdut.vb)
  let vcg_v = v(xdut.vcg)
  print vr1_mv
  print vb_v
  print vcg_v
end
.endc

.end
