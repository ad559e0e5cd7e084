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
     - Covered after extraction: ``noise`` at all 15 corners, 7.84 nA rms at worst (ff_125c), and ``startup`` at all 15 corners, 17.6 µs at worst. Planned: the tool's noise prediction within 10% of ngspice with the sizing stage.
   * - R2
     - With M14's bulk on VSS the textbook slope factor cancels, so I = V_T·ln(n)/R1, and R1 from the bare sheet value misses the heads.
     - high
     - R1 is taken from the kit's model with effective width and heads (126.2 kΩ by hand, 2 × 63.09 kΩ in ngspice). The kit's model does not cancel the slope factor: M14 has (gm + gmbs)/ID = 0.66/V_T, so m = 1.51 is used, and the hand value of I_PTAT is 0.64 µA against 0.64 µA in ngspice. See finding S1.
     - Covered after extraction: ``dc`` and ``ac`` at all 15 corners, and the extracted I_PTAT within 2.6% of the hand value at tt_m40c, tt_27c, tt_125c, ss_27c and ff_27c (``runs/bias-ptat.md``). Planned: the pytest of the bias stage.
   * - R3
     - The bias scales with the filter from 27 °C to 125 °C, so I_B = 11 µA with 5 µA of bias draws 101.5 µA at 125 °C.
     - high
     - I_B is 10.3 µA and the bias 2.6 µA at tt and 27 °C, 54.3 µA in all, which is 92 µA at 125 °C with the resistor's model coefficient.
     - Covered after extraction: ``dc`` at all 15 corners, 71.2 µA at worst (ff_125c), and the R1 fault's two entries, caught at 811.7 kHz and 139.4 µA. The simulated current reads low at 125 °C (finding S2). With the coefficient applied by hand the locked corners reach 92.5 µA at worst (``runs/crossings.md``).
   * - R4
     - The 40 seeds at tt_m40c with M0 and M1 near gm/ID = 12 to 18 and 12 µm² put σ(fp)/fp at 3% or more.
     - high
     - M0 and M1 are 104 µm² each at gm/ID = 6.8, common-centroid with dummies. The sum of the Pelgrom terms is 1.94% at tt and −40 °C (``doc/sizing.md``). The largest terms turned out to be the PMOS copies of the PTAT current and the wideband mirrors, which were enlarged.
     - Covered after extraction: ``fp_mismatch`` with 40 seeds, 1.58% at tt_m40c, and ``make mc500`` with 500 seeds, 2.02% at tt_m40c, 1.50% at tt_27c and 1.09% at tt_125c (``runs/mc500.md``). Planned: the tool's own σ(fp) estimate.
   * - R5
     - M9/M8 counts twice and the split three times in the gain, M3 sees 2.35 V against 1.3 V on M2, and two 40 MHz mirror poles cost 0.6 dB at 5 MHz.
     - medium
     - The ratios are taken at the real drain voltages, with the gds loading of each diode node. M2 and M3 (17 × 2.5 µm) and M6 and M7 (6 × 3 µm) are sized so that the 5 MHz loss at 125 °C needs no trim, and M7 equals M6. The mirror poles are 54.9 MHz (d0) and 90.2 MHz (d3) at tt and 27 °C, and 51.9 MHz and 90.3 MHz at ss and −40 °C. In the core layout the IN wiring is kept away from OUT (23 fF on IN in all, none to OUT).
     - Covered after extraction in the sign-off run at commit a1b9e95: ``gain_err_db`` at all 15 corners, 0.327 dB at worst (ss_125c), and the M3 fault, caught by ``spec:gain_flatness`` at 6.05 dB. Planned: the pytest on the tool's predicted gain at both band edges.
   * - R6
     - A dc sweep computes no noise, so the noise-per-microamp choice has no input.
     - medium
     - The table builder runs a ``noise`` analysis at every saturated grid point in the same ngspice process, at 100 Hz and 1 MHz, and points within 0.1 V of VDSAT carry no noise because the kit's thermal noise goes negative near triode.
     - Covered: ``tests/test_lookup.py`` holds the noise density read from the table against a direct ``noise`` run of one device at both frequencies, for both devices, to 5% (they lay 0.3% apart when the test was written).
   * - R7
     - The ten devices give 7 to 8 nA, so the dynamic range is 53 to 54 dB, and 60 dB needs 3.5 nA.
     - low
     - The budget is corrected. The dynamic-range stretch row is expected to stay unmet at this current.
     - Covered after extraction: ``dr_db`` from 53.1 dB (ff_125c) to 54.7 dB, unmet as expected.
   * - R8
     - A row may stand at a release only with ``out_of_reach`` in the lock, which needs three recorded attempts.
     - medium
     - THD stays in ``signoff/pending`` with its figures. Three attempts are recorded in ``doc/thd_study.md``, and adding ``out_of_reach`` to the locked row is for its owner.
     - Covered: THD after extraction is 4.2% to 8.0% (8.0% at fs_m40c). The attempts reach 8.57%, 7.61% and 6.83% at worst on the schematic, and 2% would need about 4.3 times the tail current.

