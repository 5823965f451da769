# Tone measurement tests

package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl tones.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Make samples of a sum of sines at the output rate
proc sines {count rate components {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value $offset
        foreach {amplitude frequency phase} $components {
            set value [expr {$value + $amplitude * sin(2 * $pi * $frequency * $n / $rate + $phase * $pi / 180)}]
        }
        lappend samples $value
    }
    return $samples
}

test tones-amplitude "a 0.1 V tone at 1 MHz reads 0.1 V" -body {
    lassign [tones::tone [sines 20 10e6 {0.1 1e6 0}] 10e6 1e6] amplitude phase
    list [near $amplitude 0.1 1e-12] [near $phase 0 1e-9]
} -result {1 1}

test tones-phase "a tone delayed by 30 degrees reads -30 degrees" -body {
    lassign [tones::tone [sines 20 10e6 {0.2 1e6 -30}] 10e6 1e6] amplitude phase
    list [near $amplitude 0.2 1e-12] [near $phase -30 1e-9]
} -result {1 1}

test tones-gain "half the input amplitude is -6.02 dB" -body {
    near [tones::gain_db [sines 40 10e6 {0.05 2.5e6 10}] 10e6 2.5e6 0.1] -6.0206 1e-3
} -result 1

test tones-other-bin "a tone in another bin reads nothing" -body {
    lassign [tones::tone [sines 20 10e6 {0.1 1e6 0}] 10e6 2.5e6] amplitude
    expr {$amplitude < 1e-12}
} -result 1

test tones-fold "12.5 MHz and 7.5 MHz fold onto 2.5 MHz, 9.5 MHz onto 0.5 MHz" -body {
    list [tones::fold 12.5e6 10e6] [tones::fold 7.5e6 10e6] [tones::fold 9.5e6 10e6]
} -result {2500000.0 2500000.0 500000.0}

test tones-alias-offset "a DC offset under the alias tones does not change the worst alias" -body {
    set frequencies {12.5e6 9.5e6}
    set samples [sines 40 10e6 {0.001 2.5e6 0 0.003 0.5e6 0} 0.05]
    lassign [tones::worst_alias $samples 10e6 $frequencies 0.1] worst frequency
    list [near $worst [expr {20 * log10(0.03)}] 1e-6] $frequency
} -result {1 9.5e6}

test tones-alias-order "the worst alias is found in either order of tones" -body {
    set samples [sines 40 10e6 {0.003 2.5e6 0 0.001 0.5e6 0}]
    set forward [tones::worst_alias $samples 10e6 {12.5e6 9.5e6} 0.1]
    set backward [tones::worst_alias $samples 10e6 {9.5e6 12.5e6} 0.1]
    list [lindex $forward 1] [lindex $backward 1] [near [lindex $forward 0] [lindex $backward 0] 1e-12]
} -result {12.5e6 12.5e6 1}

test tones-alias-dc "a tone that folds onto DC is refused" -body {
    tones::worst_alias [sines 40 10e6 {0.001 1e6 0}] 10e6 {10e6} 0.1
} -returnCodes error -match glob -result {*folds onto DC}

test tones-alias-shared-bin "two tones on one alias bin are refused" -body {
    tones::worst_alias [sines 40 10e6 {0.001 2.5e6 0}] 10e6 {7.5e6 12.5e6} 0.1
} -returnCodes error -match glob -result {*fold onto*}

test tones-garbled-sample "a sample that is not a number fails" -body {
    tones::tone {0.1 0.2 oops 0.4 0.5} 10e6 1e6
} -returnCodes error -match glob -result {*not a number*}

test tones-too-few "three samples are too few" -body {
    tones::tone {0.1 0.2 0.3} 10e6 1e6
} -returnCodes error -match glob -result {*too few*}

test tones-wrdata "a wrdata file is read and sampled between its points" -setup {
    set path [makeFile " 0.000000e+00  1.000000e+00\n 1.000000e-09  3.000000e+00\n 2.000000e-09  2.000000e+00\n" tones_wave.txt]
} -body {
    lassign [tones::read_wrdata $path] times values
    tones::sample_at $times $values {0.5e-9 1.5e-9}
} -cleanup {
    removeFile tones_wave.txt
} -result {2.0 2.5}

test tones-wrdata-garbled "a garbled wrdata line fails" -setup {
    set path [makeFile " 0.0 1.0\n 1e-9 x3\n" tones_bad.txt]
} -body {
    tones::read_wrdata $path
} -cleanup {
    removeFile tones_bad.txt
} -returnCodes error -match glob -result {*unreadable line*}

test tones-wrdata-columns "several columns come back in one pass, in the order asked" -setup {
    set path [makeFile " 0.0 1.0 0.0 5.0 0.0 -7.0\n 1e-9 2.0 1e-9 6.0 1e-9 -8.0\n" tones_three.txt]
} -body {
    tones::read_wrdata $path {3 1}
} -cleanup {
    removeFile tones_three.txt
} -result {{0.0 1e-9} {-7.0 -8.0} {1.0 2.0}}

test tones-wrdata-short-column "a line without the asked column fails" -setup {
    set path [makeFile " 0.0 1.0 0.0 5.0\n 1e-9 2.0\n" tones_short.txt]
} -body {
    tones::read_wrdata $path {1 2}
} -cleanup {
    removeFile tones_short.txt
} -returnCodes error -match glob -result {*short line*}

test tones-wrdata-repeated-column "a column asked twice fails" -setup {
    set path [makeFile " 0.0 1.0\n 1e-9 2.0\n" tones_twice.txt]
} -body {
    tones::read_wrdata $path {1 1}
} -cleanup {
    removeFile tones_twice.txt
} -returnCodes error -match glob -result {*bad column list*}

test tones-wrdata-missing "a missing wrdata file fails" -body {
    tones::read_wrdata /nonexistent/wave.txt
} -returnCodes error -match glob -result {no waveform file*}

test tones-sample-outside "a sample time beyond the waveform fails" -body {
    tones::sample_at {0 1e-9} {0 1} {2e-9}
} -returnCodes error -match glob -result {*outside the waveform}

cleanupTests
