# Hand sizes of the apf filter core
# Hand-written from the design equations in doc/sizing.md. It was the block's core until the tool's
# search sized the core, and a block file that names it with `core` keeps it and sizes only the bias.
# Lengths and widths in um; a count is that many repeated instances of the device.

# Input pair and tail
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
set m11_w 1.0
set m11_l 14.0
set m11_nf 1

# Wideband mirrors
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

# Capacitor node
set m8_w 14.0
set m8_l 5.66
set m8_nf 3
set m9_w 14.0
set m9_l 5.66
set m9_nf 3
set m9_count 2
