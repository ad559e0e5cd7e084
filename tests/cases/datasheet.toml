# Datasheet runs in the folders that signoff sim and doc/datasheet/tail.py leave, with few points.
# The phase falls through 90 degrees halfway from 100 kHz to 1 MHz, so fp is 550 kHz. The noise
# density is flat at 4 pA/rtHz, 8.9442 nA rms from 100 Hz to 5 MHz.

[good]
"bode/spec/values.csv" = """
row,where,value,unit,netlist
fp,sf_m40c,550,kHz,layout
fp,tt_27c,550,kHz,layout
fp,fs_27c,550,kHz,layout
gain_flatness,tt_27c,0.2,dB,layout
"""
"bode/spec/bode/sf_m40c/bode.txt" = """
 1.0e+02 -6.10 1.0e+02 179.0
 1.0e+04 -6.10 1.0e+04 170.0
 1.0e+05 -6.12 1.0e+05 150.0
 1.0e+06 -6.20 1.0e+06 30.0
 1.0e+07 -6.50 1.0e+07 340.0
"""
"bode/spec/bode/tt_27c/bode.txt" = """
 1.0e+02 -6.10 1.0e+02 179.0
 1.0e+04 -6.10 1.0e+04 170.0
 1.0e+05 -6.12 1.0e+05 150.0
 1.0e+06 -6.20 1.0e+06 30.0
 1.0e+07 -6.50 1.0e+07 340.0
"""
"bode/spec/bode/fs_27c/bode.txt" = """
 1.0e+02 -6.10 1.0e+02 179.0
 1.0e+04 -6.10 1.0e+04 170.0
 1.0e+05 -6.12 1.0e+05 150.0
 1.0e+06 -6.20 1.0e+06 30.0
 1.0e+07 -6.50 1.0e+07 340.0
"""
"noise/spec/values.csv" = """
row,where,value,unit,netlist
output_noise,tt_27c,8.9442,nA rms,layout
dynamic_range,tt_27c,52.0,dB,layout
"""
"noise/spec/noise_density/tt_27c/noise_density.txt" = """
 1.0e+02 4.0e-12
 1.0e+04 4.0e-12
 5.0e+06 4.0e-12
"""
"thd/spec/values.csv" = """
row,where,value,unit,netlist
thd,tt_27c,6.0,%,layout
thd,ff_m40c,10.0,%,layout
"""
"thd/spec/thd_sweep/tt_27c/thd_sweep.txt" = """
2 1.2
10 6.0
14 8.6
"""
"thd/spec/thd_sweep/ff_m40c/thd_sweep.txt" = """
2 2.0
10 10.0
14 15.8
"""
"tail/r1_x0.8/predict/apf_predicted.json" = """
{"tail_ua": 12.0, "thd_pct": 4.6, "supply_ua": {"tt_27c": 63.0, "ss_125c": 104.5, "tt_125c": 104.0},
 "bias": {"r1": {"coefficient_ppm": -2.1}}}
"""
"tail/r1_x1/predict/apf_predicted.json" = """
{"tail_ua": 9.4, "thd_pct": 5.9, "supply_ua": {"tt_27c": 50.0, "tt_125c": 82.0, "ss_125c": 82.2},
 "bias": {"r1": {"coefficient_ppm": 0.4}}}
"""
"tail/r1_x1/sim/spec/values.csv" = """
row,where,value,unit,netlist
supply_current,tt_27c,50.5,uA,layout
supply_current,ff_m40c,36.0,uA,layout
supply_current,ss_125c,82.6,uA,layout
thd,tt_27c,6.3,%,layout
thd,ff_m40c,10.5,%,layout
thd,ss_125c,3.1,%,layout
"""
