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

test tones-gain-double "twice the input amplitude is +6.02 dB" -body {
    near [tones::gain_db [sines 40 10e6 {0.2 2.5e6 10}] 10e6 2.5e6 0.1] 6.0206 1e-3
} -result 1

test tones-gain-zero-input "an input amplitude of zero fails" -body {
    tones::gain_db [sines 20 10e6 {0.1 1e6 0}] 10e6 1e6 0
} -returnCodes error -result {input amplitude must be positive}

test tones-gain-no-tone "a record of zeros has no tone and fails" -body {
    tones::gain_db [lrepeat 20 0.0] 10e6 1e6 0.1
} -returnCodes error -result {no tone at 1e6 Hz in the samples}

test tones-gain-other-bin "a tone read on the next bin reads under -200 dB" -body {
    expr {[tones::gain_db [sines 20 10e6 {0.1 1e6 0}] 10e6 1.5e6 0.1] < -200}
} -result 1

test tones-gain-between-bins "a frequency between the record's bins fails" -body {
    tones::gain_db [sines 20 10e6 {0.1 1e6 0}] 10e6 1.2e6 0.1
} -returnCodes error -match glob -result {*falls between the bins*}

test tones-gain-nyquist "a tone on the Nyquist bin fails, since its reading depends on its phase" -body {
    tones::gain_db [sines 20 10e6 {0.1 5e6 30}] 10e6 5e6 0.1
} -returnCodes error -result {tone at 5e6 Hz folds onto DC or the Nyquist bin}

test tones-gain-dc "a tone that folds onto DC fails" -body {
    tones::gain_db [sines 20 10e6 {0.1 1e6 0} 0.1] 10e6 10e6 0.1
} -returnCodes error -match glob -result {*folds onto DC*}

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

test tones-alias-four "the worst of four unequal tones is found in either order" -body {
    set samples [sines 36 10e6 {0.0020 2.5e6 0 0.0040 1.6666666666666667e6 20 0.0030 0.2777777777777778e6 40 0.0010 2.2222222222222222e6 60}]
    set frequencies {7.5e6 8.333333333333334e6 9.722222222222222e6 12.222222222222222e6}
    set forward [tones::worst_alias $samples 10e6 $frequencies 0.1]
    set backward [tones::worst_alias $samples 10e6 [lreverse $frequencies] 0.1]
    list [lindex $forward 1] [lindex $backward 1] [near [lindex $forward 0] [expr {20 * log10(0.04)}] 1e-9]
} -result {8.333333333333334e6 8.333333333333334e6 1}

test tones-alias-between-bins "a tone between the record's bins is refused" -body {
    tones::worst_alias [sines 36 10e6 {0.001 2.5e6 0}] 10e6 {8.2e6} 0.1
} -returnCodes error -match glob -result {*falls between the bins*}

# Make a clock of period 100 ns that rises at 0 and falls at 33.3 ns, with 0.2 ns edges
proc adc_clock {periods} {
    set times {}
    set values {}
    for {set p 0} {$p < $periods} {incr p} {
        set start [expr {$p * 100e-9}]
        foreach offset {0 0.2e-9 33.3e-9 33.5e-9} level {0 1.8 1.8 0} {
            lappend times [expr {$start + $offset}]
            lappend values $level
        }
    }
    return [list $times $values]
}

test tones-adc-falling "the ADC samples 10 ns after each falling edge past the start" -body {
    lassign [adc_clock 6] times clock
    set instants [tones::adc_instants $times $clock 0.9 150e-9 10e-9 3]
    set errors {}
    foreach instant $instants expected {243.4e-9 343.4e-9 443.4e-9} {
        lappend errors [near $instant $expected 1e-15]
    }
    set errors
} -result {1 1 1}

test tones-adc-too-few "a clock with too few falling edges fails" -body {
    lassign [adc_clock 3] times clock
    tones::adc_instants $times $clock 0.9 150e-9 10e-9 3
} -returnCodes error -match glob -result {the clock falls 1 times after*}

test tones-adc-garbled "a clock value that is not a number fails" -body {
    tones::adc_instants {0 1e-9 2e-9} {1.8 x 0} 0.9 0 1e-9 1
} -returnCodes error -match glob -result {*not a number*}

test tones-adc-lengths "unequal clock lists fail" -body {
    tones::adc_instants {0 1e-9 2e-9} {1.8 0} 0.9 0 1e-9 1
} -returnCodes error -match glob -result {*equal lists*}

# Return a level in dB from a table of frequencies in MHz, -60 dB elsewhere
proc table_level {table frequency} {
    set key [format %.1f [expr {$frequency / 1e6}]]
    if {[dict exists $table $key]} {
        return [dict get $table $key]
    }
    return -60.0
}

set peaks_table {7.5 -70 8.0 -40 8.5 -30 9.0 -38 9.5 -33 10.0 -32 10.5 -34 11.0 -45 12.0 -50 12.5 -31}

test tones-stopband-peaks "peaks move off DC and off a kept tone's bin to their higher neighbour" -body {
    tones::stopband_tones [list table_level $peaks_table] 7.5e6 12.5e6 10e6 20 {7.5e6}
} -result {7500000.0 8500000.0 9500000.0 12000000.0}

test tones-stopband-order "with the neighbours' levels swapped the other neighbour is taken" -body {
    set swapped [dict merge $peaks_table {9.5 -34 10.5 -33}]
    tones::stopband_tones [list table_level $swapped] 7.5e6 12.5e6 10e6 20 {7.5e6}
} -result {7500000.0 8500000.0 10500000.0 12000000.0}

