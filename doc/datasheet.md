# Datasheet of the apf all-pass filter

`apf` is a first-order current-mode all-pass filter for SKY130 at 3.3 V, built from nfet_g5v0d10v5 and pfet_g5v0d10v5 devices and one 20 pF capacitor of cap_mim_m3_1, with no resistor in the signal path. A current into IN comes out of OUT as

    T(s) = ½·(sC − gmp)/(sC + gmn)

so the gain is flat at −6 dB over the band and the phase falls from 180 degrees to 0 through the pole frequency fp, near 490 kHz. The block carries its own PTAT bias with a start-up circuit, so it needs nothing but the supply. The filter follows the ten-transistor topology of "New CMOS-based Resistor-less Current-mode First-order All-pass Filter Using only Ten Transistors and One External Capacitor". Its sizes are the whichwidth tool's own, searched for the core and the bias together, and the tool's method is described in Sizing of the apf block.

fp is gm of the diode M8 on the capacitor node over 2π·C, and gm follows the PTAT current I = m·V_T·ln(n)/R1 of the bias. R1 is no longer res_xhigh_po alone. It is one segment of res_xhigh_po (0.69 × 7.09 µm) in series with seven segments of the kit's thick-oxide n-diffusion resistor sky130_fd_pr__res_generic_nd__hv (0.69 × 34.64 µm each). The tool shares R1 between the two materials so that its first-order temperature coefficient is zero at 27 °C, with 36.4% of the resistance in the poly at −2464 ppm/K and 63.6% in the n-diffusion at +1408 ppm/K. The PTAT current then follows V_T alone and rises about 1.7 times from −40 °C to 125 °C, where res_xhigh_po alone made it rise 2.45 times. This was changed because with the old law fp followed temperature on top of the process and the passives. At the crossings of the resistor and MIM sheet corners against the process, fp fell outside the 400 to 650 kHz window, the block drew up to 99.7 µA at the low-R hot crossing, and THD was worst at −40 °C, where the current was least (Crossings study of the bias temperature law). With the new law fp stays within 479.5 to 493.8 kHz over every locked corner, the block draws at most 70.3 µA at 125 °C, and THD is at most 9.21%, still at ff_m40c. The last core with R1 of res_xhigh_po alone (commit 51d7f95) read fp from 422.0 to 561.3 kHz, at most 86.3 µA and THD up to 12.0% at the same corners (Sign-off run of apf after extraction, section Rows of the specification), though its core sizes differ from these as well.

Every figure on this page is from a simulation of the netlist that Magic extracted from the layout, unless a line says otherwise. Every bench scales each res_xhigh_po body to the model card's resistance at the corner's temperature and moves each n-diffusion length from ngspice's reference of 27 °C to the card's own reference of 30 °C (`benches/res_tempco.py`). The tables are taken from the sign-off run at commit 5ec2985. The plots were drawn by `doc/datasheet/plots.py` at commit e9b1377, which changes only the datasheet's scripts and tests, from the runs listed in Runs of the datasheet (`runs/datasheet.md`).

## Ports

