# Sampled kT/C noise of the filter

package require Tcl 8.6
source [file join [file dirname [info script]] units.tcl]
namespace eval ktc {
    variable boltzmann 1.380649e-23
}

# Return the power gain of 1/D(z), the sum of its squared impulse response
proc ktc::recursion_gain {d1 d2 {length 400}} {
    set previous 0.0
    set current 1.0
    set sum 1.0
    for {set n 1} {$n < $length} {incr n} {
        set next [expr {-$d1 * $current - $d2 * $previous}]
        set sum [expr {$sum + $next * $next}]
        set previous $current
        set current $next
    }
    return $sum
}

# Return a dict of the differential output noise terms in V^2 at one trim code
proc ktc::terms {temp_c unit_farad code} {
    variable boltzmann
    if {$unit_farad <= 0 || $unit_farad > 1e-12} {
        error "unit capacitance $unit_farad F is not a MIM unit"
    }
    if {$code < 0 || $code > 7 || $code != int($code)} {
        error "trim code $code is not 0 to 7"
    }
    set kt [expr {$boltzmann * ($temp_c + 273.15)}]
    set numerator [expr {[tcl::mathop::+ {*}$units::numerator] * $unit_farad}]
    set cfs [expr {$units::cfs * $unit_farad}]
    set cw [expr {$units::cw * $unit_farad}]
    set cd0 [expr {$units::cd0 * $unit_farad}]
    set cd1 [expr {($units::cd1_fixed + $units::cd1_step * $code) * $unit_farad}]
    set ce [expr {$cd0 + $cd1}]
    set cd2 [expr {$units::cd2 * $unit_farad}]
    set g [expr {$cw / $cd0}]
    set power_gain [recursion_gain [expr {$cd1 / $cd0}] [expr {$cd2 / $cd0}]]

    # Sample and transfer of every capacitor, both sides
    set sides 2.0
    set scale [expr {$sides * $power_gain}]
    return [dict create \
        numerator [expr {$scale * 2.0 * $kt * $numerator / ($cfs * $cfs) * $g * $g}] \
        cfs_reset [expr {$scale * $kt / $cfs * $g * $g}] \
        cw [expr {$scale * 2.0 * $kt * $cw / ($cd0 * $cd0)}] \
        ce [expr {$scale * 2.0 * $kt * $ce / ($cd0 * $cd0)}] \
        cd2 [expr {$scale * 2.0 * $kt * $cd2 / ($cd0 * $cd0)}] \
        power_gain $power_gain]
}

# Return the total kT/C noise in uVrms differential
proc ktc::total_uvrms {temp_c unit_farad code} {
    set sum 0.0
    dict for {name value} [terms $temp_c $unit_farad $code] {
        if {$name ne "power_gain"} {
            set sum [expr {$sum + $value}]
        }
    }
    return [expr {sqrt($sum) * 1e6}]
}
