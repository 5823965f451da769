# Output noise estimate

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the noise row is an estimate. The `noise` bench adds in power the kT/C terms of every sampling and transfer, at the corner's own unit capacitance, and one term for each OTA noise that a capacitor samples. Each OTA term is the `.noise` output of that OTA with its switches frozen in one phase, integrated over 1 Hz to 10 GHz, times the power gain with which the sampled value reaches the output samples. Integrating over the whole closed-loop bandwidth is right because every sampled value folds into 0 to 5 MHz at the 10 MS/s output. The bench runs at trim code 7 (the largest C_E), and the sum is `noise::estimate` in `tcl/noise.tcl`.

| Term | Deck | What is sampled | Power gain to the output (code 7) |
|---|---|---|---|
| kT/C | (`tcl/ktc.tcl`) | every sampling and transfer, both sides | 1/D(z), 1.18 |
| Summing OTA, phase A | `bench/noise_sum.sp` | its output, by C_W at the end of phase A | (C_W/C_D0)² through 1/D(z), 1.18 |
| Recursion OTA, phase B | `bench/noise_rec.sp` | the voltage across C_D0 when the transfer switches open | 1/D(z), 1.18 |
| Recursion OTA, phase A hold | `bench/noise_hold.sp` | its output, by the ADC, C_E and the tracking C_D2 copy | 1 + 2.02 = 3.02 |

The ADC's own sampling noise (its switch on 0.5 pF) belongs to the ADC and is not counted.

## Recursion OTA in phase B

In phase B the summing node xs connects only to capacitor plates and the OTA's gates, so its charge cannot change. Noise that moves the output by v therefore moves xs by βv, where β is C_D0 over all the capacitance on xs (C_D0, C_W, C_E, C_D2, wiring and the input pair), about 0.27. When the transfer switches open, C_W, C_E and C_D2 leave with their charge, and what stays is the voltage across C_D0, (1 − β)v. That error adds to y[m] and goes round the recursion like any other error of y, so it reaches the output through 1/D(z).

The deck reads the voltage across each C_D0 through noiseless controlled sources, so the wiring and input capacitance enter β without a hand value. At every corner the held noise comes out at 73 % of the output noise.

## Recursion OTA in phase A hold

In phase A the OTA holds y[m−1] through C_D0 alone, and xs still floats, so the hold's noise leaves the charge on C_D0 alone. It only moves the output, by the OTA noise over the hold's closed-loop bandwidth, and three capacitors take it:

- The ADC samples the output once. That noise enters its output sample with a gain of 1 and goes no further.
- C_E samples the opposite output at the end of phase A and is subtracted, scaled by C_E/C_D0 = 1 + d1, in the next phase B.
- The C_D2 copy that tracks samples at the same instant and is subtracted, scaled by d2, one period later.

The noise n of one hold thus reaches y through −((1 + d1) + d2 z⁻¹)/D(z), a power gain of 2.02 at code 7. The ADC's sample in period m+1 and the feedback in y[m] come from different holds, which are uncorrelated because each phase's bandwidth is far above 10 MHz, so the two add in power, 3.02 in all.

## Figures

The table gives the `noise` bench at each corner in CI's clean-clone run at commit 6f22a47 (schematic OTA with the extracted bias generator, code 7), in uVrms differential.

| Corner | Temperature | kT/C | Summing OTA | Recursion OTA, phase B | Recursion OTA, phase A hold | Total |
|---|---|---|---|---|---|---|
| tt | -40 C | 125.9 | 60.1 | 83.0 | 65.8 | 175.2 |
| tt | 85 C | 156.1 | 78.0 | 109.1 | 87.9 | 223.8 |
| ss_cold | -40 C | 117.2 | 57.0 | 78.7 | 61.9 | 164.3 |
| ss_cold | 85 C | 145.2 | 74.1 | 103.3 | 82.6 | 209.9 |
| ff_hot | -40 C | 135.9 | 63.5 | 88.3 | 70.6 | 187.9 |
| ff_hot | 85 C | 168.5 | 82.1 | 115.5 | 93.8 | 239.3 |

Every figure meets the specification's 250 uVrms. The design target of 225 uVrms, which keeps room for the estimate's error and for extraction, is missed at ff_hot, 85 C by 14.3 uVrms. There the kT/C terms alone are 168.5 uVrms, and the next lever is the numerator's total tap capacitance (the numerator at 128ths), which has not been tried. Note that the recursion OTA's terms come from the schematic OTA, because the noise decks hold the OTA alone and not the drawn section.

## Failure met: operating points off after the OTA redesign

After the OTA's CMFB reference moved from vbn to its own vbs, the three noise decks still held the CMFB sense node at vbn through their DC aid. At ff_hot, 85 C the operating point's output common mode then sat 32 mV from vcm, the decks' 20 mV check failed, and the bench gave no figure. The aid now uses vbs, as the OTA's refresh capacitors do, and every operating point is within 12 mV of vcm.
