# Crossings study of the bias temperature law

The pole frequency of `apf` is gm of the diode M8 over 2π·C, and gm of M8 follows the tail current, which the PTAT bias copies from I_PTAT = m·V_T·ln(n)/R1. fp therefore moves with the temperature law of R1 and with the sheet corners of R1 and of the MIM capacitor. The crossings of `signoff/crossings.toml` put those corners against the process corners and the supply, at −40 °C, 27 °C and 125 °C. They are run outside CI with `make crossings`, on the extracted netlist, with every resistor body at the model card's resistance for the corner's temperature.

With R1 of res_xhigh_po alone (first-order coefficient −2464 ppm/K at 27 °C) the PTAT current rose 2.45 times from −40 °C to 125 °C. fp at the crossings spanned 361.1 to 679.8 kHz, 1.88 to 1 against the window's 400 to 650 kHz (1.625 to 1), and four crossings missed (Crossings of the apf block, section Earlier runs). This study gives R1 a second material, the kit's thick-oxide n-diffusion resistor `sky130_fd_pr__res_generic_nd__hv` (+1408 ppm/K), and lets the tool choose the share of each for a target coefficient. The n-well resistor is not a candidate, because the combined library has no device for it, Magic extracts none, and its sheet spreads ±27%.

## What bounds the spread

At one temperature the crossings differ only in the process and in the sheet corners of the passives. The tool reads the corners from the kit's parameter files, for the design's R1 at tt and 27 °C:

| Part | Low corner | High corner |
| --- | --- | --- |
| res_xhigh_po | 0.850 | 1.149 |
| n-diffusion (res_generic_nd__hv) | 0.900 | 1.100 |
| R1 of 36.4% res_xhigh_po and 63.6% n-diffusion | 0.882 | 1.118 |
| one cap_mim_m3_1 unit of 24.85 × 24.85 µm | 0.883 | 1.123 |

Low R raises the PTAT current and low C lowers the capacitance, so the two low corners both raise fp and the two high corners both lower it. R1 spans 1.27 to 1 between its corners and the MIM 1.27 to 1. gm of M8 rises about as I^0.5 at its inversion level, and about 2.7 pF of gate and wiring capacitance does not follow the MIM corner, so at 27 °C the crossings of the design span 417.6 to 576.3 kHz, 1.38 to 1. That part of the spread is the same for every temperature law, and it leaves about 18% of the window for temperature and process.

The temperature law adds the rest. With res_xhigh_po alone V_T rises 1.71 times and R1 falls by about a third between −40 °C and 125 °C, so the hot low-R-and-C crossings ran far above the cold high ones. With a zero coefficient R1 moves by less than 1.3% over the range (the second-order terms of both cards), and the rise of V_T is largely taken up by the fall of mobility in M8, so fp at tt is within 517.1 to 520.6 kHz at the three temperatures (predicted on the schematic).

## Attempts

Each attempt is a variant of the block file that the tool sizes around the design's core (`core = "sizes/apf.tcl"`), so only the bias changes: the count of M14's units, the PMOS copies, R1 and R2. `tests/test_r1.py` renders each variant with the tool, so that an attempt stays applicable as the design moves. `benches/coefficient_sweep.py` predicts fp at every crossing for R1 of any coefficient around a core. For the design's core it gave the least span, 1.411 to 1, for every coefficient from 0 to 200 ppm/K, 1.423 at −200 ppm/K, 1.433 at 400 ppm/K and 1.486 at 800 ppm/K.

| Attempt | Variant | R1 | Coefficient at 27 °C | Segment bodies at a 0.5 µm pitch (tool) | R1 as drawn (layout) |
| --- | --- | --- | --- | --- | --- |
| Zero coefficient | `blocks/apf_r1_zero.toml` | 1 × 7.09 µm res_xhigh_po and 7 × 34.64 µm n-diffusion, 0.69 µm wide | 5 ppm/K | 297 µm² | 35.67 × 12.65 µm, 451 µm² |
| Least fp spread | `blocks/apf_r1_flat.toml` | 1 × 6.08 µm res_xhigh_po and 7 × 37.46 µm n-diffusion | 206 ppm/K | 319 µm² | 38.49 × 12.65 µm, 487 µm² |
| n-diffusion alone | `blocks/apf_r1_ndiff.toml` | 10 × 38.11 µm n-diffusion | 1408 ppm/K | 454 µm² | 39.14 × 13.20 µm, 517 µm² |

