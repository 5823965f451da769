# mallard-decim datasheet

mallard-decim is a fully differential switched-capacitor decimation filter for SKY130 at 1.8 V. It samples its input at 30 MS/s and delivers 10 MS/s (M = 3), with a passband flat to 2.5 MHz, and it rejects the tones from 7.5 to 12.5 MHz that would fold onto that passband. It realises H(z) = Q(z) / D(z^3) in polyphase form. The numerator runs on three branches of capacitor copies at the input rate, and each amplifier settles once per 100 ns output period. You place it between a relaxed continuous-time anti-aliasing filter and a 10 MS/s ADC.

Every figure in this datasheet names the run that made it and its view: model (the real-number SystemVerilog model), schematic, or extracted layout. The recursion section and the bias generator are drawn, and every run that holds them simulates their extraction (C only). The other cells are simulated from their schematic netlists with estimated wire loads in the levels above them.

## Ports

The ports are those of the `decim` subcircuit, in its order.

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | input | 0.8 Vpp differential full scale, common mode 0.9 V, from the anti-aliasing filter |
| voutp, voutn | output | 10 MS/s, held through phase A, loaded by the ADC's sampling capacitor |
| vcm | input | 0.9 V common-mode reference from the ADC |
| ibias | input | 20 uA bias current into the pin |
| clk | input | 30 MHz clock, duty 45 to 55 % |
| rst_n | input | active-low reset of the sequencer and the recursion integrator |
| trim2, trim1, trim0 | input | d1 trim code, static, changed only while rst_n is low |
| clk_adc | output | 10 MHz ADC sampling clock, falling at the end of the output-valid window |
| vdda, vssa | supply | analog 1.8 V |
| vddd, vssd | supply | sequencer and switch drivers, 1.8 V |

While rst_n is low, each OTA pulls its outputs towards vcm and holds its CMFB sense node at vbs, so the common mode starts near its operating point when rst_n rises.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdda, vddd | 1.62 to 1.98 V, 1.8 V typical |
| Temperature | -40 to 85 C |
| Input clock clk | 30 MHz, duty 45 to 55 % |
| Bias current into ibias | 20 uA |
| Reference vcm | 0.9 V, the ADC's reference |
| Input | 0.8 Vpp differential full scale, common mode 0.9 V, from 100 ohm a side |
| Output load | the ADC's sampling capacitor, 0.5 pF a side, through its switch, which closes 2 ns after clk_adc rises |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Block benches also run each corner at -40 and 85 C, and the OTA bench at 1.62 and 1.98 V.

## Timing

One output period is three input clocks. t = 0 is the rising clock edge on which branch 0 samples its input.

| Event | Time |
|---|---|
| Branch 0, 2, 1 sampling edges | 0, 33.3, 66.7 ns |
| Phase A (summing transfer, output held) | 0 to 50 ns, less the non-overlap gaps |
| Phase B (recursion transfer, summing reset) | 50 to 100 ns, less the gaps |
| clk_adc high | 0 to 33.3 ns |
| Output hold after the falling edge of clk_adc | 16.7 ns, until phase B starts |
| Non-overlap gap between the early phases, transistor-level phase generator | 1.94 ns (A to B) and 2.04 ns (B to A) at tt, from `signoff sim` of `filter` at tt at commit 5ca89ad |

Your ADC must sample on the falling edge of clk_adc. Its sampling switch must close no sooner than 2 ns after clk_adc rises, because phase B ends on that same clock edge. An ADC that starts tracking as clk_adc rises fails this timing: it loads the output before phase B ends, the gain reads low, and the trim criterion's zero crossing leaves the code range. The output settles from the load step at the start of phase A well before that edge, and it holds until phase B begins.

Hold rst_n low for at least 200 ns with the supplies and bias already up, which is what the whole-filter testbenches do. Set the trim code before you release rst_n. The testbenches start each record once the ideal filter's start transient has fallen under the figure's resolution, with four periods added for the circuit (1.1 us after release for gain and trim, and 1.3 us for the alias tones).

## Trim

