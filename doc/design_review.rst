Design review
=============

The plan of the first release was reviewed before any design work, by reviewers who had only the requirements and the plan. The table keeps their findings R1 to R8, each with the fix that the design carries and the test or run that covers it. A finding is marked covered only where that test or run was done in full, and planned where it waits for a named part.

The figures quoted here are from the sign-off run in ``runs/signoff.md``, which judged every row on the extracted netlist of ``apf``, and from the runs outside CI in ``runs/``.

Findings of the review
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Label
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and its state
   * - R1
     - M4 is a copy of M11 of about fifteen times, and above fp the noise of M4 and M5 adds at OUT, so an unfiltered VB gives about 14 nA rms against the 10 nA row.
     - high
     - VB reaches M4 and M5 through R2 (1.0 MΩ of res_xhigh_po) with C2 (1.25 pF) and the gates of M4 and M5 (1.48 pF) to VSS, a corner of 58 kHz. The bias chain then adds 0.85 nA at tt and 27 °C.
     - Covered after extraction: ``noise`` at all 15 corners, 9.16 nA rms at worst (ff_125c), and ``startup`` at all 15 corners, 14.1 µs at worst. Planned: the tool's noise prediction within 10% of ngspice with the sizing stage.
   * - R2
     - With M14's bulk on VSS the textbook slope factor cancels, so I = V_T·ln(n)/R1, and R1 from the bare sheet value misses the heads.
     - high
     - R1 is taken from the kit's model with effective width and heads (126.2 kΩ by hand, 2 × 63.09 kΩ in ngspice). The kit's model does not cancel the slope factor: M14 has (gm + gmbs)/ID = 0.66/V_T, so m = 1.51 is used, and the hand value of I_PTAT is 0.64 µA against 0.64 µA in ngspice. See finding S1.
     - Covered after extraction: ``dc`` and ``ac`` at all 15 corners, and the extracted I_PTAT within 2.6% of the hand value at tt_m40c, tt_27c, tt_125c, ss_27c and ff_27c (``runs/bias-ptat.md``). Planned: the pytest of the bias stage.
   * - R3
     - The bias scales with the filter from 27 °C to 125 °C, so I_B = 11 µA with 5 µA of bias draws 101.5 µA at 125 °C.
     - high
     - I_B is 10.4 µA and the bias 2.6 µA at tt and 27 °C, 54.9 µA in all, which is about 92 µA at 125 °C with the resistor's model coefficient.
     - Covered after extraction with the resistor coefficient (T1): ``dc`` at all 15 corners, 90.2 µA at worst (ff_125c), the two entries of R1 cut to half its length, caught at 749.0 kHz and 175.9 µA, and R1 shortened by a fifth, caught at 111.8 µA.
   * - R4
     - The 40 seeds at tt_m40c with M0 and M1 near gm/ID = 12 to 18 and 12 µm² put σ(fp)/fp at 3% or more.
     - high
     - M0 and M1 are 104 µm² each at gm/ID = 6.8, common-centroid with dummies. The sum of the Pelgrom terms is 1.94% at tt and −40 °C with the earlier wideband mirrors (Sizing of the apf block, section Mismatch). The largest terms turned out to be the PMOS copies of the PTAT current and the wideband mirrors, which were enlarged.
     - Covered after extraction: ``fp_mismatch`` with 40 seeds, 2.66% at tt_m40c, and ``make mc500`` with 500 seeds, 2.39% at tt_m40c, 1.61% at tt_27c and 1.03% at tt_125c (``runs/mc500.md``). Planned: the tool's own σ(fp) estimate.
   * - R5
     - M9/M8 counts twice and the split three times in the gain, M3 sees 2.35 V against 1.3 V on M2, and two 40 MHz mirror poles cost 0.6 dB at 5 MHz.
     - medium
     - The ratios are taken at the real drain voltages, with the gds loading of each diode node. M2 and M3 (17 × 2.5 µm) and M6 and M7 (6 × 3 µm) are sized so that the 5 MHz loss at 125 °C needs no trim, and M7 equals M6. The mirror poles are 54.9 MHz (d0) and 90.2 MHz (d3) at tt and 27 °C, and 51.9 MHz and 90.3 MHz at ss and −40 °C. In the core layout the IN wiring is kept away from OUT (23 fF on IN in all, none to OUT).
     - Covered after extraction: ``gain_err_db`` at all 15 corners, 0.399 dB at worst (sf_125c), and the M3 fault, caught by ``spec:gain_flatness`` at 6.11 dB. Planned: the pytest on the tool's predicted gain at both band edges.
   * - R6
     - A dc sweep computes no noise, so the noise-per-microamp choice has no input.
     - medium
     - The table builder runs a ``noise`` analysis at every saturated grid point in the same ngspice process, at 100 Hz and 1 MHz, and points within 0.1 V of VDSAT carry no noise because the kit's thermal noise goes negative near triode.
     - Covered: ``tests/test_lookup.py`` holds the noise density read from the table against a direct ``noise`` run of one device at both frequencies, for both devices, to 5% (they lay 0.3% apart when the test was written).
   * - R7
     - The ten devices give 7 to 8 nA, so the dynamic range is 53 to 54 dB, and 60 dB needs 3.5 nA.
     - low
     - The budget is corrected. The dynamic-range stretch row is expected to stay unmet at this current.
     - Covered after extraction: ``dr_db`` from 51.7 dB (ff_125c) to 54.5 dB, unmet as expected.
   * - R8
     - A row may stand at a release only with ``out_of_reach`` in the lock, which needs three recorded attempts.
     - medium
     - Three attempts were recorded in ``doc/thd_study.md`` and its two patches, and the locked row named them in ``out_of_reach``. That record was withdrawn from the lock (U1), and THD stays in ``signoff/pending`` with its present figure.
     - Open: the record must be made again on the present design (U1). The sign-off run at c665dba reads THD of 3.09% to 10.0% after extraction (10.0% at fs_m40c).

