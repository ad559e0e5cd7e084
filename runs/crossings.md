# Crossings of the apf block

The shortest benches of the block (`dc` and `ac`) were run once at the crossings that the specification's ranges allow, outside CI, with `signoff sim signoff/crossings.toml dc ac --corner ... --samples 0`, the command of `make crossings`. The corners are defined in `signoff/crossings.toml`: slow and cold and fast and hot at a 3.0 V supply, the passives against the transistors (ss with low R and C, ff with high R and C) and both aligned pairs, each of these four at −40 °C, 27 °C and 125 °C.

Every run is on the extracted netlist of `apf`, and every bench applies the res_xhigh_po body coefficient of the model card at the corner's temperature and sheet resistance (`res_body_scale`, 0.765 to 1.182 here). The design is the one rendered at commit f6532e4, the hand core with the bias that the tool sized, built on the working tree that became that commit. The column "Before" is the same run on the hand design at commit 361a050, whose tail was 10.4 µA instead of 10.0 µA.

## Results

| Corner | fp (kHz) | Gain error (dB) | Supply (µA) | Before: fp, gain error, supply | Rows missed |
| --- | --- | --- | --- | --- | --- |
| cx_ss_m40c_3v0 | 458.1 | 0.232 | 35.1 | 467.0, 0.234, 36.4 | none |
| cx_ff_125c_3v0 | 552.4 | 0.396 | 86.0 | 562.4, 0.407, 89.4 | none |
| cx_ss_lowrc_m40c | 560.1 | 0.196 | 42.2 | 569.6, 0.199, 43.5 | none |
| cx_ss_lowrc_27c | 595.2 | 0.261 | 61.7 | 604.9, 0.265, 63.9 | none |
| cx_ss_lowrc_125c | 642.8 | 0.421 | 99.1 | 653.5, 0.432, 103.0 | none |
| cx_ff_highrc_m40c | 390.4 | 0.148 | 31.5 | 396.3, 0.146, 32.3 | fp |
| cx_ff_highrc_27c | 424.8 | 0.155 | 46.7 | 431.3, 0.158, 48.2 | none |
| cx_ff_highrc_125c | 473.5 | 0.293 | 77.6 | 480.8, 0.299, 80.4 | none |
| cx_ss_highrc_m40c | 383.3 | 0.132 | 31.1 | 389.9, 0.134, 32.1 | fp |
| cx_ss_highrc_27c | 417.6 | 0.190 | 46.2 | 424.5, 0.193, 47.8 | none |
| cx_ss_highrc_125c | 465.5 | 0.311 | 77.0 | 473.1, 0.318, 79.9 | none |
| cx_ff_lowrc_m40c | 570.6 | 0.157 | 42.6 | 579.2, 0.160, 43.9 | none |
| cx_ff_lowrc_27c | 605.7 | 0.230 | 62.2 | 615.5, 0.234, 64.3 | none |
| cx_ff_lowrc_125c | 654.2 | 0.408 | 99.7 | 664.5, 0.418, 103.5 | fp |

The gain row holds at every crossing, and so does the supply row now: the tail's 4% less current takes the low-R-and-C corners at 125 °C from 103.0 and 103.5 µA to 99.1 and 99.7 µA.

## What still misses

Three crossings miss fp, listed in `signoff/pending`.

The pole frequency follows the PTAT current, and the PTAT current follows R1 and the temperature. With R and C both low at 125 °C it reaches 642.8 and 654.2 kHz, and with both high at −40 °C it falls to 383.3 and 390.4 kHz. These extremes stand 1.71 to 1 apart, against the 1.625 to 1 of the window, so no choice of gm8 or of the tail current brings both ends inside. The lower tail of this design moved every fp down by 1.5% to 2%, which brought the slow corner with low R and C at 125 °C inside and took the cold corners with high R and C further below 400 kHz. A constant-gm bias would tie gm8 to a resistor instead of to V_T/R1, so fp would follow 1/(R1·C). With R1 of res_xhigh_po alone that spans about 2.5 to 1 over these crossings, wider than the 1.71 to 1 of today, so it is no way out on its own. The lever is the temperature law of the bias, a mix of res_xhigh_po and the kit's n-diffusion resistor whose first-order coefficients cancel, which is the subject of the bias study.

## Low supply at the worst passives

Two crossings were added for the 5 MHz edge, which is thinnest at a 3.0 V supply with low R and C at 125 °C. They were run with `signoff sim signoff/crossings.toml dc ac --corner cx_ss_lowrc_125c_3v0,cx_ff_lowrc_125c_3v0 --samples 0` at commit c665dba, whose sizes are those of f6532e4, on the extracted netlist with the resistor coefficient (`res_body_scale` 0.795).

| Corner | fp (kHz) | Gain error at 100 Hz (dB) | Gain error at 5 MHz (dB) | Supply (µA) | Rows missed |
| --- | --- | --- | --- | --- | --- |
| cx_ss_lowrc_125c_3v0 | 645.3 | 0.075 | 0.511 | 98.0 | gain flatness |
| cx_ff_lowrc_125c_3v0 | 654.7 | 0.105 | 0.468 | 98.6 | fp |

Both misses are listed in `signoff/pending`. At 3.3 V the same passives read 0.421 dB (cx_ss_lowrc_125c) and 0.408 dB (cx_ff_lowrc_125c) of gain error in the table above, so the lower supply costs the slow corner 0.09 dB at its band edge. fp moves up by 2.5 kHz (slow) and 0.5 kHz (fast) from 3.3 V to 3.0 V.
