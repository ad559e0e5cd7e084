# whichwidth

whichwidth is a Python sizing tool for the SKY130 analog block catalogue. It turns a block's design equations and a noise budget into device sizes, writes them into xschem schematics and Magic layout scripts, and shows on real blocks that its predictions hold in ngspice and after extraction.

The first block is `apf`, a resistor-less current-mode first-order all-pass filter with its PTAT bias, at 3.3 V with the kit's nfet_g5v0d10v5 and pfet_g5v0d10v5, a 20 pF cap_mim_m3_1 and a bias resistor R1. R1 is no longer res_xhigh_po alone as the request names it: it is res_xhigh_po in series with the kit's n-diffusion resistor sky130_fd_pr__res_generic_nd__hv, shared so that its first-order temperature coefficient is zero at 27 °C. With res_xhigh_po alone the PTAT current rose 2.45 times from −40 °C to 125 °C, which put fp outside the window at four crossings of the resistor and MIM corners. With the zero-coefficient mix it follows V_T alone and every crossing meets its rows after extraction (Crossings study of the bias temperature law). Its response is 1 − 2·LPF, T(s) = ½·(sC − gmp)/(sC + gmn), and its phase falls from 180 degrees to 0 through the pole frequency. The specification table is `signoff/apf.limits.toml`.

## Quick start

On a fresh machine with the tools below, two commands are enough:

    make          # makes build/venv, installs the package into it, writes the netlists, layouts and the compiled model
    make test     # runs the tests

`make signoff` then judges what was built. CI (`.ci/run`) runs all three and prints the open items.

The package and its test tools are installed, editable, into a virtual environment of this checkout's own in `build/venv`, never into the Python that is first on PATH, because on a shared machine an editable install there would repoint another checkout's. `make` creates it with the `python3` on PATH (set `BASE_PYTHON` to choose another), and every make target and `.ci/run` run from it, with `build/venv/bin` first on PATH, so that the benches that signoff starts as `python3` use it too. To run the commands of this page by hand, put it on PATH first:

    export PATH=$PWD/build/venv/bin:$PATH

## Sizing tool

The first stage of whichwidth builds gm/ID tables of nfet_g5v0d10v5 and pfet_g5v0d10v5. One ngspice process per corner and temperature loads the kit once, sweeps VGS at twelve lengths from 0.5 to 20 µm, ten VDS and four VSB values, and runs a noise analysis at every saturated point:

    make tables                                    # tt, ss, ff, sf and fs at 27 C into build/tables
    whichwidth tables --corners tt --temps 27,125  # any other set, with --jobs, --devices and --plots
    whichwidth tables --corners ss --temps -40 --devices nfet --width 1 --lengths 14 --dc-only
    whichwidth tables --show build/tables/nfet_tt_27.npz

The third line builds the table of one finger width and length without the noise analyses, as the sizing stages read them. A table is rebuilt only when the kit's model files, the sweep or the builder change. The build of the five corners at 27 °C takes about 6.5 minutes on two cores (`runs/tables-benchmark.md`), and CI runs it. Each ngspice run prints a line as it starts, with the number of its tables among those of the build, the device, the corner, the finger width and the lengths. Two runs can build into one tables folder at once, because each sweeps in a work folder of its own under `.work` and removes only that folder.

You can read one bias point from a table by gm/ID, L, VDS and VSB:

    whichwidth lookup build/tables/nfet_tt_27.npz --gm-id 8 --length 2 --vds 1.2

It prints the table's finger width, and then VGS, ID per µm of width, gm/gds, fT, VDSAT, the white and 1/f drain-noise densities per µA and gamma, one `name = value unit` line each (for example `ft = 3.61697e+08 Hz`). A point outside the table exits with status 2 and names the range. A missing table exits with status 2 and names the `whichwidth tables` command that builds it.

The block follows the filter and PTAT bias of the reference paper, "New CMOS-based Resistor-less Current-mode First-order All-pass Filter Using only Ten Transistors and One External Capacitor". Before the tool takes anything from it, you can have it recompute the paper's design example from the figures in `blocks/apf_paper.toml`, each of which names its section or table:

    whichwidth paper

