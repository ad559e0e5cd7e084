# Distortion against supply current

Every figure on this page belongs to commit 3c93832 (the extracted figure of attempt 1 to the sign-off run reported at 12413d1), whose sizes the block no longer has, and neither patch in `doc/thd/` applies to the present `sizes/apf.tcl`. Its conclusion that THD falls as 1/I_B does not hold for the present design, which reads about I_B^−1.29 at tt (Design review, finding U1). The row is therefore not recorded as out of reach, and the study is to be redone on the present design with the tool.

The THD row asks for at most 2% with a 20 µA peak-to-peak input at fp. In this topology the capacitor node carries the modulation index m = i_pk / (2·I_B), where 2·I_B is the tail current. The diode M8 turns that modulation into a second harmonic of about 0.11·κ·m, so THD falls only as the tail current rises. Splitting the input unequally or scaling the mirrors leaves m as it is, because the signal divides in the same ratio as the bias.

The supply row caps the tail current. The filter draws 5·I_B, and with the resistor's model coefficient every current rises 1.69 times from 27 °C to 125 °C (finding S2 in `doc/design_review.rst`). The row of 100 µA therefore allows I_B of about 11.3 µA at tt and 27 °C, against the 10.3 µA of the design.

## Attempts

Each attempt is a patch to `sizes/apf.tcl` in `doc/thd/`, applied to a copy of the repository at the commit that adds this page. The figures are from `make netlist` and `signoff sim signoff/apf.toml thd dc --schematic` in that copy, over the 15 locked corners.

| Attempt | Change | I_B at tt, 27 °C | Supply at tt, 27 °C | THD at ss_m40c | THD at tt_27c | Worst THD |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | the design as committed | 10.3 µA | 54.6 µA | 7.57% | 5.75% | 8.57% (sf_m40c) |
| 2 | R1 shortened to 18.2 µm a segment (`attempt2_tail_at_budget.patch`) | 11.3 µA | 59.7 µA | 6.77% | 5.13% | 7.61% (sf_m40c) |
| 3 | M3 one finger and M7 two fingers, so the wideband path draws I_B/2 in M3, and R1 at 16.6 µm (`attempt3_half_wideband_copy.patch`) | 12.5 µA | 59.0 µA | 6.21% | 4.67% | 6.83% (sf_m40c) |

The sign-off run after extraction gives 7.96% at worst (fs_m40c) for attempt 1.

Attempts 2 and 3 both reach about 100 µA at 125 °C once the resistor's coefficient is applied (59.7 µA and 59.0 µA times 1.69), so neither is kept. Attempt 3 also doubles the mismatch weight of M3.

## Conclusion

THD scales as 1/I_B across the three attempts (8.57%, 7.61% and 6.83% for 10.3, 11.3 and 12.5 µA). Reaching 2% at sf_m40c would need about 4.3 times the tail current of attempt 1, or a supply current near 230 µA at 27 °C, which the 100 µA row does not allow. The row is therefore out of reach with this topology and current budget, and it stays in `signoff/pending` with its best figure (6.83% on the schematic, attempt 3). Marking it `out_of_reach` is for the owner of the locked table.
