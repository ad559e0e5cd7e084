# Sizing of the apf block

`sizes/apf.tcl` is rendered by `whichwidth size apf --write` from `blocks/apf.toml`. The tool sizes the whole block: the filter core by its search over the kit's finger widths, lengths and gm/ID from three fixed starts, and then the bias around it (the count n of M14's units, R1, the fingers of the PMOS copies, R2 and C2). Every size there is a width per finger, a finger count and a length. A device that is a multiple of another is drawn as repeated instances of the unit. The hand-sized core of the earlier releases, sized from the equations on this page, is kept as a test case in `tests/cases/hand_core.tcl`.

The tool's figures on this page are from the run of `tests/test_predictions.py` at commit f6532e4 (`runs/predictions.md`), which also simulated the design on the schematic, and the hand calculation of each figure is given beside it. The figures that the specification judges are the ones in `runs/signoff.md`, which names the sign-off run that made them. The sections on the core (pole frequency to distortion) are the hand calculation of the core at the earlier bias of commit 361a050, whose PTAT current was 0.64 µA where the present bias gives 0.62 µA. Those operating points were read with `signoff sim --schematic` and a probe deck that is not part of the repository. Like every bench, the probe runs through `benches/res_tempco.py`, so R1 and R2 carry the model's coefficient at −40 °C and 125 °C.

## The reference paper's example

The block follows the ten-transistor filter and the PTAT bias of "New CMOS-based Resistor-less Current-mode First-order All-pass Filter Using only Ten Transistors and One External Capacitor" (Radioengineering, 2011). Before the tool takes anything from it, `whichwidth paper` recomputes every figure of the paper's design example that follows from the paper's own numbers, which `blocks/apf_paper.toml` holds with the section or table of each. A recomputed figure within 1% of the quoted one agrees. Outside that, a figure that the tool recomputes through its own equations is only compared, and one that is plain arithmetic on the paper's figures is inconsistent. This table was printed by `whichwidth paper` at commit 6bbc73f:

    figure                                  recomputed      quoted  difference  verdict        where
    fp at -40 C from gmp/(2 pi C)           556.58 kHz  570.62 kHz      -2.46%  compared only  Section 3, Tab. 3
    fp at 27 C from gmp/(2 pi C)            499.94 kHz  512.01 kHz      -2.36%  compared only  Section 3, Tab. 3
    fp at 125 C from gmp/(2 pi C)           458.22 kHz  473.03 kHz      -3.13%  compared only  Section 3, Tab. 3
    1 sigma of fp as a share of 512.01 kHz      7.91 %      0.08 %   +9787.50%  inconsistent   Section 3, Monte-Carlo analysis at 27 C
    PTAT current at 125 C over -40 C             1.708       1.273     +34.18%  compared only  Section 3
    power at -40 C from 311.9 uA              0.780 mW    0.980 mW     -20.43%  compared only  Section 1, Tab. 1
    power at 27 C from 337.12 uA              0.843 mW    0.980 mW     -14.00%  compared only  Section 1, Tab. 1
    power at 125 C from 392.8 uA              0.982 mW    0.980 mW      +0.20%  agrees         Section 1, Tab. 1
    M9 over M8 in W/L                             2.00        2.00      +0.00%  agrees         Section 3, Tab. 2 against Section 2, the 2 of 1 - 2*LPF

gmp over 2π·C gives 499.94 kHz at 27 °C, not the quoted 512.01 kHz, and every row of Tab. 3 sits 2.4 to 3.2% above the first-order pole, so the quoted pole frequencies are only compared. The quoted mismatch does not recompute: 1σ = 40.5 kHz is 7.91% of 512.01 kHz, and 0.08% of it would be 0.41 kHz. The tool prints this in a line of its own. A PTAT law with a fixed R1 rises by the ratio of absolute temperatures, 1.708 from −40 °C to 125 °C, where the quoted 220 to 280 nA is 1.273. The power of 0.98 mW in Tab. 1 matches only the current at 125 °C. The block takes from the paper only the topology and the ratios M9/M8 = 2 and M4/M5 = 2 of Tab. 2, which the stage holds against the block file.

## Bias current

The PTAT core forces equal currents into M13 (one unit) and M14 (n units), so R1 carries the difference of their gate voltages. M5 is sixteen fingers of M11, so a tail of 10 µA (a modulation index of 0.5 for the 10 µA input peak) needs a PTAT current of 0.625 µA. The four PMOS branches (M15, M16, M12 and M17) then draw 2.5 µA, within the 3 µA that the block allows the bias.

The tool takes n and the fingers of the PMOS copies from the lists in the block file, in order of gate area, and keeps the first pair with which the design meets every budget. Both set the share of the bias in σ(fp)/fp: the offset of M13 and M14 moves I_PTAT by σ(ΔVT)/(m·V_T·ln n), and the copies move the tail by gm/ID times their own offset. Every pair of less gate area misses σ(fp)/fp at tt and −40 °C, from 2.94% (n = 2, one finger) down to 2.400% (n = 10, three fingers), against the budget of 2.4%. The tool chose n = 10 with copies of four fingers (4 µm by 16 µm each), 3220 µm² of gate in the bias core and copies.

