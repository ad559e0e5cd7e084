# Predictions against ngspice

`tests/test_predictions.py` was run with `pytest -s` at commit 545270e, on four cores of this machine (`taskset -c 0-3`). It predicts each figure with whichwidth from the gm/ID tables and simulates the same sizes on the schematic with `signoff sim signoff/predictions.toml op ac dc noise --corner tt_27c --schematic --samples 0`, on a copy of the project netlisted with those sizes. The hand sizes are `sizes/apf.tcl`; the tool's sizes are those that `whichwidth size apf` chose in the same run. Every figure is at tt and 27 °C, and the error is the prediction over ngspice, less one. The test fails on an error beyond 10%; the catalogue aims at 5%.

## Hand sizes

| Figure | whichwidth | ngspice | Error | Within 5% |
| --- | --- | --- | --- | --- |
| gm of M0, input pair (µS) | 70.754 | 70.232 | +0.74% | yes |
| gm of M1, input pair (µS) | 70.751 | 70.228 | +0.74% | yes |
| gm of M4A, tail (µS) | 42.016 | 41.698 | +0.76% | yes |
| gm of M4B, tail (µS) | 42.016 | 41.698 | +0.76% | yes |
| gm of M5 (µS) | 42.292 | 41.971 | +0.76% | yes |
| gm of M2, mirror on d0 (µS) | 69.465 | 68.949 | +0.75% | yes |
| gm of M3, mirror on d0 (µS) | 70.957 | 70.318 | +0.91% | yes |
| gm of M6, mirror on d3 (µS) | 62.248 | 61.718 | +0.86% | yes |
| gm of M7, mirror on d3 (µS) | 62.615 | 62.024 | +0.95% | yes |
| gm of M8 (µS) | 72.840 | 72.305 | +0.74% | yes |
| gm of M9A (µS) | 73.147 | 72.603 | +0.75% | yes |
| gm of M9B (µS) | 73.147 | 72.603 | +0.75% | yes |
| fp (kHz) | 534.202 | 531.652 | +0.48% | yes |
| supply current (µA) | 55.733 | 54.846 | +1.62% | yes |
| output noise, 100 Hz to 5 MHz (nA rms) | 7.864 | 7.744 | +1.55% | yes |

## Tool sizes

| Figure | whichwidth | ngspice | Error | Within 5% |
| --- | --- | --- | --- | --- |
| gm of M0, input pair (µS) | 58.199 | 57.891 | +0.53% | yes |
| gm of M1, input pair (µS) | 58.211 | 57.905 | +0.53% | yes |
| gm of M4A, tail (µS) | 84.284 | 83.761 | +0.62% | yes |
| gm of M4B, tail (µS) | 84.284 | 83.761 | +0.62% | yes |
| gm of M5 (µS) | 84.542 | 83.972 | +0.68% | yes |
| gm of M2, mirror on d0 (µS) | 59.308 | 58.990 | +0.54% | yes |
| gm of M3, mirror on d0 (µS) | 60.547 | 60.138 | +0.68% | yes |
| gm of M6, mirror on d3 (µS) | 49.261 | 48.920 | +0.70% | yes |
| gm of M7, mirror on d3 (µS) | 49.422 | 49.062 | +0.73% | yes |
| gm of M8 (µS) | 67.086 | 66.744 | +0.51% | yes |
| gm of M9A (µS) | 67.454 | 67.093 | +0.54% | yes |
| gm of M9B (µS) | 67.454 | 67.093 | +0.54% | yes |
| fp (kHz) | 515.326 | 515.124 | +0.04% | yes |
| supply current (µA) | 55.827 | 55.141 | +1.24% | yes |
| output noise, 100 Hz to 5 MHz (nA rms) | 7.790 | 7.732 | +0.75% | yes |

Every figure of both designs lies within 2%. The gm of every device is 0.5% to 1% high because the tables give a PTAT current of 0.660 µA where the schematic carries 0.650 µA in M11 (`op.id_m11_ua`), 1.5% more, every core current is a copy of it, and gm grows as a power of the current below one at these inversion levels. The supply current carries the whole 1.5%.

During this change, before it was committed, the model of the response had no pole at IN. It predicted 0.22 dB of gain error at 5 MHz for a design whose input pair was 32 fingers of 1 µm by 20 µm, where the ac bench read 0.87 dB on the schematic, because the pair's gate capacitance put the pole of IN near 8 MHz. The IN pole is now part of the response and of the pole check, and the Bode plot of `whichwidth size apf --plots` lies on the ngspice one up to 50 MHz for the sizes above. The gain error itself is not a figure of this test.

## Other figures against ngspice

The ten-percent test covers gm, fp, the supply current and the noise at tt and 27 °C. Each other kind of figure that `whichwidth size` reports was compared once, at one point, in the same test run unless said otherwise.

