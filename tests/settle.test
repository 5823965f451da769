# Settling time tests

package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl settle.tcl]
source [file join $here .. tcl units.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Make a first-order step of time constant tau from start
proc exponential {step tau start stop points} {
    set times {}
    set values {}
    for {set i 0} {$i <= $points} {incr i} {
        set time [expr {$stop * $i / double($points)}]
        lappend times $time
        if {$time < $start} {
            lappend values 0.0
        } else {
            lappend values [expr {$step * (1 - exp(-($time - $start) / $tau))}]
        }
    }
    return [list $times $values]
}

test settle-first-order "a 2 ns time constant settles to 0.1 % in 13.8 ns" -body {
    lassign [exponential 0.4 2e-9 10e-9 100e-9 20000] times values
    set time [settle::time $times $values 10e-9 0.4 0.4 1e-3]
    expr {abs($time - 2e-9 * log(1000)) < 0.02e-9}
} -result 1

test settle-negative "a negative step settles in the same time" -body {
    lassign [exponential -0.6 2e-9 10e-9 100e-9 20000] times values
    set time [settle::time $times $values 10e-9 -0.6 -0.6 1e-3]
    expr {abs($time - 2e-9 * log(1000)) < 0.02e-9}
} -result 1

test settle-ringing "a late excursion sets the settling time, its exit from the band interpolated" -body {
    set time [settle::time {0 1e-9 2e-9 3e-9 4e-9 5e-9} {0 1.0 1.0 1.1 1.0 1.0} 0 1.0 1.0 1e-3]
    near $time 3.99e-9 1e-15
} -result 1

test settle-ringing-below "an excursion below the final value exits the band on its lower edge" -body {
    set time [settle::time {0 1e-9 2e-9 3e-9 4e-9} {0 1.0 0.9 1.0 1.0} 0 1.0 1.0 1e-3]
    near $time 2.99e-9 1e-15
} -result 1

test settle-coarse-points "points 1 ns apart read a 2 ns time constant at most 0.06 ns late" -body {
    # The exit lies at 24.72 ns, 0.72 ns after the last point outside the band. The
    # chord between two points lies above the exponential, so the interpolated exit
    # reads late by the curvature alone: about 0.05 ns here, 0.01 ns at 0.5 ns and 5 ns.
    lassign [exponential 0.4 2e-9 10.9e-9 100e-9 100] times values
    set time [settle::time $times $values 10.9e-9 0.4 0.4 1e-3]
    set late [expr {$time - 2e-9 * log(1000)}]
    expr {$late >= 0 && $late <= 0.06e-9}
} -result 1

test settle-no-excursion "a waveform inside the band from the start settles at once" -body {
    settle::time {0 1e-9 2e-9} {1.0 1.0 1.0} 0 1.0 1.0 1e-3
} -result 0.0

test settle-never "a waveform that ends outside the band fails" -body {
    settle::time {0 1e-9 2e-9} {0 0.5 0.9} 0 1.0 1.0 1e-3
} -returnCodes error -match glob -result {*never settles*}

test settle-garbled "a value that is not a number fails" -body {
    settle::time {0 1e-9 2e-9} {0 bad 1.0} 0 1.0 1.0 1e-3
} -returnCodes error -match glob -result {*not a number*}

test settle-lengths "unequal lists fail" -body {
    settle::time {0 1e-9 2e-9} {0 1.0} 0 1.0 1.0 1e-3
} -returnCodes error -match glob -result {*equal lists*}

test settle-start-point "a point outside the band exactly at the start is judged" -body {
    near [settle::time {0 1 2 3} {0 0 1 1} 1 1.0 1.0 1e-3] 0.999 1e-12
} -result 1

test settle-before-start "points outside the band before the start are not judged" -body {
    settle::time {0 1 2 3} {0 0.5 1 1} 2 1.0 1.0 1e-3
} -result 0.0

test settle-band-edge "a last point exactly on the band's edge is inside the band" -body {
    settle::time {0 1 2} {0 0.25 0.5} 0 1.0 1.0 0.5
} -result 2.0

test settle-negative-band "a negative step gets a band as wide as a positive one" -body {
    list [settle::time {0 1 2 3} {0 0.4 0.8 1} 0 1.0 -1.0 0.25] [settle::time {0 1 2 3} {0 0.4 0.8 1} 0 1.0 1.0 0.25]
} -result {1.875 1.875}

test settle-one-point "a waveform of one point fails" -body {
    settle::time {0} {1.0} 0 1.0 1.0 1e-3
} -returnCodes error -match glob -result {*two or more points}

test settle-zero-step "a step of zero fails" -body {
    settle::time {0 1 2} {0 1 1} 0 1.0 0 1e-3
} -returnCodes error -result {step size must not be zero}

test settle-ends-at-start "a waveform that ends at the step fails" -body {
    settle::time {0 1} {0 1} 1 1.0 1.0 1e-3
} -returnCodes error -result {waveform ends before the step at 1}

# Make the output of one long transfer phase: held at before until start, then an
# exponential of time constant tau towards before + step, sampled every 0.1 ns
proc long_step {before step tau start stop} {
    set times {}
    set output {}
    for {set i 0} {$i <= int(round(($stop + 20e-9) / 0.1e-9))} {incr i} {
        set time [expr {$i * 0.1e-9}]
        lappend times $time
        if {$time < $start} {
            lappend output $before
        } else {
            lappend output [expr {$before + $step * (1 - exp(-($time - $start) / $tau))}]
        }
    }
    return [list $times $output]
}

# Make a constant list as long as another
proc flat {list value} {
    lrepeat [llength $list] $value
}

# Summing output that C_W of 180 units on C_D0 of 128 turns into a 0.4 V step from rest
set w_step [expr {0.4 * 128 / 180.0}]

test settle-past-window "an 8 ns time constant settles to 0.1 % in 55.3 ns, past a 48 ns window" -body {
    lassign [long_step 0.0 0.4 8e-9 200e-9 650e-9] times output
    set result [settle::measure $times $output [flat $times $w_step] 200e-9 650e-9 7 1e-3]
    list [near [dict get $result settle_s] [expr {8e-9 * log(1000)}] 0.1e-9] \
        [near [dict get $result step] 0.4 1e-9] [near [dict get $result error_pct] 0.0 1e-6]
} -result {1 1 1}

test settle-step-from-previous "a step from a held output is measured from that output" -body {
    lassign [long_step 0.25 -0.6 5e-9 200e-9 650e-9] times output
    set result [settle::measure $times $output [flat $times -0.2] 200e-9 650e-9 7 1e-3]
    list [near [dict get $result settle_s] [expr {5e-9 * log(1000)}] 0.1e-9] [near [dict get $result step] -0.6 1e-9]
} -result {1 1}

test settle-static-error "a step 0.4 mV short of the capacitor ratios reads -0.1 %" -body {
    lassign [long_step 0.0 0.3996 5e-9 200e-9 650e-9] times output
    near [dict get [settle::measure $times $output [flat $times $w_step] 200e-9 650e-9 7 1e-3] error_pct] -0.1 1e-6
} -result 1

# Make a phase output from a command of time on points 0.1 ns apart, each halfway between
# two multiples of 0.1 ns, so that no point lies on the edge of a window
proc wave {stop shape} {
    set times {}
    set values {}
    for {set i 0} {$i < int(round(($stop + 20e-9) / 0.1e-9))} {incr i} {
        set time [expr {($i + 0.5) * 0.1e-9}]
        lappend times $time
        lappend values [{*}$shape $time]
    }
    return [list $times $values]
}

# Settle from rest towards 0.4 V, ramp slowly from 20 ns before 650 ns and jump by
# 0.1 V in the last 1 ns
proc ramped_step {time} {
    set value [expr {$time < 200e-9 ? 0.0 : 0.4 * (1 - exp(-($time - 200e-9) / 5e-9))}]
    if {$time > 630e-9} {
        set value [expr {$value + 1e4 * ($time - 630e-9)}]
    }
    if {$time > 649e-9} {
        set value [expr {$value + 0.1}]
    }
    return $value
}

test settle-final-window "the final value is the mean of the phase's last 10 ns ahead of its last 1 ns" -body {
    # The ramp of 10 uV/ns is 14 ns along at the window's centre, 6 ns before the end
    lassign [wave 650e-9 ramped_step] times output
    set result [settle::measure $times $output [flat $times $w_step] 200e-9 650e-9 7 1e-3]
    list [near [dict get $result final] 0.40014 1e-8] [near [dict get $result step] 0.40014 1e-8]
} -result {1 1}

# Hold 0.2 V until 102.5 ns before the phase, 0.25 V until 2.5 ns before it and 0.3 V
# up to its start, then fall by 0.6 V with a 2 ns time constant
proc held_step {time} {
    if {$time < 97.5e-9} {
        return 0.2
    } elseif {$time < 197.5e-9} {
        return 0.25
    } elseif {$time < 200e-9} {
        return 0.3
    }
    return [expr {0.25 - 0.6 * (1 - exp(-($time - 200e-9) / 2e-9))}]
}

# Summing output of -0.2 V, moving to 0.5 V 2.5 ns before the phase
proc summing {time} {
    expr {$time < 197.5e-9 ? -0.2 : 0.5}
}

test settle-previous-values "the values before the phase are read 3 ns and 103 ns ahead of its start" -body {
    lassign [wave 650e-9 held_step] times output
    lassign [wave 650e-9 summing] times w
    set result [settle::measure $times $output $w 200e-9 650e-9 7 1e-3]
    list [near [dict get $result step] -0.6 1e-9] \
        [near [dict get $result predicted] [expr {(180 * -0.2 - 174 * 0.25 - 36 * 0.2) / 128.0}] 1e-12]
} -result {1 1}

test settle-measure-start-point "a step that settles within the first interval is judged from the point at the start" -body {
    # The band's lower edge, 0.3996 V, is crossed 0.999 ns into the 1 ns rise
    set times {0 100e-9 200e-9 201e-9 640e-9 645e-9 650e-9 660e-9}
    set output {0 0 0 0.4 0.4 0.4 0.4 0.4}
    near [dict get [settle::measure $times $output [flat $times $w_step] 200e-9 650e-9 7 1e-3] settle_s] 0.999e-9 1e-15
} -result 1

test settle-shortest-phase "a phase of exactly 100 ns gives a final value" -body {
    lassign [wave 300e-9 held_step] times output
    lassign [wave 300e-9 summing] times w
    set result [settle::measure $times $output $w 200e-9 300e-9 7 1e-3]
    list [near [dict get $result settle_s] [expr {2e-9 * log(1000)}] 0.1e-9] [near [dict get $result step] -0.6 1e-9]
} -result {1 1}

test settle-late-start "a waveform that starts less than 103 ns before the phase fails" -body {
    lassign [wave 650e-9 held_step] times output
    set first [lsearch -real -bisect $times 97.5e-9]
    set times [lrange $times $first end]
    set output [lrange $output $first end]
    settle::measure $times $output [flat $times $w_step] 200e-9 650e-9 7 1e-3
} -returnCodes error -match glob -result {waveform starts after 9.7e-08 s}

test settle-no-final-points "a waveform with no point in the last 10 ns of the phase fails" -body {
    # Points every 20 ns leave 644 to 654 ns empty
    set times {}
    set output {}
    for {set i 0} {$i <= 40} {incr i} {
        lappend times [expr {$i * 20e-9}]
        lappend output [expr {$i < 10 ? 0.0 : 0.4}]
    }
    settle::measure $times $output [flat $times $w_step] 200e-9 655e-9 7 1e-3
} -returnCodes error -result {no point in the last 10 ns of the phase}

# Rise by 0.4 V in a straight line over the 450 ns phase
proc ramp {time} {
    expr {$time < 200e-9 ? 0.0 : 0.4 * ($time - 200e-9) / 450e-9}
}

test settle-still-moving "an output still moving at the end of the phase never settles" -body {
    # At the window's end, 5 ns after its centre, the ramp is 4.4 mV off the mean, past the 0.4 mV band
    lassign [wave 650e-9 ramp] times output
    settle::measure $times $output [flat $times $w_step] 200e-9 650e-9 7 1e-3
} -returnCodes error -match glob -result {*never settles*}

test settle-zero-prediction "a phase whose ratios predict no step fails" -body {
    lassign [long_step 0.0 0.4 5e-9 200e-9 650e-9] times output
    settle::measure $times $output [flat $times 0.0] 200e-9 650e-9 7 1e-3
} -returnCodes error -result {the predicted step is zero}

test settle-output-length "an output list of another length fails" -body {
    lassign [long_step 0.0 0.4 5e-9 200e-9 650e-9] times output
    settle::measure $times [lrange $output 1 end] [flat $times 0.4] 200e-9 650e-9 7 1e-3
} -returnCodes error -match glob -result {*equal lists*}

test settle-predicted-rest "w of 0.4 V from rest predicts a 0.5625 V step at every code" -body {
    list [settle::predicted_step 0.4 0 0 0] [settle::predicted_step 0.4 0 0 7]
} -result {0.5625 0.5625}

test settle-predicted-recursion "C_E and C_D2 take out the previous outputs at code 7" -body {
    near [settle::predicted_step -0.2 0.25 0.2 7] [expr {(180 * -0.2 - 174 * 0.25 - 36 * 0.2) / 128.0}] 1e-12
} -result 1

test settle-predicted-code "code 7 takes out 14 units more of the previous output than code 0" -body {
    near [expr {[settle::predicted_step 0 0.2 0 0] - [settle::predicted_step 0 0.2 0 7]}] [expr {14 * 0.2 / 128.0}] 1e-12
} -result 1

test settle-measure-short "a phase of 48 ns gives no final value" -body {
    lassign [long_step 0.0 0.4 5e-9 200e-9 650e-9] times output
    settle::measure $times $output [flat $times 0.4] 200e-9 248e-9 7 1e-3
} -returnCodes error -match glob -result {*too short*}

test settle-measure-lengths "a summing output list of another length fails" -body {
    lassign [long_step 0.0 0.4 5e-9 200e-9 650e-9] times output
    settle::measure $times $output {0.4 0.4} 200e-9 650e-9 7 1e-3
} -returnCodes error -match glob -result {*equal lists*}

test settle-measure-garbled "a garbled output value fails" -body {
    lassign [long_step 0.0 0.4 5e-9 200e-9 650e-9] times output
    lset output 3000 0.4x
    settle::measure $times $output [flat $times 0.4] 200e-9 650e-9 7 1e-3
} -returnCodes error -match glob -result {*not a number*}

test settle-bad-code "code 8 fails" -body {
    settle::predicted_step 0.4 0 0 8
} -returnCodes error -match glob -result {*not 0 to 7}

# Make a phase waveform of 100 ns periods, high from 51 to 99.2 ns, with one period held high
proc phases {periods held hold_stop} {
    set times {}
    set values {}
    for {set p 0} {$p < $periods} {incr p} {
        set start [expr {$p * 100e-9}]
        set rise [expr {$start + 51e-9}]
        set fall [expr {$p == $held ? $hold_stop : $start + 99.2e-9}]
        if {$p > $held && $start < $hold_stop} continue
        foreach time [list $start $rise [expr {$rise + 0.2e-9}] $fall [expr {$fall + 0.2e-9}]] \
                level {0 0 1.8 1.8 0} {
            lappend times $time
            lappend values $level
        }
    }
    return [list $times $values]
}

test settle-long-phases "one phase held to 1099.2 ns is found from its mid-edges" -body {
    lassign [phases 15 6 1099.2e-9] times values
    set intervals [settle::long_phases $times $values 200e-9]
    lassign [lindex $intervals 0] start stop
    list [llength $intervals] [near $start 651.1e-9 1e-15] [near $stop 1099.3e-9 1e-15]
} -result {1 1 1}

# Make a sample clock of 100 ns periods, high from 0.2 to 33.3 ns, and an output held at
# one value from 5 to 45 ns of each period and at -20 mV from 55 to 95 ns
proc sampled {held} {
    set times {}
    set clock {}
    set output {}
    set period 0
    foreach value $held {
        set start [expr {$period * 100e-9}]
        foreach offset {0 0.2e-9 0.4e-9 5e-9 33.3e-9 33.5e-9 45e-9 55e-9 95e-9} \
                level {0 0 1.8 1.8 1.8 0 0 0 0} \
                out [list -0.02 -0.02 -0.02 $value $value $value $value -0.02 -0.02] {
            lappend times [expr {$start + $offset}]
            lappend clock $level
            lappend output $out
        }
        incr period
    }
    return [list $times $output $clock]
}

set held {0.05 0.05 0.05 0.05 0.05 0.001 0.003 0.002 0.006 0.4}

test settle-mean-before "the last four falling-edge samples before 851 ns average 3 mV" -body {
    lassign [sampled $held] times output clock
    near [settle::mean_before $times $output $clock 851e-9 4] 0.003 1e-12
} -result 1

test settle-mean-before-limit "a limit just before the edge at 833.4 ns moves the window back one period" -body {
    lassign [sampled $held] times output clock
    near [settle::mean_before $times $output $clock 832e-9 4] [expr {(0.05 + 0.001 + 0.003 + 0.002) / 4}] 1e-12
} -result 1

test settle-mean-before-short "a clock that falls three times before the limit fails" -body {
    lassign [sampled $held] times output clock
    settle::mean_before $times $output $clock 300e-9 4
} -returnCodes error -match glob -result {the sample clock falls 3 times before*}

test settle-mean-before-garbled "a garbled output value fails" -body {
    lassign [sampled $held] times output clock
    lset output 50 0.002x
    settle::mean_before $times $output $clock 851e-9 4
} -returnCodes error -match glob -result {*not a number*}

test settle-mean-before-flat "a sample clock that never switches fails" -body {
    lassign [sampled $held] times output clock
    settle::mean_before $times $output [lrepeat [llength $times] 0.0] 851e-9 4
} -returnCodes error -match glob -result {*never switches}

test settle-mean-before-lengths "a clock list of another length fails" -body {
    lassign [sampled $held] times output clock
    settle::mean_before $times $output [lrange $clock 1 end] 851e-9 4
} -returnCodes error -match glob -result {*equal lists*}

test settle-long-phases-flat "a phase waveform that never switches fails" -body {
    settle::long_phases {0 1e-9 2e-9} {0 0 0} 200e-9
} -returnCodes error -match glob -result {*never switches*}


# Make a phase A after a transfer phase ending at 10 ns: phase B high until 10 ns and
# again from 60 ns, the sample clock falling at 43.3 ns, and the output at held plus
# offset until 50 ns and at held after it
proc recovery_waves {held offset {clock_fall 43.3e-9}} {
    # A dip in the gap before phase B must not reach the held value
    set times {}
    set output {}
    set phase {}
    set clock {}
    for {set i 0} {$i <= 800} {incr i} {
        set time [expr {$i * 0.1e-9}]
        lappend times $time
        lappend output [expr {$time < 50e-9 ? $held + $offset : ($time > 58e-9 ? $held - 0.1 : $held)}]
        lappend phase [expr {($time < 10e-9 || $time >= 60e-9) ? 1.8 : 0.0}]
        lappend clock [expr {$time < $clock_fall ? 1.8 : 0.0}]
    }
    return [list $times $output $phase $clock]
}

test settle-recovery-known "a 2 mV shortfall on a 0.4 V held output reads 0.5 %" -body {
    lassign [recovery_waves 0.4 0.002] times output phase clock
    set result [settle::recovery $times $output $phase $clock 10e-9]
    list [near [dict get $result error_pct] 0.5 1e-9] [near [dict get $result held] 0.4 1e-12] \
        [near [dict get $result instant] 43.3e-9 0.06e-9]
} -result {1 1 1}

test settle-recovery-sign "an output below its held value reads negative" -body {
    lassign [recovery_waves 0.4 -0.004] times output phase clock
    near [dict get [settle::recovery $times $output $phase $clock 10e-9] error_pct] -1.0 1e-9
} -result 1

test settle-recovery-negative-held "a negative held output is judged against its size" -body {
    lassign [recovery_waves -0.4 -0.002] times output phase clock
    near [dict get [settle::recovery $times $output $phase $clock 10e-9] error_pct] -0.5 1e-9
} -result 1

test settle-recovery-after-stop "a sample instant before stop is not taken" -body {
    lassign [recovery_waves 0.4 0.002 5e-9] times output phase clock
    settle::recovery $times $output $phase $clock 10e-9
} -returnCodes error -match glob -result "no sample instant*"

test settle-recovery-late-sample "a sample instant in the last 5 ns before phase B fails" -body {
    lassign [recovery_waves 0.4 0.002 56e-9] times output phase clock
    settle::recovery $times $output $phase $clock 10e-9
} -returnCodes error -match glob -result "*last 5 ns*"

test settle-recovery-no-phase "a phase that never switches fails" -body {
    lassign [recovery_waves 0.4 0.002] times output phase clock
    settle::recovery $times $output [lmap value $phase {expr 1.8}] $clock 10e-9
} -returnCodes error -match glob -result "*never switches"

test settle-recovery-garbled "a garbled point fails" -body {
    lassign [recovery_waves 0.4 0.002] times output phase clock
    settle::recovery $times [lreplace $output 5 5 x] $phase $clock 10e-9
} -returnCodes error -match glob -result "point at *"

test settle-recovery-lengths "lists of other lengths fail" -body {
    lassign [recovery_waves 0.4 0.002] times output phase clock
    settle::recovery $times [lrange $output 1 end] $phase $clock 10e-9
} -returnCodes error -match glob -result "times, output, phase and clock*"

test settle-recovery-zero-held "a held value of zero fails" -body {
    lassign [recovery_waves 0.0 0.002] times output phase clock
    settle::recovery $times $output $phase $clock 10e-9
} -returnCodes error -result "the held value is zero"

test settle-recovery-worst "the larger error wins in either order and keeps its sign" -body {
    set small [dict create error_pct 0.03]
    set large [dict create error_pct -0.08]
    list [settle::worst_recovery [list $small $large]] [settle::worst_recovery [list $large $small]]
} -result {-0.08 -0.08}

test settle-recovery-worst-empty "no results fail" -body {
    settle::worst_recovery {}
} -returnCodes error -result "no recovery result"

test settle-recovery-lead "the output is read the lead ahead of the sample instant" -body {
    lassign [recovery_waves 0.4 0.002] times output phase clock
    set output [lmap time $times value $output {expr {$time > 43.0e-9 && $time < 45e-9 ? 0.5 : $value}}]
    list [near [dict get [settle::recovery $times $output $phase $clock 10e-9 0.5e-9] error_pct] 0.5 1e-9] \
        [expr {[dict get [settle::recovery $times $output $phase $clock 10e-9] error_pct] > 20}]
} -result {1 1}

test settle-recovery-lead-too-long "a lead that reaches back past stop fails" -body {
    lassign [recovery_waves 0.4 0.002] times output phase clock
    settle::recovery $times $output $phase $clock 10e-9 40e-9
} -returnCodes error -match glob -result "a lead of *"

# Make a large-signal transfer of two tanh halves of equal slope at zero, the one of
# scale_positive above zero
proc tanh_sweep {scale_positive scale_negative} {
    set inputs {}
    set outputs {}
    for {set i -300} {$i <= 300} {incr i} {
        set input [expr {$i * 1e-3}]
        lappend inputs $input
        set scale [expr {$input >= 0 ? $scale_positive : $scale_negative}]
        lappend outputs [expr {$scale / $scale_positive * tanh($input / $scale)}]
    }
    return [list $inputs $outputs]
}

test settle-linear-range-tanh "a tanh of 50 mV falls to a tenth of its slope at 90.9 mV" -body {
    lassign [tanh_sweep 0.05 0.05] inputs outputs
    near [settle::linear_range $inputs $outputs 0.1] [expr {0.05 * log(sqrt(10) + 3)}] 2e-4
} -result 1

test settle-linear-range-sides "the narrower side wins in either orientation" -body {
    lassign [tanh_sweep 0.05 0.03] inputs outputs
    set first [settle::linear_range $inputs $outputs 0.1]
    lassign [tanh_sweep 0.03 0.05] inputs outputs
    set second [settle::linear_range $inputs $outputs 0.1]
    list [near $first [expr {0.03 * log(sqrt(10) + 3)}] 2e-4] [near $second [expr {0.03 * log(sqrt(10) + 3)}] 2e-4]
} -result {1 1}

test settle-linear-range-creep "a slow rise after the knee does not move the range" -body {
    lassign [tanh_sweep 0.05 0.05] inputs outputs
    set outputs [lmap input $inputs output $outputs {expr {$output + 0.02 * $input}}]
    expr {[settle::linear_range $inputs $outputs 0.1] < 0.1}
} -result 1

test settle-linear-range-garbled "a garbled sweep point fails" -body {
    lassign [tanh_sweep 0.05 0.05] inputs outputs
    settle::linear_range $inputs [lreplace $outputs 10 10 nan?] 0.1
} -returnCodes error -match glob -result "sweep point is not a number*"

test settle-linear-range-one-side "a sweep that stays on one side of zero fails" -body {
    settle::linear_range {0.01 0.02 0.03 0.04} {0.1 0.2 0.3 0.4} 0.1
} -returnCodes error -result "the sweep does not span zero"

test settle-linear-range-straight "a straight transfer has no edge and fails" -body {
    settle::linear_range {-0.02 -0.01 0 0.01 0.02} {-2 -1 0 1 2} 0.1
} -returnCodes error -match glob -result "the slope of the transfer stays above*"

test settle-linear-range-falling "a falling transfer fails" -body {
    settle::linear_range {-0.02 -0.01 0 0.01 0.02} {2 1 0 -1 -2} 0.1
} -returnCodes error -result "the transfer does not rise through zero"

test settle-linear-range-fraction "a fraction of 1 fails" -body {
    lassign [tanh_sweep 0.05 0.05] inputs outputs
    settle::linear_range $inputs $outputs 1.0
} -returnCodes error -match glob -result "fraction 1.0 *"

# Make an input that decays from size with a 2 ns time constant after start
proc decay {size start points} {
    set times {}
    set values {}
    for {set i 0} {$i <= $points} {incr i} {
        set time [expr {$i * 0.05e-9}]
        lappend times $time
        lappend values [expr {$time < $start ? 0.0 : $size * exp(-($time - $start) / 2e-9)}]
    }
    return [list $times $values]
}

test settle-slewing-decay "a 0.2 V input decaying by 2 ns leaves 20 mV after 4.6 ns" -body {
    lassign [decay 0.2 10e-9 1000] times values
    near [settle::slewing $times $values 0.02 10e-9 45e-9] [expr {2e-9 * log(10)}] 0.01e-9
} -result 1

test settle-slewing-negative "a negative input slews for the same time" -body {
    lassign [decay -0.2 10e-9 1000] times values
    near [settle::slewing $times $values 0.02 10e-9 45e-9] [expr {2e-9 * log(10)}] 0.01e-9
} -result 1

test settle-slewing-inside "an input that stays inside the range does not slew" -body {
    lassign [decay 0.01 10e-9 1000] times values
    settle::slewing $times $values 0.02 10e-9 45e-9
} -result 0.0

test settle-slewing-last-exit "the last exit counts when the input leaves the range twice" -body {
    lassign [decay 0.2 10e-9 1000] times values
    set values [lmap time $times value $values {expr {$time >= 20e-9 && $time < 25e-9 ? 0.05 : $value}}]
    near [settle::slewing $times $values 0.02 10e-9 45e-9] 15e-9 0.06e-9
} -result 1

test settle-slewing-unfinished "an input still outside at stop fails" -body {
    lassign [decay 0.2 10e-9 1000] times values
    settle::slewing $times $values 0.02 10e-9 13e-9
} -returnCodes error -match glob -result "*still outside*"

test settle-slewing-short "a waveform that ends before stop fails" -body {
    lassign [decay 0.2 10e-9 1000] times values
    settle::slewing $times $values 0.02 10e-9 60e-9
} -returnCodes error -match glob -result "the waveform does not cover*"

cleanupTests
