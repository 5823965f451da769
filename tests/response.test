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

# Response figures of filters whose extremes lie on the grid ends. Two half taps give
# |cos(pi f / fs)|, falling over both bands, and a half tap less a half tap gives
# |sin(pi f / fs)|, rising, with its zero at DC.
set pi [expr {acos(-1.0)}]

proc db {magnitude} {
    expr {20 * log10($magnitude)}
}

test response-figures-falling "a falling response has its ripple from DC to 2.5 MHz and its worst alias at 7.5 MHz" -body {
    set figures [response::figures {32 32} 64 128 128 0 0]
    list [near [dict get $figures ripple_db] [expr {-[db [expr {cos($pi / 12)}]]}] 1e-9] \
        [near [dict get $figures alias_db] [db [expr {cos($pi / 4)}]] 1e-9]
} -result {1 1}

test response-figures-rising "a rising response has its worst alias at 12.5 MHz and its ripple down to the zero at DC" -body {
    set figures [response::figures {32 -32} 64 128 128 0 0]
    list [near [dict get $figures alias_db] [db [expr {sin(5 * $pi / 12)}]] 1e-9] \
        [near [dict get $figures ripple_db] [expr {[db [expr {sin($pi / 12)}]] + 400}] 1e-9]
} -result {1 1}

test response-figures-flatness "flatness is the gain at 2.5 MHz less that at 0.5 MHz, of either sign" -body {
    set falling [response::figures {32 32} 64 128 128 0 0]
    set rising [response::figures {32 -32} 64 128 128 0 0]
    list [near [dict get $falling flat_db] [db [expr {cos($pi / 12) / cos($pi / 60)}]] 1e-9] \
        [near [dict get $rising flat_db] [db [expr {sin($pi / 12) / sin($pi / 60)}]] 1e-9]
} -result {1 1}

test response-figures-gain "the gain figure is read at 1 MHz" -body {
    near [dict get [response::figures {32 32} 64 128 128 0 0] gain_1mhz_db] [db [expr {cos($pi / 30)}]] 1e-9
} -result 1

test response-figures-tie "a worst alias reached at both band edges reads the same value" -body {
    # Taps of 1 and -1 three samples apart give |sin(pi f / 10 MHz)|: 0.707 at 7.5 and 12.5 MHz, 0 at 10 MHz
    set figures [response::figures {32 0 0 -32} 64 128 128 0 0]
    list [near [dict get $figures alias_db] [db [expr {sqrt(0.5)}]] 1e-9] \
        [near [dict get $figures ripple_db] [expr {[db [expr {sqrt(0.5)}]] + 400}] 1e-9]
} -result {1 1}

test response-zero "a response zero reads -400 dB" -body {
    response::gain_db {32 -32} 64 128 128 0 0 0
} -result -400.0

test response-no-taps "an empty numerator fails" -body {
    response::figures {} 64 128 128 0 0
} -returnCodes error -result {no numerator taps}

test response-garbled-tap "a tap that is not a number fails" -body {
    response::gain_db {32 3x} 64 128 128 0 0 1e6
} -returnCodes error -match glob -result {*non-numeric*}

test response-committed-order "the highest gain over two codes is found in either order" -body {
    set forward [response::committed_db 8.3e6 {0 7}]
    set backward [response::committed_db 8.3e6 {7 0}]
    list [near $forward [response::committed_db 8.3e6 {0}] 1e-12] [near $backward $forward 1e-12]
} -result {1 1}

test response-committed-none "no trim code fails" -body {
    response::committed_db 8.3e6 {}
} -returnCodes error -result {no trim code given}

cleanupTests
