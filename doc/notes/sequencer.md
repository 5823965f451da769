# Sequencer and co-simulation failures

## Corner plusarg inside a .model line
ngspice 45 turns any `name=word` inside a `.model` string into a parameter expression, so `"+corner=ss"` in the d_cosim card failed with "Undefined parameter [ss]", and a quoted form passed an empty corner, which the model's `$fatal` caught. The delay model also accepts `+corner_ss`, which the whole-filter decks use.

## String case in Icarus
A `case` on a string variable gave "VVP ERROR %cmp/u" and kept the typical delays without saying so. The model uses if and else string compares.

## $countones on a function result
Icarus returned a wrong count at one time step when `$countones` was applied to a function result directly. The bench computes the value into a variable first and uses `$onehot`.

## Reserved word as an instance name
`cell` is a SystemVerilog keyword, so the delay cell instance is named `delay_cell`.

## Rejected time steps in the Icarus shim
In whole-filter runs the Icarus shim prints "Error: time reversal ... in Icarus Shim VPI!" each time ngspice rejects a time step after Icarus has advanced. The shim goes on, and the message only says that Icarus ran up to one step ahead. The whole-filter driver counts these lines and reports the count, and treats every other error line as a failed run.

## Path of the compiled sequencer lowered
ngspice lowers the case of a `.model` line, so a d_cosim card that named the compiled sequencer by its absolute path failed in a folder with capitals in its name ("Unable to open input file"), and the sequencer's outputs stayed at zero. The run still ended normally and only its missing ADC samples stopped the bench. The whole-filter driver now copies the compiled file into each run folder and names it without a path, and it treats "Unable to open input file" and a mismatched co-simulator port count as a failed run.
