# Model parameters from block runs

package require Tcl 8.6
namespace eval blocks {
    # Numerator copies per side by branch, and the other groups
    variable copies {0 10 1 14 2 9}
    variable groups {fs w d0 e d2a d2b {trim 0} {trim 1} {trim 2}}
}

# Return a number, or fail naming what it is
proc blocks::number {what value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# Return a SPICE value with an engineering suffix as a plain number
proc blocks::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f|a)?[a-z]*$} $text -> mantissa suffix]} {
        error "not a SPICE value: '$text'"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

# Return the group key of one capacitor unit of the capacitor deck, or {} for none
proc blocks::unit_group {device} {
    set device [string tolower $device]
    if {[regexp {^c\.xq([0-2])\.xc([pn])([0-9]+)\[[0-9]+\]\.c1$} $device -> branch side copy]} {
        return [list num $branch $copy $side]
    }
    if {[regexp {^c\.xfs\.xcfs([pn])\[[0-9]+\]\.c1$} $device -> side]} {
        return [list fs $side]
    }
    if {[regexp {^c\.xdz\.xc(w|d0|e|t[0-2]|d2a|d2b)([pn])\[[0-9]+\]\.c1$} $device -> name side]} {
        if {[regexp {^t([0-2])$} $name -> bit]} {
            return [list trim $bit $side]
        }
        return [list $name $side]
    }
    return {}
}

# Return a dict of group key and capacitance in F from ngspice's 'show c : c' output.
# Every unit must belong to a group, and every group must be there.
proc blocks::capacitances {text} {
    variable copies
    variable groups
    set sums {}
    set counts {}
    set names {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            device {
                set names [lrange $fields 1 end]
            }
            c {
                set values [lrange $fields 1 end]
                if {[llength $values] != [llength $names]} {
                    error "capacitor table row of [llength $values] values under [llength $names] devices"
                }
                foreach device $names value $values {
                    set key [unit_group $device]
                    if {$key eq {}} {
                        error "capacitor $device belongs to no group"
                    }
                    dict set sums $key [expr {[dict exists $sums $key] ? [dict get $sums $key] : 0.0}]
                    dict set sums $key [expr {[dict get $sums $key] + [number "capacitance of $device" $value]}]
                    dict incr counts $key
                }
                set names {}
            }
        }
    }

    # Check that every group is there. The counts are the netlist's own, so that a
    # drawn group of the wrong size reaches the model.
    set expected {}
    foreach side {p n} {
        foreach group $groups {
            lappend expected [list {*}$group $side]
        }
    }
    foreach {branch count} $copies {
        foreach side {p n} {
            for {set copy 0} {$copy < $count} {incr copy} {
                lappend expected [list num $branch $copy $side]
            }
        }
    }
    foreach key $expected {
        if {![dict exists $counts $key]} {
            error "no capacitor units found for [join $key]"
        }
    }
    if {[dict size $counts] != [llength $expected]} {
        error "[dict size $counts] capacitor groups found, [llength $expected] expected"
    }
    return $sums
}

# Return the committed unit count of each numerator copy, branch and copy as key
proc blocks::copy_units {numerator} {
    set result {}
    for {set branch 0} {$branch < 3} {incr branch} {
        set copy 0
        for {set tap $branch} {$tap < [llength $numerator]} {incr tap 3} {
            set count [expr {$tap / 3 + ($branch == 0 ? 1 : 2)}]
            for {set index 0} {$index < $count} {incr index} {
                dict set result [list $branch $copy] [lindex $numerator $tap]
                incr copy
            }
        }
    }
    return $result
}

# Return the switch size of each numerator copy from the numerator netlist text
proc blocks::copy_switches {text} {
    regsub -all {\n\+} $text { } text
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^xb([0-2])c([0-9]+)\s.*\sncopy_([sml])(?:\s+\w+=\S+)*\s*$} $line -> branch copy size]} {
            dict set result [list $branch $copy] $size
        }
    }
    return $result
}