| Port | Direction | Carries | DC level |
| --- | --- | --- | --- |
| IN | input | the signal current, into the sources of the common-gate input pair M0 and M1, an input of a few kilohms (4.64 kΩ at ss_m40c to 5.84 kΩ at ff_125c at low frequency, 1/g_in of the Verilog-A cards, which are the tool's prediction for the extracted block and not a simulation) | set by the block, 0.98 V at tt and 27 °C as the tool predicts it on the schematic (the design point of the tail sweep below) |
| OUT | output | the output current, from the drains of M9 (two instances), M7 and M5, a high-impedance node | held by your load at 1.65 V, the level at which every bench runs |
| VDD | inout | the supply of filter and bias | 3.3 V. The rows are met at 3.3 V, and at 3.0 V at the crossings. Above 3.3 V the gain flatness row fails at the fast process and 125 °C with low resistors and capacitors. No run of this page sets the supply above 3.3 V. |
| VSS | inout | ground and substrate | 0 V |

Drive IN from a current source whose DC current is zero, because a DC current at IN shifts the operating point of the input pair. The rows are for the current that enters IN, as from an ideal current source. A source's own resistance and capacitance at IN take a share of that current, most near 5 MHz, and add to the gain error, which has the least margin at 125 °C, so keep the capacitance at IN small. The load on OUT must be a low-impedance current input that holds OUT at 1.65 V, as the sense source of the benches does. The block was not simulated with OUT at any other level.

## Placing the block

The LEF abstract is `lef/apf.lef`, a macro of class BLOCK of 227.42 µm by 219.445 µm with its origin at the lower left corner. All four pins are metal 3 feet 0.5 µm deep on the bottom edge:

| Pin | Use | Layer | Rectangle (µm) |
| --- | --- | --- | --- |
| IN | signal | met3 | 21.020 0.000 21.620 0.500 |
| VDD | power | met3 | 128.920 0.000 130.420 0.500 |
| VSS | ground | met3 | 132.020 0.000 133.520 0.500 |
| OUT | signal | met3 | 135.120 0.000 135.720 0.500 |

Every other piece of metal from li1 to met4, and the n-well, is obstruction, so you can route over the block only on met5. Keep the IN and OUT wires apart outside the block as well. The gain flatness rests on a small difference of two paths, and inside the block 58 fF from IN to OUT once doubled the gain error (Design review, finding S6).

## Specification

The figures are from `signoff run signoff/apf.toml` at commit 5ec2985. DRC, LVS, extraction, the LEF and the rebuilt LEF passed, and the only failing row of the specification is THD, which stays open in `signoff/pending`. That run caught five of the six planted faults. The sixth, `r1_poly_fifth_shorter_current`, could not be built there, because its patch drops R1's n-diffusion segments and its build did not yet draw the schematic again. The whole run at commit 965274f, with the same design and that build fixed, gave the same table of rows, caught all six faults and ended with SIGNOFF OPEN, THD being the only open item (Sign-off run of apf after extraction). Every corner is at 3.3 V with typical resistors and capacitors.

| Row | Limit | Worst | Where | Range over the corners | State |
| --- | --- | --- | --- | --- | --- |
| fp | 400 to 650 kHz | 479.5 kHz | sf_m40c | 479.5 to 493.8 kHz | met |
| gain_flatness | at most 0.5 dB | 0.346 dB | sf_125c | 0.072 to 0.346 dB | met |
| supply_current | at most 100 µA | 70.3 µA | ss_125c | 40.4 to 70.3 µA | met |
| output_noise | at most 10 nA rms | 7.93 nA rms | ss_125c | 6.56 to 7.93 nA rms | met |
| thd | at most 2% | 9.21% | ff_m40c | 4.31 to 9.21% | missed, open |
| fp_mismatch | σ/mean at most 3% | 2.44% | tt_m40c | 1.26 to 2.44% | met |
| area (stretch) | at most 50,000 µm² | 49,987 µm² | bounding box of apf | | met |
| psrr (stretch) | at least 40 dB | 42.5 dB | ff_m40c | 42.5 to 52.8 dB | met |
| startup (stretch) | at most 20 µs | 14.7 µs | sf_m40c | 10.9 to 14.7 µs | met |
| dynamic_range (stretch) | at least 60 dB | 52.98 dB | ss_125c | 52.98 to 54.63 dB | missed |

fp is where the phase of iout/iin crosses 90 degrees. The gain flatness is the largest distance of the gain from −6 dB between 100 Hz and 5 MHz. The noise is the output current noise integrated over the same band, and the dynamic range is the full-scale output of 3.5355 µA rms (5 µA peak, the output for a 10 µA peak input) over that noise. THD is for a 10 µA peak input at fp, harmonics 2 to 9. PSRR is at 100 kHz, and the start-up time is the time after the supply ramp until VB settles within 1%.

The figure of each row at every locked corner:

| Corner | fp (kHz) | Gain error (dB) | Supply (µA) | Noise (nA rms) | THD (%) | PSRR (dB) | Start-up (µs) | Dynamic range (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_m40c | 485.1 | 0.086 | 41.5 | 6.59 | 8.66 | 47.0 | 13.1 | 54.6 |
| tt_27c | 488.5 | 0.198 | 52.7 | 7.20 | 6.25 | 48.1 | 13.3 | 53.8 |
| tt_125c | 484.8 | 0.310 | 67.6 | 7.90 | 4.53 | 50.4 | 13.1 | 53.0 |
| ss_m40c | 488.3 | 0.108 | 42.7 | 6.61 | 8.24 | 51.3 | 12.5 | 54.6 |
| ss_27c | 490.8 | 0.198 | 54.4 | 7.23 | 5.94 | 52.1 | 12.9 | 53.8 |
| ss_125c | 488.0 | 0.312 | 70.3 | 7.93 | 4.31 | 52.8 | 12.9 | 53.0 |
| ff_m40c | 480.6 | 0.072 | 40.4 | 6.56 | 9.21 | 42.5 | 13.6 | 54.6 |
| ff_27c | 485.9 | 0.208 | 50.9 | 7.15 | 6.63 | 43.6 | 13.6 | 53.9 |
| ff_125c | 482.5 | 0.342 | 64.9 | 7.84 | 4.77 | 46.2 | 13.1 | 53.1 |
| sf_m40c | 479.5 | 0.092 | 41.5 | 6.56 | 8.68 | 45.4 | 14.7 | 54.6 |
| sf_27c | 483.4 | 0.218 | 52.6 | 7.17 | 6.23 | 46.6 | 14.3 | 53.9 |
| sf_125c | 480.8 | 0.346 | 67.6 | 7.87 | 4.47 | 49.2 | 13.7 | 53.0 |
| fs_m40c | 491.2 | 0.077 | 41.6 | 6.61 | 8.65 | 48.6 | 10.9 | 54.6 |
| fs_27c | 493.8 | 0.178 | 52.8 | 7.22 | 6.27 | 49.6 | 12.0 | 53.8 |
| fs_125c | 489.4 | 0.281 | 67.7 | 7.92 | 4.58 | 51.3 | 12.2 | 53.0 |

The limits are those of `signoff/apf.limits.toml`. fp now moves by less than 3% over all fifteen corners, and the gain error grows with temperature, from at most 0.108 dB at −40 °C to at most 0.346 dB at 125 °C.

## Mismatch

The fp_mismatch row runs the ac bench with 40 fixed mismatch seeds at the typical process at each temperature, in the same sign-off run at commit 5ec2985:

| Corner | σ(fp)/fp, 40 seeds |
| --- | --- |
| tt_m40c | 2.44% |
| tt_27c | 1.79% |
| tt_125c | 1.26% |

The 500-seed Monte Carlo has not been run on this design. The last one (Monte Carlo with 500 seeds, section The tool's searched core) is of the core of commit 51d7f95, with R1 of res_xhigh_po alone and other core sizes, so its yield of the gain flatness does not carry over and is not quoted here.

## Frequency response

![Gain and phase of iout/iin at sf_m40c, tt_27c and fs_27c](datasheet/bode.png)

The gain sits at −6.00 dB at 100 Hz at tt_27c and fs_27c and at −6.09 dB at sf_m40c, and falls towards 5 MHz by the lag of the wideband mirrors, to −6.22 dB at tt_27c. The phase crosses 90 degrees at 479.5 kHz at sf_m40c, 488.5 kHz at tt_27c and 493.8 kHz at fs_27c, the lowest, a typical and the highest fp of the locked corners. The three curves lie almost on top of each other, because fp no longer follows temperature. The gain sags most at the 125 °C corners, which are not plotted (0.346 dB at sf_125c in the table above).

Run: `signoff sim signoff/datasheet.toml bode ac --corner tt_27c,sf_m40c,fs_27c --samples 0 --out build/datasheet/bode` at commit e9b1377, with `benches/bode.sp`. The plot script reads the 90-degree point off each curve and holds it within 1% of the ac bench's fp of the same run (it agreed to the digits shown).

## Output noise

![Output current noise density at tt_27c from 100 Hz to 5 MHz](datasheet/noise.png)

The density falls from 68 pA/√Hz at 100 Hz, where flicker noise dominates, to 3.8 pA/√Hz at 500 kHz and 2.7 pA/√Hz at 5 MHz at tt and 27 °C. Over the band it integrates to 7.20 nA rms.

Run: `signoff sim signoff/datasheet.toml noise_density noise --corner tt_27c --samples 0 --out build/datasheet/noise` at commit e9b1377, with `benches/noise_density.sp`, which writes the onoise spectrum at 50 points a decade. The plot script integrates the density over the band to 7.1964 nA rms, against 7.1959 nA rms from the noise bench of the same run (+0.01%).

## Distortion against input amplitude

![THD at fp against the peak input current at tt_27c and ff_m40c](datasheet/thd.png)

THD rises almost in proportion to the input amplitude, because the second harmonic grows with the modulation index i_pk/(2·I_B) of the tail. At ff_m40c, the worst corner of the THD row, it reads 1.77% at a 2 µA peak, 9.21% at the 10 µA peak of the specification and 13.7% at 14 µA. At tt_27c the same inputs give 1.22%, 6.25% and 9.00%. If your application needs THD below 2%, keep the peak input at or below 2 µA. Only these two corners were swept.

Run: `signoff sim signoff/datasheet.toml thd_sweep thd --corner tt_27c,ff_m40c --samples 0 --out build/datasheet/thd` at commit e9b1377, with `benches/thd_sweep.sp`, which repeats the transient of the thd bench for peaks of 2 to 14 µA. Its 10 µA points equal the thd bench of the same run (6.246% and 9.213%).

## Tail current, distortion and supply

![THD and supply current against the tail current, predicted and simulated](datasheet/tail.png)

The tail current is set by the PTAT current through R1, of which each tail half (M4A and M4B) and M5 are copies, so a shorter R1 buys less distortion with more supply current. The sweep scales every segment of R1 of both materials by one factor, so that R1 keeps its composition and its zero coefficient at 27 °C (the tool reads 2.3 to 7.7 ppm/K over the sweep, from the 5 nm grid of the scaled lengths). The x axis is I_B, the current of each input transistor (the tail carries 2·I_B), as whichwidth predicts it at tt and 27 °C for each factor. The lines are the tool's prediction, from `whichwidth predict` on sizes files that differ from `sizes/apf.tcl` only in `r1_l` and `r1n_l`, with R1 from 0.7 to 1.5 times its design in steps of 0.05. The tool's THD is its second-harmonic estimate at tt and 27 °C, and its supply current is given at tt and 27 °C and at the worst 125 °C corner (ss_125c at every factor). The points are simulations of the extracted layout of three of these designs: THD at tt_27c and at ff_m40c, the worst THD corner, and supply current at tt_27c and at ss_125c, the worst supply corner.

| R1 | R1 segments (µm) | I_B, predicted (µA) | THD, predicted tt_27c | THD, tt_27c | THD, ff_m40c | Supply, predicted tt_27c (µA) | Supply, tt_27c (µA) | Supply, predicted ss_125c (µA) | Supply, ss_125c (µA) | fp, tt_27c (kHz) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.75 times, tail 32% higher | 1 × 5.32 and 7 × 25.98 | 13.30 | 4.14% | 4.36% | 6.40% | 70.8 | 69.3 | 95.2 | 92.6 | 559.6 |
| 1 time, the design | 1 × 7.09 and 7 × 34.64 | 10.07 | 5.46% | 6.25% | 9.21% | 53.7 | 52.7 | 72.0 | 70.3 | 488.5 |
| 1.25 times, tail 19% lower | 1 × 8.86 and 7 × 43.3 | 8.12 | 6.77% | 8.35% | 12.38% | 43.3 | 42.7 | 58.1 | 56.8 | 436.9 |

The first figure of each pair of segments is of res_xhigh_po and the second of the n-diffusion. The simulated design point gives the figures of the sign-off run. Over the three simulated points THD falls about as I_B^−1.3 at both corners. The predicted supply current at 125 °C reaches the 100 µA row at I_B = 13.97 µA (R1 about 0.72 times its design), where the tool's THD estimate is still 3.94% at tt and 27 °C. Beyond that (the shaded region) every design misses the supply row, and the last simulated point before it, the 32% higher tail, still gives 6.40% at ff_m40c. THD of 2% would therefore need a tail current far past the point where the supply current exceeds 100 µA.

Note that the tail cannot be moved alone, because M8 copies the same PTAT current and fp follows it: 559.6 kHz at 0.75 times and 436.9 kHz at 1.25 times at tt_27c. The tool predicts fp after extraction below 400 kHz at 1.5 times (396.9 kHz). The line ends at 0.7 times (I_B = 14.22 µA, 101.8 µA at ss_125c, THD 3.87%), because with a shorter R1 the source of the input pair rises past the 1.2 V of VSB that the gm/ID tables cover at the −40 °C corners (1.207 V at fs −40 °C at 0.65 times). Against the simulations the tool reads THD 5 to 19% low at tt_27c, lower the smaller the tail, and the supply current 1.4 to 2.8% high.

Runs, all at commit e9b1377: `python3 doc/datasheet/tail.py --tables build/tables --predict 0.7,0.75,...,1.5 --simulate 0.75,1,1.25` (Runs of the datasheet gives the full command), which runs `whichwidth predict apf SIZES --tables DIR --out DIR` for each factor and, for each simulated factor, `make netlist layout` and `signoff sim signoff/apf.toml thd dc --corner tt_27c,ff_m40c,ss_125c --samples 0` in a copy of the project with the patched sizes file.

## Views for the level above

| View | File | What it gives |
| --- | --- | --- |
| Symbol | `xschem/apf.sym` | the four ports, for your schematic. `xschem/apf_tb.sch` places it in the ac testbench, and on the schematic at tt_27c its run agrees with `benches/ac.sp` within 0.22% in fp (514.8 against 515.9 kHz) and 0.001 dB in gain error (`python3 benches/symbol_bench.py` at commit 2f7663a, which has the design of 5ec2985) |
| LEF | `lef/apf.lef` | the abstract above, which sign-off holds against the layout |
| Verilog-A | `models/apf.va` with the cards of `models/apf_corners.spice` | a linear behavioural model of the response, the supply current and the output noise at each locked corner |

The cards of the Verilog-A model were written again for this design at commit 965274f. There the model holds the extracted transistor bench within 0.24% in fp and 0.030 dB in gain at tt_27c, ss_m40c and ff_125c (Verilog-A model against the transistor bench). The model has no distortion, no headroom limit and no start-up in any case, so simulate the transistor netlist wherever those matter. With an ideal source the response follows how g_in splits between M0 and M1 far more than g_in itself, so that comparison does not hold the input resistance of the Ports table, which was held by hand at tt_27c instead. Each device of the pair (three fingers of 6 µm by 6 µm) takes the signal at its source with sqrt(2·n·β·I_B), with I_B = 10.07 µA as the tool predicts it, β = 366 µA/V² from u0, toxe, wint and lint of the kit's card of that bin, and n = 1 + k1/(2·sqrt(2φF + VSB)) = 1.33 from its k1 and ndep at VSB = 0.98 V. The two devices give 5.06 kΩ against 5.12 kΩ on the card.

## Rows that are not met

**THD** is 9.21% at ff_m40c against the limit of 2%, and 4.31% at its best corner (ss_125c). It is listed in `signoff/pending` and is not recorded as out of reach. In this topology the capacitor node carries the modulation index i_pk/(2·I_B), and the diode M8 turns it into a second harmonic, so THD falls as the tail current rises. It is still worst at −40 °C, because the PTAT current is least there. The earlier study (Distortion against supply current, whose figures belong to commit 3c93832) found that THD falls as 1/I_B, but the tail sweep above reads about I_B^−1.3, as the review of an earlier design did (Design review, finding U1), so that study does not hold for the present sizes and is to be redone on them. The tail plot above shows the limit after extraction: the 32% higher tail reaches 92.6 µA at ss_125c and still gives 6.40% at ff_m40c.

**Dynamic range** (a stretch row, which gates nothing) is 52.98 dB at ss_125c against 60 dB, and 54.63 dB at its best corner (ff_m40c). At the full scale of 3.5355 µA rms, 60 dB needs at most 3.54 nA rms of output noise, about a third of the 10 nA rms that the noise row allows and under half of the 7.93 nA rms that the block reaches at ss_125c. The design was sized for the noise row, not for this stretch row.

The area stretch row is now met, at 49,987 µm² for the bounding box of the block against 50,000 µm².

**Crossings** of the passives and of a 3.0 V supply are not run in CI. With the new temperature law every crossing of `signoff/crossings.toml` meets its rows after extraction, with fp from 409.8 to 578.1 kHz, the gain error at most 0.428 dB and the supply current at most 78.6 µA (Crossings study of the bias temperature law). Those runs are the study's and were not repeated for this page.

## Remaking the plots

Runs of the datasheet lists the commands and the commit of every run above. After those runs, `python3 doc/datasheet/plots.py` redraws the four PNG files in `doc/datasheet/`. It exits with status 2 and names the file on a missing folder or file, a line it cannot read, a figure that is not a number, a figure from the schematic instead of the layout, a bench file that disagrees with signoff's figure by more than 1%, a tail sweep folder not named by its factor, or a swept R1 whose coefficient at 27 °C lies more than 10 ppm/K from zero.
