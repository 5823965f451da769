# Noise estimate tests

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl noise.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Closed-form power gain of (b0 + b1 z^-1) / (1 + a1 z^-1 + a2 z^-2)
proc closed_gain {b0 b1 a1 a2} {
    expr {(($b0 ** 2 + $b1 ** 2) * (1 + $a2) - 2 * $b0 * $b1 * $a1) / ((1 - $a2) * ((1 + $a2) ** 2 - $a1 ** 2))}
}

test noise-gain-unity "a single unit tap without recursion has a power gain of 1" -body {
    noise::power_gain {1.0} 0 0
} -result 1.0

test noise-gain-first-order "1.5 / (1 + 0.5 z^-1) has a power gain of 3" -body {
    near [noise::power_gain {1.5} 0.5 0] 3.0 1e-12
} -result 1

test noise-gain-second-order "a two-tap numerator over D(z) matches the closed form" -body {
    near [noise::power_gain {1.359375 0.28125} 0.359375 0.28125] [closed_gain 1.359375 0.28125 0.359375 0.28125] 1e-9
} -result 1

test noise-gain-recursion "1/D(z) matches the kT/C code's power gain" -body {
    near [noise::power_gain {1.0} 0.3369 0.2915] [ktc::recursion_gain 0.3369 0.2915] 1e-12
} -result 1

# Hand values at code 7: d1 = 46/128, d2 = 36/128, C_W/C_D0 = 1
set d1 [expr {46 / 128.0}]
set d2 [expr {36 / 128.0}]
set recursion_gain [closed_gain 1 0 $d1 $d2]
set hold_gain [expr {1 + [closed_gain [expr {1 + $d1}] $d2 $d1 $d2]}]

test noise-estimate-terms "each OTA term is its .noise figure times its own gain" -body {
    set terms [noise::estimate 100.0 50e-6 80e-6 40e-6 7]
    list [near [dict get $terms summing_uv] [expr {sqrt($recursion_gain) * 180 / 128.0 * 50}] 1e-6] \
        [near [dict get $terms recursion_transfer_uv] [expr {sqrt($recursion_gain) * 80}] 1e-6] \
        [near [dict get $terms recursion_hold_uv] [expr {sqrt($hold_gain) * 40}] 1e-6] \
        [near $hold_gain 3.0184 1e-4]
} -result {1 1 1 1}

test noise-estimate-total "the total adds kT/C, summing and both recursion phases in power" -body {
    set expected [expr {sqrt(100.0 ** 2 + $recursion_gain * ((180 / 128.0 * 50) ** 2 + 80 ** 2) + $hold_gain * 40 ** 2)}]
    near [dict get [noise::estimate 100.0 50e-6 80e-6 40e-6 7] total_uv] $expected 1e-6
} -result 1

test noise-estimate-hold-counts "the hold term raises the total by its own power" -body {
    set with [dict get [noise::estimate 100.0 50e-6 80e-6 40e-6 7] total_uv]
    set less [dict get [noise::estimate 100.0 50e-6 80e-6 20e-6 7] total_uv]
    near [expr {$with ** 2 - $less ** 2}] [expr {$hold_gain * (40 ** 2 - 20 ** 2)}] 1e-6
} -result 1

test noise-estimate-zero "a noise figure of zero fails" -body {
    noise::estimate 100.0 50e-6 0 40e-6 7
} -returnCodes error -match glob -result {recursion transfer noise is not a positive number*}

test noise-estimate-garbled "a noise figure that is not a number fails" -body {
    noise::estimate 100.0 50e-6 80e-6 nan 7
} -returnCodes error -match glob -result {recursion hold noise is not a positive number*}

test noise-estimate-code "code 8 fails" -body {
    noise::estimate 100.0 50e-6 80e-6 40e-6 8
} -returnCodes error -match glob -result {*not 0 to 7}

cleanupTests
