v {xschem version=3.4.7 file_version=1.2
* Hand-written testbench of the apf symbol, with the response measurements of benches/ac.sp.
}
G {}
K {}
V {}
S {}
E {}
T {apf_tb: ac response of the apf symbol at tt and 27 C} -460 -300 0 0 0.6 0.6 {}
T {The measurements repeat those of benches/ac.sp and must be kept the same.} -460 -240 0 0 0.3 0.3 {}
C {apf.sym} 0 0 0 0 {name=xdut}
N -100 0 -140 0 {lab=IN}
C {devices/lab_pin.sym} -140 0 0 0 {name=l1 sig_type=std_logic lab=IN}
N 100 0 140 0 {lab=OUT}
C {devices/lab_pin.sym} 140 0 0 1 {name=l2 sig_type=std_logic lab=OUT}
N 0 -60 0 -80 {lab=VDD}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 0 60 0 80 {lab=GND}
C {devices/gnd.sym} 0 80 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -420 0 0 0 {name=vdd value="'vdd'" savecurrent=false}
N -420 -30 -420 -60 {lab=VDD}
C {devices/lab_pin.sym} -420 -60 0 1 {name=l5 sig_type=std_logic lab=VDD}
N -420 30 -420 60 {lab=GND}
C {devices/gnd.sym} -420 60 0 0 {name=l6 lab=GND}
C {devices/isource.sym} -260 0 2 0 {name=iin value="dc 0 ac 1"}
N -260 -30 -260 -60 {lab=IN}
C {devices/lab_pin.sym} -260 -60 0 1 {name=l7 sig_type=std_logic lab=IN}
N -260 30 -260 60 {lab=GND}
C {devices/gnd.sym} -260 60 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} 260 0 0 0 {name=vsense value=0 savecurrent=false}
N 260 -30 260 -60 {lab=OUT}
C {devices/lab_pin.sym} 260 -60 0 1 {name=l9 sig_type=std_logic lab=OUT}
N 260 30 260 60 {lab=load}
C {devices/lab_pin.sym} 260 60 0 1 {name=l10 sig_type=std_logic lab=load}
C {devices/vsource.sym} 420 0 0 0 {name=vload value=1.65 savecurrent=false}
N 420 -30 420 -60 {lab=load}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l11 sig_type=std_logic lab=load}
N 420 30 420 60 {lab=GND}
C {devices/gnd.sym} 420 60 0 0 {name=l12 lab=GND}
C {devices/code_shown.sym} -460 160 0 0 {name=models only_toplevel=true
value="tcleval(.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=3.3
* Solve the operating point by gmin stepping, as benches/ac.sp does.
.option noopiter
)"}
C {devices/code_shown.sym} 60 160 0 0 {name=measurements only_toplevel=true
value=".control
* refuse an operating point where the bias never started
op
if v(xdut.vb) lt 0.3
  echo \\"Error: VB is below 0.3 V, so the bias never started\\"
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
.endc"}
