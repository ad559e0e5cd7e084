apf distortion against input amplitude

.param vdd=3.3

* power the filter
vdd vdd 0 {vdd}
xdut in out vdd 0 apf

* Solve the operating point by gmin stepping, because the plain Newton solve
* can settle the bias loop with nodes below VSS, a state power-up never reaches.
.option noopiter

* drive the input, sense the output current at 1.65 V
iin 0 in dc 0 ac 1 sin(0 10u 500k)
vsense out load 0
vload load 0 1.65

.control
* refuse an operating point where the bias never started
op
if v(xdut.vb) lt 0.3
  echo "Error: VB is below 0.3 V, so the bias never started"
else
  * find the pole frequency
  ac dec 20 10 50meg
  let phase = 180/pi*ph(i(vsense))
  let phase = phase - 360*floor(phase/360)
  meas ac fp_hz when phase=90 fall=1
  let fp_khz = fp_hz/1e3
  print fp_khz
  set fsig = $&fp_hz

  * run 20 periods at fp, 200 steps a period, as the thd bench does
  let step = 1/fp_hz/200
  let stop = 20/fp_hz
  let start = 10/fp_hz + step/2
  set step = $&step
  set stop = $&stop
  set start = $&start

  * repeat for each peak input current in uA
  foreach peak 2 4 6 8 10 12 14
    let amplitude = $peak*1e-6
    set amplitude = $&amplitude
    alter @iin[sin] = [ 0 $amplitude $fsig ]
    tran $step $stop 0 $step
    linearize i(vsense)

    * sum harmonics 2 to 9 over the last 10 periods
    let window = time gt $start
    let share = mean(window)
    let iout = i(vsense)
    let power = 0
    foreach order 1 2 3 4 5 6 7 8 9
      let in_phase = 2*mean(iout*window*cos(2*pi*$order*$fsig*time))/share
      let quadrature = 2*mean(iout*window*sin(2*pi*$order*$fsig*time))/share
      let harmonic = sqrt(in_phase^2 + quadrature^2)
      if $order eq 1
        let fundamental = harmonic
      else
        let power = power + harmonic^2
      end
    end
    let thd_pct = 100*sqrt(power)/fundamental
    echo "$peak $&thd_pct" >> thd_sweep.txt
    echo "thd_pct_$peak = $&thd_pct"
  end
end
.endc

.end
