# Real-number model

The model (`model/decim_model.sv`) follows the charge of every capacitor, side by side, and is driven by the sequencer's own enables, so a slip in `decim_seq` shows up as a wrong output. Each numerator copy samples its input when its branch's trk_e falls while its track enable is set, and is dumped into the summing node in phase A while its dump enable is set. C_FS is reset in phase B. C_W samples w when phase A ends and is dumped into the recursion node in phase B with C_E and one C_D2 copy. C_D0 is cleared only while rec_rst is high.

In each transfer phase the node charge is solved for the output with the virtual-ground voltage that the OTA table gives for that output, so a gain that falls at the edge of the swing gives distortion. The parasitic capacitance of each input node is part of the node, so it enters the feedback factor. The output then moves from its start value toward that target over the phase's real duration. It waits for a delay, slews at a fixed rate until the distance left is the slew rate times the time constant, and then settles with that time constant. A large step therefore slews for longer and leaves more of itself at the end of the phase, so the error at the end of phase A grows with the step. This law carries the summing OTA's distortion (see the design note "Block linearity"). In phase A the empty C_E, trim units and tracking C_D2 copy share the recursion output's charge with its own load, and the loop recovers before the ADC and C_E sample. A copy tracks through one time constant from the charge its last dump left, and the sample is exact for an input ramp (the input's slope is a port). Each side's time constant takes the bottom-plate switch's resistance at that side's input level when the copy samples. A transmission gate whose resistance peaks near mid-rail (sw_l reads 196 ohm at 0.7 V and 663 ohm at 0.9 V at ss_cold) then lags the large samples less than the small ones, which makes the sampling network's own third harmonic. The output common mode is ideal in both OTAs.

With nominal capacitors, a linear table of 1e7 and instant settling, the model gives the ideal response of the committed counts within 1e-4 dB at every code.

## Parameter file

You name the file with `+params=FILE`. It holds one entry a line in SI units, with `#` comments. A missing file, an unknown key, a missing or repeated entry, a line that does not parse, or an OTA table of fewer than 20 points or less than ±0.8 V of output stops the simulation with `$fatal`.

| entry | meaning |
|---|---|
| `cap num B C S F` | numerator copy C (the bit of trkB and dmpB) of branch B on side S (p or n) |
| `cap fs S F` | C_FS (90 units) |
| `cap w S F` | C_W (180 units) |
| `cap d0 S F` | C_D0 (128 units) |
| `cap e S F` | C_D0' and the fixed part of C_D1 (160 units, group XCE) |
| `cap trim BIT S F` | trim units of C_D1 (2, 4 and 8 units for bits 0 to 2) |
| `cap d2a S F`, `cap d2b S F` | the two C_D2 copies (36 units each) |
| `cap sum_node S F`, `cap rec_node S F` | parasitic capacitance at the summing and recursion OTA inputs |
| `cap rec_out S F` | the recursion output's own load (ADC sampling capacitor, wiring and OTA output) |
| `ota VIN VOUT` | OTA DC transfer, differential output against differential input (inp less inn, as the OTA bench measures it), any order |
| `settle sum TAU SLEW DELAY` | summing loop time constant, slew rate and delay in phase A (a negative delay, at most the time constant, is a head start) |
| `settle rec TAU SLEW DELAY` | the same for the recursion loop in phase B, also used for the recovery in phase A |
| `track B C OHMS SIZE` | resistance in series with each numerator copy besides its bottom-plate switch, and that switch's size (s, m or l) |
| `ron SIZE LEVEL OHMS` | on-resistance of one switch size at an input level, two points or more a size, held at the end values past the table |

`model::write_params` in `tcl/model.tcl` writes such a file from the unit counts of `tcl/units.tcl`. `tests/cases/model_nominal.params` holds typed typical values, not a simulation.

## Parameters from block runs

The `model` bench (`bench/model.tcl`) writes its own parameter file at each corner and mismatch seed before it runs the model, from five short ngspice runs on the cells that signoff supplies (`bench/model_blocks.tcl`). Nothing is cached between runs.

| Block run | Deck | Parameters |
|---|---|---|
| Every capacitor unit of `num_q0`, `num_q1`, `num_q2`, `dz_array` and `cfs`, read with `show c` | `bench/model_caps.sp` | `cap num`, `cap fs`, `cap w`, `cap d0`, `cap e`, `cap trim`, `cap d2a`, `cap d2b`, each side summed from its own units, so a mismatch sample carries its own errors and a group drawn at the wrong size carries its own count |
| The OTA held at 73 differential outputs from -0.9 to 0.9 V by a DC-only loop, and its input capacitance at 1 MHz | `bench/model_ota.sp` | `ota`, with the input offset at zero output taken out; the input capacitance goes into `cap sum_node` and `cap rec_node` |
| sw_s, sw_m and sw_l on-resistance from 0.65 to 1.15 V in 25 mV steps | `bench/model_switch.sp` | `ron` for each size, and `track`: 100 ohm of source and the top-plate switch's resistance at vcm |
| The summing section as at the top level, fed by a 98-unit copy with the dumping copies' switch conductance, and loaded by the recursion section (extracted where drawn) held in reset. Four steps from 0.1 to 0.55 V, alternating in sign, each in a phase A held 98 ns, with four drivers for the feeder's seven switch sets | `bench/model_sum.sp` | `settle sum`: the law of the three parameters that best fits the log of every step's error from 36 to 60 ns into phase A, against the value the step reaches at the end of its long phase |
| The recursion section (extracted where drawn) taking a 0.4 V step at code 7, its phase B held 110 ns | `bench/model_rec.sp` | `settle rec` with no delay: the largest slope between 10 % and 90 % of the step, and the time constant fitted to the log of the error from 10 % to 0.2 % |