R1 is sized from I = m·V_T·ln(n)/R1. With the bulks on VSS the textbook slope factor cancels, but the kit's model does not give that: at its bias M14 has a source transconductance (gm + gmbs)/ID of 1/(m·V_T), and the tool reads m = 1.508 from M14's table. It then trims R1 until the core solved from the tables of M13, M14 and M16 carries 0.625 µA, where the solved m is 1.544.

| Figure at tt and 27 °C | whichwidth | Hand calculation | ngspice, schematic |
| --- | --- | --- | --- |
| R1 | 2 × 23.43 µm, 147.1 kΩ | 147.1 kΩ | |
| I_PTAT | 0.6251 µA | 0.625 µA | 0.6156 µA |
| I_B, the current of M5 | 10.03 µA | 10.00 µA | 10.08 µA |
| VB | 1.264 V | | 1.265 V |

The hand calculation of R1 takes the kit's model: the effective width is 0.69 − 0.056 = 0.634 µm and the effective length 23.43 − 0.059 = 23.37 µm, so each body is 2000 Ω × 23.37 / 0.634 = 73.7 kΩ, and each segment adds two heads of 188.2 / (0.634 + 1.41) = 92 Ω, 73.9 kΩ in all. With m = 1.544,

    I_PTAT = m·V_T·ln(10) / R1 = 1.544 × 25.87 mV × 2.303 / 147.1 kΩ = 0.625 µA

and with the table's m = 1.508 it is 0.611 µA, 2% lower. I_B is sixteen times I_PTAT. ngspice carries 0.6156 µA in M16, 1.5% less than the tables give.

Note that ngspice 45 applies no temperature coefficient to res_xhigh_po from this kit, although the model card carries TC1 = −2.47e-3 /K. Every bench therefore scales the resistor lengths to the model card's resistance at the corner's temperature (see the README, section Sign-off), and with that the PTAT current rises about 1.64 times from 27 °C to 125 °C, which is what the supply budget below allows for.

## Temperature law of R1

The figures above are of the hand design, whose R1 was res_xhigh_po alone. Its first-order coefficient of −2464 ppm/K at 27 °C made the PTAT current rise 2.45 times from −40 °C to 125 °C, which put fp outside the window at four crossings of the passive corners (Crossings study of the bias temperature law). R1 of the present design is res_xhigh_po in series with the kit's n-diffusion resistor sky130_fd_pr__res_generic_nd__hv, whose card gives +1408 ppm/K at 27 °C about its tref of 30 °C. The block file asks for a coefficient of zero, so the tool gives res_xhigh_po the share

    1408 / (1408 + 2464) = 36.4%

of R1 at tt and 27 °C, and the PTAT current follows V_T alone, 1.64 times from −40 °C to 125 °C in the tool's I_B at tt.

| Figure at tt and 27 °C | whichwidth | Hand calculation |
| --- | --- | --- |
| res_xhigh_po, 1 × 0.69 × 7.09 µm | 22.25 kΩ | 2000 Ω × 7.031 / 0.634 + 2 × 92 Ω = 22.36 kΩ |
| n-diffusion, 7 × 0.69 × 34.64 µm | 38.93 kΩ | 7 × 114 Ω × 34.64 / 0.707 × (1 − 3 × 1.405e-3) = 38.93 kΩ |
| share of res_xhigh_po | 36.4% | 36.4% |
| I_PTAT with M14 of 3 units, m = 1.538 | 0.7144 µA | 1.538 × 25.87 mV × ln 3 / 61.19 kΩ = 0.7142 µA |

The n-diffusion segment is 0.707 µm wide in the card, because its dw of −8.5 nm widens each side. ngspice applies that card's coefficient about 27 °C instead of 30 °C, and the benches correct it (see the README, section Sign-off). The hand value of res_xhigh_po takes the effective width of 0.634 µm used above, and the tool's figure, from the kit's expression of the effective width, is 0.5% lower.

The supply budget is held at the low-R hot crossing, each 125 °C corner with the kit's low resistor corner, where R1 is 11.8% shorter. The tool predicts 80.8 µA there at ss_125c, 1.121 times the 72.0 µA of the nominal corner.

## Supply current

The filter draws 5·I_B from VDD (M2, M3, M8 and the two instances of M9), and the bias 4·I_PTAT. The tool scales the total at tt and 27 °C by the PTAT current that it solves at each 125 °C corner with the resistor's coefficient.