Findings made while sizing
--------------------------

These were found while the block was sized and simulated. They change the plan in small ways. S1 to S6 and the trim of M7 then had a review of their own, with the requirements, the plan and the project's documents and benches, which found T1 to T5 below. The trim has since been removed (T4).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Label
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and its state
   * - S1
     - The plan's m = 1 for bulks on VSS gives 0.43 µA of PTAT current where the kit's model gives 0.64 µA with the same R1.
     - high
     - m is read from the device's source transconductance at its bias (1.51 at tt and 27 °C). The tool must do the same from its tables.
     - Reviewed. Covered after extraction by ``dc`` at all 15 corners and by ``runs/bias-ptat.md``. Planned: the bias stage's pytest.
   * - S2
     - ngspice 45 applies no temperature coefficient to res_xhigh_po from this kit (63.08 kΩ at −40 °C, 63.06 kΩ at 125 °C), so every current reads about 22% low at 125 °C.
     - high
     - None in the design, because the budget already follows the model's coefficient. The benches now apply it (T1).
     - Reviewed. Covered by T1 and T2.
   * - S3
     - The VCG stack is a node of about 300 kΩ. Without a bypass, VCG follows IN through the gates of M0 and M1 at megahertz frequencies, and the gain at 5 MHz fell by 0.27 dB more at ss and 125 °C.
     - medium
     - C3, 2.0 pF of cap_mim_m3_1 from VCG to VSS.
     - Reviewed. Covered on the schematic by ``gain_err_db`` at all 15 corners.
   * - S4
     - The start-up acts only through the capacitance of M22, so at DC the zero-current state remains a solution. At one seed of tt_m40c the plain Newton solve found a false state with nodes below VSS.
     - medium
     - M22 is now a PMOS from VDD to su with its gate on VCG, so it pulls su up whenever the core is off and the zero-current state is no longer a DC solution. M21, with its gate on VB, overpowers M22 once VB is up, so the start-up no longer depends on the level of VCG, and M22 then draws at most 30 nA (Sizing of the apf block, section Start-up). The benches still solve the operating point by gmin stepping (``.option noopiter``), and each op-based bench fails when VB is below 0.3 V.
     - Reviewed. Covered after extraction: ``startup`` at all 15 corners and the 120 mismatch seeds of ``ac``, all with VB up.
   * - S5
     - Magic's extraction of a kit MIM unit counts the top-plate strap over the bottom plate, about 55 fF a unit and 875 fF on d1 for the array, which reads fp about 4% low after extraction.
     - low
     - None, because the fp window has room for it. It is noted so that the extracted fp is not mistaken for a layout fault.
     - Reviewed. Covered after extraction: fp is 500.0 kHz at tt_27c against 529 kHz on the schematic, and gm8 was raised to put it mid-window.
   * - S6
     - With M4 and M5 interleaved in one group, the IN and OUT drain tracks ran side by side, and extraction put 115 fF from IN to VSS and 58 fF from IN to OUT. The gain error after extraction was 0.45 dB at ss_125c against 0.21 dB on the schematic.
     - medium
     - M4 and M5 are separate groups, M4 beside M0 and M1 with short IN wiring and M5 with its OUT line away from IN. IN now carries 23 fF in all and nothing to OUT. Their ratio only sets the DC balance at OUT, so they need not be interleaved.
     - Reviewed. Covered after extraction: ``gain_err_db``, 0.36 dB at ss_125c with the new layout, and 0.399 dB at worst (sf_125c) in the present design, whose M7 carries no trim (T4).
   * - S7
     - IN drives VB through the gate-drain capacitance of M4, and above the VB corner VB follows 0.6% to 0.8% of IN, so M4 takes about 1% of the input current and M5 adds its share at OUT. The tool's model left this out, and its own core (a tail of 5 µm by 20 µm) read 0.605 dB of gain error at ss_125c after extraction, where the tool predicted 0.386 dB.
     - high
     - The model carries VB with M4's overlap capacitance from the kit's model cards. With it the core search finds no design within every budget, so the block keeps the hand core and the tool sizes the bias around it (Sizing of the apf block, section What the tool did not know).
     - Covered after extraction: ``gain_err_db`` at all 15 corners, 0.389 dB at worst (sf_125c) for the rendered design. Listed misses: the core search in ``tests/test_predictions.py`` and the 5 MHz edge read 1.67 times high; ``whichwidth:apf`` in ``signoff/pending``.