The trim code sets C_D1 and so moves the poles of 1/D(z), by about 0.02 dB of the trim criterion a code. The criterion is the gain at 2.5 MHz less the gain at 0.5 MHz. The trim procedure steps through the codes towards the zero crossing of the criterion and picks the code nearest it. In the ideal response the criterion crosses zero near code 1.4. In the clean-clone CI run at commit 9265b7e (extracted, phase generator at transistor level) the transistor runs crossed at codes 2.50 (tt), 2.79 (ss_cold) and 3.05 (ff_hot), each predicted from one run at code 3, so code 3 was picked at every corner. At tt the crossing lies on the half code: code 2 would read at most 0.0002 dB nearer zero, and the trim does not run a neighbour that the slope puts less than 0.001 dB nearer zero. The model crosses about one code lower (1.6 at tt), because it leaves out the switches' charge injection.

## Coefficients

Capacitors are whole units Cu of one square cap_mim_m3_1 of 5.15 um (56.2 fF nominal, 48.2 fF at the low capacitor corner and 64.9 fF at the high one, as ngspice computes them).

| Capacitor | Units a side |
|---|---|
| Numerator taps, A(z)P(z) order | 1 4 9 14 17 16 14 10 7 4 2 |
| Branch sample sets (branch 0, 1, 2) | 33, 33, 32 |
| Numerator copies in all (branch 0, 1, 2 copies) | 290 (10, 14 and 9 capacitors) |
| C_FS | 90 |
| C_W | 180 |
| C_D0, C_D0' | 128 each |
| C_D1 | 32 + 2 x trim code |
| C_D2 (two copies) | 36 each |

The numerator set comes from an integer search of the ideal response (`make coefficients`). Its ideal ripple is 0.33 to 0.43 dB over the eight trim codes, and its worst alias is -38.8 dB.

## Results

The table below is generated from the values of one sign-off run of the whole filter (`signoff/decim.toml`). Each row is one row of the specification's limits, and its worst figure is the one nearest its limit. Run `make datasheet RUN="..."` after a sign-off run to refresh it, with RUN naming that run, for example "clean-clone CI at commit abc1234". A row that the run did not measure says so and stays in the table.

<!-- results: generated by tcl/datasheet.tcl from spec/values.csv; do not edit -->
Generated by `tcl/datasheet.tcl` (`make datasheet`) from `build/signoff/decim/spec/values.csv`, the values of the run "clean-clone CI at commit 9265b7e". Each worst figure is the one nearest its limit, with the corner and place where it occurs.

