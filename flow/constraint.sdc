# decim_seq timing constraints

set period 33.333
set phase_ports [get_ports {trk_e[*] trk_l[*] pa_e pa_l pb_e pb_l}]

# Clock and inputs
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_input_transition 0.2 [get_ports {clk rst_n}]

# rst_n only clears the reset synchroniser, whose second stage times the rest
set_false_path -from [get_ports rst_n]

# Switch driver gates, about 22 fF each, and estimated wiring on every output
set_load 0.05 [all_outputs]
set_load 1.0 [get_ports {pa_e pa_l}]
set_load 0.45 [get_ports {trk_e[*] trk_l[*]}]
set_load 0.2 [get_ports {pb_e pb_l}]

# Corner spread not covered by the two Liberty corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Keep the phase generator and its lines as synthesised. The delay cells set the
# non-overlap gaps, and its SPICE netlist for the whole-filter runs is taken from synthesis.
set_dont_touch [get_cells {phases/*}]
set_dont_touch [get_nets {trk_e[*] trk_l[*] pa_e pa_l pb_e pb_l}]

# Each phase's gap cell reads the other phases, so the phase generator is a ring of
# combinational loops. Cut them at the gap cells. A gap only delays a phase's rise,
# so the cut makes every phase rise earlier than it does, which the enable checks
# below take as the pessimistic case.
set_disable_timing -from A -to X [get_cells {phases/*gap.delay_cell}]

# Every phase, its late version included, must settle within phase_settle of the
# clock edge that requests it, from either clock edge
set phase_settle 7.0
set_output_delay -max [expr {$period / 2 - $phase_settle}] -clock clk $phase_ports
set_output_delay -max [expr {$period / 2 - $phase_settle}] -clock clk -clock_fall -add_delay $phase_ports

# Enables against the phases that gate them. An enable must settle before its phase
# rises, taken as the bare clock edge of that rise (output delay 0, late check), and
# must not change until phase_settle after the clock edge that ends its late phase
# (output delay -phase_settle, early check). An enable that arrives after its phase
# has risen, or that changes before the phase has fallen, shows as negative slack.
set track_enables [get_ports {trk0[*] trk1[*] trk2[*]}]
set phase_a_enables [get_ports {dmp0[*] dmp1[*] dmp2[*] d2a_trk d2b_trk}]
set phase_b_enables [get_ports {d2a_dmp d2b_dmp}]

# Track enables load one clock before their phase rises and two before it falls
set_output_delay -max 0 -clock clk $track_enables
set_output_delay -min -$phase_settle -clock clk $track_enables
set_multicycle_path -hold 1 -to $track_enables

# Dump and C_D2 track enables load at 66.7 ns, one clock before phase A rises,
# and half a clock after it falls at 50 ns of the next period
set_output_delay -max 0 -clock clk $phase_a_enables
set_output_delay -min -$phase_settle -clock clk -clock_fall -add_delay $phase_a_enables

# C_D2 dump enables load at 33.3 ns, half a clock before phase B rises at 50 ns,
# and one clock after it falls at 100 ns
set_output_delay -max 0 -clock clk -clock_fall $phase_b_enables
set_output_delay -min -$phase_settle -clock clk -add_delay $phase_b_enables
set_multicycle_path -hold 1 -to $phase_b_enables

# Recursion reset and ADC clock settle within one clock
set_output_delay 0 -clock clk [get_ports {rec_rst clk_adc}]
