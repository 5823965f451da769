# Ideal response tests

package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl response.tcl]
source [file join $here .. tcl units.tcl]
source [file join $here .. tcl tones.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test response-unity "a single tap of C_FS units passes at 0 dB" -body {
    near [response::gain_db {64} 64 128 128 0 0 3e6] 0.0 1e-9
} -result 1

test response-half-tap "two half taps lose 3.01 dB at a quarter of the rate" -body {
    near [response::gain_db {32 32} 64 128 128 0 0 7.5e6] -3.0103 1e-3
} -result 1

test response-notch "two half taps null the half rate" -body {
    expr {[response::gain_db {32 32} 64 128 128 0 0 15e6] < -200}
} -result 1

test response-denominator-dc "d1 of one half divides DC by 1.5" -body {
    near [response::gain_db {64} 64 128 128 64 0 0] [expr {-20 * log10(1.5)}] 1e-9
} -result 1

test response-denominator-sign "d1 of one half doubles the gain where z^-3 is -1" -body {
    near [response::gain_db {64} 64 128 128 64 0 5e6] [expr {20 * log10(2.0)}] 1e-9
} -result 1

test response-cw-scale "C_W of half of C_D0 costs 6.02 dB" -body {
    near [response::gain_db {64} 64 64 128 0 0 1e6] [expr {20 * log10(0.5)}] 1e-9
} -result 1

test response-start-tap "a single tap without recursion has no start error" -body {
    expr {[tcl::mathfunc::max {*}[response::start_residues {64} 64 128 128 0 0 1e6 10 3]] < 1e-12}
} -result 1

test response-start-pole "a recursion pole of -0.5 cuts the start error by 2^10 over ten periods" -body {
    set residues [response::start_residues {64} 64 128 128 64 0 1e6 10 13]
    near [expr {[lindex $residues 13] / [lindex $residues 3]}] [expr {pow(0.5, 10)}] 1e-6
} -result 1

test response-start-short "a record of three samples fails" -body {
    response::start_residues {64} 64 128 128 64 0 1e6 3 5
} -returnCodes error -match glob -result {*too short}

test response-settle-committed "the committed counts at code 2 wait 7 periods for gain and trim and 9 for alias" -body {
    list [response::settle_periods 2 {{1e6}} 10 0.01] [response::settle_periods 2 {{0.5e6} {2.5e6}} 20 0.005] \
        [response::settle_periods 2 [list [response::alias_tones]] $response::alias_samples 0.1 1]
} -result {7 7 9}

test response-settle-finer "a tenth of the resolution takes longer" -body {
    expr {[response::settle_periods 2 {{1e6}} 10 0.001] > [response::settle_periods 2 {{1e6}} 10 0.01]}
} -result 1

test response-settle-never "a start error still over the resolution at the last period fails" -body {
    response::settle_periods 2 {{1e6}} 10 0.01 0 4
} -returnCodes error -match glob -result {*stays above*}

test response-settle-resolution "a resolution of zero fails" -body {
    response::settle_periods 2 {{1e6}} 10 0
} -returnCodes error -match glob -result {*not a positive number}

test response-committed-worst "the committed response is highest at code 0 near 8.33 MHz" -body {
    list [near [response::committed_db 8.3e6] [response::committed_db 8.3e6 {0}] 1e-12] \
        [expr {[response::committed_db 8.3e6] > [response::committed_db 8.3e6 {7}]}]
} -result {1 1}

cleanupTests
