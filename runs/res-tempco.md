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

## The n-diffusion segment

R1 is now res_xhigh_po in series with the kit's sky130_fd_pr__res_generic_nd__hv. Its body is a plain resistor of the model card rndiff_v5 (tc1 1.405e-3 /K, tc2 4.233e-7 /K², rsh 0.95 × 120 Ω/sq, dw −8.5 nm, tref 30 °C), so ngspice applies the coefficient itself. One 1 × 40 µm segment, run alone in ngspice 45 at tt with the combined library, read:

| Temperature | ngspice | Model card by hand, about tref 30 °C | Ratio |
| --- | --- | --- | --- |
| −40 °C | 4,070.2 Ω | 4,052.1 Ω | 1.00446 |
| 27 °C | 4,483.8 Ω | 4,464.9 Ω | 1.00423 |
| 125 °C | 5,119.4 Ω | 5,099.4 Ω | 1.00394 |

ngspice applies tc1 and tc2, but about its own reference of 27 °C instead of the card's tref, which it does not read (it warns about the card). Its resistance is therefore 0.39% to 0.45% above the card's at every temperature. The width is taken as w + 17 nm, as the card's dw gives. `benches/res_tempco.py` now scales each n-diffusion length by the card's resistance over ngspice's at the corner's temperature. `tests/test_tempco.py` runs the segment through the command at −40 °C and 125 °C and holds it within 0.1% of the hand value from the card.

## The case that guards the coefficient

With R1 of zero coefficient the case "R1 a fifth shorter", every segment of both materials cut by a fifth, no longer reaches the supply limit: the tool predicts 89.4 µA at ss_125c. It was replaced by `tests/faults/r1_poly_fifth_shorter.patch`, which draws R1 of res_xhigh_po alone, a fifth shorter than the design's R1 at 27 °C (1 × 15.59 µm). Its PTAT current then follows the poly's coefficient. The copy was laid out with `make netlist layout` at commit 5ec2985 and run at the five 125 °C corners, once through the command and once with the plain `dc` deck.

| Corner | Without the coefficient | With the coefficient |
| --- | --- | --- |
| tt_125c | 84.37 µA | 107.13 µA |
| ss_125c | 84.09 µA | 106.81 µA |
| ff_125c | 84.69 µA | 107.46 µA |
| sf_125c | 84.28 µA | 106.99 µA |
| fs_125c | 84.49 µA | 107.28 µA |

Only with the coefficient does the copy fail the 100 µA row, and `signoff run` holds this as the fault `r1_poly_fifth_shorter_current` against `spec:supply_current`. The fault above, `r1_fifth_shorter_current`, was of the earlier design and has been removed.

## What the scaling does not follow

The kit's mismatch term of the body and the parasitic capacitance of the resistor also depend on the drawn length. Both therefore follow the scaled length, so at 125 °C the R1 mismatch is about 13% larger than the drawn resistor's, and at −40 °C about 8% smaller. Process Monte Carlo, which draws rs inside ngspice, is refused by the command because the scale could not follow it.
