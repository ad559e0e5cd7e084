# Resistor coefficient in the benches

Every bench of `signoff/apf.toml` runs through `benches/res_tempco.py`. It scales each res_xhigh_po body length of the netlist under test, so that the body has the resistance that the kit's model card gives at the corner's temperature, and then runs the bench's deck on the scaled copy. The runs on this page were made at commit faba138, which is the design of `runs/crossings.md` with the new benches.

## One segment against the model equations

`tests/test_tempco.py` runs one 0.69 × 20 µm segment through the command at −40 °C and 125 °C. The hand value is two heads of 188.2 / (w_eff + 1.41) with their own coefficient, which ngspice applies, plus the body 2000 × (20 − 0.0592) / w_eff times the model card's factor.

| Temperature | Body factor | Simulated | By hand |
| --- | --- | --- | --- |
| −40 °C | 1.171957 | 73,900.9 Ω | 73,900.9 Ω |
| 125 °C | 0.780000 | 49,218.0 Ω | 49,218.0 Ω |

## The block against a hand-scaled copy

The hand-scaled copy of `runs/crossings.md` sets R1 to 15.68 µm a segment for 125 °C in `sizes/apf.tcl`. That copy was laid out with `make netlist layout` and its `dc` deck run without the command, on the extracted netlist at fs_125c. The design as committed was run through the command at the same corner (`signoff sim signoff/apf.toml dc --corner fs_125c`), which scales R1 to 15.613 µm a segment and R2 likewise.

| Run | R1 segment at 125 °C | Supply at fs_125c |
| --- | --- | --- |
| hand-scaled copy, plain deck | 15.68 µm | 89.92 µA |
| design as committed, through the command | 15.613 µm | 90.29 µA |

The two agree within 0.41%, inside the 1% asked. The difference is mostly the hand copy's longer segment. R2 carries no DC current, so its scaling does not enter the supply.

## R1 shortened by a fifth

The planted case `tests/faults/r1_fifth_shorter.patch` cuts each R1 segment from 20 µm to 16 µm. The copy was laid out with `make netlist layout` and run at the five 125 °C corners, once through the command and once with the plain `dc` deck.

| Corner | Without the coefficient | With the coefficient |
| --- | --- | --- |
| tt_125c | 88.11 µA | 111.95 µA |
| ss_125c | 87.91 µA | 111.72 µA |
| ff_125c | 88.32 µA | 112.20 µA |
| sf_125c | 88.03 µA | 111.96 µA |
| fs_125c | 88.19 µA | 111.92 µA |

Without the coefficient the copy reads about 88 µA and passes the 100 µA row, which is the miss that CI could not see before. With it every 125 °C corner fails, and `signoff run` holds this as the fault `r1_fifth_shorter_current` against `spec:supply_current`.

## What the scaling does not follow

The kit's mismatch term of the body and the parasitic capacitance of the resistor also depend on the drawn length. Both therefore follow the scaled length, so at 125 °C the R1 mismatch is about 13% larger than the drawn resistor's, and at −40 °C about 8% smaller. Process Monte Carlo, which draws rs inside ngspice, is refused by the command because the scale could not follow it.
