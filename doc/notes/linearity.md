# Block linearity

The filter's THD at 1 MHz and 0.8 Vpp differential is almost all third harmonic. To find where that harmonic is made, each block runs alone at full scale, with the blocks around it replaced by ideal elements or sources, and prints its own HD2, HD3 and gain error. The benches are plain ngspice decks in `bench/`, on the cells that signoff supplies (the recursion section and the bias generator extracted, the others from their schematics), with the sequencer's `seq_core` through d_cosim and its phase generator at transistor level, as in the whole-filter runs. Their configuration `bench/linearity.toml` includes the locked limits for its corners, holds no rows and sits outside `signoff/`, so CI does not run it.

Run every bench at tt, ss_cold and ff_hot, one after another, with

    make linearity

The target writes each log to `build/linearity/BENCH.CORNER.log` and fails at the first run that prints no figures. `make linearity LINEARITY_RUNS="sum@tt"` repeats one run, and `signoff sim bench/linearity.toml sum --corner tt` runs one bench by hand. Each run takes 15 to 25 CPU-minutes, so the whole target takes about three hours.

## Benches

Every bench drives a 1 MHz tone of 0.4 V differential peak, or the sequence of charges or summing outputs that such a tone gives, and reads 20 output samples at 10 MS/s.

| Bench | Deck | At transistor level | Ideal or from a source | Samples read |
|---|---|---|---|---|
| `sample` | `bench/lin_sample.sp` | numerator arrays with their switches and drivers, C_FS and its reset switch, sequencer | the summing OTA: a VCVS of gain 1e5 on each side holds each summing node at vcm | w at each fall of pa_e from 0.8 us |
| `sum` | `bench/lin_sum.sp` | summing OTA with C_FS, its reset, CMFB drivers and load plates, recursion section at code 3 as its load, bias, sequencer, bench ADC | the numerator: a copy of 98 units (C_FS's units and eight more) with seven sets of `ncopy_l` switches tracks a staircase of the tone's summing charges in phase B and dumps it in phase A | w at each fall of pa_e from 1.0 us |
| `rec` | `bench/lin_rec.sp` | recursion section at code 3, bias, sequencer, bench ADC | the summing integrator: a staircase of the tone's w sequence from 50 ohm, stepping in the middle of phase B | held output 10 ns after each fall of clk_adc from 2.2 us |

The ideal elements are there for diagnosis alone. The VCVS virtual ground and the two staircase sources stand where a block is cut out, so that the block under test sees a clean input or a clean load, and none of these figures stands for the filter's own.

The post script `bench/linearity_post.tcl` prints these figures, with the measurement procedures in `tcl/linearity.tcl`:

| Figure | Meaning |
|---|---|
| `hd2_dbc`, `hd3_dbc` | second and third harmonic at the block's own output, relative to its fundamental |
| `gain_error_db` | fundamental against the block's ideal: 0.4 V times the numerator's gain over C_FS (0.9787 at 1 MHz) for `sample`, the staircase's amplitude times 98/90 for `sum`, the w amplitude times C_W/C_D0 over D at code 3 (1.0054) for `rec` |
| `hd3_output_dbc` | HD3 as it reaches the filter's output: plus the recursion's gain at 3 MHz less its gain at 1 MHz at code 3 (6.13 dB) for the two blocks ahead of it |

A run fails when the staircase moves in the 40 ns before the feeder samples it or inside a phase A in which C_W samples it, when the trim pins do not read code 3, when the staircase is more than 0.5 % from full scale, or when the committed counts differ from the feeder's 98 units and C_FS's 90. `sample` runs at the whole-filter runs' tolerances (reltol 1e-3, charge tolerance 1e-13 C), because at reltol 1e-4 the numerator ran past 30 minutes. The other two run at reltol 1e-4.

The `sum` and `rec` decks copy the top level's summing section and wire loads (`spice/decim.spice`), and `bench/sequencer.spice` copies its sequencer lines. A change there must be made in these decks too.

## Results

Every figure below comes from one run of the bench named, at the stated corner, on the OTA of this commit (tail 1.42 mA and folding sources of 0.94 mA at ss, 1.62 V, 85 C, load plates on the summing outputs). The whole-filter rows are 40 output samples after a 1.5 us settle-in at code 3 with the recursion section extracted, from whole-filter runs made before these benches at tt and ss_cold. The ff_hot row came from a full-scale mode added for that run to a copy of `bench/wholefilter.tcl`, which took 44 CPU-minutes. The committed driver has no such mode, so that run cannot be repeated from this commit.

| Source | Corner | HD2 (dBc) | HD3 (dBc) | HD3 at the output (dBc) | Gain error (dB) | Run |
|---|---|---|---|---|---|---|
| sampling network | tt | -95.5 | -85.2 | -79.1 | +0.024 | `sample` |
| sampling network | ss_cold | -95.5 | -65.9 | -59.8 | +0.004 | `sample` |
| sampling network | ff_hot | -97.2 | -97.4 | -91.3 | +0.007 | `sample` |
| summing transfer | tt | -95.8 | -64.7 | -58.6 | -0.027 | `sum` |
| summing transfer | ss_cold | -87.3 | -59.5 | -53.4 | -0.065 | `sum` |
| summing transfer | ff_hot | -101.7 | -71.4 | -65.3 | -0.029 | `sum` |
| recursion transfer | tt | -96.8 | -72.5 | -72.5 | +0.004 | `rec` |
| recursion transfer | ss_cold | -89.0 | -80.4 | -80.4 | -0.003 | `rec` |
| recursion transfer | ff_hot | -90.6 | -84.6 | -84.6 | -0.006 | `rec` |
| whole filter | tt | | -57.6 | -57.6 (THD -57.5 dB) | | whole filter |
| whole filter | ss_cold | | -52.2 | -52.2 (THD -52.1 dB) | | whole filter |
| whole filter | ff_hot | -88.2 | -67.9 | -67.9 (THD -65.6 dB) | | whole filter |

The summing transfer makes most of the filter's HD3 at every corner. Its own HD3, raised by the recursion's 6.13 dB, lies within 1.2 dB of the whole filter's at tt and ss_cold and 2.6 dB above it at ff_hot, and the whole filter's summing output carried -64.5 dBc at tt where the `sum` bench reads -64.7 dBc. Two smaller shares come from the recursion at tt (-72.5 dBc) and from the sampling network at ss_cold (-59.8 dBc at the output, 6 dB under the summing transfer). HD2 is under -87 dBc everywhere.

The whole filter's gain at 1 MHz read -0.142 dB at full scale and -0.036 dB at half scale, but the full-scale run was at code 3, where the ideal gain is -0.141 dB, and the half-scale run at code 2, where it is -0.048 dB. The difference is the trim code, not compression, and no block's gain error at full scale exceeds 0.07 dB.

## Mechanism

The summing OTA slews through much of phase A. Each folding source carries less current than the tail (0.94 against 1.42 mA at ss, 1.62 V, 85 C). When the numerator dumps its copies, the kick on the summing node drives the input pair past its linear range, the folding node on one side collapses, the input device there leaves saturation and its cascode turns off, and the output current saturates near 16 % of the tail. A step that slews for longer has less of phase A left to settle, so the error at the end of phase A grows exponentially with the step. In the model's summing block run at tt, the error 48 ns into phase A is 0.10 mV for a 0.1 V step, 0.50 mV for 0.3 V and 2.6 mV for 0.5 V. Its log rises by about 8 per volt above 0.2 V, so the third harmonic grows faster than a cubic law would give. That is why HD3 fell by 22 dB when the whole filter's input fell by 6 dB.

The sampling network's share at ss_cold comes from its bottom-plate switches. At ss, -40 C and 1.62 V a transmission gate conducts worst near mid-rail, so its on-resistance moves strongly with the input level (sw_l reads 196 ohm at 0.7 V, 663 ohm at 0.9 V and 296 ohm at 1.1 V in the model's switch block run). A copy tracks its input with a lag of its time constant times the input's slope, and when the time constant shrinks at the large samples the lag carries a third harmonic. At tt and ff_hot the gates conduct well at every level and the network stays at -85 dBc and under.

