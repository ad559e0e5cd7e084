# PTAT current against the hand value

The `bias` bench prints the voltage across R1 (`vr1_mv`). It was run with `signoff sim signoff/apf.toml bias` on the extracted netlist of `apf` at commit 5e65931. R1 is 126.17 kΩ from the kit's model (two segments of 62.90 kΩ body and two 92 Ω heads, `doc/sizing.md`), and ngspice holds it there at every temperature.

The hand value is I_PTAT = m·V_T·ln(8)/R1, with m = 1.51 read once from M14's source transconductance at tt and 27 °C.

| Corner | V across R1 (mV) | I_PTAT extracted (µA) | Hand value, m = 1.51 (µA) | Difference | Hand value, m = 1 (µA) |
| --- | --- | --- | --- | --- | --- |
| tt_m40c | 63.72 | 0.505 | 0.500 | −1.0% | 0.331 |
| tt_27c | 80.95 | 0.642 | 0.644 | +0.3% | 0.426 |
| tt_125c | 105.05 | 0.833 | 0.854 | +2.6% | 0.565 |
| ss_27c | 80.86 | 0.641 | 0.644 | +0.5% | 0.426 |
| ff_27c | 81.05 | 0.642 | 0.644 | +0.2% | 0.426 |

With m taken from the device the hand value holds within 5% at every corner run. With the textbook m = 1 for bulks on VSS it reads a third low, which is finding S1.