| Figure | whichwidth | Hand calculation | ngspice or sign-off |
| --- | --- | --- | --- |
| supply at tt and 27 °C | 52.83 µA | 5 × 10.03 + 4 × 0.625 = 52.7 µA | 53.04 µA, schematic |
| supply at tt and 125 °C | 86.86 µA | 52.7 µA × 1.644 = 86.6 µA | 86.34 µA, schematic |
| supply, worst over the corners | 86.92 µA (ff_125c) | | 86.98 µA (ff_125c) after extraction |

The tool's I_PTAT at the other corners is 0.419 µA at every −40 °C corner and 1.027 to 1.029 µA at every 125 °C corner, so the process corner moves the current by less than 0.1%.

## VB low-pass

R2 is sized for a VB corner of 60 kHz with C2 and the gates of M4 and M5, and C2 keeps the four units of the block file (12.35 µm square, 1.25 pF). The tool chose eight segments of 0.69 µm by 38.19 µm, 959 kΩ, and predicts 60.0 kHz. By hand, each segment is 2000 Ω × 38.13 / 0.634 + 184 Ω = 120.5 kΩ, and with 1.48 pF of gates the corner is 1 / (2π × 964 kΩ × 2.73 pF) = 60.5 kHz. The bias chain then adds 0.98 nA (R2), 0.73 nA (M11) and 0.73 nA (M12) to the output noise at tt and 27 °C in the tool's sum.

## Pole frequency

C is sixteen cap_mim_m3_1 units of 24.85 µm square. The model adds 0.15 µm to each side, so each unit is 2 fF/µm² × 25² µm² = 1.25 pF and the array is 20.0 pF. The gates of M8 and the two M9 instances add 1.25 pF, so C_total is 21.25 pF on the schematic. Magic's extraction of the array adds about 1 pF more on d1 (finding S5 in `doc/design_review.rst`), which lowers fp by about 5% after extraction. gm8 is therefore sized for about 530 kHz on the schematic, which puts fp near 500 kHz after extraction, close to the geometric middle of the 400 to 650 kHz window and of the crossings in `runs/crossings.md`.

    gm8 = 2π × 541 kHz × 21.25 pF = 72 µS

At 10.35 µA this is gm/ID = 7.0. M8 is three fingers of 14 µm at L = 5.66 µm, which gives 72.2 µS. The 90-degree point sits at p·sqrt(2b/a − 1), with a and b from the next section, which moves it from 541 kHz to 526 kHz. ngspice reads 529 kHz on the schematic, and the sign-off run reads 500.0 kHz after extraction.

## Wideband path and ratios

The all-pass condition rests on the wideband gain a, the low-pass gain b and the split of the input pair. A diode mirror loses the conductance that loads its input node, so

    a = gm3 / (gm2 + gds2 + gds0) × gm7 / (gm6 + gds6 + gds3)
    b = gm9 / (2·(gm8 + gds8 + gds1))

where gm9 is the sum of both M9 instances. M3 sees 2.18 V against 1.29 V on M2, and M7 sees OUT (1.65 V) against 1.11 V on M6, so the output device of each mirror carries a little more current than its diode. With M7 equal to M6 the first mirror gives 1.015 and the second 0.998 at tt and 27 °C, and b is 1.000. The low-frequency gain is

    ½·(2b − a) = ½ × (2.000 − 1.013) = 0.494, or −6.13 dB

and the high-frequency gain before the parasitic poles is ½·a = 0.507 (−5.91 dB).

Above fp the wideband path lags the low-pass path by the time constants of d0 and d3, and the gain falls by a fraction of about 2·fp·(1/p0 + 1/p3), where p0 and p3 are the pole frequencies of the two nodes. This loss sets the 5 MHz edge, and it is largest at 125 °C, where fp is highest and the gds terms take about 1% more from a. Both mirrors are sized for it:

| Device | W × L (µm) | gm/ID at tt, 27 °C | Effect |
| --- | --- | --- | --- |
| M2, M3 | 17.0 × 2.5, three fingers | 6.6 | more gm on d0 for the gate capacitance, and VSG of 1.29 V, which raises d0 to 2.01 V and keeps M0 0.34 V above VDSAT at ss and 125 °C |
| M6, M7 | 6 × 3 | 5.8 | more gm on d3, and a lower d3 (1.11 V), which widens the drain-voltage difference of both mirrors so that a holds up at 125 °C |

M7 is drawn equal to M6, without a trim. The remaining offset of a (about 1.3%) comes from the drain voltages, and it puts the 100 Hz edge at about −0.12 dB at −40 °C. A trim of about 1% on M7 would balance the nominal corners of the sign-off run near 0.24 dB, but it would move that edge back to about −0.2 dB, where mismatch makes most of the yield loss (see the report Monte Carlo with 500 seeds).

