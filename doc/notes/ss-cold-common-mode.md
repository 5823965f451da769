# Output common mode slow to settle at ss_cold

In the whole-filter run at ss_cold (ss, 1.62 V, -40 C, high R and C), the output common mode starts near 0.3 V once the clocks run and creeps towards vcm with a time constant of about 2 us. At the sample instants of the measurement window (1.5 to 2.5 us) it is still up to 266 mV below vcm. At tt and ff_hot the same run gives 0.9 and 1.3 mV. The 1 MHz gain at ss_cold is still -0.23 dB, inside the function row.

The start-up bench, which runs one OTA with its CMFB and bias on a supply ramp, settles in 1.03 us at ss_cold, so the slow creep comes from the filter around the OTAs. The likely cause is common-mode charge. Each period C_W, C_E and C_D2 (up to 11 pF a side) swing between vcm and the amplifier outputs, so an output common mode away from vcm draws a common-mode charge that the switched-capacitor CMFB, which corrects only a fraction of the error each period through its 0.25 pF refresh capacitors, cannot replace quickly at the slow corner.

This is not fixed yet. The candidate fixes are larger refresh capacitors in the CMFB, and presetting the CMFB sense capacitors to their operating charge while rst_n is low. Either one changes the common-mode loop, so the loop bench must be run again at every corner after it.
