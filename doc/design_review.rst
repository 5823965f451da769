Design review
=============

The plan was reviewed before design work started, by reviewers who saw only the specification, its locked limits and the plan, and who worked concrete cases through it. A second reading of the plan added two cases (S1 and S2). The table keeps each finding, the case that breaks the plan without the fix, its severity, the fix, and the test or run that covers it. A run named here is a bench of ``signoff/decim.toml`` or a tcltest case under ``tests/``; where the covering part is not built yet, the row says so and the item stands in ``signoff/pending``.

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
     - The trim is a fine adjustment. The coefficient search keeps ripple under 0.45 dB at every code, and the tones run at -12 dBFS. The search runs one code at a time from code 2, steps along the ideal response's slope of the criterion (0.0197 dB a code), interpolates once two runs straddle zero, and returns the code nearest zero with a note when no sign change exists; it fails past three runs. The whole-filter runs use reltol = 1e-3, not 1e-4, for CPU time, which can move the picked code by one step (about 0.02 dB of flatness).
     - tcltest ``trim-start-nearest``, ``trim-step``, ``trim-bracket``, ``trim-falling``, ``trim-no-crossing-low``, ``trim-no-crossing-high``, ``trim-limit``, ``trim-model-slope``, ``trim-folded-harmonic``, ``trim-folded-harmonic-small``; ``coefficients-ripple-*``; ``trim`` bench.
   * - R5
     - With a noise-safe unit the summing load reaches 11 pF and 0.1 % settling in 40 ns needs 1.5 times the current.
     - serious
     - The summing OTA's linear settling error is a fixed gain error, because C_FS is reset and the same taps dump every period. Its budget is slewing within 10 ns and a linear error under 1 %.
     - ``filter`` gain at every corner; the model's agreement row once the model exists (not built yet, pending).
   * - R6
     - The dump rule was stated by the period in which a sample was taken.
     - minor
     - The copy that holds x[3m-k] is dumped for tap j in phase A of period m+j.
     - ``seq`` bench, against a schedule generated in the testbench from the copy formulas.
   * - R7
     - A full-scale tone near 2.5 MHz steps the output by up to 0.57 V between periods.
     - minor
     - The recursion OTA is budgeted for a 0.6 V step in 40 ns.
     - ``settle`` prints both the 0.4 V and the 0.6 V step.
   * - R8
     - Phase B moves with the clock duty cycle and the delay cells.
     - minor
     - The datasheet states 45 to 55 % duty and the recursion is budgeted at 40 ns.
     - ``filter`` at ss, 1.62 V, 85 C with 45 % and 55 % duty, run once outside CI by ``make crossings`` (-0.124 and -0.107 dB, schematic); the design note "Crossing corners".
   * - R9
     - The non-overlap gaps in whole-filter runs come from a delay model, not from cells.
     - minor
     - The delay model takes each corner's delay from the kit's Liberty. Once the flow exists the phase generator runs from the kit's cell netlists.
     - ``tests/liberty.test``; the flow is not built yet (pending).
   * - R10
     - With capacitive feedback alone the operating point leaves the outputs anywhere.
     - minor
     - The ``loop`` and ``noise`` benches add bench-only DC paths and fail when the output common mode is more than 20 mV from vcm or the differential output more than 5 mV from zero.
     - ``loop``, ``noise``.
   * - R11
     - A tone at 10 MHz aliases to DC, where charge-injection offset hides it, and 7.5 MHz shares the 2.5 MHz bin with 12.5 MHz.
     - minor
     - The alias bench keeps every tone out of the DC bin, removes the mean, and runs 7.5 MHz alone in a second run. To fit the CI budget its first run carries five tones on distinct 0.5 MHz alias bins (12.5, 8.0, 11.5, 9.0 and 10.5 MHz) rather than eight on 0.25 MHz bins.
     - tcltest ``tones-alias-offset``, ``tones-alias-dc``, ``tones-alias-shared-bin``; ``alias``.
   * - R12
     - About 21 whole-filter runs per CI run.
     - minor
     - Measured here, a whole-filter run costs far more than the plan assumed (about 5 minutes per simulated microsecond and 2 minutes of model expansion at tt). The switch driver was cut to six MOSFETs, whole-filter decks run at reltol = 1e-3 on one thread with KLU, the trim steps from code 2 along the model's slope (one to three runs a corner where the plan had four), and the alias bench runs its two records side by side.
     - CI wall time; the design note "Whole-filter runs over the CI budget".
   * - R13
     - The sequencer runs as RTL in the whole-filter runs and draws nothing.
     - minor
     - ``power_mw`` is the transistor-level figure, and the datasheet adds the flow's figure for the sequencer once the flow exists.
     - ``filter`` (power row).
   * - R14
     - Arithmetic slips in the plan's figures.
     - minor
     - Corrected: noise gain 1.173, the published numerator set's alias -35.3 dB, 0.63 % at 10 MHz for 100 ps.
     - tcltest ``ktc-power-gain``, ``response-*``, ``coefficients-*``.
   * - S1
     - Shared ring counters advancing at t = 0 race phase A. With 1.5 ns of flop and wire delay at the slow corner and a 1 ns gap, phase A(m) starts with the old dump enable on and dumps a sample one period early.
     - serious
     - Each track and dump enable is registered on its own, on a clock edge at least 16 ns away from its phases (dump enables and branch 2 on the 66.7 ns edge, branch 0 on 33.3 ns, branch 1 on 0 ns). A flow constraint of enables against phases waits for the flow.
     - ``seq`` bench (no enable changes while its own phase is high); the flow's constraint is not built yet (pending).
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

Not changed
-----------

One reviewer asked for a second locked limits file of kind analog for the drawn recursion section. The locked settling row already simulates the extracted netlists once the recursion cells carry their layout key, so the analog configuration only adds DRC, LVS and extraction with one project row.
