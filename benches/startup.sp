apf bias start-up

.param vdd=3.3

* ramp the supply over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
xdut in out vdd 0 apf

* leave the input open, hold the output at 1.65 V
iin 0 in dc 0
vsense out load 0
vload load 0 1.65

.control
tran 10n 100u 0 50n

* Take the final value at the end of the run, and refuse a bias that never
* started, whose 1% band would be meaningless.
let vb = v(xdut.vb)
let points = length(vb)
let final = vb[points-1]
if final lt 0.3
  echo "Error: VB ends below 0.3 V, so the bias never started"
else
  let error = abs(vb - final)/final
  meas tran settled_s when error=0.01 cross=last
  let t_start_us = (settled_s - 1u)*1e6
  print t_start_us
end
.endc

.end
