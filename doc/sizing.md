# Hand sizing of the apf block

The sizes in `sizes/apf.tcl` are hand-written from the equations on this page, and they stay hand-written until the whichwidth stages render the same file. Every size there is a width per finger, a finger count and a length. A device that is a multiple of another is drawn as repeated instances of the unit.

The operating-point table below was read at commit 361a050, and the headroom margins and start-up currents at commit c0b52eb, with `signoff sim --schematic` and a probe deck that prints each device's operating point and is not part of the repository. Like every bench, the probe runs through `benches/res_tempco.py`, so R1 and R2 carry the model's coefficient at −40 °C and 125 °C. The figures that the specification judges are the ones in `runs/signoff.md`, which names the sign-off run that made them.

## Bias current

The PTAT core forces equal currents into M13 (one unit) and M14 (eight units), so R1 carries the difference of their gate voltages.

R1 is two straight res_xhigh_po segments of 0.69 µm by 20 µm. With the kit's model the effective width is 0.69 − 0.056 = 0.634 µm and the effective length 20 − 0.059 µm, so each body is 2000 Ω × 19.94 / 0.634 = 62.9 kΩ. Each segment adds two heads of 188.2 / (0.634 + 1.41) = 92 Ω. R1 is therefore 2 × 63.1 kΩ = 126.2 kΩ, and ngspice reports 63.09 kΩ for one segment.

Textbook weak inversion with the bulks on VSS gives ΔVGS = V_T·ln(8) = 53.8 mV. The kit's model does not give that. At this bias M14 has a source transconductance (gm + gmbs)/ID of only 0.66/V_T, so m = 1.51 and

    I_PTAT = m·V_T·ln(8) / R1 = 1.51 × 25.85 mV × 2.079 / 126.2 kΩ = 0.64 µA

ngspice gives 80.9 mV across R1 and 0.64 µA in M14. With R1 doubled the voltage stays within 2%, so m belongs to the device and not to R1.

M12 copies I_PTAT into M11, one finger of 1 µm by 14 µm. M5 is sixteen such fingers and M4 is two instances of M5, so the tail current is

    I_B = 16 × I_PTAT = 10.3 µA

The four PMOS branches (M15, M16, M12 and M17, each 4 µm by 16 µm) carry I_PTAT each, which puts the bias at 2.6 µA, under the 3 µA it is allowed.

Note that ngspice 45 applies no temperature coefficient to res_xhigh_po from this kit. One segment reads 63.08 kΩ at −40 °C and 63.06 kΩ at 125 °C, although the model card carries TC1 = −2.47e-3 /K. Every bench therefore scales the resistor lengths to the model card's resistance at the corner's temperature (see the README, section Sign-off), and with that the PTAT current rises about 1.66 times from 27 °C to 125 °C, which is what the supply budget below allows for.

## Supply current

The filter draws 5·I_B from VDD (M2, M3, M8 and the two instances of M9). With the bias, the total is 5 × 10.37 + 2.6 = 54.5 µA at tt and 27 °C, against 54.9 µA in ngspice. Scaled by 1.69 for 125 °C, as the budget assumes for the resistor's real coefficient, it is 92 µA, under the 100 µA limit. The sign-off run of the design at commit 361a050 reads at most 90.2 µA (ff_125c).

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

VB is low-passed, so the whole bias chain adds only 0.85 nA. R2 is eight res_xhigh_po segments of 0.69 µm by 39.6 µm (8 × 124.9 kΩ = 1.0 MΩ). C2 is four cap_mim_m3_1 units of 12.35 µm square (1.25 pF), and the gates of M4 and M5 add 1.48 pF. The corner is 1 / (2π × 1.0 MΩ × 2.73 pF) = 58 kHz, below fp, and VB settles within 1% at most 14.1 µs after the supply ramp after extraction (see Start-up).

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

The sum is 1.94% against the 3% row, with the earlier mirrors (11.3 µm by 2.83 µm and 4 µm by 4 µm). With the present mirrors, 500 seeds after extraction give 2.39% at tt_m40c on the design at commit 361a050 (see the report Monte Carlo with 500 seeds), and the 40 seeds of its sign-off run give 2.66%. The PMOS copies of the PTAT current and the wideband mirrors carry most of it, while the input pair that the plan expected to dominate is only a quarter.

## Distortion

The capacitor node sees a modulation index of i_pk / (2·I_B) = 10 µA / 20.7 µA = 0.48. The second harmonic at fp is about 0.11·κ·m, or 5.3% for a square-law M8 (κ = 1), and the thd bench reads 5.9% at tt and 27 °C in the sign-off run. This is far above the 2% row, so THD stays in `signoff/pending` as a row that is not met, with the three attempts of `doc/thd_study.md`.

