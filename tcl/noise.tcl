# Output noise estimate

package require Tcl 8.6
source [file join [file dirname [info script]] ktc.tcl]
namespace eval noise {}

# Return the power gain of N(z)/D(z), the sum of its squared impulse response, where
# numerator lists the coefficients of N(z) in z^-1 and D(z) = 1 + d1 z^-1 + d2 z^-2
proc noise::power_gain {numerator d1 d2 {length 400}} {
    if {[llength $numerator] == 0} {
        error "no numerator coefficients"
    }
    set previous 0.0
    set current 0.0
    set sum 0.0
    for {set n 0} {$n < $length} {incr n} {
        set input [expr {$n < [llength $numerator] ? [lindex $numerator $n] : 0.0}]
        set next [expr {$input - $d1 * $current - $d2 * $previous}]
        set sum [expr {$sum + $next * $next}]
        set previous $current
        set current $next
    }
    return $sum
}

# Return a dict of the output noise terms and their total, in uVrms differential, at
# one trim code. ktc_uv is the kT/C total; summing_v, transfer_v and hold_v are the
# rms noise from .noise of the summing OTA's output in phase A, of the voltage across
# C_D0 in the recursion's phase B, and of the recursion output in its phase A hold.
#
# The summing output is sampled by C_W and enters the recursion through its gain
# C_W/C_D0. Of the recursion's phase B noise only the part across C_D0 stays when the
# transfer switches open. It adds to y[m] and goes round 1/D(z). The phase A hold
# noise leaves C_D0 alone. The ADC samples it at the output once, and C_E and the
# tracking C_D2 copy sample it at the end of the phase and feed it back, so it reaches
# y through -(C_E + C_D2 z^-1)/C_D0 / D(z). Noise from different periods is
# uncorrelated because each phase's closed-loop bandwidth is far above 10 MHz.
proc noise::estimate {ktc_uv summing_v transfer_v hold_v code} {
    foreach {name value} [list "kT/C total" $ktc_uv "summing noise" $summing_v \
            "recursion transfer noise" $transfer_v "recursion hold noise" $hold_v] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            error "$name is not a positive number: $value"
        }
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "trim code $code is not 0 to 7"
    }
    set cd1 [expr {$units::cd1_fixed + $units::cd1_step * $code}]
    set d1 [expr {double($cd1) / $units::cd0}]
    set d2 [expr {double($units::cd2) / $units::cd0}]
    set gain [expr {double($units::cw) / $units::cd0}]
    set recursion [power_gain {1.0} $d1 $d2]
    set feedback [power_gain [list [expr {1.0 + $d1}] $d2] $d1 $d2]

    set summing_uv [expr {sqrt($recursion) * $gain * $summing_v * 1e6}]
    set transfer_uv [expr {sqrt($recursion) * $transfer_v * 1e6}]
    set hold_uv [expr {sqrt(1.0 + $feedback) * $hold_v * 1e6}]
    set total [expr {sqrt($ktc_uv ** 2 + $summing_uv ** 2 + $transfer_uv ** 2 + $hold_uv ** 2)}]
    return [dict create ktc_uv $ktc_uv summing_uv $summing_uv recursion_transfer_uv $transfer_uv \
        recursion_hold_uv $hold_uv recursion_gain $recursion hold_gain [expr {1.0 + $feedback}] \
        total_uv $total]
}
