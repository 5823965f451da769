# Distortion measurement tests

package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl tones.tcl]
source [file join $here .. tcl units.tcl]
source [file join $here .. tcl response.tcl]
source [file join $here .. tcl model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Make count samples at rate of a sum of sines, each amplitude, frequency and phase in degrees
proc sines {count rate components} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        foreach {amplitude frequency phase} $components {
            set value [expr {$value + $amplitude * sin(2 * $pi * $frequency * $n / $rate + $phase * $pi / 180)}]
        }
        lappend samples $value
    }
    return $samples
}

# Return the amplitude that lies level_db under the fundamental's
proc under {fundamental level_db} {
    expr {$fundamental * pow(10, $level_db / 20.0)}
}

# Known records
test thd-known-ten "harmonics 2 to 4 at -46, -50 and -60 dB in a 10-sample record read -44.48 dB" -body {
    set samples [sines 10 10e6 [list 0.4 1e6 0 [under 0.4 -46] 2e6 30 [under 0.4 -50] 3e6 -70 [under 0.4 -60] 4e6 100]]
    set expected [expr {10 * log10(pow(10, -4.6) + pow(10, -5.0) + pow(10, -6.0))}]
    list [near [tones::thd_db $samples 10e6 1e6 4] $expected 1e-6] [format %.2f $expected]
} -result {1 -44.48}

test thd-known-long "the same harmonics with a DC level in a 200-sample record read the same" -body {
    set samples [lmap value [sines 200 10e6 [list 0.4 1e6 0 [under 0.4 -46] 2e6 30 [under 0.4 -50] 3e6 -70 \
        [under 0.4 -60] 4e6 100]] {expr {$value + 0.05}}]
    near [tones::thd_db $samples 10e6 1e6 4] [expr {10 * log10(pow(10, -4.6) + pow(10, -5.0) + pow(10, -6.0))}] 1e-6
} -result 1

test thd-known-ten-sum "harmonics 2 to 4 at -46, -50 and -60 dB in a 10-sample record read -44.42 dB" -body {
    set samples [sines 10 10e6 [list 0.4 1e6 0 [under 0.4 -46] 2e6 30 [under 0.4 -50] 3e6 -70 [under 0.4 -60] 4e6 100]]
    near [tones::thd_db $samples 10e6 1e6 4] -44.42 0.005
} -result 1

test thd-clean-floor "a pure tone reads under -250 dB" -body {
    expr {[tones::thd_db [sines 10 10e6 {0.4 1e6 0}] 10e6 1e6 4] < -250}
} -result 1

test thd-clean "a pure tone reads -400 dB" -body {
    tones::thd_db [sines 10 10e6 {0.4 1e6 0}] 10e6 1e6 4
} -result -400.0

# Factors of 2 and the ratio's sense
test thd-harmonic-doubled "a harmonic twice as large reads 6.02 dB more" -body {
    set small [tones::thd_db [sines 10 10e6 {0.4 1e6 0 0.001 3e6 10}] 10e6 1e6 4]
    set large [tones::thd_db [sines 10 10e6 {0.4 1e6 0 0.002 3e6 10}] 10e6 1e6 4]
    list [near $small -52.041 0.001] [near [expr {$large - $small}] 6.0206 1e-6]
} -result {1 1}

test thd-fundamental-doubled "a fundamental twice as large reads 6.02 dB less" -body {
    set small [tones::thd_db [sines 10 10e6 {0.2 1e6 0 0.001 2e6 0}] 10e6 1e6 4]
    set large [tones::thd_db [sines 10 10e6 {0.4 1e6 0 0.001 2e6 0}] 10e6 1e6 4]
    near [expr {$small - $large}] 6.0206 1e-6
} -result 1

test thd-rate "the rate sets the bins: the same samples at 20 MHz read a 2 MHz tone" -body {
    set samples [sines 10 10e6 {0.4 1e6 0 0.004 2e6 0}]
    list [near [tones::thd_db $samples 20e6 2e6 4] -40.0 1e-6] [near [tones::thd_db $samples 10e6 1e6 4] -40.0 1e-6]
} -result {1 1}

# Which harmonics count
test thd-last "the last order bounds the sum: a fifth harmonic counts at 5 and not at 4" -body {
    set samples [sines 200 10e6 {0.4 1e6 0 0.004 2e6 0 0.004 5e6 90}]
    list [near [tones::thd_db $samples 10e6 1e6 4] -40.0 1e-6] [near [tones::thd_db $samples 10e6 1e6 5] -36.9897 1e-4]
} -result {1 1}

test thd-nyquist "a fifth harmonic of 1 MHz on the Nyquist bin of 10 samples counts its sampled part" -body {
    near [tones::thd_db [sines 10 10e6 {0.4 1e6 0 0.004 5e6 90}] 10e6 1e6 5] -40.0 1e-6
} -result 1

test thd-folded "a harmonic above half the rate is read where it folds: 6 MHz of 2 MHz at 4 MHz" -body {
    near [tones::thd_db [sines 10 10e6 {0.4 2e6 0 0.004 4e6 0}] 10e6 2e6 3] -40.0 1e-6
} -result 1