It prints each recomputed figure beside the quoted one. A figure within 1% agrees. Outside that, a figure recomputed through the tool's own equations (fp from gmp over 2π·C in each row of Tab. 3, the PTAT current from −40 °C to 125 °C, the power of Tab. 1) is marked "compared only", and one that is plain arithmetic on the paper's figures is marked "inconsistent" and explained in a line of its own, as the quoted 1σ of 40.5 kHz being 0.08% is. It also holds the block's ratios M9/M8 and M4/M5 against the aspect ratios of Tab. 2. A paper file with a figure that is missing or not a number ends with exit status 2. `doc/sizing.md` gives the table.

The sizing stages read `blocks/apf.toml`, which holds what a designer asks of the block: fp, C, the input amplitude, the supply, the band, the shares of each limit that the predictions may use, the extraction allowance on d1, the ratios of the topology, the bias rules and the sizes that the tool takes as drawn (the capacitor units, the PTAT core's unit devices, the VCG stack and the start-up). The limits themselves are read from `signoff/apf.limits.toml`.

    whichwidth size apf --write                  # size, and render sizes/apf.tcl from templates/apf.tcl.j2
    whichwidth size apf                          # the same into build/sizes/apf.json and apf.tcl only
    whichwidth predict apf sizes/apf.tcl         # the predictions of sizes already chosen

The tool sizes the whole block. The search of the core works group by group (the input pair, the tail with M5 and M11, each wideband mirror, M8 with M9, and the VCG stack): for the group it takes every finger width of `[search]`, every length and every finger count that a gm/ID of the grid gives, ranks these by the group's own integrated output noise, and takes the quietest that meets fp after extraction, the gain error over the band, the supply current at 125 °C with the resistor's coefficient, the noise, the room above VDSAT at ss and ff, −40 and 125 °C and 3.0 and 3.3 V, the wideband poles and σ(fp)/fp. A design that misses is mended first, from candidates taken along the whole range of noise. M8 and M9 are sized again after any other group changes, because they set fp. Passes repeat until one changes nothing.

The result must not depend on where the search begins, so it starts from every start in `[search] starts` (each sets every core device to one gm/ID, length and finger width) and keeps, of the designs that meet every budget, the one of least output noise. `whichwidth/search.py` holds this machinery and knows no device of the filter; `whichwidth/apf.py` hands it the groups, candidates and constraints. The JSON report says for each start whether its design meets every budget, or else its worst shortfall. The finger widths must each lie strictly inside one of the kit's width bins, which the tool reads from the binned models of the kit (nfet: 1 to 3, 3 to 5, 5 to 7, 7 to 15, 15 to 20 and 20 to 1010 µm among others, pfet: 1 to 3, 3 to 7, 7 to 15 and so on), with at most one width in a bin, because each bin has its own parameters and a table is exact only at its own finger width. The model files of this kit hold 1 to 3 µm as one bin of each device and 7 to 15 µm as another, and 3 to 7 µm as one bin of the pfet, so the search uses nfet fingers of 2, 4, 6, 10 and 17.5 µm and pfet fingers of 2, 5, 10 and 17.5 µm. `[search] most_fingers` keeps each row of the layout short.

The copy ratio of the tail to M11 sets the PTAT current. Once the core is sized with M14 and the PMOS copies at their largest counts, the tool chooses, from the counts that the block lists, the count n of M14's units and the fingers of the PMOS copies (M15, M16, M12 and M17) of least gate area with which the design meets every budget, because these set the share of the bias in σ(fp)/fp. R1 is sized from I = m·V_T·ln(n)/R1 with m read from M14's table at its bias, and it is then trimmed until the PTAT core solved from the tables carries the target current. Its materials and their widths are `[bias] r1_materials` and `r1_widths`, res_xhigh_po, sky130_fd_pr__res_generic_nd__hv or both. With both, the tool shares R1 between them so that its first-order coefficient at 27 °C is `r1_coefficient_ppm` (ppm/K), from each material's coefficient in the kit's model card. Each material is drawn as straight segments whose length comes from the kit's model with its effective width (and, for res_xhigh_po, its heads), the res_xhigh_po ones as `r1_*` and the n-diffusion ones as `r1n_*` in the sizes file, and either count may be zero. The report gives each material's share, R1's coefficient and the area of its segment bodies at a 0.5 µm pitch (the drawn R1, with its contacts and spacing, is about 1.5 times that). The supply budget is held at the low-R hot crossing, each 125 °C corner with the kit's low resistor corner, and the report gives how much more that crossing draws than its nominal corner. R2 is sized for the corner of the VB low-pass with C2 and the gates of M4 and M5.

With the tables built, the search of the core and the bias took 274 s on one core and judged 5,036 designs (`runs/search-benchmark.md`), and a design is judged about 29 times a second. A block file with a `core` line that names a sizes file (such as the hand core in `tests/cases/hand_core.tcl`) keeps that core and sizes only the bias around it.

`size` and `predict` print each device's gm/ID, L, W per finger, fingers and instances, the operating point at tt and 27 °C, the predictions there, and a table with one row for every locked corner: fp, the gain error at 100 Hz and at 5 MHz, I_PTAT, I_B (the current of M5), the supply current, the output noise and the least room above VDSAT with its device, all on the schematic with the resistor coefficient. The JSON report holds that table as `corners`, and the PTAT current, the tail current, VB and the supply current at tt and 27 °C and at every −40 °C and 125 °C corner as `bias`.

    whichwidth predict apf sizes/apf.tcl --crossings   # adds the corners of signoff/crossings.toml

`--crossings` adds a second table for the corners of a crossings file (default `signoff/crossings.toml`), with their supply and the corners of their resistors and capacitors, which the tool reads from the kit's parameter files. fp and the gain error there carry the extraction allowance of the block file, because `make crossings` runs on the extracted netlist. The JSON holds them as `crossings`.

Each predicted figure is held against its row of the specification: fp on the schematic and with the extraction allowance, the gain error over the band, the supply current at every corner printed, the output noise, σ(fp)/fp at each mismatch corner and the THD estimate. A line with a figure past its row ends with `MISSED`, and the run ends with a summary of the missed rows. Each row there names the row of the pending list (the block file's `pending`, here `signoff/pending`) that carries it, or says that it is not in the list. The key of a row is `apf:spec:ROW` (for example `apf:spec:thd`), and a row of the list carries it when its key matches, where `*` matches anything and `NAME:CHECK` carries all of its items. The JSON report holds the same as `spec_rows` and `missed_rows`. A missed row, carried or not, leaves the exit status at 0, because `size` and `predict` predict and do not sign off. `signoff run` gives the verdict.

A budget that no size meets ends with exit status 2 and the smallest shortfall, as does a missing or garbled block, core, sizes, template or pending file, a finger width of `[search]` on an edge of the kit's width bins or outside them, two widths in one bin, a search limit (`passes`, `checks` or `most_fingers`) of zero, a garbled start, a template that asks for a size that the sizer does not produce, an n or R1 outside what the kit, the block's segment rules and the supply budget allow, an R1 material that the kit lacks or that the layout does not draw, a target coefficient that no share of the two materials reaches, a corner that the kit does not have, or a device outside its table. An fp target outside the fp row of the specification is refused in the same way, and so is an `--out` or `--plots` folder, or with `--write` the folder of the sizes file, in which no file can be written. These are checked before any table is built. A kept core whose fp after extraction lies outside the target's tolerance is refused before the bias is chosen, because R1 is trimmed to the same PTAT current for every choice of the bias. A run that ends with exit status 2 leaves `sizes/apf.tcl` as it was, and `--write` replaces the file whole and keeps its mode (0644 for a new file). `--plots` draws the noise per µA of supply against gm/ID of each group and the predicted Bode plot beside the schematic's in ngspice.

The first `size` run builds the tables that the search reads (a full table of every finger width of `[search]` at tt and 27 °C with noise and at six other corners without) and then the tables with noise, swept at each device's own length, that the predictions at every locked corner read, in one ngspice run each. `--jobs` sets how many of these run at a time, each on one thread. `runs/search-benchmark.md` gives their cost. Later runs reuse the tables.

`--plots` draws into `plots` under the `--out` folder, or into the folder that follows it. With `predict`, give it after the sizes file, which it would otherwise take as its folder. It first builds the tables that its curves read and that the sizing may not, such as the nfet at 1 µm fingers over every length for the tail. The noise plot has no panel for the VCG stack, whose noise the predictions do not carry to OUT. The Bode plot runs the schematic's `bode` bench in ngspice under the `--out` folder. `tests/test_plots.py` draws the noise plot from the trimmed tables in `tests/cases/tables`, and both plots from `build/tables` with ngspice.

`sizes/apf.tcl` is rendered with Jinja2 and must not be edited. Its second line names the command that renders it, and `tests/test_predictions.py` fails when the committed file differs from a fresh render of the committed block with the tables. After a render, run `python3 xschem/draw.py` so that the schematics carry the new instance counts; `make` refuses schematics whose counts differ from the file. `doc/sizing.md` is the tool's report on the design beside the hand calculation, and `runs/predictions.md` holds the errors against ngspice.

The predictions are held against the schematic at every locked corner. `signoff/predictions.toml` adds `benches/op.sp`, which prints the operating point of every core device, the bias currents and the inner node voltages, and `benches/bode.sp`, which writes the response for the plot, to the benches of `signoff/apf.toml`:

    signoff sim signoff/predictions.toml op ac dc noise --corner tt_27c,ss_m40c --schematic --samples 0 --out build/predictions

Each figure is then `BENCH.NAME` (for example `op.gm_m8_us` or `ac.fp_khz`). `whichwidth/ngspice.py` runs the same command on a copy of the project with any sizes file and returns these figures, and it raises on a netlist error, a failed bench, a line of signoff's output that it cannot read, or a figure that is missing or not a number. A row that the schematic misses is returned, not raised, so that its figures can still be compared. `tests/test_predictions.py` holds gm of every core device, fp, I_B, the supply current and the noise within 5% of ngspice, and each gain-error edge within 0.05 dB, at all 15 locked corners for the hand sizes and for the tool's. `runs/predictions.md` gives the table.

Two runs are kept outside CI because they take longer or use corners that the specification does not lock:

    make crossings   # the dc and ac benches at the crossings of signoff/crossings.toml, beside the tool's predictions
    make mc500       # the ac bench with 500 mismatch seeds at the three typical corners

`benches/coefficient_sweep.py` sizes the bias around a core for R1 of each coefficient given and predicts fp at every crossing, which is how the study of the temperature law chose its attempts:

    python3 benches/coefficient_sweep.py -- 0 100 200 400

The attempts themselves are variants of the block file under `blocks/` (`apf_r1_zero.toml`, `apf_r1_flat.toml` and `apf_r1_ndiff.toml`). A variant names its base block file, changes keys of its sections and may name a core to size the bias around. It renders only into `--out`, never over `sizes/apf.tcl`, and a variant of a variant, an unknown section or key, or a garbled file ends with exit status 2. Crossings study of the bias temperature law (`doc/crossings_study.md`) gives the attempts and their runs.

`make crossings` ends with a table of every crossing, fp, the gain error over the band and the supply current of ngspice beside the tool's, printed by `benches/crossings_table.py` from the run's logs and the JSON of `whichwidth predict --crossings`. The script exits with status 2 and names the file on a missing or garbled file, a crossing that the run left no log of, or a figure that is not a number.

After `make mc500` you can count the seeds whose gain error passes 0.5 dB:

    python3 benches/gain_yield.py build/mc500 --samples 500 --corner tt_m40c,tt_27c,tt_125c

Their results, and the figures of the sign-off run, are reported in `runs/`.

## Datasheet

`doc/datasheet.md` is the block's datasheet for a designer who places it: its ports and pins, the specification table at every locked corner, the Monte Carlo figures, the Bode plot, the output noise density, THD against the input amplitude and the trade of THD against supply current over the tail current. Its plots are drawn by `doc/datasheet/plots.py` from the runs of `signoff/datasheet.toml`, which adds the noise density and THD sweep benches to the sign-off configuration, and of `doc/datasheet/tail.py`, which predicts and simulates the block with R1 scaled by a list of factors. It scales the segment length of both of R1's materials (`r1_l` and `r1n_l`) by the same factor, so that R1 keeps its composition and its zero coefficient at 27 °C, and exits with status 2 on a factor outside 0.25 to 4, a garbled list, or a sizes file without exactly one line of each length. `runs/datasheet.md` lists the commands and their commit. After those runs you redraw the four PNG files in `doc/datasheet/` with

    python3 doc/datasheet/plots.py

which exits with status 2 and names the file on a missing run folder or file, a line that it cannot read, or a bench file that disagrees by more than 1% with signoff's figure of the same run.

## Tools

| Tool | Used for |
| --- | --- |
| ngspice 45 | every simulation, with `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` |
| xschem | the schematics and their netlists (`make netlist`) |
| Magic | the layouts (`make layout`), extraction and LEF |
| OpenVAF | the Verilog-A model (`make models`) |
| Netgen | LVS, run by `signoff` |
| KLayout | the kit's DRC deck, run by `signoff` |
| signoff | the project's sign-off command |
| Python 3.11 with venv and pip | the whichwidth package and pytest, in `build/venv` |

`PDK_ROOT` must point at the folder that holds `sky130A`. The Python packages come from PyPI by name: numpy and matplotlib for the tables and plots, jinja2 for the rendered sizes file, pytest for the tests and klayout for the guard-ring check, all served there. The noise integration uses `numpy.trapezoid`, so numpy must be 2.0 or later.

## Sign-off

`signoff run signoff/apf.toml` runs the kit's DRC and LVS, extracts parasitics, runs the benches in `benches/` at every locked corner and the Monte Carlo seeds, holds each figure against the specification table and plants the faults listed in `signoff/apf.toml`. The project writes no check of its own for anything that the command judges.

ngspice 45 ignores the temperature coefficient of the res_xhigh_po body, because the kit writes the body as an expression of its own voltage. Every bench is therefore run through `benches/res_tempco.py`, which signoff calls once for each corner and sample. It reads the corner's sheet resistance and the model card's coefficient from the kit files that signoff's header includes, scales every res_xhigh_po body length of the netlist so that the body has the model card's resistance at the corner's temperature, and runs the bench's deck on that copy. ngspice does apply the n-diffusion resistor's coefficient, because its body is a plain resistor, but it takes the card's tc1 and tc2 about its own reference of 27 °C instead of the card's tref of 30 °C. The command therefore also scales each n-diffusion length by the ratio of the two, about 0.996. It prints `res_body_scale` beside the bench's own figures (0.780 at 125 °C and 1.172 at −40 °C with nominal resistors) and exits non-zero when ngspice reports an error. You can run a bench by hand in the same way:

    signoff sim signoff/apf.toml dc --corner tt_125c

The checks of this scaling, and the comparison of one corner with a hand-scaled copy, are in `runs/res-tempco.md`.

You can also simulate the block through its symbol. `xschem/apf_tb.sch`, which is hand-written unlike the cell schematics, places `xschem/apf.sym` between the ideal sources of `benches/ac.sp` and holds the same measurements at tt and 27 °C. `make netlist` writes it as a top-level deck, with the subcircuits below it, to `build/netlist/apf_tb.spice`. After `make netlist` you can hold its run against the ac bench:

    python3 benches/symbol_bench.py

It runs the deck and `signoff sim signoff/apf.toml ac --corner tt_27c --schematic` under `build/symbol_bench`, and prints the fp and the gain error of both. It exits 0 when fp is within 0.5% and the gain error within 0.02 dB of the ac bench, 1 when either is past its limit, and 2 when the netlist, ngspice or a figure is missing or a figure is not a number. The deck runs without the resistor scaling, so it reads fp 0.23% low at 27 °C (`runs/symbol-bench.md`).

Read only its last line as the verdict:

| Last line | Meaning |
| --- | --- |
| SIGNOFF PASS | every check passed; only this is signed off |
| SIGNOFF OPEN | everything that failed is listed in `signoff/pending`; the block is not signed off |
| SIGNOFF PARTIAL | `--only` left checks out |
| SIGNOFF FAIL | a check failed that is not listed; CI fails |

`make layout` also writes the LEF abstract of `apf` to `build/lef/apf.lef` in the same Magic session that draws the layout, because Magic keeps the class and use of the ports only there. Its pins are the metal 3 feet of IN, OUT, VDD and VSS at the bottom edge, and all other metal is obstruction. The copy in `lef/apf.lef` is committed, and signoff's `rebuilt` check fails when it differs from the built file, so after a layout change you copy the built file to `lef/` and commit it with the change.

Extraction here has no substrate coupling, so the project checks its bias guard ring with its own script, which signoff runs as one of the faults:

    python3 checks/guard_ring.py build/gds/ptat_bias.gds ptat_bias

It prints "guard ring present" and exits 0, or prints "guard ring missing" with the reason and exits 1. Bad input exits 2.

`signoff/pending` holds every row of the specification that is not met yet and every part of the first release that is not built yet, each with its reason. No release is cut while it holds a row.

## Verilog-A model

`models/apf.va` is a behavioural model of the block for system simulation, the module `apf_va` with the ports IN, OUT, VDD and VSS. It carries the small-signal circuit that the tool solves: the input admittance of the pair at IN, the wideband path through the two mirror poles, the low-pass path on the capacitor node, the coupling of IN onto VB through the tail with R2 and C2 behind it, and the output conductance. VDD draws the predicted supply current as a constant, and OUT carries the predicted output noise as white, 1/f and low-pass shaped parts. The model is linear, so it gives no distortion and no headroom limit.

Its parameters come from the tool's solution of the extracted block at each corner, written as one `.model` card a corner into `models/apf_corners.spice`:

    whichwidth model apf sizes/apf.tcl --out models/apf_corners.spice

The file is generated and must not be edited. Every card takes its noise from the tool's solution at its own corner, and a corner where the tables give a device no noise stops the command with exit status 2. `make models` compiles the model with OpenVAF into `build/models/apf.osdi`, and a missing or garbled source, one that declares no `apf_va`, or a failed compilation stops the build. In ngspice you load it and place the card of a corner:

    .include models/apf_corners.spice
    nfilter in out vdd 0 apf_va_tt_27c
    .control
    pre_osdi build/models/apf.osdi
    ...

`benches/verilog_a.py` holds the model against the transistor bench after extraction, with the resistor coefficient, at tt_27c, ss_m40c and ff_125c. It runs the model's own deck and `signoff sim signoff/predictions.toml ac bode` and exits 1 unless fp lies within 5% and the gain within 0.2 dB at every frequency from 100 Hz to 5 MHz, and 2 when a run fails or a figure is missing:

    python3 benches/verilog_a.py

`tests/test_verilog_a.py` runs it, checks that the compiled model follows the tool's response, and that the committed cards of those three corners equal a fresh write. `runs/verilog-a.md` gives the figures.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `whichwidth/` | the package: the gm/ID tables and their lookup (`tables.py`, `lookup.py`), the machinery that every block reuses (`library.py`, `noise.py`, `search.py`, `kit.py`, `sizes.py`, `block.py`), the apf and bias equations (`apf.py`, `bias.py`), the rendering of the sizes file (`render.py`), the recomputation of the paper's example (`paper.py`), the reports and plots, and `ngspice.py`, the schematic run for the predictions |
| `blocks/` | `apf.toml`, what a designer asks of the block, the variants `apf_r1_*.toml` of the crossings study, and `apf_paper.toml`, the figures of the reference paper's example |
| `sizes/` | `apf.tcl`, the one parameter file read by the schematics and the layout scripts, rendered by whichwidth |
| `templates/` | `apf.tcl.j2`, the Jinja2 template of that file |
| `xschem/` | schematics, symbols, the netlist script and `apf_tb.sch`, the bench schematic of the symbol |
| `layout/` | Magic Tcl scripts that draw each cell from `sizes/apf.tcl` and write the LEF of `apf` |
| `lef/` | `apf.lef`, the block's LEF abstract as `make layout` writes it |
| `models/` | `apf.va`, the Verilog-A model, and `apf_corners.spice`, its parameter cards of every locked corner |
| `benches/` | ngspice testbenches (the datasheet's own are `noise_density.sp` and `thd_sweep.sp`), `res_tempco.py` that runs them with the resistor coefficient, `gain_yield.py` for Monte Carlo runs, `symbol_bench.py`, which holds the bench schematic against the ac bench, `verilog_a.py`, which holds the Verilog-A model against the transistor bench, and `coefficient_sweep.py`, which predicts fp at the crossings over R1's coefficient |
| `checks/` | `guard_ring.py`, the KLayout check that the bias core has its closed substrate ring |
| `signoff/` | `apf.toml`, the locked limits, `pending`, and the crossings, predictions and datasheet configurations |
| `tests/` | pytest, with `cases/`, `fixtures/` and `faults/` (deliberate test bugs applied to copies) |
| `doc/` | the hand sizing, the design review table, the THD study, the crossings study of the bias temperature law and the datasheet, `datasheet.md`, with its plots and their scripts in `datasheet/` |
| `runs/` | short reports of the runs that produced figures |

Everything that is built goes into `build/`, which is never committed, and neither are GDS, waveforms or extraction output. The one built file that is committed is the LEF, as `lef/apf.lef`.
