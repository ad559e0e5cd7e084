# Predictions against ngspice

The design is now the tool's core searched with R1 of zero coefficient (commit 7ed3684, whose `blocks/apf.toml` the tool fixture of `tests/test_predictions.py` sized; the same sizes were committed at 3dd9382). The test held it at all 15 locked corners on the schematic, and every figure held: each gm, fp, I_B, the supply current and the noise within 5% of ngspice, and both gain-error edges within 0.05 dB. The worst figure of each corner is the one furthest from ngspice in percent. The gain-error columns give the tool and then ngspice.

| Corner | fp, tool (kHz) | fp, ngspice (kHz) | Worst figure | Gain error at 100 Hz (dB) | Gain error at 5 MHz (dB) |
| --- | --- | --- | --- | --- | --- |
| tt_m40c | 517.1 | 512.5 | +1.79% (I_B) | 0.075, 0.051 | 0.072, 0.058 |
| tt_27c | 520.6 | 515.9 | +2.03% (I_B) | 0.012, 0.019 | 0.023, 0.041 |
| tt_125c | 518.2 | 511.8 | +1.99% (I_B) | 0.045, 0.047 | 0.147, 0.136 |
| ss_m40c | 525.5 | 520.4 | +1.90% (I_B) | 0.065, 0.041 | 0.048, 0.036 |
| ss_27c | 528.4 | 521.4 | +2.11% (I_B) | 0.008, 0.008 | 0.054, 0.040 |
| ss_125c | 523.2 | 517.2 | +2.03% (I_B) | 0.026, 0.043 | 0.142, 0.136 |
| ff_m40c | 506.6 | 502.4 | +2.54% (gm of M3) | 0.097, 0.074 | 0.108, 0.095 |
| ff_27c | 513.8 | 509.7 | +1.95% (I_B) | 0.006, 0.041 | 0.028, 0.052 |
| ff_125c | 511.3 | 507.1 | +1.94% (I_B) | 0.054, 0.086 | 0.143, 0.169 |
| sf_m40c | 500.1 | 494.8 | +2.02% (gm of M3) | 0.092, 0.073 | 0.068, 0.060 |
| sf_27c | 508.0 | 502.9 | +2.16% (I_B) | 0.011, 0.018 | 0.041, 0.058 |
| sf_125c | 507.5 | 502.2 | +2.15% (I_B) | 0.023, 0.055 | 0.152, 0.169 |
| fs_m40c | 534.3 | 529.9 | +1.67% (I_B) | 0.061, 0.034 | 0.079, 0.061 |
| fs_27c | 535.9 | 528.9 | +1.90% (I_B) | 0.026, 0.018 | 0.043, 0.024 |
| fs_125c | 527.1 | 521.7 | +1.84% (I_B) | 0.026, 0.041 | 0.111, 0.109 |

The core searched with R1 of res_xhigh_po alone (commit 51d7f95) held every figure within 5%, but its gain-error edges missed 0.05 dB by 0.08 to 0.13 dB at the five corners at 125 °C. The tables below are of the design before that.

The tool's predictions of `sizes/apf.tcl` (the design, the hand core with the bias that the tool sized) and of `tests/cases/hand_sizes.tcl` (the design before the bias stage) were held against the schematic at all 15 locked corners at commit 42381fb. Each design was netlisted in a copy of the project and simulated with `signoff sim signoff/predictions.toml op ac dc noise --corner` (all 15) `--schematic --samples 0`, with the benches' resistor coefficient, and predicted with `whichwidth predict`. The tables below were written by a script outside the repository from the same calls that `tests/test_predictions.py` makes, on two cores (`taskset -c 0,1`). Each error is the prediction over ngspice, less one. The test fails on any error beyond 5% or any gain-error edge more than 0.05 dB from ngspice, and no corner of either design does.

The worst gm is the core device whose gm is furthest from ngspice. I_B is the current of M5.

## The design

