# Crossings of the apf block

The shortest benches of the block (`dc` and `ac`) were run at every crossing with `make crossings` at commit 5ec2985, whose sizes are those of the sign-off run in `runs/signoff.md`. That runs `signoff sim signoff/crossings.toml dc ac --corner ... --samples 0` on the extracted netlist of `apf`, predicts the same corners with `whichwidth predict apf sizes/apf.tcl --crossings`, and prints both with `benches/crossings_table.py`. Every bench applies the model card's coefficient of each resistor at the corner's temperature and sheet resistance.

R1 of this design is res_xhigh_po in series with the kit's n-diffusion resistor, shared for a first-order coefficient of zero at 27 °C, so the PTAT current follows V_T alone. Every crossing meets its rows:

| Corner | fp, ngspice (kHz) | fp, tool (kHz) | Gain error, ngspice (dB) | Gain error, tool (dB) | Supply, ngspice (µA) | Supply, tool (µA) | Rows missed |
| --- | --- | --- | --- | --- | --- | --- | --- |
| cx_ss_m40c_3v0 | 486.2 | 489.0 | 0.177 | 0.214 | 41.9 | 42.8 | none |
| cx_ff_125c_3v0 | 477.8 | 479.3 | 0.313 | 0.347 | 64.1 | 65.3 | none |
| cx_ss_lowrc_m40c | 578.1 | 578.2 | 0.131 | 0.151 | 48.4 | 49.3 | none |
| cx_ss_lowrc_27c | 576.3 | 578.1 | 0.218 | 0.261 | 61.4 | 62.7 | none |
| cx_ss_lowrc_125c | 569.0 | 570.1 | 0.343 | 0.388 | 78.6 | 80.1 | none |
| cx_ff_highrc_m40c | 409.8 | 409.7 | 0.107 | 0.124 | 36.2 | 36.5 | none |
| cx_ff_highrc_27c | 417.6 | 417.6 | 0.181 | 0.194 | 45.9 | 46.5 | none |
| cx_ff_highrc_125c | 418.3 | 417.6 | 0.328 | 0.334 | 59.0 | 59.7 | none |
| cx_ss_highrc_m40c | 417.2 | 417.9 | 0.087 | 0.106 | 38.1 | 38.7 | none |
| cx_ss_highrc_27c | 422.2 | 423.3 | 0.179 | 0.200 | 48.9 | 49.9 | none |
| cx_ss_highrc_125c | 422.8 | 424.4 | 0.287 | 0.329 | 63.7 | 64.8 | none |
| cx_ff_lowrc_m40c | 570.5 | 569.5 | 0.091 | 0.106 | 45.7 | 46.2 | none |
| cx_ff_lowrc_27c | 571.6 | 570.5 | 0.234 | 0.243 | 57.3 | 58.3 | none |
| cx_ff_lowrc_125c | 562.6 | 564.5 | 0.357 | 0.415 | 72.5 | 73.7 | none |
| cx_ss_lowrc_125c_3v0 | 571.2 | 573.9 | 0.428 | 0.507 | 77.7 | 79.4 | none |
| cx_ff_lowrc_125c_3v0 | 558.0 | 559.2 | 0.345 | 0.384 | 71.5 | 73.0 | none |

fp spans 409.8 to 578.1 kHz, 1.41 to 1 against the window's 1.625 to 1, and at 27 °C alone the passive corners already span 417.6 to 576.3 kHz. With 40 mismatch seeds (`signoff sim signoff/crossings.toml dc --corner cx_ss_lowrc_125c,cx_ff_lowrc_125c --samples 40`, on the same tree) the two low-R hot crossings draw 75.9 to 81.4 µA (σ 1.41 µA) and 70.0 to 75.1 µA (σ 1.32 µA). The tool reads fp within 0.7% of ngspice, the supply 1.2% to 2.4% high and the gain error up to 0.08 dB high at the hot 3.0 V crossings. The two other laws of R1 that were tried, and the analysis of what bounds the spread, are in Crossings study of the bias temperature law.

## Earlier runs

On the tool's searched core with R1 of res_xhigh_po alone (commit 51d7f95) the ngspice part of `make crossings` read fp from 361.1 kHz at cx_ss_highrc_m40c to 679.8 kHz at cx_ss_lowrc_125c_3v0, the gain error at 1.052 dB at cx_ss_lowrc_125c_3v0 and the supply at most 99.0 µA at cx_ff_lowrc_125c. Four crossings missed. The tables below are of the design before that.

The shortest benches of the block (`dc` and `ac`) were run once at the crossings that the specification's ranges allow, outside CI, with `make crossings` at commit 42381fb. That runs `signoff sim signoff/crossings.toml dc ac --corner ... --samples 0` on the extracted netlist of `apf`, predicts the same corners with `whichwidth predict apf sizes/apf.tcl --crossings`, and prints both with `benches/crossings_table.py`. The corners are defined in `signoff/crossings.toml`: slow and cold and fast and hot at a 3.0 V supply, the passives against the transistors (ss with low R and C, ff with high R and C) and both aligned pairs, each at −40 °C, 27 °C and 125 °C, and the low supply at the worst passives (ss and ff with low R and C at 125 °C and 3.0 V). Every bench applies the res_xhigh_po body coefficient of the model card at the corner's temperature and sheet resistance.

