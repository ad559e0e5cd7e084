# gm/ID table build

The tables stage runs one ngspice process per corner and temperature. It loads the kit once, sweeps VGS from 0 to 3.3 V in 10 mV steps for twelve lengths of both devices (0.5 to 20 µm, W = 5 µm) at ten VDS and four VSB values, and runs a `noise` analysis at every bias point where at least one device is saturated. One table holds 158,880 points per device, of which about 121,000 are saturated and carry noise.

The build was timed on the working tree on top of commit fa99745, with the tables stage not yet committed, on this 8-core machine at a load average near 1.

| Run | Cores | Wall time | ngspice time per corner |
| --- | --- | --- | --- |
| tt, ss, ff, sf, fs at 27 °C, `--jobs 2` | 8 | 365 s | 112 to 128 s |
| the same under `taskset -c 0,1` | 2 | 376 s | 114 to 134 s |

The commands were:

    python3 -m whichwidth tables --corners tt,ss,ff,sf,fs --temps 27 --jobs 2 --out build/run_tables/bench2 --plots build/run_tables/bench2/plots --per-point 10
    taskset -c 0,1 python3 -m whichwidth tables --corners tt,ss,ff,sf,fs --temps 27 --jobs 2 --out build/run_tables/bench3 --plots build/run_tables/bench3/plots

`make tables` runs the same build into `build/tables`.

## First size run

A first `whichwidth size apf` into an empty tables folder builds 68 tables of one device each, all at one finger width and length and 62 of them without noise. It was run at commit 45c590c on this 8-core machine, shared with other work at a load average near 3:

    whichwidth size apf --jobs 2 --tables build/tables_first --out build/size_first

| Run | Tables | Wall time | Sizing with the tables built |
| --- | --- | --- | --- |
| `--jobs 2`, empty tables folder | 68 | 190 s | 34.3 s |

The rendered `apf.tcl` equals the committed `sizes/apf.tcl`.

Since commit 42381fb `size` also predicts every locked corner, so it builds a second set of 96 tables with noise after the sizing, and the noise analyses of every table run at every fourth gate voltage only. The same command was run at commit 58420b3 on two cores (`taskset -c 2,3`) while a CI run used two others:

| Run | Tables | Wall time | Sizing with the tables built |
| --- | --- | --- | --- |
| `--jobs 2`, empty tables folder | 68 and 96 | 460 s | 37.6 s, in a second run on the built tables |

The rendered `apf.tcl` again equals the committed `sizes/apf.tcl`. The time of the sizing is taken from a second run, because at 58420b3 the first one still counted the build of the 96 tables in its figure, which the command no longer does.

## One model load per point

`--per-point 10` ran ten grid points of the nfet at tt, 27 °C, each in its own ngspice process that loads the kit and runs the operating point and the noise analysis of one device, in the same run as the full build.

| Build | ngspice time per point |
| --- | --- |
| one process per corner | 0.378 ms |
| one process per point | 2.48 s |

The ratio is about 6,600, so building the same ten tables one point at a time would take about 550 hours on two cores.

## CI

The full 27 °C build takes about 6.5 minutes on two cores, so it fits in CI with the rest of CI at about 3 minutes and a limit of 60. You can run it with `make tables`.

## Threads

ngspice 45 starts two OpenMP threads unless `num_threads` is set, whatever `OMP_NUM_THREADS` holds, and during a noise analysis the second thread only spins. The builder therefore appends `set num_threads=1` to the copied `.spiceinit`. A tt sweep at two VDS values took 9.4 s at 164% CPU without it and 7.8 s at 99% CPU with it.

## Width scaling

The tables store values per µm of one 5 µm finger. The kit bins both devices by finger width (W/nf), so a device of several 5 µm fingers reads exactly from the table. For other finger widths, the values at equal gm/ID (5 to 15 /V, VDS 1.2 V, tt, 27 °C) compare as follows with the 5 µm table.

| Device, finger width 1 to 20 µm | ID/W and fT | white noise per µA | 1/f noise per µA | gm/gds |
| --- | --- | --- | --- | --- |
| pfet, L 1 and 4 µm | 0.90 to 1.10 | 0.99 to 1.01 | 0.92 to 1.09 | 0.92 to 1.02 |
| nfet, L 1 µm | 0.94 to 1.22 | 0.97 to 1.12 | 0.96 to 1.17 | 0.34 to 0.78 |
| nfet, L 4 µm | 0.77 to 1.02 | 0.89 to 1.00 | 0.82 to 1.01 | 0.37 to 0.69 |

Width scaling is adequate for the pfet, within 10%. For the nfet, current, fT and noise hold within 5% only for fingers of 5 µm and wider at L = 4 µm, and move by up to 23% elsewhere. The nfet's gm/gds does not scale at all: it is highest at exactly 5 µm and falls to a third of that at 1 µm fingers (the finger width of M4, M5 and M11). The test `test_nfet_gain_holds_at_narrow_fingers` records this as an expected failure, and the sizing stage should either sweep the finger widths it uses (the sweep's `width`) or check gds-critical devices directly.

## Interpolation

Within one curve the lookup follows ln ID on a cubic whose slopes are the simulated gm/ID, so a point between VGS steps reads within 0.5% of the 10 mV table even from the trimmed 25 mV table. Between swept lengths and VDS values, the kit's length bins and the drain conductance make interpolation coarser. The errors below are at gm/ID 5 to 15 /V in saturation, for a length left out of the full tt table and read back by interpolation, and for VDS read between swept values against a sweep in 0.1 V steps.

| Read between | ID/W | gm/gds | noise per µA |
| --- | --- | --- | --- |
| lengths from 1.5 µm up | up to 15% | up to 29% | up to 11% |
| lengths 0.75 and 1 µm | up to 20% | up to 87% | up to 18% |
| the ten VDS values | 0.5% | 12% | 2% |
| five VDS values (0.2, 0.6, 1.2, 2.0, 3.0 V) | 3.5% | 46% | 8% |

The builder therefore sweeps ten VDS values. A length that a design uses should be added to the sweep, and the test `test_nfet_gain_between_swept_lengths` records the length case as an expected failure.

## Noise near triode

Points with VDS below VDSAT + 0.1 V carry no noise. With the margin removed, 48 of 1,992 nfet points of a test sweep had negative thermal noise, every one of them in triode. None of the saturated points of the full build did.
