# Block linearity tests

package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl linearity.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Make samples at the output rate of sines given as amplitude, frequency and phase in degrees
proc sines {count components} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        foreach {amplitude frequency phase} $components {
            set value [expr {$value + $amplitude * sin(2 * $pi * $frequency * $n / 10e6 + $phase * $pi / 180)}]
        }
        lappend samples $value
    }
    return $samples
}

# Harmonics

test harmonics-known {HD2 at -40 dBc and HD3 at -60 dBc of a 1 MHz tone} -body {
    set result [linearity::harmonics [sines 20 {0.4 1e6 0 0.004 2e6 30 0.0004 3e6 -50}] 1e6]
    list [near [dict get $result amplitude] 0.4 1e-9] [near [dict get $result hd2_dbc] -40.0 0.01] \
        [near [dict get $result hd3_dbc] -60.0 0.01]
} -result {1 1 1}

test harmonics-orders-swapped {HD2 and HD3 of unequal size in the other order} -body {
    set result [linearity::harmonics [sines 20 {0.4 1e6 0 0.0004 2e6 0 0.004 3e6 0}] 1e6]
    list [near [dict get $result hd2_dbc] -60.0 0.01] [near [dict get $result hd3_dbc] -40.0 0.01]
} -result {1 1}

test harmonics-folded {harmonics of 3 MHz fold to 4 MHz and 1 MHz} -body {
    set result [linearity::harmonics [sines 20 {0.2 3e6 0 0.002 4e6 0 0.0002 1e6 0}] 3e6]
    list [near [dict get $result hd2_dbc] -40.0 0.01] [near [dict get $result hd3_dbc] -60.0 0.01]
} -result {1 1}

test harmonics-nyquist {a fifth harmonic on the Nyquist bin counts its sampled part} -body {
    set samples {}
    foreach value [sines 20 {0.4 1e6 0}] n [lsearch -all [lrepeat 20 x] x] {
        lappend samples [expr {$value + 0.002 * cos(acos(-1.0) * $n)}]
    }
    set result [linearity::harmonics $samples 1e6 {5}]
    near [dict get $result hd5_dbc] [expr {20 * log10(0.002 / 0.4)}] 0.01
} -result 1

test harmonics-clean {a pure tone has no harmonics} -body {
    set result [linearity::harmonics [sines 20 {0.4 1e6 0}] 1e6]
    expr {[dict get $result hd2_dbc] < -200 && [dict get $result hd3_dbc] < -200}
} -result 1

test harmonics-onto-fundamental {a harmonic that folds onto the fundamental fails} -body {
    linearity::harmonics [sines 20 {0.4 2.5e6 0}] 2.5e6
} -returnCodes error -match glob -result {*folds onto DC, the fundamental*}

test harmonics-onto-another {two harmonics on one bin fail} -body {
    linearity::harmonics [sines 20 {0.4 2e6 0}] 2e6 {2 3}
} -returnCodes error -match glob -result {*another harmonic*}

test harmonics-fundamental-nyquist {a fundamental on the Nyquist bin fails} -body {
    linearity::harmonics [sines 20 {0.4 5e6 90}] 5e6
} -returnCodes error -match glob -result {*Nyquist*}

test harmonics-between-bins {a tone between the bins fails} -body {
    linearity::harmonics [sines 20 {0.4 1.1e6 0}] 1.1e6
} -returnCodes error -match glob -result {*between the bins*}

test harmonics-garbled {a sample that is no number fails} -body {
    linearity::harmonics [lreplace [sines 20 {0.4 1e6 0}] 7 7 0.1x] 1e6
} -returnCodes error -match glob -result {*not a number*}

test harmonics-nan {a NaN sample fails} -body {
    linearity::harmonics [lreplace [sines 20 {0.4 1e6 0}] 3 3 nan] 1e6
} -returnCodes error -match glob -result {*not a number*}

test harmonics-short {a record of four samples fails} -body {
    linearity::harmonics {0.1 0.2 0.1 0.0} 1e6
} -returnCodes error -match glob -result {*too short*}

test harmonics-silent {a record with no fundamental fails} -body {
    linearity::harmonics [lrepeat 20 0.0] 1e6
} -returnCodes error -match glob -result {*no fundamental*}

test harmonics-bad-order {an order below 2 fails} -body {
    linearity::harmonics [sines 20 {0.4 1e6 0}] 1e6 {1}
} -returnCodes error -match glob -result {*order*}

