# Sign-off run of apf after extraction

This is the sign-off run that `.ci/run` makes, `signoff run signoff/apf.toml`, at commit 965274f, on four cores (`taskset -c 2-5`). The design is the tool's own from end to end. R1 of the PTAT bias is res_xhigh_po in series with the kit's n-diffusion resistor, shared by the tool for a first-order coefficient of zero at 27 °C (1 × 7.09 µm of res_xhigh_po and 7 × 34.64 µm of sky130_fd_pr__res_generic_nd__hv, both 0.69 µm wide), and the core was searched again with that law. The core has the input pair at 6 µm by 6 µm in 3 fingers each, the tail M4, M5 and M11 at 2 µm by 20 µm, M2 and M3 at 2 µm by 2 µm in 6 fingers, M6 and M7 at 2 µm by 4 µm in 2 fingers, and M8 and M9 at 5 µm by 8 µm in 14 fingers (M9 two instances). The bias has M14 of 3 units, PMOS copies of one finger of 4 µm by 16 µm and R2 of 5 × 34 µm. All three cells are laid out, so signoff ran DRC, LVS and extraction on `apf_core`, `ptat_bias` and `apf` and judged every row of the specification on the extracted netlist of `apf`. Every bench ran through `benches/res_tempco.py`, so each res_xhigh_po carried the model card's resistance at the corner's temperature and each n-diffusion segment its card's resistance about the card's own tref.

The verdict was SIGNOFF OPEN. The only failing item is the THD row, which is listed in `signoff/pending` and is not recorded as out of reach.

## Checks

| Check | Result |
| --- | --- |
| lock | passed, 3 of 3 items |
| rebuilt | passed, `lef/apf.lef` equal to the one rebuilt |
| lef | passed on `apf`, the only cell with a LEF |
| drc | passed on all three cells, no violation |
| lvs | passed on all three cells with pins and port order |
| pex | passed |
| spec | open, THD missed |
| faults | passed, 6 of 6 |
| goals | not applicable |

| Fault | Caught by |
| --- | --- |
| M3 width halved | `spec:gain_flatness`, 5.43 dB at ss_125c |
| R1 cut to half its length, both materials, first entry | `spec:fp`, 689.9 kHz at fs_m40c |
| R1 cut to half its length, both materials, second entry | `spec:supply_current`, 137.3 µA at ss_125c |
| R1 of res_xhigh_po alone, a fifth shorter | `spec:supply_current`, 107.5 µA at ff_125c |
| MIM plate halved in layout | `spec:fp`, 855.1 kHz at fs_27c |
| guard ring removed | the guard-ring check, which exited 1 and printed "guard ring missing" |

The patches of M3 and R1 act on the lines of the rendered `sizes/apf.tcl`. The case "R1 a fifth shorter" of every segment no longer reaches the supply limit with the zero-coefficient R1, so it was replaced by the poly-only case, which fails only when the benches apply the coefficient (Resistor coefficient in the benches, section The case that guards the coefficient).

## Rows of the specification

Every row was run at the 15 locked corners, and the mismatch row with 40 seeds at each of tt_m40c, tt_27c and tt_125c.

| Row | Limit | Worst | Where | Range over the corners | State |
| --- | --- | --- | --- | --- | --- |
| fp | 400 to 650 kHz | 479.5 kHz | sf_m40c | 479.5 to 493.8 kHz | met |
| gain_flatness | at most 0.5 dB | 0.346 dB | sf_125c | 0.072 to 0.346 dB | met |
| supply_current | at most 100 µA | 70.3 µA | ss_125c | 40.4 to 70.3 µA | met |
| output_noise | at most 10 nA rms | 7.93 nA | ss_125c | 6.56 to 7.93 nA | met |
| thd | at most 2% | 9.21% | ff_m40c | 4.31 to 9.21% | missed |
| fp_mismatch | σ/mean at most 3% | 2.44% | tt_m40c | 1.26% to 2.44% | met |
| area (stretch) | under 50,000 µm² | 49,987 µm² | bounding box of apf | | met |
| psrr (stretch) | at least 40 dB | 42.5 dB | ff_m40c | 42.5 to 52.8 dB | met |
| startup (stretch) | at most 20 µs | 14.7 µs | sf_m40c | 10.9 to 14.7 µs | met |
| dynamic_range (stretch) | at least 60 dB | 53.0 dB | ss_125c | 53.0 to 54.6 dB | missed |