Findings of the review of the changes
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Label
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and its state
   * - T1
     - The sign-off rows ran with R1 at its 27 °C value, so every current at 125 °C read about 22% low. R1 shortened by a fifth read about 88 µA at 125 °C and passed, where the model card gives about 112 µA.
     - high
     - Every bench runs through ``benches/res_tempco.py``, which scales each res_xhigh_po body length to the model card's resistance at the corner's temperature and sheet resistance, both read from the kit files of signoff's header.
     - Covered: ``tests/test_tempco.py`` (opposite senses at 24.9 °C and 25.1 °C, one segment against the model equations at −40 °C and 125 °C, a netlist without res_xhigh_po, garbled lengths and headers fail), the fault ``r1_fifth_shorter_current``, caught at 111.8 µA where the plain benches read 88.3 µA, and fs_125c within 0.41% of the hand-scaled copy (``runs/res-tempco.md``).
   * - T2
     - The crossings with the coefficient were run on the schematic, where fp reads 1.058 times the extracted value, so two high R and C crossings at −40 °C sat under 400 kHz while the list named a 0.6 kHz miss.
     - medium
     - ``make crossings`` runs on the extracted netlist with the coefficient, and every miss stands in ``signoff/pending`` with its figure. The fp misses span 1.70 to 1 against the window's 1.625 to 1 and are already centred, and the supply misses would need a lower PTAT current that deepens the cold fp misses and THD, so none is mended.
     - Covered: ``runs/crossings.md``. Four crossings miss fp (389.9 to 664.5 kHz) and two of them the supply (103.0 and 103.5 µA), all listed and waiting for the constant-gm bias of a later release.
   * - T3
     - At ff, 125 °C and 3.0 V with the coefficient, M17 had 0.41 V against a VDSAT of 0.51 V and M0 0.53 V against 0.42 V, and the gain error reached 0.62 dB after extraction. VCG could not be lowered because M22's gate sat on VCG.
     - medium
     - M21's gate moved from ng to VB, so VB switches the start-up off and the level of VCG only sets what M22 leaks. M18 and M19 are 3 µm wide, which puts VCG at 2.33 V at tt and 27 °C instead of 2.56 V. The cost is M4's headroom at 125 °C, about 0.04 dB of gain (Sizing of the apf block, section Wideband path and ratios).
     - Covered: cx_ff_125c_3v0 after extraction with the coefficient, 0.407 dB (``runs/crossings.md``), with M17 0.21 V and M0 0.36 V over VDSAT on the schematic, and ``startup`` at all 15 corners, 14.1 µs at worst.
   * - T4
     - The 2.5% trim of M7 put tt_m40c near 0.25 dB before mismatch, so about 10% of the 500 seeds lay beyond 0.5 dB.
     - medium
     - M2 and M3 are 17.0 µm by 2.5 µm in three fingers and M6 and M7 are 6 µm by 3 µm, which moves the mirror poles to 54.9 MHz and 90.2 MHz at tt and 27 °C and lets M7 equal M6. The mismatch of the faster mirrors now limits the yield.
     - Covered: ``make mc500`` before and after, 10.4% to 3.8% of the seeds above 0.5 dB at tt_m40c, 1.0% to 0.4% at tt_27c and 0% to 0.6% at tt_125c (``runs/mc500.md``).
   * - T5
     - R2 also kept its 27 °C value, so the VB filter corner read 58 kHz at 125 °C instead of 74 kHz, and VB's settling at −40 °C read about 2.2 µs short.
     - low
     - The scaling of T1 applies to every res_xhigh_po, R2 included.
     - Covered: ``noise`` at ff_125c, 9.16 nA rms, and ``startup`` at the −40 °C corners, 11.2 to 14.1 µs, both with the coefficient (``runs/signoff.md``).

