# OTA design notes

Both integrators use one `ota`: an NMOS-input folded cascode with switched-capacitor common-mode feedback, biased by `bias` from the 20 uA ibias. The second design, described first below, replaced the first whole filter's OTA, whose sinks set half its noise and whose PMOS cascodes fell into triode at 1.62 V.

## Swing and headroom at 1.62 V

At 1.62 V the summing OTA's old full-scale swing (0.63 V differential, an output at 0.9 + 0.315 V) left about 0.40 V for the PMOS folding source and its cascode. Two ways out were weighed with the OTA gain bench at the swing edge.

A PMOS input pair, which would give the larger headroom to the NMOS stack carrying the larger current, does not fit the 0.9 V input common mode: a 200/0.5 lvt PMOS needs 0.73 V of source-gate voltage for 0.26 mA at ss, -40 C, which puts its tail node above a 1.62 V supply. The summing swing was therefore brought to 0.45 V differential by raising C_FS from 64 to 90 units and C_W from 128 to 180 units together, which keeps C_W/C_FS and so the passband gain. Both OTAs now swing at most 0.45 V differential, so the PMOS stack has 0.495 V at 1.62 V.

## Sizes

| Devices | Size | Current | Reason |
|---|---|---|---|
| M1, M2 input pair | lvt 288/0.5, 24 fingers | 0.72 mA each | gm 10.7 mS at ss, 1.62 V, 85 C, above the 8.5 mS first aimed at, so that the drawn section settles in time with its wiring |
| M0 tail | 264/1, 22 fingers | 1.44 mA | density of its bias replica, 0.23 V at ss, -40 C |
| M3, M4 folding sources | 960/2, 96 fingers | 0.93 mA | gm/Id near 6, so the sources add about a fifth of the noise |
| M5, M6 PMOS cascodes | lvt 800/1, 80 fingers | 0.21 mA | Vdsat near 0.13 V, saturated at the swing edge at 1.62 V |
| M7, M8 NMOS cascodes | lvt 80/0.5, 10 fingers | 0.21 mA | |
| M9, M10 sinks | 64/2, 8 fingers | 0.21 mA | gm/Id near 6, driven by the CMFB |
| C1, C2 sense | 15.5 x 15.5 um MIM, 0.5 pF | | halved from 1 pF, which was 12 % of the recursion's output load |

In `bias`, each gate voltage comes from a replica at its device's own current density. vbcp is a 60/1 lvt diode at the PMOS cascodes' density below a 0.35 x 13.7 um res_high_po that sets the folding sources' Vsd to about 0.3 V, 0.07 V above their Vdsat. vbcn is the same arrangement for the NMOS side. The CMFB reference vbs is a sink replica fed with a folding-source replica's current less a half-tail replica's, so it is the sink gate voltage at balance. The sink current is the small difference of the folding and input currents (0.21 mA of 0.93 mA), so a 1 % error in the folding-source replica moves the output common mode by about 7 mV. The replica MB7 is therefore trimmed to 38/2, which puts the output common mode between 13 mV below vcm (ss, -40 C, low resistance) and 14 mV above it (ff, 85 C, high resistance).

## Noise factor before and after

The table gives each group's share of the OTA's output noise power in the recursion's phase B loop (C_D0 feedback, 390 units at the input), from the noise copy of `bench/ota.sp` at ff_hot, 85 C, schematic. The first column is the same deck run on the OTA of the first whole filter (commit a1e26a7), the second is `signoff sim signoff/decim.toml ota --corner ff_hot`.

| Group | First OTA | Second OTA |
|---|---|---|
| input pair | 27.0 % | 55.9 % |
| folding sources | 20.3 % | 20.5 % |
| cascodes | 1.0 % | 4.1 % |
| sinks | 51.5 % | 19.2 % |
| noise factor | 3.70 | 1.79 |
| total output noise | 200.4 uVrms | 141.5 uVrms |

