# kT/C noise tests

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl ktc.tcl]

test ktc-power-gain "1/D(z) with d1 = 0.3369 and d2 = 0.2915 has a power gain of 1.173" -body {
    expr {abs([ktc::recursion_gain 0.3369 0.2915] - 1.1727) < 2e-4}
} -result 1

test ktc-power-gain-d2-sign "a negative d2 gives the closed-form power gain of 1.412" -body {
    set a1 0.3369
    set a2 -0.2915
    set expected [expr {(1 + $a2) / ((1 - $a2) * ((1 + $a2) ** 2 - $a1 ** 2))}]
    list [expr {abs([ktc::recursion_gain $a1 $a2] - $expected) < 1e-9}] [expr {abs($expected - 1.412) < 1e-3}]
} -result {1 1}

test ktc-hand-value "100 numerator units of 48 fF at 85 C and code 7 give 160 uVrms with C_FS 64 and C_W 128" -setup {
    set saved [list $units::numerator $units::cfs $units::cw]
    set units::numerator {2 5 11 14 17 16 14 10 7 3 1}
    set units::cfs 64
    set units::cw 128
} -body {
    expr {abs([ktc::total_uvrms 85 48e-15 7] - 160.2) < 0.5}
} -cleanup {
    lassign $saved units::numerator units::cfs units::cw
} -result 1

test ktc-low-capacitance "14.5 % less capacitance raises the kT/C noise by 8.1 %" -body {
    set ratio [expr {[ktc::total_uvrms 85 [expr {0.855 * 56e-15}] 3] / [ktc::total_uvrms 85 56e-15 3]}]
    expr {abs($ratio - 1.081) < 0.001}
} -result 1

test ktc-temperature "noise rises as the root of absolute temperature" -body {
    set ratio [expr {[ktc::total_uvrms 85 56e-15 3] / [ktc::total_uvrms -40 56e-15 3]}]
    expr {abs($ratio - sqrt(358.15 / 233.15)) < 1e-9}
} -result 1

test ktc-bad-unit "a unit of 56 pF is refused" -body {
    ktc::total_uvrms 27 56e-12 3
} -returnCodes error -match glob -result {*not a MIM unit}

test ktc-bad-code "code 8 is refused" -body {
    ktc::total_uvrms 27 56e-15 8
} -returnCodes error -match glob -result {*not 0 to 7}

cleanupTests