| Corner | fp | I_B | Supply | Noise | Worst gm | Gain error at 100 Hz (dB) | Gain error at 5 MHz (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_m40c | +1.42% | +2.16% | +2.08% | +1.51% | M2 +1.16% | 0.135 against 0.128 | 0.047 against 0.045 |
| tt_27c | +1.22% | +2.30% | +2.23% | +1.67% | M5 +1.14% | 0.117 against 0.101 | 0.105 against 0.109 |
| tt_125c | +1.02% | +1.97% | +1.90% | +1.72% | M5 +0.95% | 0.118 against 0.093 | 0.244 against 0.254 |
| ss_m40c | +1.44% | +2.18% | +2.11% | +1.55% | M2 +1.15% | 0.125 against 0.116 | 0.067 against 0.067 |
| ss_27c | +1.22% | +2.28% | +2.22% | +1.62% | M5 +1.10% | 0.108 against 0.091 | 0.124 against 0.127 |
| ss_125c | +1.03% | +1.90% | +1.85% | +1.65% | M5 +0.88% | 0.111 against 0.082 | 0.263 against 0.267 |
| ff_m40c | +1.39% | +2.14% | +2.04% | +1.48% | M2 +1.17% | 0.145 against 0.141 | 0.026 against 0.021 |
| ff_27c | +1.22% | +2.31% | +2.22% | +1.77% | M5 +1.18% | 0.126 against 0.112 | 0.086 against 0.091 |
| ff_125c | +1.10% | +2.04% | +1.83% | +1.74% | M5 +1.03% | 0.129 against 0.104 | 0.253 against 0.242 |
| sf_m40c | +1.42% | +2.31% | +2.22% | +1.58% | M2 +1.26% | 0.156 against 0.152 | 0.048 against 0.043 |
| sf_27c | +1.34% | +2.47% | +2.38% | +1.79% | M5 +1.29% | 0.134 against 0.119 | 0.108 against 0.112 |
| sf_125c | +1.29% | +2.22% | +1.93% | +1.73% | M5 +1.17% | 0.146 against 0.113 | 0.305 against 0.277 |
| fs_m40c | +1.20% | +2.00% | +1.94% | +1.42% | M2 +1.06% | 0.114 against 0.106 | 0.046 against 0.046 |
| fs_27c | +1.25% | +2.10% | +2.04% | +1.59% | M2 +1.02% | 0.099 against 0.085 | 0.105 against 0.107 |
| fs_125c | +0.93% | +1.73% | +1.66% | +1.62% | M7 +0.77% | 0.101 against 0.075 | 0.233 against 0.236 |

## Hand sizes

| Corner | fp | I_B | Supply | Noise | Worst gm | Gain error at 100 Hz (dB) | Gain error at 5 MHz (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_m40c | +1.35% | +2.18% | +2.11% | +1.41% | M2 +1.16% | 0.132 against 0.124 | 0.051 against 0.050 |
| tt_27c | +1.28% | +2.32% | +2.25% | +1.64% | M5 +1.15% | 0.114 against 0.098 | 0.111 against 0.115 |
| tt_125c | +1.04% | +1.99% | +1.94% | +1.66% | M5 +0.96% | 0.116 against 0.091 | 0.256 against 0.267 |
| ss_m40c | +1.32% | +2.20% | +2.14% | +1.48% | M2 +1.16% | 0.123 against 0.113 | 0.071 against 0.072 |
| ss_27c | +1.29% | +2.30% | +2.24% | +1.56% | M5 +1.11% | 0.106 against 0.088 | 0.129 against 0.133 |
| ss_125c | +1.05% | +1.93% | +1.87% | +1.58% | M5 +0.89% | 0.112 against 0.080 | 0.279 against 0.281 |
| ff_m40c | +1.41% | +2.17% | +2.07% | +1.49% | M2 +1.17% | 0.142 against 0.137 | 0.031 against 0.027 |
| ff_27c | +1.27% | +2.33% | +2.24% | +1.68% | M5 +1.19% | 0.123 against 0.108 | 0.092 against 0.097 |
| ff_125c | +1.10% | +2.07% | +1.89% | +1.68% | M5 +1.04% | 0.127 against 0.102 | 0.260 against 0.255 |
| sf_m40c | +1.44% | +2.33% | +2.24% | +1.57% | M2 +1.26% | 0.153 against 0.147 | 0.052 against 0.048 |
| sf_27c | +1.30% | +2.49% | +2.42% | +1.68% | M5 +1.30% | 0.131 against 0.115 | 0.112 against 0.118 |
| sf_125c | +1.23% | +2.25% | +1.98% | +1.66% | M5 +1.18% | 0.145 against 0.111 | 0.314 against 0.292 |
| fs_m40c | +1.21% | +2.03% | +1.96% | +1.43% | M2 +1.07% | 0.112 against 0.103 | 0.051 against 0.051 |
| fs_27c | +1.22% | +2.13% | +2.06% | +1.52% | M2 +1.01% | 0.097 against 0.082 | 0.110 against 0.113 |
| fs_125c | +1.01% | +1.75% | +1.68% | +1.52% | M7 +0.78% | 0.101 against 0.072 | 0.248 against 0.248 |

## What moved

At review (commit 24a696b) the tool read fp 5.0% low, I_B 8.9% low and the 5 MHz edge 0.123 against 0.048 dB at fs_m40c, and gave no noise at three hot corners. The causes and their mends are in Sizing of the apf block, section Predictions away from tt and 27 °C: the kit's threshold shift that follows the instance's whole width, noise read only from table nodes that hold it, and the drain-current lag and the tail's intrinsic gate-drain capacitance in the gain model. Every figure now reads 0.8% to 2.5% high. The 100 Hz edge reads 0.004 to 0.034 dB high at every corner.
