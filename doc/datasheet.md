# Datasheet of the apf all-pass filter

`apf` is a first-order current-mode all-pass filter for SKY130 at 3.3 V, built from nfet_g5v0d10v5 and pfet_g5v0d10v5 devices and one 20 pF capacitor of cap_mim_m3_1, with no resistor in the signal path. A current into IN comes out of OUT as

    T(s) = ½·(sC − gmp)/(sC + gmn)

so the gain is flat at −6 dB over the band and the phase falls from 180 degrees to 0 through the pole frequency fp, near 500 kHz. The block carries its own PTAT bias with a start-up circuit, so it needs nothing but the supply. The filter follows the ten-transistor topology of "New CMOS-based Resistor-less Current-mode First-order All-pass Filter Using only Ten Transistors and One External Capacitor", and its sizing is described in Sizing of the apf block (`doc/sizing.md`).

fp is gm of the diode M8 on the capacitor node over 2π·C, and gm follows the PTAT current through the res_xhigh_po resistor R1. fp therefore rises with temperature, from 465 kHz at −40 °C to 548 kHz at 125 °C at the typical process, and the supply current rises with it, from 36 µA to 87 µA. The process corner moves fp by about 1.3% either way.

Note that the figures and plots on this page are of the design at commit 05be2fd, whose bias had M14 of ten units, PMOS copies of four fingers and R1 of 2 × 23.43 µm. Since commit 42381fb the tool sizes that bias with M14 of eight units, copies of one finger and R1 of 2 × 21.13 µm, and the sign-off figures of that design are in `runs/signoff.md`. This page has not been made again from it.

Every figure on this page is from a simulation of the netlist that Magic extracted from the layout, with the res_xhigh_po bodies scaled to the model card's resistance at each corner's temperature by `benches/res_tempco.py`, unless a line says otherwise. The tables are taken from `spec/table.md` and `spec/values.csv` of the sign-off run, and the plots were drawn by `doc/datasheet/plots.py` at commit 14c8016 from the runs listed in `runs/datasheet.md`.

## Ports

| Port | Direction | Carries | DC level |
| --- | --- | --- | --- |
| IN | input | the signal current, into the sources of the common-gate input pair M0 and M1, a low-impedance node | set by the block, 0.94 V at tt and 27 °C on the schematic (Sizing of the apf block, section Operating point at tt and 27 °C) |
| OUT | output | the output current, from the drains of M9 (two instances), M7 and M5, a high-impedance node | held by your load at 1.65 V, the level at which every bench runs |
| VDD | inout | the supply of filter and bias | 3.3 V |
| VSS | inout | ground and substrate | 0 V |

Drive IN from a current source whose DC current is zero, because a DC current at IN shifts the operating point of the input pair. The load on OUT must be a low-impedance current input that holds OUT at 1.65 V, as the sense source of the benches does. The block was not simulated with OUT at any other level.

## Placing the block

The LEF abstract is `lef/apf.lef`, a macro of class BLOCK of 192.16 µm by 269.635 µm with its origin at the lower left corner. All four pins are metal 3 feet 0.5 µm deep on the bottom edge:

| Pin | Use | Layer | Rectangle (µm) |
| --- | --- | --- | --- |
| IN | signal | met3 | 15.020 0.000 15.620 0.500 |
| VDD | power | met3 | 92.920 0.000 94.420 0.500 |
| VSS | ground | met3 | 96.020 0.000 97.520 0.500 |
| OUT | signal | met3 | 99.120 0.000 99.720 0.500 |

Every other piece of metal from li1 to met4, and the n-well, is obstruction, so you can route over the block only on met5. Keep the IN and OUT wires apart outside the block as well. The gain flatness rests on a small difference of two paths, and inside the block 58 fF from IN to OUT once doubled the gain error (Design review, `doc/design_review.rst`, finding S6).

## Specification

The figures are from `signoff run signoff/apf.toml` at commit 05be2fd, which ended with SIGNOFF OPEN: DRC, LVS, extraction, the LEF, the rebuilt LEF and the six planted faults passed, and the only failing row is THD, which stays open in `signoff/pending`. Every corner is at 3.3 V with typical resistors and capacitors.

