# Recursion settling figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl tones.tcl]
source [file join $root tcl settle.tcl]

# Phase B windows of the two steps, as driven in settle.sp
set steps {
    settle_ns    1051.2e-9 1099.0e-9 0.4
    settle_06_ns 1851.2e-9 1899.0e-9 0.6
}

set path [file join $env(SIGNOFF_DIR) settle.txt]
lassign [tones::read_wrdata $path 1] times values
lassign [tones::read_wrdata $path 2] - common

foreach {name start stop size} $steps {
    # Take the value just before phase B as the start and its end as the final value
    lassign [tones::sample_at $times $values [list [expr {$start - 1.5e-9}] $stop]] before final
    set step [expr {$final - $before}]
    if {abs(abs($step) - $size) > 0.1 * $size} {
        puts stderr [format "step of %.3f V where %.1f V was driven" $step $size]
        exit 1
    }
    set window_times {}
    set window_values {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    set seconds [settle::time $window_times $window_values $start $final $step 1e-3]
    puts [format "step %.3f V settles to 0.1 %% in %.2f ns" $step [expr {$seconds * 1e9}]]
    puts [format "%s = %.3f" $name [expr {$seconds * 1e9}]]
}
