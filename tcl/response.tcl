# Ideal filter response

package require Tcl 8.6
source [file join [file dirname [info script]] tones.tcl]
namespace eval response {
    variable fs 30e6
    variable pi [expr {acos(-1.0)}]

    # Alias record length in output samples. 8.33 MHz folds onto 1.67 MHz and 7.5 MHz onto
    # 2.5 MHz, so their bins need a multiple of 6 and of 4 samples, and 12 is the shortest.
    # Its bins are 0.833 MHz apart, and the band holds three tones at most (bins 1 to 3):
    # 8.33 MHz on the ideal peak at every code, 9.17 MHz for the 10 MHz peak that folds
    # onto DC, and 7.5 MHz on the response's zero, which only mismatch, skew and charge
    # injection fill. The upper edge at 12.5 MHz, 0.3 to 0.5 dB under the 8.34 MHz peak,
    # shares the bin of 7.5 MHz and gets no tone.
    variable alias_samples 12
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
    if {[llength $numerator] == 0} {
        error "no numerator taps"
    }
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

# Return the highest ideal gain in dB at frequency f over the listed trim codes, for
# the committed counts (units.tcl must be sourced)
proc response::committed_db {f {codes {0 1 2 3 4 5 6 7}}} {
    set highest {}
    foreach code $codes {
        set cd1 [expr {$units::cd1_fixed + $units::cd1_step * $code}]
        set gain [gain_db $units::numerator $units::cfs $units::cw $units::cd0 $cd1 $units::cd2 $f]
        if {$highest eq {} || $gain > $highest} {
            set highest $gain
        }
    }
    if {$highest eq {}} {
        error "no trim code given"
    }
    return $highest
}

# Return the taps of the numerator for unit counts, scaled by C_W / C_D0 / C_FS
proc response::taps {numerator cfs cw cd0} {
    set scale [expr {double($cw) / $cd0 / $cfs}]
    set taps {}
    foreach units $numerator {
        lappend taps [expr {$units * $scale}]
    }
    return $taps
}

# Return length outputs of the ideal filter at the input rate, from rest, for a unit
# sine of frequency that starts at input sample 0 with phase in radians
proc response::start_run {taps d1 d2 frequency phase length} {
    variable fs
    variable pi
    set inputs {}
    set outputs {}
    for {set n 0} {$n < $length} {incr n} {
        lappend inputs [expr {sin(2.0 * $pi * $frequency * $n / $fs + $phase)}]
        set value 0.0
        set k 0
        foreach tap $taps {
            if {$n - $k >= 0} {
                set value [expr {$value + $tap * [lindex $inputs $n-$k]}]
            }
            incr k
        }
        if {$n >= 3} {
            set value [expr {$value - $d1 * [lindex $outputs $n-3]}]
        }
        if {$n >= 6} {
            set value [expr {$value - $d2 * [lindex $outputs $n-6]}]
        }
        lappend outputs $value
    }
    return $outputs
}

# Return the output samples of one output phase (offset 0 to 2) from a skip of output
# periods on, count of them
proc response::decimate {outputs offset skip count} {
    set samples {}
    for {set m $skip} {$m < $skip + $count} {incr m} {
        lappend samples [lindex $outputs [expr {3 * $m + $offset}]]
    }
    return $samples
}

# Return, for each skip of 0 to last output periods, the largest error of a tone's
# amplitude read from count output samples after that skip, relative to its input
# amplitude. The tone starts with an input sample of the ideal filter, whose output
# starts from rest, and the worst case is taken over eight start phases and the three
# input samples on which an output period can start. With centred set, the samples
# lose their mean first, as alias readings do.
proc response::start_residues {numerator cfs cw cd0 cd1 cd2 frequency count last {centred 0}} {
    variable fs
    variable pi
    if {![string is integer -strict $last] || $last < 0} {
        error "last skip $last is not a count of periods"
    }
    if {![string is integer -strict $count] || $count < 4} {
        error "record of $count samples is too short"
    }
    set taps [taps $numerator $cfs $cw $cd0]
    set d1 [expr {double($cd1) / $cd0}]
    set d2 [expr {double($cd2) / $cd0}]
    set rate [expr {$fs / 3.0}]
    set folded [tones::fold $frequency $rate]
    set steady [expr {pow(10, [gain_db $numerator $cfs $cw $cd0 $cd1 $cd2 $frequency] / 20.0)}]
    set length [expr {3 * ($last + $count + 1)}]
    set worst [lrepeat [expr {$last + 1}] 0.0]

    for {set start 0} {$start < 8} {incr start} {
        set outputs [start_run $taps $d1 $d2 $frequency [expr {$pi * $start / 8.0}] $length]

        # Read the tone from every output phase and skip
        for {set offset 0} {$offset < 3} {incr offset} {
            for {set skip 0} {$skip <= $last} {incr skip} {
                set samples [decimate $outputs $offset $skip $count]
                if {$centred} {
                    set samples [tones::remove_mean $samples]
                }
                set error [expr {abs([lindex [tones::tone $samples $rate $folded] 0] - $steady)}]
                lset worst $skip [expr {max([lindex $worst $skip], $error)}]
            }
        }
    }
    return $worst
}

# Return, for each skip of 0 to last output periods, the largest amplitude that a tone's
# start leaves on the bins of its listed harmonic orders in a record of count output
# samples after that skip, relative to the tone's steady output amplitude. The ideal
# filter is linear, so whatever these bins hold is start transient. The worst case is
# taken over eight start phases, the three output phases and the orders. A harmonic
# whose bin is DC or the fundamental's fails.
proc response::harmonic_residues {numerator cfs cw cd0 cd1 cd2 frequency count orders last} {
    variable fs
    variable pi
    if {![string is integer -strict $last] || $last < 0} {
        error "last skip $last is not a count of periods"
    }
    if {![string is integer -strict $count] || $count < 4} {
        error "record of $count samples is too short"
    }
    if {[llength $orders] == 0} {
        error "no harmonic order given"
    }
    set rate [expr {$fs / 3.0}]
    set fundamental [tones::bin $frequency $rate $count]
    set folded {}
    foreach order $orders {
        if {![string is integer -strict $order] || $order < 2} {
            error "harmonic order $order is not an integer of 2 or more"
        }
        set harmonic [expr {$order * $frequency}]
        set index [tones::bin $harmonic $rate $count]
        if {$index == 0 || $index == $fundamental} {
            error "harmonic $order of $frequency Hz falls on DC or the fundamental"
        }
        lappend folded [tones::fold $harmonic $rate]
    }
    set taps [taps $numerator $cfs $cw $cd0]
    set d1 [expr {double($cd1) / $cd0}]
    set d2 [expr {double($cd2) / $cd0}]
    set steady [expr {pow(10, [gain_db $numerator $cfs $cw $cd0 $cd1 $cd2 $frequency] / 20.0)}]
    set length [expr {3 * ($last + $count + 1)}]
    set worst [lrepeat [expr {$last + 1}] 0.0]

    for {set start 0} {$start < 8} {incr start} {
        set outputs [start_run $taps $d1 $d2 $frequency [expr {$pi * $start / 8.0}] $length]

        # Read every harmonic bin from every output phase and skip
        for {set offset 0} {$offset < 3} {incr offset} {
            for {set skip 0} {$skip <= $last} {incr skip} {
                set samples [decimate $outputs $offset $skip $count]
                foreach frequency_out $folded {
                    set level [expr {[lindex [tones::tone $samples $rate $frequency_out] 0] / $steady}]
                    lset worst $skip [expr {max([lindex $worst $skip], $level)}]
                }
            }
        }
    }
    return $worst
}

# Return the output periods to wait after a tone starts before the first sample of a
# reading, for the committed counts at one code: the first skip after which, for three
# periods running, the start error cannot move the highest reading of any group of
# tones by resolution_db or more. Each group is a list of input frequencies read
# together from count samples (units.tcl must be sourced).
proc response::settle_periods {code groups count resolution_db {centred 0} {last 30}} {
    if {![string is double -strict $resolution_db] || $resolution_db <= 0} {
        error "resolution $resolution_db dB is not a positive number"
    }
    set cd1 [expr {$units::cd1_fixed + $units::cd1_step * $code}]
    set up [expr {pow(10, $resolution_db / 20.0)}]
    set fits [lrepeat [expr {$last + 1}] 1]
    foreach group $groups {
        if {[llength $group] == 0} {
            error "empty group of tones"
        }

        # Find the group's highest steady reading and each tone's start error
        set readings {}
        set residues {}
        foreach frequency $group {
            lappend readings [expr {pow(10, [gain_db $units::numerator $units::cfs $units::cw \
                $units::cd0 $cd1 $units::cd2 $frequency] / 20.0)}]
            lappend residues [start_residues $units::numerator $units::cfs $units::cw $units::cd0 \
                $cd1 $units::cd2 $frequency $count $last $centred]
        }
        set highest [tcl::mathfunc::max {*}$readings]
        for {set skip 0} {$skip <= $last} {incr skip} {
            set top 0.0
            set floor 0.0
            foreach reading $readings residue $residues {
                set top [expr {max($top, $reading + [lindex $residue $skip])}]
                set floor [expr {max($floor, $reading - [lindex $residue $skip])}]
            }
            if {$top > $highest * $up || $floor < $highest / $up} {
                lset fits $skip 0
            }
        }
    }
    for {set skip 0} {$skip <= $last - 2} {incr skip} {
        if {[lindex $fits $skip] && [lindex $fits $skip+1] && [lindex $fits $skip+2]} {
            return $skip
        }
    }
    error "the start error stays above $resolution_db dB for $last periods"
}

# Return the output periods to wait after a tone starts before the first sample of a
# distortion reading, for the committed counts at one code: the first skip after which,
# for three periods running, the start transient on the bin of every listed harmonic
# order stays under level_db relative to the tone's output (units.tcl must be sourced)
proc response::harmonic_settle_periods {code frequency count orders level_db {last 40}} {
    if {![string is double -strict $level_db] || $level_db >= 0} {
        error "level $level_db dB is not a negative number"
    }
    set cd1 [expr {$units::cd1_fixed + $units::cd1_step * $code}]
    set residues [harmonic_residues $units::numerator $units::cfs $units::cw $units::cd0 $cd1 $units::cd2 \
        $frequency $count $orders $last]
    set limit [expr {pow(10, $level_db / 20.0)}]
    for {set skip 0} {$skip <= $last - 2} {incr skip} {
        if {[lindex $residues $skip] < $limit && [lindex $residues $skip+1] < $limit \
            && [lindex $residues $skip+2] < $limit} {
            return $skip
        }
    }
    error "the start transient stays above $level_db dB for $last periods"
}

# Return the alias tones of the committed counts for the alias record, 7.5 MHz among them
proc response::alias_tones {} {
    variable fs
    variable alias_samples
    return [tones::stopband_tones response::committed_db 7.5e6 12.5e6 [expr {$fs / 3.0}] $alias_samples {7.5e6}]
}
