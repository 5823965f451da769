# Block linearity figures

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] tones.tcl]
source [file join [file dirname [file normalize [info script]]] response.tcl]
source [file join [file dirname [file normalize [info script]]] units.tcl]
namespace eval linearity {
    variable output_rate 10e6
    variable full_scale 0.4
}

# Return a dict of the fundamental's amplitude and, for each listed order, the harmonic's
# level in dBc (hd2_dbc, hd3_dbc ...), each folded into the output band. A harmonic on the
# Nyquist bin counts its sampled part alone. One that folds onto DC, the fundamental or
# another listed harmonic fails, since its level could not be told apart.
proc linearity::harmonics {samples frequency {orders {2 3}}} {
    variable output_rate
    set count [llength $samples]
    if {$count < 8} {
        error "a record of $count samples is too short for harmonics"
    }
    foreach sample $samples {
        if {![string is double -strict $sample] || [regexp -nocase {nan|inf} $sample]} {
            error "sample is not a number: '$sample'"
        }
    }
    set fundamental [tones::bin $frequency $output_rate $count]
    if {$fundamental == 0 || 2 * $fundamental == $count} {
        error "the fundamental at $frequency Hz folds onto DC or the Nyquist bin"
    }
    set signal [lindex [tones::tone $samples $output_rate [tones::fold $frequency $output_rate]] 0]
    if {$signal <= 0} {
        error "no fundamental at $frequency Hz"
    }
    set result [dict create amplitude $signal]
    set taken [dict create $fundamental 1]
    foreach order $orders {
        if {![string is integer -strict $order] || $order < 2} {
            error "harmonic order '$order' is not an integer of 2 or more"
        }
        set harmonic [expr {$order * $frequency}]
        set index [tones::bin $harmonic $output_rate $count]
        if {$index == 0 || [dict exists $taken $index]} {
            error "harmonic $order of $frequency Hz folds onto DC, the fundamental or another harmonic"
        }
        dict set taken $index $order
        set amplitude [lindex [tones::tone $samples $output_rate [tones::fold $harmonic $output_rate]] 0]
        if {2 * $index == $count} {
            set amplitude [expr {$amplitude / 2.0}]
        }
        dict set result hd${order}_dbc [expr {$amplitude > 0 ? 20.0 * log10($amplitude / $signal) : -400.0}]
    }
    return $result
}

# Return the ideal summing output per volt of input at frequency: |Q| over C_FS
proc linearity::summing_gain {frequency} {
    lassign [response::poly $units::numerator [expr {2.0 * $response::pi * $frequency / $response::fs}]] re im
    return [expr {hypot($re, $im) / $units::cfs}]
}

# Return the ideal recursion output per volt of summing output at frequency and trim
# code: C_W over C_D0, divided by D(z^3)
proc linearity::recursion_gain {frequency code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "trim code '$code' is not 0 to 7"
    }
    set cd1 [expr {$units::cd1_fixed + $units::cd1_step * $code}]
    set omega [expr {2.0 * $response::pi * $frequency / $response::fs}]
    lassign [response::poly [response::denominator $units::cd0 $cd1 $units::cd2] $omega] re im
    return [expr {double($units::cw) / $units::cd0 / hypot($re, $im)}]
}

# Return the recursion's gain at harmonic order less its gain at the fundamental, in dB,
# which a harmonic made ahead of the recursion gains on its way to the output
proc linearity::recursion_shaping_db {frequency order code} {
    set harmonic [tones::fold [expr {$order * $frequency}] $response::fs]
    return [expr {20.0 * log10([recursion_gain $harmonic $code] / [recursion_gain $frequency $code])}]
}

# Return the gain error in dB of a measured amplitude against its ideal
proc linearity::gain_error_db {amplitude ideal} {
    foreach {name value} [list amplitude $amplitude ideal $ideal] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name '$value' is not a positive number"
        }
    }
    return [expr {20.0 * log10($amplitude / $ideal)}]
}

# Return the largest change of a waveform between each pair of instants, for a source
# that must hold its value between them
proc linearity::largest_change {times values starts stops} {
    if {[llength $starts] != [llength $stops] || [llength $starts] == 0} {
        error "starts and stops must be two equal, non-empty lists"
    }
    set first [tones::sample_at $times $values $starts]
    set last [tones::sample_at $times $values $stops]
    set largest 0.0
    foreach start $starts stop $stops a $first b $last {
        if {$stop <= $start} {
            error "interval from $start to $stop s is empty"
        }
        set largest [expr {max($largest, abs($b - $a))}]
    }
    return $largest
}

# Return, for each instant, the latest reference instant before it
proc linearity::preceding {instants references} {
    set result {}
    foreach instant $instants {
        set latest {}
        foreach reference $references {
            if {$reference < $instant && ($latest eq {} || $reference > $latest)} {
                set latest $reference
            }
        }
        if {$latest eq {}} {
            error "no reference instant before $instant s"
        }
        lappend result $latest
    }
    return $result
}