The design is the hand core with the bias that the tool sized at 42381fb (M14 of 8 units, PMOS copies of one finger, R1 of 2 × 21.13 µm). The tool's gain error is the larger of its two band edges, ngspice's the largest over the band, and the tool's fp and gain error carry the block's extraction allowance.

### Results at commit 42381fb

| Corner | fp, ngspice (kHz) | fp, tool (kHz) | Gain error, ngspice (dB) | Gain error, tool (dB) | Supply, ngspice (µA) | Supply, tool (µA) | Rows missed |
| --- | --- | --- | --- | --- | --- | --- | --- |
| cx_ss_m40c_3v0 | 453.9 | 460.8 | 0.231 | 0.207 | 34.5 | 35.4 | none |
| cx_ff_125c_3v0 | 549.0 | 556.1 | 0.393 | 0.402 | 84.8 | 86.1 | none |
| cx_ss_lowrc_m40c | 553.8 | 561.9 | 0.195 | 0.162 | 41.3 | 42.2 | none |
| cx_ss_lowrc_27c | 590.5 | 598.6 | 0.260 | 0.225 | 60.6 | 62.0 | none |
| cx_ss_lowrc_125c | 639.0 | 646.2 | 0.417 | 0.394 | 97.7 | 99.4 | none |
| cx_ff_highrc_m40c | 384.2 | 389.8 | 0.150 | 0.150 | 30.7 | 31.3 | fp |
| cx_ff_highrc_27c | 420.2 | 425.6 | 0.153 | 0.131 | 45.7 | 46.6 | none |
| cx_ff_highrc_125c | 470.0 | 474.5 | 0.289 | 0.291 | 76.2 | 77.2 | none |
| cx_ss_highrc_m40c | 378.4 | 383.9 | 0.131 | 0.134 | 30.4 | 31.0 | fp |
| cx_ss_highrc_27c | 413.6 | 419.0 | 0.189 | 0.161 | 45.4 | 46.4 | none |
| cx_ss_highrc_125c | 462.3 | 466.5 | 0.308 | 0.276 | 75.8 | 77.0 | none |
| cx_ff_lowrc_m40c | 563.3 | 570.9 | 0.156 | 0.134 | 41.6 | 42.5 | none |
| cx_ff_lowrc_27c | 600.4 | 608.4 | 0.229 | 0.192 | 61.0 | 62.3 | none |
| cx_ff_lowrc_125c | 650.0 | 656.9 | 0.403 | 0.375 | 98.2 | 99.8 | none |
| cx_ss_lowrc_125c_3v0 | 642.0 | 651.5 | 0.508 | 0.541 | 96.9 | 98.7 | gain flatness |
| cx_ff_lowrc_125c_3v0 | 651.1 | 659.1 | 0.464 | 0.461 | 97.4 | 99.0 | fp |

The tool reads fp 1.0% to 1.5% high and the supply current 1.2% to 2.4% high at every crossing, and the gain error within 0.04 dB. It reads the layout with every finger of a device as its own instance, as Magic extracts it (Sizing of the apf block, section Predictions away from tt and 27 °C).

### What missed at commit 42381fb

Four crossings miss a row, listed in `signoff/pending`: fp at cx_ss_highrc_m40c (378.4 kHz) and cx_ff_highrc_m40c (384.2 kHz), fp at cx_ff_lowrc_125c_3v0 (651.1 kHz), and the gain flatness at cx_ss_lowrc_125c_3v0 (0.508 dB, at its 5 MHz edge). cx_ff_lowrc_125c meets fp at 649.99 kHz, 0.01 kHz inside the window, so the tool's 656.9 kHz there would call it a miss.

The pole frequency follows the PTAT current, and the PTAT current follows R1 and the temperature. With R and C both low at 125 °C it reaches 649.99 kHz, and with both high at −40 °C it falls to 378.4 kHz. These extremes stand 1.72 to 1 apart, against the 1.625 to 1 of the window, so no choice of gm8 or of the tail current brings both ends inside. A constant-gm bias would tie gm8 to a resistor instead of to V_T/R1, so fp would follow 1/(R1·C). With R1 of res_xhigh_po alone that spans about 2.5 to 1 over these crossings, wider than today, so it is no way out on its own. The lever is the temperature law of the bias, a mix of res_xhigh_po and the kit's n-diffusion resistor whose first-order coefficients cancel, which is the subject of the bias study.

### Runs before commit 42381fb

The same crossings on the bias of f6532e4 (M14 of 10 units, copies of four fingers) read fp from 383.3 to 654.2 kHz and the supply at most 99.7 µA, with misses at cx_ff_lowrc_125c (654.2 kHz), cx_ss_highrc_m40c and cx_ff_highrc_m40c. The two crossings at 3.0 V with low R and C were added at c665dba and read 0.511 dB (ss) and 654.7 kHz (ff) on that bias.