# Return a list of {vin vout} of the OTA transfer from the wrdata file of model_ota.sp, with
# the input offset at zero output taken out and the sign set so that gain is positive
proc blocks::transfer {path} {
    lassign [tones::read_wrdata $path {1 2}] vset vin vout
    if {[llength $vin] < 20} {
        error "OTA transfer of [llength $vin] points in $path, 20 at least"
    }
    set points {}
    foreach input $vin output $vout {
        lappend points [list [number "OTA input" $input] [number "OTA output" $output]]
    }
    set points [lsort -real -index 1 $points]

    # Interpolate the input at zero output
    set offset {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a ia oa
        lassign $b ib ob
        if {$oa <= 0 && $ob >= 0 && $ob > $oa} {
            set offset [expr {$ia + ($ib - $ia) * (0 - $oa) / ($ob - $oa)}]
            break
        }
    }
    if {$offset eq {}} {
        error "OTA output in $path never crosses zero"
    }
    set lowest [lindex $points 0 1]
    set highest [lindex $points end 1]
    if {$lowest > -0.8 || $highest < 0.8} {
        error [format "OTA output in %s spans only %.3f to %.3f V" $path $lowest $highest]
    }
    set result {}
    foreach point $points {
        lassign $point input output
        set input [expr {$input - $offset}]
        if {$output != 0 && $input * $output <= 0} {
            error [format "OTA transfer in %s has no positive gain at %.3f V output" $path $output]
        }
        lappend result [list $input $output]
    }
    return $result
}

# Return the OTA's large-signal gain in dB at a differential output, from a transfer
proc blocks::gain_at {transfer output} {
    foreach a [lrange $transfer 0 end-1] b [lrange $transfer 1 end] {
        lassign $a ia oa
        lassign $b ib ob
        if {$oa <= $output && $ob >= $output && $ob > $oa} {
            set input [expr {$ia + ($ib - $ia) * ($output - $oa) / ($ob - $oa)}]
            return [expr {20 * log10($output / $input)}]
        }
    }
    error "output $output V lies outside the transfer"
}

# Return {tau slew final step} of a step from start to stop in a waveform: the final value
# at stop, the largest slope inside the step, and the time constant fitted to the log of the error while
# it falls from 10 % to 0.2 % of the step
proc blocks::step_figures {times values start stop} {
    set inside {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            lappend inside $time $value
        }
    }
    if {[llength $inside] < 20} {
        error "step window holds [expr {[llength $inside] / 2}] points, 10 at least"
    }
    set initial [lindex $inside 1]
    set final [lindex $inside end]
    set step [expr {$final - $initial}]
    if {abs($step) < 1e-3} {
        error [format "no step between %.1f and %.1f ns" [expr {$start * 1e9}] [expr {$stop * 1e9}]]
    }

    # Take the largest slope between neighbouring points from 10 % to 90 % of the step,
    # which leaves out the kicks of the switch edges
    set slew 0.0
    foreach {ta va} [lrange $inside 0 end-2] {tb vb} [lrange $inside 2 end] {
        set fa [expr {($va - $initial) / $step}]
        set fb [expr {($vb - $initial) / $step}]
        if {$tb > $ta && min($fa, $fb) >= 0.1 && max($fa, $fb) <= 0.9} {
            set slew [expr {max($slew, abs($vb - $va) / ($tb - $ta))}]
        }
    }
    if {$slew == 0} {
        error "no points between 10 % and 90 % of the step"
    }

    # Fit the error's log against time from its last entry into 10 % on
    set entry {}
    foreach {time value} $inside {
        if {abs($value - $final) > 0.1 * abs($step)} {
            set entry $time
        }
    }
    set sums {0.0 0.0 0.0 0.0 0}
    lassign $sums st sy stt sty count
    foreach {time value} $inside {
        set error [expr {abs($value - $final)}]
        if {$entry ne {} && $time > $entry && $error > 0.002 * abs($step) && $error < 0.1 * abs($step)} {
            set y [expr {log($error)}]
            set st [expr {$st + $time}]
            set sy [expr {$sy + $y}]
            set stt [expr {$stt + $time * $time}]
            set sty [expr {$sty + $time * $y}]
            incr count
        }
    }
    if {$count < 4} {
        error "the step's error falls from 10 % to 0.2 % in $count points, 4 at least"
    }
    set slope [expr {($count * $sty - $st * $sy) / ($count * $stt - $st * $st)}]
    if {$slope >= 0} {
        error "the step's error does not fall"
    }
    return [list [expr {-1.0 / $slope}] $slew $final $step]
}

