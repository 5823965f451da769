# Recursion settling figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl settle.tcl]
source [file join $root tcl units.tcl]

# Read the output, the phase B enable, the summing output, the trim code and the ADC clock
set path [file join $env(SIGNOFF_DIR) settle.txt]
lassign [tones::read_wrdata $path {1 3 4 5 6}] times output phase w code_wave adc
set code [expr {round([lindex $code_wave 0])}]
if {abs([lindex $code_wave 0] - $code) > 0.05 || $code < 0 || $code > 7} {
    puts stderr "trim pins read [lindex $code_wave 0], not a code"
    exit 1
}

# Find the two held phases B, the 0.4 V step and then the 0.6 V step
set phases [settle::long_phases $times $phase 200e-9]
if {[llength $phases] != 2} {
    puts stderr "[llength $phases] long phases B found in $path, 2 driven"
    exit 1
}

# Average the output at the ADC instants of the last four periods before the first step
set offset [settle::mean_before $times $output $adc [lindex $phases 0 0] 4]
puts [format "zero-input output at the ADC over the four periods before the first step: %.4f mV" [expr {$offset * 1e3}]]
puts [format "offset_mv = %.3f" [expr {$offset * 1e3}]]

# Judge each step against the end of its long phase B

foreach {name size} {settle 0.4 settle_06 0.6} interval $phases {
    lassign $interval start stop
    set result [settle::measure $times $output $w $start $stop $code 1e-3]
    set step [dict get $result step]
    if {abs(abs($step) - $size) > 0.1 * $size} {
        puts stderr [format "step of %.3f V where %.1f V was driven" $step $size]
        exit 1
    }
    puts [format "step %.4f V (%.4f V predicted at code %d) from %.1f ns settles to 0.1 %% in %.2f ns, phase B held to %.1f ns" \
        $step [dict get $result predicted] $code [expr {$start * 1e9}] [expr {[dict get $result settle_s] * 1e9}] [expr {$stop * 1e9}]]
    puts [format "%s_ns = %.3f" $name [expr {[dict get $result settle_s] * 1e9}]]
    puts [format "%s_error_pct = %.4f" $name [dict get $result error_pct]]
}

# Judge the output at the ADC's sample instant in the phase A after each held phase B
# against the value it holds at the end of that phase A. The output is read 0.5 ns ahead
# of the instant, because the bench ADC's switch kicks it by about 0.1 mV as it opens.
set recoveries {}
foreach interval $phases {
    set result [settle::recovery $times $output $phase $adc [lindex $interval 1] 0.5e-9]
    puts [format "phase A after %.1f ns: %.4f V at the ADC instant %.1f ns, %.4f V held, %.4f %%" \
        [expr {[lindex $interval 1] * 1e9}] [dict get $result sampled] [expr {[dict get $result instant] * 1e9}] \
        [dict get $result held] [dict get $result error_pct]]
    lappend recoveries $result
}
puts [format "recovery_pct = %.4f" [expr {abs([settle::worst_recovery $recoveries])}]]
