# Runs of the datasheet

Every figure and plot of the datasheet (`doc/datasheet.md`) comes from the runs below, made one after the other on two cores of this machine (`taskset -c 6,7`, one thread for each ngspice run), with HOME pointing at `build/home`. `make netlist layout` and the sign-off run were made at commit 5ec2985. The datasheet benches, the tail sweep and the plots were made at commit e9b1377, which changes only `doc/datasheet/tail.py`, `doc/datasheet/plots.py`, their tests and the README, so the design is the same. Nothing under `build/` is committed.

    export PATH=$PWD/build/venv/bin:$PATH HOME=$PWD/build/home OMP_NUM_THREADS=1; mkdir -p $HOME/.xschem
    taskset -c 6,7 make netlist layout
    taskset -c 6,7 signoff run signoff/apf.toml
    taskset -c 6,7 signoff sim signoff/datasheet.toml bode ac --corner tt_27c,sf_m40c,fs_27c --samples 0 --out build/datasheet/bode
    taskset -c 6,7 signoff sim signoff/datasheet.toml noise_density noise --corner tt_27c --samples 0 --out build/datasheet/noise
    taskset -c 6,7 signoff sim signoff/datasheet.toml thd_sweep thd --corner tt_27c,ff_m40c --samples 0 --out build/datasheet/thd
    taskset -c 6,7 python3 doc/datasheet/tail.py --tables build/tables \
        --predict 0.7,0.75,0.8,0.85,0.9,0.95,1,1.05,1.1,1.15,1.2,1.25,1.3,1.35,1.4,1.45,1.5 --simulate 0.75,1,1.25
    taskset -c 6,7 python3 doc/datasheet/plots.py

`build/tables` was a link to the `build/tables` folder of another working tree of this repository, which `make tables` and the core search had filled, because this one had no tables built. Every `whichwidth predict` of the sweep found its tables there and built none. `signoff/datasheet.toml` includes `signoff/apf.toml` and adds the benches `bode` (`benches/bode.sp`), `noise_density` (`benches/noise_density.sp`) and `thd_sweep` (`benches/thd_sweep.sp`), each run through `benches/res_tempco.py`.

The corners follow the present design. The bode run takes the lowest and highest fp of the sign-off run (sf_m40c and fs_27c) beside tt_27c, the THD runs take ff_m40c, the worst THD corner, and the tail sweep takes ss_125c, the worst supply corner.

## Results

| Run | Time | Key figures |
| --- | --- | --- |
| `make netlist layout` | 6 s | apf 227.42 × 219.44 µm |
| `signoff run signoff/apf.toml` | 597 s | SIGNOFF FAIL. lock, rebuilt, lef, pex, lvs and drc passed, spec open with THD alone failing (9.21% at ff_m40c, listed in `signoff/pending`), and faults 5 of 6, because the build of `r1_poly_fifth_shorter_current` failed (below). fp 479.5 to 493.8 kHz, gain error at most 0.346 dB, supply at most 70.3 µA, noise at most 7.93 nA rms, σ(fp)/fp 2.44%, 1.79% and 1.26% at tt_m40c, tt_27c and tt_125c (40 seeds). Stretch rows: area 49,987 µm², PSRR 42.5 dB and start-up 14.7 µs met, dynamic range 52.98 dB missed |
| bode and ac | 7 s | fp 479.47, 488.50 and 493.75 kHz at sf_m40c, tt_27c and fs_27c, 134 points a corner |
| noise_density and noise | 6 s | 237 points from 100 Hz to 5 MHz in `noise_density.txt` (the bench prints 235), noise bench 7.1959 nA rms at tt_27c |
| thd_sweep and thd | 54 s | THD at 2, 4, ..., 14 µA peak: 1.22 to 9.00% at tt_27c, 1.77 to 13.67% at ff_m40c |
| `doc/datasheet/tail.py` | 304 s | 17 predicted scales of R1, 3 laid out and simulated (table below) |
| `doc/datasheet/plots.py` | 2 s | four PNG files, every cross-check within 0.01% |
| `python3 benches/symbol_bench.py`, at commit 2f7663a | 5 s | PASS, on the schematic at tt_27c: fp 514.756 kHz from the bench schematic against 515.868 kHz from `benches/ac.sp` (−0.22%), gain error 0.0400 against 0.0406 dB |

