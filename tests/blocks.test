# Model block figure tests

package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl tones.tcl]
source [file join $here .. tcl blocks.tcl]
source [file join $here .. tcl units.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Write a wrdata-style file of columns, each a list of {scale value} pairs per row
proc write_wrdata {name rows} {
    set path [makeFile {} $name]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# Return 'show c : c' text for a list of device and value pairs, three to a table
proc show_text {pairs} {
    set text ""
    while {[llength $pairs] > 0} {
        set chunk [lrange $pairs 0 5]
        set pairs [lrange $pairs 6 end]
        append text " Capacitor: Fixed capacitor\n     device"
        foreach {device value} $chunk {
            append text "  $device"
        }
        append text "\n      model"
        foreach {device value} $chunk {
            append text "  C"
        }
        append text "\n          c"
        foreach {device value} $chunk {
            append text "  $value"
        }
        append text "\n\n"
    }
    return $text
}

# Return device and value pairs of every unit of the committed arrays, each unit cu
# and the units of one group scaled by factor
proc all_units {cu {scaled {}} {factor 1.0}} {
    set pairs {}
    set copies [blocks::copy_units $units::numerator]
    foreach side {p n} {
        dict for {key count} $copies {
            lassign $key branch copy
            for {set unit 0} {$unit < $count} {incr unit} {
                lappend pairs "c.xq$branch.xc$side$copy\[$unit\].c1" $cu
            }
        }
        foreach {name count} {cfs 90} {
            for {set unit 0} {$unit < $count} {incr unit} {
                lappend pairs "c.xfs.xcfs$side\[$unit\].c1" $cu
            }
        }
        foreach {name count} {w 180 d0 128 e 160 d2a 36 d2b 36 t0 2 t1 4 t2 8} {
            set value $cu
            if {$name eq $scaled} {
                set value [expr {$cu * $factor}]
            }
            for {set unit 0} {$unit < $count} {incr unit} {
                lappend pairs "c.xdz.xc$name$side\[$unit\].c1" $value
            }
        }
    }
    return $pairs
}

test blocks-capacitances-sum "every group sums its own units, each side apart" -body {
    set sums [blocks::capacitances [show_text [all_units 56e-15 d0 1.01]]]
    list [near [dict get $sums {d0 p}] [expr {128 * 56.56e-15}] 1e-18] \
        [near [dict get $sums {w n}] [expr {180 * 56e-15}] 1e-18] \
        [near [dict get $sums {num 1 2 p}] [expr {17 * 56e-15}] 1e-18] \
        [near [dict get $sums {trim 2 n}] [expr {8 * 56e-15}] 1e-18] \
        [near [dict get $sums {fs p}] [expr {90 * 56e-15}] 1e-18]
} -result {1 1 1 1 1}

test blocks-capacitances-count "a group with one unit more carries it" -body {
    set pairs [all_units 56e-15]
    lappend pairs {c.xdz.xcd2ap[36].c1} 56e-15
    set sums [blocks::capacitances [show_text $pairs]]
    list [near [dict get $sums {d2a p}] [expr {37 * 56e-15}] 1e-18] [near [dict get $sums {d2a n}] [expr {36 * 56e-15}] 1e-18]
} -result {1 1}

test blocks-capacitances-missing "a missing group fails" -body {
    set pairs {}
    foreach {device value} [all_units 56e-15] {
        if {![string match {c.xfs.xcfsn*} $device]} {
            lappend pairs $device $value
        }
    }
    blocks::capacitances [show_text $pairs]
} -returnCodes error -result {no capacitor units found for fs n}

test blocks-capacitances-stranger "a unit of no group fails" -body {
    set pairs [all_units 56e-15]
    lappend pairs {c.xload.c1} 1e-12
    blocks::capacitances [show_text $pairs]
} -returnCodes error -result {capacitor c.xload.c1 belongs to no group}

test blocks-capacitances-garbled "a value that is no number fails" -body {
    set pairs [lreplace [all_units 56e-15] 1 1 5.6e-1x]
    blocks::capacitances [show_text $pairs]
} -returnCodes error -match glob -result {capacitance of * is not a number*}

test blocks-copy-units "each copy holds its tap's units" -body {
    set copies [blocks::copy_units {1 4 9 14 17 16 14 10 7 4 2}]
    list [dict size $copies] [dict get $copies {0 0}] [dict get $copies {0 2}] [dict get $copies {1 1}] \
        [dict get $copies {1 2}] [dict get $copies {1 13}] [dict get $copies {2 8}]
} -result {33 1 14 4 17 2 7}

test blocks-copy-switches "switch sizes read from continued instance lines" -body {
    blocks::copy_switches "xb0c0 a b c\n+ trk0_0 dmp0_0 vdda vssa vddd vssd ncopy_s\nxb2c8 a\n+ b ncopy_l\nxother a ncopy_m"
} -result {{0 0} s {2 8} l}

test blocks-copy-switches-units "a copy's unit count after its subcircuit leaves its size as it is" -body {
    blocks::copy_switches "xb1c4 a b\n+ trk1_4 dmp1_4 vdda vssa vddd vssd ncopy_l units=17\nxb1c5 a\n+ b ncopy_m units=10"
} -result {{1 4} l {1 5} m}

# OTA transfer with a gain of 1000, an input offset of 2 mV and optional sign flip
proc transfer_rows {gain offset sign} {
    set rows {}
    for {set i -20} {$i <= 20} {incr i} {
        set output [expr {$sign * 0.045 * $i}]
        set input [expr {$sign * $output / $gain + $offset}]
        lappend rows [list $output $input $output $output]
    }
    return $rows
}

test blocks-transfer-offset "the input offset at zero output is taken out" -body {
    set transfer [blocks::transfer [write_wrdata transfer.txt [transfer_rows 1000.0 2e-3 1]]]
    list [llength $transfer] [near [lindex $transfer 20 0] 0.0 1e-12] [near [blocks::gain_at $transfer 0.45] 60.0 1e-6] \
        [near [blocks::gain_at $transfer -0.45] 60.0 1e-6]
} -result {41 1 1 1}

test blocks-transfer-sign "an inverting transfer fails" -body {
    set rows {}
    for {set i -20} {$i <= 20} {incr i} {
        set output [expr {0.045 * $i}]
        lappend rows [list $output [expr {-$output / 1000.0}] $output $output]
    }
    blocks::transfer [write_wrdata transfer_sign.txt $rows]
} -returnCodes error -match glob -result {OTA transfer in * has no positive gain at *}

test blocks-transfer-short-swing "a transfer that misses the swing fails" -body {
    set rows {}
    for {set i -20} {$i <= 20} {incr i} {
        set output [expr {0.03 * $i}]
        lappend rows [list $output [expr {$output / 1000.0}] $output $output]
    }
    blocks::transfer [write_wrdata transfer_short.txt $rows]
} -returnCodes error -match glob -result {OTA output in * spans only -0.600 to 0.600 V}

test blocks-transfer-garbled "a garbled transfer file fails" -body {
    blocks::transfer [write_wrdata transfer_garbled.txt {{0 1e-4 0 x1} {0 1e-4 0 0.1}}]
} -returnCodes error -match glob -result {*}

test blocks-transfer-missing "a missing transfer file fails" -body {
    blocks::transfer /nonexistent/ota_transfer.txt
} -returnCodes error -result {no waveform file /nonexistent/ota_transfer.txt}

# Make a step of size step that slews at rate and then settles with time constant tau
proc slewed_step {step rate tau start stop points} {
    set times {}
    set values {}
    set linear [expr {abs($step) - $rate * $tau}]
    set ramp [expr {$linear > 0 ? $linear / $rate : 0.0}]
    for {set i 0} {$i <= $points} {incr i} {
        set time [expr {$stop * $i / double($points)}]
        lappend times $time
        set elapsed [expr {$time - $start}]
        if {$elapsed < 0} {
            set value 0.0
        } elseif {$elapsed < $ramp} {
            set value [expr {$rate * $elapsed}]
        } else {
            set value [expr {abs($step) - (abs($step) - $rate * $ramp) * exp(-($elapsed - $ramp) / $tau)}]
        }
        lappend values [expr {$step < 0 ? -$value : $value}]
    }
    return [list $times $values]
}

test blocks-step-tau "a 4 ns time constant is fitted within 1 %" -body {
    lassign [slewed_step 0.4 1e9 4e-9 10e-9 400e-9 40000] times values
    lassign [blocks::step_figures $times $values 5e-9 400e-9] tau slew final step
    list [near $tau 4e-9 0.04e-9] [near $final 0.4 1e-6] [near $step 0.4 1e-6]
} -result {1 1 1}

test blocks-step-slew "a step that slews at 0.05 V/ns reads its slew rate" -body {
    lassign [slewed_step 0.4 0.05e9 4e-9 10e-9 400e-9 40000] times values
    lassign [blocks::step_figures $times $values 5e-9 400e-9] tau slew
    list [near $slew 0.05e9 0.001e9] [near $tau 4e-9 0.04e-9]
} -result {1 1}

test blocks-step-negative "a negative step gives the same figures" -body {
    lassign [slewed_step -0.4 0.05e9 4e-9 10e-9 400e-9 40000] times values
    lassign [blocks::step_figures $times $values 5e-9 400e-9] tau slew final step
    list [near $slew 0.05e9 0.001e9] [near $tau 4e-9 0.04e-9] [near $step -0.4 1e-6]
} -result {1 1 1}

test blocks-step-none "a flat record has no step" -body {
    set times {}
    set values {}
    for {set i 0} {$i < 100} {incr i} {
        lappend times [expr {$i * 1e-9}]
        lappend values 0.0
    }
    blocks::step_figures $times $values 0 99e-9
} -returnCodes error -result {no step between 0.0 and 99.0 ns}

test blocks-switch-worst "the worst resistance is taken whichever level it sits at" -body {
    set low [blocks::switch_resistance [write_wrdata switch_low.txt {{0.7 900 0.7 400 0.7 250} {0.9 500 0.9 230 0.9 130} {1.1 800 1.1 410 1.1 230}}]]
    set high [blocks::switch_resistance [write_wrdata switch_high.txt {{0.7 800 0.7 410 0.7 230} {0.9 500 0.9 230 0.9 130} {1.1 900 1.1 400 1.1 250}}]]
    list [dict get $low s] [dict get $low m] [dict get $low l] [dict get $high s] [dict get $high m] [dict get $high l]
} -result {900 410 250 900 410 250}

test blocks-switch-negative "a negative resistance fails" -body {
    blocks::switch_resistance [write_wrdata switch_negative.txt {{0.7 900 0.7 -400 0.7 250} {0.9 500 0.9 230 0.9 130} {1.1 800 1.1 410 1.1 230}}]
} -returnCodes error -match glob -result {sw_m on-resistance of -400 ohm in *}

test blocks-switch-table "each size keeps its resistance at every level" -body {
    set table [blocks::switch_table [write_wrdata switch_table.txt {{0.7 900 0.7 400 0.7 250} {0.9 500 0.9 230 0.9 130} {1.1 800 1.1 410 1.1 230}}]]
    list [dict get $table s] [dict get $table l]
} -result {{0.7 900 0.9 500 1.1 800} {0.7 250 0.9 130 1.1 230}}

test blocks-switch-table-garbled "a garbled resistance fails" -body {
    blocks::switch_table [write_wrdata switch_garbled.txt {{0.7 900 0.7 400 0.7 250} {0.9 5x0 0.9 230 0.9 130} {1.1 800 1.1 410 1.1 230}}]
} -returnCodes error -match glob -result {*}

test blocks-resistance-at "a level between points reads the straight line between them" -body {
    list [near [blocks::resistance_at {0.7 900 0.9 500 1.1 800} 0.8] 700 1e-9] \
        [near [blocks::resistance_at {0.7 900 0.9 500 1.1 800} 1.0] 650 1e-9] \
        [near [blocks::resistance_at {0.7 900 0.9 500 1.1 800} 0.9] 500 1e-9]
} -result {1 1 1}

test blocks-resistance-outside "a level outside the table fails" -body {
    blocks::resistance_at {0.7 900 0.9 500 1.1 800} 1.2
} -returnCodes error -match glob -result {*outside the switch table*}

test blocks-node-capacitance "extracted capacitances on a node add up, suffixes read" -body {
    set text ".subckt other xs_p a\nC1 xs_p a 1p\n.ends\n.subckt recursion xs_p b\nC1 xs_p b 0.5p\nC2 c xs_p 250f\nC3 c d 1p\nX1 xs_p b cap\n.ends"
    near [blocks::node_capacitance $text recursion xs_p] 0.75e-12 1e-18
} -result 1

test blocks-switch-table "each size keeps its resistance at every level" -body {
    set table [blocks::switch_table [write_wrdata switch_table.txt {{0.7 900 0.7 400 0.7 250} {0.9 500 0.9 230 0.9 130} {1.1 800 1.1 410 1.1 230}}]]
    list [dict get $table s] [dict get $table l]
} -result {{0.7 900 0.9 500 1.1 800} {0.7 250 0.9 130 1.1 230}}

test blocks-switch-table-garbled "a garbled resistance fails" -body {
    blocks::switch_table [write_wrdata switch_garbled.txt {{0.7 900 0.7 400 0.7 250} {0.9 5x0 0.9 230 0.9 130} {1.1 800 1.1 410 1.1 230}}]
} -returnCodes error -match glob -result {*}

test blocks-resistance-at "a level between points reads the straight line between them" -body {
    list [near [blocks::resistance_at {0.7 900 0.9 500 1.1 800} 0.8] 700 1e-9] \
        [near [blocks::resistance_at {0.7 900 0.9 500 1.1 800} 1.0] 650 1e-9] \
        [near [blocks::resistance_at {0.7 900 0.9 500 1.1 800} 0.9] 500 1e-9]
} -result {1 1 1}

test blocks-resistance-outside "a level outside the table fails" -body {
    blocks::resistance_at {0.7 900 0.9 500 1.1 800} 1.2
} -returnCodes error -match glob -result {*outside the switch table*}

test blocks-node-capacitance-missing "a missing subcircuit fails" -body {
    blocks::node_capacitance ".subckt ota a b\n.ends" recursion xs_p
} -returnCodes error -result {no subcircuit recursion in the netlist}

test blocks-spice-value "SPICE suffixes scale, a garbled value fails" -body {
    list [near [blocks::spice_value 2.5f] 2.5e-15 1e-24] [blocks::spice_value 1meg] [blocks::spice_value 3] [catch {blocks::spice_value 1x2}]
} -result {1 1000000.0 3.0 1}

# Settling law

test blocks-law-slewing "a 0.4 V step at 0.02 V/ns, 6 ns and 0.5 ns of delay leaves 0.45 mV at 48 ns" -body {
    near [blocks::settling_error 0.4 48e-9 6e-9 0.02e9 0.5e-9] 4.512e-4 1e-7
} -result 1

test blocks-law-linear "a 0.1 V step that never slews decays with tau alone" -body {
    near [blocks::settling_error 0.1 48e-9 6e-9 0.02e9 0.5e-9] [expr {0.1 * exp(-47.5 / 6.0)}] 1e-12
} -result 1

test blocks-law-ramp "inside the ramp the error falls at the slew rate" -body {
    list [near [blocks::settling_error 0.4 10e-9 6e-9 0.02e9 0.5e-9] 0.21 1e-12] \
        [blocks::settling_error 0.4 0.3e-9 6e-9 0.02e9 0.5e-9]
} -result {1 0.4}

# Make a record of long phases A, each a step of the listed sizes that follows the law,
# with phase B between them at zero
proc law_record {sizes tau slew delay} {
    set times {}
    set values {}
    set phase {}
    set period 200e-9
    set index 0
    foreach size $sizes {
        set begin [expr {$index * $period}]
        for {set i 0} {$i < 400} {incr i} {
            set time [expr {$begin + $i * 0.5e-9}]
            if {$i < 100 || $i > 396} {
                set value 0.0
                set level 0.0
            } else {
                set error [blocks::settling_error [expr {abs($size)}] [expr {($i - 100) * 0.5e-9}] $tau $slew $delay]
                set value [expr {$size < 0 ? -(abs($size) - $error) : $size - $error}]
                set level [expr {$i == 100 || $i == 396 ? 0.9 : 1.8}]
            }
            lappend times $time
            lappend values $value
            lappend phase $level
        }
        incr index
    }
    return [list $times $values $phase]
}

test blocks-phase-steps "each long phase gives its size, final value and the error along the step" -body {
    lassign [law_record {0.3 -0.3} 6e-9 0.02e9 0.5e-9] times values phase
    set steps [blocks::phase_steps $times $values $phase 0.9 0 36e-9 60e-9]
    lassign $steps up down
    lassign [lrange [dict get $up points] 48 49] time up_error
    set down_error [lindex [dict get $down points] 49]
    list [llength $steps] [near [dict get $up size] 0.3 1e-6] [near [dict get $down size] -0.3 1e-6] [near $time 48e-9 1e-15] \
        [near $up_error [blocks::settling_error 0.3 48e-9 6e-9 0.02e9 0.5e-9] 1e-9] \
        [near $down_error [blocks::settling_error 0.3 48e-9 6e-9 0.02e9 0.5e-9] 1e-9]
} -result {2 1 1 1 1 1}

test blocks-phase-steps-short "a phase A shorter than the window fails" -body {
    lassign [law_record {0.3 -0.3} 6e-9 0.02e9 0.5e-9] times values phase
    blocks::phase_steps $times $values $phase 0.9 0 36e-9 160e-9
} -returnCodes error -match glob -result {*the window needs*}

test blocks-phase-steps-none "a record with no phase A fails" -body {
    blocks::phase_steps {0 1e-9 2e-9} {0 0 0} {0 0 0} 0.9 0 36e-9 60e-9
} -returnCodes error -match glob -result {no phase A*}

test blocks-phase-steps-garbled "a garbled phase level fails" -body {
    blocks::phase_steps {0 1e-9 2e-9} {0 0 0} {0 1.8x 0} 0.9 0 36e-9 60e-9
} -returnCodes error -match glob -result {*not a number*}

set sizes {0.1 -0.1 0.15 -0.15 0.2 -0.2 0.25 -0.25 0.3 -0.3 0.35 -0.35 0.4 -0.4 0.45 -0.45 0.5 -0.5 0.55 -0.55}

test blocks-law-fit "the law of 6 ns, 0.02 V/ns and 0.5 ns is found from its steps" -body {
    lassign [law_record $sizes 6e-9 0.02e9 0.5e-9] times values phase
    lassign [blocks::settling_law [blocks::phase_steps $times $values $phase 0.9 0 36e-9 60e-9]] tau slew delay
    list [near $tau 6e-9 0.06e-9] [near $slew 0.02e9 0.0002e9] [near $delay 0.5e-9 0.1e-9]
} -result {1 1 1}

test blocks-law-fit-other "a faster law of 4 ns, 0.05 V/ns and no delay is found as well" -body {
    lassign [law_record $sizes 4e-9 0.05e9 0] times values phase
    lassign [blocks::settling_law [blocks::phase_steps $times $values $phase 0.9 0 20e-9 40e-9]] tau slew delay
    list [near $tau 4e-9 0.04e-9] [near $slew 0.05e9 0.0005e9] [near $delay 0 0.1e-9]
} -result {1 1 1}

test blocks-law-floor "a ring of 20 uV under the floor leaves the law of 6 ns and 0.02 V/ns, and spoils it at a floor under the ring" -body {
    lassign [law_record $sizes 6e-9 0.02e9 0.5e-9] times values phase
    set steps {}
    foreach step [blocks::phase_steps $times $values $phase 0.9 0 36e-9 60e-9] {
        set points {}
        foreach {elapsed error} [dict get $step points] {
            lappend points $elapsed [expr {$error + 20e-6 * cos($elapsed / 3e-9)}]
        }
        lappend steps [dict replace $step points $points]
    }
    lassign [blocks::settling_law $steps] tau slew delay misfit
    lassign [blocks::settling_law $steps 1e-6] low_tau - - low_misfit
    list [near $tau 6e-9 0.15e-9] [near $slew 0.02e9 0.0005e9] [expr {$low_misfit > 2 * $misfit}] \
        [expr {abs($low_tau - 6e-9) > 0.15e-9}]
} -result {1 1 1 1}

test blocks-law-few "two steps are too few for the law" -body {
    lassign [law_record {0.3 -0.3} 6e-9 0.02e9 0.5e-9] times values phase
    blocks::settling_law [blocks::phase_steps $times $values $phase 0.9 0 36e-9 60e-9]
} -returnCodes error -match glob -result {*3 steps*}

test blocks-law-growing "errors that grow with time fail" -body {
    set steps {}
    foreach size {0.2 0.3 0.4} {
        set points {}
        for {set i 0} {$i < 30} {incr i} {
            lappend points [expr {(36 + $i) * 1e-9}] [expr {$size * 1e-3 * exp($i / 6.0)}]
        }
        lappend steps [dict create size $size final $size points $points]
    }
    blocks::settling_law $steps
} -returnCodes error -match glob -result {*do not fall*}

test blocks-law-garbled "a garbled error point fails" -body {
    lassign [law_record {0.2 0.3 0.4} 6e-9 0.02e9 0.5e-9] times values phase
    set steps [blocks::phase_steps $times $values $phase 0.9 0 36e-9 60e-9]
    set first [lindex $steps 0]
    dict set first points [lreplace [dict get $first points] 3 3 abc]
    blocks::settling_law [lreplace $steps 0 0 $first]
} -returnCodes error -match glob -result {*not a number*}

test blocks-law-delay-not-negative "errors that a step started 5 ns early would give fit no negative delay" -body {
    set steps {}
    foreach size {0.1 0.2 0.3 0.4 0.5} {
        set points {}
        for {set i 0} {$i < 25} {incr i} {
            set elapsed [expr {(36 + $i) * 1e-9}]
            lappend points $elapsed [blocks::settling_error $size [expr {$elapsed + 5e-9}] 6e-9 0.02e9 0.0]
        }
        lappend steps [dict create size $size final $size points $points]
    }
    lassign [blocks::settling_law $steps] tau slew delay
    expr {$delay >= 0 && $tau > 5e-9 && $tau < 7e-9}
} -result 1

cleanupTests
