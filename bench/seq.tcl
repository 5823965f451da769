#!/usr/bin/env tclsh
# Sequencer bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liberty.tcl]
source [file join $root tcl sequencer.tcl]

set corners {tt ss ff}
set duties {45 50 55}

proc stop {message} {
    puts stderr "seq: $message"
    exit 1
}

# Run a command and return its output, failing on any error
proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        puts $output
        stop "[lindex $args 0] failed"
    }
    return $output
}

# Read the last value printed under name
proc figure {output name} {
    set value ""
    foreach line [split $output \n] {
        regexp [format {^%s = (-?[0-9]+)\s*$} $name] $line -> value
    }
    if {$value eq ""} {
        stop "no $name in the simulation output"
    }
    return $value
}

# Work folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build seq]
}
file mkdir $work

# Generate the delay model and compile both tests
if {[catch {liberty::write_delays [file join $work seq_dly_delays.svh]} message]} {
    stop $message
}
set rtl [sequencer::paths $root]
set bench [file join $work decim_seq_tb.vvp]
set reset [file join $work decim_seq_reset_tb.vvp]
puts "seq: compiling the bench and the reset test"
run iverilog -g2012 -I $work -s decim_seq_tb -o $bench {*}$rtl \
    [file join $root tb seq_monitors.sv] [file join $root tb decim_seq_tb.sv]
run iverilog -g2012 -I $work -s decim_seq_reset_tb -o $reset {*}$rtl \
    [file join $root tb decim_seq_reset_tb.sv]

# Schedule bench at every corner and duty
set failures 0
foreach corner $corners {
    foreach duty $duties {
        set output [run vvp -n $bench +corner=$corner +duty=$duty]
        set count [figure $output failures]
        puts "seq: bench $corner duty $duty %: failures $count"
        foreach line [split $output \n] {
            if {[string match "seq bench: smallest*" $line]} {
                puts "seq:   [string range $line 11 end]"
            }
        }
        if {$count > 0} {
            puts $output
        }
        incr failures $count
    }
}

# Model bench at every corner, each output sample against the ideal difference equation
set model_bench [file join $work decim_model_seq_tb.vvp]
run iverilog -g2012 -I $work -s decim_model_seq_tb -o $model_bench {*}$rtl \
    [file join $root model decim_model.sv] [file join $root tb decim_model_seq_tb.sv]
foreach corner $corners {
    set output [run vvp -n $model_bench +corner=$corner \
        +params=[file join $root tests cases model_nominal.params]]
    set count [figure $output failures]
    puts "seq: model bench $corner: failures $count"
    if {$count > 0} {
        puts $output
    }
    incr failures $count
}

# Reset test at every corner
set unknown 0
foreach corner $corners {
    set output [run vvp -n $reset +corner=$corner]
    set count [figure $output unknown_outputs]
    puts "seq: reset test $corner: unknown outputs $count"
    if {$count > 0} {
        puts $output
    }
    incr unknown $count
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
