# Monte Carlo with 500 seeds

## The tool's searched core

`make mc500` was run on the tool's own design at commit 51d7f95, the design with R1 of res_xhigh_po alone that Sign-off run of apf after extraction then held (the present design, with the zero-coefficient R1, was not run with 500 seeds), as

    signoff sim signoff/apf.toml ac --samples 500 --corner tt_m40c,tt_27c,tt_125c --out build/mc500_tool2
    python3 benches/gain_yield.py build/mc500_tool2 --samples 500 --corner tt_m40c,tt_27c,tt_125c

on four cores (`taskset -c 2,3,6,7`). The tool's prediction of σ(fp)/fp is the Pelgrom sum of `whichwidth size apf` with the extraction allowance, from the same run that rendered the sizes.

| Corner | σ(fp)/fp, 500 seeds | σ(fp)/fp, tool | fp (kHz) | gain_err_db (dB) | Above 0.5 dB |
| --- | --- | --- | --- | --- | --- |
| tt_m40c | 2.45% | 2.38% | 398.9 to 460.1 | 0.196 to 0.924 | 173 (34.6%) |
| tt_27c | 1.68% | 1.54% | 458.7 to 505.7 | 0.161 to 0.629 | 16 (3.2%) |
| tt_125c | 1.19% | 0.91% | 536.9 to 574.7 | 0.051 to 0.405 | 0 (0.0%) |

The tool reads σ(fp)/fp within a tenth at tt_m40c and tt_27c and 0.28 points low at tt_125c. The 40 seeds of sign-off gave 2.86% at tt_m40c. 34.6% of the parts at tt_m40c have a gain error above 0.5 dB, against 3.5% and 5.5% of 200 parts of the hand core at review (U5). The nominal gain error of this core at −40 °C is already 0.40 to 0.48 dB after extraction (`runs/signoff.md`), within the row but close to it, and the tool holds no budget of the gain error's spread, since its mismatch budget covers fp only. An earlier core of this change (commit fd653f8, with M2 and M3 at 2 µm and M6 and M7 at 3 µm as well) put 11.6% of the parts above 0.5 dB at tt_m40c, with σ(fp)/fp of 2.63%, 1.79% and 1.15%.

## Earlier designs

The ac bench was run with 500 mismatch seeds at each typical corner on the extracted netlist of `apf`, outside CI, on three designs:

| Run | Commit | M2, M3 (W × L, µm) | M6, M7 (W × L, µm) | M7 trim |
| --- | --- | --- | --- | --- |
| before | faba138 | 11.3 × 2.83 | 4.0 × 4, M7 4.1 × 4 | +2.5% |
| mirrors alone | a1b9e95 | 17.0 × 2.5 | 6.0 × 3 | none |
| after | 361a050 | 17.0 × 2.5 | 6.0 × 3 | none |

The design at 361a050 is the one signed off. It adds to the mirrors of a1b9e95 the start-up switched from VB and the VCG lowered by 0.23 V.

Each run was made after `make netlist layout` at its commit, with

    signoff sim signoff/apf.toml ac --samples 500 --corner tt_m40c,tt_27c,tt_125c --out build/mc500_before

and `--out build/mc500_mirrors` and `--out build/mc500_after` for the others. The tables below were printed from the sample logs by

    python3 benches/gain_yield.py build/mc500_before --samples 500 --corner tt_m40c,tt_27c,tt_125c

which exits with status 2 on a missing folder or sample log, a log with no or two `gain_err_db` or `fp_khz` lines, a value that is not a number, or a corner with fewer samples than asked.

## Results

Before (faba138):

| Corner | σ(fp)/fp | fp (kHz) | gain_err_db (dB) | Above 0.5 dB |
| --- | --- | --- | --- | --- |
| tt_m40c | 2.15% | 433.4 to 497.6 | 0.070 to 0.813 | 52 (10.4%) |
| tt_27c | 1.49% | 479.4 to 525.5 | 0.104 to 0.574 | 5 (1.0%) |
| tt_125c | 1.02% | 539.9 to 577.2 | 0.179 to 0.495 | 0 (0.0%) |

Mirrors alone (a1b9e95):

| Corner | σ(fp)/fp | fp (kHz) | gain_err_db (dB) | Above 0.5 dB |
| --- | --- | --- | --- | --- |
| tt_m40c | 2.47% | 444.2 to 510.2 | 0.045 to 0.794 | 32 (6.4%) |
| tt_27c | 1.67% | 488.6 to 535.5 | 0.106 to 0.549 | 3 (0.6%) |
| tt_125c | 1.07% | 543.5 to 577.1 | 0.148 to 0.509 | 1 (0.2%) |

After (361a050):

| Corner | σ(fp)/fp | fp (kHz) | gain_err_db (dB) | Above 0.5 dB |
| --- | --- | --- | --- | --- |
| tt_m40c | 2.39% | 441.4 to 505.9 | 0.029 to 0.765 | 19 (3.8%) |
| tt_27c | 1.61% | 486.1 to 531.9 | 0.112 to 0.513 | 2 (0.4%) |
| tt_125c | 1.03% | 541.0 to 573.4 | 0.221 to 0.529 | 3 (0.6%) |

With 500 seeds a share near 6% carries a statistical uncertainty of about ±1.1 points. σ(fp)/fp meets the 3% row at every corner in all three runs. The 40 fixed seeds of the sign-off run give 2.34% at tt_m40c at a1b9e95 and 2.66% at 361a050, so the CI figure of this design reads high against the 500 seeds.

## What limits the yield

Before the change every sample above 0.5 dB failed on the 100 Hz edge at −40 °C, because the M7 trim put that edge at 0.26 dB before any mismatch. Without the trim the nominal errors at tt_m40c are 0.12 dB at 100 Hz and 0.14 dB at 5 MHz. The failing samples of each run were sorted by the edge that sets their error, from the same sample logs, with a study script outside the repository.

| Edge at tt_m40c | Before: mean and σ of the error (dB), samples failing there | Mirrors alone | After |
| --- | --- | --- | --- |
| 100 Hz | 0.274, 0.162, 52 | 0.189, 0.145, 19 | 0.183, 0.140, 16 |
| 5 MHz | 0.116, 0.086, 0 | 0.183, 0.126, 13 | 0.176, 0.119, 3 |

The spread now limits the yield, and most of it comes from the wideband mirrors. In a probe on the schematic of a1b9e95 outside the repository (tt_m40c, 120 seeds, with the mismatch of all but one group of devices switched off through the model's area term), the mirrors alone give σ of 0.17 dB on both edges, the input pair 0.08 dB and M8 with M9 0.09 dB at 100 Hz and almost nothing at 5 MHz, and the bias chain nothing. The same probe gives 0.13 dB for the earlier mirrors. The present mirrors run at a higher gm/ID (6.6 and 5.8 against 5.0 and 4.1 at tt and 27 °C), which is what moves their poles up, and their current mismatch grows with it. The same cause raises σ(fp)/fp at tt_m40c from 2.15% to about 2.4%.

At 125 °C the lower VCG costs a little. M4 then runs 0.3 V above VDSAT at the hot corners and its drain conductance takes more of the input current, which moves the nominal 5 MHz edge at tt_125c from 0.30 to 0.36 dB, so three of the 500 samples cross 0.5 dB there.

A lower mirror mismatch needs longer channels at the same gm/ID, which lowers the d0 and d3 poles again and brings back the 5 MHz loss at 125 °C. The nominal margin at sf_125c (0.399 dB against 0.5 dB in the sign-off run at 361a050) is what you can spend on that.
