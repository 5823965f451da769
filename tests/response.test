# Ideal response tests

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl response.tcl]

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

cleanupTests
