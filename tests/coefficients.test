# Committed coefficient set tests

package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl coefficients.tcl]
source [file join $here .. tcl units.tcl]

proc code_figures {code} {
    response::figures $units::numerator $units::cfs $units::cw $units::cd0 \
        [expr {$units::cd1_fixed + $units::cd1_step * $code}] $units::cd2
}

foreach code {0 1 2 3 4 5 6 7} {
    test coefficients-ripple-$code "ripple at code $code is under 0.45 dB" -body {
        expr {[dict get [code_figures $code] ripple_db] < 0.45}
    } -result 1

    test coefficients-alias-$code "worst alias at code $code is at or below -35 dB" -body {
        expr {[dict get [code_figures $code] alias_db] <= -35.0}
    } -result 1
}

# Run a script with some search settings changed, and restore them after
proc with_settings {settings script} {
    set saved {}
    foreach {name value} $settings {
        dict set saved $name [set coefficients::$name]
        set coefficients::$name $value
    }
    try {
        uplevel 1 $script
    } finally {
        dict for {name value} $saved {
            set coefficients::$name $value
        }
    }
}

# Return the numerator with one tap changed by step units
proc changed {numerator tap step} {
    lset numerator $tap [expr {[lindex $numerator $tap] + $step}]
    return $numerator
}

test coefficients-worst-response "the search's worst figures match the response figures, and every tap counts" -body {
    set mismatches {}
    set unchanged {}
    set committed [coefficients::worst $units::numerator {0}]
    for {set tap 0} {$tap < 11} {incr tap} {
        foreach step {-1 1} {
            set numerator [changed $units::numerator $tap $step]
            foreach code {0 7} {
                lassign [coefficients::worst $numerator [list $code]] ripple alias
                set cd1 [expr {$units::cd1_fixed + $units::cd1_step * $code}]
                set figures [response::figures $numerator $units::cfs $units::cw $units::cd0 $cd1 $units::cd2]
                if {abs($ripple - [dict get $figures ripple_db]) > 1e-9 || abs($alias - [dict get $figures alias_db]) > 1e-9} {
                    lappend mismatches "$tap $step $code"
                }
            }
            if {abs([lindex [coefficients::worst $numerator {0}] 0] - [lindex $committed 0]) < 1e-6} {
                lappend unchanged "$tap $step"
            }
        }
    }
    list $mismatches $unchanged
} -result {{} {}}

test coefficients-end-codes "codes 0 and 7 hold the worst ripple and alias of all codes, here and one unit away" -body {
    set differ {}
    foreach numerator [concat [list $units::numerator] [coefficients::neighbours $units::numerator]] {
        set ends [coefficients::worst $numerator {0 7}]
        set every [coefficients::worst $numerator]
        foreach end $ends all $every {
            if {abs($end - $all) > 1e-12} {
                lappend differ $numerator
            }
        }
    }
    set differ
} -result {}

test coefficients-worst-order "the worst over codes 7 and 0 is that of code 0, in either order" -body {
    set zero [coefficients::worst $units::numerator {0}]
    list [expr {[coefficients::worst $units::numerator {0 7}] == $zero}] \
        [expr {[coefficients::worst $units::numerator {7 0}] == $zero}] \
        [expr {[lindex [coefficients::worst $units::numerator {7}] 0] < [lindex $zero 0]}]
} -result {1 1 1}

test coefficients-cost-committed "the committed set costs its worst alias plus 50 times its worst ripple" -body {
    lassign [coefficients::worst $units::numerator {0 7}] ripple alias
    list [expr {abs([coefficients::cost $units::numerator] - ($alias + 50 * $ripple)) < 1e-9}] \
        [expr {abs($ripple - 0.4285) < 1e-4 && abs($alias + 38.833) < 1e-3}]
} -result {1 1}

test coefficients-cost-sets "a set of 31 or 36 units costs one unit over 1000, a tap of zero ten, a set of 35 nothing" -body {
    # The response limits are opened so that only the sets and taps count
    with_settings {ripple_max 100 alias_max 0} {
        list {*}[lmap numerator [list [changed $units::numerator 5 -1] [changed $units::numerator 5 4] \
                [changed $units::numerator 0 -1]] {
            format %.6f [coefficients::cost $numerator]
        }] [expr {[coefficients::cost [changed $units::numerator 5 3]] < 1000}]
    }
} -result {1001.000000 1001.000000 1010.000000 1}

test coefficients-cost-codes "the cost takes the ripple and the alias each from its worse end code" -body {
    # A heavy first tap ripples more at code 7 than at code 0, and aliases most at code 0
    set numerator {20 1 1 1 1 1 1 1 1 1 1}
    lassign [coefficients::worst $numerator {0}] ripple_low alias_low
    lassign [coefficients::worst $numerator {7}] ripple_high alias_high
    with_settings {ripple_max 100 alias_max 0 set_min 0 set_max 100} {
        list [expr {$ripple_high > $ripple_low && $alias_low > $alias_high}] \
            [expr {abs([coefficients::cost $numerator] - ($alias_low + 50 * $ripple_high)) < 1e-9}]
    }
} -result {1 1}

