# Real-number model tests

package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl model.tcl]
source [file join $here .. tcl response.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Make samples of a sum of sines at the output rate
proc sines {count components} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        foreach {amplitude frequency phase} $components {
            set value [expr {$value + $amplitude * sin(2 * $pi * $frequency * $n / 10e6 + $phase * $pi / 180)}]
        }
        lappend samples $value
    }
    return $samples
}

proc ideal_db {code frequency} {
    response::gain_db $units::numerator $units::cfs $units::cw $units::cd0 \
        [expr {$units::cd1_fixed + $units::cd1_step * $code}] $units::cd2 $frequency
}

# Compile once and write the parameter files
set folder [file join $here .. build tests model]
file delete -force $folder
puts "model tests: compiling the model in $folder"
model::compile $folder
set ideal [model::write_params [file join $folder ideal.params] {title "Ideal parameters"}]
set double_fs [model::write_params [file join $folder double_fs.params] {scale {fs 2.0}}]
set compressing_cubic 0.005
set compressing [model::write_params [file join $folder compressing.params] \
    [dict create ota [model::cubic_table 1e7 $compressing_cubic 1.2 81]]]

# Copy the ideal file with each line that matches pattern replaced by replacement
proc variant {name pattern replacement} {
    global folder ideal
    set channel [open $ideal r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set changed {}
    foreach line $lines {
        if {[regexp -- $pattern $line]} {
            if {$replacement ne "-"} {
                lappend changed [regsub -- $pattern $line $replacement]
            }
        } else {
            lappend changed $line
        }
    }
    set path [file join $folder $name.params]
    set channel [open $path w]
    puts $channel [join $changed \n]
    close $channel
    return $path
}

# Return the error text of a short run on a parameter file, or "ran"
proc run_error {params} {
    global folder
    if {[catch {model::run $folder check $params 0 {1e6 0.1} 1 4} message]} {
        return $message
    }
    return ran
}

# Hand figure of HD3 for vin = vout/A + c vout^3 with A large and no parasitics, from the
# cubic terms of the two charge balances at code 0: in the summing node
# w = w_ideal - (C_FS + 98 Cu)/C_FS c w^3, and in the recursion node
# C_D0 y[m] = C_W w - C_D1 y[m-1] - C_D2 y[m-2] - c (C_tot y[m]^3 - C_D0 y[m-1]^3)
proc hand_thd_db {cubic amplitude frequency} {
    set pi [expr {acos(-1.0)}]
    set scale [expr {1.0 / $units::cfs}]
    set taps [lmap count $units::numerator {expr {$count * $scale}}]
    set omega [expr {2 * $pi * $frequency / 30e6}]
    set d1 [expr {double($units::cd1_fixed) / $units::cd0}]
    set d2 [expr {double($units::cd2) / $units::cd0}]
    set g [expr {double($units::cw) / $units::cd0}]
    set summing [expr {($units::cfs + [tcl::mathop::+ {*}$units::numerator]) / double($units::cfs)}]
    set total [expr {$units::cd0 + $units::cw + $units::cd0 + $units::cd1_fixed + $units::cd2}]

    # Complex helpers on {re im}
    set multiply {{a b} {list [expr {[lindex $a 0] * [lindex $b 0] - [lindex $a 1] * [lindex $b 1]}] \
        [expr {[lindex $a 0] * [lindex $b 1] + [lindex $a 1] * [lindex $b 0]}]}}
    set divide {{a b} {set m [expr {[lindex $b 0] ** 2 + [lindex $b 1] ** 2}]
        list [expr {([lindex $a 0] * [lindex $b 0] + [lindex $a 1] * [lindex $b 1]) / $m}] \
        [expr {([lindex $a 1] * [lindex $b 0] - [lindex $a 0] * [lindex $b 1]) / $m}]}}
    set scaled {{a k} {list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]}}
    set cube {{multiply a} {apply $multiply [apply $multiply $a $a] $a}}

    # Fundamental of w and y, and the recursion's denominator at 1 and 3 times the tone
    set w [apply $scaled [response::poly $taps $omega] $amplitude]
    set y [apply $divide [apply $scaled $w $g] [response::poly [list 1.0 $d1 $d2] [expr {3 * $omega}]]]
    set third [expr {9 * $omega}]

    # Third harmonics: the summing error through the recursion, and the recursion's own
    set from_summing [apply $scaled [apply $cube $multiply $w] [expr {-$g * $summing * $cubic / 4.0}]]
    set own [apply $multiply [apply $cube $multiply $y] \
        [apply $scaled [response::poly [list $total [expr {-$units::cd0}]] $third] [expr {-$cubic / 4.0 / $units::cd0}]]]
    set sum [list [expr {[lindex $from_summing 0] + [lindex $own 0]}] [expr {[lindex $from_summing 1] + [lindex $own 1]}]]
    set harmonic [apply $divide $sum [response::poly [list 1.0 $d1 $d2] $third]]
    return [expr {20 * log10(hypot(
        [lindex $harmonic 0], [lindex $harmonic 1]) / hypot([lindex $y 0], [lindex $y 1]))}]
}