Against the earlier design with R1 of res_xhigh_po alone (commit 51d7f95: fp 422.0 to 561.3 kHz, gain 0.482 dB, 86.3 µA, 9.02 nA, σ(fp)/fp 2.86%, THD 12.0%, 62,748 µm²), fp now stays within 479.5 to 493.8 kHz over every corner, the supply at 125 °C is 16 µA lower, and THD at −40 °C falls from 12.0% to 9.21% because the cold tail current is higher. M8 and M9 are far smaller (5 µm by 8 µm in 14 fingers against 17.5 µm by 12 µm in 11), so the block meets the area stretch row again, by 13 µm².

## With and without the resistor coefficient

This comparison is of the earlier hand design and was not run again. The table compares, at every −40 °C and 125 °C corner, the same extracted design run with the plain deck benches of commit fbdd93d, which leave R1 and R2 at their 27 °C values, and with the benches of the sign-off run. The first figure of each cell is without the coefficient and the second with it. The plain run was `signoff sim` with a configuration that lists `benches/*.sp` as decks and has no faults, at commit 361a050.

| Corner | fp (kHz) | Gain error (dB) | Supply (µA) | Noise (nA rms) | THD (%) | Start-up (µs) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_m40c | 511.6, 471.7 | 0.155, 0.143 | 43.2, 37.1 | 7.08, 6.70 | 7.88, 9.61 | 11.1, 12.8 |
| tt_125c | 501.1, 556.8 | 0.311, 0.358 | 70.9, 90.0 | 8.43, 9.08 | 4.06, 2.96 | 15.2, 12.4 |
| ss_m40c | 507.3, 467.9 | 0.174, 0.163 | 43.0, 37.0 | 7.03, 6.65 | 7.88, 9.60 | 10.6, 12.3 |
| ss_125c | 496.9, 552.0 | 0.321, 0.367 | 70.7, 89.7 | 8.37, 9.01 | 4.06, 2.97 | 15.3, 12.4 |
| ff_m40c | 515.8, 475.4 | 0.135, 0.136 | 43.3, 37.2 | 7.14, 6.75 | 7.89, 9.62 | 11.5, 13.3 |
| ff_125c | 505.5, 561.8 | 0.301, 0.351 | 71.1, 90.2 | 8.50, 9.16 | 4.06, 2.96 | 15.3, 12.4 |
| sf_m40c | 505.2, 466.0 | 0.160, 0.148 | 43.1, 37.0 | 7.06, 6.68 | 7.87, 9.59 | 12.2, 14.1 |
| sf_125c | 495.5, 550.4 | 0.343, 0.399 | 70.8, 89.8 | 8.41, 9.06 | 4.03, 2.94 | 15.7, 12.7 |
| fs_m40c | 518.1, 477.3 | 0.149, 0.137 | 43.3, 37.2 | 7.11, 6.72 | 7.90, 9.64 | 9.6, 11.2 |
| fs_125c | 507.0, 563.6 | 0.286, 0.329 | 71.0, 90.1 | 8.46, 9.11 | 4.09, 2.98 | 14.7, 12.0 |

With the coefficient the currents spread as the supply budget planned, 37 µA at −40 °C and 90 µA at 125 °C, where the plain benches read 43 and 71 µA. fp then follows the current and spreads from 466 to 564 kHz instead of sitting near 500 kHz. The plain benches read THD 1.7 points too well at −40 °C and the supply 19 µA too low at 125 °C.

## What was not run here

The crossings, the 500-seed Monte Carlo, the coefficient checks and the PTAT check are separate runs, reported in `runs/crossings.md`, `runs/mc500.md`, `runs/res-tempco.md` and `runs/bias-ptat.md`. The PTAT check is from an earlier design without the coefficient, and the 500-seed Monte Carlo is of the earlier design with R1 of res_xhigh_po alone (commit 51d7f95) and was not made again for the present one. The THD attempts are in `doc/thd_study.md`.

## Run time

The whole of `.ci/run` was run on a clean clone of commit f6532e4, with an empty HOME, `CI=true` and the run held to two cores (`taskset -c 0,1`). It took 1250 s: 440 s for the gm/ID tables of the five corners at 27 °C, 609 s for the tests (320 passed and 5 listed misses, of which the search of the core takes the longest), and within the sign-off run 136 s for the spec rows, 52 s for the faults and 26 s for DRC. Its table of rows was the same as the one above, and it ended with SIGNOFF OPEN, THD being the only open item.