Every attempt keeps M14 of 3 units and PMOS copies of one finger, the choice of least gate area that meets every budget. The drawn R1 is the bounding box that the layout script reports, with the end contacts, the spacing and a VSS tap row, about 1.1 to 1.5 times the tool's figure of bodies at a 0.5 µm pitch. The zero-coefficient attempt is the block file's own law, so its rendering equals `sizes/apf.tcl`.

Each attempt was laid out in its own clone of the project and run with `signoff run signoff/apf.toml --only spec` at the 15 locked corners and with `make crossings` at the 16 crossings. The zero-coefficient attempt is the design, whose runs are in Sign-off run of apf after extraction and Crossings of the apf block.

### At the locked corners

| Attempt | fp (kHz) | Gain error (dB) | Supply (µA) | Noise (nA rms) | σ(fp)/fp at tt_m40c | THD (%) |
| --- | --- | --- | --- | --- | --- | --- |
| Zero coefficient (the design) | 479.5 to 493.8 | 0.346 (sf_125c) | 70.3 (ss_125c) | 7.93 | 2.44% | 4.31 to 9.21 (ff_m40c) |
| Least fp spread | 477.0 to 495.0 | 0.345 (sf_125c) | 69.2 (ss_125c) | 7.90 | 2.45% | 4.39 to 9.09 (ff_m40c) |
| n-diffusion alone | 452.5 to 521.7 | 0.338 (sf_125c) | 63.7 (ss_125c) | 7.71 | 2.72% | 4.92 to 8.36 (ff_m40c) |

### At the crossings

| Attempt | Lowest fp (kHz) | Highest fp (kHz) | Span | Largest gain error (dB) | Largest supply (µA) | Crossings missed |
| --- | --- | --- | --- | --- | --- | --- |
| Zero coefficient | 409.8 (cx_ff_highrc_m40c) | 578.1 (cx_ss_lowrc_m40c) | 1.411 | 0.428 (cx_ss_lowrc_125c_3v0) | 78.6 (cx_ss_lowrc_125c) | none |
| Least fp spread | 412.8 (cx_ff_highrc_m40c) | 582.0 (cx_ss_lowrc_m40c) | 1.410 | 0.422 (cx_ss_lowrc_125c_3v0) | 77.3 (cx_ss_lowrc_125c) | none |
| n-diffusion alone | 391.9 (cx_ff_highrc_125c) | 606.7 (cx_ss_lowrc_m40c) | 1.548 | 0.392 (cx_ss_lowrc_125c_3v0) | 70.4 (cx_ss_lowrc_125c) | fp at cx_ff_highrc_125c |

The tool's predictions at the crossings lie within 0.7% of ngspice in fp and within 2% in the supply for both mixed attempts. Its gain error reads up to 0.08 dB above ngspice at the hot 3.0 V crossings, so it errs on the safe side there.

## Outcome

The zero-coefficient law is the design. It and the least-spread law meet every binding row at every locked corner but THD, which every attempt misses and which its own study takes up (Distortion against supply current), and both meet every row at every crossing. No crossing is left in the pending list.

The two mixed laws differ by little. The least-spread law keeps 3 kHz more above 400 kHz at the coldest high-R-and-C crossing, draws 1.3 µA less at the hottest and reads THD 0.12 points lower at ff_m40c, and the first two are within the tool's own error at the crossings (0.7% in fp and 2% in the supply). The zero-coefficient law was kept because its PTAT current follows V_T alone whatever the core, so the supply budget at the low-R hot crossing and the cold tail current do not hang on the fit of two cards' coefficients. Sizing the whole block with 200 ppm/K also led the search to another core, with M8 and M9 of 17.5 µm by 12 µm in 10 fingers, 3.5 times the gate area of the present core's (predicted with `whichwidth size`, not laid out).

The n-diffusion resistor alone gives the flattest current, I_B 1.32 times from −40 °C to 125 °C at the typical corner against 1.64 times for the zero coefficient (predicted), and the lowest THD at −40 °C (8.36%), but its fp then falls with temperature, and cx_ff_highrc_125c reads 391.9 kHz. With R1 of res_xhigh_po alone the earlier design missed four crossings (fp from 361.1 to 679.8 kHz). The sweep keeps the lowest crossing above 405 kHz only from about −200 to 600 ppm/K, and near a zero coefficient the sheet corners of R1 and of the MIM set almost all of the spread.

The supply budget is now held at the low-R hot crossing, where the design draws 1.121 times its nominal current at ss_125c in the tool's prediction (80.8 µA against 72.0 µA). After extraction it draws at most 78.6 µA at cx_ss_lowrc_125c, so the 100 µA row keeps 21% of margin there.
