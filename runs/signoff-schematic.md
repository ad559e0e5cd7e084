# Sign-off run on the schematic of apf

This is the sign-off run that `.ci/run` makes, on a clean clone of commit 2ae1e23 with the lock beside it, limited to two cores (`taskset -c 0,1`). Only `apf_core` is laid out, so signoff ran DRC, LVS and extraction on the core and judged every row of the specification on the schematic of `apf`.

The verdict was SIGNOFF OPEN, with every failing item listed in `signoff/pending`. The whole of `.ci/run` took 55 s. Within the sign-off run the spec rows took 38 s, DRC 8 s and the fault 4 s. On eight cores the same run took 27 s.

## Checks

| Check | Result |
| --- | --- |
| lock | passed, 3 of 3 items |
| drc | passed on `apf_core` (KLayout deck and Magic's full rules) |
| lvs | passed on `apf_core`, 28 devices and 6 ports, port order as configured |
| pex | passed on `apf_core`, 2139 fF of wiring |
| spec | open, every row waits for the layout of `apf` |
| faults | passed, M3 width halved caught by `spec:gain_flatness/schematic` (6.06 dB at ss_125c) |
| lef, rebuilt, goals | not applicable |

The core's area is 21,987 µm².

## Rows of the specification

Every row was run at the 15 locked corners, and the mismatch row with 40 seeds at each of tt_m40c, tt_27c and tt_125c.

| Row | Limit | Worst | Where | Range over the corners | At tt_27c | State |
| --- | --- | --- | --- | --- | --- | --- |
| fp | 400 to 650 kHz | 471.0 kHz | sf_125c | 471.0 to 522.1 kHz | 491.0 kHz | met on the schematic |
| gain_flatness | at most 0.5 dB | 0.208 dB | ss_125c | 0.123 to 0.208 dB | 0.140 dB | met on the schematic |
| supply_current | at most 100 µA | 73.3 µA | fs_125c | 40.2 to 73.3 µA | 54.5 µA | met on the schematic |
| output_noise | at most 10 nA rms | 7.73 nA | fs_125c | 6.29 to 7.73 nA | 7.01 nA | met on the schematic |
| thd | at most 2% | 8.31% | sf_m40c | 3.78 to 8.31% | 5.55% | missed |
| fp_mismatch | σ/mean at most 3% | 1.95% | tt_m40c | 0.98% to 1.95% | 1.41% | met on the schematic |
| area (stretch) | under 50,000 µm² | | | | | not measured, no top layout |
| psrr (stretch) | at least 40 dB | 51.0 dB | fs_125c | 51.0 to 51.8 dB | 51.4 dB | met on the schematic |
| startup (stretch) | at most 20 µs | 15.3 µs | sf_125c | 14.2 to 15.3 µs | 14.8 µs | met on the schematic |
| dynamic_range (stretch) | at least 60 dB | 53.2 dB | fs_125c | 53.2 to 55.0 dB | 54.0 dB | missed |

The current row reads low at 125 °C, because ngspice applies no temperature coefficient to res_xhigh_po (finding S2 in `doc/design_review.rst`).

## What was not run

No extracted netlist of the whole block was simulated, because `ptat_bias` and `apf` have no layout yet. The crossings outside CI, the 500-seed Monte Carlo and the THD attempts were not run.