# Ideal gains

test summing-gain-dc {the summing gain at DC is the dumped units over C_FS} -body {
    near [linearity::summing_gain 0] [expr {[tcl::mathop::+ {*}$units::numerator] / double($units::cfs)}] 1e-12
} -result 1

test summing-gain-1mhz {the summing gain at 1 MHz is 0.9787} -body {
    near [linearity::summing_gain 1e6] 0.97869 1e-5
} -result 1

test recursion-gain-dc {the recursion gain at DC is C_W over C_D0 + C_D1 + C_D2} -body {
    near [linearity::recursion_gain 0 3] [expr {180.0 / (128 + 38 + 36)}] 1e-12
} -result 1

test recursion-shaping {the recursion lifts a third harmonic of 1 MHz by 6.13 dB at code 3} -body {
    near [linearity::recursion_shaping_db 1e6 3 3] 6.129 0.001
} -result 1

test recursion-shaping-second {the recursion lifts a second harmonic of 1 MHz by 3.13 dB at code 3} -body {
    near [linearity::recursion_shaping_db 1e6 2 3] [expr {20 * log10(1.444877 / 1.005359)}] 0.001
} -result 1

test recursion-bad-code {a trim code of 8 fails} -body {
    linearity::recursion_gain 1e6 8
} -returnCodes error -match glob -result {*not 0 to 7*}

# Gain error

test gain-error-low {one percent low is -0.0873 dB} -body {
    near [linearity::gain_error_db 0.99 1.0] -0.0873 0.0001
} -result 1

test gain-error-high {one percent high is +0.0864 dB} -body {
    near [linearity::gain_error_db 1.01 1.0] 0.0864 0.0001
} -result 1

test gain-error-zero-ideal {a zero ideal amplitude fails} -body {
    linearity::gain_error_db 0.4 0
} -returnCodes error -match glob -result {*not a positive number*}

test gain-error-garbled {a garbled amplitude fails} -body {
    linearity::gain_error_db 0.4x 0.4
} -returnCodes error -match glob -result {*not a positive number*}

# Holding sources and instants

test largest-change-first {a 5 mV move in the first interval and 1 mV in the second} -body {
    set times {0 1 2 3 4 5}
    set values {0.0 0.005 0.005 0.005 0.006 0.006}
    near [linearity::largest_change $times $values {0 3} {2 5}] 0.005 1e-12
} -result 1

test largest-change-second {a 1 mV move in the first interval and 5 mV in the second} -body {
    set times {0 1 2 3 4 5}
    set values {0.0 0.001 0.001 0.001 0.006 0.006}
    near [linearity::largest_change $times $values {0 3} {2 5}] 0.005 1e-12
} -result 1

test largest-change-empty {an interval that ends before it starts fails} -body {
    linearity::largest_change {0 1 2} {0 0 0} {2} {1}
} -returnCodes error -match glob -result {*is empty*}

test largest-change-unequal {starts and stops of unequal length fail} -body {
    linearity::largest_change {0 1 2} {0 0 0} {0 1} {2}
} -returnCodes error -match glob -result {*equal*}

test preceding-unsorted {the latest reference before each instant, references in any order} -body {
    linearity::preceding {5.0 9.0} {8.0 1.0 4.0 6.0}
} -result {4.0 8.0}

test preceding-none {an instant before every reference fails} -body {
    linearity::preceding {0.5} {1.0 2.0}
} -returnCodes error -match glob -result {*no reference*}

# Post script on its inputs

# Run the post script on a folder and return its exit code and error text
proc post {block folder} {
    global here
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDDD=1.8 SIGNOFF_CORNER=tt \
        [info nameofexecutable] [file join $here .. bench linearity_post.tcl] $block 2>@1} message]
    list $status [lindex [split $message \n] 0]
}

test post-missing "a run folder with no waveform fails" -body {
    post rec [file join $here cases no_such_run]
} -match glob -result {1 {linearity rec: no waveform file *}}

test post-garbled "a garbled waveform line fails" -setup {
    set folder [makeDirectory linearity_garbled]
    file copy -force [file join $here cases linearity_garbled.txt] [file join $folder recursion.txt]
} -body {
    post rec $folder
} -match glob -result {1 {linearity rec: unreadable line in *}}

test post-unknown-block "an unknown block fails" -body {
    post hold [file join $here cases]
} -match glob -result {1 {linearity hold: usage:*}}

cleanupTests
