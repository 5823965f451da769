# Recursion diverged with same-side feedback capacitors

The first recursion netlist let C_E and the C_D2 copies sample the output of their own side (the p-side capacitor on voutp). With a 0.1 V step on w the output ran away (0.10, 0.32, 0.86, 2.1 V) instead of settling.

The cause is the sign of the transfer. A capacitor whose bottom plate samples a voltage in phase A and whose top plate is dumped into the virtual ground in phase B passes that voltage on without inversion. The numerator and C_W rely on this, but C_E and C_D2 must subtract y[m-1] and y[m-2], so on the same side they added them.

The fix samples y on the opposite output: the p-side C_E and C_D2 bottom plates connect to voutn in phase A, and the n-side ones to voutp. C_W keeps its own side, and y = g w - d1 y[m-1] - d2 y[m-2] then holds. With a placeholder amplifier the recursion matched the ideal sequence within 0.1 mV, and with the transistor OTA at tt within 2 mV on a 0.4 V step (recursion section alone, schematic).
