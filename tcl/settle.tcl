# Settling time of a step

package require Tcl 8.6
source [file join [file dirname [info script]] tones.tcl]
namespace eval settle {}

# Return the time from start until the waveform stays within tolerance of its final value.
# The last exit from the band is interpolated between the last point outside it and the
# next point, so that the figure does not depend on where the simulator put its points.
proc settle::time {times values start final step tolerance} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "times and values must be two equal lists of two or more points"
    }
    if {$step == 0} {
        error "step size must not be zero"
    }
    if {[lindex $times end] <= $start} {
        error "waveform ends before the step at $start"
    }
    set band [expr {abs($step) * $tolerance}]
    set last_outside {}
    set index 0
    foreach time $times value $values {
        if {![string is double -strict $value]} {
            error "value at $time is not a number: $value"
        }
        if {$time >= $start && abs($value - $final) > $band} {
            set last_outside $index
        }
        incr index
    }
    if {$last_outside eq {}} {
        return 0.0
    }
    if {$last_outside == [llength $times] - 1} {
        error "waveform never settles within [expr {$tolerance * 100}] % of $final"
    }

    # Cross the band's edge on the side where the last point outside it lies
    set out [lindex $values $last_outside]
    set edge [expr {$out > $final ? $final + $band : $final - $band}]
    set crossing [tones::crossing [lindex $times $last_outside] $out \
        [lindex $times $last_outside+1] [lindex $values $last_outside+1] $edge]
    return [expr {$crossing - $start}]
}

# Return {start stop} of every interval in which a phase waveform stays high for at
# least minimum seconds. Each edge is the crossing of the level halfway between the
# waveform's low and high, interpolated between points.
proc settle::long_phases {times phase minimum} {
    if {[llength $times] != [llength $phase] || [llength $times] < 2} {
        error "phase times and values must be two equal lists of two or more points"
    }
    foreach value $phase {
        if {![string is double -strict $value]} {
            error "phase value is not a number: $value"
        }
    }
    set low [tcl::mathfunc::min {*}$phase]
    set high [tcl::mathfunc::max {*}$phase]
    if {$high - $low < 0.1} {
        error "phase waveform never switches"
    }
    set threshold [expr {($low + $high) / 2.0}]

    set intervals {}
    set rise {}
    set previous_time [lindex $times 0]
    set previous [lindex $phase 0]
    foreach time $times value $phase {
        if {($previous < $threshold) != ($value < $threshold)} {
            set crossing [tones::crossing $previous_time $previous $time $value $threshold]
            if {$value >= $threshold} {
                set rise $crossing
            } elseif {$rise ne {}} {
                if {$crossing - $rise >= $minimum} {
                    lappend intervals [list $rise $crossing]
                }
                set rise {}
            }
        }
        set previous_time $time
        set previous $value
    }
    return $intervals
}

# Return the output step that the capacitor ratios predict for a transfer phase: C_W
# adds w, C_E takes out the previous output and C_D2 the one before it (units.tcl
# must be sourced)
proc settle::predicted_step {w previous earlier code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "trim code $code is not 0 to 7"
    }
    foreach value [list $w $previous $earlier] {
        if {![string is double -strict $value]} {
            error "step input is not a number: $value"
        }
    }
    set ce [expr {$units::cd0 + $units::cd1_fixed + $units::cd1_step * $code}]
    return [expr {($units::cw * $w - $ce * $previous - $units::cd2 * $earlier) / double($units::cd0)}]
}

# Return a dict of one settling step in a transfer phase from start to stop:
# settle_s to tolerance of the step, the final value (the mean of the phase's last
# 10 ns before a 1 ns guard), the step from the value before the phase, and the
# step's error against the predicted step in percent. w holds the summing output that
# the phase transfers, and the output one period earlier gives the second previous value.
proc settle::measure {times output w start stop code tolerance} {
    if {[llength $times] != [llength $output] || [llength $times] != [llength $w]} {
        error "times, output and w must be equal lists"
    }
    if {$stop - $start < 100e-9} {
        error "phase from $start to $stop is too short to give a final value"
    }

    # Read the values before the phase 3 ns ahead of its start, ahead of the early
    # phase A edge, where C_W and C_E take their samples, and ahead of its glitch
    set before_time [expr {$start - 3e-9}]
    set earlier_time [expr {$before_time - 100e-9}]
    if {$earlier_time < [lindex $times 0]} {
        error "waveform starts after [format %.4g $earlier_time] s"
    }
    lassign [tones::sample_at $times $output [list $earlier_time $before_time]] earlier before
    lassign [tones::sample_at $times $w [list $before_time]] transferred

    # Average the final value and cut the window judged against it
    set total 0.0
    set count 0
    set window_times {}
    set window_values {}
    foreach time $times value $output {
        if {$time >= $stop - 11e-9 && $time <= $stop - 1e-9} {
            set total [expr {$total + $value}]
            incr count
        }
        if {$time >= $start && $time <= $stop - 1e-9} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    if {$count == 0} {
        error "no point in the last 10 ns of the phase"
    }
    set final [expr {$total / $count}]
    set step [expr {$final - $before}]
    set seconds [time $window_times $window_values $start $final $step $tolerance]
    set predicted [predicted_step $transferred $before $earlier $code]
    if {$predicted == 0} {
        error "the predicted step is zero"
    }
    return [dict create settle_s $seconds final $final step $step predicted $predicted \
        error_pct [expr {($step - $predicted) / $predicted * 100.0}]]
}

# Return the mean of a waveform at the last count sample instants before the time
# before. An instant is a falling crossing of the clock through the level halfway
# between its low and high, interpolated between points.
proc settle::mean_before {times values clock before count} {
    if {[llength $times] != [llength $values] || [llength $times] != [llength $clock] || [llength $times] < 2} {
        error "times, values and clock must be three equal lists of two or more points"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "sample count $count is not a positive integer"
    }
    foreach time $times level $clock value $values {
        if {![string is double -strict $time] || ![string is double -strict $level]} {
            error "clock point is not a number: $time $level"
        }
        if {![string is double -strict $value]} {
            error "value at $time is not a number: $value"
        }
    }
    set low [tcl::mathfunc::min {*}$clock]
    set high [tcl::mathfunc::max {*}$clock]
    if {$high - $low < 0.1} {
        error "sample clock never switches"
    }
    set threshold [expr {($low + $high) / 2.0}]

    # Find every falling crossing before the limit
    set instants {}
    set previous_time [lindex $times 0]
    set previous [lindex $clock 0]
    foreach time $times value $clock {
        if {$time >= $before} break
        if {$previous >= $threshold && $value < $threshold} {
            lappend instants [tones::crossing $previous_time $previous $time $value $threshold]
        }
        set previous_time $time
        set previous $value
    }
    if {[llength $instants] < $count} {
        error "the sample clock falls [llength $instants] times before $before s, $count needed"
    }

    # Average the waveform at the last ones
    set samples [tones::sample_at $times $values [lrange $instants end-[expr {$count - 1}] end]]
    return [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
}