The recursion input node adds the capacitance that the extraction puts on xs_p, and the output load `cap rec_out` is the bench ADC's 0.5 pF plus the extraction's capacitance on voutp. The summing node adds 775 fF a side of wiring, the estimate from the recursion section's extraction (design note "Wire loads"). The summing fit's window holds the end of the filter's phase A at every corner (48.6 ns at tt). It weighs each step's error in its log, so the small steps that never slew set the time constant and the large ones set the slew rate and the delay. The fit takes only errors above 1e-4 of the largest step (56 uV for the 0.55 V step), and fails when its error in the log exceeds 0.5 rms. With every error above 1e-5 of its own step, as at first, the fit failed at ff_hot, 85 C (0.76 rms) in the CI run of commit e838816, which stopped both the model bench and the filter bench there: the steps' errors end in a ring of tens of uV (the 0.1 V step crosses its final value and stays 15 to 26 uV past it from 37 to 60 ns), which the reset loop's slower settling at that corner leaves and no single law follows. Under 1e-4 of full scale (-80 dB) the error lies under every THD figure that the model has to match. With the floor the same record fits at 0.35 rms (tau 5.36 ns, slew 0.0362 V/ns), and the tt and ss_cold fits move by under 2 % (tcltest `blocks-law-floor` fits a law with a 20 uV ring added). The summing load is the recursion section itself, because C_W's plates and switches carry about 1.7 pF a side of drawn wiring, and a C_W with separate switches and the extraction's plate capacitance lumped onto each plate left the summing OTA 10 % faster and its law's HD3 3 dB low. For the recursion's single step, the slope of a step that never slews is its largest linear slope, so its slew rate is a lower bound, and the model then limits only steps larger than the block run's.

The bench runs the trim procedure of the transistor runs (`trim::search`) on the model, from the ideal response's crossing, with the criterion read from one passband record a code. At the code it picks it prints `ripple_db` over the 26 passband tones and `thd_db` at 1 MHz and 0.8 Vpp differential, and it writes the response from 0 to 15 MHz (`response.txt`) and the THD record's spectrum (`spectrum.txt`) in its run folder for the datasheet's curves. The `filter` bench runs the same block runs and the model at its own corner, seed and code, and prints `agree_db`, the model's gain at 1 MHz less the transistors'.

The model leaves out charge injection and clock feedthrough of the switches and the common-mode loops, so its trim criterion crosses zero about one code below the transistor runs' crossing.

## Runs

`model::compile FOLDER` builds the model with its testbench (`model/decim_model_tb.sv`), which runs the 30 MHz clock, holds rst_n low for 200 ns, starts the tones at the release and writes one held sample per output period, taken 2 ns after clk_adc falls.

| procedure | returns |
|---|---|
| `model::run FOLDER NAME PARAMS CODE TONES SETTLE PERIODS` | held samples; TONES is a list of frequency and differential peak (0 Hz is a level) |
| `model::passband FOLDER PARAMS CODE` | dict of frequency and gain in dB, 0 to 2.5 MHz in 0.1 MHz steps, all in one 100-sample record at -12 dBFS in total |
| `model::passbands FOLDER PARAMS CODES` | dict of code and passband dict, run side by side |
| `model::ripple GAINS` | highest less lowest gain in dB |
| `model::gain_db FOLDER PARAMS CODE FREQUENCY AMPLITUDE` | gain of one tone in dB |
| `model::thd FOLDER PARAMS CODE` | THD in dB at 1 MHz and 0.4 V differential peak, harmonics 2 to 5 folded into the output band, 200 samples |
| `model::thd_db SAMPLES FREQUENCY ?LAST?` | THD of a record at the output rate, read by `tones::thd_db`, which the filter bench uses on the transistors' samples as well; the fifth harmonic of 1 MHz lies on the Nyquist bin, where only its sampled part counts |

Every run settles in for 40 output periods, after which the recursion's start transient is 2e-11 of its size. A run takes about 0.5 to 1 s, and three passband records and a THD run side by side take about 1.3 s.

The sequencer bench around the model (`tb/decim_model_seq_tb.sv`, run by `bench/seq.tcl`) compares every held sample with the ideal difference equation of the committed counts, written in the testbench from the dump rule alone. Its tolerance of 11 mV is twice the sum of the typical file's error terms. A ring counter that advances one clock late gives 72 failures there.
