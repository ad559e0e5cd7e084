# Hand sizes of the apf block
# Hand-written from the design equations in doc/sizing.md. This was sizes/apf.tcl until whichwidth
# rendered it, and the tests keep it as the hand design that the tool's is compared with.
# Lengths and widths in um. A device is w per finger, nf fingers and l, and a device that is a
# multiple of another is that many repeated instances of the unit, never m=.

# Filter core, input pair and tail
set m0_w 8.0
set m0_l 6.5
set m0_nf 2
set m1_w 8.0
set m1_l 6.5
set m1_nf 2
set m4_w 1.0
set m4_l 14.0
set m4_nf 16
set m4_count 2
set m5_w 1.0
set m5_l 14.0
set m5_nf 16

# Filter core, wideband mirrors
set m2_w 5.66
set m2_l 2.5
set m2_nf 3
set m3_w 5.66
set m3_l 2.5
set m3_nf 3
set m6_w 6.0
set m6_l 3.0
set m6_nf 1
set m7_w 6.0
set m7_l 3.0
set m7_nf 1

# Filter core, capacitor node
set m8_w 14.0
set m8_l 5.66
set m8_nf 3
set m9_w 14.0
set m9_l 5.66
set m9_nf 3
set m9_count 2

# Pole capacitor, an array of cap_mim_m3_1 units
set c_w 24.85
set c_l 24.85
set c_count 16

# PTAT core
set m13_w 14.1
set m13_l 3.54
set m13_nf 4
set m14_w 14.1
set m14_l 3.54
set m14_nf 4
set m14_count 8
set m15_w 4.0
set m15_l 16.0
set m15_nf 1
set m16_w 4.0
set m16_l 16.0
set m16_nf 1
set r1_w 0.69
set r1_l 20.0
set r1_count 2
set r1n_w 0
set r1n_l 0
set r1n_count 0

# VB copy, diode and low-pass
set m12_w 4.0
set m12_l 16.0
set m12_nf 1
set m11_w 1.0
set m11_l 14.0
set m11_nf 1
set r2_w 0.69
set r2_l 39.6
set r2_count 8
set c2_w 12.35
set c2_l 12.35
set c2_count 4

# VCG copy, diode stack and bypass
set m17_w 4.0
set m17_l 16.0
set m17_nf 1
set m18_w 3.0
set m18_l 10.0
set m18_nf 1
set m19_w 3.0
set m19_l 10.0
set m19_nf 1
set c3_w 15.7
set c3_l 15.7
set c3_count 4

# Start-up, off once VB is up
set m20_w 1.0
set m20_l 1.0
set m20_nf 1
set m21_w 1.0
set m21_l 1.0
set m21_nf 1
set m22_w 0.5
set m22_l 20.0
set m22_nf 1