Findings of the review of the signed-off design
-----------------------------------------------

The design signed off at commit 24a696b was read again with short runs on a clone, and the plan for the search, the bias temperature law and the THD record was read with it. A finding marked open names the subject of the issue that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Label
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and its state
   * - U1
     - The two THD attempt patches no longer apply to ``sizes/apf.tcl``, and the study's law (THD as 1/I_B) does not hold on the present design, which reads 9.89%, 5.91% and 3.09% at I_B of 6.7, 10 and 16.5 µA at tt. The worst THD comes at −40 °C, where the block draws 36 µA.
     - high
     - ``out_of_reach`` is withdrawn from the locked THD row, and the copied lock no longer carries it. The pending row gives the present figure, and the study says at its top which commit its figures belong to.
     - Open: "THD studied on the present design by the tool: the analysis, three attempts of different kinds, and a record that holds".
   * - U2
     - At ss with low R and C, 125 °C and 3.0 V the gain error is 0.511 dB after extraction, a crossing that was not run, and ff at the same point reads fp 654.7 kHz.
     - high
     - Both crossings are added to ``signoff/crossings.toml`` and their misses are listed in ``signoff/pending``. The cure, less current at the hot corners, waits for the bias temperature law.
     - Covered after extraction: with R1 of zero coefficient cx_ss_lowrc_125c_3v0 reads 0.428 dB and 571.2 kHz, and cx_ff_lowrc_125c_3v0 0.345 dB and 558.0 kHz (Crossings of the apf block).
   * - U3
     - cx_ff_lowrc_125c draws 99.7 µA, and with 40 mismatch seeds 13 exceed 100 µA.
     - medium
     - The supply budget is held at the low-R hot crossing (V3), and R1 of zero coefficient lowers the hot current.
     - Covered after extraction: the low-R hot crossings draw at most 78.6 µA (cx_ss_lowrc_125c, Crossings of the apf block), and with 40 mismatch seeds at most 81.4 µA at cx_ss_lowrc_125c and 75.1 µA at cx_ff_lowrc_125c.
   * - U4
     - The pending rows of the fp crossings named the constant-gm bias of a later release as the way out, although with res_xhigh_po alone fp would then follow 1/(R1·C), about 2.5 to 1 over the crossings against 1.71 to 1 now.
     - medium
     - The rows and ``runs/crossings.md`` now name the bias temperature law as the lever.
     - Covered: with R1 of zero coefficient every crossing meets its rows, fp from 409.8 to 578.1 kHz, and the study of three laws is in Crossings study of the bias temperature law.
   * - U5
     - 200 seeds at tt_m40c after extraction put 3.5% to 5.5% of parts beyond 0.5 dB of gain error, and the only 500-seed run is of an earlier design.
     - medium
     - ``make mc500`` is to be run on the design with ``benches/gain_yield.py``, and the wideband mirrors' offset reduced where the 5 MHz margin allows.
     - Run, not mended: on the tool's searched core 500 seeds put 34.6% of the parts at tt_m40c above 0.5 dB (``runs/mc500.md``). The tool holds no budget of the gain error's spread.
   * - U6
     - At fs_m40c the tool reads fp 5.0% low and I_B 8.9% low, at ff_125c and sf_125c it gives no noise, and each gain-error edge reads 9% to 154% high.
     - high
     - Every copy is solved at its own gate and drain voltages with the kit's corner shift of the threshold, which follows the instance's whole width and which the one-finger tables do not carry. Noise is read from the table nodes that hold it. The gain-error model carries each drain current's lag (cdg) and the tail's whole gate-drain capacitance, which the tables now keep (Sizing of the apf block, section Predictions away from tt and 27 °C).
     - Covered for the hand sizes: ``tests/test_predictions.py`` holds gm of every core device, fp, I_B, supply and noise within 5% and each gain-error edge within 0.05 dB at all 15 locked corners, and ``tests/test_corners.py`` holds the shift by hand and a 16-finger copy against ngspice. Open for the tool's searched core, which is now the design: with the substrate current of impact ionisation in the model its gain-error edges hold at the ten corners at −40 °C and 27 °C and miss 0.05 dB at the five at 125 °C by up to 0.13 dB, listed in the test (Sizing of the apf block, section The tool's own core). With R1 of zero coefficient the core was searched again, and for that design every edge holds within 0.05 dB at all 15 corners. The tool's prediction of the crossings runs on it and reads fp within 0.7% of ngspice after extraction (Crossings of the apf block).
   * - V1
     - Two tables in each of eight width bins and tables at the other locked corners would take CI to about 85 to 90 minutes against 60.
     - high
     - One width strictly inside each bin, noise at one width, and the table budget measured before it grows. ``.ci/run`` now prints the time of each stage.
     - Covered: the search reads one width strictly inside each of the kit's bins that it uses (nfet 2, 4, 6, 10 and 17.5 µm, pfet 2, 5, 10 and 17.5 µm), each with noise at tt and 27 °C and without noise at six corners, 63 tables in all, and the predictions read tables swept at each device's own length (``runs/search-benchmark.md``). A design is judged about 29 times a second. ``.ci/run`` prints the time of each stage.
   * - V2
     - With a zero-coefficient R1 the case "R1 a fifth shorter" reads about 84 µA and is no longer caught, and halving only the res_xhigh_po part of a mixed R1 moves the current by 1.16 to 1.27 times, which no row catches.
     - high
     - The R1 fault patches scale every segment of both materials. "R1 a fifth shorter" of both materials reads 89.4 µA at ss_125c in the tool's prediction and would not be caught, so it is replaced by R1 of res_xhigh_po alone, a fifth shorter than R1, which fails the supply row only when the benches apply the coefficient.
     - Covered after extraction: R1 at half length is caught at 689.9 kHz and 137.3 µA, and the poly-only case at 107.5 µA, where the plain ``dc`` deck reads 84.7 µA (Sign-off run of apf after extraction, and Resistor coefficient in the benches, section The case that guards the coefficient).
   * - V3
     - The low-R hot crossing draws 1.146 times the nominal ff_125c current, so a nominal budget of 92 µA gives 105 µA there.
     - medium
     - The tool holds the supply budget at each 125 °C corner with the kit's low resistor corner, and reports how much more that crossing draws than its nominal corner.
     - Covered: the design's low-R hot crossing draws 1.121 times its nominal ss_125c current in the tool's prediction (80.8 against 72.0 µA) and 78.6 µA after extraction (Crossings of the apf block). ``tests/test_bias.py`` holds the budget just past its limit.
   * - V4
     - gm/ID of M8 is set by I_B once C and fp are fixed, so the inversion level is no second lever for THD, and a variant that holds THD as a budget yields no sizes to simulate.
     - medium
     - The analysis is the main record, with three attempts of different kinds, each sized by the tool with THD as its objective.
     - Open: "THD studied on the present design by the tool: the analysis, three attempts of different kinds, and a record that holds".
   * - V5
     - The combined library has no n-well resistor device, Magic extracts none, and its sheet spreads ±27%.
     - medium
     - Only the n-diffusion resistor (its ``__hv`` form inside HVI) is named as the partner of res_xhigh_po, and the tool refuses any other material.
     - Covered: ``tests/test_r1.py`` refuses a material that the kit lacks (``nokit``) and one that the layout does not draw. A constant-gm bias was not tried.
   * - V6
     - The datasheet stated neither the supply nor the source at IN under which the rows hold. Above 3.3 V, or with a real source at IN, gain flatness can fail.
     - medium
     - The Ports section states both.
     - Not simulated here.
