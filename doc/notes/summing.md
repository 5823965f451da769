# Summing section

The summing integrator is a hand-written level of its own, `spice/summing.spice`, which `decim` and the summing transfer bench both instantiate. It holds the OTA, C_FS with its reset switches, their drivers and the reset-loop compensation. The estimated wires that join it to the numerator and to C_W stay in `decim`, because they belong to the level that places the blocks.

## Compensation grounded in phase B only

In phase B the reset switches close the summing OTA's loop at unity feedback, where its folding-node pole sits close to the crossover. The loop needs about 7 pF on each output there. The first design kept a 176-unit plate from each output to vssa at all times, which doubled the load that the branch current must slew in phase A, when the taps dump into the summing node.

Each output now has a 128-unit plate (59.8 um square) whose bottom is grounded through a 20/0.15 NMOS switch in phase B and floats in phase A. The switch is driven by its own `swdrv` from `pb_e`. In phase A the plate hangs in series with the open switch's junction, so the OTA drives C_W, its switches, the CMFB and the wiring alone. The switch's resistance puts a zero in the reset loop near its crossover, which adds margin: `signoff sim signoff/decim.toml loop` gave the reset margins below, against 49.5 degrees at ff_hot, 85 C with the fixed 176-unit plate.

| Corner | -40 C | 85 C |
|---|---|---|
| tt | 66.3 deg | 61.5 deg |
| ss_cold | 76.6 deg | 69.7 deg |
| ff_hot | 59.5 deg | 56.9 deg |

With 96 units the margin fell to 49.2 degrees at ff_hot, 85 C, and with 64 units to 39.3 degrees, so 128 units were kept.

## Summing transfer

`bench/sum_transfer.sp` runs the summing section with one copy of each of the eleven taps (98 units a side), each with the switches and dump drivers of its size in the numerator, and C_W of 180 units behind its phase A switch. Every copy samples a 0.4 V differential input in phase B and dumps it in phase A, so that each phase A transfers the full-scale step from a reset C_FS, 0.436 V differential at the output. The sign of the input changes every period. The OTA's preset holds the common mode for the first 150 ns, and the bench judges the fifth and sixth periods, when the common mode is within about 20 mV of its final value.

The post-processor `bench/sum_transfer_post.tcl` prints two figures, each the worse of the two periods:

- `slew_ns`, the time from the start of phase A until the OTA's differential input last returns inside its linear range. The range is the input at which the transconductance of an open-loop copy of the OTA, swept in the same run, falls to a tenth of its value at zero (`settle::linear_range`).
- `error_pct`, the output 0.5 ns before phase A ends against the ideal transfer of 98 units onto 90.

The project rows `summing_slewing` (at most 10 ns) and `summing_transfer_error` (within 1 %) hold them at every corner and at -40 and 85 C. The planted fault `tests/faults/comp_plate_phase_a.patch` grounds the plates in phase A instead of phase B, the slip that loads phase A with them again, and the slewing row catches it (18.2 ns at tt, 85 C in a `signoff sim` of `sum` on a patched copy, where the error stayed at -0.14 %).

## Failures met

### Plates behind a transmission gate
The first version switched the top of each plate onto the output through an `sw_l`. At ss_cold, -40 C the gate's resistance at mid-rail was high enough that the plate no longer damped the loop, and the reset margin fell to 40.7 degrees. A switch between the plate's bottom and vssa sees the full gate drive and kept the margin above 56 degrees at every corner.

### One switch for all taps
The first transfer bench dumped 100 units through a single set of `sw_l` switches. At ss_cold, -40 C their resistance left the output 1.7 % short, a figure of the bench and not of the circuit, because each copy in the numerator has switches sized for its own capacitor. The bench now has one copy of each tap with its own switches and dump drivers. Four drivers shared by every copy delayed the dump by up to 0.7 ns and were dropped for the same reason.

### Common mode still moving
Started from its operating point, the summing OTA's common mode sat 90 mV above vcm and took more than five periods to settle, and at ss_cold, 85 C the error read -2.1 % in the third period against -0.01 % in the tenth. The preset now holds the common mode for the first 150 ns, as reset does in the filter, and the bench judges the fifth and sixth periods.
