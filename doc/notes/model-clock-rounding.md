# Model tones leaked through a rounded clock

The first model runs read the ideal passband with errors of up to 0.0025 dB that changed from bin to bin, and a linear OTA table gave harmonics at -98 dB.

The cause was the testbench clock. Half a period of 16.6667 ns was written as a relative delay, which Icarus rounds to the 1 ps precision of the timescale, so every clock edge came 0.33 ps late and the output rate drifted by 2e-5 from 10 MHz. The tones were then no longer on the record's bins and leaked into each other.

The fix places every edge at its own absolute time, 10 ns plus a whole number of half periods, under a timescale of 1 ns / 1 fs. The ideal response then reads within 1e-5 dB and the linear table gives a THD of -246 dB.
