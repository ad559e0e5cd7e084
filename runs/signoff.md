# Sign-off run of apf after extraction

This is the sign-off run that `.ci/run` makes, `signoff run signoff/apf.toml`, at commit 5e65931. All three cells are laid out, so signoff ran DRC, LVS and extraction on `apf_core`, `ptat_bias` and `apf` and judged every row of the specification on the extracted netlist of `apf`.

The verdict was SIGNOFF OPEN. The only failing item is the THD row, which is listed in `signoff/pending`. The sign-off run took 36 s on eight cores. The time of the whole of `.ci/run` on two cores, at a later commit with the same design, is given at the end.

## Checks

| Check | Result |
| --- | --- |
| lock | passed, 3 of 3 items |
| drc | passed on all three cells, no violation in the KLayout deck or Magic's full rules |
| lvs | passed on all three cells with pins and port order (28, 37 and 65 devices) |
| pex | passed, 1763 fF of wiring in `apf_core`, 843 fF in `ptat_bias` and 2653 fF in `apf` |
| spec | open, THD missed |
| faults | passed, 5 of 5 |
| lef, rebuilt, goals | not applicable |

| Fault | Caught by |
| --- | --- |
| M3 width halved | `spec:gain_flatness`, 6.21 dB at ss_125c |
| R1 cut to half its length, first entry | `spec:fp`, 811.7 kHz at sf_125c |
| R1 cut to half its length, second entry | `spec:supply_current`, 139.4 µA at sf_125c |
| MIM plate halved in layout | `spec:fp`, 945.4 kHz at fs_m40c |
| guard ring removed | the guard-ring check, which exited 1 and printed "guard ring missing" |

## Rows of the specification

Every row was run at the 15 locked corners, and the mismatch row with 40 seeds at each of tt_m40c, tt_27c and tt_125c.

| Row | Limit | Worst | Where | Range over the corners | At tt_27c | State |
| --- | --- | --- | --- | --- | --- | --- |
| fp | 400 to 650 kHz | 491.3 kHz | sf_125c | 491.3 to 510.3 kHz | 500.0 kHz | met |
| gain_flatness | at most 0.5 dB | 0.266 dB | ss_125c | 0.205 to 0.266 dB | 0.220 dB | met |
| supply_current | at most 100 µA | 71.2 µA | ff_125c | 43.0 to 71.2 µA | 54.6 µA | met |
| output_noise | at most 10 nA rms | 7.84 nA | ff_125c | 6.49 to 7.84 nA | 7.11 nA | met |
| thd | at most 2% | 8.03% | fs_m40c | 4.20 to 8.03% | 5.87% | missed |
| fp_mismatch | σ/mean at most 3% | 1.58% | tt_m40c | 0.92% to 1.58% | 1.11% | met |
| area (stretch) | under 50,000 µm² | 35,594 µm² | bounding box of apf | | | met |
| psrr (stretch) | at least 40 dB | 46.2 dB | fs_m40c | 46.2 to 47.2 dB | 46.7 dB | met |
| startup (stretch) | at most 20 µs | 17.6 µs | sf_125c | 16.8 to 17.6 µs | 17.1 µs | met |
| dynamic_range (stretch) | at least 60 dB | 53.1 dB | ff_125c | 53.1 to 54.7 dB | 53.9 dB | missed |

The cell areas are 18,894 µm² for `apf_core` and 12,621 µm² for `ptat_bias`.

The supply row reads low at 125 °C, because ngspice applies no temperature coefficient to res_xhigh_po. With the coefficient applied by hand, the locked corners reach at most 92.5 µA (`runs/crossings.md`).

## What was not run here

The crossings, the 500-seed Monte Carlo and the PTAT check are separate runs, reported in `runs/crossings.md`, `runs/mc500.md` and `runs/bias-ptat.md`. The THD attempts are in `doc/thd_study.md`.

## Run time

The whole of `.ci/run` was timed on a clean clone of commit 06ccae0, with the lock beside it and the run limited to two cores (`taskset -c 0,1`). It took 545 s: 373 s for the gm/ID tables of the five corners at 27 °C, 46 s for the 126 tests, and within the sign-off run 78 s for the spec rows, 32 s for the faults and 14 s for DRC. Its table of rows was the same as the one above.