The project row `ota_noise_factor` holds the noise factor at 2 or less at every corner and at -40 and 85 C (1.67 to 1.84 in CI's run at commit 6f22a47).

## Gain at the swing edge

The project row `ota_gain_edge` holds the open-loop gain at 0.45 V differential output at 55 dB or more at every corner, at -40 and 85 C, and at 1.62 and 1.98 V, which includes ff at 1.62 V and 85 C. The worst figures are 55.9 dB at ff, 1.62 V, 85 C and 56.2 dB at ss, 1.62 V, 85 C (`signoff sim` and CI's `ota` runs at commit 6f22a47, schematic OTA with the extracted bias generator). The gain at the output common mode is 63 to 73 dB. The margin is set by the folding-source resistor: a longer one starves the cascode at ss, where the resistor is high, and a shorter one starves the source at ff, where it is low.

## Folding ratio, cascodes and the common-mode loop

A full-scale step drives the OTA's input past 100 mV, where the input device takes more than the 0.98 mA of its folding source (the tail carries 1.44 mA). The folding node then falls towards the tail, the PMOS cascode turns off, and the node must be recharged before linear settling starts. The summing transfer and the recursion's recovery in phase A both show it (design notes "Summing section" and "Linearity"). Three changes were weighed: folding sources of at least 1.2 times the tail, shorter and denser PMOS cascodes so that the summing outputs need no compensation plate, and a common-mode loop with gain over its reference.

`make ota-explore` runs the OTA's core in five variants at five corners (`bench/ota_explore.tcl`, `bench/explore.toml`, outside CI). Ideal current sources feed one-finger replicas of each device for the bias gates, and a controlled source closes the common-mode loop, so that each variant is judged on its own sizes rather than on a bias cell drawn for the present ones. The study's present OTA reads within 0.6 dB of the `ota` bench's gain at the swing edge and within 0.07 of its noise factor. Its unity-feedback margin is taken into 3.5 pF a side, about the summing output's load in phase B without its plate.

| Variant | Change from the present OTA |
|---|---|
| present | none |
| dense_cascodes | PMOS cascodes lvt 400/0.5 in place of 800/1 |
| fold_ratio | tail 0.8 mA (folding sources 1.22 times the tail), input pair 960/0.5, dense cascodes, NMOS cascodes 240/1, sinks 128/4 at 0.45 V |
| cross_coupled | dense cascodes, and a cross-coupled lvt pair of 10/1 at 50 uA on the folding nodes, a negative conductance for differential signals |
| boosted_fold_ratio | fold_ratio, and each PMOS cascode's gate driven by a five-transistor booster that holds its folding node at the bias cell's replica drop, 2 pF on each booster output |

Figures of `make ota-explore` at commit 6b475d9. The corners are those of `bench/explore.toml`: ss and ff at 1.62 V and 85 C, ff at 1.98 V and 85 C and at -40 C, and tt.

| Variant | Figure | tt | ss, 1.62 V, 85 C | ff, 1.62 V, 85 C | ff, 1.98 V, 85 C | ff, 1.98 V, -40 C |
|---|---|---|---|---|---|---|
| present | gain at the swing edge | 66.8 dB | 56.8 dB | 56.5 dB | 65.8 dB | 70.9 dB |
| | noise factor | 1.78 | 1.74 | 1.76 | 1.77 | 1.88 |
| | unity-feedback margin | 26.7 deg | 26.2 deg | 21.7 deg | 22.0 deg | 30.1 deg |
| dense_cascodes | gain at the swing edge | 58.6 dB | 51.1 dB | 51.2 dB | 58.5 dB | 62.8 dB |
| | noise factor | 1.73 | 1.70 | 1.71 | 1.71 | 1.82 |
| | unity-feedback margin | 49.3 deg | 47.8 deg | 46.3 deg | 47.5 deg | 53.1 deg |
| fold_ratio | gain at the swing edge | 56.3 dB | 46.1 dB | 45.5 dB | 55.1 dB | 61.2 dB |
| | noise factor | 2.36 | 2.28 | 2.33 | 2.34 | 2.58 |
| cross_coupled | gain at the swing edge | 84.2 dB, negative | 61.7 dB | 64.3 dB | 89.2 dB, negative | 68.7 dB, negative |
| boosted_fold_ratio | gain at the swing edge | 76.4 dB | 67.5 dB | 67.8 dB | 69.3 dB | 83.1 dB |
| | noise factor | 2.48 | 2.47 | 2.50 | 2.54 | 2.67 |
| | unity-feedback margin | 49.5 deg | 49.8 deg | 48.1 deg | 48.1 deg | 51.5 deg |

The figures decide the three changes:

- Short, dense cascodes lift the unity-feedback margin from about 25 to 47 degrees, but their low intrinsic gain at the swing edge costs 5 to 6 dB of gain there, and the project row `ota_gain_edge` (55 dB at 1.62 V) would fail at 51 dB.
- Folding sources of 1.2 times the tail put 0.6 of the tail current into each output branch, where it was 0.15. The output resistance falls with the square of that current, so the gain at the swing edge drops by a further 5 dB, and the sources' and sinks' noise grows against the smaller input pair's: the noise factor rises from 1.74 to 2.3, over the project row's 2. The output noise estimate, 245.5 uVrms at ff_hot, 85 C with the present OTA, rises with the OTA terms' power by the noise factor's ratio and would reach about 265 uVrms against the specification's 250.
- A cross-coupled pair restores the gain at 85 C but cancels the folding node's conductance almost exactly at -40 C and at tt, where the open-loop gain turns negative. Its cancellation follows the devices' mobility, not the output conductance, and no bias current holds both ends of the temperature range.
- Gain boosting restores the gain with dense cascodes and a 1.22 ratio, but leaves the noise factor at 2.5. At a ratio under 1 the boosters would also be driven to their rails whenever the folding node collapses, and their 2 pF outputs would take tens of nanoseconds to recover.

The OTA therefore keeps its sizes. The summing outputs' compensation is grounded in phase B only, which halves the load that the branch current slews in phase A (design note "Summing section"), and the folding ratio of 0.68 stays, with its collapse under a full step written down as the cause of the transfer figures and of the recursion's slow recovery at ss_cold.

The common-mode loop was not changed either. The output common mode at the loop bench's operating points reads -2.1 to +11.9 mV from vcm at ss_cold, -0.8 to +10.9 mV at tt and -0.2 to +9.6 mV at ff_hot over -40 and 85 C, and -10.1 to -5.9 mV at the crossing ss, 1.62 V, -40 C with low resistance (`signoff sim` of `loop` in both configurations at commit 6b475d9, summing and recursion copies in every phase). The 20 mV window of the start-up row holds, but the common mode leaves the 10 mV aimed at by up to 1.9 mV at ss_cold and tt and by 0.1 mV at the crossing.

## Recovery in phase A at ss_cold

The project row `recursion_recovery` judges the recursion's output at the ADC's sample instant, 33 ns into phase A, against the value it holds at the end of that phase A, after C_E and the idle C_D2 copy have joined the output empty. It is met at tt and ff_hot (0.007 % and 0.003 % at worst, `signoff sim signoff/recursion.toml settle` at commit 564b7b6) and missed at ss_cold, -40 C: 0.170 % after the 0.6 V step, against 0.1 %. The row stands in `signoff/pending`.

The load step kicks the output by 0.17 V at the start of phase A. The OTA's input then exceeds its linear range, and a probe of the schematic recursion section at ss_cold, -40 C shows the folding node on one side falling from 1.31 V to 0.25 V for about 7 ns. The folding node returns within 10 mV of its quiescent value only 12 ns later, and the summing node's error decays from 6 mV to 0.4 mV over the 20 ns before the ADC instant. Three attempts were run on the schematic section (`signoff sim signoff/recursion.toml settle --corner ss_cold --schematic`):

| Attempt | Recovery at ss_cold, -40 C |
|---|---|
| the section as drawn (schematic) | 0.115 % |
| the C_E switches on the output side doubled, 14 `sw_l` a side | 0.119 % |
| every C_D2 switch doubled | 0.119 % |

Neither switch group sets the tail, so the recovery is the OTA's own and shares its cause with the summing transfer: a folding ratio under 1. The study above shows why that ratio stays. The extraction adds wiring on the summing node and reads 0.170 %.

## Failures met

### Output common mode 20.6 mV off at ss, -40 C with low resistance
The crossing run of `startup` at ss, 1.62 V, -40 C with low resistance and capacitance gave no figure, because the output common mode settled 20.6 mV below vcm, outside the row's 20 mV window. The sign-off corners had hidden it (16.7 mV at ss_cold). The CMFB's switched capacitors pass the output common-mode error to the sink gates one to one, so the output common mode sits off by the error of the sink reference vbs. That error drifts by 20 mV from -40 to 85 C at ss, because the replica devices run at other drain voltages than the OTA's. A half-circuit replica with cascodes at the OTA's drain voltages was simulated and did not narrow the spread.

The same runs showed a second cause. The schematic gave M3 and M4 48 fingers of 20 um and M7 and M8 8 fingers of 10 um, while the drawn OTA has 96 fingers of 10 um and 10 fingers of 8 um. LVS compares total widths only, but the kit's models are binned by finger width, so the drawn recursion OTA sat 10 mV higher in common mode than the schematic summing OTA (`loop` at ff_hot, 85 C: 18.9 mV against 7.7 mV). In the crossing at ff, 85 C with high resistance the recursion copies of `loop` then failed their 20 mV operating-point check.

The schematic now has the drawn finger counts, the replica MB7 has 4 fingers near the folding sources' 10 um, and MB7 is 38/2, which centres the spread: 12.7 mV low at ss, -40 C, low resistance, and 14.3 mV high at ff, 85 C, high resistance (`bench/startup.sp` at twelve corners, schematic). The summing and recursion copies of `loop` now agree within 1.1 mV. The OTA's gain at the swing edge at ff, 1.62 V, 85 C fell from 57.5 to 55.9 dB with the higher common mode and the narrower fingers.

Note that a diagnostic deck run outside `signoff` must start ngspice with the kit's `set ngbehavior=hsa`. Without it ngspice reads W per finger, and a first try at a replica with wider fingers looked 15 mV better than it was.

### Reset loop of the summing OTA at 16 degrees
With the second OTA the summing loop in phase B, where the reset switch closes the loop at unity feedback, kept only 16 degrees at ff_hot, 85 C with the 8-unit output load of the first design. The 800/1 cascodes put about 3 pF on each folding node, and the unity-feedback crossover moved above that pole. Holding the output at vcm through the OTA's reset preset in phase B was tried and dropped, because the loop gain then hovers near 0 dB and its margin depends on the corner. A load of 128 units (one 59.8 um MIM plate) on each summing output gives 49.5 degrees at ff_hot, 85 C and at least 54 degrees elsewhere. The plan allows for such a load, and it also lowers the summing OTA's noise term.

### Common mode of the recursion loop copies 31 mV off at 85 C
The loop bench's recursion copies, probed on the whole recursion cell, showed an output common mode 31 mV above vcm at ss, 85 C. Their summing nodes were held only by 1 Gohm DC aids, and switch leakage pulled them 0.11 V low, which moved the input pair's current. The aids are now 10 Mohm, which leaves the common mode within 9 mV and drops out of the loop above 3 kHz.

### Sink reference
The first cut of vbs copied a folding source at 1/24 of its width, and the replica's larger Vsd made its current 4.7 % high. The sink replica carries the difference of two larger currents, so that error became 12 % there, and the output common mode sat 30 mV low. The source replica is now 38/2, which centres the common mode within 11 mV.

## First design

### Standard PMOS threshold near 1 V
The standard pfet_01v8 measured a threshold of about 1 V at L of 0.25 um or more, which left no headroom for the PMOS cascodes at 1.62 V. The cascodes use pfet_01v8_lvt, and the folding current sources keep the standard device, which only needs more gate drive.

### Shared reference in the loop bench
With one vcm node for every copy of the loop, the common-mode injections coupled through it and the common-mode loop gain read 0 dB. Each copy now has its own 0.9 V reference through 50 ohm and 100 pF.

### ngspice control language
A vector made with `let` before `ac` is lost after it, so the bench keeps its failure count in a `set` variable. A name built as `pm_cm_{$c}` does not expand inside `if`, so the value passes through a temporary. Vectors made in one plot are not seen after `setplot`, so `bench/ota.sp` prints its gains before its noise analysis.

### .noise stopped with too many iterations
The analysis aborted until its input source was given an `ac` value.

### Bench switch far weaker than intended
The first bench transmission gate was 4 to 10 kohm, not 300 ohm, which hid most of C_W from the summing loop and put its crossover three times too high. The project's sw_l now stands in it.
