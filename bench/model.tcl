# Model bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench model_blocks.tcl]
source [file join $root tcl model.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tcl response.tcl]

foreach name {DIR HEADER NETLIST CORNER} {
    if {![info exists env(SIGNOFF_$name)]} {
        puts stderr "SIGNOFF_$name is not set: run this bench through signoff"
        exit 2
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]
set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : "nominal"}]
puts "model bench at $env(SIGNOFF_CORNER), seed $seed"

# Return the trim criterion of the model at each listed code: gain at 2.5 MHz less gain
# at 0.5 MHz, from one passband record a code
proc model_criterion {codes} {
    global folder params passbands
    set answers {}
    dict for {code gains} [model::passbands [file join $folder model] $params $codes] {
        dict set passbands $code $gains
        set flat [expr {[dict get $gains 2500000.0] - [dict get $gains 500000.0]}]
        puts [format "model code %d: gain at 0.5 MHz %.4f dB, at 2.5 MHz %.4f dB, ripple %.4f dB" $code \
            [dict get $gains 500000.0] [dict get $gains 2500000.0] [model::ripple $gains]]
        dict set answers $code $flat
    }
    return $answers
}

# Return a dict of input frequency and gain in dB from 0 to 15 MHz in 0.1 MHz steps, in
# three records whose tones fold onto distinct bins. The tones at 5, 10 and 15 MHz are
# left out, because they fold onto the Nyquist bin or onto DC, where no gain can be read.
proc model_response {code} {
    global folder params
    set amplitude [expr {$model::full_scale * pow(10, -12 / 20.0) / 51}]
    set started {}
    foreach band {0 1 2} {
        set components {}
        for {set i 0} {$i <= 50} {incr i} {
            set step [expr {$band * 50 + $i}]
            if {$step > 0 && $step % 50 == 0} continue
            lappend components [expr {$step * 0.1e6}] $amplitude
        }
        lappend started [list $components [model::start [file join $folder model] response$band $params $code \
            $components $model::settle_periods 100]]
    }
    set result {}
    foreach run $started {
        lassign $run components handle
        foreach {frequency amplitude} $components gain [model::component_gains [model::finish $handle] $components] {
            dict set result $frequency $gain
        }
    }
    return $result
}

# Run the blocks and write the model's parameters
if {[catch {
    set blocks [model_blocks::run [file join $folder blocks]]
    set params [dict get $blocks path]
    model::compile [file join $folder model]
} message]} {
    puts stderr "model bench: $message"
    exit 1
}

# Trim the model with the procedure of the transistor runs, from the ideal crossing
set passbands {}
if {[catch {
    set result [trim::search model_criterion [trim::start_code 0] [trim::model_slope] 8]
} message]} {
    puts stderr "model bench: trim search failed: $message"
    exit 1
}
set code [dict get $result code]
puts [dict get $result note]
puts "model trim code [dict get $result code], criterion [format %.4f [dict get $result flat_db]] dB"

# Read the ripple, the THD and the response at the picked code
if {[catch {
    set ripple [model::ripple [dict get $passbands $code]]
    set thd_started [model::start_thd [file join $folder model] $params $code]
    set response [model_response $code]
    set thd_samples [model::finish $thd_started]
    set thd [model::thd_db $thd_samples 1e6]
} message]} {
    puts stderr "model bench: $message"
    exit 1
}

# Write the response and the THD spectrum for the datasheet's curves
set channel [open [file join $folder response.txt] w]
puts $channel "# model response at $env(SIGNOFF_CORNER), code $code: input frequency (Hz), gain (dB)"
dict for {frequency gain} $response {
    puts $channel [format "%.6e %.4f" $frequency $gain]
}
close $channel
set channel [open [file join $folder spectrum.txt] w]
puts $channel "# model output spectrum at $env(SIGNOFF_CORNER), code $code, 1 MHz at 0.4 V differential peak: frequency (Hz), level (dB relative to the fundamental)"
set count [llength $thd_samples]
set fundamental [lindex [tones::tone $thd_samples $model::output_rate 1e6] 0]
for {set bin 1} {2 * $bin <= $count} {incr bin} {
    set frequency [expr {$bin * $model::output_rate / $count}]
    set level [lindex [tones::tone $thd_samples $model::output_rate $frequency] 0]
    puts $channel [format "%.6e %.2f" $frequency [expr {$level > 0 ? 20 * log10($level / $fundamental) : -400.0}]]
}
close $channel

puts [format "model gain at 1 MHz %.4f dB (ideal %.4f dB at code %d)" [dict get $passbands $code 1000000.0] \
    [response::gain_db $units::numerator $units::cfs $units::cw $units::cd0 \
        [expr {$units::cd1_fixed + $units::cd1_step * $code}] $units::cd2 1e6] $code]
puts "code = $code"
puts [format "ripple_db = %.4f" $ripple]
puts [format "thd_db = %.2f" $thd]
