# Tone measurement on output samples

package require Tcl 8.6
namespace eval tones {
    variable pi [expr {acos(-1.0)}]
}

# Read a wrdata file of time and value pairs, one column pair per vector.
# Return the times and then the values of each listed column, in the order asked.
proc tones::read_wrdata {path {columns 1}} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    if {[llength $columns] == 0} {
        error "no column asked of $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set times {}
    array set values {}
    foreach column $columns {
        if {![string is integer -strict $column] || $column < 1 || [info exists values($column)]} {
            error "bad column list $columns for $path"
        }
        set values($column) {}
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        set first 1
        foreach column $columns {
            if {[llength $words] < 2 * $column} {
                error "short line in $path: $line"
            }
            set time [lindex $words [expr {2 * $column - 2}]]
            set value [lindex $words [expr {2 * $column - 1}]]
            if {![regexp $number $time] || ![regexp $number $value]} {
                error "unreadable line in $path: $line"
            }
            if {$first} {
                lappend times $time
                set first 0
            }
            lappend values($column) $value
        }
    }
    if {[llength $times] < 2} {
        error "too few points in $path"
    }
    set result [list $times]
    foreach column $columns {
        lappend result $values($column)
    }
    return $result
}

# Return the waveform's value at each requested time, by linear interpolation
proc tones::sample_at {times values instants} {
    set samples {}
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach instant $instants {
        if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
            error "sample time $instant lies outside the waveform"
        }
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $instant} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {$t1 == $t0} {
            lappend samples $v1
        } else {
            lappend samples [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}]
        }
    }
    return $samples
}

# Return {amplitude phase_deg} of one tone in uniformly spaced samples
proc tones::tone {samples rate frequency} {
    variable pi
    set count [llength $samples]
    if {$count < 4} {
        error "too few samples for a tone ($count)"
    }
    set re 0.0
    set im 0.0
    set index 0
    foreach sample $samples {
        if {![string is double -strict $sample]} {
            error "sample $index is not a number: $sample"
        }
        set angle [expr {2.0 * $pi * $frequency * $index / $rate}]
        set re [expr {$re + $sample * cos($angle)}]
        set im [expr {$im - $sample * sin($angle)}]
        incr index
    }
    set amplitude [expr {2.0 * hypot($re, $im) / $count}]
    set phase [expr {atan2($im, $re) * 180.0 / $pi + 90.0}]
    if {$phase > 180.0} {
        set phase [expr {$phase - 360.0}]
    }
    return [list $amplitude $phase]
}

# Fold an input frequency into the first Nyquist zone of the output rate
proc tones::fold {frequency rate} {
    set folded [expr {fmod($frequency, $rate)}]
    if {$folded > $rate / 2.0} {
        set folded [expr {$rate - $folded}]
    }
    return $folded
}

# Return samples less their mean
proc tones::remove_mean {samples} {
    set count [llength $samples]
    if {$count == 0} {
        error "no samples"
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set centred {}
    foreach sample $samples {
        lappend centred [expr {$sample - $mean}]
    }
    return $centred
}

# Return the gain in dB of an output tone against its input amplitude
proc tones::gain_db {samples rate frequency input_amplitude} {
    if {$input_amplitude <= 0} {
        error "input amplitude must be positive"
    }
    set amplitude [lindex [tone $samples $rate $frequency] 0]
    if {$amplitude <= 0} {
        return -400.0
    }
    return [expr {20.0 * log10($amplitude / $input_amplitude)}]
}

# Return {worst_db input_frequency} over alias tones, with the mean removed
proc tones::worst_alias {samples rate input_frequencies input_amplitude} {
    set centred [remove_mean $samples]
    set folded {}
    foreach frequency $input_frequencies {
        set bin [fold $frequency $rate]
        if {$bin < 1e-6 * $rate} {
            error "tone at $frequency Hz folds onto DC"
        }
        if {[lsearch -real $folded $bin] >= 0} {
            error "two tones fold onto $bin Hz"
        }
        lappend folded $bin
    }
    set worst -400.0
    set worst_frequency {}
    foreach frequency $input_frequencies bin $folded {
        set gain [gain_db $centred $rate $bin $input_amplitude]
        if {$worst_frequency eq {} || $gain > $worst} {
            set worst $gain
            set worst_frequency $frequency
        }
    }
    return [list $worst $worst_frequency]
}
