# Whole-filter transient runs

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl tones.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tcl response.tcl]
source [file join $root tcl units.tcl]

set mode [lindex $argv 0]
foreach name {DIR HEADER NETLIST PROCESS VDDD CORNER} {
    if {![info exists env(SIGNOFF_$name)]} {
        puts stderr "SIGNOFF_$name is not set: run this bench through signoff"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
set vddd $env(SIGNOFF_VDDD)
set delay_corner [dict get {tt tt ss ss ff ff sf tt fs tt} $env(SIGNOFF_PROCESS)]

# Timing of every run
set clock_period [expr {100e-9 / 3}]
set output_rate 10e6
set reset_release 200e-9
# Time from reset release to the first measured sample. The numerator starts sampling at
# reset release, and the recursion's poles lie at 0.54 a period, so a tone's start dies
# to 0.3 % of a passband output in the measurement window. For the alias tones 0.5 us
# was too short: the 7.5 MHz tone alone read -38.3 dB at tt, where 1.3 us gave -69.2 dB.
# The OTAs leave reset with their common mode near the operating point.
set discard 1.0e-6
set sample_delay 10e-9
set full_scale 0.4

# Return the deck of one run
proc deck {name code components periods {waves {}}} {
    global root env clock_period reset_release discard delay_corner vddd
    set stop [expr {$reset_release + $discard + ($periods + 2) * 100e-9}]
    set lines [list "* whole filter, $name at $env(SIGNOFF_CORNER)"]
    lappend lines ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\""
    foreach level {numerator recursion decim} {
        lappend lines ".include \"[file join $root spice $level.spice]\""
    }
    # ngspice lowers the case of a .model line, so the compiled sequencer is copied
    # into the run folder and named there without a path
    lappend lines ".model decim_seq_model d_cosim simulation=\"ivlng\" sim_args=\[\"decim_seq.vvp\" \"+corner_$delay_corner\"\] delay=1e-12"
    # KLU solves the whole-filter matrix about 15 % faster than the default solver; one thread a run
    lappend lines ".option reltol=1e-3 klu num_threads=1" "" "xdut vinp vinn voutp voutn vcm ibias clk rst_n trim2 trim1 trim0 clk_adc vdda vssa vddd vssd decim"

    # Supplies, bias and reference
    lappend lines "vdda vdda 0 {vdd}" "vssa vssa 0 0" "vddd vddd 0 {vddd}" "vssd vssd 0 0"
    lappend lines "ibias vdda ibias 20u"
    lappend lines "vcm_source vcm_source 0 0.9" "rcm vcm_source vcm 50" "ccm vcm 0 100p"

    # Differential input from 100 ohm and 1 pF a side
    set positive 0.9
    set negative 0.9
    set node_p inp_0
    set node_n inn_0
    lappend lines "vinp_dc inp_0 0 0.9" "vinn_dc inn_0 0 0.9"
    set index 0
    foreach {frequency amplitude} $components {
        incr index
        set half [expr {$amplitude / 2.0}]
        lappend lines "vinp_$index inp_$index $node_p sin(0 $half $frequency $reset_release)"
        lappend lines "vinn_$index inn_$index $node_n sin(0 -$half $frequency $reset_release)"
        set node_p inp_$index
        set node_n inn_$index
    }
    lappend lines "rinp $node_p vinp 100" "cinp vinp 0 1p" "rinn $node_n vinn 100" "cinn vinn 0 1p"

    # Clock, reset and trim code
    set high [expr {$clock_period / 2 - 0.2e-9}]
    lappend lines "vclk clk 0 pulse(0 {vddd} 10n 0.2n 0.2n $high $clock_period)"
    lappend lines "vrst rst_n 0 pwl(0 0 $reset_release 0 [expr {$reset_release + 0.2e-9}] {vddd})"
    foreach bit {0 1 2} {
        lappend lines "vtrim$bit trim$bit 0 [expr {(($code >> $bit) & 1) ? {{vddd}} : 0}]"
    }

    # ADC: 2 ns from its clock pin to its sampling switch, 0.5 pF of kit MIM a side. The
    # switch is a bench element of 100 ohm with no charge injection and no dead zone, so the
    # held samples are the filter's output: a kit gate pair (lvt 8/16 um) read the tt gain
    # 0.44 dB high through its signal-dependent charge injection, and a standard pair of
    # 4/8 um is 240 kohm at 0.9 V at ss, -40 C, 1.62 V and tracks too slowly there.
    lappend lines "aadc_in \[clk_adc\] \[adc_clock\] adc_in" "aadc_delay adc_clock adc_late adc_delay"
    lappend lines "aadc_out \[adc_late\] \[adc_on\] adc_out"
    lappend lines ".model adc_in adc_bridge(in_low=[expr {$vddd / 2}] in_high=[expr {$vddd / 2}] rise_delay=1e-12 fall_delay=1e-12)"
    lappend lines ".model adc_delay d_buffer(rise_delay=2n fall_delay=2n)"
    lappend lines ".model adc_out dac_bridge(out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)"
    lappend lines ".model adc_switch sw(vt=[expr {$vddd / 2}] vh=0 ron=100 roff=1e12)"
    foreach side {p n} {
        lappend lines "sadc_$side hold_$side vout$side adc_on 0 adc_switch"
        lappend lines "xadc_c$side hold_$side 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1"
    }

    # Run and write the held samples and the ADC clock
    set saved "v(hold_p) v(hold_n) v(clk_adc) v(voutp) v(voutn) vdda#branch vddd#branch"
    foreach wave $waves {
        append saved " $wave"
    }
    set window_start [expr {$reset_release + $discard}]
    lappend lines ".control" "save $saved" "tran 2n $stop"
    lappend lines "meas tran idda avg i(vdda) from=$window_start to=$stop"
    lappend lines "meas tran iddd avg i(vddd) from=$window_start to=$stop"
    lappend lines "print idda iddd"
    lappend lines "wrdata held.txt v(hold_p)-v(hold_n) v(clk_adc) (v(voutp)+v(voutn))/2"
    if {[llength $waves] > 0} {
        lappend lines "wrdata waves.txt $waves"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Start ngspice on a run's deck in its own folder
proc start {name text} {
    global folder root
    set run [file join $folder $name]
    file mkdir $run
    file copy -force [file join $root build seq decim_seq.vvp] [file join $run decim_seq.vvp]
    set path [file join $run deck.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    puts "starting run $name"
    flush stdout
    set previous [pwd]
    cd $run
    set pipe [open |[list sh -c "exec ngspice -b deck.sp > run.log 2>&1"] r]
    cd $previous
    return [list $name $pipe]
}

# Wait for a run and return its log text, failing on any simulator error
proc finish {started} {
    global folder
    lassign $started name pipe
    set status [catch {close $pipe} message]
    set log [file join $folder $name run.log]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice run $name failed: $message (see $log)"
    }

    # Drop the Icarus shim's notes of a rejected time step, which it survives
    set reversals [regexp -all -line {^Error: time reversal \(.*\) in Icarus Shim VPI!$} $text]
    regsub -all -line {^Error: time reversal \(.*\) in Icarus Shim VPI!$} $text {} text
    if {$reversals > 0} {
        puts "run $name: the Icarus shim saw $reversals rejected time steps"
    }
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\b} {Timestep too small} {simulation\(s\) aborted} {(?m)^\s*error:} {Unable to open input file} {mismatched XSPICE/co-simulator}} {
        if {[regexp -- $pattern $text match]} {
            error "ngspice run $name printed '$match' (see $log)"
        }
    }
    puts "finished run $name"
    flush stdout
    return $text
}

# Read one measured value from a run's log
proc logged {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no value of $name in the log"
    }
    return $value
}

# Return the held output samples after the discarded start
proc held_samples {name periods} {
    global folder reset_release discard sample_delay vddd
    lassign [tones::read_wrdata [file join $folder $name held.txt] {1 2 3}] times held clock common

    # Find the ADC clock's falling edges, where the ADC samples
    set threshold [expr {$vddd / 2}]
    set instants {}
    set previous [lindex $clock 0]
    foreach time $times value $clock {
        if {$previous >= $threshold && $value < $threshold && $time > $reset_release + $discard} {
            lappend instants [expr {$time + $sample_delay}]
        }
        set previous $value
    }
    if {[llength $instants] < $periods} {
        error "run $name has [llength $instants] ADC samples, $periods needed"
    }
    set instants [lrange $instants 0 [expr {$periods - 1}]]
    return [list [tones::sample_at $times $held $instants] [tones::sample_at $times $common $instants]]
}

# Return the gain in dB of each listed tone in a run
proc run_gains {name periods components} {
    global output_rate
    lassign [held_samples $name $periods] samples
    set gains {}
    foreach {frequency amplitude} $components {
        lappend gains [tones::gain_db $samples $output_rate [tones::fold $frequency $output_rate] $amplitude]
    }
    return $gains
}

# Run the trim tones at each listed code, side by side
proc trim_measure {codes} {
    global full_scale
    set amplitude [expr {$full_scale * pow(10, -12 / 20.0)}]
    set components [list 0.5e6 $amplitude 2.5e6 $amplitude]
    set started {}
    foreach code $codes {
        lappend started [start code$code [deck "trim code $code" $code $components 20]]
    }
    set answers {}
    foreach run $started code $codes {
        finish $run
        lassign [run_gains code$code 20 $components] low high
        set flat [expr {$high - $low}]
        puts [format "code %d: gain at 0.5 MHz %.4f dB, at 2.5 MHz %.4f dB" $code $low $high]
        dict set answers $code $flat
    }
    return $answers
}

switch -- $mode {
    filter {
        set code 2
        set amplitude [expr {$full_scale / 2}]
        set components [list 1e6 $amplitude]
        set waves {v(xdut.sump) v(xdut.sumn) v(xdut.wp) v(xdut.wn) v(voutp) v(voutn) v(vcm) v(xdut.pa_e) v(xdut.pb_e) v(clk_adc)}
        set text [finish [start tone [deck "1 MHz tone at code $code" $code $components 10 $waves]]]
        lassign [held_samples tone 10] samples common
        set gain [tones::gain_db $samples $output_rate 1e6 $amplitude]
        set worst_common 0.0
        foreach value $common {
            set worst_common [expr {max($worst_common, abs($value - 0.9))}]
        }
        set power [expr {-([logged $text idda] * $env(SIGNOFF_VDD) + [logged $text iddd] * $vddd) * 1e3}]
        puts "trim code $code, 1 MHz tone at [format %.3f $amplitude] V differential peak"
        puts [format "gain_db = %.4f" $gain]
        puts [format "power_mw = %.4f" $power]
        puts [format "output_cm_error_mv = %.2f" [expr {$worst_common * 1e3}]]
    }
    trim {
        # Start at code 2, nearest the crossings that codes 0 and 7 gave at the three
        # corners (1.85 to 3.25), and step along the ideal response's slope of the
        # criterion: one run where the start code holds the crossing, two or three where
        # it does not. The criterion bends (about 0.028 dB a code below code 3 and 0.016
        # above it), so the runs that straddle zero set the pick.
        set slope [trim::model_slope]
        set result [trim::search trim_measure 2 $slope 3]
        puts [format "model slope %.4f dB a code; codes run: %s" $slope [dict keys [dict get $result measured]]]
        puts [dict get $result note]
        puts "code = [dict get $result code]"
        puts [format "flat_db = %.4f" [dict get $result flat_db]]
    }
    alias {
        # Put five tones on distinct 0.5 MHz alias bins, none on DC, in a 2 us record
        set spread {12.5e6 8.0e6 11.5e6 9.0e6 10.5e6}
        set amplitude [expr {$full_scale / [llength $spread]}]
        set components {}
        foreach frequency $spread {
            lappend components $frequency $amplitude
        }
        set lone_amplitude [expr {$full_scale / 2}]
        set runs [list [start spread [deck "five alias tones" 2 $components 20]] \
            [start lone [deck "7.5 MHz alone" 2 [list 7.5e6 $lone_amplitude] 8]]]
        foreach run $runs {
            finish $run
        }
        lassign [held_samples spread 20] samples
        lassign [tones::worst_alias $samples $output_rate $spread $amplitude] worst worst_frequency
        lassign [held_samples lone 8] samples
        lassign [tones::worst_alias $samples $output_rate {7.5e6} $lone_amplitude] lone
        puts [format "five tones: worst %.2f dB at %.2f MHz; 7.5 MHz alone: %.2f dB" $worst [expr {$worst_frequency / 1e6}] $lone]
        puts [format "alias_db = %.3f" [expr {max($worst, $lone)}]]
    }
    default {
        puts stderr "usage: tclsh bench/wholefilter.tcl filter|trim|alias"
        exit 2
    }
}