| Figure | Point | whichwidth | ngspice or hand calculation | Test |
| --- | --- | --- | --- | --- |
| gain error at 100 Hz, schematic | hand sizes, tt_27c | 0.134 dB | 0.098 dB (ac bench) | within a factor of 1.6 |
| gain error at 5 MHz, schematic | hand sizes, tt_27c | 0.167 dB | 0.115 dB (ac bench) | within a factor of 1.6 |
| gain error at 100 Hz, schematic | tool sizes, tt_27c | 0.049 dB | 0.025 dB (ac bench) | misses the factor of 1.6, listed as a strict xfail |
| gain error at 5 MHz, schematic | tool sizes, tt_27c | 0.160 dB | 0.241 dB (ac bench) | within a factor of 1.6, and the larger edge in both |
| supply current with the coefficient | hand sizes, tt_125c | 91.73 µA | 89.69 µA (dc bench) | within 5% |
| VDS − VDSAT of M0 | hand sizes, ss_125c at 3.0 V | 0.339 V | 0.350 V (op bench) | within 30 mV |
| VDS − VDSAT of M17 | hand sizes, ss_125c at 3.0 V | 0.069 V | 0.091 V (op bench) | within 30 mV |
| σ(fp)/fp | hand sizes, tt_m40c, tt_27c, tt_125c | 2.34%, 1.49%, 0.85% | 2.39%, 1.61%, 1.03% (500 seeds, `runs/mc500.md`) | not in a test |
| σ of the 100 Hz gain error | hand sizes, tt_m40c | 0.191 dB | mean 0.183 dB and σ 0.140 dB of the error's magnitude over 500 seeds (`runs/mc500.md`), where a normal spread of 0.191 dB about the nominal 0.12 dB gives 0.181 dB and 0.133 dB | not in a test |
| THD at fp | hand sizes, tt_27c | 5.2% | 5.9% (thd bench, `doc/sizing.md`) | not in a test |

The gain error is the small difference of the wideband and low-pass paths, so the tool reads the hand design about 40% high at both edges, and the test holds it only to a factor of 1.6, which still tells a halved or doubled edge. For the tool's sizes the test also demands that the larger edge be the same in both, because there the two edges differ by more than a factor of two, and it is. The tool's 100 Hz edge misses: 0.049 dB predicted against 0.025 dB in ngspice, a factor of 1.9, and its 5 MHz edge reads a third low. The 100 Hz error there is an offset of 0.3% between the two paths, and the model's error in that offset is about 0.4% for the hand sizes, as large as the offset itself. The case stays in the test as a strict xfail. These tool figures are from the clean-clone CI run at commit 4116e9c and a schematic run of the same sizes beside it. The σ(fp)/fp and gain-spread comparisons are with the 500-seed run of the extracted design at commit 361a050, whose sizes, schematics and layouts are those of this run, and the THD figure is from `doc/sizing.md`; none of the three was re-run here. M17 keeps less than the 0.1 V that the core is held to at ss, 125 °C and 3.0 V in ngspice too; M17 belongs to the bias stage, and the 3.0 V supply is not one of the locked corners.

## Timing

| Step | Time |
| --- | --- |
| `whichwidth size apf`, tables built, 1000 designs judged | 148.7 s (`--jobs 2 --plots`, commit 545270e, two cores) and 150.0 s (inside the test) |
| `whichwidth predict apf sizes/apf.tcl`, tables built | 2.9 s, of which the corner and mismatch solutions are most |
| one design judged inside the search | 0.15 s on average (148.7 s over 1000) |
| ngspice: netlist of the three cells from xschem | 1.6 s |
| ngspice: op, ac, dc and noise benches at tt_27c on the schematic | 1.1 s |

One design costs the search 0.15 s and covers eleven operating points (tt and 27 °C, ss and ff at −40 and 125 °C at 3.3 and 3.0 V, the pole corner and two mismatch corners) with the noise and the Pelgrom sums. The netlist and the benches of one design at one corner take 2.7 s in ngspice, so the tool judges a design about 18 times as fast as ngspice simulates it at one corner, and the 1000 designs of one search would take about 45 minutes of ngspice at tt_27c alone. The tables are not counted: the five corners at 27 °C take about 6.5 minutes on two cores (`runs/tables-benchmark.md`), and the tables that the search adds (the nfet at 1 µm fingers with noise, and both devices at 1 and 5 µm at the six other corners), together with the single-length tables of the hand sizes and of the tests' bad sizes, took 478 s of ngspice in 73 runs when they were first built here (the `seconds` that each table file records).

## What was not run

The tool's sizes were simulated only on the schematic at tt_27c. They were not drawn, extracted or run at the other corners: rendering them into the schematics and layouts is the next stage, and `sizes/apf.tcl` stays hand-written until then. The predictions at other corners (the 125 °C supply current, the gain error at ss and ff, the room above VDSAT, the poles and σ(fp)/fp) were not compared with ngspice in this run; for the hand sizes `runs/signoff.md` holds the sign-off figures of the extracted design, and the predicted 91.7 µA at 125 °C lies beside 89.7 to 90.2 µA there.
