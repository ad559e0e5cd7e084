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

The pole frequency follows the PTAT current, and the PTAT current follows R1 and the temperature. With R and C both low at 125 °C it reaches 642.8 and 654.2 kHz, and with both high at −40 °C it falls to 383.3 and 390.4 kHz. These extremes stand 1.71 to 1 apart, against the 1.625 to 1 of the window, so no choice of gm8 or of the tail current brings both ends inside. The lower tail of this design moved every fp down by 1.5% to 2%, which brought the slow corner with low R and C at 125 °C inside and took the cold corners with high R and C further below 400 kHz. The constant-gm bias of a later release, which ties gm8 to a resistor instead of to V_T/R1, is the planned way out.
