# Trim search tests

package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl trim.tcl]
source [file join $here .. tcl tones.tcl]

# Answer each code from a straight line and log the codes asked for
proc line_measure {offset slope codes} {
    global asked
    set answers {}
    foreach code $codes {
        lappend asked $code
        dict set answers $code [expr {$offset + $slope * $code}]
    }
    return $answers
}

test trim-crossing "a clean crossing at code 3.3 picks code 3 after four runs" -setup {
    set asked {}
} -body {
    set result [trim::search {line_measure -0.066 0.02}]
    list [dict get $result code] [dict get $result crossing] $asked
} -result {3 1 {0 7 3 4}}

test trim-crossing-falling "a falling criterion crossing at code 5.6 picks code 6" -setup {
    set asked {}
} -body {
    set result [trim::search {line_measure 0.07 -0.0125}]
    list [dict get $result code] $asked
} -result {6 {0 7 6 5}}

test trim-no-crossing-low "without a sign change the end with the smaller difference is returned" -setup {
    set asked {}
} -body {
    set result [trim::search {line_measure 0.02 0.01}]
    list [dict get $result code] [dict get $result crossing] [string match "no sign change*" [dict get $result note]] $asked
} -result {0 0 1 {0 7}}

test trim-no-crossing-high "the other end is returned when it is nearer zero" -setup {
    set asked {}
} -body {
    set result [trim::search {line_measure -0.09 0.01}]
    list [dict get $result code] [expr {abs([dict get $result flat_db] + 0.02) < 1e-12}]
} -result {7 1}

test trim-missing-code "a measurement that leaves out a code fails" -body {
    trim::search {apply {{codes} {return {0 -0.05}}}}
} -returnCodes error -match glob -result {no flatness figure for code 7}

test trim-picked-only "without the neighbour the picked code alone is confirmed" -setup {
    set asked {}
} -body {
    set result [trim::search {line_measure -0.066 0.02} 0]
    list [dict get $result code] $asked
} -result {3 {0 7 3}}

test trim-end-code-picked "a crossing next to code 0 reuses the run at code 0" -setup {
    set asked {}
} -body {
    set result [trim::search {line_measure -0.005 0.02} 0]
    list [dict get $result code] $asked
} -result {0 {0 7}}

test trim-garbled "a measurement that is not a number fails" -body {
    trim::search {apply {{codes} {return {0 -0.05 7 nan}}}}
} -returnCodes error -match glob -result {*not a number*}

# Make output samples of a 2.5 MHz tone with a third harmonic folded onto it
proc folded_record {amplitude harmonic_dbc} {
    set pi [expr {acos(-1.0)}]
    set harmonic [expr {$amplitude * pow(10, $harmonic_dbc / 20.0)}]
    set samples {}
    for {set n 0} {$n < 20} {incr n} {
        set time [expr {$n / 10e6}]
        lappend samples [expr {$amplitude * sin(2 * $pi * 2.5e6 * $time) + $harmonic * sin(2 * $pi * 7.5e6 * $time + $pi)}]
    }
    return $samples
}

test trim-folded-harmonic "a harmonic at -50 dBc folded onto 2.5 MHz moves the reading by 0.027 dB" -body {
    set error [tones::gain_db [folded_record 0.4 -50] 10e6 2.5e6 0.4]
    expr {abs($error - 20 * log10(1 + pow(10, -2.5))) < 1e-4}
} -result 1

test trim-folded-harmonic-small "at -12 dBFS the folded harmonic moves the reading by under 0.002 dB" -body {
    set error [tones::gain_db [folded_record 0.1 -74] 10e6 2.5e6 0.1]
    expr {abs($error) < 0.002}
} -result 1

cleanupTests