In the core layout M0 sits in the middle of the input-pair row and M6 next to the channel, so that the d0 and d3 tracks start near their spines. The extracted `apf` carries 40 fF of wiring on d0 and 25 fF on d3. A unit current into each node gives a pole of 54.9 MHz on d0 and 90.2 MHz on d3 at tt and 27 °C, and 51.9 MHz and 90.3 MHz at ss and −40 °C, above the 45 MHz that the gain budget needs. The sign-off run of the design at commit 361a050 reads a gain error between 0.136 and 0.399 dB over the 15 corners, worst at sf_125c on the 5 MHz edge.

The lower VCG of the next section costs part of that margin at 125 °C. M4 then sits only 0.30 V above VDSAT at sf_125c, and its drain conductance takes 0.64% of the input current there, against 0.24% with the earlier VCG, so the gain falls by about 0.04 dB more at both edges (schematic probe of M4's gds and the input pair's gm + gmbs at commit 361a050 and at the mirror change alone).

The input node IN sees the gates of M0 and M1 through their gate-source capacitance, 214 fF each. The VCG stack alone is a node of about 300 kΩ, so without a bypass VCG follows IN above a few megahertz and the input pair loses transconductance. C3 holds VCG to VSS for this reason. It is four cap_mim_m3_1 units of 15.7 µm square, 2.0 pF against the 0.43 pF of the two gates.

## Gate bias of the input pair

M17 copies I_PTAT into the diode stack of M18 and M19, whose top is VCG. IN sits one VGS of M0 below VCG, so VCG divides the supply between M17 and M0 above IN and M4 below it. M18 and M19 are 3 µm by 10 µm each and run at gm/ID of about 9, which puts VCG at 2.33 V and IN at 0.94 V at tt and 27 °C. At this inversion level the stack follows the rise of the PTAT current at 125 °C only weakly, and VCG stays between 2.22 V and 2.47 V over the locked corners.

M17 and M0 have the least room at the fast process, 125 °C and a 3.0 V supply, and M4 has the least at 125 °C. The table gives VDS − VDSAT in volts on the schematic. The extraction adds no wire resistance, so the same DC margins hold after extraction.

| Corner | VDD (V) | VCG (V) | M17 | M0 | M4 |
| --- | --- | --- | --- | --- | --- |
| tt, 27 °C | 3.3 | 2.33 | 0.64 | 0.73 | 0.58 |
| ss, −40 °C | 3.3 | 2.42 | 0.65 | 0.69 | 0.75 |
| ss, −40 °C | 3.0 | 2.42 | 0.35 | 0.39 | 0.75 |
| ff, 125 °C | 3.0 | 2.28 | 0.21 | 0.36 | 0.33 |
| worst of the 15 locked corners | 3.3 | | 0.34 (fs_125c) | 0.50 (ss_125c) | 0.30 (sf_125c) |

Every other device outside the start-up keeps at least 0.45 V over VDSAT at these corners. If you move VCG, keep M17 and M0 at least 0.1 V clear of VDSAT in the 3.0 V fast and hot case, and M4 clear at 125 °C.

## Operating point at tt and 27 °C

| Device | W × L (µm) | ID (µA) | gm (µS) | gm/ID (1/V) | VGS (V) | VDS (V) | VDSAT (V) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M0, M1 | 16 × 6.5 | 10.37 | 70.2 | 6.8 | 1.39 | 1.08, 1.07 | 0.26 |
| M4 (each), M5 | 16 × 14 | 10.37, 10.42 | 41.7, 42.0 | 4.0 | 1.27 | 0.94, 1.65 | 0.35 |
| M2, M3 | 17.0 × 2.5 | 10.37, 10.64 | 68.9, 70.3 | 6.6 | 1.29 | 1.29, 2.18 | 0.25 |
| M6, M7 | 6.0 × 3 | 10.65, 10.70 | 61.7, 62.0 | 5.8 | 1.12 | 1.12, 1.65 | 0.26 |
| M8, M9 (each) | 42 × 5.66 | 10.37, 10.43 | 72.3, 72.6 | 7.0 | 1.29 | 1.29, 1.65 | 0.25 |
| M13 | 56.4 × 3.54 | 0.65 | 12.0 | 18.4 | 0.72 | 0.72 | 0.05 |
| M14 (each of 8) | 56.4 × 3.54 | 0.08 | 1.4 | 17.7 | 0.64 | 1.82 | 0.04 |
| M15, M16, M12, M17 | 4 × 16 | 0.64 to 0.65 | 3.1 | 4.8 | 1.40 | 0.97 to 2.58 | 0.33 |
| M11 | 1 × 14 | 0.65 | 2.6 | 4.0 | 1.27 | 1.27 | 0.35 |
| M18, M19 | 3 × 10 | 0.64 | 5.9, 5.5 | 9.2, 8.6 | 1.33, 1.00 | 1.33, 1.00 | 0.19, 0.18 |

The input pair runs at gm/ID = 6.8 with W·L = 104 µm² each. IN sits at 0.94 V, VCG at 2.33 V, d0 at 2.01 V, d1 at 2.01 V and d3 at 1.12 V, and the block draws 54.9 µA.

