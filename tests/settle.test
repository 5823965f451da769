# Settling time tests

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl settle.tcl]

# Make a first-order step of time constant tau from start
proc exponential {step tau start stop points} {
    set times {}
    set values {}
    for {set i 0} {$i <= $points} {incr i} {
        set time [expr {$stop * $i / double($points)}]
        lappend times $time
        if {$time < $start} {
            lappend values 0.0
        } else {
            lappend values [expr {$step * (1 - exp(-($time - $start) / $tau))}]
        }
    }
    return [list $times $values]
}

test settle-first-order "a 2 ns time constant settles to 0.1 % in 13.8 ns" -body {
    lassign [exponential 0.4 2e-9 10e-9 100e-9 20000] times values
    set time [settle::time $times $values 10e-9 0.4 0.4 1e-3]
    expr {abs($time - 2e-9 * log(1000)) < 0.02e-9}
} -result 1

test settle-negative "a negative step settles in the same time" -body {
    lassign [exponential -0.6 2e-9 10e-9 100e-9 20000] times values
    set time [settle::time $times $values 10e-9 -0.6 -0.6 1e-3]
    expr {abs($time - 2e-9 * log(1000)) < 0.02e-9}
} -result 1

test settle-ringing "a late excursion sets the settling time" -body {
    settle::time {0 1e-9 2e-9 3e-9 4e-9 5e-9} {0 1.0 1.0 1.1 1.0 1.0} 0 1.0 1.0 1e-3
} -result 3e-9

test settle-never "a waveform that ends outside the band fails" -body {
    settle::time {0 1e-9 2e-9} {0 0.5 0.9} 0 1.0 1.0 1e-3
} -returnCodes error -match glob -result {*never settles*}

test settle-garbled "a value that is not a number fails" -body {
    settle::time {0 1e-9 2e-9} {0 bad 1.0} 0 1.0 1.0 1e-3
} -returnCodes error -match glob -result {*not a number*}

test settle-lengths "unequal lists fail" -body {
    settle::time {0 1e-9 2e-9} {0 1.0} 0 1.0 1.0 1e-3
} -returnCodes error -match glob -result {*equal lists*}

cleanupTests