# Return the steps of a record in which each phase A holds a step until it has settled:
# for each rise and fall of the phase after the time after, a dict of its size (final
# less start), its final value and its error points, the distance still to go along the
# step at each elapsed time from first to last seconds after the rise. The final value
# is read 2 ns before the fall, ahead of the kick that the opening switches give.
proc blocks::phase_steps {times values phase threshold after first last {spacing 0.5e-9}} {
    if {[llength $times] != [llength $values] || [llength $times] != [llength $phase]} {
        error "times, values and phase must be lists of one length"
    }
    if {$first < 0 || $last <= $first || $spacing <= 0} {
        error "window from $first to $last s in steps of $spacing s is empty"
    }
    set rises {}
    set falls {}
    set previous_time [lindex $times 0]
    set previous [number "phase" [lindex $phase 0]]
    foreach time $times level $phase {
        number "phase" $level
        if {$previous < $threshold && $level >= $threshold && $time > $after} {
            lappend rises [tones::crossing $previous_time $previous $time $level $threshold]
        }
        if {$previous >= $threshold && $level < $threshold && [llength $rises] > [llength $falls]} {
            lappend falls [tones::crossing $previous_time $previous $time $level $threshold]
        }
        set previous_time $time
        set previous $level
    }
    set steps {}
    foreach rise $rises fall $falls {
        if {$fall eq {}} break
        if {$fall - $rise < $last + 2e-9} {
            error [format "phase A from %.1f ns lasts %.1f ns, the window needs %.1f ns" \
                [expr {$rise * 1e9}] [expr {($fall - $rise) * 1e9}] [expr {$last * 1e9}]]
        }
        lassign [tones::sample_at $times $values [list $rise [expr {$fall - 2e-9}]]] start final
        set size [expr {$final - $start}]
        set instants {}
        for {set elapsed $first} {$elapsed <= $last + 1e-15} {set elapsed [expr {$elapsed + $spacing}]} {
            lappend instants [expr {$rise + $elapsed}]
        }
        set points {}
        foreach instant $instants value [tones::sample_at $times $values $instants] {
            lappend points [expr {$instant - $rise}] [expr {($final - $value) * ($size < 0 ? -1 : 1)}]
        }
        lappend steps [dict create size $size final $final points $points]
    }
    if {[llength $steps] == 0} {
        error "no phase A after [format %.1f [expr {$after * 1e9}]] ns"
    }
    return $steps
}

# Return the error left after elapsed seconds of a step of size (positive) that waits for
# delay, slews at slew until the linear part is left and then settles with time constant
# tau. The model's settled function follows the same law.
proc blocks::settling_error {size elapsed tau slew delay} {
    set active [expr {$elapsed - $delay}]
    if {$active <= 0} {
        return $size
    }
    set linear [expr {$slew * $tau}]
    if {$size <= $linear} {
        return [expr {$size * exp(-$active / $tau)}]
    }
    set slewing [expr {($size - $linear) / $slew}]
    if {$active < $slewing} {
        return [expr {$size - $slew * $active}]
    }
    return [expr {$linear * exp(-($active - $slewing) / $tau)}]
}

