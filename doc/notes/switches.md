# Switch and driver failures

## Standard-Vt transmission gates stop conducting at mid-rail
At ss, 1.62 V, -40 C a standard-Vt transmission gate of 10/20 um measured 80 kohm at 0.9 V, because neither device has enough gate drive there. The switches use LVT devices (nfet_01v8_lvt L = 0.15 um, pfet_01v8_lvt L = 0.35 um), which give 1.14 kohm at the same size. The on-resistance still varies by 8.2 times from 0.5 to 1.3 V at that corner, which only gate boosting would fix.

## Dummies overcompensated on the small switch
The first sw_s dummies had narrower fingers than the main devices and left -2.35 mV of step where the switch without dummies left +2.6 mV. Each dummy is now half the fingers of its main device at the same finger width, which gives -0.27 mV on 5 units at tt.

## Symbol pin order sets the netlist order
xschem took the .subckt port order from the symbol's pins, so the first swdrv netlist came out as `en ph vddd vssd on onb`. The symbol pins are now in port order, and every leaf's .subckt line is checked against its port list.

## Sixteen-transistor driver made the whole filter too slow to simulate
The first swdrv used 16 MOSFETs (NAND2, two matched three-stage paths and a weak latch) to align on and onb within 31 ps. With 132 drivers in the numerator and one per switch pair in the recursion the whole filter held about 3,800 MOSFETs. ngspice then spent 10 minutes expanding the kit's binned models, which grows faster than linearly with the number of MOSFET instances, and 16 minutes per simulated microsecond. The driver is now a NAND2 and one inverter (6 MOSFETs), with on lagging onb by one inverter delay, and each recursion switch group shares one or two drivers with tied outputs. The whole filter holds about 2,700 MOSFETs, which expand in under 2 minutes and simulate at about 5 minutes per microsecond at tt.
