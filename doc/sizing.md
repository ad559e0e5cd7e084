# Hand sizing of the apf block

The sizes in `sizes/apf.tcl` are hand-written from the equations on this page. They stay hand-written until the whichwidth stages are built and render the same file. Every size there is a width per finger, a finger count and a length, and a device that is a multiple of another is drawn as repeated instances of the unit.

The operating points quoted here are from ngspice at tt and 27 °C on the schematic netlist. The figures that the specification judges (fp, gain, current, noise, THD) are the ones in the sign-off report in `runs/`, which names the run that made them.

## Bias current

The PTAT core forces equal currents into M13 (one unit) and M14 (eight units), so R1 carries the difference of their gate voltages.

R1 is two straight res_xhigh_po segments of 0.69 µm by 20 µm. With the kit's model the effective width is 0.69 − 0.056 = 0.634 µm and the effective length 20 − 0.059 µm, so each body is 2000 Ω × 19.94 / 0.634 = 62.9 kΩ. Each segment adds two heads of 188.2 / (0.634 + 1.41) = 92 Ω. R1 is therefore 2 × 63.1 kΩ = 126.2 kΩ, and ngspice reports 63.09 kΩ for one segment.

Textbook weak inversion with the bulks on VSS gives ΔVGS = V_T·ln(8) = 53.8 mV. The kit's model does not give that. At this bias M14 has a source transconductance (gm + gmbs)/ID of only 0.69/V_T, so m = 1.50 and ΔVGS = 1.50 × 25.85 mV × ln 8 = 80.6 mV. ngspice gives 80.4 mV on R1, and the same within 2% with R1 doubled, so m belongs to the device and not to R1. The core current is

    I_PTAT = m·V_T·ln(8) / R1 = 80.6 mV / 126.2 kΩ = 0.64 µA

M12 copies I_PTAT into M11, one finger of 0.5 µm by 7 µm. M5 is sixteen such fingers and M4 is two instances of M5, so the tail current is

    I_B = 16 × I_PTAT = 10.2 µA

against the 10.3 µA of the current budget. The four PMOS branches (M15, M16, M12, M17) each carry I_PTAT, which puts the bias at 2.6 µA, under the 3 µA it is allowed.

Note that ngspice 45 applies no temperature coefficient to res_xhigh_po from this kit. A single segment reads 63.08 kΩ at −40 °C and 63.06 kΩ at 125 °C, although the model card carries TC1 = −2.47e-3 /K. In simulation the PTAT current therefore rises only 1.30 times from 27 °C to 125 °C. With the model's coefficient it would rise about 1.66 times, which is what the supply budget allows for.

## Supply current

The filter draws 5·I_B from VDD (M2, M3, M8 and the two instances of M9). With the bias, the total is 5 × 10.2 + 2.6 = 53.7 µA at tt and 27 °C. Scaled by 1.69 for 125 °C, as the budget assumes for the resistor's real coefficient, it is 91 µA, under the 100 µA limit.

## Pole frequency

C is sixteen cap_mim_m3_1 units of 24.85 µm square. The model adds 0.15 µm to each side, so each unit is 2 fF/µm² × 25² µm² = 1.25 pF and the array is 20.0 pF. The gates of M8 and the two M9 instances add 3 × 171 fF, so C_total is about 20.5 pF before wiring.

    gm8 = 2π × 500 kHz × 20.5 pF = 64 µS

At 10.25 µA this is gm/ID = 6.3. M8 is three fingers of 8 µm at L = 4 µm, which gives 65.3 µS and a predicted fp of 65.3 µS / (2π × 20.5 pF) = 507 kHz.

## Wideband path and ratios

The all-pass condition rests on the wideband gain a, the low-pass gain b and the split of the input pair. A diode mirror loses the conductance that loads its input node, so

    a = gm3 / (gm2 + gds2 + gds0) × gm7 / (gm6 + gds6 + gds3)
    b = gm9 / (2·(gm8 + gds8 + gds1))