The other mechanisms that were considered do not fit the split. The OTA's DC transfer keeps 69 dB of gain over the whole swing at tt (the model's OTA block run), and the model with both loops settling at once and a track time constant that ignored the level, which left it that transfer and the capacitors, gave -93 dB at tt. The recursion's steps in phase B settle linearly: in a block run of twelve steps from 0.05 to 0.63 V at code 7, the error 20 ns into phase B is 1.0 % to 1.4 % of every step, so no slewing law describes it. Its HD3 (-72.5 dBc at tt) comes from a mechanism that this split has not identified, and the model leaves it out.

## The model

The model carries both mechanisms, each with its parameters from a block run of the model bench (the design note "Real-number model"). Each copy's track time constant takes the bottom-plate switch's resistance at the input level, from the switch block run's resistance at 21 levels from 0.65 to 1.15 V. The summing loop follows a law with three parameters. The output waits for a delay, slews at a fixed rate until the distance left is the slew rate times the time constant, and then settles with that time constant. The block run feeds steps from 0.1 to 0.55 V into the summing section as it stands at the top level (ten at first, four since the summing section became its own level), each held in a phase A of 98 ns, with the recursion section as its load, and the fit takes every step's error from 36 to 60 ns into phase A against its final value.

The table below was made on the OTA load before the switched compensation plates (the design note "Summing section"); the section "After the switched compensation plates" gives the figures of the circuit as it now stands.