test thd-model-shared "the model's THD is the same reading at the output rate" -body {
    set samples [sines 200 10e6 {0.4 1e6 0 0.002 2e6 30 0.001 3e6 -70}]
    expr {[model::thd_db $samples 1e6] == [tones::thd_db $samples 10e6 1e6 5]}
} -result 1

# Missing and garbled input
test thd-empty "no samples fail" -body {
    tones::thd_db {} 10e6 1e6 4
} -returnCodes error -result "too few samples for THD (0)"

test thd-garbled "a sample that is not a number fails" -body {
    set samples [sines 10 10e6 {0.4 1e6 0}]
    lset samples 3 x
    tones::thd_db $samples 10e6 1e6 4
} -returnCodes error -result "sample 3 is not a number: x"

test thd-no-fundamental "a record without the tone fails" -body {
    tones::thd_db [lrepeat 10 0.0] 10e6 1e6 4
} -returnCodes error -result "no fundamental at 1e6 Hz"

test thd-between-bins "a tone between the record's bins fails" -body {
    tones::thd_db [sines 10 10e6 {0.4 1.05e6 0}] 10e6 1.05e6 4
} -returnCodes error -match glob -result "tone at 1.05e6 Hz falls between the bins*"

test thd-onto-fundamental "a harmonic that folds onto the fundamental fails" -body {
    tones::thd_db [sines 100 10e6 {0.4 2.5e6 0}] 10e6 2.5e6 3
} -returnCodes error -match glob -result "harmonic 3 of * folds onto DC or the fundamental"

test thd-bad-last "a last order under 2 fails" -body {
    tones::thd_db [sines 10 10e6 {0.4 1e6 0}] 10e6 1e6 1
} -returnCodes error -result "last harmonic 1 is not an integer of 2 or more"

# Start transient on the harmonic bins of the ideal filter
proc residues {cd1 cd2 orders last {count 10}} {
    response::harmonic_residues $units::numerator $units::cfs $units::cw $units::cd0 $cd1 $cd2 1e6 $count $orders $last
}

test thd-residues-fir "without the recursion the start leaves nothing from the fourth period on" -body {
    set worst [residues 0 0 {2 3 4} 6]
    list [expr {[lindex $worst 3] > 1e-3}] [expr {[tcl::mathfunc::max {*}[lrange $worst 4 end]] < 1e-12}]
} -result {1 1}

test thd-residues-decay "with the recursion the start falls by its poles, 55 dB in ten periods" -body {
    set cd1 [expr {$units::cd1_fixed + 3 * $units::cd1_step}]
    set worst [residues $cd1 $units::cd2 {2 3 4} 20]
    set fall [expr {20 * log10([lindex $worst 10] / [lindex $worst 20])}]
    set poles [expr {-200 * log10(sqrt(double($units::cd2) / $units::cd0))}]
    list [near $fall $poles 3.0] [format %.1f $poles]
} -result {1 55.1}

test thd-residues-worst "the worst over orders is the larger of each order's, in either order" -body {
    set cd1 [expr {$units::cd1_fixed + 3 * $units::cd1_step}]
    set second [residues $cd1 $units::cd2 {2} 8]
    set fourth [residues $cd1 $units::cd2 {4} 8]
    set larger [lmap a $second b $fourth {expr {max($a, $b)}}]
    list [expr {$second ne $fourth}] [expr {[residues $cd1 $units::cd2 {2 4} 8] eq $larger}] \
        [expr {[residues $cd1 $units::cd2 {4 2} 8] eq $larger}]
} -result {1 1 1}

test thd-residues-onto-fundamental "a harmonic on the fundamental's bin fails" -body {
    response::harmonic_residues $units::numerator $units::cfs $units::cw $units::cd0 38 36 [expr {10e6 / 3}] 6 {2} 4
} -returnCodes error -match glob -result "harmonic 2 of * falls on DC or the fundamental"

test thd-residues-no-order "an empty order list fails" -body {
    residues 38 36 {} 4
} -returnCodes error -result "no harmonic order given"

test thd-settle-first "the settle-in is the first skip with three periods under the level" -body {
    set cd1 [expr {$units::cd1_fixed + 3 * $units::cd1_step}]
    set worst [residues $cd1 $units::cd2 {2 3 4} 30]
    set skip [response::harmonic_settle_periods 3 1e6 10 {2 3 4} -90]
    set limit [expr {pow(10, -90 / 20.0)}]
    set under [lmap value [lrange $worst [expr {$skip - 1}] [expr {$skip + 2}]] {expr {$value < $limit}}]
    list $skip $under
} -result {14 {0 1 1 1}}

test thd-settle-level "a level 20 dB lower waits about four periods more" -body {
    expr {[response::harmonic_settle_periods 3 1e6 10 {2 3 4} -110] - [response::harmonic_settle_periods 3 1e6 10 {2 3 4} -90]}
} -result 4

test thd-settle-level-range "a level 20 dB lower waits three or four periods more" -body {
    set more [expr {[response::harmonic_settle_periods 3 1e6 10 {2 3 4} -110] \
        - [response::harmonic_settle_periods 3 1e6 10 {2 3 4} -90]}]
    expr {$more == 3 || $more == 4}
} -result 1

test thd-settle-bad-level "a level that is not below 0 dB fails" -body {
    response::harmonic_settle_periods 3 1e6 10 {2 3 4} 3
} -returnCodes error -result "level 3 dB is not a negative number"

cleanupTests
