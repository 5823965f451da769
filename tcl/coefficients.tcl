# Numerator unit search

source [file join [file dirname [info script]] response.tcl]

namespace eval coefficients {
    variable ideal {0.0405 0.0886 0.1513 0.2192 0.2616 0.2550 0.2366 0.1734 0.1012 0.0509 0.0178}
    variable cfs 90
    variable cw 180
    variable cd0 128
    variable cd2 36
    variable cd1_fixed 32
    variable cd1_step 2
    variable total 100
    variable ripple_max 0.45
    variable alias_max -35.0
    variable iterations 40
    variable search_codes {0 7}
    variable set_min 32
    variable set_max 35
    variable ripple_weight 50.0
}

# Tabulate the tap phasors and the denominator of each code on the frequency grid
proc coefficients::tabulate {} {
    variable cd0
    variable cd2
    variable cd1_fixed
    variable cd1_step
    variable grid
    variable phasors
    variable denominators
    set pi [expr {acos(-1.0)}]
    set grid {}
    for {set i 0} {$i <= 50} {incr i} {
        lappend grid passband [expr {2.5e6 * $i / 50}]
    }
    for {set i 0} {$i <= 100} {incr i} {
        lappend grid alias [expr {7.5e6 + 5e6 * $i / 100}]
    }
    set phasors {}
    foreach {band frequency} $grid {
        set omega [expr {2.0 * $pi * $frequency / $response::fs}]
        set row {}
        for {set tap 0} {$tap < 11} {incr tap} {
            lappend row [expr {cos($tap * $omega)}] [expr {-sin($tap * $omega)}]
        }
        lappend phasors $row
    }
    set denominators {}
    for {set code 0} {$code < 8} {incr code} {
        set cd1 [expr {$cd1_fixed + $cd1_step * $code}]
        set row {}
        foreach {band frequency} $grid {
            lassign [response::poly [response::denominator $cd0 $cd1 $cd2] [expr {2.0 * $pi * $frequency / $response::fs}]] re im
            lappend row [expr {hypot($re, $im)}]
        }
        lappend denominators $row
    }
}

# Return the worst ripple and alias over the given trim codes
proc coefficients::worst {numerator {codes {0 1 2 3 4 5 6 7}}} {
    variable cfs
    variable cw
    variable cd0
    variable grid
    variable phasors
    variable denominators
    if {![info exists grid]} {
        tabulate
    }
    set scale [expr {double($cw) / $cd0 / $cfs}]
    set magnitudes {}
    foreach row $phasors {
        set re 0.0
        set im 0.0
        foreach units $numerator {c s} $row {
            set re [expr {$re + $units * $c}]
            set im [expr {$im + $units * $s}]
        }
        lappend magnitudes [expr {$scale * hypot($re, $im)}]
    }
    set ripple 0.0
    set alias -400.0
    foreach code $codes {
        set low 1e30
        set high 0.0
        set worst 0.0
        foreach {band frequency} $grid magnitude $magnitudes divisor [lindex $denominators $code] {
            set value [expr {$magnitude / $divisor}]
            if {$band eq "passband"} {
                set low [expr {min($low, $value)}]
                set high [expr {max($high, $value)}]
            } else {
                set worst [expr {max($worst, $value)}]
            }
        }
        set ripple [expr {max($ripple, 20.0 * log10($high / $low))}]
        set alias [expr {max($alias, $worst > 0 ? 20.0 * log10($worst) : -400.0)}]
    }
    return [list $ripple $alias]
}

# Return the units of each branch's sample set
proc coefficients::branch_sums {numerator} {
    set sums {0 0 0}
    set index 0
    foreach units $numerator {
        lset sums [expr {$index % 3}] [expr {[lindex $sums [expr {$index % 3}]] + $units}]
        incr index
    }
    return $sums
}

# Return the cost of a candidate, feasible ones below 1000
proc coefficients::cost {numerator} {
    variable ripple_max
    variable alias_max
    variable set_min
    variable set_max
    variable ripple_weight
    set violation 0.0
    foreach sum [branch_sums $numerator] {
        set violation [expr {$violation + max(0, $set_min - $sum) + max(0, $sum - $set_max)}]
    }
    foreach units $numerator {
        if {$units < 1} {
            set violation [expr {$violation + 10}]
        }
    }
    variable search_codes
    lassign [worst $numerator $search_codes] ripple alias
    set violation [expr {$violation + max(0.0, $ripple - $ripple_max + 0.005) * 100 + max(0.0, $alias - $alias_max) * 10}]
    if {$violation > 0} {
        return [expr {1000.0 + $violation}]
    }
    return [expr {$alias + $ripple_weight * $ripple}]
}

