# Trim search tests

package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl trim.tcl]
source [file join $here .. tcl tones.tcl]
source [file join $here .. tcl response.tcl]
source [file join $here .. tcl units.tcl]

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

test trim-start-nearest "a crossing at code 3.3 is found by the start run at code 3 alone" -setup {
    set asked {}
} -body {
    set result [trim::search {line_measure -0.066 0.02} 3 0.02]
    list [dict get $result code] [dict get $result crossing] [dict get $result runs] $asked
} -result {3 1 1 3}

test trim-step "a crossing at code 1.85 takes a second run at code 2 and stops there" -setup {
    set asked {}
} -body {
    set result [trim::search {line_measure -0.0342 0.0185} 3 0.02]
    list [dict get $result code] [expr {abs([dict get $result flat_db] - 0.0028) < 1e-12}] $asked
} -result {2 1 {3 2}}

test trim-bracket "with the model slope half the true one, the straddling runs are interpolated" -setup {
    set asked {}
} -body {
    set result [trim::search {line_measure -0.072 0.03} 3 0.015]
    list [dict get $result code] [string match "*interpolated at code 2.40" [dict get $result note]] $asked
} -result {2 1 {3 2}}

test trim-falling "a falling criterion crossing at code 5.6 picks code 6" -setup {
    set asked {}
} -body {
    set result [trim::search {line_measure 0.07 -0.0125} 3 -0.0125]
    list [dict get $result code] $asked
} -result {6 {3 6}}

test trim-no-crossing-low "without a sign change the low end, nearest zero, is returned" -setup {
    set asked {}
} -body {
    set result [trim::search {line_measure 0.02 0.01} 3 0.01]
    list [dict get $result code] [dict get $result crossing] [string match "no sign change*" [dict get $result note]] $asked
} -result {0 0 1 {3 0}}

test trim-no-crossing-high "without a sign change the high end, nearest zero, is returned" -setup {
    set asked {}
} -body {
    set result [trim::search {line_measure -0.09 0.01} 3 0.01]
    list [dict get $result code] [expr {abs([dict get $result flat_db] + 0.02) < 1e-12}] $asked
} -result {7 1 {3 7}}

test trim-exact-zero "a start run that reads exactly zero ends the search" -setup {
    set asked {}
} -body {
    set result [trim::search {line_measure -0.06 0.02} 3 0.02]
    list [dict get $result code] [dict get $result runs] $asked
} -result {3 1 3}

test trim-tie "a run at code 3 that puts the crossing at 2.496 stops within a 0.001 dB tie margin, and runs code 2 without it" -setup {
    set asked {}
} -body {
    set with [trim::search {line_measure 0.0619 -0.0248} 3 -0.0248 3 0.001]
    set first $asked
    set asked {}
    set without [trim::search {line_measure 0.0619 -0.0248} 3 -0.0248 3]
    list [dict get $with code] [dict get $with runs] $first [string match "*within the tie margin*" [dict get $with note]] \
        [dict get $without code] $asked
} -result {3 1 3 1 2 {3 2}}

test trim-tie-rising "on a rising criterion code 3 reads -0.0125 dB with the crossing at 3.504: it is kept and code 4 is not run" -setup {
    set asked {}
} -body {
    set result [trim::search {line_measure -0.0869 0.0248} 3 0.0248 3 0.001]
    list [dict get $result code] $asked [expr {abs([dict get $result flat_db] + 0.0125) < 1e-12}]
} -result {3 3 1}

test trim-tie-outside "a neighbour 0.0012 dB nearer zero is still run under a 0.001 dB margin" -setup {
    set asked {}
} -body {
    set result [trim::search {line_measure 0.0614 -0.0248} 3 -0.0248 3 0.001]
    list [dict get $result code] $asked
} -result {2 {3 2}}

test trim-tie-two-codes "a crossing at 4.8 is run at code 5 under a margin wider than one code's gain but narrower than two codes'" -setup {
    set asked {}
} -body {
    set result [trim::search {line_measure -0.048 0.01} 3 0.01 3 0.012]
    list [dict get $result code] $asked
} -result {5 {3 5}}

