Design review
=============

The plan was reviewed before design work started, by reviewers who saw only the specification, its locked limits and the plan, and who worked concrete cases through it. A second reading of the plan added two cases (S1 and S2), a third round read the first whole filter's netlists, benches and measurement code and ran short block benches at the failing corners (D1 to D13), and a fourth read the signed-off filter, its layout and benches (E1 to E10); E11 came from a later timing study of the ADC's switch. The table keeps each finding, the case that breaks the plan without the fix, its severity, the fix, and the test or run that covers it. A run named here is a bench of ``signoff/decim.toml`` or a tcltest case under ``tests/``; where the covering part is not built yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every copy tracked from the end of its dump to its edge, so the 100 ohm and 1 pF source carried 34, 100 and 67 units at the three edges. The sample sets' delays then differ by 310 to 460 ps and the worst alias rises to about -32 dB at ss_cold.
     - serious
     - Exactly one sample set tracks at a time, for the clock period that ends at its own edge. Branch 1 takes j+2 copies like branch 2 (33 capacitors a side). The sets hold 33, 33 and 32 units.
     - ``seq`` bench (one tracking set at every edge, no copy on the input and the summing node at once); ``alias`` at every corner.
   * - R2
     - A 47 fF unit is 40 fF at the low capacitor corner, and with the recursion's small feedback factor the noise at ff_hot, 85 C reaches 260 to 290 uVrms against 250.
     - serious
     - Cu is 56 fF and the recursion capacitors are scaled to 128 units. The noise bench takes each corner's own unit capacitance from ngspice and integrates ``.noise`` over the whole closed-loop bandwidth.
     - ``noise`` at every corner, -40 and 85 C; tcltest ``ktc-low-capacitance`` (14.5 % less capacitance gives 8.1 % more kT/C noise).
   * - R3
     - In phase B the summing OTA resets C_FS at unity feedback with under 1.5 pF of load and keeps only 15 to 35 degrees of margin. The recursion OTA in hold and in reset was not checked.
     - serious
     - Rows for the reset and hold loops (45 degrees) and the common-mode loops in every phase.
     - ``loop`` with the switches frozen in each phase, every corner at -40 and 85 C; the phase B transient of the summing output in the ``filter`` run.
   * - R4
     - The trim lever spans only -0.065 to +0.072 dB. With d2 one unit high no sign change exists and a bisection ran to code 0. The third harmonic of 2.5 MHz folds onto 2.5 MHz.
     - serious
     - The trim is a fine adjustment. The coefficient search keeps ripple under 0.45 dB at every code, and the tones run at -12 dBFS. The search runs one code at a time from the ideal criterion's zero crossing moved up by the 1.5 codes that the transistor runs show (``trim::start_code``), steps along the transistors' slope of the criterion (0.0248 dB a code between codes 2 and 3 at tt, where the ideal response's is 0.021), interpolates once two runs straddle zero, and returns the code nearest zero with a note when no sign change exists; it fails past three runs. The whole-filter runs use reltol = 1e-3, not 1e-4, for CPU time, which can move the picked code by one step (about 0.02 dB of flatness).
     - tcltest ``trim-model-start``, ``trim-start-shift``, ``trim-start-nearest``, ``trim-step``, ``trim-bracket``, ``trim-falling``, ``trim-no-crossing-low``, ``trim-no-crossing-high``, ``trim-limit``, ``trim-model-slope``, ``trim-folded-harmonic``, ``trim-folded-harmonic-small``; ``coefficients-ripple-*``; ``trim`` bench.
   * - R5
     - With a noise-safe unit the summing load reaches 11 pF and 0.1 % settling in 40 ns needs 1.5 times the current.
     - serious
     - The summing OTA's linear settling error is a fixed gain error, because C_FS is reset and the same taps dump every period. Its budget is slewing within 10 ns and a linear error under 1 %.
     - ``filter`` gain at every corner, and its ``model_agreement`` row: the model carries the summing OTA's finite gain over the swing, its slew rate and time constant from a block run at the same corner, and agrees with the transistors within -0.027 dB at tt (``signoff sim`` of ``filter`` at tt, recursion section and bias extracted).
   * - R6
     - The dump rule was stated by the period in which a sample was taken.
     - minor
     - The copy that holds x[3m-k] is dumped for tap j in phase A of period m+j.
     - ``seq`` bench, against a schedule generated in the testbench from the copy formulas, and the sequencer bench around the model, which checks every output sample against the ideal difference equation of the committed counts; the planted fault ``ring_late.patch`` (rings advanced one clock late) is caught there.
   * - R7
     - A full-scale tone near 2.5 MHz steps the output by up to 0.57 V between periods.
     - minor
     - The recursion OTA is budgeted for a 0.6 V step in 40 ns.
     - ``settle`` prints both the 0.4 V and the 0.6 V step.
   * - R8
     - Phase B moves with the clock duty cycle and the delay cells.
     - minor
     - The datasheet states 45 to 55 % duty and the recursion is budgeted at 40 ns.
     - ``filter`` at ss, 1.62 V, 85 C with 45 % and 55 % duty, run once outside CI by ``make crossings`` (-0.148 and -0.123 dB, recursion section extracted, other cells schematic); the design note "Crossing corners".
   * - R9
     - The non-overlap gaps in whole-filter runs come from a delay model, not from cells.
     - minor
     - The phase generator (``seq_phases``) is kept as its own module through the sky130_fd_sc_hd flow, its delay cells and line drivers held with ``set_dont_touch``, and every whole-filter run simulates it at transistor level from the kit's cell netlists of the synthesised netlist (``flow/phases_spice.tcl``), with the parallel fingers of each cell merged. The registers (``seq_core``) stay RTL through d_cosim. The Icarus benches keep the Liberty delay model.
     - Every whole-filter run (``filter``, ``trim``, ``alias``); ``tests/liberty.test`` for the Icarus benches' delays.
   * - R10
     - With capacitive feedback alone the operating point leaves the outputs anywhere.
     - minor
     - The ``loop`` and ``noise`` benches add bench-only DC paths and fail when the output common mode is more than 20 mV from vcm or the differential output more than 5 mV from zero.
     - ``loop``, ``noise``.
   * - R11
     - A tone at 10 MHz aliases to DC, where charge-injection offset hides it, and 7.5 MHz shares the 2.5 MHz bin with 12.5 MHz.
     - minor
     - The alias bench keeps every tone out of the DC bin and removes the mean. Its one run reads a 12-sample record, the shortest in which 7.5 MHz and 8.33 MHz fall on bins of their own, with the tones on the peaks of the ideal stopband response.
     - tcltest ``tones-alias-offset``, ``tones-alias-dc``, ``tones-alias-shared-bin``, ``tones-stopband-*``; ``alias``.
   * - R12
     - About 21 whole-filter runs per CI run.
     - minor
     - Measured here, a whole-filter run costs far more than the plan assumed (about 5 minutes per simulated microsecond and 2 minutes of model expansion at tt). The switch driver was cut to six MOSFETs, whole-filter decks run at reltol = 1e-3 on one thread with KLU, the trim starts at the code that the ideal response and the transistors' measured shift predict and steps along the model's slope (one to three runs a corner where the plan had four), the alias bench reads one 12-sample record, each record starts when the ideal filter's start transient has fallen under the figure's resolution and each run ends with its record, and CI runs four benches at a time, because whole-filter runs that share the machine slow each other down. With the model bench, the flow and the phase generator at transistor level (whole-filter runs at a charge tolerance of 1e-13 C, trim stepped along the transistors' slope), the clean-clone CI run at commit e7c80fd took 161.6 CPU-minutes and 44.1 minutes of wall time.
     - CI wall and CPU time, recorded in the design note "Whole-filter runs over the CI budget".
   * - R13
     - The sequencer runs as RTL in the whole-filter runs and draws nothing.
     - minor
     - ``power_mw`` is the transistor-level figure, which now includes the phase generator and its line drivers. The datasheet adds the flow's ``report_power`` figure for the whole sequencer at 30 MHz, with the flow's default switching activity.
     - ``filter`` (power row); ``flow`` (``seq_power_mw``).
   * - R14
     - Arithmetic slips in the plan's figures.
     - minor
     - Corrected: noise gain 1.173, the published numerator set's alias -35.3 dB, 0.63 % at 10 MHz for 100 ps.
     - tcltest ``ktc-power-gain``, ``response-*``, ``coefficients-*``.
   * - S1
     - Shared ring counters advancing at t = 0 race phase A. With 1.5 ns of flop and wire delay at the slow corner and a 1 ns gap, phase A(m) starts with the old dump enable on and dumps a sample one period early.
     - serious
     - Each track and dump enable is registered on its own, on a clock edge at least 16 ns away from its phases (dump enables and branch 2 on the 66.7 ns edge, branch 0 on 33.3 ns, branch 1 on 0 ns). A flow constraint of enables against phases waits for the flow.
     - ``seq`` bench (no enable changes while its own phase is high); ``flow`` setup and hold slack, with each enable constrained by output delays against the clock edges that raise and end the phase that gates it, so that an enable that settles after its phase rises or changes before it ends shows as negative slack (moving the dump enables' reference onto their own phase's edge gave -2.42 ns).
   * - S2
     - clk_adc fell at 50 ns, the end of the output-valid window, so an ADC with 2 ns from its clock pin to its switch sampled the output while phase B had started moving it.
     - serious
     - clk_adc falls on the 33.3 ns clock edge, which leaves 16.7 ns of hold before phase B, and the recursion OTA's recovery in phase A is budgeted to that edge.
     - ``filter``, ``trim`` and ``alias`` drive the bench ADC's switch through a 2 ns delay; ``seq`` bench (clk_adc edges).
   * - C1
     - The published numerator set gives 0.458 dB of ideal ripple at code 0, over the 0.45 dB rule, and no set with every sample set at 33 or 34 units meets it.
     - minor
     - Sample sets may hold 32 to 35 units (under 20 ps of extra skew). The search returns 1 4 9 14 17 16 14 10 7 4 2.
     - tcltest ``coefficients-*``; the design note "Numerator set over the ripple rule at code 0".
   * - D1
     - ``settle`` took the output at the end of the same 48 ns phase B as the final value. At ss, 1.62 V, 85 C it read 44.5 ns while the true 0.1 % time was 52.0 ns; the loop time constant was 7.2 ns.
     - serious
     - ``settle`` holds phase B for 400 ns on each measured step and judges against its end, printing the static step error. The OTA's input pair gives 10.7 mS at ss, 1.62 V, 85 C, and the phase B transfer switches of C_W and C_E are twice as wide. The drawn section settles in 40.6 ns at ss_cold, 85 C on its extraction (CI at commit 03390e5).
     - ``settle`` at every corner and temperature, on the extracted recursion section in both configurations; tcltest ``settle-past-window``.
   * - D2
     - The OTA's sinks set 50 % of its noise (noise factor 3.6), and ``noise`` read 296 uVrms at ff_hot, 85 C.
     - serious
     - Folding sources and sinks at gm/Id near 6 and L = 2 um; noise factor 1.67 to 1.84. The estimate reads 239.3 uVrms at ff_hot, 85 C, under the 250 uVrms row but over the 225 uVrms design target; the numerator at 128ths was not tried.
     - ``noise`` at every corner and temperature; project row ``ota_noise_factor``; the per-group table in the design note "OTA design notes".
   * - D3
     - At ff, 1.62 V, 85 C the PMOS cascodes sat in triode and the open-loop gain fell from 45.9 dB at vcm to 36 dB at the swing edge.
     - serious
     - Cascodes at about 0.13 V Vdsat with vbcp and vbcn from replicas at their own density, and the folding sources' Vsd set by a resistor in the replica.
     - Project row ``ota_gain_edge`` at every corner, temperature and supply (55.9 dB worst, at ff, 1.62 V, 85 C).
   * - D4
     - Five planted changes to the benches' measurement steps passed the whole tcltest suite.
     - serious
     - Every measurement step is a procedure in ``tcl/`` with known-answer, worst-of and garbled-input tests. Each of the five changes, applied by hand to a copy, makes ``make test`` fail.
     - tcltest ``tones-adc-falling``, ``power-sum``, ``tones-alias-order``, ``settle-step-from-previous``, ``noise-estimate-total`` and their neighbours.
   * - D5
     - The alias tones sat 1 dB or more below the ideal stopband's peak at 8.34 MHz, and one in a notch.
     - serious
     - The tones sit on the ideal stopband's peaks of the committed counts, 8.33 MHz among them, on distinct bins.
     - ``alias`` at every corner; tcltest that the tones include the ideal worst frequency within one bin.
   * - D6
     - The vcm reference's power was left out of ``power_mw``.
     - minor
     - The power sum includes the vcm source.
     - ``filter`` (power row); tcltest ``power-reference-sign``.
   * - D7
     - Block benches included the schematic netlists themselves, so a drawn cell would still be simulated as a schematic.
     - minor
     - No deck includes ``build/xschem/``; every cell comes from the sign-off configuration.
     - Every block bench.
   * - D8
     - ``startup`` printed 0 when its crossing was missed, and ``loop`` printed margins after a failed operating-point check.
     - minor
     - Neither prints a figure then, so the run fails.
     - ``startup``, ``loop``.
   * - D9
     - The noise estimate counted the recursion OTA's whole phase B output noise and missed its phase A hold.
     - minor
     - Phase B counts the voltage left across C_D0; the hold counts what the ADC, C_E and C_D2 sample.
     - ``noise``; the design note "Output noise estimate"; tcltest ``noise-estimate-hold-counts``.
   * - D10
     - ``make filter`` ended with make's error because the model's agreement has no figure yet.
     - minor
     - The ``filter`` bench runs the model at its own corner, seed and code after the transistor run and prints ``agree_db``.
     - ``make filter`` (the ``model_agreement`` row at tt).
   * - D11
     - At 1.62 V the summing swing left about 0.40 V for the PMOS folding source and cascode.
     - serious
     - A PMOS input pair does not fit the 0.9 V input common mode at ss, -40 C, so the summing swing is 0.45 V: C_FS = 90 and C_W = 180 units, gain kept.
     - Project row ``ota_gain_edge``; the design note "OTA design notes".
   * - D12
     - Raising C_FS alone leaves the numerator's 108 uVrms kT/C term unchanged.
     - minor
     - The lever is the total tap capacitance. It was not used: the noise row is met on the schematic without it.
     - tcltest ``ktc-*``; ``noise``.
   * - D13
     - Once drawn, the recursion section would hide its loops' break points, and its SPICE level was no xschem leaf.
     - serious
     - ``recursion`` is an xschem leaf and the LVS reference; the OTA outputs and the network's output, and the CMFB sense node and sink gates, are separate pins joined above.
     - ``loop`` probes the recursion section's loops on its extraction; LVS of the drawn cell against the leaf's netlist.

   * - E1
     - A 100 mV input drives the OTA's input device past its folding source's 0.94 mA (tail 1.42 mA), the folding node collapses and the cascode turns off. A 0.44 V summing step at ss, 85 C ended phase A 2.3 % short.
     - serious
     - The folding ratio stays at 0.68: at 1.2 the noise factor rises to 2.3 and the gain at the swing edge falls to 46 dB, which break ``ota_noise_factor``, ``ota_gain_edge`` and ``noise`` (sizing study, design note "OTA design notes"). The summing outputs' compensation plates are grounded in phase B only, so phase A slews C_W alone, and the summing step ends 0.11 % short at ss_cold, 85 C. The collapse remains and is written down as the cause of the recursion's slow recovery at ss_cold.
     - Project rows ``summing_slewing`` and ``summing_transfer_error`` (``sum`` bench) at every corner, -40 and 85 C; planted fault ``comp_plate_phase_a.patch``; ``thd_transistor`` at every corner.
   * - E2
     - The summing reset loop held 45 degrees only with a 176-unit plate on each output, which doubled the phase A load.
     - serious
     - Short, dense cascodes cost 5 dB of gain at the swing edge (51 dB against the 55 dB row), so the plates stay but move to 128 units with their bottoms grounded in phase B only, through a 20/0.15 NMOS whose zero adds margin. The reset margin is 56.5 degrees at ff_hot, 85 C, where it was 49.5.
     - ``loop`` reset row at every corner and temperature; ``sum`` bench.
   * - E3
     - The recursion section is twice the area it needs, and its halves are interleaved rather than mirrored.
     - serious
     - Not redrawn: the section's circuit did not change here. The extraction's p and n balance and the area stand as in the design note "Recursion section layout". The two C_D2 copies' top plates differ by 18 fF in extracted capacitance (79 fF of C_D2b's couple to the recursion input), and the whole filter's output carries a 4 MHz bin of -71.6 to -74.1 dBc over the corners, which at tt was shown to be an image of the 1 MHz tone whose sign turns with the parity of the C_D2 alternation (design note "Block linearity"). Drawing the copies alike is the next step.
     - ``recursion_settling`` on the extraction in both configurations.
   * - E4
     - The CMFB steers only the sinks, so the output common mode carries the whole error of the replica ``vbs`` (20.6 mV at ss, 1.62 V, -40 C with low resistance).
     - serious
     - Not changed. The loop bench's operating points read -10.1 to +11.9 mV over the corners, temperatures and that crossing, inside the start-up row's 20 mV and up to 1.9 mV outside the 10 mV aimed at.
     - ``startup`` and ``loop`` operating-point checks (20 mV); the design note "OTA design notes".
   * - E5
     - The numerator's summing node carried 140 fF of estimated wiring where the drawn recursion's smaller summing node extracts 1.75 pF.
     - serious
     - Wire loads per um and per unit from the recursion section's extraction (``make wires``) in ``spice/`` and in the benches that mirror those nets, the recursion's noise decks included. The noise estimate reads 249.2 uVrms at ff_hot, 85 C.
     - ``noise`` and ``loop`` at every corner and temperature; ``tests/wires.test``; the design note "Wire loads".
   * - E6
     - At ss, -40 C into seven ``sw_l``, the driver's NMOS stays on 0.77 ns past its PMOS.
     - minor
     - Not changed, and not compared with the early and late phase offsets here. The whole-filter runs at ss_cold simulate the drivers as drawn.
     - none on its own
   * - E7
     - The OTA's folding sources, cascodes and sinks are drawn as mirrored halves, not interdigitated.
     - minor
     - Not redrawn here.
     - ``recursion_offset`` under the mismatch samples shows the section's total offset.
   * - E8
     - The bias replica comments gave densities that the devices do not run at.
     - minor
     - Not changed here.
     - none
   * - E9
     - No row judged the recursion's recovery in phase A from the C_E and C_D2 load step before the ADC samples.
     - minor
     - Project row ``recursion_recovery``, the output at the ADC instant against its held value on the extraction. It is met at tt and ff_hot and missed at ss_cold (0.170 % against 0.1 %), where the OTA's folding node collapses under the step. The row stands in ``signoff/pending`` with three recorded attempts.
     - ``settle`` bench (``settle::recovery``, tcltest ``settle-recovery-*``).
   * - E10
     - Fifteen of 28 planted changes to the measurement code passed the test suite.
     - minor
     - Known-answer cases at the boundaries and branches of the response figures, the trim, the settling measures, ``tones::gain_db``, the stopband tones, the Liberty writer, the datasheet block, the coefficient search and every pattern of ``logs::check_run``. Of 102 further planted changes, 101 were caught; the one missed is a tie in ``tones::worst_alias``, which two measured tones never reach.
     - ``make test``.
   * - E11
     - ADC switch closing as clk_adc rises loads the output before phase B ends: the gain reads low and the trim criterion's zero crossing leaves the code range.
     - minor
     - Datasheet: close it at least 2 ns after clk_adc rises.
     - none

Not changed
-----------

The first round kept the drawn recursion section's settling row out of the lock. That was reversed: the recursion section's own analog configuration includes locked limits with the three corners and the settling row, so its corners cannot drift from those of the whole filter.