| Row | Limit | Worst | Where | Range over the corners | State |
| --- | --- | --- | --- | --- | --- |
| fp | 400 to 650 kHz | 458.8 kHz | sf_m40c | 458.8 to 554.4 kHz | met |
| gain_flatness | at most 0.5 dB | 0.389 dB | sf_125c | 0.134 to 0.389 dB | met |
| supply_current | at most 100 µA | 87.0 µA | ff_125c | 35.8 to 87.0 µA | met |
| output_noise | at most 10 nA rms | 9.08 nA rms | ff_125c | 6.58 to 9.08 nA rms | met |
| thd | at most 2% | 10.0% | fs_m40c | 3.09 to 10.0% | missed, open |
| fp_mismatch | σ/mean at most 3% | 2.27% | tt_m40c | 1.06 to 2.27% | met |
| area (stretch) | at most 50,000 µm² | 51,913 µm² | bounding box of apf | | missed |
| psrr (stretch) | at least 40 dB | 43.3 dB | fs_125c | 43.3 to 45.3 dB | met |
| startup (stretch) | at most 20 µs | 10.5 µs | sf_27c | 3.9 to 10.5 µs | met |
| dynamic_range (stretch) | at least 60 dB | 51.8 dB | ff_125c | 51.8 to 54.6 dB | missed |

fp is where the phase of iout/iin crosses 90 degrees. The gain flatness is the largest distance of the gain from −6 dB between 100 Hz and 5 MHz. The noise is the output current noise integrated over the same band, and the dynamic range is the full-scale output of 3.5355 µA rms (5 µA peak, the output for a 10 µA peak input) over that noise. THD is for a 10 µA peak input at fp, harmonics 2 to 9. PSRR is at 100 kHz, and the start-up time is the time after the supply ramp until VB settles within 1%.

The figure of each row at every locked corner:

