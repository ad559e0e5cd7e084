# Runs of the datasheet

Every figure and plot of the datasheet (`doc/datasheet.md`) comes from the runs below, made one after the other at commit 05be2fd on four cores of this machine (`taskset -c 2-5`), with HOME pointing at `build/home`. The plots were drawn at commit 14c8016, which changes only a label of `doc/datasheet/plots.py`. Nothing under `build/` is committed.

    export HOME=$PWD/build/home; mkdir -p $HOME/.xschem
    make netlist layout
    signoff run signoff/apf.toml
    signoff sim signoff/datasheet.toml bode ac --corner tt_27c,ss_m40c,ff_125c --samples 0 --out build/datasheet/bode
    signoff sim signoff/datasheet.toml noise_density noise --corner tt_27c --samples 0 --out build/datasheet/noise
    signoff sim signoff/datasheet.toml thd_sweep thd --corner tt_27c,fs_m40c --samples 0 --out build/datasheet/thd
    python3 doc/datasheet/tail.py --tables build/tables \
        --predict 15,16,17,18,19,20,21,22,23,24,25,26,27,28,29,30,31,32,33,34,35 --simulate 20.4,23.43,29.3
    python3 doc/datasheet/plots.py

`--tables` named the `build/tables` folder of another working tree of this repository, which `make tables` and the core search had filled, because this one had no tables built. Every `whichwidth predict` of the sweep found its tables there and built none. `signoff/datasheet.toml` includes `signoff/apf.toml` and adds the benches `bode` (`benches/bode.sp`), `noise_density` (`benches/noise_density.sp`) and `thd_sweep` (`benches/thd_sweep.sp`), each run through `benches/res_tempco.py`. The benches of the sign-off configuration are unchanged.

## Results

| Run | Time | Key figures |
| --- | --- | --- |
| `make netlist layout` | 5 s | apf 192.16 × 269.63 µm |
| `signoff run signoff/apf.toml` | 108 s | SIGNOFF OPEN, THD alone failing (10.0% at fs_m40c, recorded as out of reach). fp 458.8 to 554.4 kHz, gain error at most 0.389 dB, supply at most 87.0 µA, noise at most 9.08 nA rms, σ(fp)/fp 2.27%, 1.60% and 1.06% at tt_m40c, tt_27c and tt_125c (40 seeds). Stretch rows: area 51,913 µm² and dynamic range 51.8 dB missed, PSRR 43.3 dB and start-up 10.5 µs met |
| bode and ac | 6 s | fp 460.5, 499.8 and 552.7 kHz at ss_m40c, tt_27c and ff_125c, 134 points a corner |
| noise_density and noise | 5 s | 237 points from 100 Hz to 5 MHz, noise bench 7.6427 nA rms at tt_27c |
| thd_sweep and thd | 35 s | THD at 2, 4, ..., 14 µA peak: 1.17 to 8.57% at tt_27c, 1.91 to 15.81% at fs_m40c |
| `doc/datasheet/tail.py` | 152 s | 24 predicted R1 lengths, 3 laid out and simulated (table below) |
| `doc/datasheet/plots.py` | 4 s | four PNG files, every cross-check within 0.01% |

The sign-off run at commit 54210ff, before the datasheet benches were added, gave the same table of rows.

`tail.py` writes each length's sizes file with only `set r1_l` changed and runs `whichwidth predict apf SIZES --tables DIR --out DIR` on it. For each simulated length it copies the tracked files of the project, writes the patched `sizes/apf.tcl`, and runs `make netlist layout` and `signoff sim signoff/apf.toml thd dc --corner tt_27c,fs_m40c,ff_125c --samples 0` in the copy. The design point is simulated in a copy too, and it gives the figures of the sign-off run.

| R1 segment (µm) | I_B, predicted tt_27c (µA) | THD, predicted tt_27c | THD tt_27c | THD fs_m40c | Supply, predicted tt_27c (µA) | Supply tt_27c (µA) | Supply, predicted ff_125c (µA) | Supply ff_125c (µA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 29.3 | 8.01 | 6.87% | 7.92% | 13.45% | 42.5 | 42.9 | 69.8 | 70.3 |
| 23.43 | 9.98 | 5.51% | 5.97% | 10.00% | 52.8 | 53.1 | 86.9 | 87.0 |
| 20.4 | 11.43 | 4.81% | 5.04% | 8.40% | 60.5 | 60.5 | 99.6 | 99.2 |

The predicted supply current at the worst 125 °C corner (ff_125c at every length) reaches 100 µA at I_B = 11.47 µA, where the THD estimate is 4.79%. Below 15 µm, `whichwidth predict` exits with status 2 because VSB of the input pair passes the 1.2 V that the tables cover (at a 125 °C corner from 14 µm down), so the prediction line of the plot ends at 15 µm.

## Cross-checks of the plot script

The plots re-read figures from the benches' own output files, and `plots.py` holds each against signoff's figure of the same run, failing beyond 1%:

| Figure | From the plotted file | From signoff |
| --- | --- | --- |
| fp at ss_m40c, tt_27c, ff_125c, from the 90-degree point of `bode.txt` | 460.50, 499.77, 552.68 kHz | the ac bench, the same |
| output noise at tt_27c, the density integrated from 100 Hz to 5 MHz | 7.6432 nA rms | the noise bench, 7.6427 nA rms |
| THD at 10 µA peak, tt_27c and fs_m40c, from `thd_sweep.txt` | 5.967%, 9.996% | the thd bench, the same |

The prediction line is not re-simulated by signoff. It is compared with the three simulated designs in the table above: the supply current within 1%, and the THD estimate 5 to 13% below the simulation at tt_27c.

## What was not run

The 500-seed Monte Carlo, the crossings and the schematic runs were not repeated; the datasheet cites them from `runs/mc500.md` and `runs/crossings.md` with their commits. The THD sweep and the tail points ran only at the corners named above. Noise density was run only at tt_27c.
