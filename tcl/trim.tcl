# Trim code search
#
# The criterion is the gain at 2.5 MHz less the gain at 0.5 MHz, in dB, which the d1 trim
# moves by about 0.02 dB a code. The search runs one code at a time. From a start code it
# steps to the code where a given slope of the criterion (dB per code) puts the zero
# crossing; once two runs straddle zero it interpolates between them instead. It stops at
# the first code it would run a second time, and fails past a count of runs. With a tie
# margin it also stops before a neighbour that the slope puts less than that margin nearer
# zero than the code nearest zero so far.

package require Tcl 8.6
namespace eval trim {
    variable first 0
    variable last 7
}

# Return a number, or fail naming what it is
proc trim::number {what value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$what is not a number: $value"
    }
    return $value
}

# Run the measure command on a list of codes and check that it answered each
proc trim::measure_codes {measure codes} {
    set answers [{*}$measure $codes]
    set checked {}
    foreach code $codes {
        if {![dict exists $answers $code]} {
            error "no flatness figure for code $code"
        }
        dict set checked $code [number "flatness figure for code $code" [dict get $answers $code]]
    }
    return $checked
}

# Return the measured code whose criterion is nearest zero, the lower code on a tie
proc trim::nearest_zero {measured} {
    set codes [lsort -integer [dict keys $measured]]
    set best [lindex $codes 0]
    foreach code $codes {
        if {abs([dict get $measured $code]) < abs([dict get $measured $best])} {
            set best $code
        }
    }
    return $best
}

# Return the code to run next as {code crossing bracket}: crossing is the predicted or
# interpolated zero crossing, and bracket is 1 when two measured codes straddle zero
proc trim::next_code {measured slope} {
    variable first
    variable last
    set codes [lsort -integer [dict keys $measured]]
    foreach code $codes {
        if {[dict get $measured $code] == 0} {
            return [list $code $code 1]
        }
    }
    foreach a [lrange $codes 0 end-1] b [lrange $codes 1 end] {
        set fa [dict get $measured $a]
        set fb [dict get $measured $b]
        if {($fa < 0) != ($fb < 0)} {
            set crossing [expr {$a + ($b - $a) * $fa / ($fa - $fb)}]
            set code [expr {max($a, min($b, int(round($crossing))))}]
            return [list $code $crossing 1]
        }
    }

    # No straddle yet: step from the code nearest zero along the model's slope
    set best [nearest_zero $measured]
    set crossing [expr {$best - [dict get $measured $best] / double($slope)}]
    set code [expr {max($first, min($last, int(round($crossing))))}]
    return [list $code $crossing 0]
}

# Pick the code whose criterion is nearest zero. measure is a command that takes a list of
# codes and returns a dict of code and criterion; slope is the model's criterion change per
# code; limit is the most runs the search may ask for; margin (dB) is the least gain in
# flatness that a further run on the slope must promise before no straddle is found.
proc trim::search {measure start slope {limit 3} {margin 0.0}} {
    variable first
    variable last
    if {![string is integer -strict $start] || $start < $first || $start > $last} {
        error "start code $start lies outside $first to $last"
    }
    number "model slope" $slope
    if {$slope == 0} {
        error "model slope is zero"
    }
    if {![string is integer -strict $limit] || $limit < 1} {
        error "run limit $limit is not a positive count"
    }
    number "tie margin" $margin
    if {$margin < 0} {
        error "tie margin $margin is negative"
    }
    set measured [measure_codes $measure [list $start]]
    set runs 1
    set tie 0
    while 1 {
        lassign [next_code $measured $slope] code crossing bracket
        if {[dict exists $measured $code]} {
            break
        }
        # On the slope, n codes on from the code nearest zero at f the criterion reads
        # |f| - n |slope|; stop when that is less than the margin nearer zero than |f|
        set best [nearest_zero $measured]
        set near [dict get $measured $best]
        set step [expr {abs($code - $best) * abs($slope)}]
        if {!$bracket && abs($near) - abs(abs($near) - $step) < $margin} {
            set tie 1
            break
        }
        if {$runs >= $limit} {
            error "trim search needs a run at code $code beyond its limit of $limit runs"
        }
        set measured [dict merge $measured [measure_codes $measure [list $code]]]
        incr runs
    }
    set inside [expr {$crossing >= $first - 0.5 && $crossing <= $last + 0.5}]
    if {$bracket} {
        set note [format "zero crossing interpolated at code %.2f" $crossing]
    } else {
        # Without a straddle, keep the measured code nearest zero
        set code [nearest_zero $measured]
        if {$tie} {
            set note [format "zero crossing predicted at code %.2f from the run at code %d and the slope; the next code would read less than %.4f dB nearer zero, within the tie margin, and is not run" \
                $crossing $code $margin]
        } elseif {$inside} {
            set note [format "zero crossing predicted at code %.2f from the run at code %d and the slope" $crossing $code]
        } else {
            set note [format "no sign change over the runs; the model puts the crossing at code %.2f, outside the codes, and code %d is nearest zero" $crossing $code]
        }
    }
    return [dict create code $code flat_db [dict get $measured $code] crossing [expr {$bracket || $inside}] \
        note $note measured $measured runs $runs]
}

# Return the ideal criterion of the committed unit counts at every code, as a dict of
# code and dB (response.tcl and units.tcl must be sourced)
proc trim::model_criteria {} {
    variable first
    variable last
    set criteria {}
    for {set code $first} {$code <= $last} {incr code} {
        set cd1 [expr {$units::cd1_fixed + $units::cd1_step * $code}]
        dict set criteria $code [dict get [response::figures $units::numerator $units::cfs $units::cw \
            $units::cd0 $cd1 $units::cd2] flat_db]
    }
    return $criteria
}

# Return the model's criterion slope in dB per code, from its end codes
proc trim::model_slope {} {
    variable first
    variable last
    set criteria [model_criteria]
    return [expr {([dict get $criteria $last] - [dict get $criteria $first]) / double($last - $first)}]
}

# Return the code nearest the ideal criterion's zero crossing, where the search starts.
# The committed counts are the same at every corner, so this is one code for all.
proc trim::model_start {} {
    return [start_code 0]
}

# Return the code where the search starts: the ideal crossing moved by shift codes,
# rounded and held within the codes
proc trim::start_code {shift} {
    variable first
    variable last
    set shift [number "start shift" $shift]
    lassign [next_code [model_criteria] [model_slope]] code crossing
    return [expr {max($first, min($last, int(round($crossing + $shift))))}]
}