test trim-tie-negative "a negative tie margin fails" -body {
    trim::search {line_measure 0.0619 -0.0248} 3 -0.0248 3 -0.001
} -returnCodes error -match glob -result {tie margin * is negative}

test trim-tie-garbled "a tie margin that is not a number fails" -body {
    trim::search {line_measure 0.0619 -0.0248} 3 -0.0248 3 abc
} -returnCodes error -match glob -result {*not a number*}

test trim-limit "a search that needs more runs than its limit fails" -setup {
    set asked {}
} -body {
    trim::search {line_measure -0.002 0.01} 7 0.05 2
} -returnCodes error -match glob -result {*beyond its limit of 2 runs}

test trim-missing-code "a measurement that leaves out the asked code fails" -body {
    trim::search {apply {{codes} {return {0 -0.05}}}} 3 0.02
} -returnCodes error -match glob -result {no flatness figure for code 3}

test trim-garbled "a measurement that is not a number fails" -body {
    trim::search {apply {{codes} {return {3 nan}}}} 3 0.02
} -returnCodes error -match glob -result {*not a number*}

test trim-zero-slope "a model slope of zero fails" -body {
    trim::search {line_measure 0 0.02} 3 0
} -returnCodes error -result {model slope is zero}

test trim-garbled-slope "a model slope that is not a number fails" -body {
    trim::search {line_measure 0 0.02} 3 0.02x
} -returnCodes error -match glob -result {model slope is not a number*}

test trim-start-outside "a start code outside 0 to 7 fails" -body {
    trim::search {line_measure 0 0.02} 8 0.02
} -returnCodes error -match glob -result {start code 8 lies outside*}

# Answer each code from a table of code and criterion and log the codes asked for
proc table_measure {table codes} {
    global asked
    set answers {}
    foreach code $codes {
        lappend asked $code
        dict set answers $code [dict get $table $code]
    }
    return $answers
}

test trim-nearest-tie "of two codes equally near zero the lower is nearest, in either order" -body {
    list [trim::nearest_zero {2 -0.01 3 0.01}] [trim::nearest_zero {3 0.01 2 -0.01}]
} -result {2 2}

test trim-nearest-order "the code nearer zero wins in either order" -body {
    list [trim::nearest_zero {2 -0.02 3 0.01}] [trim::nearest_zero {3 0.01 2 -0.02}] \
        [trim::nearest_zero {4 0.03 5 -0.02}] [trim::nearest_zero {5 -0.02 4 0.03}]
} -result {3 3 5 5}

test trim-interpolate-order "the straddle of codes 2 and 3 is interpolated at 2.25 in either order" -body {
    list [trim::next_code {2 -0.01 3 0.03} 0.02] [trim::next_code {3 0.03 2 -0.01} 0.02]
} -result {{2 2.25 1} {2 2.25 1}}

test trim-tie-straddle "a straddle with equal distances on both sides rounds its crossing at 2.5 up to code 3" -setup {
    set asked {}
} -body {
    set result [trim::search {table_measure {2 -0.01 3 0.01}} 2 0.02]
    list [dict get $result code] [dict get $result note] $asked
} -result {3 {zero crossing interpolated at code 2.50} {2 3}}

test trim-tie-predicted "a prediction that falls halfway to the next code keeps the start run" -setup {
    set asked {}
} -body {
    set result [trim::search {table_measure {2 -0.01 3 0.01}} 3 0.02]
    list [dict get $result code] [dict get $result runs] $asked
} -result {3 1 3}

test trim-on-code "a crossing exactly on code 5 is run there and read as found" -setup {
    set asked {}
} -body {
    set result [trim::search {table_measure {3 -0.04 5 0.0}} 3 0.02]
    list [dict get $result code] [dict get $result flat_db] [dict get $result note] $asked
} -result {5 0.0 {zero crossing interpolated at code 5.00} {3 5}}

test trim-exact-zero-note "a start run that reads zero is a found crossing, not a prediction" -body {
    dict get [trim::search {table_measure {3 0.0}} 3 0.02] note
} -result {zero crossing interpolated at code 3.00}

