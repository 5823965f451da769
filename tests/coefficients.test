# Committed coefficient set tests

package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl coefficients.tcl]
source [file join $here .. tcl units.tcl]

proc code_figures {code} {
    response::figures $units::numerator $units::cfs $units::cw $units::cd0 \
        [expr {$units::cd1_fixed + $units::cd1_step * $code}] $units::cd2
}

foreach code {0 1 2 3 4 5 6 7} {
    test coefficients-ripple-$code "ripple at code $code is under 0.45 dB" -body {
        expr {[dict get [code_figures $code] ripple_db] < 0.45}
    } -result 1

    test coefficients-alias-$code "worst alias at code $code is at or below -35 dB" -body {
        expr {[dict get [code_figures $code] alias_db] <= -35.0}
    } -result 1
}

test coefficients-sets "every branch's sample set is 32 to 35 units" -body {
    set ok 1
    foreach sum [coefficients::branch_sums $units::numerator] {
        if {$sum < 32 || $sum > 35} {
            set ok 0
        }
    }
    set ok
} -result 1

test coefficients-count "eleven taps" -body {
    llength $units::numerator
} -result 11

test coefficients-committed "the committed set is the search result" -body {
    set units::numerator
} -result {1 4 9 14 17 16 14 10 7 4 2}

test coefficients-branch-sums "branch sums of a known set" -body {
    coefficients::branch_sums {2 5 11 14 17 16 14 10 7 3 1}
} -result {33 33 34}

test coefficients-trim-span "the trim criterion changes sign between codes 0 and 7" -body {
    set low [dict get [code_figures 0] flat_db]
    set high [dict get [code_figures 7] flat_db]
    expr {$low < 0 && $high > 0}
} -result 1

test coefficients-recursion "C_D2 is 36 units and C_D1 is 32 + 2 code of 128" -body {
    list $units::cd0 $units::cw $units::cd2 $units::cd1_fixed $units::cd1_step $units::cfs
} -result {128 180 36 32 2 90}


cleanupTests
