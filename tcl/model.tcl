# Real-number model runs

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] tones.tcl]
source [file join [file dirname [file normalize [info script]]] units.tcl]
source [file join [file dirname [file normalize [info script]]] liberty.tcl]
source [file join [file dirname [file normalize [info script]]] sequencer.tcl]
namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable output_rate 10e6
    variable full_scale 0.4
    variable cu 56.2e-15

    # The recursion's poles shrink a start transient by 0.54 a period, so 40 periods leave
    # 2e-11 of it, far under any reading
    variable settle_periods 40
}

# Return a number, or fail naming what it is
proc model::number {what value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$what is not a number: $value"
    }
    return $value
}

# Return the tap (0 to 3) that a copy of a branch belongs to, as decim_seq decodes it
proc model::copy_tap {branch copy} {
    set first 0
    for {set tap 0} {$tap < ($branch == 2 ? 3 : 4)} {incr tap} {
        set count [expr {$branch == 0 ? $tap + 1 : $tap + 2}]
        if {$copy < $first + $count} {
            return $tap
        }
        incr first $count
    }
    error "branch $branch has no copy $copy"
}

# Return the copies of a branch
proc model::copies {branch} {
    return [lindex {10 14 9} $branch]
}

# Return an OTA table {vin vout ...} with vin = vout/gain + cubic*vout^3 from -edge to
# +edge of output in steps points
proc model::cubic_table {gain cubic {edge 1.0} {steps 41}} {
    set table {}
    for {set i 0} {$i < $steps} {incr i} {
        set out [expr {$edge * (2.0 * $i / ($steps - 1) - 1.0)}]
        lappend table [expr {$out / $gain + $cubic * $out * $out * $out}] $out
    }
    return $table
}

# Return the default parameter dict: nominal units, a linear OTA of 1e7 and instant
# settling and tracking
proc model::ideal_parameters {} {
    variable cu
    set flat {0.0 1e-3 1.8 1e-3}
    return [dict create cu $cu scale {} sum_node 0 rec_node 0 rec_out 1e-12 \
        ota [cubic_table 1e7 0.0] sum {1e-15 1e15 0} rec {1e-15 1e15 0} track 1e-3 \
        ron [dict create s $flat m $flat l $flat] sizes {}]
}

