# mallard-decim datasheet

mallard-decim is a fully differential switched-capacitor decimation filter for SKY130 at 1.8 V. It samples its input at 30 MS/s and delivers 10 MS/s, realising H(z) = Q(z) / D(z^3) in polyphase form. Every figure below names the run that made it and its view. The recursion section and the bias generator are drawn, and every run that holds them simulates their extraction (C only). The other cells are simulated from their schematic netlists with estimated wire loads in the levels above them. No figure comes from a behavioural model, which is not built yet.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdda, vddd | 1.62 to 1.98 V, 1.8 V typical |
| Temperature | -40 to 85 C |
| Input clock clk | 30 MHz, duty 45 to 55 % |
| Bias current into ibias | 20 uA |
| Reference vcm | 0.9 V, the ADC's reference |
| Input | 0.8 Vpp differential full scale, common mode 0.9 V, from 100 ohm a side |
| Output load | the ADC's sampling capacitor, 0.5 pF a side, through its switch |

## Timing

One output period is three input clocks. t = 0 is the rising clock edge on which branch 0 samples its input.

| Event | Time |
|---|---|
| Branch 0, 2, 1 sampling edges | 0, 33.3, 66.7 ns |
| Phase A (summing transfer, output held) | 0 to 50 ns, less the non-overlap gaps |
| Phase B (recursion transfer, summing reset) | 50 to 100 ns, less the gaps |
| clk_adc high | 0 to 33.3 ns |
| Output hold after the falling edge of clk_adc | 16.7 ns, until phase B starts |
| Non-overlap gap (delay model from the kit's Liberty) | 0.39 ns at ff, 0.55 ns at tt, 1.04 ns at ss |

The ADC samples on the falling edge of clk_adc. The output settles from the load step at the start of phase A well before that edge, and it holds until phase B begins.

While rst_n is low the recursion integrator is reset, and each OTA pulls its outputs towards vcm and holds its CMFB sense node at vbs, so that the common mode starts near its operating point when rst_n rises. The whole-filter benches hold rst_n low for 200 ns with the supplies and bias already up, and start each record once the ideal filter's start transient has fallen under the figure's resolution, four periods added for the circuit (1.1 us after release for gain and trim and 1.3 us for the alias tones at code 2).

## Coefficients

Capacitors are whole units Cu of one square cap_mim_m3_1 of 5.15 um (56.2 fF nominal, 48.2 fF at the low capacitor corner and 64.9 fF at the high one, ngspice values).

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
| Summing output load | 176 |

The numerator set comes from an integer search of the ideal response (`make coefficients`). Its ideal ripple is 0.33 to 0.43 dB over the eight trim codes and its worst alias is -38.8 dB. The ideal trim criterion (gain at 2.5 MHz less gain at 0.5 MHz) crosses zero near code 1.4, and the transistor runs cross 1.4 to 1.6 codes higher (2.71 to 2.94), so the trim search starts at code 3.

## Performance

Figures from one clean-clone run of `bash .ci/run` at commit 03390e5 (`signoff run -j 4` on `signoff/decim.toml` and `signoff/recursion.toml`), with the sequencer as RTL through d_cosim. The whole-filter, settling and loop runs simulate the drawn recursion section and bias generator from their extraction (C only) and the other cells as schematics. The noise, OTA and start-up runs simulate the OTA from its schematic with the extracted bias generator. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). The benches sample the output through an ideal 100 ohm switch onto 0.5 pF, 2 ns after the falling edge of clk_adc.

| Parameter | Condition | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Gain at 1 MHz | 0.2 V differential peak, code 2 | -0.038 dB | -0.110 dB | -0.089 dB | ± 1 dB (± 0.5 dB at tt) |
| Trim code picked | | 3 | 3 | 3 | |
| Gain at 2.5 MHz less gain at 0.5 MHz | at the picked code | +0.007 dB | +0.006 dB | +0.002 dB | ± 0.6 dB |
| Gain at 0.5 MHz | code 3, -12 dBFS | -0.222 dB | -0.298 dB | -0.270 dB | |
| Worst alias, 7.5 to 12.5 MHz | 7.5, 8.33 and 9.17 MHz on the ideal stopband's peaks, one 12-sample record | -38.8 dB (8.33 MHz) | -38.3 dB (8.33 MHz) | -38.9 dB (8.33 MHz) | at most -30 dB |
| 7.5 MHz in the same record | | -68.3 dB | -56.0 dB | -81.3 dB | |
| Recursion settling, 0.4 V to 0.1 % | -40 C / 85 C | 26.6 / 33.3 ns | 37.3 / 40.6 ns | 23.2 / 29.8 ns | at most 45 ns |
| Recursion settling, 0.6 V to 0.1 % | -40 C / 85 C | 25.9 / 32.9 ns | 37.9 / 40.6 ns | 22.5 / 29.4 ns | |
| Recursion settling over 8 mismatch samples | 0.4 V step | 28.8 to 31.6 ns | | | at most 45 ns |
| Recursion output offset over 8 mismatch samples | zero input | -1.9 to +2.7 mV | | | ± 10 mV |
| Output noise, 0 to 5 MHz, estimate | -40 C / 85 C, code 7 | 175 / 224 uVrms | 164 / 210 uVrms | 188 / 239 uVrms | at most 250 uVrms |
| Power, all supplies | the sequencer's logic not included | 7.99 mW | 6.81 mW | 9.19 mW | at most 9 mW at tt |
| Output common mode less vcm at the samples | | 5.6 mV | 1.7 mV | 7.4 mV | |
| Start-up of one OTA with CMFB and bias | supply ramp to 20 mV of vcm, reset preset off | 1.44 us | 1.50 us | 1.44 us | at most 2 us |
| OTA gain at the 0.45 V differential swing edge | worst of -40 and 85 C, 1.62 and 1.98 V | 56.6 dB | 56.2 dB | 55.9 dB | at least 55 dB |
| OTA noise factor | worst of -40 and 85 C | 1.80 | 1.77 | 1.84 | at most 2 |

The noise estimate adds the kT/C terms of every sampling and transfer at the corner's own unit capacitance (ngspice's value), through the power gain of 1/D(z), to the integrated `.noise` of each OTA in each phase as it is sampled. ngspice has no periodic noise analysis, so this is an estimate, and the ADC's own sampling noise is not included. At ff_hot, 85 C the terms are kT/C 168.5 uVrms, summing OTA 82.1 uVrms, recursion OTA 115.5 uVrms in phase B and 93.8 uVrms in its phase A hold (239.3 uVrms in all).

Phase margins from `loop` (worst over the three corners at -40 and 85 C): summing transfer 84.5 degrees, summing reset 53.2 degrees, recursion transfer 84.1 degrees, recursion hold and reset 77.0 degrees, common-mode loops 90.9 degrees.

Power at ff_hot is 9.19 mW, over the 9 mW that the specification states at typical only. The sequencer draws nothing in these runs because it runs as RTL. Its power will come from the flow's report once the flow exists.

## Area

The recursion section is one drawn cell of 461 x 656 um (0.30 mm²), and the bias generator one of 37.4 x 34.0 um (1,271 um²), as signoff measures them (`recursion.area_um2`, `bias.area_um2`). The numerator, the summing integrator and the sequencer are not drawn yet, so the whole filter's area is not known.
