# Output common mode slow to settle at ss_cold

## What was seen

In the whole-filter run at ss_cold (ss, 1.62 V, -40 C, high R and C), the output common mode started near 0.3 V once the clocks ran and crept towards vcm with a time constant of about 2 us. At the sample instants of the measurement window it was still up to 266 mV below vcm. At tt and ff_hot the same run gave 0.9 and 1.3 mV.

## Cause

The switches of the OTA's switched-capacitor CMFB were standard-threshold gate pairs of 1/2 um. A DC sweep of such a pair at ss, -40 C, 1.62 V gives 2.6 kohm at 0.5 V, 29 kohm at 0.7 V and 740 kohm at 0.9 V: at vcm, where the refresh capacitors connect, the pair is nearly off. Each 0.25 pF refresh capacitor then charges with a time constant of about 185 ns inside a phase of about 45 ns, so each period corrected only a small part of the common-mode error, and the error shrank as the outputs rose into the switches' dead zone.

The same sweep showed that the bench ADC's standard 4/8 um pair is 240 kohm at 0.9 V, so its 0.5 pF tracked too slowly once the output common mode rose. The -0.23 dB gain that the first run read at ss_cold came partly from this bench switch. A first try, the reset preset below alone with the old bench ADC, read -2.8 dB at ss_cold with an unchanged output waveform, because the preset had lifted the output common mode towards 0.9 V, where that bench switch is weakest.

## Fix

- The CMFB's twelve switch pairs are lvt devices of 1/2 um (nmos 1 um at 0.15 um, pmos 2 um at 0.35 um), about 12 kohm at 0.9 V at ss_cold, 3 ns on a refresh capacitor.
- While the recursion integrator is in reset, each OTA pulls its outputs to vcm through 16/32 um lvt pairs and holds its CMFB sense node at vbn through a 4/8 um pair, so that the sense and refresh capacitors start close to their operating charge rather than from the operating point of the DC solution, where the outputs sit near 0.05 V. The OTA's own current works against the output switches at ss_cold, so the outputs reach about 0.79 V by reset release there.
- The bench ADC's switch was replaced (see the note on the bench ADC).

With the first two, the filter run at ss_cold (`signoff sim signoff/decim.toml filter --corner ss_cold`, schematic) holds the output common mode within 2.7 mV of vcm at the sample instants, which start 1.0 us after reset release. Its gain figure (0.126 dB) came through an lvt bench switch that reads high, and is not used. The loop bench at ff_hot gave common-mode phase margins of 85.3 and 85.4 degrees afterwards (85.6 and 85.9 before), and the start-up bench at ss_cold, which leaves the preset off, settles in 1.27 us.