## Noise

The thermal noise of a device reaches OUT roughly as sqrt(4kT·γ·gm·B), with γ near 0.6 for the PMOS and near 1.2 for the NMOS devices of this kit. At tt and 27 °C the largest terms are M6 and M7 (2.2 nA thermal and 1.6 nA flicker each), M0, M1 and M5 (about 2 nA thermal each) and the two M9 instances (1.7 nA each). These figures were read with the earlier M6 and M7 (4 µm by 4 µm at gm/ID = 4.1). The current sources sit at gm/ID between 4 and 5, as low as the headroom at 3.3 V allows. M6 and M7 now run at gm/ID = 5.8 for the wideband poles, which raises the worst integrated noise from 8.38 to 9.16 nA rms (ff_125c, the sign-off runs at commits faba138 and 361a050), so they remain the first place to look for more noise margin.

The bias chain reaches OUT through the VB low-pass of the section above.

## Start-up

The core has a stable state with no current, so M20 pulls pg low while the start-up node su is high. M22, a PMOS of 0.5 µm by 20 µm from VDD to su with its gate on VCG, pulls su up whenever the core is off, because VCG then sits at VSS. M21, an NMOS of 1 µm by 1 µm from su to VSS with its gate on VB, turns the start-up off. Once VB is up, M21 can sink between 5.8 µA (fs_m40c) and 18.8 µA (sf_125c) with su at 0.5 V, against at most 30 nA from M22, so su stays within 0.5 mV of VSS and M20 is off at every corner. The level of VCG therefore sets only what M22 draws while the core runs (3.6 nA at tt and 27 °C, 30 nA at ff and 125 °C), and you can move VCG without retuning the start-up. With M22 included, the bias draws 2.59 µA at tt and 27 °C.

With the core held at zero current, su sits at VDD and M20 would draw between 140 µA and 255 µA from pg at every corner, so the zero-current state is not a DC solution. On a supply ramp M20 keeps the PMOS copies overdriven until VB reaches the threshold of M21, so vbr stands near 2.5 V and C2 takes most of its charge through R2 before M20 lets go. VB then settles within 1% at most 14.1 µs after the ramp (sf_m40c) in `signoff run signoff/apf.toml` at commit c0b52eb, and 12.9 µs at ss, −40 °C and 3.0 V in `signoff sim signoff/crossings.toml dc ac startup --corner cx_ff_125c_3v0,cx_ss_m40c_3v0` at the same commit, both after extraction.

## Mismatch

Each threshold offset is σ = A_VT / sqrt(W·L), with 8.2 mV·µm for nfet_g5v0d10v5 and 12 mV·µm for pfet_g5v0d10v5 from the kit's model. A 1 mV offset was put on each gate in turn at tt and −40 °C to get the sensitivity of fp, and the terms were summed as Pelgrom terms.

| Device | dfp/fp per mV | σ(VT) (mV) | Share of σ(fp)/fp |
| --- | --- | --- | --- |
| M16 | 0.47% | 1.50 | 0.70% |
| M2, M3 | 0.32% | 2.12 | 0.67%, 0.68% |
| M11 | 0.29% | 2.19 | 0.63% |
| M0, M1 | 0.72% | 0.80 | 0.58%, 0.59% |
| M6, M7 | 0.28% | 2.05 | 0.58%, 0.57% |
| M12 | 0.33% | 1.50 | 0.49% |
| M8 | 0.46% | 0.78 | 0.36% |
| M13 | 0.55% | 0.58 | 0.32% |
| the rest | | | under 0.25% each |

These shares are from the earlier bias of one-finger copies and n = 8. For the present design the tool's sum of Pelgrom terms is 2.39% at tt and −40 °C, 1.54% at 27 °C and 0.89% at 125 °C, and the 40 seeds of the sign-off run read 2.27%, 1.60% and 1.06% after extraction. The sum was 1.94% against the 3% row with the earlier mirrors (11.3 µm by 2.83 µm and 4 µm by 4 µm). With the present mirrors, 500 seeds after extraction give 2.39% at tt_m40c on the design at commit 361a050 (see the report Monte Carlo with 500 seeds), and the 40 seeds of its sign-off run give 2.66%. The PMOS copies of the PTAT current and the wideband mirrors carry most of it, while the input pair that the plan expected to dominate is only a quarter.

## Distortion

The capacitor node sees a modulation index of i_pk / (2·I_B) = 10 µA / 20.7 µA = 0.48. The second harmonic at fp is about 0.11·κ·m, or 5.3% for a square-law M8 (κ = 1), and the thd bench reads 5.9% at tt and 27 °C in the sign-off run. This is far above the 2% row, so THD stays in `signoff/pending` as a row that is not met, with the three attempts of `doc/thd_study.md`.

## What the tool did not know

