# Predictions against ngspice

`tests/test_predictions.py` was run with `pytest -s` on the working tree that became commit f6532e4, on six cores of this machine (`taskset -c 0-5`), leaving out the search of the core, which is a listed miss (see the end). It predicts each figure with whichwidth from the gm/ID tables and simulates the same sizes on the schematic with `signoff sim signoff/predictions.toml op ac dc noise --corner tt_27c --schematic --samples 0`, on a copy of the project netlisted with those sizes. The hand sizes are `tests/cases/hand_sizes.tcl`, the design before the bias stage. The design is `sizes/apf.tcl`, which `whichwidth size apf` rendered in the same run from the hand core and the bias that it sized, and the test checks that the fresh render equals the committed file. Every figure is at tt and 27 °C unless a table says otherwise, and the error is the prediction over ngspice, less one. The test fails on an error beyond 10%; the catalogue aims at 5%.

## Hand sizes

| Figure | whichwidth | ngspice | Error | Within 5% |
| --- | --- | --- | --- | --- |
| gm of M0, input pair (µS) | 70.754 | 70.232 | +0.74% | yes |
| gm of M1, input pair (µS) | 70.751 | 70.228 | +0.74% | yes |
| gm of M4A, tail and M5 (µS) | 42.016 | 41.698 | +0.76% | yes |
| gm of M4B, tail and M5 (µS) | 42.016 | 41.698 | +0.76% | yes |
| gm of M5, tail and M5 (µS) | 42.292 | 41.971 | +0.76% | yes |
| gm of M2, wideband mirror on d0 (µS) | 69.465 | 68.949 | +0.75% | yes |
| gm of M3, wideband mirror on d0 (µS) | 70.957 | 70.318 | +0.91% | yes |
| gm of M6, wideband mirror on d3 (µS) | 62.248 | 61.718 | +0.86% | yes |
| gm of M7, wideband mirror on d3 (µS) | 62.615 | 62.024 | +0.95% | yes |
| gm of M8, M8 and M9 (µS) | 72.840 | 72.305 | +0.74% | yes |
| gm of M9A, M8 and M9 (µS) | 73.147 | 72.603 | +0.75% | yes |
| gm of M9B, M8 and M9 (µS) | 73.147 | 72.603 | +0.75% | yes |
| fp (kHz) | 534.942 | 531.652 | +0.62% | yes |
| supply current (µA) | 55.733 | 54.846 | +1.62% | yes |
| output noise (nA rms) | 7.863 | 7.744 | +1.53% | yes |

## The design, hand core and the tool's bias

| Figure | whichwidth | ngspice | Error | Within 5% |
| --- | --- | --- | --- | --- |
| gm of M0, input pair (µS) | 68.850 | 69.049 | -0.29% | yes |
| gm of M1, input pair (µS) | 68.846 | 69.045 | -0.29% | yes |
| gm of M4A, tail and M5 (µS) | 40.901 | 41.007 | -0.26% | yes |
| gm of M4B, tail and M5 (µS) | 40.901 | 41.007 | -0.26% | yes |
| gm of M5, tail and M5 (µS) | 41.167 | 41.276 | -0.26% | yes |
| gm of M2, wideband mirror on d0 (µS) | 67.651 | 67.826 | -0.26% | yes |
| gm of M3, wideband mirror on d0 (µS) | 69.146 | 69.196 | -0.07% | yes |
| gm of M6, wideband mirror on d3 (µS) | 60.631 | 60.720 | -0.15% | yes |
| gm of M7, wideband mirror on d3 (µS) | 60.995 | 61.022 | -0.05% | yes |
| gm of M8, M8 and M9 (µS) | 70.981 | 71.154 | -0.24% | yes |
| gm of M9A, M8 and M9 (µS) | 71.291 | 71.455 | -0.23% | yes |
| gm of M9B, M8 and M9 (µS) | 71.291 | 71.455 | -0.23% | yes |
| fp (kHz) | 521.036 | 523.292 | -0.43% | yes |
| supply current (µA) | 52.825 | 53.045 | -0.41% | yes |
| output noise (nA rms) | 7.747 | 7.671 | +0.99% | yes |

Every figure of both lies within 2%. The hand sizes read 0.6 to 1.6% high because the tables give a PTAT current about 1.5% above the schematic's, and every core current is a copy of it.

## The bias stage

The bias figures are held within 10% of ngspice at tt and 27 °C, and at tt and 125 °C with the resistor coefficient applied by the benches (`op` and `dc` at tt_125c). I_PTAT is the drain current of M16, which feeds the M14 instances alone, and I_B is the current of M5.