| Corner | fp (kHz) | Gain error (dB) | Supply (µA) | Noise (nA rms) | THD (%) | PSRR (dB) | Start-up (µs) | Dynamic range (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_m40c | 464.6 | 0.141 | 36.0 | 6.64 | 9.98 | 44.9 | 7.6 | 54.5 |
| tt_27c | 499.8 | 0.206 | 53.1 | 7.64 | 5.97 | 44.3 | 9.3 | 53.3 |
| tt_125c | 547.5 | 0.350 | 86.7 | 9.00 | 3.11 | 43.6 | 9.8 | 51.9 |
| ss_m40c | 460.5 | 0.161 | 35.8 | 6.58 | 9.99 | 44.8 | 5.8 | 54.6 |
| ss_27c | 495.2 | 0.223 | 52.8 | 7.58 | 5.97 | 44.2 | 8.6 | 53.4 |
| ss_125c | 542.5 | 0.359 | 86.4 | 8.92 | 3.12 | 43.4 | 9.7 | 52.0 |
| ff_m40c | 468.6 | 0.138 | 36.2 | 6.69 | 9.97 | 45.1 | 9.0 | 54.5 |
| ff_27c | 504.4 | 0.189 | 53.3 | 7.71 | 5.96 | 44.5 | 9.8 | 53.2 |
| ff_125c | 552.7 | 0.343 | 87.0 | 9.08 | 3.10 | 43.8 | 9.9 | 51.8 |
| sf_m40c | 458.8 | 0.146 | 35.9 | 6.61 | 9.97 | 45.3 | 10.1 | 54.6 |
| sf_27c | 493.4 | 0.215 | 52.9 | 7.62 | 5.95 | 44.7 | 10.5 | 53.3 |
| sf_125c | 541.2 | 0.389 | 86.5 | 8.97 | 3.09 | 44.1 | 10.4 | 51.9 |
| fs_m40c | 470.4 | 0.134 | 36.2 | 6.66 | 10.00 | 44.6 | 3.9 | 54.5 |
| fs_27c | 506.2 | 0.198 | 53.2 | 7.67 | 5.98 | 44.0 | 7.6 | 53.3 |
| fs_125c | 554.4 | 0.321 | 86.9 | 9.03 | 3.13 | 43.3 | 9.2 | 51.9 |

The limits are those of `signoff/apf.limits.toml`. The same figures came out of the sign-off run at commit 54210ff, before the datasheet benches were added.

## Mismatch

The fp_mismatch row runs the ac bench with 40 fixed mismatch seeds at the typical process at each temperature, in the same sign-off run at commit 05be2fd:

| Corner | σ(fp)/fp, 40 seeds, 05be2fd | σ(fp)/fp, 500 seeds, 361a050 |
| --- | --- | --- |
| tt_m40c | 2.27% | 2.39% |
| tt_27c | 1.60% | 1.61% |
| tt_125c | 1.06% | 1.03% |

The 500-seed column is from Monte Carlo with 500 seeds (`runs/mc500.md`, section Results, run "After"), made with `signoff sim signoff/apf.toml ac --samples 500 --corner tt_m40c,tt_27c,tt_125c` at the earlier commit 361a050. That design had a tail of 10.4 µA where the present one has 10.0 µA, and it was not run again. In that run 19 of 500 seeds (3.8%) at tt_m40c had a gain error above 0.5 dB, and 2 and 3 seeds at tt_27c and tt_125c, so allow for the gain flatness to spread by about 0.14 dB (one σ at 100 Hz and −40 °C) around the corner figures above.

## Frequency response

![Gain and phase of iout/iin at ss_m40c, tt_27c and ff_125c](datasheet/bode.png)

The gain sits at −6.12 to −6.14 dB at 100 Hz and falls towards 5 MHz by the lag of the wideband mirrors, most at 125 °C (−6.36 dB at 5 MHz at ff_125c). The phase crosses 90 degrees at 460.5 kHz at ss_m40c, 499.8 kHz at tt_27c and 552.7 kHz at ff_125c. These corners span fp from the cold to the hot end of the range in the table above.

Run: `signoff sim signoff/datasheet.toml bode ac --corner tt_27c,ss_m40c,ff_125c --samples 0 --out build/datasheet/bode` at commit 05be2fd, with `benches/bode.sp`. The plot script reads the 90-degree point off each curve and holds it within 1% of the ac bench's fp of the same run (it agreed to the digits shown).

## Output noise

![Output current noise density at tt_27c from 100 Hz to 5 MHz](datasheet/noise.png)

The density falls from 78 pA/√Hz at 100 Hz, where flicker noise dominates, to 4.0 pA/√Hz at 500 kHz and 2.9 pA/√Hz at 5 MHz at tt and 27 °C. Over the band it integrates to 7.64 nA rms.

Run: `signoff sim signoff/datasheet.toml noise_density noise --corner tt_27c --samples 0 --out build/datasheet/noise` at commit 05be2fd, with `benches/noise_density.sp`, which writes the onoise spectrum at 50 points a decade. The plot script integrates the density over the band to 7.6432 nA rms, against 7.6427 nA rms from the noise bench of the same run (+0.01%).

## Distortion against input amplitude

![THD at fp against the peak input current at tt_27c and fs_m40c](datasheet/thd.png)

THD rises almost in proportion to the input amplitude, because the second harmonic grows with the modulation index i_pk/(2·I_B) of the tail. At fs_m40c, the worst corner of the THD row, it reads 1.91% at a 2 µA peak, 10.0% at the 10 µA peak of the specification and 15.8% at 14 µA. At tt_27c the same inputs give 1.17%, 5.97% and 8.57%. If your application needs THD below 2%, keep the peak input at or below 2 µA. Only these two corners were swept.

Run: `signoff sim signoff/datasheet.toml thd_sweep thd --corner tt_27c,fs_m40c --samples 0 --out build/datasheet/thd` at commit 05be2fd, with `benches/thd_sweep.sp`, which repeats the transient of the thd bench for peaks of 2 to 14 µA. Its 10 µA points equal the thd bench of the same run (5.967% and 9.996%).

## Tail current, distortion and supply

![THD and supply current against the tail current, predicted and simulated](datasheet/tail.png)

The tail current is set by the PTAT current through R1, of which each tail half (M4A and M4B) and M5 are sixteen-times copies, so a shorter R1 buys less distortion with more supply current. The x axis is I_B, the current of each input transistor (the tail carries 2·I_B), as whichwidth predicts it at tt and 27 °C for each R1 length. The lines are the tool's prediction, from `whichwidth predict` on sizes files that differ from `sizes/apf.tcl` only in R1's segment length, from 15 to 35 µm. The tool's THD is its second-harmonic estimate at tt and 27 °C, and its supply current is given at tt and 27 °C and at the worst 125 °C corner with the resistor's coefficient. The points are simulations of the extracted layout of three of these designs: THD at tt_27c and at fs_m40c, the worst THD corner, and supply current at tt_27c and at ff_125c, the worst supply corner.

| R1 segment (µm) | I_B, predicted (µA) | THD, predicted tt_27c | THD, tt_27c | THD, fs_m40c | Supply, predicted tt_27c (µA) | Supply, tt_27c (µA) | Supply, predicted ff_125c (µA) | Supply, ff_125c (µA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 29.3, tail 20% lower | 8.01 | 6.87% | 7.92% | 13.45% | 42.5 | 42.9 | 69.8 | 70.3 |
| 23.43, the design | 9.98 | 5.51% | 5.97% | 10.00% | 52.8 | 53.1 | 86.9 | 87.0 |
| 20.4, tail 15% higher | 11.43 | 4.81% | 5.04% | 8.40% | 60.5 | 60.5 | 99.6 | 99.2 |

The predicted supply current at 125 °C reaches the 100 µA row at I_B = 11.47 µA, where the tool's THD estimate is still 4.79% at tt and 27 °C. Beyond that (the shaded region) every design misses the supply row, and the last simulated point before it, the 15% higher tail, still gives 8.40% at fs_m40c. THD of 2% would therefore need a tail current far past the point where the supply current exceeds 100 µA. The line ends at R1 = 15 µm (I_B = 15.4 µA, 134.8 µA at 125 °C, THD 3.56%), because with a shorter R1 the source of the input pair rises past the 1.2 V of VSB that the gm/ID tables cover. Against the simulations the tool reads THD 5 to 13% low at tt_27c and the supply current within 1%.

Runs, all at commit 05be2fd: `python3 doc/datasheet/tail.py --tables build/tables --predict 15,16,...,35 --simulate 20.4,23.43,29.3` (`runs/datasheet.md` gives the full command), which runs `whichwidth predict apf SIZES --tables DIR --out DIR` for each length and, for each simulated length, `make netlist layout` and `signoff sim signoff/apf.toml thd dc --corner tt_27c,fs_m40c,ff_125c --samples 0` in a copy of the project with the patched sizes file.

## Views for the level above

| View | File | What it gives |
| --- | --- | --- |
| Symbol | `xschem/apf.sym` | the four ports, for your schematic. `xschem/apf_tb.sch` places it in the ac testbench, and its run agrees with `benches/ac.sp` at tt_27c within 0.23% in fp and 0.001 dB in gain error (`runs/symbol-bench.md`) |
| LEF | `lef/apf.lef` | the abstract above, which sign-off holds against the layout |
| Verilog-A | `models/apf.va` with the cards of `models/apf_corners.spice` | a linear behavioural model of the response, the supply current and the output noise at each locked corner. After extraction it lies within 0.54% of the transistor bench in fp and 0.06 dB in gain from 100 Hz to 5 MHz at tt_27c, ss_m40c and ff_125c (`runs/verilog-a.md`) |

The Verilog-A model has no distortion, no headroom limit and no start-up, so simulate the transistor netlist wherever those matter. Its noise at every corner is the tool's prediction, 9.24 nA rms at ff_125c against 9.08 nA rms in sign-off (Sizing of the apf block, section Predictions away from tt and 27 °C).

## Rows that are not met

**THD** is 10.0% at fs_m40c against the limit of 2%, and 3.09% at its best corner (sf_125c). It is listed in `signoff/pending` and is not recorded as out of reach. In this topology the capacitor node carries the modulation index i_pk/(2·I_B), and the diode M8 turns it into a second harmonic, so THD falls as the tail current rises. The earlier study (Distortion against supply current, whose figures belong to commit 3c93832) found that THD falls as 1/I_B, but the review of the signed-off design (Design review, finding U1) read 9.89%, 5.91% and 3.09% at I_B of 6.7, 10 and 16.5 µA at tt, about I_B^−1.29, so that analysis does not hold for the present sizes and the study is to be redone on them. The tail plot above shows the limit after extraction: the 15% higher tail already reaches 99.2 µA at ff_125c and still gives 8.40% at fs_m40c.

**Area** (a stretch row, which gates nothing) is 51,913 µm² for the bounding box of the block against 50,000 µm². The bias cell is 20,857 µm², because its ten units of M14 and its long PMOS copies, which hold σ(fp)/fp within its budget, make it tall.

**Dynamic range** (a stretch row) is 51.8 dB at ff_125c against 60 dB, and 54.6 dB at its best corner (ss_m40c). At the full scale of 3.5355 µA rms, 60 dB needs at most 3.54 nA rms of output noise, about a third of the 10 nA rms that the noise row allows and of the 9.08 nA rms that the block reaches at ff_125c. The largest terms are the wideband mirrors M6 and M7, the input pair, M5 and the M9 copies (Sizing of the apf block, `doc/sizing.md`, section Noise), and the design was sized for the noise row, not for this stretch row.

**Crossings** of the passives and the supply that CI does not run miss fp at three of the fourteen corners of Crossings of the apf block (`runs/crossings.md`, section Results), and they are listed in `signoff/pending`:

| Crossing | fp | Limit |
| --- | --- | --- |
| cx_ff_lowrc_125c | 654.2 kHz | at most 650 kHz |
| cx_ss_highrc_m40c | 383.3 kHz | at least 400 kHz |
| cx_ff_highrc_m40c | 390.4 kHz | at least 400 kHz |

A PTAT current through R1, whose coefficient is negative, spans fp 1.71 to 1 over these crossings, against the 1.625 to 1 of the window, so no choice of gm8 or tail current brings both ends inside. A constant-gm bias of a later release is the planned way out. The gain and supply rows hold at every crossing, including 3.0 V at ss_m40c and ff_125c.

## Remaking the plots

`runs/datasheet.md` lists the commands and the commit of every run above. After those runs, `python3 doc/datasheet/plots.py` redraws the four PNG files in `doc/datasheet/`. It exits with status 2 and names the file on a missing folder or file, a line it cannot read, a figure that is not a number, a figure from the schematic instead of the layout, or a bench file that disagrees with signoff's figure by more than 1%.
