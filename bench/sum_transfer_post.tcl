# Summing transfer figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl settle.tcl]

# Find the input at which the open-loop copy's transconductance falls to a tenth of its small-signal value
lassign [tones::read_wrdata [file join $env(SIGNOFF_DIR) sum_dc.txt] {1}] inputs currents
set range [settle::linear_range $inputs $currents 0.1]
puts [format "input linear range %.1f mV differential (slope a tenth of its value at zero)" [expr {$range * 1e3}]]

# Read the output, the amplifier input and phase A
lassign [tones::read_wrdata [file join $env(SIGNOFF_DIR) sum_tran.txt] {1 2 3}] times output input phase
set edges [settle::long_phases $times $phase 40e-9]
if {[llength $edges] < 2} {
    puts stderr "[llength $edges] phases A found, at least 2 needed"
    exit 1
}

# Judge the last two phases A, one step of each sign, against the charge that 98 tap units
# at 0.4 V put on 90 units of C_FS. The output is read 0.5 ns before phase A ends.
set ideal [expr {0.4 * 98 / 90.0}]
set worst_slew 0.0
set worst_error 0.0
foreach interval [lrange $edges end-1 end] {
    lassign $interval start stop
    set slew [settle::slewing $times $input $range $start $stop]
    set final [lindex [tones::sample_at $times $output [list [expr {$stop - 0.5e-9}]]] 0]
    set error [expr {(abs($final) / $ideal - 1) * 100}]
    puts [format "phase A from %.1f ns: slewing %.2f ns, output %.4f V, error %.3f %%" \
        [expr {$start * 1e9}] [expr {$slew * 1e9}] $final $error]
    if {abs($final) < 0.5 * $ideal} {
        puts stderr "output of [format %.4f $final] V where [format %.4f $ideal] V was driven"
        exit 1
    }
    set worst_slew [expr {max($worst_slew, $slew)}]
    if {abs($error) > abs($worst_error)} {
        set worst_error $error
    }
}
puts [format "slew_ns = %.3f" [expr {$worst_slew * 1e9}]]
puts [format "error_pct = %.4f" $worst_error]