| Corner | Summing law: tau, slew, delay | Model THD before | Model THD now, at its trim code | Model THD now, code 3 | Transistors, whole filter, code 3 |
|---|---|---|---|---|---|
| tt | 6.79 ns, 0.0183 V/ns, 1.33 ns | -85.1 dB | -60.3 dB (code 2) | -60.2 dB | -57.5 dB |
| ss_cold | 7.93 ns, 0.0174 V/ns, 2.02 ns | -77.4 dB | -53.0 dB (code 1) | -52.8 dB | -52.1 dB |
| ff_hot | 6.64 ns, 0.0204 V/ns, 2.16 ns | -89.1 dB | -63.1 dB (code 2) | -63.0 dB | -65.6 dB |

The figures at the model's own trim code are the model bench's `thd_db`, from `signoff sim signoff/decim.toml model --corner CORNER --samples 0`, and those at code 3 come from `model::thd` on the parameter file of the same run. The model's THD now lies within 3 dB of the transistors' at every corner. It reads 2.7 dB low at tt, where the recursion's own HD3 is largest, 0.7 dB low at ss_cold and 2.6 dB high at ff_hot, where the `sum` bench also reads 2.6 dB above the whole filter. With both loops settling at once, the model's tracking alone gives -84.7, -63.3 and -94.0 dB at code 3, 3 to 6 dB under the `sample` bench's HD3 at the output. Before the tracking took the level into account, the summing law gave -60.2, -53.6 and -63.0 dB. The earlier model took the summing slew rate as the largest slope of one 0.44 V step and its time constant against the value at the end of a 44.8 ns phase A, which read 0.033 V/ns and 5.24 ns at tt and left the end-of-phase error too small. A summing load with C_W's switches as separate devices and the extraction's plate capacitance lumped onto each plate read 0.0197 V/ns, 10 % faster than with the drawn recursion section, and its law gave 3 dB less HD3, so the block run keeps the section itself.

The block run follows the circuit. When the OTA changes, its slew rate and the law's parameters change with it at the next model run, and no figure of this note is typed into the model. `bench/model_sum.sp` instantiates the summing section's own level, `spice/summing.spice`, so a change there reaches the block run without a copy.

The model bench runs longer with this block run, by about 6 CPU-minutes a run (the design note "Whole-filter runs over the CI budget"). The ripple rows hardly moved (0.3988, 0.4141 and 0.3970 dB at tt, ss_cold and ff_hot, against 0.3992 dB at tt before), and the model's gain at 1 MHz and half scale at code 2 moved from -0.063 to -0.071 dB at tt. The eight fixed-seed mismatch samples at tt (`signoff sim signoff/decim.toml model --corner tt -j 2`, 56 CPU-minutes in all) read a ripple of 0.3981 to 0.3992 dB and a THD of -62.8 to -57.6 dB, with summing slew rates from 0.0167 to 0.0201 V/ns.

## After the switched compensation plates

The summing section now grounds its compensation plates in phase B only, so in phase A the OTA slews C_W and its wiring alone (the design note "Summing section"). The whole filter's THD moved as follows. Every transistor figure is the `filter` bench of the clean-clone CI run at commit 9265b7e (code 3, full-scale 1 MHz tone, 10 output samples after a 1.8 us settle-in, recursion section extracted, the other cells from their schematics). The model figures are that run's model bench at its own trim code, and at code 3 `model::thd` on the same run's parameter files.