| Row | Limit | Worst | Where | Range | View | Run |
|---|---|---|---|---|---|---|
| Passband gain at 1 MHz, whole filter at transistor level (`function_typical`) | -0.5 to 0.5 dB | -0.1366 dB | tt | one place | extracted | clean-clone CI at commit 9265b7e |
| Passband gain at 1 MHz, whole filter at transistor level (`function`) | -1 to 1 dB | -0.1658 dB | ss_cold | -0.1658 to -0.1366 dB (3 places) | extracted | clean-clone CI at commit 9265b7e |
| Whole filter at transistor level, all supplies (`power`) | at most 9 mW | 8.234 mW | tt | one place | extracted | clean-clone CI at commit 9265b7e |
| Model gain at 1 MHz less transistor gain at 1 MHz, same corner (`model_agreement`) | -0.2 to 0.2 dB | -0.0203 dB | tt | -0.0203 to -0.0016 dB (3 places) | model against transistors | clean-clone CI at commit 9265b7e |
| Gain at 2.5 MHz less gain at 0.5 MHz at the code the trim procedure picks (`trimmed_flatness`) | -0.6 to 0.6 dB | 0.0125 dB | tt | -0.0013 to 0.0125 dB (3 places) | extracted | clean-clone CI at commit 9265b7e |
| Worst output tone relative to input for inputs from 7.5 to 12.5 MHz (`alias_rejection`) | at most -30 dB | -38.07 dB | ss_cold | -38.71 to -38.07 dB (3 places) | extracted | clean-clone CI at commit 9265b7e |
| 0.4 V differential step to 0.1 % (`recursion_settling`) | at most 45 ns | 40.61 ns | ss_cold temp=85 | 23.19 to 40.61 ns (6 places) | extracted | clean-clone CI at commit 9265b7e |
| Estimate from .noise plus kT/C terms, differential, 0 to 5 MHz (`noise`) | at most 250 uVrms | 249.2 uVrms | ff_hot temp=85 | 161.5 to 249.2 uVrms (6 places) | schematic OTA | clean-clone CI at commit 9265b7e |
| Passband ripple 0 to 2.5 MHz after trim, model (`ripple`) | at most 0.6 dB | 0.4141 dB | ss_cold | 0.397 to 0.4141 dB (3 places) | model | clean-clone CI at commit 9265b7e |
| Passband ripple after trim, model, fixed-seed mismatch samples (`ripple_mismatch`) | at most 0.6 dB | 0.3992 dB | tt sample 6 | 0.3981 to 0.3992 dB (8 places) | model | clean-clone CI at commit 9265b7e |
| 1 MHz, 0.8 Vpp differential, model (`thd`) | at most -50 dB | -63.04 dB | ss_cold | -86.84 to -63.04 dB (3 places) | model | clean-clone CI at commit 9265b7e |
| 1 MHz, 0.8 Vpp differential, model (`thd_stretch`) | at most -60 dB (stretch, gates nothing) | -63.04 dB | ss_cold | -86.84 to -63.04 dB (3 places) | model | clean-clone CI at commit 9265b7e |
| Phase margin of the summing OTA loop in its transfer phase (`stability_summing`) | at least 60 deg | 84.39 deg | ss_cold temp=-40 | 84.39 to 103.5 deg (6 places) | extracted | clean-clone CI at commit 9265b7e |
| Phase margin of the recursion OTA loop in its transfer phase (`stability_recursion`) | at least 60 deg | 84.11 deg | ff_hot temp=85 | 84.11 to 102.4 deg (6 places) | extracted | clean-clone CI at commit 9265b7e |
| Phase margin of the summing OTA while its feedback capacitor is reset (`stability_summing_reset`) | at least 45 deg | 56.51 deg | ff_hot temp=85 | 56.51 to 76.37 deg (6 places) | extracted | clean-clone CI at commit 9265b7e |
| Worst phase margin of the recursion OTA while it holds its output or is held in reset (`stability_recursion_hold`) | at least 45 deg | 77.01 deg | ff_hot temp=85 | 77.01 to 105.4 deg (6 places) | extracted | clean-clone CI at commit 9265b7e |
| Worst phase margin of the two common-mode feedback loops in every phase (`stability_common_mode`) | at least 45 deg | 90.94 deg | ss_cold temp=-40 | 90.94 to 94.48 deg (6 places) | extracted | clean-clone CI at commit 9265b7e |
| Supply ramp to output common mode within 20 mV of vcm, OTA with its CMFB and bias (`startup`) | at most 2 us | 1.502 us | ss_cold | 1.438 to 1.502 us (3 places) | schematic OTA | clean-clone CI at commit 9265b7e |
| Self-checking sequencer bench around the model (`logic_bench`) | at most 0 | 0 | tt | one place | RTL | clean-clone CI at commit 9265b7e |
| Outputs unknown after reset, Icarus (`logic_reset`) | at most 0 | 0 | tt | one place | RTL | clean-clone CI at commit 9265b7e |
| Worst setup slack over the slow and fast corners, 5 % derate (`flow_setup_slack`) | at least 0 ns | 0.4932 ns | tt | one place | flow | clean-clone CI at commit 9265b7e |
| Worst hold slack over the slow and fast corners, 5 % derate (`flow_hold_slack`) | at least 0 ns | 0.1778 ns | tt | one place | flow | clean-clone CI at commit 9265b7e |
| Detailed-route DRC violations (`flow_route_violations`) | at most 0 | 0 | tt | one place | flow | clean-clone CI at commit 9265b7e |
| 1 MHz, 0.8 Vpp differential, whole filter at transistor level (`thd_transistor`) | at most -50 dB | -60.63 dB | ss_cold | -70.94 to -60.63 dB (3 places) | extracted | clean-clone CI at commit 9265b7e |
| 1 MHz, 0.8 Vpp differential, whole filter at transistor level (`thd_transistor_stretch`) | at most -60 dB (stretch, gates nothing) | -60.63 dB | ss_cold | -70.94 to -60.63 dB (3 places) | extracted | clean-clone CI at commit 9265b7e |
| Time in phase A that the summing OTA's input spends outside its linear range after a full-scale step (`summing_slewing`) | at most 10 ns | 9.334 ns | ss_cold temp=85 | 6.62 to 9.334 ns (6 places) | schematic OTA | clean-clone CI at commit 9265b7e |
| Summing output at the end of phase A against the ideal charge transfer, full-scale step (`summing_transfer_error`) | -1 to 1 % | 0.4259 % | tt temp=85 | -0.2179 to 0.4259 % (6 places) | schematic OTA | clean-clone CI at commit 9265b7e |
| Output at the ADC's sample instant in phase A against its held value, after the C_E and C_D2 load step, extracted recursion section (`recursion_recovery`) | at most 0.1 % | 0.1701 % | ss_cold | 0.0034 to 0.1701 % (3 places) | extracted | clean-clone CI at commit 9265b7e |
| OTA open-loop gain at 0.45 V differential output, the edge of both integrators' full-scale swing (`ota_gain_edge`) | at least 55 dB | 55.89 dB | ff_hot temp=85 vdd=1.62 | 55.89 to 72.36 dB (12 places) | schematic OTA | clean-clone CI at commit 9265b7e |
| OTA output noise power over the input pair's own, in the recursion's phase B loop (`ota_noise_factor`) | at most 2 | 1.843 | ff_hot temp=-40 | 1.668 to 1.843 (6 places) | schematic OTA | clean-clone CI at commit 9265b7e |
| 0.4 V differential step to 0.1 %, extracted recursion section, fixed-seed mismatch samples (`recursion_settling_mismatch`) | at most 45 ns | 31.61 ns | tt sample 2 | 28.76 to 31.61 ns (8 places) | extracted | clean-clone CI at commit 9265b7e |
| Differential output of the extracted recursion section with zero input, fixed-seed mismatch samples (`recursion_offset`) | -10 to 10 mV | 2.735 mV | tt sample 3 | -1.892 to 2.735 mV (8 places) | extracted | clean-clone CI at commit 9265b7e |
| Supply ramp to output common mode within 20 mV of vcm, fixed-seed mismatch samples (`startup_mismatch`) | at most 2 us | 1.452 us | tt sample 7 | 1.403 to 1.452 us (8 places) | schematic OTA | clean-clone CI at commit 9265b7e |

