# Block linearity figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl linearity.tcl]

set block [lindex $argv 0]
foreach name {DIR VDDD CORNER} {
    if {![info exists env(SIGNOFF_$name)]} {
        puts stderr "SIGNOFF_$name is not set: run this bench through signoff"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
set threshold [expr {$env(SIGNOFF_VDDD) / 2.0}]
set tone 1e6
set count 20
set code 3

# Return the figures of a record against the ideal amplitude of its fundamental
proc figures {samples ideal shaping} {
    global tone
    set result [linearity::harmonics $samples $tone]
    dict set result gain_error_db [linearity::gain_error_db [dict get $result amplitude] $ideal]
    dict set result hd3_output_dbc [expr {[dict get $result hd3_dbc] + $shaping}]
    return $result
}

if {[catch {
    switch -- $block {
        sample {
            # Read the summing output where C_W would sample it, at the end of each phase A
            lassign [tones::read_wrdata [file join $folder sample.txt] {1 2}] times w phase_a
            set instants [tones::adc_instants $times $phase_a $threshold 0.8e-6 0 $count]
            set ideal [expr {$linearity::full_scale * [linearity::summing_gain $tone]}]
            set result [figures [tones::sample_at $times $w $instants] $ideal \
                [linearity::recursion_shaping_db $tone 3 $code]]
            puts [format "summing output into an ideal virtual ground, %.4f V ideal amplitude" $ideal]
        }
        sum {
            # Check that the feeder holds 98 units against C_FS's 90
            set dumped [tcl::mathop::+ {*}$units::numerator]
            if {$dumped != 98 || $units::cfs != 90} {
                error "the feeder of bench/lin_sum.sp holds 98 units and C_FS 90, the counts are $dumped and $units::cfs"
            }

            # Read the staircase where the feeder samples it, at the end of each phase B
            lassign [tones::read_wrdata [file join $folder summing.txt] {1 2 3 4}] times w phase_a staircase phase_b
            set instants [tones::adc_instants $times $phase_a $threshold 1.0e-6 0 $count]
            set tracked [linearity::preceding $instants \
                [tones::adc_instants $times $phase_b $threshold 0.8e-6 0 [expr {$count + 2}]]]
            set moved [linearity::largest_change $times $staircase [lmap t $tracked {expr {$t - 40e-9}}] $tracked]
            if {$moved > 1e-6} {
                error [format "the staircase moves by %.3g V in the 40 ns before the feeder samples it" $moved]
            }
            set charges [linearity::harmonics [tones::sample_at $times $staircase $tracked] $tone]
            set ideal [expr {[dict get $charges amplitude] * $dumped / $units::cfs}]
            set full [expr {$linearity::full_scale * [linearity::summing_gain $tone]}]
            if {abs($ideal / $full - 1) > 0.005} {
                error [format "the staircase gives %.4f V of summing output, full scale is %.4f V" $ideal $full]
            }
            set result [figures [tones::sample_at $times $w $instants] $ideal \
                [linearity::recursion_shaping_db $tone 3 $code]]
            puts [format "summing output from the charge staircase, %.4f V ideal amplitude" $ideal]
        }
        rec {
            lassign [tones::read_wrdata [file join $folder recursion.txt] {1 2 3 4 5}] times held clock w phase_a trim
            if {abs([lindex $trim 0] - $code) > 0.05} {
                error "trim pins read [lindex $trim 0], code $code expected"
            }

            # Read w where C_W samples it, checking that it holds through each phase A
            set ends [tones::adc_instants $times $phase_a $threshold 2.1e-6 0 $count]
            set moved [linearity::largest_change $times $w [lmap t $ends {expr {$t - 45e-9}}] $ends]
            if {$moved > 1e-6} {
                error [format "the w sequence moves by %.3g V inside phase A" $moved]
            }
            set input [dict get [linearity::harmonics [tones::sample_at $times $w $ends] $tone] amplitude]
            set full [expr {$linearity::full_scale * [linearity::summing_gain $tone]}]
            if {abs($input / $full - 1) > 0.005} {
                error [format "the w sequence is %.4f V, full scale is %.4f V" $input $full]
            }

            # Read the held output 10 ns after each fall of clk_adc
            set instants [tones::adc_instants $times $clock $threshold 2.2e-6 10e-9 $count]
            set ideal [expr {$input * [linearity::recursion_gain $tone $code]}]
            set result [figures [tones::sample_at $times $held $instants] $ideal 0.0]
            puts [format "recursion output at code %d from %.4f V of w, %.4f V ideal amplitude" $code $input $ideal]
        }
        default {
            error "usage: tclsh bench/linearity_post.tcl sample|sum|rec"
        }
    }
} message]} {
    puts stderr "linearity $block: $message"
    exit 1
}

puts [format "amplitude %.5f V at %s" [dict get $result amplitude] $env(SIGNOFF_CORNER)]
puts [format "gain_error_db = %.4f" [dict get $result gain_error_db]]
puts [format "hd2_dbc = %.2f" [dict get $result hd2_dbc]]
puts [format "hd3_dbc = %.2f" [dict get $result hd3_dbc]]
puts [format "hd3_output_dbc = %.2f" [dict get $result hd3_output_dbc]]