The faults that were caught: M3 width halved by `spec:gain_flatness` (5.43 dB at ss_125c), R1 at half its length by `spec:fp` (689.9 kHz at fs_m40c) and by `spec:supply_current` (137.3 µA at ss_125c), the MIM plate halved by `spec:fp` (855.1 kHz at fs_27c), and the guard ring removed by the guard-ring check. `r1_poly_fifth_shorter_current` applies `tests/faults/r1_poly_fifth_shorter.patch`, which sets R1 of the sizes file to one res_xhigh_po segment of 15.59 µm and no n-diffusion, and builds with `make netlist layout`. `xschem/draw.py --check` in `make netlist` then stops with "out of date with the counts in sizes/apf.tcl: ptat_bias.sch", because nothing draws the schematic again under the patch. The fault's build in `signoff/apf.toml` was not changed here. To see whether drawing the schematic is all it lacks, an untracked copy of `signoff/apf.toml` with that fault's build set to `python3 xschem/draw.py && make netlist layout` was run as `taskset -c 6,7 signoff run signoff/faultcheck.toml --only faults` at commit 2f7663a (297 s, SIGNOFF PARTIAL). All six faults were caught, `r1_poly_fifth_shorter_current` by `spec:supply_current` at 107.5 µA at ff_125c (5 of 15 corners past 100 µA), and the copy was then deleted.

`tail.py` writes each factor's sizes file with only `set r1_l` and `set r1n_l` changed, each multiplied by the factor and put on the 5 nm grid, and runs `whichwidth predict apf SIZES --tables DIR --out DIR` on it. For each simulated factor it copies the tracked files of the project, writes the patched `sizes/apf.tcl`, and runs `make netlist layout` and `signoff sim signoff/apf.toml thd dc --corner tt_27c,ff_m40c,ss_125c --samples 0` in the copy. Every copy drew apf at 227.42 × 219.44 µm. The design point is simulated in a copy too, and it gives the figures of the sign-off run.

| R1 | R1 segments (µm) | I_B, predicted tt_27c (µA) | THD, predicted tt_27c | THD tt_27c | THD ff_m40c | Supply, predicted tt_27c (µA) | Supply tt_27c (µA) | Supply, predicted ss_125c (µA) | Supply ss_125c (µA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.75 times | 1 × 5.32 and 7 × 25.98 | 13.30 | 4.14% | 4.36% | 6.40% | 70.8 | 69.3 | 95.2 | 92.6 |
| 1 time | 1 × 7.09 and 7 × 34.64 | 10.07 | 5.46% | 6.25% | 9.21% | 53.7 | 52.7 | 72.0 | 70.3 |
| 1.25 times | 1 × 8.86 and 7 × 43.3 | 8.12 | 6.77% | 8.35% | 12.38% | 43.3 | 42.7 | 58.1 | 56.8 |

The tool reads R1's coefficient at 27 °C as 2.3 to 7.7 ppm/K over the sweep (4.8 ppm/K at the design), so every factor keeps the composition. The predicted supply current at the worst 125 °C corner (ss_125c at every factor) reaches 100 µA at I_B = 13.97 µA, where the THD estimate is 3.94%. At 0.65 times and below, `whichwidth predict` exits with status 2 because VSB of the input pair passes the 1.2 V that the tables cover (1.207 V at fs −40 °C at 0.65 times, 1.225 V at ss −40 °C at 0.5 times), so the prediction line of the plot starts at 0.7 times. These three probes were made by hand before the sweep and are not part of it.

## Cross-checks of the plot script

The plots re-read figures from the benches' own output files, and `plots.py` holds each against signoff's figure of the same run, failing beyond 1%:

| Figure | From the plotted file | From signoff |
| --- | --- | --- |
| fp at sf_m40c, tt_27c, fs_27c, from the 90-degree point of `bode.txt` | 479.47, 488.50, 493.75 kHz | the ac bench, the same |
| output noise at tt_27c, the density integrated from 100 Hz to 5 MHz | 7.1964 nA rms | the noise bench, 7.1959 nA rms |
| THD at 10 µA peak, tt_27c and ff_m40c, from `thd_sweep.txt` | 6.246%, 9.213% | the thd bench, the same |

It also fails on a predicted R1 whose coefficient lies more than 10 ppm/K from zero. The prediction line is not re-simulated by signoff. It is compared with the three simulated designs in the table above: the supply current 1.4 to 2.8% high, and the THD estimate 5 to 19% below the simulation at tt_27c.

## Tests

`build/venv/bin/python -m pytest -q tests/test_datasheet_plots.py tests/test_plots.py` passed, 41 tests in 32 s on `taskset -c 6,7`, at commit e9b1377, and again in 31 s at commit 620ab41.

## What was not run

The crossings, the schematic runs of the predictions and the Verilog-A bench were not part of these runs. They were run on the same design for `runs/crossings.md`, `runs/predictions.md` and `runs/verilog-a.md`, where `models/apf_corners.spice` was written again at commit 965274f. The 500-seed Monte Carlo was not run on this design. The THD sweep and the tail points ran only at the corners named above. Noise density was run only at tt_27c.