The views simulate:

- extracted: the drawn recursion section and bias generator from their extraction (C only), with the other cells as schematics
- model against transistors: the model's gain at 1 MHz less that of the whole filter at transistor level, at the same corner
- schematic OTA: the OTA from its schematic, with the extracted bias generator
- model: the real-number SystemVerilog model, with its parameters from block runs at the same corner
- RTL: the sequencer RTL in Icarus
- flow: the sequencer through the sky130_fd_sc_hd flow

Every row was measured in this run.
<!-- end of results -->

The noise row is an estimate. It adds the kT/C terms of every sampling and transfer at the corner's own unit capacitance, through the power gain of 1/D(z), to the integrated `.noise` of each OTA in each phase as it is sampled. ngspice has no periodic noise analysis, and the ADC's own sampling noise is not included. The design note "Output noise estimate" gives its terms.

Power covers every supply of the whole filter at transistor level, the phase generator and its line drivers included, because they run at transistor level. The sequencer's registers run as RTL through d_cosim and draw nothing there. The flow's `report_power` gives the whole sequencer 0.239 mW at 30 MHz at its worse corner, with the flow's default switching activity (`flow` bench), so you can expect about 8.4 mW at typical in all. The specification states power at typical only. At ff_hot the clean-clone CI run at commit 9265b7e (extracted) measured 9.53 mW, over the 9 mW that holds at typical, and 7.00 mW at ss_cold.

In that same run the noise estimate at ff_hot and 85 C was 249.2 uVrms (schematic OTA, extracted bias), with the summing node's wire load taken from the recursion section's extraction. It meets the specification's 250 uVrms by 0.8 uVrms and misses the design target of 225 uVrms by 24 uVrms.

THD at 1 MHz and 0.8 Vpp differential comes in two views. On transistors (the `filter` bench, code 3, recursion section extracted) the whole filter reads -69.98 dB at tt, -60.63 dB at ss_cold and -70.94 dB at ff_hot; the model reads -81.41, -63.04 and -86.84 dB at its own trim code. At ss_cold both are set by the summing transfer, whose slewing in phase A the model carries, and they agree within 2.4 dB. At tt and ff_hot the transistors' 4 MHz bin (-74.1 and -71.6 dBc) holds the image of a gain that alternates with the recursion's two C_D2 copies, and a third harmonic of the recursion section (-72.3 dBc at tt) stands beside it; the model carries neither, so expect the transistor figure, not the model's, at those corners. The design note "Block linearity" gives the split, and the agreement stands in `signoff/pending`. The model leaves out the switches' charge injection.

## Curves

The curves are drawn by `make plots` from the run folders of the same sign-off run as the results, and each names that run in its title.

