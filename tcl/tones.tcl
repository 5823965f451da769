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

# Return the time at which the straight line from (t0, v0) to (t1, v1) reaches level
proc tones::crossing {t0 v0 t1 v1 level} {
    return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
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

# Return the gain in dB of an output tone against its input amplitude. A tone between
# the record's bins, on DC or on the Nyquist bin fails, because its amplitude would read
# low, double or phase-dependent there. A record with nothing on the tone's bin fails too.
proc tones::gain_db {samples rate frequency input_amplitude} {
    if {$input_amplitude <= 0} {
        error "input amplitude must be positive"
    }
    set amplitude [lindex [tone $samples $rate $frequency] 0]
    set count [llength $samples]
    set index [bin $frequency $rate $count]
    if {$index == 0 || 2 * $index == $count} {
        error "tone at $frequency Hz folds onto DC or the Nyquist bin"
    }
    if {$amplitude <= 0} {
        error "no tone at $frequency Hz in the samples"
    }
    return [expr {20.0 * log10($amplitude / $input_amplitude)}]
}

# Return the output bin, 0 to samples/2, onto which a frequency folds in a record of
# samples at rate, failing when it falls between bins
proc tones::bin {frequency rate samples} {
    set position [expr {[fold $frequency $rate] * $samples / double($rate)}]
    set index [expr {round($position)}]
    if {abs($position - $index) > 1e-6} {
        error "tone at $frequency Hz falls between the bins of $samples samples at $rate Hz"
    }
    return $index
}

# Return THD in dB of samples at rate for an input tone: harmonics 2 to last, each
# folded into the output band. A harmonic on the Nyquist bin counts its sampled part
# alone, and one that folds onto DC or the fundamental fails.
proc tones::thd_db {samples rate frequency {last 5}} {
    if {![string is integer -strict $last] || $last < 2} {
        error "last harmonic $last is not an integer of 2 or more"
    }
    set count [llength $samples]
    if {$count < 4} {
        error "too few samples for THD ($count)"
    }
    set fundamental [bin $frequency $rate $count]
    if {$fundamental == 0 || 2 * $fundamental == $count} {
        error "the fundamental at $frequency Hz folds onto DC or the Nyquist bin"
    }
    set signal [lindex [tone $samples $rate [fold $frequency $rate]] 0]
    if {$signal <= 0} {
        error "no fundamental at $frequency Hz"
    }

    # Add the power of each harmonic bin once
    set taken {}
    set power 0.0
    for {set order 2} {$order <= $last} {incr order} {
        set harmonic [expr {$order * $frequency}]
        set index [bin $harmonic $rate $count]
        if {$index == 0 || $index == $fundamental} {
            error "harmonic $order of $frequency Hz folds onto DC or the fundamental"
        }
        if {[dict exists $taken $index]} continue
        dict set taken $index $order
        set amplitude [lindex [tone $samples $rate [fold $harmonic $rate]] 0]
        if {2 * $index == $count} {
            set amplitude [expr {$amplitude / 2.0}]
        }
        set power [expr {$power + $amplitude * $amplitude}]
    }
    if {$power <= 0.0} {
        return -400.0
    }
    return [expr {10.0 * log10($power / ($signal * $signal))}]
}

# Return {worst_db input_frequency} over alias tones, with the mean removed
proc tones::worst_alias {samples rate input_frequencies input_amplitude} {
    set count [llength $samples]
    set centred [remove_mean $samples]
    set taken {}
    foreach frequency $input_frequencies {
        set index [bin $frequency $rate $count]
        if {$index == 0} {
            error "tone at $frequency Hz folds onto DC"
        }
        if {[dict exists $taken $index]} {
            error "two tones fold onto [fold $frequency $rate] Hz"
        }
        dict set taken $index $frequency
    }
    set worst -400.0
    set worst_frequency {}
    foreach frequency $input_frequencies {
        set gain [gain_db $centred $rate [fold $frequency $rate] $input_amplitude]
        if {$worst_frequency eq {} || $gain > $worst} {
            set worst $gain
            set worst_frequency $frequency
        }
    }
    return [list $worst $worst_frequency]
}

# Return the instants at which the ADC samples: the first count falling crossings of
# threshold by the clock after the time after, each delayed by delay
proc tones::adc_instants {times clock threshold after delay count} {
    if {[llength $times] != [llength $clock] || [llength $times] < 2} {
        error "clock times and values must be two equal lists of two or more points"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "sample count $count is not a positive integer"
    }
    set instants {}
    set previous_time [lindex $times 0]
    set previous [lindex $clock 0]
    foreach time $times value $clock {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "clock point is not a number: $time $value"
        }

        # Interpolate each falling crossing between its two points
        if {$previous >= $threshold && $value < $threshold} {
            set crossing [crossing $previous_time $previous $time $value $threshold]
            if {$crossing > $after} {
                lappend instants [expr {$crossing + $delay}]
                if {[llength $instants] == $count} {
                    return $instants
                }
            }
        }
        set previous_time $time
        set previous $value
    }
    error "the clock falls [llength $instants] times after $after s, $count needed"
}

