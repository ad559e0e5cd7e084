# Bench schematic against the ac bench

`xschem/apf_tb.sch` places the `apf` symbol between ideal sources: 3.3 V on VDD, an AC 1 current into IN, and OUT held at 1.65 V through a 0 V sense source. Its code block loads the kit with `.lib ... sky130.lib.spice tt`, sets `.temp 27` and carries the measurements of `benches/ac.sp` unchanged. `make netlist` writes it as a top level to `build/netlist/apf_tb.spice`, with the subcircuits of `apf`, `ptat_bias` and `apf_core` below it.

The two runs were compared at commit 28efb6f, after `make netlist`, with

    python3 benches/symbol_bench.py

which runs ngspice 45 on the netlisted bench in `build/symbol_bench/bench` and `signoff sim signoff/apf.toml ac --corner tt_27c --schematic --samples 0` into `build/symbol_bench/reference`. The two runs took 5.3 s in all, each on one ngspice thread.

| Figure | Bench schematic | benches/ac.sp | Difference | Limit |
| --- | --- | --- | --- | --- |
| fp | 522.107 kHz | 523.292 kHz | −0.226% | ±0.5% |
| Gain error, 100 Hz to 5 MHz | 0.111356 dB | 0.111891 dB | −0.00053 dB | ±0.02 dB |
| Gain error at 100 Hz | 0.100162 dB | 0.099841 dB | +0.00032 dB | not held |
| Gain error at 5 MHz | 0.111356 dB | 0.111891 dB | −0.00053 dB | not held |

Both held figures are inside their limits, and the script exits 0.

## The resistor coefficient at 27 °C

The res_xhigh_po body does need scaling at 27 °C. The model card's tnom is 25 °C, so `benches/res_tempco.py` scales every body length by 1 − 2.47·10⁻³ × 2 + 2.7·10⁻⁶ × 4 = 0.995071 at 27 °C, and the command log of the reference prints `res_body_scale = 0.995071`. The bench schematic runs the netlist as drawn, so its R1 and R2 bodies are 0.49% longer. R1 sets the PTAT current, which accounts for the whole difference in fp: `benches/ac.sp` run by hand on the unscaled netlist that signoff wrote beside the scaled one gives 522.1075 kHz and 0.1113564 dB, the bench schematic's figures to every digit printed.

The bench schematic therefore reads fp 0.23% low at 27 °C, which is less than half of the 0.5% allowed. At other temperatures the two would part further, because ngspice applies no coefficient to the body at all, so the bench schematic is compared at tt and 27 °C only.
