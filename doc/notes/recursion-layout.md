# Recursion section layout

The recursion section is one Magic cell, `recursion`, drawn by `layout/recursion.tcl` from the transistor cells of `layout/cells.tcl` (`make layout`). The D(z) array sits in the middle, with a ring of dummy units on vssa. Rows of switch cells with their drivers lie north and south of it, next to the capacitors they serve, and the OTA row sits beside the array. Metal2 channels between the rows carry each net once, and metal3 spines bring the ports to the south edge. The summing nodes, the top plates and the outputs run between vssa shields. Each capacitor's units are placed as a common centroid about the array centre, and the p and n units mirror each other, which the script checks when it draws the cell. The cell is 461 x 656 um (0.30 mm²).

The layout is signed off in `signoff/recursion.toml` (KLayout and Magic DRC, Magic and netgen LVS, C-only extraction, and the settling row on the extraction), and `signoff/decim.toml` simulates the same extraction in every bench that holds the recursion section. The planted fault `tests/faults/floating_trim_unit.patch` leaves one trim unit's top plate unconnected, and LVS catches it.

## Failures met

### The finger-by-finger extraction did not finish
Magic writes every finger as its own MOSFET, 4,526 instances, and a 200 ns stretch of the settling deck took 501 s and 2.9 GB on that netlist against 42 s on the schematic, so a settling run did not finish in 30 minutes. `layout/fingers.tcl` merges identical fingers into 390 devices with the junction areas summed, which runs the same stretch in 8.7 s with the same differential output to 0.01 mV. The configurations simulate that netlist through signoff's `extracted` key, which checks it against the schematic and against Magic's capacitance.

### Settling lost 11 ns to the wiring
On the extraction the 0.4 V step at ss, 1.62 V, 85 C took 44.9 ns against 33.8 ns on the schematic, 0.1 ns inside the specification's 45 ns. The loop time constant grew from about 4.7 to 6.2 ns. The shielded summing nodes carry about 0.6 pF to vssa each, each top plate about 0.7 pF, and each output 0.8 pF, which lowers the feedback factor from about 0.24 to 0.21 and adds to the load. Widening the track pitch from 0.8 to 1.2 um gained only 1 ns for 50 % more area. The OTA's tail current was raised from 1.27 to 1.46 mA and its folding sources from 0.91 to 0.98 mA, which brings the step to 40.5 ns for 0.4 mW more at tt. The summing output load then went from 128 to 176 units to keep the summing reset loop's margin at 52.5 degrees at ff_hot, 85 C.

### Benches probed nets that the extraction had renamed
The loop bench holds the recursion's capacitor plates and summing nodes with bench-only DC paths by their schematic names (`xr.xs_p`, `xr.cwt_p` and so on). The first extraction named those nets after the subcells' pins (`xota.inn`), so the DC paths went to new, unconnected nodes, the operating point fell into a latched state 0.42 V off vcm, and the bench printed no margin. The layout script now labels each inner channel net with its schematic name, and the extraction keeps those names.