test trim-limit-reached "a search that needs exactly its limit of runs ends, one run fewer fails" -setup {
    set asked {}
} -body {
    set result [trim::search {line_measure -0.0342 0.0185} 3 0.02 2]
    list [dict get $result code] [dict get $result runs] \
        [catch {trim::search {line_measure -0.0342 0.0185} 3 0.02 1} message] $message
} -result {2 2 1 {trim search needs a run at code 2 beyond its limit of 1 runs}}

test trim-limit-code "a search stopped by its limit names the code it would run next" -body {
    # Codes 7 and 6 read 0.068 and 0.058 dB, and a slope of 0.05 dB a code asks for code 5 next
    trim::search {line_measure -0.002 0.01} 7 0.05 2
} -returnCodes error -result {trim search needs a run at code 5 beyond its limit of 2 runs}

test trim-limit-one "a limit of one run is enough where the start code holds the crossing" -body {
    dict get [trim::search {line_measure -0.066 0.02} 3 0.02 1] runs
} -result 1

test trim-limit-zero "a limit of zero runs fails" -body {
    trim::search {line_measure -0.066 0.02} 3 0.02 0
} -returnCodes error -result {run limit 0 is not a positive count}

test trim-start-ends "codes 0 and 7 are valid starts, -1 is not" -body {
    list [dict get [trim::search {line_measure 0.02 0.01} 0 0.01] code] \
        [dict get [trim::search {line_measure -0.09 0.01} 7 0.01] code] \
        [catch {trim::search {line_measure 0 0.02} -1 0.02} message] $message
} -result {0 7 1 {start code -1 lies outside 0 to 7}}

test trim-inside-edge "a predicted crossing half a code past either end still counts as a crossing" -body {
    set low [trim::search {table_measure {0 0.01}} 0 0.02]
    set high [trim::search {table_measure {7 -0.01}} 7 0.02]
    list [dict get $low crossing] [dict get $low note] [dict get $high crossing] [dict get $high code]
} -result {1 {zero crossing predicted at code -0.50 from the run at code 0 and the slope} 1 7}

test trim-outside-edge "a predicted crossing just beyond half a code past the end is no crossing" -body {
    set result [trim::search {table_measure {0 0.0102}} 0 0.02]
    list [dict get $result crossing] [string match "no sign change*at code -0.51*" [dict get $result note]]
} -result {0 1}

test trim-infinite "a measurement of infinity fails" -body {
    trim::search {apply {{codes} {return {3 -Inf}}}} 3 0.02
} -returnCodes error -result {flatness figure for code 3 is not a number: -Inf}

test trim-model-slope "the committed counts move the ideal criterion up by 0.015 to 0.025 dB a code" -body {
    set slope [trim::model_slope]
    expr {$slope > 0.015 && $slope < 0.025}
} -result 1

test trim-model-start "the search starts at code 1, nearest the ideal crossing at code 1.35" -body {
    lassign [trim::next_code [trim::model_criteria] [trim::model_slope]] code crossing bracket
    list [trim::model_start] [expr {abs($crossing - 1.347) < 0.005}] $bracket
} -result {1 1 1}

test trim-start-shift "a shift of 1.5 codes moves the start from code 1 to 3, -1.5 to 0" -body {
    list [trim::start_code 0] [trim::start_code 1.5] [trim::start_code -1.5]
} -result {1 3 0}

test trim-start-shift-fraction "the start rounds the ideal crossing of 1.35 after its shift" -body {
    list [trim::start_code 0.2] [trim::start_code -0.8]
} -result {2 1}

test trim-start-shift-held "a start beyond the codes is held at code 0 or 7" -body {
    list [trim::start_code -9] [trim::start_code 9]
} -result {0 7}

test trim-start-shift-garbled "a shift that is no number fails" -body {
    trim::start_code 1.5x
} -returnCodes error -match glob -result {start shift is not a number*}

test trim-model-criteria "the ideal criterion rises with the code from -0.039 to +0.099 dB" -body {
    set criteria [trim::model_criteria]
    list [dict size $criteria] [expr {abs([dict get $criteria 0] + 0.0390) < 1e-4}] \
        [expr {abs([dict get $criteria 7] - 0.0988) < 1e-4}]
} -result {8 1 1}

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