With equal devices, the operating point below gives 1.007 for the first mirror and 0.995 for the second at tt and 27 °C, and 0.997 and 0.991 at ss and 125 °C, where the gds terms have grown. M7 is therefore drawn 1.5% wider than M6 (4.06 µm against 4.0 µm), which puts a at 1.017 at tt and 27 °C and 1.003 at ss and 125 °C. This centres the gain error over temperature instead of letting the hot corners pull the gain down at 5 MHz and up at 100 Hz. b is 1.000. The low-frequency gain is then

    ½·(2b − a) = ½ × (2.000 − 1.017) = 0.492, or −6.17 dB

and ngspice gives −6.18 dB at 100 Hz. The high-frequency gain before the parasitic poles is ½·a = 0.508 (−5.87 dB), and the poles and the input node take another 0.13 dB at 5 MHz.

The wideband poles are set by the gate capacitance of each mirror and the drain capacitance on its node. At d0 this is 51.9 µS over about 80 fF (100 MHz), and at d3 43.0 µS over about 90 fF (76 MHz), both well above the 45 MHz the gain budget needs at ss and −40 °C.

The input node IN sees the gates of M0 and M1 through their gate-source capacitance, 215 fF each. The VCG stack is a high-impedance node (about 300 kΩ), so without a bypass VCG follows IN above a few megahertz and the input pair loses transconductance. C3, four cap_mim_m3_1 units of 15.7 µm square (2.0 pF), holds VCG to VSS for this reason.

## Operating point at tt and 27 °C

| Device | ID (µA) | gm (µS) | gm/ID (1/V) | VGS (V) | VDS (V) | VDSAT (V) | W × L (µm) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M0, M1 | 10.25 | 70.2 | 6.9 | 1.47 | 0.67 | 0.26 | 16 × 6.5 |
| M4 (each), M5 | 10.25 | 43.4 | 4.2 | 1.24 | 1.27, 1.65 | 0.36 | 8 × 7 |
| M2, M3 | 10.24 | 51.7 | 5.0 | 1.36 | 1.36, 2.04 | 0.32 | 8 × 2 |
| M6, M7 | 10.47 | 42.8 | 4.1 | 1.26 | 1.26, 1.65 | 0.37 | 4 × 4 |
| M8, M9 (each) | 10.26 | 65.3 | 6.4 | 1.31 | 1.31, 1.65 | 0.27 | 24 × 4 |
| M13 | 0.64 | 11.9 | 18.5 | 0.72 | 0.72 | 0.05 | 40 × 2.5 |
| M14 (each of 8) | 0.08 | 1.4 | 17.8 | 0.64 | 1.63 | 0.04 | 40 × 2.5 |
| M11 | 0.64 | 2.7 | 4.2 | 1.24 | 1.24 | 0.36 | 0.5 × 7 |

The input pair runs at gm/ID = 6.9 with W·L = 104 µm² each. M0, M4 and M17 keep at least 0.15 V above VDSAT at every locked corner.

## Noise

The thermal noise of a device reaches OUT roughly as sqrt(4kT·γ·gm·B), with γ near 0.6 for the PMOS and near 1.2 for the NMOS devices of this kit. At tt and 27 °C the largest terms are M6 and M7 (2.2 nA thermal and 1.6 nA flicker each), M5, M0 and M1 (about 2 nA each) and the two M9 instances (1.7 nA each). The current sources and mirrors therefore sit at gm/ID between 4 and 5, which is as low as the headroom at 3.3 V allows. The bias chain adds under 0.7 nA because VB is low-passed.

R2 is eight res_xhigh_po segments of 0.69 µm by 39.6 µm (8 × 124.9 kΩ = 1.0 MΩ). C2 is four cap_mim_m3_1 units of 17.5 µm square (2.5 pF), and the gates of M4 and M5 add about 0.36 pF. The filter corner is 1 / (2π × 1.0 MΩ × 2.85 pF) = 56 kHz, below fp.

## Distortion

The capacitor node sees a modulation index of i_pk / (2·I_B) = 10 µA / 20.5 µA = 0.49. The second harmonic at fp is about 0.11·κ·m, or 5.4% for a square-law M8 (κ = 1). This is far above the 2% row, so THD is carried as a row that is not met (see `doc/thd_study.md`).
