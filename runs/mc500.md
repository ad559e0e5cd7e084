# Monte Carlo with 500 seeds

`make mc500` (`signoff sim signoff/apf.toml ac --samples 500`) was run outside CI on the extracted netlist of `apf` at commit 5e65931, on four cores in about four minutes. The 40-seed figures are from the sign-off run in `runs/signoff.md`.

| Corner | σ(fp)/fp, 500 seeds | σ(fp)/fp, 40 seeds | fp over the 500 seeds (kHz) |
| --- | --- | --- | --- |
| tt_m40c | 2.02% | 1.58% | 473.5 to 536.5 |
| tt_27c | 1.50% | 1.11% | 478.3 to 524.4 |
| tt_125c | 1.09% | 0.92% | 480.3 to 514.8 |

All three meet the 3% row. The 40 fixed seeds read low against the 500 at every temperature, by about a fifth at tt_m40c, so the CI figure alone leaves less margin than it shows. The Pelgrom sum of `doc/sizing.md` (1.94% at tt and −40 °C) lies between the two.

The gain-flatness row is judged without mismatch. Across the 500 seeds the gain error reaches 0.75 dB at tt_m40c and 0.58 dB at tt_27c, from the 100 Hz edge, so a share of real parts would miss 0.5 dB. This is not a row of the specification and is noted here only.
