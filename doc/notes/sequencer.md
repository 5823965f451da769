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

## Phase lines driven by minimum-size gates
Synthesis mapped the phase outputs to or2_1, a21o_1 and buf_4 cells, sized for the 50 fF that the first flow constraints put on every output. Each phase line reaches its switch drivers across the numerator, up to about 40 `swdrv` inputs of about 22 fF each, so phase A carries about 1 pF and an or2_1 would give it edges of several nanoseconds against gaps of 0.4 to 1.1 ns. Every phase now leaves `seq_phases` through a kept buf_16 (`seq_buf`), the gap and late logic read the driven lines, and the flow loads the phase ports with 1.0 pF (phase A), 0.45 pF (track) and 0.2 pF (phase B). With buf_8 the slow corner's phase A settled 7.65 ns after its clock edge and the flow missed setup by 0.66 ns.

## Buffers added on output ports by synthesis
The flow's synthesis inserts a buf_4 wherever an output port and an inner net are the same wire (SYNTH_INSBUF), so a phase port was driven by a buf_4 behind the kept buf_16. The flow sets SYNTH_INSBUF to 0, and the SPICE generator joins the nets of each `assign`.

## The flow inside a parallel build
The first clean-clone CI run with the flow stopped in `make -j4 all`: the flow's own make inherited the four jobs and stopped with "No rule to make target .../2_1_floorplan.sdc, needed by .../2_floorplan.sdc". Run alone, without jobs, it had passed. The Makefile now starts the flow's make with `-j1`, and `make -j4 flow` then passes in a clean clone (176 s of CPU time).