test coefficients-ripple-margin "the search keeps 0.005 dB under the ripple limit" -body {
    lassign [coefficients::worst $units::numerator {0 7}] ripple alias
    list [with_settings [list ripple_max [expr {$ripple + 0.005 + 1e-9}]] {expr {[coefficients::cost $units::numerator] < 1000}}] \
        [with_settings [list ripple_max [expr {$ripple + 0.005 - 1e-9}]] {expr {[coefficients::cost $units::numerator] > 1000}}]
} -result {1 1}

test coefficients-alias-limit "a worst alias above the limit is infeasible" -body {
    lassign [coefficients::worst $units::numerator {0 7}] ripple alias
    list [with_settings [list alias_max [expr {$alias + 1e-6}]] {expr {[coefficients::cost $units::numerator] < 1000}}] \
        [with_settings [list alias_max [expr {$alias - 1e-6}]] {expr {[coefficients::cost $units::numerator] > 1000}}]
} -result {1 1}

test coefficients-start "the ideal taps round to 100 units" -body {
    set start [coefficients::start]
    list $start [tcl::mathop::+ {*}$start]
} -result {{3 6 9 14 16 16 15 11 6 3 1} 100}

test coefficients-neighbours "every one-unit change and every move of one unit between two taps" -body {
    coefficients::neighbours {1 2 3}
} -result {{0 2 3} {2 2 3} {0 3 3} {0 2 4} {1 1 3} {1 3 3} {2 1 3} {1 1 4} {1 2 2} {1 2 4} {2 2 2} {1 3 2}}

test coefficients-box "the box keeps sets of 32 to 35 units and taps of one or more" -body {
    set box [coefficients::box {33 34 35}]
    list [llength $box] [expr {{32 33 34} in $box}] [expr {{34 35 35} in $box}] [expr {{34 35 36} in $box}] \
        [llength [coefficients::box {1 34 35 32}]]
} -result {18 1 1 0 36}

test coefficients-cheapest "the cheaper candidate wins in either order, the first of equal ones is kept" -body {
    # The reversed set has the same magnitude response and the same set sums
    set worse [changed $units::numerator 2 -1]
    set reversed [lreverse $units::numerator]
    lmap candidates [list [list $units::numerator $worse] [list $worse $units::numerator] \
            [list $units::numerator $reversed] [list $reversed $units::numerator]] {
        lindex [coefficients::cheapest $candidates] 0
    }
} -result [list $units::numerator $units::numerator $units::numerator [lreverse $units::numerator]]

# Run the search on three taps against a cost command, with the iteration limit given
proc search_with {cost iterations} {
    rename coefficients::cost saved_cost
    proc coefficients::cost {numerator} "[list apply $cost] \$numerator"
    try {
        with_settings [list ideal {0.2 0.3 0.5} total 10 set_min 1 set_max 20 iterations $iterations] {
            coefficients::search
        }
    } finally {
        rename coefficients::cost {}
        rename saved_cost coefficients::cost
    }
}

test coefficients-search-descent "the search descends from the box to the cheapest set, one move at a time" -body {
    search_with {{numerator} {
        set distance 0
        foreach units $numerator target {9 3 5} {
            incr distance [expr {($units - $target) ** 2}]
        }
        return $distance
    }} 40
} -result {9 3 5}

test coefficients-search-limit "the search stops after its count of iterations" -body {
    # The box's best is 3 3 5, and each iteration adds one unit to the first tap
    search_with {{numerator} {
        set distance 0
        foreach units $numerator target {9 3 5} {
            incr distance [expr {($units - $target) ** 2}]
        }
        return $distance
    }} 2
} -result {5 3 5}

test coefficients-search-two-moves "a set two moves away is found where no single move lowers the cost" -body {
    # Every set but 1 0 4 costs the same, so the box keeps its first, 1 2 4
    search_with {{numerator} {expr {$numerator eq {1 0 4} ? 0 : 3}}} 40
} -result {1 0 4}

test coefficients-search-infeasible "a search that finds no feasible set fails" -body {
    search_with {{numerator} {return 1500.0}} 40
} -returnCodes error -result {no feasible numerator found: 1 2 4 (cost 1500.0)}

test coefficients-sets "every branch's sample set is 32 to 35 units" -body {
    set ok 1
    foreach sum [coefficients::branch_sums $units::numerator] {
        if {$sum < 32 || $sum > 35} {
            set ok 0
        }
    }
    set ok
} -result 1

test coefficients-count "eleven taps" -body {
    llength $units::numerator
} -result 11

test coefficients-committed "the committed set is the search result" -body {
    set units::numerator
} -result {1 4 9 14 17 16 14 10 7 4 2}

test coefficients-branch-sums "branch sums of a known set" -body {
    coefficients::branch_sums {2 5 11 14 17 16 14 10 7 3 1}
} -result {33 33 34}

test coefficients-trim-span "the trim criterion changes sign between codes 0 and 7" -body {
    set low [dict get [code_figures 0] flat_db]
    set high [dict get [code_figures 7] flat_db]
    expr {$low < 0 && $high > 0}
} -result 1

test coefficients-recursion "C_D2 is 36 units and C_D1 is 32 + 2 code of 128" -body {
    list $units::cd0 $units::cw $units::cd2 $units::cd1_fixed $units::cd1_step $units::cfs
} -result {128 180 36 32 2 90}


cleanupTests
