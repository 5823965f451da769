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

The numerator set comes from an integer search of the ideal response (`make coefficients`). Its ideal ripple is 0.33 to 0.43 dB over the eight trim codes and its worst alias is -38.8 dB. The ideal trim criterion (gain at 2.5 MHz less gain at 0.5 MHz) crosses zero near code 1.4.

## Performance

Figures from one clean-clone run of `bash .ci/run` (`signoff run -j 7 signoff/decim.toml`), schematic view, with the sequencer as RTL through d_cosim. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). The benches sample the output through an ideal 100 ohm switch onto 0.5 pF, 2 ns after the falling edge of clk_adc.

| Parameter | Condition | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Gain at 1 MHz | 0.2 V differential peak, code 2 | -0.066 dB | -0.139 dB | -0.133 dB | ± 1 dB (± 0.5 dB at tt) |
| Gain at 0.5 MHz, code 2 | 0.1 V differential peak | -0.170 dB | -0.246 dB | -0.236 dB | |
| Trim code picked | | 2 | 2 | 1 | |
| Gain at 2.5 MHz less gain at 0.5 MHz | at the picked code | -0.002 dB | -0.009 dB | -0.005 dB | ± 0.6 dB |
| Worst alias, 7.5 to 12.5 MHz | five tones on 0.5 MHz alias bins, then 7.5 MHz alone | -39.4 dB (8 MHz) | -38.2 dB (8 MHz) | -39.7 dB (8 MHz) | at most -30 dB |
| 7.5 MHz alone | 0.2 V differential peak | -64.1 dB | -52.3 dB | -69.2 dB | |
| Recursion settling, 0.4 V to 0.1 % | worst of -40 and 85 C | 39.3 ns | 44.5 ns | 33.7 ns | at most 45 ns |
| Recursion settling, 0.6 V to 0.1 % | worst of -40 and 85 C | 39.7 ns | 44.8 ns | 34.2 ns | |
| Output noise, 0 to 5 MHz, estimate | 85 C, code 7 | 279 uVrms | 265 uVrms | 296 uVrms | at most 250 uVrms |
| Output noise, 0 to 5 MHz, estimate | -40 C, code 7 | 223 uVrms | 212 uVrms | 236 uVrms | at most 250 uVrms |
| Power, all supplies | the sequencer's logic not included | 6.65 mW | 5.55 mW | 7.82 mW | at most 9 mW at tt |
| Output common mode less vcm at the samples | | 0.2 mV | 2.7 mV | 2.3 mV | |
| Start-up of one OTA with CMFB and bias | supply ramp to 20 mV of vcm, reset preset off | 1.37 us | 1.27 us | 1.41 us | at most 2 us |

The noise estimate adds the kT/C terms of every sampling and transfer at the corner's own unit capacitance (ngspice's value), through the power gain of 1/D(z), to the integrated `.noise` of each OTA in its transfer phase. ngspice has no periodic noise analysis, so this is an estimate, and the ADC's own sampling noise is not included. At ff_hot, 85 C the kT/C terms are 159 uVrms, the summing OTA 140 uVrms and the recursion OTA 207 uVrms.

Phase margins from `loop` (worst over the three corners at -40 and 85 C): summing transfer 89.4 degrees, summing reset 50.2 degrees, recursion transfer 85.0 degrees, recursion hold and reset 79.3 degrees, common-mode loops 85.3 degrees.

The sequencer draws nothing in these runs because it runs as RTL. Its power will come from the flow's report once the flow exists.

## Area

No cell is drawn yet. The capacitor units alone cover 1,728 squares of 5.3 um with their grown edge, about 0.049 mm² before spacing, dummies and wiring. With those the estimate is about 0.07 mm².
