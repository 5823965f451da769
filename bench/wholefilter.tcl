# Whole-filter transient runs

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl tones.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tcl response.tcl]
source [file join $root tcl units.tcl]
source [file join $root tcl power.tcl]
source [file join $root tcl model.tcl]

set mode [lindex $argv 0]
foreach name {DIR HEADER NETLIST VDD VDDD CORNER} {
    if {![info exists env(SIGNOFF_$name)]} {
        puts stderr "SIGNOFF_$name is not set: run this bench through signoff"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
set vddd $env(SIGNOFF_VDDD)

# Take the clock duty in percent from the corner's duty parameter, 50 without one
set clock_duty 50
if {[info exists env(SIGNOFF_DUTY)]} {
    set clock_duty $env(SIGNOFF_DUTY)
    if {![string is double -strict $clock_duty] || $clock_duty <= 0 || $clock_duty >= 100} {
        puts stderr "clock duty '$clock_duty' is not a percentage"
        exit 2
    }
}
puts "clock duty $clock_duty %"

# Timing of every run
set clock_period [expr {100e-9 / 3}]
set output_rate 10e6
set reset_release 200e-9
set sample_delay 10e-9
set full_scale 0.4

# Settle-in from reset release to the first held sample, per figure. Every tone starts
# at reset release and its start transient dies with the recursion's poles, by 0.53
# (-5.5 dB) a period. Each figure waits until the ideal filter's start error, read over
# the figure's own record, stays under the figure's resolution for three periods
# running: 0.01 dB of gain, 0.005 dB on each trim tone (0.01 dB on the criterion) and
# 0.1 dB on the worst alias. At code 2 that is 7 periods for gain and for the trim and
# 9 for alias. The circuit runs four periods behind the ideal filter: in a tt run at
# code 2 with a 40-sample trim record, each tone read within 0.002 dB of its value
# after 2 us from a settle-in of 1.1 us on, but 0.006 dB off at 1.0 us and 0.013 dB off
# at 0.9 us. Four periods are added, so the first sample comes after 1.1, 1.1 and 1.3 us.
set pipeline_periods 4

# The THD record waits until the ideal filter's start transient, read on the bins of
# harmonics 2 to 4, has stayed under -90 dB of the fundamental for three periods
# running, four periods of circuit delay added. A start residue 30 dB under a harmonic
# at the -60 dB stretch limit moves that harmonic by 0.3 dB at most. The transient falls
# by 5.5 dB a period, so this takes 14 periods at codes 2 and 3, where the gain alone
# takes 7.
set distortion_level_db -90
set distortion_orders {2 3 4}

# The transistor criterion crosses zero 1.4 to 1.6 codes above the ideal one (1.35): at
# codes 2.71, 2.75 and 2.94 at tt, ss_cold and ff_hot in the clean-clone CI run of
# 23 December 2026. Starting there saves a whole-filter run a corner.
set trim_shift 1.5

# Step along the transistors' slope of the criterion, not the ideal response's. The
# clean-clone CI run at commit afc240c read -0.0139 and +0.0109 dB at codes 2 and 3 at tt,
# 0.0248 dB a code, where the ideal criterion rises by 0.021 dB a code there and 0.0197 on
# average. From code 3 alone the ideal slope put the crossing at code 2.45 and cost a
# second run; the interpolated crossing was 2.56, and code 3 was kept.
set trim_slope 0.0248

# Return the settle-in in seconds for tone groups read from count samples at a code
proc settle_in {code groups count resolution_db {centred 0}} {
    global pipeline_periods
    set periods [response::settle_periods $code $groups $count $resolution_db $centred]
    return [expr {($periods + $pipeline_periods) * 100e-9}]
}

# Return the settle-in in seconds for a distortion reading of a tone from count samples
proc distortion_settle_in {code frequency count} {
    global pipeline_periods distortion_level_db distortion_orders
    set periods [response::harmonic_settle_periods $code $frequency $count $distortion_orders $distortion_level_db]
    return [expr {($periods + $pipeline_periods) * 100e-9}]
}

# Return the initial conditions that hold the nodes of the reset state at the operating
# point. The co-simulated sequencer has not run there, so every one of its outputs reads
# 0: the switches are open and rec_rst is low, though the sequencer raises rec_rst at the
# first clock edge and holds it through reset. The reset drives of both OTAs are held at
# their reset levels, downstream of rec_rst, because a hold on rec_rst itself fights the
# bridge's ideal source and moves nothing. The capacitor plates that only open switches
# reach are held at vcm, except the recursion OTA's CMFB refresh capacitors, whose
# extracted nodes are named after device terminals, and the bottoms of the summing
# output's compensation plates, which phase B grounds. ngspice releases the holds when the
# transient starts.
proc held_nodes {} {
    set held [list xdut.xsummer.sum_pre {vddd} xdut.xsummer.sum_preb 0 xdut.xrec.rst {vddd} xdut.xrec.rstb 0 \
        xdut.sump 0.9 xdut.sumn 0.9 xdut.xsummer.comp_p 0 xdut.xsummer.comp_n 0]

    # Numerator copies
    for {set branch 0} {$branch < 3} {incr branch} {
        for {set copy 0} {$copy < [model::copies $branch]} {incr copy} {
            foreach plate {tp bp tn bn} {
                lappend held xdut.xnum.b$branch$plate$copy 0.9
            }
        }
    }

    # Recursion capacitors between their switches
    foreach plate {cwt cwb cet ceb d2at d2ab d2bt d2bb} {
        foreach side {p n} {
            lappend held xdut.xrec.${plate}_$side 0.9
        }
    }

    # Summing OTA's CMFB refresh capacitors
    foreach plate {cmfsa outa_p outa_n cmfsb outb_p outb_n} {
        lappend held xdut.xsummer.xsum.$plate 0.9
    }

    set lines {}
    foreach {node value} $held {
        lappend lines ".ic v($node)=$value"
    }
    return $lines
}

# Return the deck of one run
proc deck {name code components settle periods {waves {}}} {
    global root env clock_period reset_release vddd

    # End at the end of the record's last period. The free-running sequencer lets
    # clk_adc fall 44 ns into each period after the settle-in, so the last sample is read
    # 46 ns before the end; a clock that fell later would leave a sample short, which
    # fails the run. The supply currents are averaged over the record's whole periods.
    set stop [expr {$reset_release + $settle + $periods * 100e-9}]
    set lines [list "* whole filter, $name at $env(SIGNOFF_CORNER)"]
    lappend lines ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\""
    foreach level {numerator summing decim} {
        lappend lines ".include \"[file join $root spice $level.spice]\""
    }
    lappend lines ".include \"[file join $root build flow seq_phases.spice]\""
    # ngspice lowers the case of a .model line, so the compiled sequencer is copied
    # into the run folder and named there without a path
    lappend lines ".model seq_core_model d_cosim simulation=\"ivlng\" sim_args=\[\"seq_core.vvp\"\] delay=1e-12"
    # KLU solves the whole-filter matrix about 15 % faster than the default solver; one thread a run.
    # Raise the charge tolerance of the time-step control from 1e-14 to 1e-13 C, because the
    # kit cells of the phase generator hold internal nodes of a few fF whose edges otherwise
    # set the time step: the filter run at tt took 14.1 in place of about 25 CPU-minutes, with
    # its gain 0.0004 dB and its power 0.0005 mW apart.
    lappend lines ".option reltol=1e-3 klu num_threads=1 chgtol=1e-13" {*}[held_nodes]
    lappend lines "" "xdut vinp vinn voutp voutn vcm ibias clk rst_n trim2 trim1 trim0 clk_adc vdda vssa vddd vssd decim"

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
    set high [expr {$clock_period * $::clock_duty / 100.0 - 0.2e-9}]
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
    set saved "v(hold_p) v(hold_n) v(clk_adc) v(voutp) v(voutn) vdda#branch vddd#branch vcm_source#branch"
    foreach wave $waves {
        append saved " $wave"
    }
    set window_start [expr {$reset_release + $settle}]
    lappend lines ".control" "save $saved" "tran 2n $stop"
    foreach {current source} {idda vdda iddd vddd icm vcm_source} {
        lappend lines "meas tran $current avg i($source) from=$window_start to=$stop"
    }
    lappend lines "print idda iddd icm"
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
    file copy -force [file join $root build seq seq_core.vvp] [file join $run seq_core.vvp]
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
    logs::check_run $text $name $log
    puts "finished run $name"
    flush stdout
    return $text
}

# Return the held output samples and the output common mode at the ADC's instants
proc held_samples {name settle periods} {
    global folder reset_release sample_delay vddd
    lassign [tones::read_wrdata [file join $folder $name held.txt] {1 2 3}] times held clock common
    set instants [tones::adc_instants $times $clock [expr {$vddd / 2}] [expr {$reset_release + $settle}] \
        $sample_delay $periods]
    return [list [tones::sample_at $times $held $instants] [tones::sample_at $times $common $instants]]
}

# Return the gain in dB of each listed tone in a run
proc run_gains {name settle periods components} {
    global output_rate
    lassign [held_samples $name $settle $periods] samples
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
    set settles {}
    foreach code $codes {
        set settle [settle_in $code {{0.5e6} {2.5e6}} 20 0.005]
        lappend settles $settle
        lappend started [start code$code [deck "trim code $code" $code $components $settle 20]]
    }
    set answers {}
    foreach run $started code $codes settle $settles {
        finish $run
        lassign [run_gains code$code $settle 20 $components] low high
        set flat [expr {$high - $low}]
        puts [format "code %d: gain at 0.5 MHz %.4f dB, at 2.5 MHz %.4f dB" $code $low $high]
        dict set answers $code $flat
    }
    return $answers
}

switch -- $mode {
    filter {
        # Run at the code that the trim predicts, at full scale. Harmonics 2 to 4 of 1 MHz
        # fall on bins 2 to 4 of a 10-sample record, each on its own.
        set code [trim::start_code $trim_shift]
        set amplitude $full_scale
        set components [list 1e6 $amplitude]
        set samples_count 10
        set settle [expr {max([settle_in $code {{1e6}} $samples_count 0.01], \
            [distortion_settle_in $code 1e6 $samples_count])}]
        puts [format "trim code %d from the trim's prediction, settle-in %.1f us" $code [expr {$settle * 1e6}]]
        set waves {v(xdut.sump) v(xdut.sumn) v(xdut.wp) v(xdut.wn) v(voutp) v(voutn) v(vcm) v(xdut.pa_e) v(xdut.pb_e) v(clk_adc)}
        set text [finish [start tone [deck "1 MHz tone at code $code" $code $components $settle $samples_count $waves]]]
        lassign [held_samples tone $settle $samples_count] samples common
        set gain [tones::gain_db $samples $output_rate 1e6 $amplitude]
        set thd [tones::thd_db $samples $output_rate 1e6 [lindex $distortion_orders end]]
        set worst_common 0.0
        foreach value $common {
            set worst_common [expr {max($worst_common, abs($value - 0.9))}]
        }
        set power [power::filter_mw $text $env(SIGNOFF_VDD) $vddd 0.9]

        # Print each harmonic against the fundamental
        set fundamental [lindex [tones::tone $samples $output_rate 1e6] 0]
        foreach order $distortion_orders {
            set level [lindex [tones::tone $samples $output_rate [tones::fold [expr {$order * 1e6}] $output_rate]] 0]
            puts [format "harmonic %d: %.2f dB" $order [expr {$level > 0 ? 20 * log10($level / $fundamental) : -400.0}]]
        }
        puts "trim code $code, 1 MHz tone at [format %.3f $amplitude] V differential peak"
        puts [format "gain_db = %.4f" $gain]
        puts [format "thd_db = %.2f" $thd]
        puts [format "power_mw = %.4f" $power]
        puts [format "output_cm_error_mv = %.2f" [expr {$worst_common * 1e3}]]

        # Run the model at the same corner, seed, code and amplitude from its own block runs
        source [file join $root bench model_blocks.tcl]
        set blocks [model_blocks::run [file join $folder blocks]]
        model::compile [file join $folder model]
        set model_gain [model::gain_db [file join $folder model] [dict get $blocks path] $code 1e6 $amplitude]
        puts [format "model gain at 1 MHz %.4f dB at code %d, %.3f V differential peak" $model_gain $code $amplitude]
        puts [format "agree_db = %.4f" [expr {$model_gain - $gain}]]
    }
    trim {
        # Start at the ideal criterion's zero crossing moved by the transistors' shift and
        # step along the transistors' slope: one run where the start code holds the
        # crossing, two or three where it does not. The runs that straddle zero set the pick.
        # A neighbour that the slope puts less than 0.001 dB nearer zero is not run: the two
        # codes' flatness then differs by under a 600th of the 0.6 dB limit, and the run
        # would cost about 17 CPU-minutes (the tt crossing lies at code 2.50).
        set first [trim::start_code $trim_shift]
        set slope $trim_slope
        set result [trim::search trim_measure $first $slope 3 0.001]
        puts [format "slope %.4f dB a code, start code %d; codes run: %s" $slope $first [dict keys [dict get $result measured]]]
        puts [dict get $result note]
        puts "code = [dict get $result code]"
        puts [format "flat_db = %.4f" [dict get $result flat_db]]
    }
    alias {
        # Put the tones on the peaks of the ideal stopband response in one short record, at
        # the code that the trim predicts
        set code [trim::start_code $trim_shift]
        puts "trim code $code from the trim's prediction"
        set samples_count $response::alias_samples
        set spread [response::alias_tones]
        set amplitude [expr {$full_scale / [llength $spread]}]
        set components {}
        foreach frequency $spread {
            lappend components $frequency $amplitude
        }
        set settle [settle_in $code [list $spread] $samples_count 0.1 1]
        puts [format "tones %s MHz at %.3f V each, settle-in %.1f us" [lmap frequency $spread {format %.3f [expr {$frequency / 1e6}]}] \
            $amplitude [expr {$settle * 1e6}]]
        set text [finish [start spread [deck "alias tones" $code $components $settle $samples_count]]]
        lassign [held_samples spread $settle $samples_count] samples
        lassign [tones::worst_alias $samples $output_rate $spread $amplitude] worst worst_frequency
        foreach frequency $spread {
            puts [format "%.3f MHz: %.2f dB" [expr {$frequency / 1e6}] \
                [tones::gain_db [tones::remove_mean $samples] $output_rate [tones::fold $frequency $output_rate] $amplitude]]
        }
        puts [format "worst %.2f dB at %.3f MHz" $worst [expr {$worst_frequency / 1e6}]]
        puts [format "power_mw = %.4f" [power::filter_mw $text $env(SIGNOFF_VDD) $vddd 0.9]]
        puts [format "alias_db = %.3f" $worst]
    }
    default {
        puts stderr "usage: tclsh bench/wholefilter.tcl filter|trim|alias"
        exit 2
    }
}