# Measures on known samples

test model-ripple-rising "ripple is the highest less the lowest gain, lowest first" -body {
    near [model::ripple {0 -0.10 1e6 0.05 2e6 0.30 2.5e6 0.12}] 0.40 1e-12
} -result 1

test model-ripple-falling "ripple is the highest less the lowest gain, highest first" -body {
    near [model::ripple {0 0.30 1e6 0.05 2e6 -0.10 2.5e6 0.12}] 0.40 1e-12
} -result 1

test model-ripple-short "ripple of one gain fails" -body {
    model::ripple {0 0.1}
} -returnCodes error -result "ripple needs two gains or more"

test model-ripple-garbled "a gain that is not a number fails" -body {
    model::ripple {0 0.1 1e6 x}
} -returnCodes error -match glob -result "gain at 1e6 Hz is not a number*"

test model-thd-known "harmonics at -46 and -50 dB of a 1 MHz tone give -44.54 dB" -body {
    set samples [sines 100 {0.4 1e6 0 0.002005 2e6 30 0.00126491 3e6 -70}]
    near [model::thd_db $samples 1e6] [expr {10 * log10(pow(10, -4.6) + pow(10, -5.0))}] 0.001
} -result 1

test model-thd-doubled "a harmonic twice as large reads 6.02 dB more" -body {
    set small [model::thd_db [sines 100 {0.4 1e6 0 0.001 4e6 10}] 1e6]
    set large [model::thd_db [sines 100 {0.4 1e6 0 0.002 4e6 10}] 1e6]
    near [expr {$large - $small}] 6.0206 0.001
} -result 1

test model-thd-nyquist "the fifth harmonic of 1 MHz on the Nyquist bin counts its sampled part" -body {
    near [model::thd_db [sines 100 {0.4 1e6 0 0.004 5e6 90}] 1e6] -40.0 0.001
} -result 1

test model-thd-folded "harmonics above 5 MHz are read where they fold, 4 MHz at 6 MHz" -body {
    near [model::thd_db [sines 100 {0.4 2e6 0 0.004 4e6 0}] 2e6 3] -40.0 0.001
} -result 1

test model-thd-onto-fundamental "a harmonic folding onto the fundamental fails" -body {
    model::thd_db [sines 100 {0.4 2.5e6 0}] 2.5e6 3
} -returnCodes error -match glob -result "harmonic 3 of * folds onto DC or the fundamental"

test model-component-gains "a tone at half its amplitude and a level at twice read -6.02 and +6.02 dB" -body {
    set samples [lmap value [sines 100 {0.05 1e6 20}] {expr {$value + 0.2}}]
    lassign [model::component_gains $samples {0 0.1 1e6 0.1}] level tone
    list [near $level 6.0206 1e-3] [near $tone -6.0206 1e-3]
} -result {1 1}

test model-component-same-bin "two components on one bin fail" -body {
    model::component_gains [sines 100 {0.1 1e6 0}] {1e6 0.1 9e6 0.1}
} -returnCodes error -match glob -result "two components fall on the bin*"

test model-held-garbled "a garbled held-sample line fails" -setup {
    set path [file join $folder garbled.held]
    set channel [open $path w]
    puts $channel "# test\n1e-6 0.1\n2e-6 0.1x"
    close $channel
} -body {
    model::read_held $path 2
} -returnCodes error -match glob -result "sample in * is not a number: 0.1x"

test model-held-short "a held-sample file short of its count fails" -setup {
    set path [file join $folder short.held]
    set channel [open $path w]
    puts $channel "1e-6 0.1\n2e-6 0.1"
    close $channel
} -body {
    model::read_held $path 3
} -returnCodes error -match glob -result "* holds 2 samples, 3 expected"

# Model runs

test model-ideal-response "ideal parameters give the ideal response at every code and passband frequency" -body {
    puts "model tests: ideal passbands at eight codes"
    set worst 0.0
    dict for {code gains} [model::passbands $folder $ideal {0 1 2 3 4 5 6 7}] {
        dict for {frequency gain} $gains {
            set worst [expr {max($worst, abs($gain - [ideal_db $code $frequency]))}]
        }
    }
    expr {$worst < 0.01 ? "within" : "off by $worst dB"}
} -result within