Findings made while sizing
--------------------------

These were found while the block was sized and simulated. They change the plan in small ways and have not yet had the independent review that the plan had.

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
     - Covered after extraction by ``dc`` at all 15 corners and by ``runs/bias-ptat.md``. Planned: the bias stage's pytest.
   * - S2
     - ngspice 45 applies no temperature coefficient to res_xhigh_po from this kit (63.08 kΩ at −40 °C, 63.06 kΩ at 125 °C), so every current reads about 22% low at 125 °C.
     - high
     - None in the design, because the budget already follows the model's coefficient. With the coefficient applied by hand, every locked corner still meets its rows, but three crossings miss (low R and C at 125 °C on supply and fp, high R and C at ff and −40 °C on fp by 0.6 kHz).
     - Covered: ``runs/crossings.md``. The crossing misses are listed in ``signoff/pending`` as ``handover:crossings_tempco``.
   * - S3
     - The VCG stack is a node of about 300 kΩ. Without a bypass, VCG follows IN through the gates of M0 and M1 at megahertz frequencies, and the gain at 5 MHz fell by 0.27 dB more at ss and 125 °C.
     - medium
     - C3, 2.0 pF of cap_mim_m3_1 from VCG to VSS.
     - Covered on the schematic by ``gain_err_db`` at all 15 corners.
   * - S4
     - The start-up acts only through the capacitance of M22, so at DC the zero-current state remains a solution. At one seed of tt_m40c the plain Newton solve found a false state with nodes below VSS.
     - medium
     - M22 is now a PMOS from VDD to su with its gate on VCG, so it pulls su up whenever the core is off and the zero-current state is no longer a DC solution. M21, with its gate on VB, overpowers M22 once VB is up, so the start-up no longer depends on the level of VCG, and M22 then draws at most 30 nA (Hand sizing of the apf block, section Start-up). The benches still solve the operating point by gmin stepping (``.option noopiter``), and each op-based bench fails when VB is below 0.3 V.
     - Covered after extraction: ``startup`` at all 15 corners and the 120 mismatch seeds of ``ac``, all with VB up.
   * - S5
     - Magic's extraction of a kit MIM unit counts the top-plate strap over the bottom plate, about 55 fF a unit and 875 fF on d1 for the array, which reads fp about 4% low after extraction.
     - low
     - None, because the fp window has room for it. It is noted so that the extracted fp is not mistaken for a layout fault.
     - Covered after extraction: fp is 500.0 kHz at tt_27c against 529 kHz on the schematic, and gm8 was raised to put it mid-window.
   * - S6
     - With M4 and M5 interleaved in one group, the IN and OUT drain tracks ran side by side, and extraction put 115 fF from IN to VSS and 58 fF from IN to OUT. The gain error after extraction was 0.45 dB at ss_125c against 0.21 dB on the schematic.
     - medium
     - M4 and M5 are separate groups, M4 beside M0 and M1 with short IN wiring and M5 with its OUT line away from IN. IN now carries 23 fF in all and nothing to OUT. Their ratio only sets the DC balance at OUT, so they need not be interleaved.
     - Covered after extraction: ``gain_err_db``, 0.36 dB at ss_125c with the new layout, and 0.266 dB once M7 was trimmed.