| Curve | File | View |
|---|---|---|
| Passband and stopband response at tt, with the filter bench's gain at 1 MHz, the trim bench's gains at 0.5 and 2.5 MHz at the picked code, and the alias bench's input tones | `doc/response.png` | model curve, extracted points |
| Output spectrum at 1 MHz and 0.8 Vpp differential, tt | `doc/thd_spectrum.png` | model bins, transistor points (extracted) |
| Recursion settling of the 0.4 V differential step at tt and 85 C, with the band of 0.1 % of the step | `doc/settle_85c.png` | extracted |
| Recursion section layout | `doc/recursion_layout.png` (`make layout-plot`) | layout |

The response, spectrum and settling curves come from the clean-clone CI run at commit 9265b7e. The model curve is at the code that the model's own trim picks (code 2 at tt); the filter bench's point (full scale) and the trim bench's points are at code 3, which is why they lie under the curve. The spectrum shows the model's bins with the filter bench's 2, 3 and 4 MHz bins on transistors beside them. The whole-filter waveform at typical in `doc/filter_tt.png` comes from an earlier schematic run and is kept for its shape. It shows the summing node settling in phase A, the output holding through phase A, and the output common mode spiking at the phase edges and recovering within a few ns.

## Area

| Block | Size | Source |
|---|---|---|
| Recursion section (recursion OTA, its switches and drivers, the D(z) array) | 461 x 656 um (0.302 mm²) | drawn, as signoff measures it (`recursion.area_um2`) |
| Bias generator | 37.4 x 34.0 um (1,271 um²) | drawn, as signoff measures it (`bias.area_um2`) |
| Sequencer `decim_seq` | 99.0 x 99.0 um die (0.0098 mm²), 4,876 um² of cells at 53 % use | placed and routed by the sky130_fd_sc_hd flow (`make flow`, `build/flow/`) |
| Whole filter without the sequencer | about 0.66 mm² | estimate |

The whole-filter figure is an estimate, because the numerator and the summing integrator are not drawn, and it leaves out the sequencer's 0.01 mm². It counts the bare area of each part: 1,868 cap_mim_m3_1 units in all (both sides of every capacitor, with C_D1 at its full 46 units) at a 5.3 um pitch, 0.052 mm², two OTAs of 119 x 108.85 um, 0.026 mm², and the 264 numerator switches and 132 switch drivers at their drawn cell sizes, 0.019 mm². The bare parts of the drawn recursion section (1,144 unit sites of its 44 x 26 array with the dummy ring, and one OTA) come to 0.045 mm², so its routing, spacing and switches multiply its bare area by 6.7. The parts still to be drawn (760 units, the summing OTA, the numerator switches and drivers, 0.053 mm² bare) are taken at the same ratio, 0.36 mm², and added to the drawn recursion section and bias generator. A denser numerator layout would come in under this figure, since its copies need far fewer routing tracks than the D(z) array.

## Views

| View | Path | Status |
|---|---|---|
| Schematic | `xschem/*.sch`, netlisted into `build/xschem/` by `make netlists` | every leaf cell |
| Symbol | `xschem/*.sym` | every leaf cell |
| SPICE levels above the leaves | `spice/numerator.spice`, `spice/decim.spice` | hand-written, with estimated wire loads |
| Layout | `layout/recursion.tcl`, `layout/bias.tcl`, drawn into `build/layout/` by `make layout` | recursion section and bias generator. The numerator, `cfs` and the summing OTA are not drawn |
| Extracted netlist | `build/layout/recursion_extracted.spice` (fingers merged), and signoff's own extraction under `build/signoff/decim/` | recursion section and bias generator, C only |
| Model | `model/decim_model.sv` | real-number SystemVerilog, run in Icarus with its parameters from block runs at the same corner and seed (`bench/model.tcl`) |
| RTL | `rtl/decim_seq.sv` (`seq_core.sv`, `seq_phases.sv`) | simulated in Icarus; `seq_core` runs through d_cosim in the whole-filter runs |
| Flow | `flow/`, results in `build/flow/` | sky130_fd_sc_hd flow of `decim_seq` at the slow and fast corners, and the phase generator's transistor-level subcircuit `build/flow/seq_phases.spice` from its synthesised netlist |

Items still open are listed, each with its reason, in `signoff/pending`. At commit 9265b7e it holds two: the recursion's recovery in phase A at ss_cold, -40 C (0.170 % against at most 0.1 %), and the model's THD agreement with the transistors at tt and ff_hot.