| Corner | Transistors: THD | 2, 3 and 4 MHz bins at the output (dBc) | Summing output w: 2, 3 and 4 MHz bins (dBc) | Model, its trim code | Model, code 3 |
|---|---|---|---|---|---|
| tt | -69.98 dB | -87.4, -72.3, -74.1 | -90.1, -84.2, -100.6 | -81.41 dB (code 2) | -81.40 dB |
| ss_cold | -60.63 dB | -84.0, -60.9, -73.8 | -90.0, -66.8, -99.4 | -63.04 dB (code 1) | -62.73 dB |
| ff_hot | -70.94 dB | -84.9, -80.6, -71.6 | -94.2, -93.7, -99.1 | -86.84 dB (code 2) | -86.86 dB |

The summing output w is read from the same runs' waveforms at each fall of pa_e, 0.5 ns ahead of it, over the same ten periods. Before the change the same bench read -57.65 dB at tt.

What the columns show:

- **At ss_cold the summing transfer still sets the THD.** w carries H3 at -66.8 dBc, and the recursion's 6.1 dB more gain at 3 MHz than at 1 MHz brings it to -60.7 dBc at the output, where the output reads -60.9 dBc. The model carries this mechanism (the summing law and the level-dependent track time constant) and reads -62.7 dB at code 3, 2.1 dB under the transistors.
- **At tt and ff_hot the distortion is made after the summing output.** w's H3 (-84.2 and -93.7 dBc) raised by 6.1 dB gives -78 and -88 dBc, under the output's -72.3 and -80.6 dBc, and w carries no fourth harmonic (-100 dBc) where the output reads -74.1 and -71.6 dBc. The model has no mechanism there and reads 11.4 and 15.9 dB under the transistors.
- **The fourth-harmonic bin holds an image, not a harmonic.** At 1 MHz and 10 MS/s the fourth harmonic lands on the same bin (4 MHz) as the image that a gain alternating every other output period makes (5 MHz less 1 MHz). To tell them apart, the tt deck of the same CI run was run again by hand with the input tone delayed by one output period (100 ns), and its record read one period later, so that the tone meets the sequencer's alternation with the other parity. The fundamental read the same phase (-144.4 degrees), the third harmonic kept its phase (-71.7 against -75.5 degrees, -72.3 against -73.8 dBc) and the 4 MHz bin turned its sign (-43.0 against +132.4 degrees, -74.1 against -72.6 dBc); the window from 1.4 us turned by 189 degrees as well. A harmonic keeps its phase under that delay and an image of the alternation turns its sign, so the bin holds an image of about -73 dBc: a gain that differs by about 2e-4 between even and odd output periods. The summing output carries none of it (-100 to -105 dBc), so the alternation lies in the recursion section, whose two C_D2 copies take turns. Their drawn plates differ in their extracted capacitance: 593 against 611 fF on the p top plates, of which 79 fF couples C_D2b's top plate to the recursion input node xs_p, which C_D2a's does not (the review finding on the section's interleaved halves). Which of these differences makes the 2e-4 has not been run.
- **The record still holds some of the start.** The same runs read ten samples from 1.4 us as well: at tt H3 -69.9 and H4 -76.8 dBc against -72.3 and -74.1 from 1.8 us. The levels move by 2 to 3 dB between the two windows, so part of what the bins hold may be the transistors' own start, which the settle-in (set by the ideal filter's start transient) does not wait for.

The model's THD therefore comes within 3 dB of the transistors' at ss_cold alone. At tt and ff_hot the output carries the image of the C_D2 alternation on the 4 MHz bin (-74.1 and -71.6 dBc; the delayed run was made at tt alone), which the model cannot make while both copies have the same capacitance, and a third harmonic (-72.3 and -80.6 dBc) that the recursion section makes and that the split has not traced. The item stands in `signoff/pending` under `model_thd_agreement`. The split benches above were not rerun on the circuit with the switched plates. The next steps are a recursion section whose C_D2 copies are drawn alike (or a model whose two copies take their extracted difference from a block run), and the `rec` bench at tt for the third harmonic.