# Return {tau slew delay} of the settling law that best fits the errors of several steps,
# in the log of the error, so that small and large steps weigh alike. Only errors above
# floor times the largest step enter: under about 1e-4 of full scale (-80 dB, under every
# THD figure that the model must match) the summing steps at ff_hot, 85 C end in a ring of
# tens of uV from the reset loop's slow doublet, which no single law follows.
proc blocks::settling_law {steps {floor 1e-4}} {
    set points {}
    set largest 0.0
    foreach step $steps {
        set largest [expr {max($largest, abs([number "step size" [dict get $step size]]))}]
    }
    foreach step $steps {
        set size [expr {abs([dict get $step size])}]
        foreach {elapsed error} [dict get $step points] {
            number "settling error" $error
            if {$error > $floor * $largest} {
                lappend points $size $elapsed [expr {log($error)}]
            }
        }
    }
    if {[llength $steps] < 3 || [llength $points] < 60} {
        error "[llength $steps] steps with [expr {[llength $points] / 3}] error points, 3 steps and 20 points at least"
    }

    # Start from the decay of the error and the growth of its log with the step size,
    # each a straight-line fit
    set sums {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0}
    lassign $sums ss st sy sss stt ssy sty sst syy count
    foreach {size elapsed logarithm} $points {
        set ss [expr {$ss + $size}]
        set st [expr {$st + $elapsed}]
        set sy [expr {$sy + $logarithm}]
        set sss [expr {$sss + $size * $size}]
        set stt [expr {$stt + $elapsed * $elapsed}]
        set sst [expr {$sst + $size * $elapsed}]
        set ssy [expr {$ssy + $size * $logarithm}]
        set sty [expr {$sty + $elapsed * $logarithm}]
        incr count
    }
    set time_slope [expr {($count * $sty - $st * $sy) / ($count * $stt - $st * $st)}]
    set size_slope [expr {($count * $ssy - $ss * $sy) / ($count * $sss - $ss * $ss)}]
    if {$time_slope >= 0} {
        error "the steps' errors do not fall with time"
    }
    set tau [expr {-1.0 / $time_slope}]
    set slew [expr {$size_slope > 0 ? 1.0 / ($size_slope * $tau) : 2.0 * $largest / $tau}]

    # Refine log tau, log slew and the delay in ns by the downhill simplex method. The delay
    # enters by its size, because a step cannot start before its phase does.
    set cost {{points x} {
        lassign $x log_tau log_slew delay_ns
        set tau [expr {exp($log_tau)}]
        set slew [expr {exp($log_slew)}]
        set delay [expr {abs($delay_ns) * 1e-9}]
        set sum 0.0
        foreach {size elapsed logarithm} $points {
            set model [blocks::settling_error $size $elapsed $tau $slew $delay]
            set sum [expr {$sum + ($model > 0 ? ($logarithm - log($model)) ** 2 : 1e6)}]
        }
        return $sum
    }}
    set best [list [expr {log($tau)}] [expr {log($slew)}] 0.0]
    foreach restart {1 2 3} {
        set simplex [list $best]
        foreach offset {{0.1 0 0} {0 0.1 0} {0 0 0.5}} {
            lappend simplex [lmap value $best change $offset {expr {$value + $change}}]
        }
        set best [downhill $cost $points $simplex]
    }
    lassign $best log_tau log_slew delay_ns
    set rms [expr {sqrt([apply $cost $points $best] / $count)}]
    if {$rms > 0.5} {
        error [format "the settling law leaves %.2f of rms error in the log of the steps' errors" $rms]
    }
    return [list [expr {exp($log_tau)}] [expr {exp($log_slew)}] [expr {abs($delay_ns) * 1e-9}] $rms]
}

# Return the point of least cost found by the downhill simplex method from a simplex of
# four points in three dimensions. The cost is a lambda of the data and a point.
proc blocks::downhill {cost data simplex} {
    set points $data
    set values [lmap x $simplex {apply $cost $points $x}]
    for {set iteration 0} {$iteration < 2000} {incr iteration} {
        set order [lsort -real -indices $values]
        set simplex [lmap i $order {lindex $simplex $i}]
        set values [lmap i $order {lindex $values $i}]
        if {[lindex $values end] - [lindex $values 0] < 1e-14 * (1 + [lindex $values 0])} break
        set centre {0.0 0.0 0.0}
        foreach x [lrange $simplex 0 end-1] {
            set centre [lmap c $centre v $x {expr {$c + $v / 3.0}}]
        }
        set worst [lindex $simplex end]
        set reflected [lmap c $centre w $worst {expr {2 * $c - $w}}]
        set reflected_value [apply $cost $points $reflected]
        if {$reflected_value < [lindex $values 0]} {
            set expanded [lmap c $centre w $worst {expr {3 * $c - 2 * $w}}]
            set expanded_value [apply $cost $points $expanded]
            if {$expanded_value < $reflected_value} {
                lset simplex end $expanded
                lset values end $expanded_value
            } else {
                lset simplex end $reflected
                lset values end $reflected_value
            }
        } elseif {$reflected_value < [lindex $values end-1]} {
            lset simplex end $reflected
            lset values end $reflected_value
        } else {
            set contracted [lmap c $centre w $worst {expr {0.5 * ($c + $w)}}]
            set contracted_value [apply $cost $points $contracted]
            if {$contracted_value < [lindex $values end]} {
                lset simplex end $contracted
                lset values end $contracted_value
            } else {
                set best [lindex $simplex 0]
                set simplex [lmap x $simplex {lmap b $best v $x {expr {0.5 * ($b + $v)}}}]
                set values [lmap x $simplex {apply $cost $points $x}]
            }
        }
    }
    return [lindex $simplex [lindex [lsort -real -indices $values] 0]]
}