# Round the ideal coefficients to units that sum to the total
proc coefficients::start {} {
    variable ideal
    variable total
    set sum [tcl::mathop::+ {*}$ideal]
    set numerator {}
    foreach q $ideal {
        lappend numerator [expr {round($q * $total / $sum)}]
    }
    return $numerator
}

# Return every candidate one unit away, or one unit moved between two taps
proc coefficients::neighbours {numerator} {
    set found {}
    set count [llength $numerator]
    for {set from 0} {$from < $count} {incr from} {
        foreach step {-1 1} {
            set candidate $numerator
            lset candidate $from [expr {[lindex $numerator $from] + $step}]
            lappend found $candidate
        }
        for {set to 0} {$to < $count} {incr to} {
            if {$from == $to} continue
            set candidate $numerator
            lset candidate $from [expr {[lindex $numerator $from] - 1}]
            lset candidate $to [expr {[lindex $numerator $to] + 1}]
            lappend found $candidate
        }
    }
    return $found
}

# Return the cheapest candidate and its cost
proc coefficients::cheapest {candidates} {
    set best {}
    set best_cost 1e30
    foreach candidate $candidates {
        set candidate_cost [cost $candidate]
        if {$candidate_cost < $best_cost - 1e-9} {
            set best $candidate
            set best_cost $candidate_cost
        }
    }
    return [list $best $best_cost]
}

# Return every numerator within one unit of the start whose sets are in range
proc coefficients::box {start} {
    variable set_min
    variable set_max
    set branches {}
    for {set branch 0} {$branch < 3} {incr branch} {
        set choices {{}}
        for {set tap $branch} {$tap < [llength $start]} {incr tap 3} {
            set grown {}
            foreach choice $choices {
                foreach step {-1 0 1} {
                    set units [expr {[lindex $start $tap] + $step}]
                    if {$units >= 1} {
                        lappend grown [concat $choice $units]
                    }
                }
            }
            set choices $grown
        }
        set kept {}
        foreach choice $choices {
            set sum [tcl::mathop::+ {*}$choice]
            if {$sum >= $set_min && $sum <= $set_max} {
                lappend kept $choice
            }
        }
        lappend branches $kept
    }
    set found {}
    foreach b0 [lindex $branches 0] {
        foreach b1 [lindex $branches 1] {
            foreach b2 [lindex $branches 2] {
                set numerator {}
                for {set tap 0} {$tap < [llength $start]} {incr tap} {
                    set branch [lindex [list $b0 $b1 $b2] [expr {$tap % 3}]]
                    lappend numerator [lindex $branch [expr {$tap / 3}]]
                }
                lappend found $numerator
            }
        }
    }
    return $found
}

# Descend from the rounded ideal, looking two moves ahead when one is not enough
proc coefficients::search {} {
    variable iterations
    set candidates [box [start]]
    puts "rounded ideal [start]: [llength $candidates] candidates within one unit"
    lassign [cheapest $candidates] best best_cost
    puts "best in the box $best cost [format %.3f $best_cost]"
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        lassign [cheapest [neighbours $best]] step step_cost
        if {$step_cost >= $best_cost - 1e-9} {
            puts "iteration $iteration: looking two moves ahead"
            set step_cost $best_cost
            foreach first [neighbours $best] {
                lassign [cheapest [neighbours $first]] second second_cost
                if {$second_cost < $step_cost - 1e-9} {
                    set step $second
                    set step_cost $second_cost
                }
            }
        }
        if {$step_cost >= $best_cost - 1e-9} {
            puts "no better move after $iteration iterations"
            break
        }
        set best $step
        set best_cost $step_cost
        puts "iteration $iteration $best cost [format %.3f $best_cost]"
    }
    if {$best_cost >= 1000} {
        error "no feasible numerator found: $best (cost $best_cost)"
    }
    return $best
}

# Write the unit counts for the arrays and benches
proc coefficients::write {numerator path} {
    variable cfs
    variable cw
    variable cd0
    variable cd2
    variable cd1_fixed
    variable cd1_step
    set channel [open $path w]
    puts $channel "# Capacitor unit counts"
    puts $channel "# Generated by tcl/coefficients.tcl (make coefficients); do not edit by hand."
    puts $channel "namespace eval units \{"
    puts $channel "    variable numerator \{$numerator\}"
    foreach name {cfs cw cd0 cd2 cd1_fixed cd1_step} {
        puts $channel "    variable $name [set $name]"
    }
    puts $channel "\}"
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set numerator [coefficients::search]
    lassign [coefficients::worst $numerator] ripple alias
    puts "numerator $numerator"
    puts "branch sums [coefficients::branch_sums $numerator]"
    puts [format "worst ripple %.3f dB, worst alias %.2f dB over codes 0 to 7" $ripple $alias]
    coefficients::write $numerator [file join [file dirname [info script]] units.tcl]
}
