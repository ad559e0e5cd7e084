# Crossings of the apf block

The shortest benches of the block (`dc` and `ac`) were run once at the crossings that the specification's ranges allow, outside CI, with `make crossings` (`signoff sim signoff/crossings.toml dc ac --corner ... --samples 0`). The corners are defined in `signoff/crossings.toml`: slow and cold and fast and hot at a 3.0 V supply, the passives against the transistors (ss with low R and C, ff with high R and C) and both aligned pairs, each of these four at −40 °C, 27 °C and 125 °C.

Every run is on the extracted netlist of `apf`, and every bench applies the res_xhigh_po body coefficient of the model card at the corner's temperature and sheet resistance (`res_body_scale`, 0.765 to 1.182 here). The design is the one at commit 361a050. The column "Before" is the same run on the design at commit faba138, before the start-up was switched from VB, VCG lowered and the wideband mirrors resized.

## Results

| Corner | fp (kHz) | Gain error (dB) | Supply (µA) | Before: fp, gain error, supply | Rows missed |
| --- | --- | --- | --- | --- | --- |
| cx_ss_m40c_3v0 | 467.0 | 0.234 | 36.4 | 462.1, 0.215, 36.4 | none |
| cx_ff_125c_3v0 | 562.4 | 0.407 | 89.4 | 586.5, 0.620, 89.7 | none |
| cx_ss_lowrc_m40c | 569.6 | 0.199 | 43.5 | 560.9, 0.243, 43.5 | none |
| cx_ss_lowrc_27c | 604.9 | 0.265 | 63.9 | 599.0, 0.210, 63.9 | none |
| cx_ss_lowrc_125c | 653.5 | 0.432 | 103.0 | 683.3, 0.663, 103.4 | fp, supply_current |
| cx_ff_highrc_m40c | 396.3 | 0.146 | 32.3 | 390.5, 0.277, 32.3 | fp |
| cx_ff_highrc_27c | 431.3 | 0.158 | 48.2 | 425.5, 0.244, 48.1 | none |
| cx_ff_highrc_125c | 480.8 | 0.299 | 80.4 | 477.6, 0.213, 80.5 | none |
| cx_ss_highrc_m40c | 389.9 | 0.134 | 32.1 | 383.4, 0.271, 32.0 | fp |
| cx_ss_highrc_27c | 424.5 | 0.193 | 47.8 | 418.7, 0.227, 47.8 | none |
| cx_ss_highrc_125c | 473.1 | 0.318 | 79.9 | 473.6, 0.293, 80.1 | none |
| cx_ff_lowrc_m40c | 579.2 | 0.160 | 43.9 | 571.0, 0.256, 43.8 | none |
| cx_ff_lowrc_27c | 615.5 | 0.234 | 64.3 | 607.7, 0.207, 64.3 | none |
| cx_ff_lowrc_125c | 664.5 | 0.418 | 103.5 | 668.8, 0.397, 103.9 | fp, supply_current |

The gain row now holds at every crossing. Before, the fast and hot corner at 3.0 V missed it by 0.12 dB, because M17 and M0 ran out of headroom, and the slow corner with low R and C at 125 °C missed it by 0.16 dB.

## What still misses

Four crossings miss six figures, listed in `signoff/pending`.

The pole frequency follows the PTAT current, and the PTAT current follows R1 and the temperature. With R and C both low at 125 °C it reaches 653.5 and 664.5 kHz, and with both high at −40 °C it falls to 389.9 and 396.3 kHz. These extremes stand 1.70 to 1 apart, against the 1.625 to 1 of the window, and their geometric middle (509 kHz) is already the window's (510 kHz), so no choice of gm8 or of the tail current brings both ends inside.

The supply misses by 3.0 and 3.5 µA at low R and C and 125 °C. Only a lower PTAT current mends it, about 4% lower, which would take the cold fp misses further below 400 kHz and raise THD, a locked row that is already out of reach, by the same share. These misses are therefore not mended. The constant-gm bias of a later release, which ties gm8 to a resistor instead of to V_T/R1, is the planned way out.