# Return the worst on-resistance of each switch size from model_switch.sp's wrdata file
proc blocks::switch_resistance {path} {
    lassign [tones::read_wrdata $path {1 2 3}] level small medium large
    if {[llength $level] < 3} {
        error "switch resistance at [llength $level] levels in $path, 3 at least"
    }
    set result {}
    foreach size {s m l} values [list $small $medium $large] {
        set worst 0.0
        foreach value $values {
            number "sw_$size on-resistance" $value
            if {$value <= 0} {
                error "sw_$size on-resistance of $value ohm in $path"
            }
            set worst [expr {max($worst, $value)}]
        }
        dict set result $size $worst
    }
    return $result
}

# Return a dict of each switch size and its {level ohms ...} from model_switch.sp's wrdata file
proc blocks::switch_table {path} {
    lassign [tones::read_wrdata $path {1 2 3}] level small medium large
    if {[llength $level] < 3} {
        error "switch resistance at [llength $level] levels in $path, 3 at least"
    }
    set result {}
    foreach size {s m l} values [list $small $medium $large] {
        set points {}
        foreach at $level value $values {
            number "sw_$size level" $at
            number "sw_$size on-resistance" $value
            if {$value <= 0} {
                error "sw_$size on-resistance of $value ohm in $path"
            }
            lappend points $at $value
        }
        dict set result $size $points
    }
    return $result
}

# Return the resistance of a {level ohms ...} table at a level, failing outside the table
proc blocks::resistance_at {points level} {
    foreach {low low_ohms} [lrange $points 0 end-2] {high high_ohms} [lrange $points 2 end] {
        if {$level >= $low && $level <= $high && $high > $low} {
            return [expr {$low_ohms + ($high_ohms - $low_ohms) * ($level - $low) / ($high - $low)}]
        }
    }
    error "level $level V lies outside the switch table"
}

# Return the sum of the extracted capacitances on a node in one subcircuit of a netlist
proc blocks::node_capacitance {text subckt node} {
    set inside 0
    set total 0.0
    set found 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $fields 1]] eq [string tolower $subckt]}]
            if {$inside} {
                set found 1
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside && [string match {c*} $first] && [llength $fields] >= 4} {
            if {[lindex $fields 1] eq $node || [lindex $fields 2] eq $node} {
                set total [expr {$total + [spice_value [lindex $fields 3]]}]
            }
        }
    }
    if {!$found} {
        error "no subcircuit $subckt in the netlist"
    }
    return $total
}

# Return the lines of a model parameter file
proc blocks::params_text {capacitors transfer sum_settle rec_settle tracks resistances sum_node rec_node rec_out} {
    set lines [list "# Model parameters from block runs, written by bench/model.tcl"]
    dict for {key value} $capacitors {
        lappend lines [format "cap %s %.6e" [join $key] $value]
    }
    foreach side {p n} {
        lappend lines [format "cap sum_node %s %.6e" $side $sum_node]
        lappend lines [format "cap rec_node %s %.6e" $side $rec_node]
        lappend lines [format "cap rec_out %s %.6e" $side $rec_out]
    }
    foreach point $transfer {
        lappend lines [format "ota %.6e %.6e" {*}$point]
    }
    lappend lines [format "settle sum %.6e %.6e %.6e" {*}$sum_settle]
    lappend lines [format "settle rec %.6e %.6e %.6e" {*}$rec_settle]
    dict for {key track} $tracks {
        lassign $track ohms size
        lappend lines [format "track %s %.6e %s" [join $key] $ohms $size]
    }
    dict for {size points} $resistances {
        foreach {level ohms} $points {
            lappend lines [format "ron %s %.6e %.6e" $size $level $ohms]
        }
    }
    return [join $lines \n]
}