# Write a parameter file. Options: cu (F), scale (dict of group and factor, with groups
# num fs w d0 e trim d2a d2b, or GROUP_p and GROUP_n for one side), sum_node, rec_node,
# rec_out (F), ota {vin vout ...}, sum and rec {tau slew delay}, track (ohms in series with
# each copy besides its bottom-plate switch), ron (dict of switch size s, m or l and its
# {level ohms ...}), sizes (dict of {branch copy} and switch size, l where not given),
# title (comment)
proc model::write_params {path options} {
    set options [dict merge [ideal_parameters] $options]
    set cu [number "unit capacitance" [dict get $options cu]]
    set scale [dict get $options scale]
    set lines {}
    if {[dict exists $options title]} {
        foreach line [split [dict get $options title] \n] {
            lappend lines "# $line"
        }
    }
    lappend lines "# Written by model::write_params (tcl/model.tcl)"

    # Return units times Cu times the group's scale on a side
    set capacitance {{scale cu group side units} {
        set factor 1.0
        foreach key [list $group ${group}_$side] {
            if {[dict exists $scale $key]} {
                set factor [expr {$factor * [dict get $scale $key]}]
            }
        }
        return [format %.6e [expr {$units * $cu * $factor}]]
    }}

    # Numerator copies
    foreach side {p n} {
        for {set branch 0} {$branch < 3} {incr branch} {
            for {set copy 0} {$copy < [copies $branch]} {incr copy} {
                set units [lindex $units::numerator [expr {3 * [copy_tap $branch $copy] + $branch}]]
                lappend lines "cap num $branch $copy $side [apply $capacitance $scale $cu num $side $units]"
            }
        }
    }

    # Integrator capacitors
    set groups [list fs $units::cfs w $units::cw d0 $units::cd0 e [expr {$units::cd0 + $units::cd1_fixed}] \
        d2a $units::cd2 d2b $units::cd2]
    foreach side {p n} {
        foreach {group units} $groups {
            lappend lines "cap $group $side [apply $capacitance $scale $cu $group $side $units]"
        }
        foreach bit {0 1 2} {
            set units [expr {$units::cd1_step << $bit}]
            lappend lines "cap trim $bit $side [apply $capacitance $scale $cu trim $side $units]"
        }
        foreach group {sum_node rec_node rec_out} {
            lappend lines "cap $group $side [format %.6e [number $group [dict get $options $group]]]"
        }
    }

    # Amplifier, settling and tracking
    foreach {vin vout} [dict get $options ota] {
        lappend lines [format "ota %.9e %.9e" [number "OTA input" $vin] [number "OTA output" $vout]]
    }
    foreach loop {sum rec} {
        if {[llength [dict get $options $loop]] != 3} {
            error "$loop settling needs a time constant, a slew rate and a delay"
        }
        lassign [dict get $options $loop] tau slew delay
        lappend lines "settle $loop [number "$loop tau" $tau] [number "$loop slew" $slew] [number "$loop delay" $delay]"
    }
    set track [dict get $options track]
    set sizes [dict get $options sizes]
    for {set branch 0} {$branch < 3} {incr branch} {
        for {set copy 0} {$copy < [copies $branch]} {incr copy} {
            set size [expr {[dict exists $sizes [list $branch $copy]] ? [dict get $sizes [list $branch $copy]] : "l"}]
            lappend lines "track $branch $copy [number "track resistance" $track] $size"
        }
    }
    dict for {size points} [dict get $options ron] {
        foreach {level ohms} $points {
            lappend lines "ron $size [number "switch level" $level] [number "switch resistance" $ohms]"
        }
    }

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Compile the model with its testbench into folder and return the compiled file
proc model::compile {folder} {
    variable root
    file mkdir $folder
    liberty::write_delays [file join $folder seq_dly_delays.svh]
    set compiled [file join $folder decim_model_tb.vvp]
    set sources [sequencer::paths $root]
    foreach source {model/decim_model.sv model/decim_model_tb.sv} {
        lappend sources [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -I $folder -s decim_model_tb -o $compiled {*}$sources 2>@1} message]} {
        error "model compile failed: $message"
    }
    return $compiled
}

# Start one run in folder and return its handle. components is a list of frequency and
# differential peak amplitude (frequency 0 is a level), settle and periods count output periods.
proc model::start {folder name params code components settle periods} {
    set compiled [file join $folder decim_model_tb.vvp]
    if {![file exists $compiled]} {
        error "no compiled model in $folder"
    }
    if {![file readable $params]} {
        error "no parameter file $params"
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "trim code $code is not 0 to 7"
    }
    if {![string is integer -strict $periods] || $periods < 1 || ![string is integer -strict $settle] || $settle < 0} {
        error "settle-in $settle and record $periods must be counts of periods"
    }
    if {[llength $components] % 2 != 0 || [llength $components] == 0} {
        error "tones must be pairs of frequency and amplitude"
    }
    set lines [list "# Tones of model run $name, frequency and differential peak"]
    foreach {frequency amplitude} $components {
        lappend lines [format "%.9e %.9e" [number frequency $frequency] [number amplitude $amplitude]]
    }
    set tones_path [file join $folder $name.tones]
    set channel [open $tones_path w]
    puts $channel [join $lines \n]
    close $channel
    set out [file join $folder $name.held]
    file delete $out
    set command [list vvp -n $compiled +params=[file normalize $params] +trim=$code +settle=$settle \
        +periods=$periods +tones=$tones_path +out=$out]
    set pipe [open |[list {*}$command 2>@1] r]
    return [list $name $pipe $out $periods]
}

# Wait for a run and return its held samples
proc model::finish {handle} {
    lassign $handle name pipe out periods
    set text [read $pipe]
    if {[catch {close $pipe} message] || [regexp -line {^(FATAL|ERROR|Error)} $text]} {
        error "model run $name failed: [string trim $text]"
    }
    if {![file readable $out]} {
        error "model run $name wrote no samples: [string trim $text]"
    }
    return [read_held $out $periods]
}