Before the bias stage the core search chose its own core (commit e8165b9): 5 µm fingers throughout, and a tail of M4, M5 and M11 at 5 µm by 20 µm with seven times the hand tail's gate area, at the least noise. Those sizes were drawn and signed off on a copy of that commit during this change. DRC and LVS were clean and every fault but the M3 patch (whose lines had moved) was caught, but two binding rows were missed after extraction:

| Row | Tool's prediction | Schematic | After extraction |
| --- | --- | --- | --- |
| gain_flatness at ss_125c | 0.386 dB | 0.507 dB | 0.605 dB (fails 0.5 dB) |
| fp_mismatch at tt_m40c, 40 seeds | 2.35% | 2.47% | 3.05% (fails 3%) |

The gain error was the larger fault. A probe of the schematic at ss_125c and tt_27c (operating-point capacitances of every core device, and the same design with VB held by 1 F) found that IN drives VB through the gate-drain capacitance of M4. Above the corner of the VB low-pass VB follows 0.6% to 0.8% of the voltage of IN, so M4 takes about 1% of the input current from the pair and M5 puts its own share into OUT. That term gave 0.16 dB of the 0.20 dB by which the model read low at ss_125c, and 0.04 dB of the hand design's error. The model now carries VB: the source impedance of R2 and the M11 diode, C2 and the tail's gates on VB, and M4's gate-drain overlap from the kit's model cards as the coupling. With it the model reads 0.384 dB for those sizes at ss_125c against 0.507 dB on the schematic. What it still leaves out:

- the intrinsic gate-drain capacitance of M4 in saturation, about as large as the overlap at ss_125c, which BSIM4 gives and the tables do not keep (0.07 dB for that wide tail);
- the lag of each drain current behind its gate (about a third of cgg over gm), which delays both paths and cancels part of the wideband path's lag. Without it the model reads the 5 MHz edge of the present design at 0.186 dB against 0.112 dB on the schematic at tt and 27 °C, which the gain test lists as a miss. A lag of a third of cgg over gm on every device was tried and read the edge at half instead, so it was not kept;
- impact ionisation in M3, a 2 µm pfet, at ss_125c, which lifted the 100 Hz edge of those sizes to 0.127 dB against 0.008 dB in the model.

The mismatch miss is within the sampling error of 40 seeds (about 11%), and the schematic's 40 seeds read 2.47% for the same sizes. The budget stays at 0.8 of the row, and the bias stage now chooses the bias of least area that holds it.

With the VB term in the model, the core search finds no design that meets every budget. The wide tail that it chose before now misses the gain error, a tail of 1 µm fingers raises VDSAT of M4 so far that the input pair cannot grow, and the search settles at σ(fp)/fp of 2.60% at tt and −40 °C against the budget of 2.4%. The hand core meets every budget in the same model (0.391 dB of gain error at ss_125c and 2.34% of σ(fp)/fp with the hand bias), but it uses finger widths that the search does not have tables for. The block therefore keeps the hand core, `tests/test_predictions.py` holds the search's failure as a listed miss, and `signoff/pending` listed `whichwidth:apf` until the search found a core of its own. With one finger width inside each of the kit's width bins and a start at several points of the grid it now does, as the next section tells.

## The tool's own core

The search was first run with the extraction allowances that the hand layout had shown (1.0 pF on d1, 40 fF on d0 and 25 fF on d3). Its core (M8 and M9 of 9 fingers of 17.5 µm by 12 µm, the tail of 2 µm by 20 µm) was drawn, extracted and signed off during this change, and missed gain_flatness at ss_125c with 0.527 dB after extraction, fp at tt_27c reading 478.0 kHz against the tool's 485.5 kHz. The extracted netlist of `apf_core` held 1.32 pF of wiring on d1, 72.7 fF on d0 and 56.9 fF on d3. The spines of d0 and d3 run the height of the core, which the large M8, M9 and tail had doubled, so the hand layout's allowances did not hold for it. With 1.5 pF, 75 fF and 60 fF the tool read that design's fp at tt_27c within 0.1 kHz of the extracted figure and its 5 MHz edge within 0.03 to 0.06 dB below it, and the block now carries these allowances.

