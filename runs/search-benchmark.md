# Speed of the core search

The sizer judges a design by solving its operating points at tt and 27 °C, at the four headroom corners at 3.3 and 3.0 V, at the pole corner with every finger its own device and at the three mismatch corners, all from the gm/ID tables, and then its response, noise and mismatch. The search of the core judges thousands of designs, so each lookup was made fast before the search was made global: every table curve keeps its cubics as polynomials and solves them by bracketed Newton steps, repeated requests are answered from memory, the kit's parameters and threshold shifts are read once, and the 90° crossing of the response is found on a coarse grid first.

## Designs judged per second

`benches/search_speed.py` judges the committed sizes and each of 18 designs with one core device's fingers one fewer or one more, all constraints of each, and then sizes the bias around the hand core. Both runs used the same sizes (the tool's sizes of commit 6098927, `tests/cases/tool_sizes_6098927.tcl`) and the same tables, one core each, at the same time on this 8-core machine:

    # at commit 6098927, in a scratch clone
    taskset -c 6 python benches/search_speed.py --tables /work/main/build/tables
    # on the working tree of this change
    taskset -c 7 python benches/search_speed.py --tables build/tables --sizes tests/cases/tool_sizes_6098927.tcl

| Measure | 6098927 | this change |
| --- | --- | --- |
| designs judged per second | 3.7 | 28.7 |
| bias sizing around the hand core, 19 designs | 28.1 s | 1.9 s |

The reviewer's figures of 0.15 s a design and 65 s for the bias were taken on another load of the machine. In this run the old code took 0.27 s a design and 28.1 s for the bias.

## The whole search

The search of the core from the block's three starts, with the bias chosen after it, was run with `whichwidth size apf` on one core (`taskset -c 5`, with two other jobs on other cores) before and after the lookups were made fast. Both runs had the tables built and the same widths, lengths and starts. The time is the one that `size` prints, which includes the predictions at every locked corner (a few seconds).

| Run | Designs judged | Wall time | Designs per second |
| --- | --- | --- | --- |
| before the fast lookups, this change's search at the hand layout's extraction allowances | 4608 | 1198.7 s | 3.8 |
| the same after the fast lookups, and the same design | 4608 | 198.3 s | 23.2 |
| the block with the allowances of the tool's own layout (commit fd653f8) | 4761 | 216.9 s | 22.0 |
| the committed block and model, with the substrate current (the design of `sizes/apf.tcl`, commit 51d7f95) | 5036 | 274.0 s | 18.4 |

The aim of the whole core and bias search in under a minute on one core is not met. Each design is judged in about 50 ms, of which the operating points at the 11 corners of the constraints take most, and the search judges about 1,700 designs from each start. In CI the search runs once, in the `tool` fixture of `tests/test_predictions.py`.

## Tables of the search

The search reads a full table (12 lengths, 10 VDS and 4 VSB values) of every finger width in `[search]`, nfet 2, 4, 6, 10 and 17.5 µm and pfet 2, 5, 10 and 17.5 µm, with noise at tt and 27 °C and without noise at the six other corners that its constraints read (tt at −40 and 125 °C, ss and ff at −40 and 125 °C). These are 9 tables with noise and 54 without (table format 3, which keeps the substrate current), of which the pfet at 5 µm with noise is the one that `make tables` builds. They were built in one run of the Library with six jobs on this machine in about three minutes (`build/run_search/build_tables.py`, not committed). One dc table of one device took 8.6 s of ngspice on one core, so the 54 take about 8 minutes of ngspice and about 4 minutes on the two cores of CI. A noise table takes about three times as long.

The predictions of the chosen design at all 15 locked corners read tables swept at each device's own length, with noise, since a full table with noise at every corner would cost several times as much.
