# Crossing corners

The sign-off configuration runs every bench at tt, ss_cold and ff_hot, and the OTA, loop, noise and settling rows also at -40 and 85 C. Its extremes pair fast transistors with the high supply, heat and light passives, and slow ones with the low supply, cold and heavy passives. The specification's ranges also allow the crossings of those pairings. `crossings/crossings.toml` holds them as corners of their own, with each block's shortest bench and the rows those benches feed, at the specification's limits. It sits outside `signoff/`, so CI does not run it. You run it once before the corners are taken as closed:

    make crossings

The target makes one `signoff sim crossings/crossings.toml BENCH --corner CORNER` at a time and writes its log to `build/crossings/BENCH-CORNER.log`. It prints every row's figure with its verdict. A missed limit is printed and the target goes on, but a run that leaves any row without a figure fails the target once the last run is done. `make crossings CROSSING_RUNS="loop@ff_cold"` repeats a single run. The whole target took 50 minutes of wall time on a shared machine. The two filter runs took 13.5 minutes each, the four `loop` runs 1.2 to 1.9 minutes and the four `settle` runs 3.4 to 4.5 minutes.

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

Every figure below comes from `signoff sim crossings/crossings.toml BENCH --corner CORNER` on the schematic view (leaf cells netlisted from xschem, estimated wire loads in the levels above), with the netlists of commit 16ae371, after the OTA, bias and recursion switch redesign. None comes from a layout or a model. A figure with no limit is printed by the bench but has no row.

| Bench | Figure | ff_low_supply_hot | ff_cold | ss_low_rc | ff_high_rc | Limit | Met |
|---|---|---|---|---|---|---|---|
| ota | gain at the 0.45 V swing edge | 56.25 dB | 69.61 dB | 64.49 dB | 69.94 dB | at least 55 dB | yes, at every crossing |
| ota | gain at vcm | 63.06 dB | 69.86 dB | 66.26 dB | 71.23 dB | no row | |
| ota | noise factor | 1.789 | 1.903 | 1.865 | 1.764 | at most 2 | yes, at every crossing |
| startup | supply ramp to output common mode within 20 mV | 1.392 us | 1.375 us | 1.527 us | 1.614 us | at most 2 us | yes, at every crossing |
| startup | power once settled | 3.03 mW | 3.78 mW | 2.93 mW | 3.87 mW | no row | |
| loop | summing margin, transfer phase | 90.0 deg | 86.2 deg | 93.9 deg | 87.3 deg | at least 60 deg | yes, at every crossing |
| loop | recursion margin, transfer phase | 82.2 deg | 81.5 deg | 95.7 deg | 82.8 deg | at least 60 deg | yes, at every crossing |
| loop | summing margin, reset | 49.4 deg | 54.5 deg | 59.0 deg | 57.2 deg | at least 45 deg | yes, at every crossing |
| loop | recursion margin, hold and reset | 79.8 deg | 77.1 deg | 98.9 deg | 79.1 deg | at least 45 deg | yes, at every crossing |
| loop | common-mode margin, worst loop and phase | 91.5 deg | 92.2 deg | 89.7 deg | 92.6 deg | at least 45 deg | yes, at every crossing |
| noise | output noise, 0 to 5 MHz (estimate) | no figure | no figure | 194.8 uVrms | no figure | at most 250 uVrms | met at ss_low_rc, not measured at the other three |
| settle | 0.4 V step to 0.1 % | 24.35 ns | 17.08 ns | 24.90 ns | 27.53 ns | at most 45 ns | yes, at every crossing |
| settle | 0.6 V step to 0.1 % | 24.16 ns | 16.11 ns | 24.90 ns | 27.53 ns | no row | |

| Bench | Corner | Gain at 1 MHz | Limit | Met | Power | Output common mode error |
|---|---|---|---|---|---|---|
| filter | ss_hot_duty45 | -0.124 dB | within 1 dB | yes | 6.47 mW | 6.45 mV |
| filter | ss_hot_duty55 | -0.107 dB | within 1 dB | yes | 6.47 mW | 6.46 mV |

The lowest margins are the OTA's gain at the swing edge at ff_low_supply_hot, 1.25 dB over its limit with 6.8 dB lost from vcm to the edge, and the summing OTA's reset margin there, 4.4 degrees over. The clock duty moves the filter's gain by 0.017 dB between 45 % and 55 %, and both runs hold the output common mode within 6.5 mV of vcm at the sample instants.

## Noise bench stops at three crossings

At ff_low_supply_hot, ff_cold and ff_high_rc the `noise` bench stops at its first OTA deck (`bench/noise_sum.sp`), whose operating-point check finds the output common mode 33.9, 21.2 and 36.1 mV from vcm against the bench's 20 mV. The row gets no figure at those corners, and `make crossings` exits 1 for these three runs.

The cause lies in the bench, not in the circuit. The redesigned OTA charges its CMFB refresh capacitors to `vbs`, and the OTA and loop decks hold the CMFB sense node at `vbs` plus the output common-mode error. The three noise decks (`noise_sum.sp`, `noise_rec.sp` and `noise_hold.sp`) still hold it at `vbn` plus that error, so the operating point shifts by about `vbs` less `vbn` (24.3 mV at ff_low_supply_hot). A copy of the noise bench with `vbn` replaced by `vbs` in those three DC aids was run outside the project for diagnosis. Its operating points were within 12.4 mV of vcm at every crossing, and it read 195.0 uVrms at ss_low_rc, where the bench read 194.8 uVrms, so the change does not move the estimate. Its figures are not row figures.

| Corner | Estimate with the sense node held at vbs | Against 250 uVrms |
|---|---|---|
| ff_low_supply_hot | 251.1 uVrms (kT/C 168.5, summing OTA 109.2, recursion OTA 117.2 in phase B and 95.1 in its hold) | over by 1.1 uVrms |
| ff_cold | 196.0 uVrms | under |
| ss_low_rc | 195.0 uVrms | under |
| ff_high_rc | 221.1 uVrms | under |

The same fault reaches the sign-off configuration. `signoff sim signoff/decim.toml noise` stops the same way at tt and ss_cold at 85 C (30.0 and 27.4 mV) and at ff_hot at -40 and 85 C (21.2 and 31.9 mV), and gives 182.8 uVrms at tt and 171.6 uVrms at ss_cold at -40 C. The noise row is pending, so CI prints these runs as failed without failing. With the sense node at `vbs` the diagnostic copy reads 234.6, 220.3 and 250.8 uVrms at tt, ss_cold and ff_hot at 85 C.

Once the noise decks hold the sense node at `vbs`, you should rerun `make crossings CROSSING_RUNS="noise@ff_low_supply_hot noise@ff_cold noise@ff_high_rc"`. The estimate at ff_low_supply_hot is then expected just over its limit, as at ff_hot and 85 C.

## What these runs do not cover

The recursion section is to become a drawn, extracted cell. The `settle`, `loop` and `noise` figures above are those of its schematic and must be taken again on its extraction.

The sequencer's delay model takes its ss delays from the kit's ss library at -40 C and 1.60 V, so the non-overlap gaps in the duty runs are those of the cold slow cells, not of ss at 85 C.
