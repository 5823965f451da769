# Crossing corners

The sign-off configuration runs every bench at tt, ss_cold and ff_hot, and the OTA, loop, noise and settling rows also at -40 and 85 C. Its extremes pair fast transistors with the high supply, heat and light passives, and slow ones with the low supply, cold and heavy passives. The specification's ranges also allow the crossings of those pairings. `crossings/crossings.toml` holds them as corners of their own, with each block's shortest bench and the rows those benches feed, at the specification's limits. It sits outside `signoff/`, so CI does not run it. You run it once before the corners are taken as closed:

    make crossings

The target makes one `signoff sim crossings/crossings.toml BENCH --corner CORNER` at a time and writes its log to `build/crossings/BENCH-CORNER.log`. It prints every row's figure with its verdict. A missed limit is printed and the target goes on, but a run that leaves any row without a figure fails the target once the last run is done. `make crossings CROSSING_RUNS="loop@ff_cold"` repeats a single run. The whole target took about 45 minutes of wall time on a machine that was also running CI. The two filter runs took 15 minutes each, the four `loop` runs about half a minute and the four `settle` runs under 2 minutes.

## Corners

Every corner sets `vddd` equal to `vdd`.

| Corner | Process | Supply | Temperature | R and C | Reason |
|---|---|---|---|---|---|
| ff_low_supply_hot | ff | 1.62 V | 85 C | low | The PMOS cascodes have the least headroom here, so the OTA's gain at the swing edge is lowest. The passives stay those of ff_hot, so only the supply changes. |
| ff_cold | ff | 1.98 V | -40 C | low | Fast transistors at their highest mobility drive the lightest loads, so each loop has its highest crossover and least margin. Only the temperature differs from ff_hot. |
| ss_low_rc | ss | 1.62 V | -40 C | low | ss_cold with its passives turned over. The slow OTAs lose the load that slows their loops, and the bias resistor is at its low end. |
| ff_high_rc | ff | 1.98 V | 85 C | high | ff_hot with its passives turned over. The fast OTAs drive the heaviest capacitors, and the bias resistor is at its high end. |
| ss_hot_duty45 | ss | 1.62 V | 85 C | high | The filter's slowest transistors and passives, hot, with the clock high for 45 % of its period. |
| ss_hot_duty55 | ss | 1.62 V | 85 C | high | The same, with the clock high for 55 % of its period. |

The duty corners carry a `duty` parameter, which `bench/wholefilter.tcl` reads as `SIGNOFF_DUTY` (50 % without one). The clock keeps its 33.3 ns period, its rising edge at 10 ns and its 0.2 ns edges, and only its falling edge moves. That edge ends phase A in the middle of each output period, so 45 % duty shortens the summing OTA's phase A by 1.7 ns and 55 % shortens the recursion's phase B by 1.7 ns. The decks of both runs were checked for their pulse widths between the 0.2 ns edges (14.80 ns and 18.13 ns, against 16.47 ns at 50 %).

Note that ff_cold is the point that the sign-off configuration reaches as ff_hot at -40 C for the OTA, loop, noise and settling rows. ff_low_supply_hot matches its ff_hot at 1.62 V and 85 C for the OTA's gain row, except that `vddd` stays at 1.98 V there.

## Results

Every figure below comes from `make crossings` at commit 7918c49, after the OTA schematic took the drawn finger counts and the CMFB reference was recentred. The recursion section is simulated as its extraction (C only, fingers merged), as in the sign-off configuration. The other cells, the bias generator among them, are simulated from their schematic netlists with estimated wire loads in the levels above. No figure comes from a model. A figure with no limit is printed by the bench but has no row.