# Read a held-sample file of time and value lines, with # comments, and check its count
proc model::read_held {path count} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set samples {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2} {
            error "unreadable line in $path: $line"
        }
        lappend samples [number "sample in $path" [lindex $line 1]]
    }
    if {[llength $samples] != $count} {
        error "$path holds [llength $samples] samples, $count expected"
    }
    return $samples
}

# Run once and return the held samples
proc model::run {folder name params code components settle periods} {
    return [finish [start $folder $name $params $code $components $settle $periods]]
}

# Return the gain in dB of each component in a record, as a flat list in their order.
# A frequency of 0 is a level, read from the record's mean.
proc model::component_gains {samples components} {
    variable output_rate
    set count [llength $samples]
    set taken {}
    foreach {frequency amplitude} $components {
        set index [tones::bin $frequency $output_rate $count]
        if {[dict exists $taken $index]} {
            error "two components fall on the bin of [tones::fold $frequency $output_rate] Hz"
        }
        dict set taken $index $frequency
    }
    set gains {}
    foreach {frequency amplitude} $components {
        if {$frequency == 0} {
            set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
            lappend gains [expr {20.0 * log10(abs($mean / $amplitude))}]
        } else {
            lappend gains [tones::gain_db $samples $output_rate [tones::fold $frequency $output_rate] $amplitude]
        }
    }
    return $gains
}

# Return the passband frequencies: 0 to 2.5 MHz in 0.1 MHz steps
proc model::passband_frequencies {} {
    set frequencies {}
    for {set i 0} {$i <= 25} {incr i} {
        lappend frequencies [expr {$i * 0.1e6}]
    }
    return $frequencies
}

# Start the passband record of one code: every passband frequency at once, on the 0.1 MHz
# bins of a 100-sample record, the sum of the amplitudes at -12 dBFS
proc model::start_passband {folder params code} {
    variable full_scale
    variable settle_periods
    set frequencies [passband_frequencies]
    set amplitude [expr {$full_scale * pow(10, -12 / 20.0) / [llength $frequencies]}]
    set components {}
    foreach frequency $frequencies {
        lappend components $frequency $amplitude
    }
    return [list $components [start $folder passband$code $params $code $components $settle_periods 100]]
}

# Finish a passband record and return a dict of frequency and gain in dB
proc model::finish_passband {started} {
    lassign $started components handle
    set gains [component_gains [finish $handle] $components]
    set result {}
    foreach {frequency amplitude} $components gain $gains {
        dict set result $frequency $gain
    }
    return $result
}

# Return a dict of frequency and gain in dB over the passband at one code
proc model::passband {folder params code} {
    return [finish_passband [start_passband $folder $params $code]]
}

# Return passband dicts for several codes, run side by side
proc model::passbands {folder params codes} {
    set started {}
    foreach code $codes {
        lappend started [start_passband $folder $params $code]
    }
    set result {}
    foreach code $codes run $started {
        dict set result $code [finish_passband $run]
    }
    return $result
}

# Return the ripple of a dict of gains: the highest less the lowest
proc model::ripple {gains} {
    if {[dict size $gains] < 2} {
        error "ripple needs two gains or more"
    }
    set values {}
    dict for {frequency gain} $gains {
        lappend values [number "gain at $frequency Hz" $gain]
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# Return the gain in dB of one tone, read from a record of samples periods
proc model::gain_db {folder params code frequency amplitude {samples 100}} {
    variable settle_periods
    set components [list $frequency $amplitude]
    return [lindex [component_gains [run $folder gain$code $params $code $components $settle_periods $samples] \
        $components] 0]
}

# Return THD in dB of samples at the output rate for an input tone, harmonics 2 to last
proc model::thd_db {samples frequency {last 5}} {
    variable output_rate
    return [tones::thd_db $samples $output_rate $frequency $last]
}

# Start the THD run at one code: 1 MHz at 0.4 V differential peak, 200 samples
proc model::start_thd {folder params code} {
    variable full_scale
    variable settle_periods
    return [start $folder thd$code $params $code [list 1e6 $full_scale] $settle_periods 200]
}

# Return THD in dB at 1 MHz and 0.8 Vpp differential at one code
proc model::thd {folder params code} {
    return [thd_db [finish [start_thd $folder $params $code]] 1e6]
}