The next core met every binding row but THD after extraction, but on the schematic the tool read its gain-error edges up to 0.12 dB away from ngspice at 11 of the 15 locked corners, although every device's gm, gds and current were within 2% of ngspice. Its M3 is a pfet of 2 µm length at 2.3 V, and ngspice's operating point put the substrate current of impact ionisation at 2.3% of M3's drain current at tt_27c and 6.0% at ff_m40c, against 0.34% at most for the hand design's M3. The AC node voltages of d0 and d3 at 100 Hz matched the model only with the drain conductance of that current (about 1 µS at tt_27c) on d3. The tables therefore keep the substrate current (table format 3), blended in its logarithm between the swept VDS values because it rises about exponentially with VDS. The operating point reads its conductances to the gate and to the drain from the tables at 10 mV steps and adds them to gm and gds of each device where it exceeds one millionth of the drain current, and the current that M3 hands to M6 carries it. `tests/test_substrate.py` holds the table's reading of a 2 µm pfet at 2.3 V within 25% of ngspice (2.30% against 2.64%). With this term the tool read that design's edges within 0.05 dB at tt_27c, ff_m40c and fs_m40c, and still 0.06 to 0.12 dB off at sf_125c. For that core the edges held within 0.05 dB at the ten corners at −40 °C and 27 °C, and at the five at 125 °C the tool read them 0.08 to 0.13 dB apart from the schematic, mostly low. The cause at 125 °C was not found. The core searched again with R1 of zero coefficient holds every edge within 0.05 dB at all 15 corners in `tests/test_predictions.py`.

Two other changes were tried and not kept:

- The drain conductance of each device of the common-gate pair joins its drain to IN and not to ground, so it belongs to the pair's source admittance, reduced by G/(G + gds) with G the conductance of the diode on its drain, and not to the load of d0 and d1. With that change the hand design's 100 Hz edge was read within 0.013 dB at five corners against 0.034 dB before. Its search then chose a core whose input pair took two rows of the layout, and the layout scripts joined only one row's sources to IN, so LVS failed. The layout now keeps the input pair in one row whatever its width, but the change of the model was not tried again.
- The substrate current held as a constraint of at most 0.4% at the headroom corners left no start with a design that met every budget. The starts settled at σ(fp)/fp of 2.64% at tt_m40c or at a d0 pole of 39.7 MHz.

The search ranks candidates by noise alone and sizes the core with the bias at its largest. That core used M8 and M9 of 33 fingers of 17.5 µm by 12 µm and missed the area stretch row. With R1 of zero coefficient every start reaches a design within every budget, and the search keeps M8 of 14 fingers of 5 µm by 8 µm (M9 twice that), so the block meets the area stretch row (Sign-off run of apf after extraction).

## Predictions away from tt and 27 °C

The tool was held against the schematic at all 15 locked corners with `signoff sim signoff/predictions.toml op ac dc noise --corner` (every locked corner) `--schematic --samples 0`, run at commit 8921ad1 on the sizes of f6532e4. The table gives the tool's error against ngspice before any change of the model, and the gain-error edges as tool against ngspice.

| Corner | fp | I_B (M5) | Supply | Noise | Gain error at 100 Hz (dB) | Gain error at 5 MHz (dB) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_m40c | −0.88% | −1.58% | −1.51% | +0.44% | 0.155 against 0.126 | 0.131 against 0.047 |
| tt_27c | −0.43% | −0.52% | −0.41% | +0.99% | 0.138 against 0.100 | 0.186 against 0.112 |
| tt_125c | −0.23% | −0.03% | +0.33% | none | 0.137 against 0.093 | 0.288 against 0.259 |
| ss_m40c | −2.40% | −4.39% | −4.16% | −0.63% | 0.144 against 0.115 | 0.155 against 0.069 |
| ff_125c | +0.23% | +1.32% | +1.59% | none | 0.154 against 0.104 | 0.269 against 0.248 |
| sf_m40c | +3.38% | +6.61% | +6.17% | +3.37% | 0.173 against 0.150 | 0.138 against 0.045 |
| sf_125c | +1.24% | +3.57% | +3.74% | none | 0.171 against 0.113 | 0.309 against 0.283 |
| fs_m40c | −5.02% | −8.87% | −8.42% | −2.31% | 0.138 against 0.105 | 0.123 against 0.048 |

### Copies of several fingers

ngspice runs the copy of M5 to M11 (16 fingers of 1 µm against one finger of the same size) at 16.57 at ss_m40c, 15.50 at ff_m40c, 14.85 at sf_m40c and 17.28 at fs_m40c, while channel-length modulation alone moves it by about 0.3% between the two drain voltages. A deck with one M11 diode at 0.625 µA and three copies at 1.65 V, run at −40 °C, gave a ratio of 16.04 at tt for a 16-finger device and for 16 single fingers alike, but 15.05 against 16.04 at sf and 17.06 against 16.04 at fs. The cause is in the kit's subcircuit of both devices, whose corner shift of the threshold (`delvto`) is scaled by the instance's whole width and length, for example by (0.045·7/w + 0.955) for nfet_g5v0d10v5. At fs the shift is 54.6 mV for a 1 µm device and 42.0 mV for a 16 µm one. The tables are swept at one finger, so they carry the shift of one finger only.