test model-ideal-1mhz "ideal parameters give the ideal gain at 1 MHz at code 2" -body {
    near [model::gain_db $folder $ideal 2 1e6 0.1] [ideal_db 2 1e6] 0.01
} -result 1

test model-double-fs "C_FS doubled on both sides gives 6.02 dB less" -body {
    set normal [model::gain_db $folder $ideal 2 1e6 0.1]
    set halved [model::gain_db $folder $double_fs 2 1e6 0.1]
    near [expr {$normal - $halved}] 6.0206 0.01
} -result 1

# Each summing node keeps its own charge and the OTA holds only their difference, so with
# 2F on the p side, F on the n side and C of copies, w = (C x / F)(3F + 2C)/(4F + 3C)
test model-one-side-fs "C_FS doubled on the p side alone gives 2.94 dB less" -setup {
    set path [model::write_params [file join $folder p_fs.params] {scale {fs_p 2.0}}]
} -body {
    set normal [model::gain_db $folder $ideal 2 1e6 0.1]
    set changed [model::gain_db $folder $path 2 1e6 0.1]
    set f $units::cfs
    set c [tcl::mathop::+ {*}$units::numerator]
    near [expr {$normal - $changed}] [expr {-20 * log10((3.0 * $f + 2 * $c) / (4.0 * $f + 3 * $c))}] 0.01
} -result 1

test model-thd-linear "a linear OTA table gives THD far under -90 dB" -body {
    expr {[model::thd $folder $ideal 0] < -90}
} -result 1

test model-thd-compressing "a cubic OTA table reads within 0.3 dB of the hand figure" -body {
    set hand [hand_thd_db $compressing_cubic 0.4 1e6]
    set measured [model::thd $folder $compressing 0]
    puts [format "model tests: THD %.2f dB, hand figure %.2f dB" $measured $hand]
    near $measured $hand 0.3
} -result 1

# A summing loop that slews 0.02 V/ns with 5 ns leaves part of a 0.43 V step at the end of
# phase A, a part that a delay of the law grows and a head start shrinks
test model-settle-delay "a delayed slew reads low and a head start reads high, in either order" -setup {
    foreach {name delay} {late 2e-9 early -2e-9 prompt 0} {
        set $name [model::write_params [file join $folder slew_$name.params] [list sum [list 5e-9 0.02e9 $delay]]]
    }
} -body {
    set levels {}
    foreach params [list $late $prompt $early] {
        lappend levels [lindex [model::component_gains [model::run $folder level $params 2 {0 0.4} 40 4] {0 0.4}] 0]
    }
    lassign $levels late_db prompt_db early_db
    list [expr {$late_db < $prompt_db - 0.001}] [expr {$early_db > $prompt_db + 0.001}]
} -result {1 1}

test model-settle-stalled "a delay longer than phase A leaves the summing output at its reset" -setup {
    set stalled [model::write_params [file join $folder stalled.params] {sum {10e-9 0.02e9 60e-9}}]
} -body {
    set samples [model::run $folder stalled $stalled 2 {0 0.4} 40 4]
    expr {[tcl::mathfunc::max {*}[lmap sample $samples {expr {abs($sample)}}]] < 1e-6}
} -result 1

# A bottom-plate switch of R0 (1 + k u^2) at u volts from vcm lags each side's sample by
# R0 C (1 + k x^2 / 4) x' for a differential input x, so a copy of q units adds
# R0 Cu^2 q^2 k A^3 w / 16 at three times the tone, and the numerator's sum of q^2 and
# the recursion then shape it
proc hand_track_thd_db {r0 k amplitude frequency code} {
    set pi [expr {acos(-1.0)}]
    set omega [expr {2 * $pi * $frequency / 30e6}]
    set squares [lmap q $units::numerator {expr {$q * $q}}]
    lassign [response::poly $squares [expr {3 * $omega}]] re3 im3
    lassign [response::poly $units::numerator $omega] re1 im1
    set at_w [expr {$r0 * $model::cu * $k * $amplitude * $amplitude * 2 * $pi * $frequency * hypot($re3, $im3) / (16 * hypot($re1, $im1))}]
    set cd1 [expr {$units::cd1_fixed + $units::cd1_step * $code}]
    lassign [response::poly [response::denominator $units::cd0 $cd1 $units::cd2] [expr {3 * $omega}]] dre3 dim3
    lassign [response::poly [response::denominator $units::cd0 $cd1 $units::cd2] $omega] dre1 dim1
    return [expr {20 * log10($at_w * hypot($dre1, $dim1) / hypot($dre3, $dim3))}]
}