test tones-stopband-keep-off-grid "a kept tone off the record's grid fails" -body {
    tones::stopband_tones [list table_level $peaks_table] 7.5e6 12.5e6 10e6 36 {7.4e6}
} -returnCodes error -match glob -result {*falls between the bins*}

test tones-stopband-keep-dc "a kept tone on DC fails" -body {
    tones::stopband_tones [list table_level $peaks_table] 7.5e6 12.5e6 10e6 20 {10e6}
} -returnCodes error -match glob -result {*folds onto DC*}

test tones-stopband-garbled "a level that is not a number fails" -body {
    tones::stopband_tones {apply {{f} {return -40x}}} 7.5e6 12.5e6 10e6 20 {}
} -returnCodes error -match glob -result {*not a number*}

test tones-stopband-upper-edge "a level rising over the band puts its one tone on the upper edge" -body {
    tones::stopband_tones {apply {{f} {expr {$f / 1e6}}}} 7.5e6 12.5e6 10e6 20 {}
} -result 12500000.0

test tones-stopband-lower-edge "a level falling over the band puts its one tone on the lower edge" -body {
    tones::stopband_tones {apply {{f} {expr {-$f / 1e6}}}} 7.5e6 12.5e6 10e6 20 {}
} -result 7500000.0

test tones-stopband-nyquist "a peak on the Nyquist bin moves to its higher neighbour, on either side" -body {
    list [tones::stopband_tones {apply {{f} {expr {-abs($f - 5.1e6)}}}} 4e6 6e6 10e6 20 {}] \
        [tones::stopband_tones {apply {{f} {expr {-abs($f - 4.9e6)}}}} 4e6 6e6 10e6 20 {}]
} -result {5500000.0 4500000.0}

test tones-stopband-nyquist-taken "a peak on the Nyquist bin whose neighbours share a taken bin gets no tone" -body {
    tones::stopband_tones {apply {{f} {expr {-abs($f - 5e6)}}}} 4e6 6e6 10e6 20 {4.5e6}
} -result 4500000.0

test tones-stopband-keep-nyquist "a kept tone on the Nyquist bin fails" -body {
    tones::stopband_tones {apply {{f} {expr {-abs($f - 5e6)}}}} 4e6 6e6 10e6 20 {5e6}
} -returnCodes error -match glob -result {*folds onto DC or the Nyquist bin}

test tones-stopband-odd-record "a record of odd length has no Nyquist bin, so its top bin takes a peak" -body {
    # Grid step 10 MHz / 21, and code 10 at 4.76 MHz is bin 10, the highest
    set tones [tones::stopband_tones {apply {{f} {expr {-abs($f - 4.77e6)}}}} 4e6 6e6 10e6 21 {}]
    list [llength $tones] [tones::bin [lindex $tones 0] 10e6 21]
} -result {1 10}

test tones-stopband-three "a band of three grid frequencies is enough, of two it fails" -body {
    list [tones::stopband_tones {apply {{f} {return -60}}} 7.5e6 8.5e6 10e6 20 {}] \
        [catch {tones::stopband_tones {apply {{f} {return -60}}} 7.5e6 8.0e6 10e6 20 {}} message] $message
} -result {{7500000.0 8000000.0 8500000.0} 1 {the band holds fewer than three frequencies of the record's grid}}

test tones-stopband-reversed "a band whose low edge is above its high edge fails" -body {
    tones::stopband_tones {apply {{f} {return -60}}} 12.5e6 7.5e6 10e6 20 {}
} -returnCodes error -match glob -result {*is not a band}

# Return the frequency of the highest ideal gain from 7.5 to 12.5 MHz at one code, in 5 kHz steps
proc ideal_worst {code} {
    set cd1 [expr {$units::cd1_fixed + $units::cd1_step * $code}]
    set worst {}
    for {set i 0} {$i <= 1000} {incr i} {
        set frequency [expr {7.5e6 + 5e3 * $i}]
        set gain [response::gain_db $units::numerator $units::cfs $units::cw $units::cd0 $cd1 $units::cd2 $frequency]
        if {$worst eq {} || $gain > [lindex $worst 1]} {
            set worst [list $frequency $gain]
        }
    }
    return [lindex $worst 0]
}

source [file join $here .. tcl response.tcl]
source [file join $here .. tcl units.tcl]
set committed_tones [response::alias_tones]
set record $response::alias_samples

test tones-stopband-committed "the alias tones of the committed counts hold 7.5 and 8.33 MHz, none on DC" -body {
    set bins {}
    foreach frequency $committed_tones {
        lappend bins [tones::bin $frequency 10e6 $record]
    }
    set has_7500 0
    set has_8333 0
    foreach frequency $committed_tones {
        set has_7500 [expr {$has_7500 || abs($frequency - 7.5e6) < 1}]
        set has_8333 [expr {$has_8333 || abs($frequency - 25e6 / 3) < 1}]
    }
    list $has_7500 $has_8333 \
        [expr {[lsearch $bins 0] < 0}] [llength [lsort -unique $bins]] [llength $bins]
} -result [list 1 1 1 3 3]

foreach code {0 1 2 3 4 5 6 7} {
    test tones-stopband-worst-$code "a tone lies within one bin of the ideal worst alias at code $code" -body {
        set worst [ideal_worst $code]
        set nearest 1e12
        foreach frequency $committed_tones {
            set nearest [expr {min($nearest, abs($frequency - $worst))}]
        }
        expr {$nearest <= 10e6 / $record}
    } -result 1
}

cleanupTests