The tool now reads `delvto` from the kit (`kit.vth_shift`), adds the difference between the instance's shift and the table's one-finger shift to the gate voltage of every device of several fingers, and solves each copy (M4, M5, M3, M7, M9, M12 and M17) at its own gate and drain voltage from the tables (`Library.copy`). On the sizes of f6532e4 that held fp, I_B, the supply current, the noise and gm of every core device within 1.7% at all 15 corners. `tests/test_corners.py` holds the shift against the kit's expression by hand and the copy against the deck above. The layout is another matter. Magic writes each finger of the layout as a device of its own (M5 is 16 instances of 1 µm by 14 µm in the extracted netlist), so there the kit shifts each finger by the one-finger amount, which is what the tables hold, and the layout differs from the schematic at the skewed corners by the same few percent. `make crossings` showed it first: with the shift applied, the tool read the slow crossings at −40 °C 3% high in fp and 5% high in supply after extraction, and the fast ones low. The tool therefore keeps two readings of every operating point. The schematic's, with the shift, is what the predictions test holds at the 15 corners. The layout's, without it (`Library.layout`), is what the budgets, the extraction allowance, the crossings and the Verilog-A cards use, because sign-off judges the extracted layout. At tt the shift is zero and the two agree. That change alone raised the predicted 5 MHz edge by about 0.025 dB, so the bias stage found no design within its gain budget at ss_125c (0.402 dB against 0.4 dB) until the gain model was mended (below).

### Noise at the hot corners

At tt_125c, ff_125c and sf_125c M4 sits between the VDS nodes at 0.6 V and 0.9 V (0.873 V at ff_125c, with VDSAT 0.545 V). The node at 0.6 V lies within the table's margin of 0.1 V above VDSAT and holds no noise, so the blend of both nodes had none. The lookup now takes the noise from the nodes that hold it, while a request within the margin above VDSAT still has none. The noise at ff_125c is then predicted at 9.24 nA rms against 9.06 nA rms on the schematic (`tests/test_predictions.py`), and the Verilog-A cards of the three hot corners take the tool's noise instead of tt_27c's scaled by the supply current.

### The two paths at 5 MHz

The output current of the schematic was split into the wideband path (the drain of M7), the low-pass path (both M9) and M5 by 0 V sources in a copy of the extracted-free netlist, at tt_m40c, tt_27c, ff_125c and ss_125c. The magnitudes of both paths agree with the tool within 0.3% at 5 MHz, but their phases do not:

| Corner | Low-pass path, tool | Low-pass path, ngspice | Wideband path, tool | Wideband path, ngspice |
| --- | --- | --- | --- | --- |
| tt_m40c | 91.27° | 86.72° | −11.30° | −12.80° |
| tt_27c | 91.63° | 87.13° | −11.21° | −12.77° |
| ff_125c | 92.16° | 87.65° | −10.99° | −12.70° |
| ss_125c | 92.11° | 87.54° | −11.04° | −12.81° |

The operating point of the same deck at tt_27c gives what the model left out:

- The drain current of M9 lags its gate through the transcapacitance cdg, −134.9 fF for M8 (and each M9) against a cgg of 416.5 fF. ωcdg/gm is 4.2° at 5 MHz, which is the low-pass path's missing lag. The kit's cards set xpart = 0, the 40/60 charge partition.
- BSIM4's [cdb] reads 21.9 fF for M0 and 8.8 fF for M2 on d0, and 8.8 fF for M3 and 5.5 fF for M6 on d3, which would be about 1.4° more lag in the two mirror poles if they were junctions. The lag of M3 and M7 cancels against that of their diodes, because each mirror is of two equal devices.

The junction figures in that list are the intrinsic bulk transcapacitance [cdb] of BSIM4, not a junction, so they load no node, and the bulk of each device is an AC ground. The wideband path's lag came from elsewhere. A second look at the hot corners found it in the tail: at ff_125c M4 sits 0.33 V above VDSAT, and its intrinsic gate-drain capacitance is 8.9 fF beside 5.4 fF of overlap (0.7 fF at tt_m40c), so IN couples onto VB 2.7 times as strongly as the overlap alone gives, and M5's share at OUT read 3.7 times the model's.

The tables now keep the intrinsic cgd and cdg and the overlap cgdo apart (table format 2), and the response carries:

- the lag of each copy's drain current behind its gate, (cdg + cgdo)/gm, in M3, M7 and M9;
- on each diode's node, cgg less its own cdg and its gate-drain overlap, which joins the node to itself;
- the drain side of M0, M1 and M3 (cgd and cgdo) on d0, d1 and d3;
- the coupling of IN onto VB through the whole gate-drain capacitance of M4, and the lag of M4 and M5 behind VB.

With these the gain-error edges of the sizes of f6532e4 lie within 0.034 dB of ngspice at 100 Hz and 0.026 dB at 5 MHz at all 15 corners. A lag of 0.4 times the intrinsic part of cgg on every device, tried before the tables carried cdg, had read the 5 MHz edge up to 0.11 dB low at the hot corners, because it left out the tail's intrinsic cgd. The Verilog-A model carries the same lags (`t_m3`, `t_m7` and `c_out`).
