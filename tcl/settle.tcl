# Settling time of a step

package require Tcl 8.6
namespace eval settle {}

# Return the time from start until the waveform stays within tolerance of its final value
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
    set last_outside $start
    foreach time $times value $values {
        if {![string is double -strict $value]} {
            error "value at $time is not a number: $value"
        }
        if {$time < $start} continue
        if {abs($value - $final) > $band} {
            set last_outside $time
        }
    }
    if {$last_outside >= [lindex $times end]} {
        error "waveform never settles within [expr {$tolerance * 100}] % of $final"
    }
    return [expr {$last_outside - $start}]
}
