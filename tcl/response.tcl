# Ideal filter response

package require Tcl 8.6
namespace eval response {
    variable fs 30e6
    variable pi [expr {acos(-1.0)}]
}

# Return {re im} of a polynomial in z^-1 with the given coefficients at z = e^(j*omega)
proc response::poly {coefficients omega} {
    set re 0.0
    set im 0.0
    set power 0
    foreach coefficient $coefficients {
        set re [expr {$re + $coefficient * cos(-$power * $omega)}]
        set im [expr {$im + $coefficient * sin(-$power * $omega)}]
        incr power
    }
    return [list $re $im]
}

# Return the denominator D(z^3) in z^-1 for recursion counts
proc response::denominator {cd0 cd1 cd2} {
    return [list 1.0 0 0 [expr {double($cd1) / $cd0}] 0 0 [expr {double($cd2) / $cd0}]]
}

# Return |H| in dB at frequency f for numerator units and recursion counts
proc response::gain_db {numerator cfs cw cd0 cd1 cd2 f} {
    variable fs
    variable pi
    set omega [expr {2.0 * $pi * $f / $fs}]
    set scale [expr {double($cw) / $cd0 / $cfs}]
    set taps {}
    foreach units $numerator {
        lappend taps [expr {$units * $scale}]
    }
    lassign [poly $taps $omega] nre nim
    lassign [poly [denominator $cd0 $cd1 $cd2] $omega] dre dim
    set magnitude [expr {hypot($nre, $nim) / hypot($dre, $dim)}]
    if {$magnitude <= 0.0} {
        return -400.0
    }
    return [expr {20.0 * log10($magnitude)}]
}

# Return a dict of figures for one trim code
proc response::figures {numerator cfs cw cd0 cd1 cd2} {
    set passband {}
    for {set i 0} {$i <= 50} {incr i} {
        lappend passband [gain_db $numerator $cfs $cw $cd0 $cd1 $cd2 [expr {2.5e6 * $i / 50}]]
    }
    set worst -400.0
    for {set i 0} {$i <= 100} {incr i} {
        set alias [gain_db $numerator $cfs $cw $cd0 $cd1 $cd2 [expr {7.5e6 + 5e6 * $i / 100}]]
        if {$alias > $worst} {
            set worst $alias
        }
    }
    set sorted [lsort -real $passband]
    set flat [expr {[gain_db $numerator $cfs $cw $cd0 $cd1 $cd2 2.5e6] - [gain_db $numerator $cfs $cw $cd0 $cd1 $cd2 0.5e6]}]
    return [dict create \
        ripple_db [expr {[lindex $sorted end] - [lindex $sorted 0]}] \
        alias_db $worst \
        flat_db $flat \
        gain_1mhz_db [gain_db $numerator $cfs $cw $cd0 $cd1 $cd2 1e6]]
}
