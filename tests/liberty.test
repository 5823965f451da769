# Liberty delay reader tests

package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl liberty.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

# Round to a tenth of a ps for comparison
proc delays {path cell pin related slew load} {
    set result [liberty::delay $path $cell $pin $related $slew $load]
    return [list [format %.1f [dict get $result rise_ps]] [format %.1f [dict get $result fall_ps]]]
}

# Known answers
test liberty-table-point {a table point gives its own rise and fall} -body {
    delays [case delay_ns_pf.lib] test_buf X A 0.1 0.01
} -result {300.0 350.0}

test liberty-table-interpolation {a point between rows and columns is interpolated} -body {
    delays [case delay_ns_pf.lib] test_buf X A 0.05 0.005
} -result {247.5 323.8}

test liberty-table-interpolation-edge {the last segment of each axis is reached} -body {
    delays [case delay_ns_pf.lib] test_buf X A 0.3 0.055
} -result {735.0 567.5}

test liberty-arc-choice {the arc of the named related pin is read} -body {
    delays [case delay_ns_pf.lib] test_buf X B 0.05 0.005
} -result {847.5 923.8}

test liberty-cell-choice {a cell listed earlier is not read in place of the named one} -body {
    delays [case delay_ns_pf.lib] slow_buf X A 0.05 0.005
} -result {647.5 647.5}

test liberty-template-units {transposed template axes and ps and fF units give the same delays} -body {
    delays [case delay_transposed_ps_ff.lib] test_buf X A 0.05 0.005
} -result {247.5 323.8}

test liberty-table-ends {the first and last points of both axes lie in the table} -body {
    list [delays [case delay_ns_pf.lib] test_buf X A 0.5 0.1] \
        [dict map {name value} [liberty::delay [case delay_ns_pf.lib] test_buf X A 0.01 0.001] {
            expr {abs($value - [dict get {rise_ps 209.1 fall_ps 304.55} $name]) < 1e-9}
        }]
} -result {{1350.0 875.0} {rise_ps 1 fall_ps 1}}

# Write the delay include for a list of corners and return its parameter lines
proc written {corners slew load} {
    set saved [list $liberty::corners $liberty::cell $liberty::slew_ns $liberty::load_pf]
    set path [file join [temporaryDirectory] delays.svh]
    file delete $path
    try {
        set liberty::corners $corners
        set liberty::cell test_buf
        set liberty::slew_ns $slew
        set liberty::load_pf $load
        liberty::write_delays $path
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } finally {
        lassign $saved liberty::corners liberty::cell liberty::slew_ns liberty::load_pf
        file delete $path
    }
    return [regexp -all -inline -line {^localparam.*$} $text]
}

test liberty-write-rise-fall {the include holds the rise and the fall delay each under its own name, rounded} -body {
    # At a ninth of the slew span and two ninths of the load span, rise reads 222.6 ps and fall 311.3 ps
    written [list tt [case delay_ns_pf.lib]] 0.02 0.003
} -result {{localparam int DLY_TT_RISE_PS = 223;} {localparam int DLY_TT_FALL_PS = 311;}}

test liberty-write-missing {a missing corner library fails and leaves no include} -body {
    list [catch {written [list tt [case delay_ns_pf.lib] ss [case no_such_file.lib]] 0.02 0.003} message] \
        [string match {cannot read Liberty file *} $message] [file exists [file join [temporaryDirectory] delays.svh]]
} -result {1 1 0}

# Rejected input
test liberty-missing-file {a missing file is an error} -body {
    liberty::delay [case no_such_file.lib] test_buf X A 0.05 0.005
} -returnCodes error -match glob -result {cannot read Liberty file *}

test liberty-not-liberty {a file that is not a library is an error} -body {
    liberty::delay [case not_liberty.lib] test_buf X A 0.05 0.005
} -returnCodes error -match glob -result {*does not start with a library group}

test liberty-garbled-braces {a library cut short is an error} -body {
    liberty::delay [case garbled_braces.lib] test_buf X A 0.05 0.005
} -returnCodes error -match glob -result {unbalanced braces*}

test liberty-garbled-number {a garbled table value is an error} -body {
    liberty::delay [case garbled_number.lib] test_buf X A 0.05 0.005
} -returnCodes error -match glob -result {garbled number '0.35O000'*}

test liberty-short-table {a table with a value missing is an error} -body {
    liberty::delay [case short_table.lib] test_buf X A 0.05 0.005
} -returnCodes error -match glob -result {*do not fill a 3 by 3 table}

test liberty-missing-cell {a missing cell is an error} -body {
    liberty::delay [case delay_ns_pf.lib] no_buf X A 0.05 0.005
} -returnCodes error -match glob -result {no cell no_buf in *}

test liberty-missing-arc {a missing timing arc is an error} -body {
    liberty::delay [case delay_ns_pf.lib] test_buf X C 0.05 0.005
} -returnCodes error -match glob -result {no timing arc from C to X*}

test liberty-outside-range {a slew outside the table is an error} -body {
    liberty::delay [case delay_ns_pf.lib] test_buf X A 0.6 0.005
} -returnCodes error -match glob -result {slew 0.6 is outside the table range*}

# Kit delay cell
test liberty-kit-typical {the kit delay cell reads about 0.55 ns at tt} -body {
    set path [file join [liberty::library_dir] sky130_fd_sc_hd__tt_025C_1v80.lib]
    delays $path sky130_fd_sc_hd__dlygate4sd3_1 X A 0.05 0.005
} -result {554.5 566.0}

test liberty-kit-corners {the kit include gives each corner its own delays, slow above typical above fast} -setup {
    set path [file join [temporaryDirectory] kit_delays.svh]
} -body {
    liberty::write_delays $path
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set expected {}
    set rises {}
    foreach {corner file} $liberty::corners {
        set delays [liberty::delay [file join [liberty::library_dir] $file] $liberty::cell X A 0.05 0.005]
        lappend rises [dict get $delays rise_ps]
        lappend expected "localparam int DLY_[string toupper $corner]_RISE_PS = [expr {round([dict get $delays rise_ps])}];"
        lappend expected "localparam int DLY_[string toupper $corner]_FALL_PS = [expr {round([dict get $delays fall_ps])}];"
    }
    lassign $rises typical slow fast
    list [expr {[regexp -all -inline -line {^localparam.*$} $text] eq $expected}] [expr {$slow > $typical && $typical > $fast}]
} -cleanup {
    file delete $path
} -result {1 1}

cleanupTests
