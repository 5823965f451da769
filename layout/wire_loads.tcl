# Wire-load figures of the recursion section

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl wires.tcl]

proc read_text {path} {
    global root
    set path [file join $root $path]
    if {![file exists $path]} {
        error "$path is missing: run make layout, make netlists and make wires"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc average {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

if {[catch {

    # Read the extraction, the routing and the cells
    set caps [wires::couplings [read_text build/layout/recursion_extracted.spice]]
    set routing [wires::lengths [read_text build/layout/wires.txt]]
    set grounds {vssa VSUBS vssd}
    set cells {}
    set loads {}
    foreach cell {sw_s sw_m sw_l swdrv} {
        dict set cells $cell [lindex [wires::subckt_pins [read_text build/xschem/$cell.spice]] 1]
        set text [read_text build/layout/cells/$cell.spice]
        dict set loads $cell [wires::pin_loads $text $grounds]
        if {[string match sw_* $cell]} {
            dict set inner $cell [wires::between [wires::couplings $text] c x]
        }
    }
    set pins [wires::instances [read_text build/xschem/recursion.spice] $cells]

    # Print the pin loads of each cell alone
    foreach cell {sw_s sw_m sw_l swdrv} {
        set line "wires: $cell alone:"
        dict for {pin load} [dict get $loads $cell] {
            if {$pin ni {vdda vssa vddd vssd}} {
                append line [format " %s %.2f fF (%.2f to ground)" $pin {*}$load]
            }
        }
        if {[dict exists $inner $cell]} {
            append line [format ", c to x %.2f fF" [dict get $inner $cell]]
        }
        puts $line
    }

    # Fit the plates and the array wiring of each capacitor, p and n averaged. The
    # coupling between a unit's own plates is part of every unit, so it is left out.
    set partners {
        top {cwt cwb cet ceb d2at d2ab d2bt d2bb tr0t ceb tr1t ceb tr2t ceb}
        bottom {cwb cwt ceb {cet tr0t tr1t tr2t} d2ab d2at d2bb d2bt}
    }
    foreach kind {top bottom} {
        set rows {}
        set names {}
        set own {}
        foreach {base others} [dict get $partners $kind] {
            set left {}
            set length {}
            foreach side {p n} {
                set net ${base}_$side
                set skip [lmap other $others {string cat $other _ $side}]
                set part [wires::pin_sum [dict get $pins $net] $loads]
                lassign [wires::load $caps $net vssa $skip] total
                lappend left [expr {$total - [lindex $part 0]}]
                lappend length [expr {[dict get $routing $net track] + [dict get $routing $net channel]}]
                set units [dict get $routing $net $kind]
                lappend own [expr {([lindex [wires::load $caps $net vssa] 0] - $total) / $units}]
            }
            lappend rows [list $units [average $length] [average $left]]
            lappend names $base
        }
        lassign [wires::fit $rows] per_unit($kind) per_um($kind)
        set worst 0.0
        foreach row $rows {
            lassign $row units length left
            set fitted [expr {$per_unit($kind) * $units + $per_um($kind) * $length}]
            set worst [expr {max($worst, abs($fitted - $left) / $left)}]
        }
        puts [format "wires: %s plates of %s: %.2f fF a unit and %.3f fF/um of array wiring, fit within %.1f %%" \
            $kind [join $names {, }] $per_unit($kind) $per_um($kind) [expr {100 * $worst}]]
        puts [format "wires: %s plates couple %.2f to %.2f fF a unit to their own other plates, left out" \
            $kind [tcl::mathfunc::min {*}$own] [tcl::mathfunc::max {*}$own]]
    }

    # Summing nodes and the network's outputs, less their plates and pins
    foreach {net own kind} {xs_p yp top xs_n yn top yp xs_p bottom yn xs_n bottom} {
        set length [expr {[dict get $routing $net track] + [dict get $routing $net channel]}]
        set units [dict get $routing $net $kind]
        lassign [wires::pin_sum [dict get $pins $net] $loads] pin_total pin_ground
        set parts [list [expr {$pin_total + $units * $per_unit($kind)}] $pin_ground]
        lassign [wires::load $caps $net vssa] total to_ground
        lassign [wires::per_um $caps $net vssa $length $parts $own] per_um_net ground_net
        puts [format "wires: %s: %.1f fF (%.1f to vssa), %d %s plates, pins %.1f fF, %.0f um of track and %.0f um of channel: %.3f fF/um, %.3f to vssa" \
            $net $total $to_ground $units $kind $pin_total [dict get $routing $net track] [dict get $routing $net channel] $per_um_net $ground_net]
    }

    # Drive and phase lines, pooled
    set sum_left 0.0
    set sum_ground 0.0
    set sum_length 0.0
    set count 0
    dict for {net entry} $routing {
        if {![regexp {^(c[we][1-4]_onb?|d[ab][1-4]_onb?|t[0-2]b?|pa_[el]|pb_[el]|d2[ab]_(trk|dmp)|trim[0-2]|rec_rst)$} $net]} {
            continue
        }
        lassign [wires::load $caps $net vssa] total to_ground
        lassign [wires::pin_sum [dict get $pins $net] $loads] pin_total pin_ground
        set sum_left [expr {$sum_left + $total - $pin_total}]
        set sum_ground [expr {$sum_ground + $to_ground - $pin_ground}]
        set sum_length [expr {$sum_length + [dict get $entry channel]}]
        incr count
    }
    puts [format "wires: %d drive and phase lines: %.1f fF less their pins over %.0f um: %.3f fF/um, %.3f to vssa" \
        $count $sum_left $sum_length [expr {$sum_left / $sum_length}] [expr {$sum_ground / $sum_length}]]
    set line_per_um [expr {$sum_left / $sum_length}]

    # Check the switch figures on the summing output, which meets nothing but its switches
    foreach net {wp wn} {
        lassign [wires::load $caps $net vssa] total
        lassign [wires::pin_sum [dict get $pins $net] $loads] pin_total
        set length [dict get $routing $net channel]
        puts [format "wires: %s: %.1f fF extracted, %.1f fF from its pins and %.0f um at %.3f fF/um" \
            $net $total [expr {$pin_total + $length * $line_per_um}] $length $line_per_um]
    }

    # Bias lines, whose load is the OTA's own wiring
    foreach net {vbp vbcp vbcn vbn vbs} {
        lassign [wires::load $caps $net vssa] total
        puts [format "wires: %s: %.1f fF over %.0f um of channel" $net $total [dict get $routing $net channel]]
    }
} message]} {
    puts "wires: $message"
    exit 1
}