## Hand sizes beside the tool's

`whichwidth size apf` chose the sizes below at commit 545270e from `blocks/apf.toml`. Both designs were simulated on the schematic at tt and 27 °C by `tests/test_predictions.py` in the same run (`runs/predictions.md`), where every prediction of both lies within 2% of ngspice. The tool's sizes are not in `sizes/apf.tcl`: they were not drawn or extracted, because rendering is the next stage. The bias devices other than M11 are the same in both.

| Device | Hand: W per finger × L (µm), fingers | gm/ID (1/V) | Tool: W per finger × L (µm), fingers | gm/ID (1/V) |
| --- | --- | --- | --- | --- |
| M0, M1 | 8 × 6.5, 2 | 6.72 | 5 × 6, 2 | 5.52 |
| M4 (each of 2), M5 | 1 × 14, 16 | 4.00 | 5 × 20, 16 | 7.99 |
| M11 | 1 × 14, 1 | 4.00 | 5 × 20, 1 | 7.99 |
| M2, M3 | 5.66 × 2.5, 3 | 6.60 | 5 × 2, 2 | 5.62 |
| M6, M7 | 6 × 3, 1 | 5.74 | 5 × 4, 1 | 4.54 |
| M8, M9 (each of 2) | 14 × 5.66, 3 | 6.92 | 5 × 4, 5 | 6.36 |

| Figure in ngspice, schematic, tt_27c | Hand | Tool | Difference |
| --- | --- | --- | --- |
| gm of M0 (µS) | 70.23 | 57.89 | −17.6% |
| gm of M4A (µS) | 41.70 | 83.76 | +100.9% |
| gm of M5 (µS) | 41.97 | 83.97 | +100.1% |
| gm of M2 (µS) | 68.95 | 58.99 | −14.4% |
| gm of M6 (µS) | 61.72 | 48.92 | −20.7% |
| gm of M8 (µS) | 72.30 | 66.74 | −7.7% |
| fp (kHz) | 531.65 | 515.12 | −3.1% |
| supply current (µA) | 54.85 | 55.14 | +0.5% |
| output noise (nA rms) | 7.744 | 7.732 | −0.2% |

Every finger width differs, because the tool sizes only with the widths that it has tables for (1 and 5 µm for the nfet, 5 µm for the pfet) and only at swept lengths, where the hand sizes took any width. The reasons for the differences above 10%:

- M0 and M1 run at a lower gm/ID. Their noise reaches OUT through both paths and grows with gm, so the search lowers gm/ID until the room above VDSAT at ss, 125 °C and 3.0 V (0.27 V left on M0) and the pole of IN at ss, −40 °C hold it.
- The tail (M4, M5 and M11) runs at twice the gm/ID on seven times the gate area (1600 µm² against 224 µm² for each of M4A, M4B and M5). M4 and M5 must be drawn of M11's one finger, so M11's threshold mismatch moves the whole tail current, and a wider finger lowers it. In the run, the tail step of the first pass took σ(fp)/fp at tt, −40 °C from 3.41% to 2.56% (the budget is 2.4%), more than any other step in the search's log; this reason is read from that log and the mismatch terms, not from a run that forces a 1 µm finger. The block file sets no area budget, so nothing weighs the tail's gate area. This costs noise: M5 gives 3.30 nA rms against 2.19 nA in the hand design.
- M2 and M3, and M6 and M7, run at lower gm/ID with less gate area. Their thermal noise falls with gm, and they stop where the d0, d3 and IN poles and the gain error at 125 °C hold them. M6 and M7 give 2.90 and 2.98 nA rms against 3.41 and 3.50 nA by hand.

M8's gm differs by less than 10%: the tool's M8 and M9 have less gate area (100 µm² each against 238 µm²), so the capacitor node carries 0.74 pF less and fp needs less gm. The total noise of the two designs is the same to 0.2%, because what the mirrors save the tail spends. The predicted gain errors with the extraction allowance are 0.231 dB (hand) and 0.235 dB (tool), and σ(fp)/fp at tt, −40 °C is 2.34% and 2.35%. The tool also predicts only 0.069 V above VDSAT for M17 at ss, 125 °C and 3.0 V in both designs, and ngspice gives 0.091 V for the hand sizes (`runs/predictions.md`). M17 belongs to the bias, whose stage is not built yet, and the 3.0 V supply is not one of the locked corners, so the sizer reports M17's room without holding it.
