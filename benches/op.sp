apf device operating points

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
  * Read each core device inside the kit's subcircuit. The kit's BSIM4
  * instance reports PMOS currents and voltages as positive magnitudes.
  foreach device m0 m1 m4a m4b m5 m6 m7
    set model = "msky130_fd_pr__nfet_g5v0d10v5"
    let id_{$device}_ua = @m.xdut.xcore.x{$device}.{$model}[id]*1e6
    let gm_{$device}_us = @m.xdut.xcore.x{$device}.{$model}[gm]*1e6
    let gds_{$device}_us = @m.xdut.xcore.x{$device}.{$model}[gds]*1e6
    let gmbs_{$device}_us = @m.xdut.xcore.x{$device}.{$model}[gmbs]*1e6
    let vdsat_{$device}_v = @m.xdut.xcore.x{$device}.{$model}[vdsat]
    let vds_{$device}_v = @m.xdut.xcore.x{$device}.{$model}[vds]
    let vgs_{$device}_v = @m.xdut.xcore.x{$device}.{$model}[vgs]
    let cgg_{$device}_ff = @m.xdut.xcore.x{$device}.{$model}[cgg]*1e15
  end
  foreach device m2 m3 m8 m9a m9b
    set model = "msky130_fd_pr__pfet_g5v0d10v5"
    let id_{$device}_ua = @m.xdut.xcore.x{$device}.{$model}[id]*1e6
    let gm_{$device}_us = @m.xdut.xcore.x{$device}.{$model}[gm]*1e6
    let gds_{$device}_us = @m.xdut.xcore.x{$device}.{$model}[gds]*1e6
    let gmbs_{$device}_us = @m.xdut.xcore.x{$device}.{$model}[gmbs]*1e6
    let vdsat_{$device}_v = @m.xdut.xcore.x{$device}.{$model}[vdsat]
    let vds_{$device}_v = @m.xdut.xcore.x{$device}.{$model}[vds]
    let vgs_{$device}_v = @m.xdut.xcore.x{$device}.{$model}[vgs]
    let cgg_{$device}_ff = @m.xdut.xcore.x{$device}.{$model}[cgg]*1e15
  end

  * print the core devices
  foreach device m0 m1 m4a m4b m5 m2 m3 m6 m7 m8 m9a m9b
    print id_{$device}_ua
    print gm_{$device}_us
    print gds_{$device}_us
    print gmbs_{$device}_us
    print vdsat_{$device}_v
    print vds_{$device}_v
    print vgs_{$device}_v
    print cgg_{$device}_ff
  end

  * Take the current in R1 as the drain current of M16, which feeds the
  * M14 instances alone, so that the bench holds for any count of M14.
  set model = "msky130_fd_pr__nfet_g5v0d10v5"
  let id_m11_ua = @m.xdut.xbias.xm11.{$model}[id]*1e6
  let id_m14a_na = @m.xdut.xbias.xm14a.{$model}[id]*1e9
  let ir1_ua = abs(@m.xdut.xbias.xm16.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
  print id_m11_ua
  print id_m14a_na
  print ir1_ua

  * print the room of the PMOS copies that feed VB and VCG
  set model = "msky130_fd_pr__pfet_g5v0d10v5"
  foreach device m12 m17
    let vds_{$device}_v = @m.xdut.xbias.x{$device}.{$model}[vds]
    let vdsat_{$device}_v = @m.xdut.xbias.x{$device}.{$model}[vdsat]
    print vds_{$device}_v
    print vdsat_{$device}_v
  end

  * print the node voltages
  let vb_v = v(xdut.vb)
  let vcg_v = v(xdut.vcg)
  let in_v = v(in)
  let d0_v = v(xdut.xcore.d0)
  let d1_v = v(xdut.xcore.d1)
  let d3_v = v(xdut.xcore.d3)
  print vb_v
  print vcg_v
  print in_v
  print d0_v
  print d1_v
  print d3_v
end
.endc

.end
