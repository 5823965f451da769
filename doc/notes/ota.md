# OTA and loop bench failures

## Standard PMOS threshold near 1 V
The standard pfet_01v8 measured a threshold of about 1 V at L of 0.25 um or more, which left no headroom for the PMOS cascodes at 1.62 V. The cascodes use pfet_01v8_lvt, and the folding current sources keep the standard device, which only needs more gate drive.

## LVT cascodes with low drain voltage
Below 0.5 V across it the LVT PMOS has a large output conductance, and the first cut had 37 dB of open-loop gain. Standard folding sources and 1 um cascodes raised it to about 60 dB at vcm, still short of the 70 dB budget. Gain boosting of the PMOS cascodes is the next step and has not been tried.

## Shared reference in the loop bench
With one vcm node for every copy of the loop, the common-mode injections coupled through it and the common-mode loop gain read 0 dB. Each copy now has its own 0.9 V reference through 50 ohm and 100 pF.

## ngspice control language
A vector made with `let` before `ac` is lost after it, so the bench keeps its failure count in a `set` variable. A name built as `pm_cm_{$c}` does not expand inside `if`, so the value passes through a temporary.

## .noise stopped with too many iterations
The analysis aborted until its input source was given an `ac` value.

## Bench switch far weaker than intended
The first bench transmission gate was 4 to 10 kohm, not 300 ohm, which hid most of C_W from the summing loop and put its crossover three times too high. With the project's sw_l in its place the reset-phase margin fell to 45.1 degrees at ff_hot, 85 C. An 8 Cu load on each summing output brings it to 49.8 degrees, and the filter netlist carries the same load.

## Common-mode loop broken at a resistor link
The common-mode loop lies inside the cell, so the bench breaks it at a poly link between the sense node and the sink gates. The first link was 184 ohm, enough to hide up to 30 degrees of common-mode phase. It is now a 5.6 ohm link.
