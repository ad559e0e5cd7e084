# Crossings of the apf block

The shortest benches of the block (`dc` and `ac`) were run once at the crossings that the specification's ranges allow, outside CI, with `make crossings` (`signoff sim signoff/crossings.toml dc ac --samples 0`) on the extracted netlist of `apf` at commit 5e65931. The corners are defined in `signoff/crossings.toml`: slow and cold and fast and hot at a 3.0 V supply, the passives against the transistors (ss with low R and C, ff with high R and C) and both aligned pairs, each of these four at −40 °C, 27 °C and 125 °C.

## As simulated

| Corner | fp (kHz) | Gain error (dB) | Supply (µA) |
| --- | --- | --- | --- |
| cx_ss_m40c_3v0 | 503.9 | 0.246 | 42.4 |
| cx_ff_125c_3v0 | 506.9 | 0.347 | 70.6 |
| cx_ss_lowrc_m40c | 603.9 | 0.224 | 50.2 |
| cx_ss_lowrc_27c | 597.7 | 0.209 | 63.6 |
| cx_ss_lowrc_125c | 596.5 | 0.381 | 82.9 |
| cx_ff_highrc_m40c | 426.1 | 0.266 | 37.8 |
| cx_ff_highrc_27c | 424.5 | 0.245 | 47.9 |
| cx_ff_highrc_125c | 422.6 | 0.207 | 62.2 |
| cx_ss_highrc_m40c | 419.0 | 0.258 | 37.6 |
| cx_ss_highrc_27c | 417.7 | 0.228 | 47.6 |
| cx_ss_highrc_125c | 416.7 | 0.199 | 61.9 |
| cx_ff_lowrc_m40c | 614.3 | 0.243 | 50.6 |
| cx_ff_lowrc_27c | 606.4 | 0.208 | 64.0 |
| cx_ff_lowrc_125c | 600.6 | 0.287 | 83.3 |

Every crossing meets the fp, gain-flatness and supply rows as simulated. The closest are fp at cx_ss_highrc_125c (416.7 kHz, 4% above the limit) and the supply at cx_ff_lowrc_125c (83.3 µA).

## With the resistor's temperature coefficient

ngspice 45 applies no temperature coefficient to res_xhigh_po from this kit (finding S2 in `doc/design_review.rst`), most likely because the model's body resistance is an expression of its own voltage, which ngspice turns into a behavioural resistor that ignores TC1 and TC2 of the model card. The run above therefore holds R1 at its 27 °C value at every temperature. To see the block as the model card intends, R1 was set by hand to the length that gives the model's resistance at each end of the range (body TC1 = −2.47e-3 /K and TC2 = 2.7e-6 /K² about 25 °C): 15.68 µm a segment for 125 °C and 23.56 µm for −40 °C. These copies were run on the schematic with `signoff sim signoff/crossings.toml dc ac --schematic --samples 0` at the corners of that temperature.

| Corner | fp (kHz) | Gain error (dB) | Supply (µA) | Rows missed |
| --- | --- | --- | --- | --- |
| tt_125c | 582.6 | 0.192 | 89.6 | none |
| ss_125c | 588.2 | 0.282 | 90.6 | none |
| ff_125c | 580.4 | 0.143 | 88.5 | none |
| sf_125c | 568.2 | 0.199 | 86.7 | none |
| fs_125c | 596.9 | 0.185 | 92.5 | none |
| cx_ff_125c_3v0 | 604.8 | 0.451 | 87.8 | none |
| cx_ss_lowrc_125c | 732.6 | 0.649 | 106.0 | fp, gain_flatness, supply_current |
| cx_ff_lowrc_125c | 703.6 | 0.259 | 103.7 | fp, supply_current |
| cx_ss_highrc_125c | 490.4 | 0.151 | 79.2 | none |
| cx_ff_highrc_125c | 487.9 | 0.151 | 77.2 | none |
| tt_m40c | 484.5 | 0.264 | 36.8 | none |
| sf_m40c | 459.9 | 0.285 | 34.2 | none |
| cx_ss_highrc_m40c | 408.5 | 0.268 | 33.2 | none |
| cx_ff_highrc_m40c | 399.4 | 0.278 | 31.2 | fp |

Every locked corner still meets its rows with the coefficient applied, with at most 92.5 µA at fs_125c, as the supply budget planned. Three crossings miss. At 125 °C with low R and C, R1 is 15% under its nominal value and a further 22% under its 27 °C value, so the PTAT current and with it the supply and fp rise past 100 µA and 650 kHz. At −40 °C with high R and C, fp falls 0.6 kHz under 400 kHz. These misses are not mended, because a PTAT current through a resistor with a negative coefficient cannot hold both ends at this supply budget. They are listed in `signoff/pending` as `handover:crossings_tempco`. The constant-gm bias of a later release is the planned way out.