| Bench | Figure | ff_low_supply_hot | ff_cold | ss_low_rc | ff_high_rc | Limit | Met |
|---|---|---|---|---|---|---|---|
| ota | gain at the 0.45 V swing edge | 55.90 dB | 69.22 dB | 64.07 dB | 70.20 dB | at least 55 dB | yes, at every crossing |
| ota | gain at vcm | 62.97 dB | 69.45 dB | 65.88 dB | 71.34 dB | no row | |
| ota | noise factor | 1.731 | 1.840 | 1.799 | 1.697 | at most 2 | yes, at every crossing |
| startup | supply ramp to output common mode within 20 mV | 1.445 us | 1.441 us | 1.657 us | 1.361 us | at most 2 us | yes, at every crossing |
| startup | power once settled | 3.29 mW | 4.12 mW | 3.18 mW | 4.21 mW | no row | |
| loop | summing margin, transfer phase | 88.9 deg | 85.9 deg | 93.2 deg | 86.9 deg | at least 60 deg | yes, at every crossing |
| loop | recursion margin, transfer phase | 86.4 deg | 85.7 deg | 97.9 deg | 85.6 deg | at least 60 deg | yes, at every crossing |
| loop | summing margin, reset | 52.5 deg | 58.0 deg | 61.5 deg | 60.3 deg | at least 45 deg | yes, at every crossing |
| loop | recursion margin, hold and reset | 80.8 deg | 78.9 deg | 99.0 deg | 79.6 deg | at least 45 deg | yes, at every crossing |
| loop | common-mode margin, worst loop and phase | 93.7 deg | 93.9 deg | 91.0 deg | 93.9 deg | at least 45 deg | yes, at every crossing |
| noise | output noise, 0 to 5 MHz (estimate) | 239.5 uVrms | 187.8 uVrms | 186.5 uVrms | 210.9 uVrms | at most 250 uVrms | yes, at every crossing |
| settle | 0.4 V step to 0.1 % | 32.77 ns | 22.94 ns | 31.49 ns | 33.38 ns | at most 45 ns | yes, at every crossing |
| settle | 0.6 V step to 0.1 % | 32.57 ns | 22.14 ns | 31.88 ns | 33.17 ns | no row | |
| settle | zero-input output offset | 0.69 mV | 0.21 mV | -0.02 mV | 0.40 mV | no row here | |

| Bench | Corner | Gain at 1 MHz | Limit | Met | Power | Output common mode error |
|---|---|---|---|---|---|---|
| filter | ss_hot_duty45 | -0.148 dB | within 1 dB | yes | 7.08 mW | 10.1 mV |
| filter | ss_hot_duty55 | -0.123 dB | within 1 dB | yes | 7.08 mW | 10.2 mV |

The lowest margin is the OTA's gain at the swing edge at ff_low_supply_hot, 0.9 dB over its limit with 7.1 dB lost from vcm to the edge. The output common mode there sits 11 mV above vcm, which takes that much from the PMOS cascodes' headroom at the upper edge. The clock duty moves the filter's gain by 0.025 dB between 45 % and 55 %, and both runs hold the output common mode within 10.2 mV of vcm at the sample instants.

## Failures met

The first run of this target after the bias and load changes, at commit a61fffb, broke at ss_low_rc: `startup` gave no figure because the output common mode settled 20.6 mV below vcm, outside the row's 20 mV window. Recentring the CMFB reference alone then broke `loop` at ff_low_supply_hot and ff_high_rc, whose recursion copies on the extraction sat 21 to 25 mV above vcm while the summing copies on the schematic sat 13 mV above it. The schematic OTA had other finger counts than the drawn one. Both causes and the fix are in the design note "OTA design notes" (failure "Output common mode 20.6 mV off at ss, -40 C with low resistance"). Each case is kept as a run of this target, and the sign-off configuration's `startup` and `loop` rows cover the same checks at their own corners.

## What these runs do not cover

The bias generator is drawn, but these runs simulate its schematic. Its extraction moves each bias voltage by under 0.5 mV at tt, 85 C (design note "Bias generator layout").

The sequencer's delay model takes its ss delays from the kit's ss library at -40 C and 1.60 V, so the non-overlap gaps in the duty runs are those of the cold slow cells, not of ss at 85 C.
