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

# Return a dict of the output's recovery in the phase A that follows a transfer phase
# ending at stop: the output lead seconds before the first sample instant after stop, so
# that the sampling switch's own edge is not read, the held value (the
# mean of the 2 ns that end 3 ns before the next rising crossing of phase B, ahead of
# the gap in which phase A opens), and their difference in percent of the held value. Sample
# instants and phase edges are crossings of the halfway level, interpolated between points.
proc settle::recovery {times output phase clock stop {lead 0.0}} {
    if {[llength $times] != [llength $output] || [llength $times] != [llength $phase] \
            || [llength $times] != [llength $clock] || [llength $times] < 2} {
        error "times, output, phase and clock must be four equal lists of two or more points"
    }
    foreach time $times value $output level $phase tick $clock {
        foreach number [list $time $value $level $tick] {
            if {![string is double -strict $number]} {
                error "point at $time is not a number: $number"
            }
        }
    }
    set edges {}
    foreach wave [list $clock $phase] {
        set low [tcl::mathfunc::min {*}$wave]
        set high [tcl::mathfunc::max {*}$wave]
        if {$high - $low < 0.1} {
            error "a clock or phase waveform never switches"
        }
        lappend edges [expr {($low + $high) / 2.0}]
    }
    lassign $edges clock_level phase_level

    # Find the first sample instant and the next phase B after stop
    set instant ""
    set phase_b ""
    set previous_time [lindex $times 0]
    set previous_clock [lindex $clock 0]
    set previous_phase [lindex $phase 0]
    foreach time $times tick $clock level $phase {
        if {$previous_time > $stop} {
            if {$instant eq "" && $previous_clock >= $clock_level && $tick < $clock_level} {
                set instant [tones::crossing $previous_time $previous_clock $time $tick $clock_level]
            }
            if {$previous_phase < $phase_level && $level >= $phase_level} {
                set phase_b [tones::crossing $previous_time $previous_phase $time $level $phase_level]
                break
            }
        }
        set previous_time $time
        set previous_clock $tick
        set previous_phase $level
    }
    if {$instant eq "" || $phase_b eq ""} {
        error "no sample instant and phase B edge after [format %.4g $stop] s"
    }
    if {$instant >= $phase_b - 5e-9} {
        error "the sample instant at [format %.4g $instant] s falls in the last 5 ns before phase B"
    }

    # Average the held value before the next phase B
    set total 0.0
    set count 0
    foreach time $times value $output {
        if {$time >= $phase_b - 5e-9 && $time <= $phase_b - 3e-9} {
            set total [expr {$total + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no point from 5 to 3 ns before phase B at [format %.4g $phase_b] s"
    }
    set held [expr {$total / $count}]
    if {$held == 0} {
        error "the held value is zero"
    }
    if {![string is double -strict $lead] || $lead < 0 || $instant - $lead <= $stop} {
        error "a lead of $lead s reads the output before the phase starts"
    }
    set sampled [lindex [tones::sample_at $times $output [list [expr {$instant - $lead}]]] 0]
    return [dict create instant $instant held $held sampled $sampled \
        error_pct [expr {($sampled - $held) / abs($held) * 100.0}]]
}

# Return the recovery error of largest size from a list of settle::recovery results
proc settle::worst_recovery {results} {
    if {[llength $results] == 0} {
        error "no recovery result"
    }
    set worst [dict get [lindex $results 0] error_pct]
    foreach result [lrange $results 1 end] {
        set value [dict get $result error_pct]
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Return the smallest input size at which the slope of a large-signal transfer falls to
# fraction of its slope at zero, on either side of zero. The slope between two points of
# a rising sweep is placed midway between them and interpolated there.
proc settle::linear_range {inputs outputs fraction} {
    if {[llength $inputs] != [llength $outputs] || [llength $inputs] < 4} {
        error "inputs and outputs must be equal lists of four or more points"
    }
    if {![string is double -strict $fraction] || $fraction <= 0 || $fraction >= 1} {
        error "fraction $fraction is not between 0 and 1"
    }
    foreach input $inputs output $outputs {
        if {![string is double -strict $input] || ![string is double -strict $output]} {
            error "sweep point is not a number: $input $output"
        }
    }
    if {[lindex $inputs 0] >= 0 || [lindex $inputs end] <= 0} {
        error "the sweep does not span zero"
    }

    # Take the slope of every interval at its midpoint
    set middles {}
    set slopes {}
    foreach left [lrange $inputs 0 end-1] right [lrange $inputs 1 end] \
            low [lrange $outputs 0 end-1] high [lrange $outputs 1 end] {
        if {$right <= $left} {
            error "the sweep does not rise at $right"
        }
        lappend middles [expr {($left + $right) / 2.0}]
        lappend slopes [expr {($high - $low) / ($right - $left)}]
    }

    # Find the slope at zero between the two midpoints around it
    set index 0
    while {[lindex $middles $index+1] < 0} {
        incr index
    }
    set zero_slope [expr {[lindex $slopes $index] + ([lindex $slopes $index+1] - [lindex $slopes $index]) \
        * (0.0 - [lindex $middles $index]) / ([lindex $middles $index+1] - [lindex $middles $index])}]
    if {$zero_slope <= 0} {
        error "the transfer does not rise through zero"
    }
    set level [expr {$fraction * $zero_slope}]

    # Walk outward on each side to where the slope falls under the level
    set ranges {}
    foreach step {1 -1} start [list [expr {$index + 1}] $index] {
        set previous $start
        for {set next [expr {$start + $step}]} {$next >= 0 && $next < [llength $slopes]} {incr next $step} {
            set slope [lindex $slopes $next]
            if {$slope < $level} {
                lappend ranges [expr {abs([tones::crossing [lindex $middles $previous] [lindex $slopes $previous] \
                    [lindex $middles $next] $slope $level])}]
                break
            }
            set previous $next
        }
    }
    if {[llength $ranges] != 2} {
        error "the slope of the transfer stays above [expr {$fraction * 100}] % of its value at zero on a side"
    }
    return [tcl::mathfunc::min {*}$ranges]
}

# Return the time from start until the input last stays inside plus or minus range,
# the end of slewing, before stop; zero where it never leaves the range
proc settle::slewing {times input range start stop} {
    if {[llength $times] != [llength $input] || [llength $times] < 2} {
        error "times and input must be equal lists of two or more points"
    }
    if {![string is double -strict $range] || $range <= 0} {
        error "range $range is not positive"
    }
    if {$stop <= $start || [lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "the waveform does not cover [format %.4g $start] to [format %.4g $stop] s"
    }
    set last ""
    set previous_time ""
    set previous_size ""
    foreach time $times value $input {
        if {![string is double -strict $value]} {
            error "input at $time is not a number: $value"
        }
        set size [expr {abs($value)}]
        if {$time >= $start && $time <= $stop && $previous_time ne "" && $previous_time >= $start} {
            if {$previous_size > $range && $size <= $range} {
                set last [tones::crossing $previous_time $previous_size $time $size $range]
            } elseif {$size > $range} {
                set last ""
                set outside 1
            }
        }
        set previous_time $time
        set previous_size $size
    }
    if {[info exists outside] && $last eq ""} {
        error "the input is still outside the linear range at [format %.4g $stop] s"
    }
    if {$last eq ""} {
        return 0.0
    }
    return [expr {$last - $start}]
}
