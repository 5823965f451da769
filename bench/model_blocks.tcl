# Block runs for the model's parameters

set model_blocks_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $model_blocks_root tcl tones.tcl]
source [file join $model_blocks_root tcl blocks.tcl]
source [file join $model_blocks_root tcl units.tcl]
source [file join $model_blocks_root tcl logs.tcl]

namespace eval model_blocks {
    variable root $::model_blocks_root

    # Source resistance of the bench's input, per side
    variable source_ohm 100.0

    # Estimated wire loads on each summing node in phase A, from the levels above the
    # leaves in spice/, with the top plates of the dumping copies
    variable sum_wire_f 775e-15

    # The bench ADC's sampling capacitor on each output
    variable adc_f 0.5e-12
}

# Write one block deck from its template and run it in its own folder, failing on any
# simulator error. Return the folder.
proc model_blocks::simulate {folder name template {extra {}}} {
    variable root
    global env
    set run [file join $folder $name]
    file mkdir $run
    set channel [open [file join $root bench $template] r]
    set lines [split [read $channel] \n]
    close $channel
    set lines [lmap line $lines {string map [list {$ROOT} $root] $line}]
    set deck [list [lindex $lines 0] ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\"" {*}$extra {*}[lrange $lines 1 end]]
    set channel [open [file join $run deck.sp] w]
    puts $channel [join $deck \n]
    close $channel

    puts "model blocks: running $name"
    flush stdout
    set status [catch {exec sh -c "cd '$run' && exec ngspice -b deck.sp > run.log 2>&1"} message]
    set channel [open [file join $run run.log] r]
    set log [read $channel]
    close $channel
    if {$status} {
        error "ngspice run $name failed: $message (see $run/run.log)"
    }
    logs::check_run $log $name $run/run.log
    return $run
}

# Run every block and write the model's parameter file. Return a dict of the file's
# path and the block figures that the benches print.
proc model_blocks::run {folder} {
    variable root
    variable source_ohm
    variable sum_wire_f
    variable adc_f
    global env
    file mkdir $folder

    # Read every capacitor unit of the corner and seed
    set run [simulate $folder capacitors model_caps.sp]
    set channel [open [file join $run run.log] r]
    set capacitors [blocks::capacitances [read $channel]]
    close $channel

    # Take the OTA transfer over the swing and its input capacitance
    set run [simulate $folder ota model_ota.sp]
    set transfer [blocks::transfer [file join $run ota_transfer.txt]]
    set channel [open [file join $run run.log] r]
    set input_f [expr {[logs::value [read $channel] ota_input_capacitance_ff] * 1e-15}]
    close $channel

    # Take the switches' on-resistance over the input range
    set run [simulate $folder switches model_switch.sp]
    set resistance [blocks::switch_resistance [file join $run switch_resistance.txt]]
    set resistances [blocks::switch_table [file join $run switch_resistance.txt]]

    # Fit the settling law to the summing steps' errors from 36 to 60 ns into each long
    # phase A. The window holds the end of the filter's phase A at every corner, where a
    # step that slews longer leaves more of its error.
    set run [simulate $folder summing model_sum.sp]
    lassign [tones::read_wrdata [file join $run summing_step.txt] {1 2}] times values phase
    set steps [blocks::phase_steps $times $values $phase [expr {$env(SIGNOFF_VDDD) / 2.0}] 400e-9 36e-9 60e-9]
    if {[llength $steps] != 4} {
        error "[llength $steps] summing steps found, 4 driven"
    }
    lassign [blocks::settling_law $steps] sum_tau sum_slew sum_delay sum_misfit

    # Fit the recursion step of the held phase B from 451 ns on, over 20 time constants
    set run [simulate $folder recursion model_rec.sp]
    lassign [tones::read_wrdata [file join $run recursion_step.txt] {1}] times values
    lassign [blocks::step_figures $times $values 451e-9 569e-9] rec_tau rec_slew

    # Track resistance of each copy besides its bottom-plate switch: the source and the
    # top-plate switch at vcm. The model adds the bottom-plate switch at the input level.
    set channel [open [file join $root spice numerator.spice] r]
    set sizes [blocks::copy_switches [read $channel]]
    close $channel
    set tracks {}
    dict for {key size} $sizes {
        dict set tracks $key [list [expr {$source_ohm + [blocks::resistance_at [dict get $resistances $size] 0.9]}] $size]
    }
    if {[dict size $tracks] != 33} {
        error "switch sizes of [dict size $tracks] numerator copies found, 33 drawn"
    }

    # Parasitics: the OTA input, the summing node's estimated wires, and the recursion
    # node's extracted capacitance where the section is drawn
    set channel [open $env(SIGNOFF_NETLIST) r]
    set netlist [read $channel]
    close $channel
    set rec_wire [blocks::node_capacitance $netlist recursion xs_p]
    set out_wire [blocks::node_capacitance $netlist recursion voutp]
    set sum_node [expr {$input_f + $sum_wire_f}]
    set rec_node [expr {$input_f + $rec_wire}]
    set rec_out [expr {$adc_f + $out_wire}]

    # Write the parameter file
    set path [file join $folder model.params]
    set channel [open $path w]
    puts $channel [blocks::params_text $capacitors $transfer [list $sum_tau $sum_slew $sum_delay] [list $rec_tau $rec_slew 0.0] \
        $tracks $resistances $sum_node $rec_node $rec_out]
    close $channel

    set unit [expr {[dict get $capacitors {d0 p}] / 128.0}]
    puts [format "model blocks: unit %.2f fF, OTA gain %.1f dB at 0.1 V and %.1f dB at 0.45 V output, input %.0f fF" \
        [expr {$unit * 1e15}] [blocks::gain_at $transfer 0.1] [blocks::gain_at $transfer 0.45] [expr {$input_f * 1e15}]]
    puts [format "model blocks: summing tau %.2f ns, slew %.4f V/ns, delay %.2f ns (%.2f rms in the log of the error); recursion tau %.2f ns, slew %.3f V/ns" \
        [expr {$sum_tau * 1e9}] [expr {$sum_slew * 1e-9}] [expr {$sum_delay * 1e9}] $sum_misfit [expr {$rec_tau * 1e9}] [expr {$rec_slew * 1e-9}]]
    puts [format "model blocks: worst switch on-resistance sw_s %.0f, sw_m %.0f, sw_l %.0f ohm; recursion input node %.0f fF, output load %.0f fF" \
        [dict get $resistance s] [dict get $resistance m] [dict get $resistance l] [expr {$rec_node * 1e15}] [expr {$rec_out * 1e15}]]
    flush stdout
    return [dict create path $path unit_f $unit sum_tau $sum_tau sum_slew $sum_slew sum_delay $sum_delay rec_tau $rec_tau]
}
