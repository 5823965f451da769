# The bench ADC's switch read the gain wrong

The whole-filter benches sample the output the way the 10 MS/s ADC does: 2 ns after the falling edge of clk_adc a switch opens onto 0.5 pF of kit MIM a side, and the measurement reads the held charge.

## Dead zone at ss_cold

The first bench switch was a standard kit gate pair of 4/8 um. A DC sweep at ss, -40 C, 1.62 V gives 0.5 kohm at 0.5 V but 240 kohm at 0.9 V, so once the output common mode came close to vcm the 0.5 pF no longer followed the output within the 35 ns it tracks. The -0.23 dB gain read at ss_cold in the first sign-off run came partly from this, and after the reset preset (note on the ss_cold common mode) the same switch read -2.8 dB in the filter run at ss_cold (`signoff sim`, schematic) from an output waveform that had not changed.

## Charge injection

An lvt pair of 8/16 um has no dead zone (1.5 kohm at 0.9 V at ss_cold), but its channel charge is released onto the 0.5 pF at each opening, and that charge depends on the signal: with both halves it adds about half the gate capacitance, some 5 % of the hold capacitor, to the slope of the held value. The filter run at tt (`signoff sim signoff/decim.toml filter --corner tt`, schematic) read +0.37 dB, where the filter's own output at the same instants (from the saved voutp and voutn) gives -0.07 dB.

## Fix

The bench ADC's switch is an ngspice voltage-controlled switch of 100 ohm on and 1 Tohm off, driven by clk_adc through the 2 ns delay, onto the same kit MIM. It loads the output as an ADC does and releases no charge, so the held samples are the filter's output. The ADC's own sampling errors belong to the ADC and are not part of these rows.