# Return the input tones for an alias record of samples at rate: every frequency in
# keep, then the peaks of the level command's response between low and high, each
# moved to a neighbouring frequency of the record's grid where its own output bin is
# DC, the Nyquist bin or taken by a tone already chosen. The level command takes a
# frequency and returns a gain in dB.
proc tones::stopband_tones {level low high rate samples keep} {
    if {![string is integer -strict $samples] || $samples < 4} {
        error "record length $samples is not an integer of 4 or more"
    }
    if {![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
        error "band $low to $high Hz is not a band"
    }
    set step [expr {double($rate) / $samples}]
    set first [expr {int(ceil($low / $step - 1e-9))}]
    set last [expr {int(floor($high / $step + 1e-9))}]
    if {$last - $first < 2} {
        error "the band holds fewer than three frequencies of the record's grid"
    }

    # Read the level at every grid frequency in the band
    set grid {}
    set levels {}
    for {set k $first} {$k <= $last} {incr k} {
        set frequency [expr {$k * $step}]
        set value [{*}$level $frequency]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "level at $frequency Hz is not a number: $value"
        }
        lappend grid $frequency
        lappend levels $value
    }

    # Take the tones that must be in the record
    set taken {}
    set tones {}
    set nyquist [expr {$samples % 2 == 0 ? $samples / 2 : -1}]
    foreach frequency $keep {
        set index [bin $frequency $rate $samples]
        if {$index == 0 || $index == $nyquist} {
            error "kept tone at $frequency Hz folds onto DC or the Nyquist bin"
        }
        if {[dict exists $taken $index]} {
            error "kept tones share the bin of $frequency Hz"
        }
        dict set taken $index $frequency
        lappend tones [expr {double($frequency)}]
    }

    # Find the local maxima of the level, highest first
    set size [llength $grid]
    set peaks {}
    for {set i 0} {$i < $size} {incr i} {
        set here [lindex $levels $i]
        if {($i == 0 || $here >= [lindex $levels $i-1]) && ($i == $size - 1 || $here >= [lindex $levels $i+1])} {
            lappend peaks [list $i $here]
        }
    }
    set peaks [lsort -real -decreasing -index 1 $peaks]

    # Place each peak on its own bin, or on the higher free neighbour
    foreach peak $peaks {
        set i [lindex $peak 0]
        set neighbours {}
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j >= 0 && $j < $size} {
                lappend neighbours [list $j [lindex $levels $j]]
            }
        }
        set choices [list $i]
        foreach neighbour [lsort -real -decreasing -index 1 $neighbours] {
            lappend choices [lindex $neighbour 0]
        }
        foreach j $choices {
            set frequency [lindex $grid $j]
            set index [bin $frequency $rate $samples]
            if {$index == 0 || $index == $nyquist || [dict exists $taken $index]} {
                continue
            }
            dict set taken $index $frequency
            lappend tones $frequency
            break
        }
    }
    return [lsort -real $tones]
}
