# Trim code search

package require Tcl 8.6
namespace eval trim {
    variable first 0
    variable last 7
}

# Run the measure command on a list of codes and check that it answered each
proc trim::measure_codes {measure codes} {
    set answers [{*}$measure $codes]
    foreach code $codes {
        if {![dict exists $answers $code]} {
            error "no flatness figure for code $code"
        }
        set value [dict get $answers $code]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "flatness figure for code $code is not a number: $value"
        }
    }
    return $answers
}

# Pick the code whose gain at 2.5 MHz less the gain at 0.5 MHz is nearest zero
proc trim::search {measure {confirm_neighbour 1}} {
    variable first
    variable last
    set measured [measure_codes $measure [list $first $last]]
    set low [dict get $measured $first]
    set high [dict get $measured $last]

    # Return the better end code when the ends do not straddle zero
    if {($low < 0) == ($high < 0) && $low != 0 && $high != 0} {
        if {abs($low) <= abs($high)} {
            set code $first
        } else {
            set code $last
        }
        return [dict create code $code flat_db [dict get $measured $code] crossing 0 \
            note "no sign change between codes $first and $last; end code $code has the smaller difference" \
            measured $measured]
    }

    # Interpolate the crossing, then confirm at the nearest code and its neighbour
    set crossing [expr {$first + ($last - $first) * $low / ($low - $high)}]
    set code [expr {max($first, min($last, int(round($crossing))))}]
    if {$crossing >= $code} {
        set neighbour [expr {min($last, $code + 1)}]
    } else {
        set neighbour [expr {max($first, $code - 1)}]
    }
    if {$neighbour == $code} {
        set neighbour [expr {$code == $first ? $code + 1 : $code - 1}]
    }
    set codes [list $code]
    if {$confirm_neighbour} {
        lappend codes $neighbour
    }
    set missing {}
    foreach candidate $codes {
        if {![dict exists $measured $candidate]} {
            lappend missing $candidate
        }
    }
    if {[llength $missing] > 0} {
        set measured [dict merge $measured [measure_codes $measure $missing]]
    }
    if {$confirm_neighbour && abs([dict get $measured $neighbour]) < abs([dict get $measured $code])} {
        set code $neighbour
    }
    return [dict create code $code flat_db [dict get $measured $code] crossing 1 \
        note [format "zero crossing interpolated at code %.2f" $crossing] measured $measured]
}
