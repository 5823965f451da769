# Datasheet plots

package require Tcl 8.6

namespace eval plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $plots::root tcl logs.tcl]
source [file join $plots::root tcl settle.tcl]
source [file join $plots::root tcl units.tcl]

proc plots::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a file of number columns, skipping blank and # lines, and check the count
proc plots::read_columns {path count} {
    set rows {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            error "line $number of $path has [llength $words] columns, not $count: $line"
        }
        foreach word $words {
            if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
                error "line $number of $path is not numbers: $line"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two points"
    }
    return $rows
}

# Return the filter bench's gain at 1 MHz as a frequency and gain pair
proc plots::filter_point {path} {
    return [list 1e6 [logs::value [read_text $path] gain_db]]
}

# Return the filter bench's harmonic bins 2 to 4 of its 1 MHz tone as frequency and level
# pairs, in dB relative to the fundamental
proc plots::harmonic_points {path} {
    set levels {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*harmonic (\d+): (\S+) dB\s*$} $line -> order level]} {
            if {![string is double -strict $level]} {
                error "unreadable harmonic line in $path: $line"
            }
            dict set levels $order $level
        }
    }
    set points {}
    foreach order {2 3 4} {
        if {![dict exists $levels $order]} {
            error "no harmonic $order in $path"
        }
        lappend points [expr {$order * 1e6}] [dict get $levels $order]
    }
    return $points
}

# Return the trim bench's gains at 0.5 and 2.5 MHz at the code it picked
proc plots::trim_points {path} {
    set text [read_text $path]
    set code [logs::value $text code]
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*code (\d+): gain at 0\.5 MHz (\S+) dB, at 2\.5 MHz (\S+) dB\s*$} $line -> line_code low high]
                && $line_code == $code} {
            set found [list $low $high]
        }
    }
    if {[llength $found] == 0} {
        error "no gains of the picked code $code in $path"
    }
    lassign $found low high
    foreach value $found {
        if {![string is double -strict $value]} {
            error "gain of code $code is not a number in $path: $value"
        }
    }
    return [list 0.5e6 $low 2.5e6 $high]
}

# Return the alias bench's input tones and their output levels
proc plots::alias_points {path} {
    set points {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*(\S+) MHz: (\S+) dB\s*$} $line -> frequency level]} {
            if {![string is double -strict $frequency] || ![string is double -strict $level]} {
                error "unreadable tone line in $path: $line"
            }
            lappend points [expr {$frequency * 1e6}] $level
        }
    }
    if {[llength $points] == 0} {
        error "no tone lines in $path"
    }
    return $points
}

# Cut the 0.4 V step's long phase B out of settle.txt, with its final value and settling time
proc plots::settle_window {path} {
    lassign [tones::read_wrdata $path {1 3 4 5}] times output phase w code_wave
    set code [expr {round([lindex $code_wave 0])}]
    set phases [settle::long_phases $times $phase 200e-9]
    if {[llength $phases] != 2} {
        error "[llength $phases] long phases B found in $path, 2 expected"
    }
    lassign [lindex $phases 0] start stop
    set result [settle::measure $times $output $w $start $stop $code 1e-3]
    set points {}
    foreach time $times value $output {
        if {$time >= $start && $time <= $stop} {
            lappend points [expr {($time - $start) * 1e9}] $value
        }
    }
    return [dict create points $points final [dict get $result final] \
        band [expr {abs([dict get $result step]) * 1e-3}] settle_ns [expr {[dict get $result settle_s] * 1e9}]]
}

proc plots::write_points {path points} {
    set channel [open $path w]
    foreach {x y} $points {
        puts $channel "$x $y"
    }
    close $channel
}

proc plots::gnuplot {script settings} {
    variable root
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    set assignments {}
    foreach {name value} $settings {
        lappend assignments "$name='[string map {' ''} $value]'"
    }
    exec gnuplot -e [join $assignments {; }] [file join $root doc $script] 2>@1
}

proc plots::check_png {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        error "gnuplot wrote no $path"
    }
    puts "plots: wrote $path"
}

proc plots::main {arguments} {
    set options [dict create -plots {response spectrum settle} -model "" -filter "" -trim "" -alias "" \
        -settle "" -work build/plots -out doc -run ""]
    if {[llength $arguments] % 2 != 0} {
        error "options come in pairs: $arguments"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option $name"
        }
        dict set options $name $value
    }
    set run [string trim [dict get $options -run]]
    if {$run eq ""} {
        error "no run label: name the run that made the plots, as in make plots RUN=\"clean-clone CI at commit abc1234\""
    }
    set work [dict get $options -work]
    set out [dict get $options -out]
    file mkdir $work $out

    foreach plot [dict get $options -plots] {
        switch -- $plot {
            response {
                # Gather the model curve and the transistor points
                # Drop the tones on multiples of 5 MHz, which fold onto the Nyquist bin or DC
                # of the 10 MS/s output, where no gain can be read
                set source [file join [dict get $options -model] response.txt]
                set curve {}
                foreach row [read_columns $source 2] {
                    lassign $row frequency gain
                    set step [expr {round($frequency / 5e6)}]
                    if {$step > 0 && abs($frequency - 5e6 * $step) < 1e3} continue
                    lappend curve $frequency $gain
                }
                set model [file join $work model.txt]
                write_points $model $curve
                set filter [file join [dict get $options -filter] command.log]
                set trim [file join [dict get $options -trim] command.log]
                set alias [file join [dict get $options -alias] command.log]
                write_points [file join $work filter.txt] [filter_point $filter]
                write_points [file join $work trim.txt] [trim_points $trim]
                write_points [file join $work alias.txt] [alias_points $alias]
                puts "plots: response from $source, transistor points from $filter, $trim and $alias"

                # Draw it
                set png [file join $out response.png]
                gnuplot response.gp [list model $model filter [file join $work filter.txt] \
                    trim [file join $work trim.txt] alias [file join $work alias.txt] \
                    label "Response at tt: model and transistor points, $run" out $png]
                check_png $png
            }
            spectrum {
                set spectrum [file join [dict get $options -model] spectrum.txt]
                read_columns $spectrum 2
                set filter [file join [dict get $options -filter] command.log]
                write_points [file join $work harmonics.txt] [harmonic_points $filter]
                puts "plots: spectrum from $spectrum, transistor bins from $filter"
                set png [file join $out thd_spectrum.png]
                gnuplot spectrum.gp [list spectrum $spectrum harmonics [file join $work harmonics.txt] \
                    label "Output spectrum at tt, 1 MHz at 0.8 Vpp differential: model and transistors, $run" out $png]
                check_png $png
            }
            settle {
                # Cut the first long phase B and find its final value
                set waves [file join [dict get $options -settle] settle.txt]
                set window [settle_window $waves]
                write_points [file join $work settle.txt] [dict get $window points]
                puts [format "plots: settling from %s, final %.4f V, band %.3f mV, settled in %.2f ns" $waves \
                    [dict get $window final] [expr {[dict get $window band] * 1e3}] [dict get $window settle_ns]]

                # Draw it
                set png [file join $out settle_85c.png]
                gnuplot settle.gp [list window [file join $work settle.txt] final [dict get $window final] \
                    band [dict get $window band] settle_ns [format %.2f [dict get $window settle_ns]] \
                    label "Extracted recursion section at tt, 85 C, $run" out $png]
                check_png $png
            }
            default {
                error "unknown plot $plot"
            }
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $::argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