| Figure | whichwidth, tt_27c | ngspice, tt_27c | Error | whichwidth, tt_125c | ngspice, tt_125c | Error |
| --- | --- | --- | --- | --- | --- | --- |
| I_PTAT (µA) | 0.6251 | 0.6156 | +1.55% | 1.0279 | 1.0154 | +1.23% |
| I_B (µA) | 10.031 | 10.083 | −0.52% | 16.493 | 16.481 | +0.08% |
| VB (V) | 1.2635 | 1.2649 | −0.12% | 1.4209 | 1.4212 | −0.02% |
| supply current (µA) | 52.83 | 53.04 | −0.41% | 86.86 | 86.34 | +0.61% |

The tool also reports these four at every −40 °C and 125 °C corner. Those were not simulated here; the sign-off run reads 86.98 µA at ff_125c after extraction, where the tool predicts 86.92 µA (`runs/signoff.md`).

## Other figures against ngspice

Each other kind of figure that `whichwidth size` reports was compared once, at one point, in the same test run unless said otherwise.

| Figure | Point | whichwidth | ngspice or hand calculation | Test |
| --- | --- | --- | --- | --- |
| gain error at 100 Hz, schematic | hand sizes, tt_27c | 0.134 dB | 0.098 dB (ac bench) | within a factor of 1.6 |
| gain error at 5 MHz, schematic | hand sizes, tt_27c | 0.192 dB | 0.115 dB (ac bench) | misses the factor of 1.6, listed as a strict xfail |
| gain error at 100 Hz, schematic | the design, tt_27c | 0.138 dB | 0.100 dB (ac bench) | within a factor of 1.6 |
| gain error at 5 MHz, schematic | the design, tt_27c | 0.186 dB | 0.112 dB (ac bench) | misses the factor of 1.6, listed as a strict xfail |
| supply current with the coefficient | hand sizes, tt_125c | 91.73 µA | 89.69 µA (dc bench) | within 5% |
| VDS − VDSAT of M0 | hand sizes, ss_125c at 3.0 V | 0.339 V | 0.350 V (op bench) | within 30 mV |
| VDS − VDSAT of M17 | hand sizes, ss_125c at 3.0 V | 0.069 V | 0.091 V (op bench) | within 30 mV |
| R1 and I_PTAT | the design | 147.1 kΩ, 0.625 µA | 147.1 kΩ and 0.625 µA by hand (`doc/sizing.md`) | R1's segment against the model in `tests/test_bias.py` |
| VB corner | the design | 60.0 kHz | 60.5 kHz by hand (`doc/sizing.md`) | not in a test |
| σ(fp)/fp | hand sizes, tt_m40c, tt_27c, tt_125c | 2.34%, 1.49%, 0.85% | 2.39%, 1.61%, 1.03% (500 seeds, `runs/mc500.md`) | not in a test |
| σ(fp)/fp | the design, tt_m40c, tt_27c, tt_125c | 2.39%, 1.54%, 0.89% | 2.27%, 1.60%, 1.06% (40 seeds, `runs/signoff.md`) | not in a test |
| THD at fp | hand sizes, tt_27c | 5.2% | 5.9% (thd bench, `doc/sizing.md`) | not in a test |

The gain error is the small difference of the wideband and low-pass paths, and the test holds it only to a factor of 1.6 at each edge, which still tells a halved or doubled edge. Since the model carries the coupling of IN onto VB, it reads the 5 MHz edge 1.67 times as high as ngspice for both designs, because it leaves out the lag of each drain current behind its gate, which cancels part of the wideband path's lag (`doc/sizing.md`, section What the tool did not know). Both cases stay in the test as strict xfails. The σ(fp)/fp of the hand sizes is compared with the 500-seed run of the extracted design at commit 361a050 and the THD figure with `doc/sizing.md`; neither was re-run here.

## Timing

| Step | Time |
| --- | --- |
| `whichwidth size apf`, tables built, the bias around the kept core, 31 designs judged | 44.0 s (inside the test), 50.1 s alone on four cores |
| `whichwidth size apf` with the core searched, tables built | 166 s to 198 s of wall time until it gave up, in four trials of this change on four cores |
| ngspice: netlist of the three cells from xschem | 1.6 s |
| ngspice: op, ac, dc and noise benches at tt_27c on the schematic | 1.0 s |

Each of the 31 bias candidates is judged on every constraint, with the Pelgrom sums of σ(fp)/fp at three corners. The search of the core judged 1000 designs in 149 s at commit 545270e, 0.15 s each (see the earlier version of this report in the history).

## What was not run

The core search was not run in this test run; its listed miss in the test suite runs it in CI. The design was simulated on the schematic at tt_27c and tt_125c only; the other corners are judged after extraction by the sign-off run.