# Return a switch table of r0 (1 + k u^2) from 0.6 to 1.2 V, in rising or falling order
proc curved_ron {r0 k {order rising}} {
    set points {}
    for {set i 0} {$i <= 60} {incr i} {
        set level [expr {0.6 + 0.01 * $i}]
        set point [list $level [expr {$r0 * (1 + $k * ($level - 0.9) ** 2)}]]
        set points [expr {$order eq "rising" ? [concat $points $point] : [concat $point $points]}]
    }
    return $points
}

test model-track-curved "a bottom-plate switch whose resistance grows away from vcm reads the hand figure" -setup {
    set flat {0.0 1e-3 1.8 1e-3}
    set curved [model::write_params [file join $folder curved.params] \
        [dict create ron [dict create s $flat m $flat l [curved_ron 1000 10]]]]
} -body {
    set hand [hand_track_thd_db 1000 10 0.4 1e6 0]
    set measured [model::thd $folder $curved 0]
    puts [format "model tests: THD %.2f dB from the track switches, hand figure %.2f dB" $measured $hand]
    near $measured $hand 0.5
} -result 1

test model-track-order "a switch table in falling order reads as in rising order" -setup {
    set flat {0.0 1e-3 1.8 1e-3}
    set falling [model::write_params [file join $folder falling.params] \
        [dict create ron [dict create s $flat m $flat l [curved_ron 1000 10 falling]]]]
} -body {
    near [model::thd $folder $falling 0] [model::thd $folder $curved 0] 0.01
} -result 1

test model-nominal "the typical parameters run, with gain within 0.1 dB of ideal and THD under -50 dB" -body {
    set nominal [file join $here cases model_nominal.params]
    set gain [model::gain_db $folder $nominal 1 1e6 0.1]
    set thd [model::thd $folder $nominal 1]
    list [near $gain [ideal_db 1 1e6] 0.1] [expr {$thd < -50}]
} -result {1 1}

# Parameter files that must stop the model

test model-params-missing "a missing parameter file stops the model" -body {
    catch {exec vvp -n [file join $folder decim_model_tb.vvp] +params=[file join $folder none.params] \
        +trim=0 +settle=1 +periods=1 +tones=none +out=none 2>@1} message
    string match "*cannot open*none.params*" $message
} -result 1

test model-params-garbled "a garbled number stops the model" -body {
    run_error [variant garbled {^cap fs p .*} "cap fs p 5.0e-12x"]
} -match glob -result "*line *: expected cap GROUP SIDE FARADS*"

test model-params-unknown "an unknown key stops the model" -body {
    run_error [variant unknown {^cap d0 n (.*)} {cap d1 n \1}]
} -match glob -result "*unknown capacitor*"

test model-params-incomplete "a missing copy stops the model" -body {
    run_error [variant incomplete {^cap num 1 13 n .*} -]
} -match glob -result "*has no cap num 1 13 n*"

test model-params-repeated "an entry given twice stops the model" -body {
    run_error [variant repeated {^(settle rec .*)} "\\1\n\\1"]
} -match glob -result "*unknown or repeated loop*"

test model-params-settle-short "a settle line without its delay stops the model" -body {
    run_error [variant no_delay {^settle sum (\S+) (\S+) \S+$} {settle sum \1 \2}]
} -match glob -result "*expected settle sum|rec TAU SLEW DELAY*"

test model-params-settle-delay "a head start longer than the time constant stops the model" -body {
    run_error [variant head_start {^settle sum (\S+) (\S+) \S+$} {settle sum 1e-9 \2 -2e-9}]
} -match glob -result "*delay out of range*"

test model-params-track-size "a track line without its switch size stops the model" -body {
    run_error [variant no_size {^track 0 0 (\S+) \S+$} {track 0 0 \1}]
} -match glob -result "*expected track BRANCH COPY OHMS s|m|l*"

test model-params-ron-short "a switch table of one point stops the model" -body {
    run_error [variant one_point {^ron m 1.8.*} -]
} -match glob -result "*ron points for size 1, 2 needed*"

test model-params-short-table "an OTA table of fewer than 20 points stops the model" -body {
    run_error [variant short {^ota \S+ (-|\S*e-0[1-9])} -]
} -match glob -result "*OTA points, 20 needed*"

test model-params-no-file "a run on a file that does not exist fails before the model starts" -body {
    model::run $folder check [file join $folder none.params] 0 {1e6 0.1} 1 4
} -returnCodes error -match glob -result "no parameter file *"

cleanupTests
